import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class LoopParameters:
    kvco_hz_v: float  # signed, negative when frequency falls as vctrl rises
    icp_a: float  # up current, sunk from vctrl
    r1_ohm: float
    c1_f: float
    c2_f: float
    n: int = 32
    f_ref_hz: float = 125e6
    f_free_hz: float | None = None  # oscillator at v0, n * f_ref_hz when not given
    v0: float = 0.9
    overlap_s: float = 0.0  # up and dn both on after each comparison
    mismatch: float = 0.0  # dn current over up current, less one
    divider_delay_s: float = 0.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if value is not None and not math.isfinite(value):
                raise ValueError(f"{name} must be finite")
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
        return self.n * self.f_ref_hz if self.f_free_hz is None else self.f_free_hz


# FILTER AND OSCILLATOR

@dataclass(frozen=True)
class State:
    vc1: float
    vctrl: float
    phase: float  # oscillator cycles since the last feedback target


def advance(params, state, current, duration):
    """State after DURATION with CURRENT flowing into vctrl, exact for a constant current.

    The filter is C2 from vctrl to ground beside R1 in series with C1. The total charge rises with the
    current, and the difference vctrl - vc1 relaxes with tau = R1 C1 C2 / (C1 + C2). The oscillator's
    phase is the integral of f_free + kvco (vctrl - v0) over the same solution.
    """
    c1, c2, ctotal = params.c1_f, params.c2_f, params.c1_f + params.c2_f
    rate = ctotal / (params.r1_ohm * c1 * c2)
    charge = c1 * state.vc1 + c2 * state.vctrl
    difference = state.vctrl - state.vc1
    target = current / (c2 * rate)
    decay = -math.expm1(-rate * duration)  # 1 - exp(-rate t)

    difference_end = difference + (target - difference) * decay
    charge_end = charge + current * duration
    vctrl = (charge_end + c1 * difference_end) / ctotal

    # Integral of vctrl over the interval
    area = (charge * duration + current * duration ** 2 / 2
            + c1 * (target * duration + (difference - target) * decay / rate)) / ctotal
    phase = state.phase + (params.free_hz - params.kvco_hz_v * params.v0) * duration + params.kvco_hz_v * area
    return State(vctrl - difference_end, vctrl, phase)


def _reach(params, state, current, target, horizon):
    """Time within HORIZON at which the phase reaches TARGET under CURRENT, or None."""
    if state.phase >= target:
        return 0.0
    if horizon <= 0 or advance(params, state, current, horizon).phase < target:
        return None
    return brentq(lambda time: advance(params, state, current, time).phase - target, 0.0, horizon,
                  xtol=1e-18, rtol=4 * np.finfo(float).eps)


# SAMPLED LOOP

@dataclass
class StepResponse:
    time_s: np.ndarray  # reference edge of each cycle
    error_s: np.ndarray  # t_fb - t_ref
    vctrl_v: np.ndarray  # after each cycle's pump pulse
    step_time_s: float
    step_s: float
    slipped: bool  # the error left the detector's range and the run stopped


def step_response(params, step_s=0.5e-9, cycles=400, step_cycle=16):
    """Per-cycle phase error and vctrl after the reference's edges move STEP_S earlier from STEP_CYCLE on.

    The run starts with the feedback edge on the reference edge and vctrl at v0. A positive step makes
    the reference lead, so the error jumps positive and `up` sinks icp from vctrl.
    """
    period = params.period_s
    i_up = params.icp_a
    i_dn = params.icp_a * (1 + params.mismatch)
    delay = params.divider_delay_s

    state = State(params.v0, params.v0, params.free_hz * delay)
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
            t_fb = now + crossing + delay
            state = advance(params, state, i_dn, t_ref - t_fb)  # dn from feedback to reference
            later = t_ref
        else:
            state = advance(params, state, 0.0, t_ref - now)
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
        times.append(t_ref)
        errors.append(error)
        vctrls.append(state.vctrl)
        state = State(state.vc1, state.vctrl, state.phase - target)
        if abs(error) >= period / 2:
            slipped = True
            break

    return StepResponse(np.array(times), np.array(errors), np.array(vctrls),
                        step_cycle * period - step_s, step_s, slipped)


# CONTINUOUS-TIME VIEW

def open_loop(params):
    """Open-loop gain from reference phase to feedback phase, negative feedback when it is positive."""
    s = control.tf("s")
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    detector = params.icp_a / (2 * math.pi)  # A/rad, `up` sinks it
    oscillator = 2 * math.pi * params.kvco_hz_v / s
    return -detector * impedance * oscillator / params.n


def closed_loop(params):
    """Open-loop gain crossover in MHz and phase margin in degrees.

    A positive kvco turns the loop's sign, which python-control reports as a margin 180 deg lower.
    """
    _, margin, _, crossover = control.margin(open_loop(params))
    if not (np.isfinite(margin) and np.isfinite(crossover)):
        raise ValueError("the open-loop gain has no crossover")
    return {"bandwidth_mhz": float(crossover) / (2 * math.pi * 1e6), "phase_margin_deg": float(margin)}
