import dataclasses
import math

import numpy as np
import pytest
from scipy.linalg import expm

from laitra import measure
from laitra.model import LoopParameters, State, advance, closed_loop, step_response

# Loop filter and gains of the architecture's loop design
PLAN = LoopParameters(kvco_hz_v=-110e6, icp_a=400e-6, r1_ohm=14e3, c1_f=16e-12, c2_f=1e-12)


def figures(params, step_s=0.5e-9, cycles=600):
    run = step_response(params, step_s=step_s, cycles=cycles)
    assert not run.slipped
    return (measure.settle_us(run.time_s, run.error_s, run.step_time_s, step_s),
            measure.peak_ps(run.time_s, run.error_s, run.step_time_s))


# FILTER AND OSCILLATOR

@pytest.mark.parametrize("current", [0.0, -400e-6, 408e-6])
def test_exact_update_matches_the_matrix_exponential(current):
    p = PLAN
    start = State(vc1=0.85, vctrl=0.95, phase=0.25)
    duration = 3e-9

    # States vc1, vctrl, phase in cycles, and a constant one
    a = 1 / (p.r1_ohm * p.c1_f)
    b = 1 / (p.r1_ohm * p.c2_f)
    matrix = np.array([[-a, a, 0, 0],
                       [b, -b, 0, current / p.c2_f],
                       [0, p.kvco_hz_v, 0, p.free_hz - p.kvco_hz_v * p.v0],
                       [0, 0, 0, 0]])
    expected = expm(matrix * duration) @ np.array([start.vc1, start.vctrl, start.phase, 1.0])

    found = advance(p, start, current, duration)
    assert [found.vc1, found.vctrl] == pytest.approx(expected[:2], abs=1e-12)
    assert found.phase == pytest.approx(expected[2], abs=1e-9)


def test_charge_lands_on_the_capacitors():
    p = PLAN
    start = State(0.9, 0.9, 0.0)
    pulse = advance(p, start, -400e-6, 0.5e-9)
    assert pulse.vctrl - 0.9 == pytest.approx(-0.2, rel=0.02)
    rest = advance(p, pulse, 0.0, 1e-6)
    assert rest.vctrl == pytest.approx(0.9 - 200e-15 / 17e-12, rel=1e-9)
    assert rest.vc1 == pytest.approx(rest.vctrl, abs=1e-12)


# CONTINUOUS-TIME VIEW

def test_plan_bandwidth_and_margin_against_hand_calculation():
    zero = 1 / (PLAN.r1_ohm * PLAN.c1_f)
    pole = (PLAN.c1_f + PLAN.c2_f) / (PLAN.r1_ohm * PLAN.c1_f * PLAN.c2_f)
    gain = PLAN.icp_a * abs(PLAN.kvco_hz_v) / (PLAN.n * (PLAN.c1_f + PLAN.c2_f))

    # |L| = K / w^2 * |1 + jw/wz| / |1 + jw/wp| = 1, solved by fixed-point iteration
    omega = gain / zero
    for _ in range(50):
        omega = math.sqrt(gain * math.hypot(1, omega / zero) / math.hypot(1, omega / pole))
    margin = math.degrees(math.atan(omega / zero) - math.atan(omega / pole))

    found = closed_loop(PLAN)
    assert found["bandwidth_mhz"] == pytest.approx(omega / (2e6 * math.pi), rel=1e-4)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert 2.7 < found["bandwidth_mhz"] < 3.1
    assert 58 < found["phase_margin_deg"] < 66


def test_margin_collapses_with_c1_and_c2_exchanged():
    swapped = dataclasses.replace(PLAN, c1_f=PLAN.c2_f, c2_f=PLAN.c1_f)
    assert abs(closed_loop(swapped)["phase_margin_deg"]) < 2


def test_positive_kvco_has_negative_margin():
    assert closed_loop(dataclasses.replace(PLAN, kvco_hz_v=110e6))["phase_margin_deg"] < -90


def test_bandwidth_follows_pump_current():
    double = closed_loop(dataclasses.replace(PLAN, icp_a=800e-6))["bandwidth_mhz"]
    assert 1.6 < double / closed_loop(PLAN)["bandwidth_mhz"] < 2.0


# SAMPLED LOOP

@pytest.mark.parametrize("sign", [1, -1])
def test_step_settles_and_decays(sign):
    run = step_response(PLAN, step_s=sign * 0.5e-9, cycles=600)
    after = run.time_s >= run.step_time_s
    assert not run.slipped
    assert np.all(run.error_s[~after] == pytest.approx(0, abs=1e-15))
    assert run.error_s[after][0] == pytest.approx(sign * 0.5e-9, abs=3e-12)
    assert np.abs(run.error_s[-32:]).max() < 0.1e-12

    settle = measure.settle_us(run.time_s, run.error_s, run.step_time_s, run.step_s)
    peak = measure.peak_ps(run.time_s, run.error_s, run.step_time_s)
    assert 0.3 < settle < 1.0
    assert 50 < peak < 150

    envelope = [np.abs(run.error_s[after][start:start + 40]).max() for start in range(0, 200, 40)]
    assert np.all(np.diff(envelope) < 0)


def test_up_sinks_from_vctrl_when_the_reference_leads():
    run = step_response(PLAN, step_s=0.5e-9, cycles=40)
    index = np.argmax(run.time_s >= run.step_time_s)
    assert run.vctrl_v[index] - PLAN.v0 == pytest.approx(-0.196, abs=0.01)

    run = step_response(PLAN, step_s=-0.5e-9, cycles=40)
    assert run.vctrl_v[index] - PLAN.v0 == pytest.approx(0.196, abs=0.01)


def test_positive_kvco_runs_away():
    run = step_response(dataclasses.replace(PLAN, kvco_hz_v=110e6), cycles=400)
    assert run.slipped
    assert abs(run.error_s[-1]) > 2e-9
    assert np.all(np.diff(run.error_s[run.time_s >= run.step_time_s]) > 0)


def test_exchanged_c1_and_c2_does_not_settle():
    swapped = dataclasses.replace(PLAN, c1_f=PLAN.c2_f, c2_f=PLAN.c1_f)
    run = step_response(swapped, cycles=600)
    with pytest.raises(measure.Unsettled):
        measure.settle_us(run.time_s, run.error_s, run.step_time_s, run.step_s)


def test_pump_current_moves_settling_the_right_way():
    nominal, _ = figures(PLAN)
    double, _ = figures(dataclasses.replace(PLAN, icp_a=2 * PLAN.icp_a))
    half, _ = figures(dataclasses.replace(PLAN, icp_a=PLAN.icp_a / 2))
    assert double < 0.85 * nominal
    assert half > 1.15 * nominal


def test_overlap_with_mismatch_leaves_a_static_offset():
    params = dataclasses.replace(PLAN, overlap_s=1e-9, mismatch=0.02)
    run = step_response(params, cycles=600)
    assert np.mean(run.error_s[-32:]) == pytest.approx(0.02 * 1e-9, rel=0.01)

    run = step_response(dataclasses.replace(params, mismatch=-0.02), cycles=600)
    assert np.mean(run.error_s[-32:]) == pytest.approx(-0.02 * 1e-9, rel=0.01)


def test_equal_currents_cancel_the_overlap():
    plain, _ = figures(PLAN)
    overlapped, _ = figures(dataclasses.replace(PLAN, overlap_s=1e-9))
    assert overlapped == pytest.approx(plain, abs=0.01)


def test_frequency_offset_pulls_vctrl_the_signed_way():
    params = dataclasses.replace(PLAN, f_free_hz=4.011e9)
    run = step_response(params, step_s=0.0, cycles=600)
    assert not run.slipped
    assert run.vctrl_v[-1] == pytest.approx(PLAN.v0 + 0.1, abs=1e-4)
    assert np.abs(run.error_s[-32:]).max() < 0.1e-12


def test_divider_delay_keeps_lock_and_response():
    delayed = dataclasses.replace(PLAN, divider_delay_s=0.3e-9)
    run = step_response(delayed, cycles=600)
    assert np.abs(run.error_s[run.time_s < run.step_time_s]).max() < 1e-15
    assert figures(delayed)[0] == pytest.approx(figures(PLAN)[0], abs=0.03)


def test_model_run_reads_as_locked():
    run = step_response(PLAN, cycles=600)
    locked, found = measure.lock_state(run.time_s, run.time_s + run.error_s)
    assert locked
    assert abs(found["worst_error_s"]) < 1e-12


@pytest.mark.parametrize("change", [{"icp_a": 0.0}, {"kvco_hz_v": 0.0}, {"c1_f": -1e-12}, {"r1_ohm": math.nan},
                                    {"overlap_s": 3e-9}, {"divider_delay_s": -1e-12}, {"f_free_hz": -1.0},
                                    {"f_free_hz": math.inf}, {"v0": math.nan}, {"mismatch": -1.0}])
def test_bad_parameters_raise(change):
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, **change)
