import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from benches import characterise, deck, loop
from laitra import measure, model, ngspice, waves

PERIOD = deck.PERIOD
N_DIVIDE = deck.N_DIVIDE
TARGET = deck.TARGET
EDGE = deck.EDGE
SOURCE_OHMS = deck.SOURCE_OHMS
TRIM = 15                    # highest pump current, the worst for the spur

# Transient
FIRST_EDGE = 2e-9
CLEAR_RELEASE = FIRST_EDGE + 0.75 * PERIOD  # both clocks low, so the first comparison is a whole one
SETTLE_CYCLES = 64           # settled within 40 cycles at tt and ss
MEASURE_CYCLES = 32
LOST_S = 1e-6                # reference stopped after the measuring window
# The ripple's fundamental is the small remainder of up and dn charges that nearly cancel, so the solver's
# tolerances set it. At ss it read 0.15, 0.42 and 0.27 mV with steps limited to 250, 20 and 5 ps at the
# default reltol, and 0.137 mV at both 250 and 60 ps with reltol 1e-4 and trtol 1. The tight tolerances
# cost three times the CPU, so the step is left to the truncation control.
SOLVER = [*deck.SOLVER, "option trtol=1", "option reltol=1e-4"]
MAX_STEP = 250e-12
# The feedback clock is tanh of a sine of the oscillator's phase; this steepness gives 10 to 90 % in 0.8 EDGE.
RAIL_GAP = 1e-6               # V, a curve level closer to a rail than this is taken as on it
STEEPNESS = np.arctanh(0.8) * PERIOD / (np.pi * 0.8 * EDGE)

# Oscillator's load on vctrl
FEED_LOW_HZ = 1e6
FEED_HIGH_HZ = 1e9
FEED_FIT_TOLERANCE = 0.05


# MEASUREMENTS

def _window(time, value, start, stop):
    """Samples of VALUE from START to STOP, with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 2:
        raise ValueError("one value is needed for each time point, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform must be finite, its time rising")
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, value)


def mean_over(time, value, start, stop):
    """Time average of VALUE from START to STOP, by the trapezoid rule on the simulator's points."""
    grid, samples = _window(time, value, start, stop)
    return float(np.trapezoid(samples, grid) / (stop - start))


def ripple_pp(time, value, start, stop):
    grid, samples = _window(time, value, start, stop)
    return float(np.ptp(samples))


def fundamental(time, value, start, period, cycles):
    """Amplitude of VALUE's component at 1/PERIOD over CYCLES whole periods from START.

    The chord between the window's ends is taken off first. A periodic ripple has the same value at both
    ends, so the chord removes only a slow drift of the loop, which would otherwise leak into the bin.
    """
    if not (period > 0 and int(cycles) == cycles and cycles >= 1):
        raise ValueError("the window is a whole number of positive periods")
    stop = start + cycles * period
    grid, samples = _window(time, value, start, stop)
    samples = samples - (samples[0] + (samples[-1] - samples[0]) * (grid - start) / (stop - start))
    product = samples * np.exp(-2j * np.pi * (grid - start) / period)
    return float(2 * abs(np.trapezoid(product, grid)) / (stop - start))


def spur_dbc(kvco_hz_v, amplitude_v, f_ref):
    """Narrow-band FM sideband of a ripple AMPLITUDE_V at F_REF on an oscillator of gain KVCO_HZ_V."""
    values = np.array([kvco_hz_v, amplitude_v, f_ref], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the gain, the ripple and the reference frequency must be finite")
    if kvco_hz_v == 0 or not (amplitude_v > 0 and f_ref > 0):
        raise ValueError("the gain must not be zero, the ripple and the frequency must be positive")
    return float(20 * np.log10(abs(kvco_hz_v) * amplitude_v / (2 * f_ref)))


def mismatch_pct(i_up, i_dn):
    """dn over up current as a share of their mean, positive when dn is stronger."""
    if not (np.isfinite(i_up) and np.isfinite(i_dn) and i_up > 0 and i_dn > 0):
        raise ValueError("both pump currents must be finite positive magnitudes")
    return float(100 * (i_dn - i_up) / ((i_up + i_dn) / 2))


def feed_fit(frequency, admittance):
    """(direct capacitance, feed resistance, fed capacitance) of the oscillator's load on vctrl.

    Y = s*Cd + s*Cf / (1 + s*Rf*Cf): the varactor slices behind their feed resistors, all in parallel, and the
    wire on vctrl itself.
    """
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    if frequency.ndim != 1 or frequency.size < 5 or admittance.shape != frequency.shape:
        raise ValueError("the feed fit needs five points or more, one admittance a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise ValueError("the feed fit needs finite admittances at positive frequencies")
    s = 2j * np.pi * frequency
    total = admittance[np.argmin(frequency)].imag / (2 * np.pi * frequency.min())
    if not total > 0:
        raise ValueError("the oscillator shows no capacitance on vctrl at low frequency")

    def shape(logs):
        direct, resistance, fed = np.exp(logs)
        return s * direct + s * fed / (1 + s * resistance * fed)

    def residual(logs):
        error = (shape(logs) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    middle = np.sqrt(frequency.min() * frequency.max())
    low = np.log([1e-4 * total, 1.0, 1e-3 * total])
    high = np.log([2 * total, 1e9, 2 * total])
    best = None
    for share in (0.9, 0.5, 0.1):
        start = np.log([(1 - share) * total, 1 / (2 * np.pi * middle * share * total), share * total])
        found = least_squares(residual, np.clip(start, low + 1e-9, high - 1e-9), bounds=(low, high), method="trf",
                              x_scale="jac", max_nfev=5000)
        if best is None or found.cost < best.cost:
            best = found
    if np.max(np.abs(residual(best.x))) > FEED_FIT_TOLERANCE:
        raise ValueError("the oscillator's load on vctrl fits no feed resistor and capacitances within 5 %")
    direct, resistance, fed = (float(value) for value in np.exp(best.x))
    return direct, resistance, fed


# DECKS

def oscillator(vdd):
    """The oscillator's instance, with vtrack held at the DAC's reset code as the bands are measured."""
    return "\n".join(["xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vtrack vtrack vss {deck.track_reset_v(vdd):g}"])


def feeds(band, v_lock, vdd, folder):
    """(direct capacitance, feed resistance, fed capacitance) that the oscillator puts on vctrl at the lock point.

    The operating point is the core's own at rest, so the slices sit at their DC bias, not at their average
    over a swing.
    """
    body = "\n".join([deck.supplies(vdd), deck.code_sources("band", band, 5, vdd), oscillator(vdd),
                      f"vbias vbias vss {v_lock}", "rbias vbias vctrl 1e12", "iprobe vss vctrl dc 0 ac 1"])
    control = ["op", f"ac dec 10 {FEED_LOW_HZ:g} {FEED_HIGH_HZ:g}", "wrdata feeds.txt vr(vctrl) vi(vctrl)"]
    ngspice.run("feeds", body, control, folder, includes=[deck.COIL, deck.OSCILLATOR])
    table = ngspice.read_wrdata(Path(folder) / "feeds.txt", ["real", "imag"])
    return feed_fit(table["time"], 1 / (table["real"] + 1j * table["imag"]))


def edge_times():
    """Reference edges, the index of the first one in the measuring window and the time the reference returns."""
    last = SETTLE_CYCLES + MEASURE_CYCLES
    edges = FIRST_EDGE + PERIOD * np.arange(last + 1)
    return edges, SETTLE_CYCLES, edges[last] + PERIOD + LOST_S


def stand_in(curve, load, vdd):
    """Behavioural oscillator and divider: the curve integrated into phase, a feedback clock made from it.

    The phase node holds the feedback cycles gained on the target, so it stays small and the solver's
    relative tolerance on it stays tight.
    """
    direct, resistance, fed = load
    # The curve is held flat beyond its levels, and the rails are added only where it stops short of them.
    levels = [float(level) for level in curve.vctrl_v]
    ends = [0.0] * (levels[0] > RAIL_GAP) + levels + [vdd] * (levels[-1] < vdd - RAIL_GAP)
    table = ", ".join(f"{v:.6g}, {curve.frequency(v) - TARGET:.6g}" for v in ends)
    rate = f"1e-9*pwl(v(vctrl), {table})/{N_DIVIDE}"
    clock = (f"{vdd / 2:g}*(1+tanh({STEEPNESS:.6g}*sin({2 * np.pi:.12g}*((time-{FIRST_EDGE:g})/{PERIOD:g}"
             f"+v(phase)))))")
    return "\n".join([f"cdirect vctrl vss {direct:.6e}", f"rfeed vctrl feed {resistance:.6e}",
                      f"cfeed feed vss {fed:.6e}",
                      f"bphase vss phase i={rate}", "cphase phase vss 1n", "rphase phase vss 1e12",
                      f"bfbsrc fbsrc vss v={clock}", f"rfb fbsrc fb {SOURCE_OHMS}"])


def lock_run(curve, load, v_lock, vdd, folder):
    """Waveforms of the loop started in lock at trim 15, the reference stopped after the measuring window."""
    edges, _, end = edge_times()
    body = "\n".join([
        deck.supplies(vdd), deck.code_sources("trim", TRIM, 4, vdd),
        f"vrefsrc refsrc vss {loop.clock_pwl(edges, vdd)}", f"rref refsrc ref {SOURCE_OHMS}",
        f"varmsrc armsrc vss {vdd}", f"rarm armsrc arm {SOURCE_OHMS}",
        f"vclearsrc clearsrc vss {deck.level_pwl(CLEAR_RELEASE, vdd, 0)}", f"rclear clearsrc clear {SOURCE_OHMS}",
        "vpresetsrc presetsrc vss 0", f"rpreset presetsrc preset {SOURCE_OHMS}",
        "xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd",
        "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
        "xlpf vctrl vss lpf",
        stand_in(curve, load, vdd),
        f".ic v(vctrl)={v_lock:.6f} v(xlpf.zero)={v_lock:.6f} v(feed)={v_lock:.6f} v(phase)=0"])
    columns = ["ref", "fb", "up", "dn", "hold", "vctrl"]
    control = [*SOLVER, f"tran 5p {end + PERIOD / 8:.6e} 0 {MAX_STEP:g}",
               f"wrdata lock.txt {' '.join(f'v({name})' for name in columns)}", "rusage time"]
    text = ngspice.run("lock", body, control, folder)
    table = ngspice.read_wrdata(Path(folder) / "lock.txt", columns)
    return dict(zip(table, waves.rising_samples(*table.values()))), text


# CORNER

def pump_bench(folder):
    """Figures of the corner that signoff sets.

    The static offset is the feedback edge's time less the reference edge's. The mismatch compares the pump's
    operating-point currents, up alone and dn alone, into vctrl held at the lock point at trim 15.
    """
    corner = ngspice.corner()
    vdd, temp = corner["vdd"], corner["temp"]

    # OSCILLATOR GAIN
    band, levels, curves, _ = characterise.band_curves(vdd, temp, folder, other_temperatures=False)
    frequencies = curves[temp][band]
    v_lock = characterise.vctrl_at(levels, frequencies)
    curve = model.Curve(levels, frequencies)
    kvco = curve.line(v_lock)[1]
    load = feeds(band, v_lock, vdd, folder)

    # PUMP CURRENTS AT THE LOCK POINT
    i_up, i_dn = characterise.pump_currents(v_lock, vdd, folder)

    # LOCK AND LOST REFERENCE
    wave, text = lock_run(curve, load, v_lock, vdd, folder)
    t, vctrl = wave["time"], wave["vctrl"]
    edges, first, end = edge_times()
    start = edges[first] - PERIOD / 4
    stop = start + MEASURE_CYCLES * PERIOD

    ref = measure.edges(t, wave["ref"], vdd)
    fb = measure.edges(t, wave["fb"], vdd)
    ref, fb = ref[(ref > start) & (ref < stop)], fb[(fb > start) & (fb < stop)]
    locked, _ = measure.lock_state(ref, fb, cycles=MEASURE_CYCLES - 1)
    if not locked:
        raise ngspice.SimulationError("the loop is not in lock over the measuring window")
    if np.max(wave["hold"][(t > start) & (t < stop)]) > vdd / 2:
        raise ngspice.SimulationError("the missing-reference hold set while the loop was in lock")
    _, errors = measure.phase_errors(ref, fb)

    amplitude = fundamental(t, vctrl, start, PERIOD, MEASURE_CYCLES)
    before = mean_over(t, vctrl, start, stop)
    after = mean_over(t, vctrl, end - PERIOD, end)
    return {
        "spur_dbc": spur_dbc(kvco, amplitude, 1 / PERIOD),
        "ripple_mv": 1e3 * ripple_pp(t, vctrl, start, stop),
        "ripple_fundamental_mv": 1e3 * amplitude,
        "overlap_ps": 1e12 * characterise.reset_overlap(t, wave["up"], wave["dn"], vdd / 2, start, stop),
        "mismatch_pct": mismatch_pct(i_up[TRIM], i_dn[TRIM]),
        "static_offset_ps": 1e12 * float(np.mean(errors)),
        "dvctrl_lost_mv": 1e3 * (after - before),
        "hold_lost": int(wave["hold"][-1] > vdd / 2),
        "kvco_mhz_v": kvco / 1e6,
        "lock_band": band,
        "vctrl_lock_v": v_lock,
        "feed_kohm": load[1] / 1e3,
        "feed_pf": load[2] * 1e12,
        "trim": TRIM,
        "lock_run_cpu_s": ngspice.cpu_seconds(text),
    }


def main():
    folder = ngspice.workdir()
    started = loop.cpu_seconds()
    figures = pump_bench(folder)
    figures["cpu_s"] = loop.cpu_seconds() - started
    loop.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"pump: {error}")
