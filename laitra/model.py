import bisect
import cmath
import math
from dataclasses import dataclass, field

import control
import numpy as np
from scipy.optimize import brentq


# OSCILLATOR CURVE

@dataclass(frozen=True)
class Curve:
    """Oscillator frequency against vctrl, straight between the points and along the end segments beyond them."""

    vctrl_v: tuple
    freq_hz: tuple
    slopes: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        # Plain floats: the plant builds a curve every step of a temperature sweep
        try:
            vctrl = [float(value) for value in self.vctrl_v]
            freq = [float(value) for value in self.freq_hz]
        except (TypeError, ValueError) as error:
            raise ValueError(f"a curve needs one number a point: {error}") from None
        if len(vctrl) != len(freq):
            raise ValueError("a curve needs one frequency for each vctrl point")
        if len(vctrl) < 2:
            raise ValueError("a curve needs two points or more")
        if not all(math.isfinite(value) for value in vctrl + freq):
            raise ValueError("a curve holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(vctrl, vctrl[1:])):
            raise ValueError("the curve's vctrl points must rise strictly")
        if min(freq) <= 0:
            raise ValueError("the curve's frequencies must be positive")
        slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(vctrl, vctrl[1:], freq, freq[1:])]
        if not (all(slope < 0 for slope in slopes) or all(slope > 0 for slope in slopes)):
            raise ValueError("the curve's frequency must move one way only with vctrl")
        object.__setattr__(self, "vctrl_v", tuple(vctrl))
        object.__setattr__(self, "freq_hz", tuple(freq))
        object.__setattr__(self, "slopes", tuple(slopes))

    def line(self, vctrl):
        """(intercept, slope) of the segment that holds vctrl, so that f = intercept + slope * vctrl there."""
        index = min(max(bisect.bisect_right(self.vctrl_v, vctrl) - 1, 0), len(self.slopes) - 1)
        slope = self.slopes[index]
        return self.freq_hz[index] - slope * self.vctrl_v[index], slope

    def frequency(self, vctrl):
        intercept, slope = self.line(vctrl)
        return intercept + slope * vctrl

    def voltage(self, frequency):
        """The vctrl at which the curve runs at FREQUENCY, on the table or on an end segment's extension."""
        freq = self.freq_hz if self.slopes[0] > 0 else self.freq_hz[::-1]
        vctrl = self.vctrl_v if self.slopes[0] > 0 else self.vctrl_v[::-1]
        index = min(max(bisect.bisect_right(freq, frequency) - 1, 0), len(freq) - 2)
        slope = (vctrl[index + 1] - vctrl[index]) / (freq[index + 1] - freq[index])
        return vctrl[index] + slope * (frequency - freq[index])


# DETECTOR CHARGE

@dataclass(frozen=True)
class ChargeTable:
    """The detector and pump's charge at zero error against vctrl, straight between the points.

    Beyond the end points the charge is held at the end values rather than extended, since the pump nears the
    end of its compliance there.
    """

    vctrl_v: tuple
    charge_c: tuple

    def __post_init__(self):
        try:
            vctrl = [float(value) for value in self.vctrl_v]
            charge = [float(value) for value in self.charge_c]
        except (TypeError, ValueError) as error:
            raise ValueError(f"a charge table needs one number a point: {error}") from None
        if len(vctrl) != len(charge) or len(vctrl) < 2:
            raise ValueError("a charge table needs two points or more, one charge for each vctrl")
        if not all(math.isfinite(value) for value in vctrl + charge):
            raise ValueError("a charge table holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(vctrl, vctrl[1:])):
            raise ValueError("the charge table's vctrl points must rise strictly")
        object.__setattr__(self, "vctrl_v", tuple(vctrl))
        object.__setattr__(self, "charge_c", tuple(charge))

    def _segment(self, index):
        v0, v1 = self.vctrl_v[index], self.vctrl_v[index + 1]
        return (self.charge_c[index + 1] - self.charge_c[index]) / (v1 - v0)

    def charge(self, vctrl):
        points = self.vctrl_v
        if vctrl <= points[0]:
            return self.charge_c[0]
        if vctrl >= points[-1]:
            return self.charge_c[-1]
        index = bisect.bisect_right(points, vctrl) - 1
        return self.charge_c[index] + self._segment(index) * (vctrl - points[index])

    def slope(self, vctrl):
        """Change of the charge per volt at VCTRL, zero beyond the ends.

        At an inner point it is the mean of the two segments' slopes, and between the points it is linear, so
        that it moves smoothly with the operating point rather than jumping at a point.
        """
        points = self.vctrl_v
        if vctrl < points[0] or vctrl > points[-1]:
            return 0.0
        segments = [self._segment(index) for index in range(len(points) - 1)]
        at_points = [segments[0]] + [(left + right) / 2 for left, right in zip(segments, segments[1:])] + [segments[-1]]
        index = min(bisect.bisect_right(points, vctrl) - 1, len(points) - 2)
        share = (vctrl - points[index]) / (points[index + 1] - points[index])
        return at_points[index] + share * (at_points[index + 1] - at_points[index])


# LOOP PARAMETERS

@dataclass(frozen=True, kw_only=True)
class LoopParameters:
    icp_a: float  # up current, sunk from vctrl
    r1_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_v: float | None = None  # signed, negative when frequency falls as vctrl rises
    curve: Curve | None = None  # takes the place of kvco_hz_v and f_free_hz
    n: int = 32
    f_ref_hz: float = 125e6
    f_free_hz: float | None = None  # oscillator at v0, n * f_ref_hz when not given
    v0: float = 0.9  # start of a run and operating point of the small-signal views
    overlap_s: float = 0.0  # up and dn both on after each comparison
    mismatch: float = 0.0  # dn current over up current, less one
    divider_delay_s: float = 0.0
    zero_error_charge_c: float = 0.0  # into vctrl at every comparison, positive in dn's direction
    zero_error_charge_table: ChargeTable | None = None  # its change with vctrl, read from zero_error_charge_v
    zero_error_charge_v: float | None = None  # where zero_error_charge_c holds, v0 when not given

    def __post_init__(self):
        if self.curve is not None and not isinstance(self.curve, Curve):
            object.__setattr__(self, "curve", Curve(*self.curve))
        table = self.zero_error_charge_table
        if table is not None and not isinstance(table, ChargeTable):
            object.__setattr__(self, "zero_error_charge_table", ChargeTable(*table))
        for name, value in vars(self).items():
            if name not in ("curve", "zero_error_charge_table") and value is not None and not math.isfinite(value):
                raise ValueError(f"{name} must be finite")
        if (self.kvco_hz_v is None) == (self.curve is None):
            raise ValueError("give either kvco_hz_v or a curve")
        if self.curve is not None and self.f_free_hz is not None:
            raise ValueError("a curve sets the free-running frequency itself")
        for name in ("icp_a", "r1_ohm", "c1_f", "c2_f", "f_ref_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if self.kvco_hz_v == 0:
            raise ValueError("kvco_hz_v must not be zero")
        if self.mismatch <= -1:
            raise ValueError("the dn current must be positive")
        if self.n < 1 or self.free_hz <= 0:
            raise ValueError("the divider ratio and the free-running frequency must be positive")
        if not 0 <= self.overlap_s < self.period_s / 4 or not 0 <= self.divider_delay_s < self.period_s / 4:
            raise ValueError("overlap and divider delay must lie between 0 and a quarter period")

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def free_hz(self):
        if self.curve is not None:
            return self.curve.frequency(self.v0)
        return self.n * self.f_ref_hz if self.f_free_hz is None else self.f_free_hz

    def zero_error_charge(self, vctrl):
        """The detector and pump's own charge at a comparison that begins with vctrl at VCTRL."""
        table = self.zero_error_charge_table
        if table is None:
            return self.zero_error_charge_c
        centre = self.v0 if self.zero_error_charge_v is None else self.zero_error_charge_v
        return self.zero_error_charge_c + table.charge(vctrl) - table.charge(centre)

    @property
    def zero_error_charge_slope_f(self):
        """Change of the detector's own charge per volt of vctrl at v0."""
        table = self.zero_error_charge_table
        return 0.0 if table is None else table.slope(self.v0)

    @property
    def gain_hz_v(self):
        """Oscillator gain at v0."""
        return self.curve.line(self.v0)[1] if self.curve is not None else self.kvco_hz_v

    def frequency(self, vctrl):
        if self.curve is not None:
            return self.curve.frequency(vctrl)
        return self.free_hz + self.kvco_hz_v * (vctrl - self.v0)


# FILTER AND OSCILLATOR

@dataclass(frozen=True)
class State:
    vc1: float
    vctrl: float
    phase: float  # oscillator cycles since the last feedback target


def pump(r1, c1, c2, vc1, vctrl, current, duration):
    """(vc1, vctrl, integral of vctrl) after DURATION with CURRENT flowing into vctrl.

    The filter is C2 from vctrl to ground beside R1 in series with C1. The total charge rises with the
    current, and the difference vctrl - vc1 relaxes with tau = R1 C1 C2 / (C1 + C2).
    """
    ctotal = c1 + c2
    rate = ctotal / (r1 * c1 * c2)
    charge = c1 * vc1 + c2 * vctrl
    difference = vctrl - vc1
    target = current / (c2 * rate)
    decay = -math.expm1(-rate * duration)  # 1 - exp(-rate t)

    difference_end = difference + (target - difference) * decay
    charge_end = charge + current * duration
    vctrl_end = (charge_end + c1 * difference_end) / ctotal
    area = (charge * duration + current * duration ** 2 / 2
            + c1 * (target * duration + (difference - target) * decay / rate)) / ctotal
    return vctrl_end - difference_end, vctrl_end, area


def advance(params, state, current, duration):
    """State after DURATION with CURRENT flowing into vctrl, exact for a constant current.

    The oscillator is linearised about the mean vctrl of the interval, so its phase is the frequency
    there times the duration. That is exact on a straight piece of the curve, and across a knot or
    on a bent curve the error is second order in vctrl's swing about its mean.
    """
    vc1, vctrl, area = pump(params.r1_ohm, params.c1_f, params.c2_f, state.vc1, state.vctrl, current, duration)
    mean = area / duration if duration > 0 else state.vctrl
    return State(vc1, vctrl, state.phase + params.frequency(mean) * duration)


def reach(evolve, phase, frequency, target, horizon):
    """Time within HORIZON at which the phase reaches TARGET, or None.

    EVOLVE(t) gives (phase, frequency) t after the start, where they are PHASE and FREQUENCY. Newton
    steps on the phase are kept inside the bracket by bisection. Over one interval the frequency
    changes by well under a percent, so two or three steps land within a femtosecond.
    """
    if phase >= target:
        return 0.0
    if horizon <= 0 or evolve(horizon)[0] < target:
        return None
    low, high = 0.0, horizon
    time = (target - phase) / frequency if frequency > 0 else horizon / 2
    for _ in range(80):
        if not low < time < high:
            time = (low + high) / 2
        phase, frequency = evolve(time)
        if phase == target:
            return time
        if phase < target:
            low = time
        else:
            high = time
        following = time + (target - phase) / frequency if frequency > 0 else (low + high) / 2
        if abs(following - time) < 1e-19:
            return min(max(following, low), high)
        time = following
    raise ArithmeticError("the phase crossing did not converge")


def _reach(params, state, current, target, horizon):
    def evolve(time):
        later = advance(params, state, current, time)
        return later.phase, params.frequency(later.vctrl)

    return reach(evolve, state.phase, params.frequency(state.vctrl), target, horizon)


# SAMPLED LOOP

@dataclass
class StepResponse:
    time_s: np.ndarray  # reference edge of each cycle
    error_s: np.ndarray  # t_fb - t_ref
    vctrl_v: np.ndarray  # after each cycle's pump pulse
    step_time_s: float
    step_s: float
    slipped: bool  # the error left the detector's range and the run stopped


def step_response(params, step_s=0.5e-9, cycles=400, step_cycle=16, start_error_s=0.0, start_vctrl_v=None,
                  start_vc1_v=None):
    """Per-cycle phase error and vctrl after the reference's edges move STEP_S earlier from STEP_CYCLE on.

    The run starts quiet, with vctrl at START_VCTRL_V (v0 when not given) and C1 at START_VC1_V (settled
    at vctrl when not given), and the divider placed so that the first feedback edge comes START_ERROR_S
    after the first reference edge. A positive step makes the reference lead, so the error jumps positive
    and `up` sinks icp from vctrl. The detector and pump's own charge at zero error, at the vctrl that
    the comparison begins with, is put on C2 as a step at the end of each comparison's overlap.
    """
    period = params.period_s
    i_up = params.icp_a
    i_dn = params.icp_a * (1 + params.mismatch)
    delay = params.divider_delay_s

    vctrl = params.v0 if start_vctrl_v is None else start_vctrl_v
    vc1 = vctrl if start_vc1_v is None else start_vc1_v
    first_crossing = period + start_error_s - delay
    if not (math.isfinite(vctrl) and math.isfinite(vc1) and abs(start_error_s) < period / 2 and first_crossing > 0):
        raise ValueError("the start needs a finite vctrl and C1 voltage and a first error within half a period")

    # Phase that puts the first target crossing where the first error asks, with up on after the reference edge
    state = State(vc1, vctrl, 0.0)
    run_up = advance(params, state, 0.0, min(first_crossing, period))
    if first_crossing > period:
        run_up = advance(params, run_up, -i_up, first_crossing - period)
    state = State(vc1, vctrl, params.n - run_up.phase)
    now = 0.0
    times, errors, vctrls = [], [], []
    slipped = False

    for cycle in range(1, cycles + 1):
        t_ref = cycle * period - (step_s if cycle >= step_cycle else 0.0)
        target = params.n
        if t_ref < now:
            slipped = True
            break

        # Quiet until the first edge
        crossing = _reach(params, state, 0.0, target, t_ref - now)
        if crossing is not None and now + crossing + delay <= t_ref:
            state = advance(params, state, 0.0, crossing + delay)
            begins = state.vctrl
            t_fb = now + crossing + delay
            state = advance(params, state, i_dn, t_ref - t_fb)  # dn from feedback to reference
            later = t_ref
        else:
            state = advance(params, state, 0.0, t_ref - now)
            begins = state.vctrl
            if crossing is not None:
                t_fb = now + crossing + delay
            else:
                crossing = _reach(params, state, -i_up, target, period / 2)
                if crossing is None:
                    slipped = True
                    break
                t_fb = t_ref + crossing + delay
            state = advance(params, state, -i_up, t_fb - t_ref)  # up from reference to feedback
            later = t_fb

        # Reset overlap, both sources on
        state = advance(params, state, i_dn - i_up, params.overlap_s)
        now = later + params.overlap_s
        error = t_fb - t_ref
        vctrl = state.vctrl + params.zero_error_charge(begins) / params.c2_f
        times.append(t_ref)
        errors.append(error)
        vctrls.append(vctrl)
        state = State(state.vc1, vctrl, state.phase - target)
        if abs(error) >= period / 2:
            slipped = True
            break

    return StepResponse(np.array(times), np.array(errors), np.array(vctrls),
                        step_cycle * period - step_s, step_s, slipped)


def _charges(params):
    """Small-signal pump charge per second of error, as (current, delay after the feedback edge) pairs.

    The loop settles at a static error of the sign of the charge that a comparison at zero error
    leaves, the mismatch over the overlap and the detector's own charge. When that charge raises
    vctrl the error is positive, and a later feedback edge moves dn's charge with the edge and the
    rest (up less dn) to the end of the overlap. When it lowers vctrl the error is negative and dn's
    charge moves with the edge alone. With no static error the two currents share the gain.

    The detector's own charge is taken at v0 here; its change with vctrl is a feedback of its own,
    which _sampled_gain closes.
    """
    i_up = params.icp_a
    i_dn = params.icp_a * (1 + params.mismatch)
    static = (i_dn - i_up) * params.overlap_s + params.zero_error_charge_c
    if static > 0:
        return [(i_dn, 0.0), (i_up - i_dn, params.overlap_s)]
    if static < 0:
        return [(i_dn, 0.0)]
    return [((i_up + i_dn) / 2, 0.0)]


def _sampled_gain(params, z):
    period = params.period_s
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    ctotal = c1 + c2
    tz = r1 * c1
    tp = r1 * c1 * c2 / ctotal
    offset = tz - tp
    q = math.exp(-period / tp)

    total = 0.0
    for current, later in _charges(params):
        delay = params.divider_delay_s + later
        samples = (period * z / (z - 1) ** 2 + (offset - delay) / (z - 1)
                   - offset * math.exp(delay / tp) * q / (z - q))
        total += current * samples
    # The detector's own charge follows the vctrl that each comparison begins with, which the filter's
    # impulse response (1 + C1/C2 exp(-t / tp)) / Ctotal gives a whole number of periods after each charge.
    # A charge that falls as vctrl rises closes a loop around the filter, which divides the pump's charge.
    held = (1 / (z - 1) + c1 / c2 * q / (z - q)) / ctotal
    total /= 1 - params.zero_error_charge_slope_f * held
    return -params.gain_hz_v * period / (params.n * ctotal) * total


def sampled_open_loop(params, omega):
    """Open-loop gain of the sampled loop at angular frequency OMEGA, exact in z for small errors.

    Each comparison is taken as a charge impulse at the feedback edge. The oscillator phase that it
    leaves is the filter's impulse response integrated, (t + (tz - tp) (1 - exp(-t / tp))) / Ctotal,
    and the detector reads it at the next oscillator targets, which come a divider delay before the
    feedback edges. The sum of those samples is a modified z-transform with a closed form.
    """
    return _sampled_gain(params, cmath.exp(1j * omega * params.period_s))


def sampled_margin(params):
    """Open-loop gain crossover in MHz and phase margin in degrees of the sampled loop.

    The gain is the exact z-domain one of sampled_open_loop, with the detector's sampling, the divider
    delay and, when the currents differ, the overlap's share of the charge. The pump's charge comes at
    the sampling instant rather than spread over the period, so sampling costs only its aliases, about
    (omega_c T)^2 in radians, and not the omega_c T / 2 of a sample-and-hold. The divider delay costs
    somewhat less than omega_c times itself.
    """
    nyquist = math.pi * params.f_ref_hz
    grid = np.geomspace(nyquist * 1e-6, nyquist * 0.999, 400)
    magnitude = np.array([abs(sampled_open_loop(params, omega)) for omega in grid])
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the sampled open-loop gain has no crossover below half the reference frequency")
    index = below[0]
    crossover = brentq(lambda omega: abs(sampled_open_loop(params, omega)) - 1, grid[index - 1], grid[index],
                       xtol=1e-6, rtol=1e-12)
    angle = math.degrees(cmath.phase(sampled_open_loop(params, crossover)))
    margin = (180 + angle + 180) % 360 - 180
    return {"bandwidth_mhz": crossover / (2 * math.pi * 1e6), "phase_margin_deg": margin}


# CONTINUOUS-TIME VIEW

def open_loop(params):
    """Open-loop gain from reference phase to feedback phase, negative feedback when it is positive."""
    s = control.tf("s")
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    detector = params.icp_a / (2 * math.pi)  # A/rad, `up` sinks it
    oscillator = 2 * math.pi * params.gain_hz_v / s
    return -detector * impedance * oscillator / params.n


def closed_loop(params):
    """Open-loop gain crossover in MHz and phase margin in degrees, continuous in time.

    A positive kvco turns the loop's sign, which python-control reports as a margin 180 deg lower.
    """
    _, margin, _, crossover = control.margin(open_loop(params))
    if not (np.isfinite(margin) and np.isfinite(crossover)):
        raise ValueError("the open-loop gain has no crossover")
    return {"bandwidth_mhz": float(crossover) / (2 * math.pi * 1e6), "phase_margin_deg": float(margin)}
