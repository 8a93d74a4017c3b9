import numpy as np

from laitra import waves

LOCK_CYCLES = 32
LOCK_WINDOW_S = 50e-12
LOCK_PPM = 100.0
SETTLE_FRACTION = 0.02
FINAL_CYCLES = 32


class Unsettled(ValueError):
    """The error never stays inside the settling band."""


def _series(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _times(name, values):
    values = _series(name, values)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


def _pair(name, time, values):
    time = _times(f"{name} times", time)
    values = _series(name, values)
    if values.shape != time.shape:
        raise ValueError(f"{name} has {values.size} values for {time.size} times")
    return time, values


def edges(time, value, vdd):
    """Rising crossings of a clock at vdd/2."""
    value = _series("clock", value)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    return waves.crossings(_times("clock times", time), value, vdd / 2)


# PHASE ERROR

def phase_errors(ref_edges, fb_edges):
    """Reference edge times and e_k = t_fb,k - t_ref,k, each feedback edge paired with the nearest reference edge.

    Reference edges before the first or after the last feedback edge are left unpaired. A missing or doubled
    edge on either clock raises, because the nearest-edge rule would otherwise pair the wrong cycles.
    """
    ref = _times("reference edges", ref_edges)
    fb = _times("feedback edges", fb_edges)
    if ref.size < 2:
        raise ValueError("two reference edges or more are needed for the period")
    period = np.median(np.diff(ref))

    for name, clock in (("reference", ref), ("feedback", fb)):
        gaps = np.diff(clock)
        if np.any(gaps > 1.5 * period):
            where = clock[np.argmax(gaps > 1.5 * period)]
            raise ValueError(f"{name} edge missing after {where:.4g} s (gap over 1.5 periods)")
        if np.any(gaps < 0.5 * period):
            where = clock[np.argmax(gaps < 0.5 * period)]
            raise ValueError(f"{name} edge doubled after {where:.4g} s (gap under half a period)")

    nearest = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest -= (fb - ref[nearest - 1]) < (ref[nearest] - fb)
    error = fb - ref[nearest]
    if np.any(np.abs(error) >= period / 2):
        where = fb[np.argmax(np.abs(error) >= period / 2)]
        raise ValueError(f"feedback edge at {where:.4g} s has no reference edge within half a period")
    if np.any(np.diff(nearest) != 1):
        raise ValueError("feedback edges do not pair one to one with reference edges")
    return ref[nearest], error


# LOCK

def lock_state(ref_edges, fb_edges, cycles=LOCK_CYCLES, window_s=LOCK_WINDOW_S, ppm=LOCK_PPM):
    """Whether the loop is locked over the last CYCLES reference cycles, and the figures that decided it."""
    time, error = phase_errors(ref_edges, fb_edges)
    if time.size < cycles + 1:
        raise ValueError(f"lock needs {cycles + 1} paired edges, only {time.size} found")
    fb = time + error
    ref_period = (time[-1] - time[-1 - cycles]) / cycles
    fb_period = (fb[-1] - fb[-1 - cycles]) / cycles

    last = error[-cycles:]
    figures = {
        "worst_error_s": float(last[np.argmax(np.abs(last))]),
        "ref_period_s": float(ref_period),
        "fb_period_s": float(fb_period),
        "period_error_ppm": float(1e6 * (fb_period - ref_period) / ref_period),
    }
    locked = abs(figures["worst_error_s"]) <= window_s and abs(figures["period_error_ppm"]) <= ppm
    return bool(locked), figures


# PHASE STEP

def _after_step(time, error, step_time_s, final_cycles):
    time, error = _pair("phase error", time, error)
    if not np.isfinite(step_time_s):
        raise ValueError("the step time must be finite")
    if time.size < 2:
        raise ValueError("two cycles or more are needed")

    # The measured edge can land a hair before the nominal step time, so the cycle within half a period counts.
    after = time > step_time_s - np.median(np.diff(time)) / 2
    if np.count_nonzero(after) < final_cycles + 1:
        raise ValueError(f"{final_cycles + 1} cycles or more are needed after the step")
    final = np.mean(error[-final_cycles:])
    return time[after], error[after], final


def step_sign(time, error, step_time_s, final_cycles=FINAL_CYCLES):
    """+1 when the step made the error jump positive (the reference leads), -1 when negative."""
    _, error, final = _after_step(time, error, step_time_s, final_cycles)
    jump = error[0] - final
    if jump == 0:
        raise ValueError("the first cycle after the step shows no jump")
    return 1 if jump > 0 else -1


def settle_us(time, error, step_time_s, step_s, fraction=SETTLE_FRACTION, final_cycles=FINAL_CYCLES):
    """Time from the step until the error stays within FRACTION of |step_s| about its final value.

    The final value is the mean of the last FINAL_CYCLES errors. A run whose last cycle is still outside
    the band raises Unsettled.
    """
    time, error, final = _after_step(time, error, step_time_s, final_cycles)
    if not step_s:
        raise ValueError("the step must not be zero")
    band = fraction * abs(step_s)
    outside = np.nonzero(np.abs(error - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        raise Unsettled(f"error still {1e12 * (error[-1] - final):.1f} ps from its final value at the end")
    return 1e6 * (time[outside[-1] + 1] - step_time_s)


def peak_ps(time, error, step_time_s, sign=None, final_cycles=FINAL_CYCLES):
    """Largest undershoot after the step, in ps, as a positive number (0 if there is none).

    The undershoot is measured from the final value, so that a static phase offset does not count.
    The step's sign is taken from the data unless given.
    """
    if sign is None:
        sign = step_sign(time, error, step_time_s, final_cycles)
    if sign not in (1, -1):
        raise ValueError(f"sign is +1 or -1, not {sign!r}")
    _, error, final = _after_step(time, error, step_time_s, final_cycles)
    return 1e12 * max(0.0, float(np.max(-sign * (error - final))))


# POWER

def mean_power(time, voltage, current, start, period, cycles):
    """Mean of voltage * current over CYCLES whole periods from START, by trapezoidal integration.

    CURRENT is the current that the supply delivers, positive when it feeds the circuit.
    """
    time, current = _pair("current", time, current)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.shape, _series("voltage", [voltage])[0])
    else:
        voltage = _pair("voltage", time, voltage)[1]
    if int(cycles) != cycles or cycles < 1 or not period > 0:
        raise ValueError("the window is a whole number of positive periods")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the data")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, voltage * current)
    mean = np.trapezoid(power, grid) / (stop - start)
    if not mean > 0:
        raise ValueError(f"mean power {mean:.4g} W is not positive: check the current's sign")
    return float(mean)


# AGREEMENT

def error_pct(model, transistors):
    """100 * |model - transistors| / |transistors|."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise ValueError("both figures must be finite")
    if transistors == 0:
        raise ValueError("the transistor figure is zero")
    return 100.0 * abs(model - transistors) / abs(transistors)
