import dataclasses
import math

import numpy as np
import pytest
from scipy.linalg import expm

from laitra import measure
from laitra import model
from laitra.model import (Curve, LoopParameters, State, advance, closed_loop, sampled_margin, sampled_open_loop,
                          step_response)

# Loop filter and gains of the architecture's loop design
PLAN = LoopParameters(kvco_hz_v=-110e6, icp_a=400e-6, r1_ohm=14e3, c1_f=16e-12, c2_f=1e-12)
GRID = np.linspace(0.2, 1.6, 8)


def linear_curve(params, grid=GRID):
    return Curve(grid, params.free_hz + params.kvco_hz_v * (grid - params.v0))


def on_curve(params, curve):
    return dataclasses.replace(params, kvco_hz_v=None, curve=curve)


def figures(params, step_s=0.5e-9, cycles=600):
    run = step_response(params, step_s=step_s, cycles=cycles)
    assert not run.slipped
    return (measure.settle_us(run.time_s, run.error_s, run.step_time_s, step_s),
            measure.peak_ps(run.time_s, run.error_s, run.step_time_s))


def fc(value):
    # pytest.approx would pass any charge within its default 1e-12, so charges are compared in fC
    return value * 1e15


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


@pytest.mark.parametrize("charge", [20e-15, -20e-15])
def test_detector_charge_sets_the_static_offset(charge):
    run = step_response(dataclasses.replace(PLAN, zero_error_charge_c=charge), cycles=600)
    assert not run.slipped
    # Charge raising vctrl is paid back by up, so the feedback settles late
    assert np.mean(run.error_s[-32:]) == pytest.approx(charge / PLAN.icp_a, rel=0.01)


def straight_table(slope, centre=PLAN.v0):
    return model.ChargeTable([centre - 0.5, centre, centre + 0.5], [-0.5 * slope, 0.0, 0.5 * slope])


@pytest.mark.parametrize("slope", [200e-15, -200e-15])
def test_detector_charge_follows_the_vctrl_it_begins_with(slope):
    # The offset holds vctrl 0.1 V above v0, where the detector's charge is 0.1 V times the slope
    params = dataclasses.replace(PLAN, f_free_hz=4.011e9, zero_error_charge_table=straight_table(slope))
    run = step_response(params, step_s=0.0, cycles=900)
    assert not run.slipped
    assert run.vctrl_v[-1] == pytest.approx(PLAN.v0 + 0.1, abs=1e-3)
    assert np.mean(run.error_s[-32:]) == pytest.approx(0.1 * slope / PLAN.icp_a, rel=0.02)
    # Taken about another centre, the charge moves by the table's change from it
    moved = dataclasses.replace(params, zero_error_charge_v=PLAN.v0 + 0.1)
    assert moved.zero_error_charge(PLAN.v0 + 0.1) == 0.0
    assert fc(params.zero_error_charge(PLAN.v0 - 0.05)) == pytest.approx(fc(-0.05 * slope))


def test_detector_charge_follows_the_bend_of_its_table():
    # 200 fC/V up to 50 mV above v0 and 600 fC/V beyond, so 0.1 V above v0 holds 40 fC, not the 20 fC of a line
    table = model.ChargeTable([PLAN.v0 - 0.5, PLAN.v0, PLAN.v0 + 0.05, PLAN.v0 + 0.5],
                              [-100e-15, 0.0, 10e-15, 280e-15])
    params = dataclasses.replace(PLAN, f_free_hz=4.011e9, zero_error_charge_c=5e-15, zero_error_charge_table=table)
    assert fc(params.zero_error_charge(PLAN.v0 + 0.1)) == pytest.approx(45)
    run = step_response(params, step_s=0.0, cycles=900)
    assert not run.slipped
    assert np.mean(run.error_s[-32:]) == pytest.approx(45e-15 / PLAN.icp_a, rel=0.02)


def test_detector_charge_slope_comes_from_the_table_at_v0():
    assert PLAN.zero_error_charge_slope_f == 0.0
    params = dataclasses.replace(PLAN, zero_error_charge_table=straight_table(-80e-15))
    assert fc(params.zero_error_charge_slope_f) == pytest.approx(-80)


def test_detector_charge_falling_with_vctrl_ends_the_integration():
    # A charge that falls as vctrl rises is a conductance from vctrl, so the open-loop gain stops growing
    # at low frequency, while near the crossover it changes little
    leaky = dataclasses.replace(PLAN, zero_error_charge_table=straight_table(-100e-15))
    low = 2 * np.pi * 1e3
    assert abs(sampled_open_loop(leaky, low)) < 0.2 * abs(sampled_open_loop(PLAN, low))
    plain, margin = sampled_margin(PLAN), sampled_margin(leaky)
    assert margin["bandwidth_mhz"] == pytest.approx(plain["bandwidth_mhz"], rel=0.2)


def test_detector_charge_adds_to_the_mismatch_over_the_overlap():
    params = dataclasses.replace(PLAN, overlap_s=1e-9, mismatch=-0.02, zero_error_charge_c=20e-15)
    run = step_response(params, cycles=600)
    assert np.mean(run.error_s[-32:]) == pytest.approx((20e-15 - 0.02 * PLAN.icp_a * 1e-9) / PLAN.icp_a, rel=0.01)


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
                                    {"f_free_hz": math.inf}, {"v0": math.nan}, {"mismatch": -1.0},
                                    {"zero_error_charge_c": math.nan}, {"zero_error_charge_c": -math.inf},
                                    {"zero_error_charge_table": ([0.4, 1.4], [0.0])},
                                    {"zero_error_charge_v": math.nan}])
def test_bad_parameters_raise(change):
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, **change)


# CHARGE TABLE

TABLE = model.ChargeTable([0.4, 0.75, 0.9, 1.05, 1.5], [-40e-15, -10e-15, 0.0, 6e-15, 50e-15])


def test_charge_table_is_straight_between_its_points_and_flat_beyond():
    assert TABLE.charge(0.9) == 0.0
    assert fc(TABLE.charge(0.6)) == pytest.approx(-40 + 0.2 / 0.35 * 30)
    assert fc(TABLE.charge(1.4)) == pytest.approx(6 + 0.35 / 0.45 * 44)
    assert (TABLE.charge(0.1), TABLE.charge(1.8)) == (-40e-15, 50e-15)


def test_charge_table_slope_is_the_mean_of_both_sides_at_a_point():
    # The sides differ both ways round: 40 then 97.8 fC/V about 1.05 V, 66.7 then 40 fC/V about 0.9 V
    assert fc(TABLE.slope(1.05)) == pytest.approx((40 + 97.78) / 2, rel=1e-3)
    assert fc(TABLE.slope(0.75)) == pytest.approx((85.71 + 66.67) / 2, rel=1e-3)
    assert fc(TABLE.slope(0.9)) == pytest.approx((66.67 + 40) / 2, rel=1e-3)
    assert fc(TABLE.slope(0.825)) == pytest.approx(fc(TABLE.slope(0.75) + TABLE.slope(0.9)) / 2)
    assert fc(TABLE.slope(0.4)) == pytest.approx(85.71, rel=1e-3)
    assert TABLE.slope(0.3) == TABLE.slope(1.6) == 0.0
    falling = model.ChargeTable([0.5, 1.0, 1.5], [20e-15, 0.0, -20e-15])
    assert fc(falling.slope(1.0)) == pytest.approx(-40)


@pytest.mark.parametrize("vctrl, charge", [([0.4], [0.0]), ([0.4, 0.9], [0.0]), ([0.9, 0.4], [0.0, 1e-15]),
                                           ([0.4, 0.4], [0.0, 1e-15]), ([0.4, math.nan], [0.0, 1e-15]),
                                           ([0.4, 0.9], [0.0, math.inf]), ([0.4, 0.9], "20f")])
def test_garbled_charge_table_raises(vctrl, charge):
    with pytest.raises(ValueError):
        model.ChargeTable(vctrl, charge)


# OSCILLATOR CURVE

def test_linear_curve_gives_the_scalar_response():
    scalar = step_response(PLAN, cycles=300)
    curved = step_response(on_curve(PLAN, linear_curve(PLAN)), cycles=300)
    assert curved.error_s == pytest.approx(scalar.error_s, abs=1e-16)
    assert curved.vctrl_v == pytest.approx(scalar.vctrl_v, abs=1e-12)


def test_curve_accepts_a_pair_of_arrays():
    params = dataclasses.replace(PLAN, kvco_hz_v=None, curve=(GRID, 4e9 - 110e6 * (GRID - 0.9)))
    assert params.free_hz == pytest.approx(4e9)
    assert params.gain_hz_v == pytest.approx(-110e6)


def test_curve_segments_and_inverse():
    curve = Curve([0.4, 0.9, 1.4], [4.1e9, 4.0e9, 3.95e9])
    assert curve.line(0.5) == pytest.approx((4.18e9, -200e6))
    assert curve.frequency(1.2) == pytest.approx(3.97e9)
    assert curve.frequency(0.2) == pytest.approx(4.14e9)
    assert curve.frequency(1.6) == pytest.approx(3.93e9)
    assert curve.voltage(4.05e9) == pytest.approx(0.65)
    assert curve.voltage(3.96e9) == pytest.approx(1.3)
    assert curve.voltage(4.14e9) == pytest.approx(0.2)

    rising = Curve([0.4, 0.9, 1.4], [3.95e9, 4.0e9, 4.1e9])
    assert rising.voltage(4.05e9) == pytest.approx(1.15)


def test_lock_lands_on_the_curve_where_it_meets_the_target():
    # Gain doubles above 0.9 V, and the curve runs 22 MHz slow at v0, so lock lies 0.2 V lower
    curve = Curve([0.4, 0.9, 1.4], [4.033e9, 3.978e9, 3.868e9])
    params = on_curve(dataclasses.replace(PLAN, v0=0.9), curve)
    run = step_response(params, step_s=0.0, cycles=600)
    assert not run.slipped
    assert run.vctrl_v[-1] == pytest.approx(0.9 - 22e6 / 110e6, abs=1e-4)
    assert curve.voltage(4e9) == pytest.approx(0.7)


def test_relinearisation_follows_the_local_gain():
    # Gain of -110 MHz/V below v0 and -330 MHz/V above. A negative step lifts vctrl onto the steep
    # segment for seven cycles, and then the ring swings it below v0.
    curve = Curve([0.2, 0.9, 1.6], [4e9 + 0.7 * 110e6, 4e9, 4e9 - 0.7 * 330e6])
    params = on_curve(PLAN, curve)
    down = step_response(params, step_s=-0.02e-9, cycles=80).error_s
    steep = step_response(dataclasses.replace(PLAN, kvco_hz_v=-330e6), step_s=-0.02e-9, cycles=80).error_s
    assert down[:23] == pytest.approx(steep[:23], abs=1e-15)
    assert np.abs(down[23:] - steep[23:]).max() > 0.5e-12

    up = step_response(params, step_s=0.02e-9, cycles=40).error_s
    shallow = step_response(PLAN, step_s=0.02e-9, cycles=40).error_s
    assert up[:17] == pytest.approx(shallow[:17], abs=1e-15)


@pytest.mark.parametrize("vctrl, freq", [([0.4], [4e9]), ([0.4, 0.9, 0.7], [4.1e9, 4e9, 3.9e9]),
                                         ([0.4, 0.9, 1.4], [4.1e9, 4e9, 4.05e9]),
                                         ([0.4, 0.9, 1.4], [4.1e9, math.nan, 3.9e9]),
                                         ([0.4, 0.9, 1.4], [4.1e9, 4e9]), ([0.4, 0.9], [4e9, 4e9]),
                                         ([0.4, 0.9], [4e9, -1.0]), ([[0.4, 0.9]], [[4e9, 3.9e9]])])
def test_garbled_curve_raises(vctrl, freq):
    with pytest.raises(ValueError):
        Curve(vctrl, freq)


def test_curve_and_scalar_gain_together_raise():
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, curve=linear_curve(PLAN))
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, kvco_hz_v=None)
    with pytest.raises(ValueError):
        on_curve(dataclasses.replace(PLAN, f_free_hz=4.01e9), linear_curve(PLAN))


# START OF A RUN

def test_run_starts_from_the_given_error():
    for error in (0.3e-9, -0.3e-9):
        run = step_response(PLAN, step_s=0.0, cycles=600, start_error_s=error)
        assert run.error_s[0] == pytest.approx(error, abs=1e-15)
        assert np.abs(run.error_s[-32:]).max() < 0.1e-12
        assert np.sign(run.vctrl_v[0] - PLAN.v0) == -np.sign(error)


def test_run_starts_from_the_given_vctrl():
    run = step_response(PLAN, step_s=0.0, cycles=600, start_vctrl_v=1.0)
    # 11 MHz slow, so the second edge comes 22 ps late
    assert run.error_s[0] == pytest.approx(0.0, abs=1e-15)
    assert run.error_s[1] == pytest.approx(8e-9 * 11e6 / 3.989e9, rel=1e-3)
    assert run.vctrl_v[-1] == pytest.approx(PLAN.v0, abs=1e-4)


def test_start_with_delay_and_overlap_lands_where_asked():
    params = dataclasses.replace(PLAN, divider_delay_s=0.4e-9, overlap_s=0.6e-9, mismatch=0.02)
    run = step_response(params, cycles=100, start_error_s=-0.2e-9)
    assert run.error_s[0] == pytest.approx(-0.2e-9, abs=1e-15)


@pytest.mark.parametrize("vctrl, vc1", [(1.0, 0.9), (0.9, 1.0)])
def test_run_starts_from_the_given_c1_voltage(vctrl, vc1):
    run = step_response(PLAN, step_s=0.0, cycles=2, start_vctrl_v=vctrl, start_vc1_v=vc1)
    # Quiet over the first period: the charge stays and the difference decays with R1 C1 C2 / (C1 + C2).
    c1, c2 = PLAN.c1_f, PLAN.c2_f
    pole = PLAN.r1_ohm * c1 * c2 / (c1 + c2)
    expected = (c1 * vc1 + c2 * vctrl + c1 * (vctrl - vc1) * math.exp(-PLAN.period_s / pole)) / (c1 + c2)
    assert run.error_s[0] == pytest.approx(0.0, abs=1e-15)
    assert run.vctrl_v[0] == pytest.approx(expected, abs=1e-9)
    assert abs(run.vctrl_v[0] - vctrl) > 0.03


def test_c1_voltage_defaults_to_vctrl():
    settled = step_response(PLAN, cycles=60, start_vctrl_v=0.95)
    given = step_response(PLAN, cycles=60, start_vctrl_v=0.95, start_vc1_v=0.95)
    assert np.array_equal(settled.error_s, given.error_s)


@pytest.mark.parametrize("start", [{"start_error_s": 4e-9}, {"start_error_s": math.nan}, {"start_vctrl_v": math.inf},
                                   {"start_vc1_v": math.nan}])
def test_bad_start_raises(start):
    with pytest.raises(ValueError):
        step_response(PLAN, **start)


# SAMPLED LOOP MARGIN

def _impulse_samples(params, count):
    """Feedback edge shift per second of error, m cycles after it, from the filter's step response."""
    period = params.period_s
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    tz, tp = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    late = np.arange(1, count + 1) * period - params.divider_delay_s
    integral = (late + (tz - tp) * (1 - np.exp(-late / tp))) / (c1 + c2)
    return -params.icp_a * params.gain_hz_v * period / params.n * integral


@pytest.mark.parametrize("delay", [0.0, 1.5e-9])
def test_sampled_gain_predicts_the_sampled_run(delay):
    # The time-domain run with a 10 fs step against e_k = s - sum g_m e_(k-m)
    params = dataclasses.replace(PLAN, divider_delay_s=delay)
    step = 1e-14
    run = step_response(params, step_s=step, cycles=300, step_cycle=1)
    gains = _impulse_samples(params, 300)
    predicted = np.zeros(300)
    for k in range(300):
        predicted[k] = step - np.dot(gains[:k], predicted[k - 1::-1][:k]) if k else step
    assert run.error_s == pytest.approx(predicted, abs=1e-6 * step)


def test_sampled_gain_closed_form_matches_the_sum():
    params = dataclasses.replace(PLAN, divider_delay_s=0.7e-9)
    period = params.period_s
    gains = _impulse_samples(params, 20000)
    for omega in (2 * math.pi * 1e6, 2 * math.pi * 20e6):
        # Slightly outside the unit circle, where the sum converges
        z = 1.002 * np.exp(1j * omega * period)
        total = np.sum(gains * z ** -np.arange(1, gains.size + 1))
        assert model._sampled_gain(params, z) == pytest.approx(total, rel=1e-6)
    assert sampled_open_loop(params, omega) == pytest.approx(model._sampled_gain(params, np.exp(1j * omega * period)))


def test_sampling_cost_falls_as_the_square_of_the_period():
    def cost(params):
        return closed_loop(params)["phase_margin_deg"] - sampled_margin(params)["phase_margin_deg"]

    # Same continuous loop at four times the reference frequency
    fast = dataclasses.replace(PLAN, f_ref_hz=500e6, n=8, icp_a=PLAN.icp_a / 4)
    assert closed_loop(fast)["phase_margin_deg"] == pytest.approx(closed_loop(PLAN)["phase_margin_deg"], abs=1e-6)
    assert 0.1 < cost(PLAN) < 1.0
    assert cost(fast) == pytest.approx(cost(PLAN) / 16, rel=0.02)


def test_sampled_bandwidth_is_near_the_continuous_one():
    continuous, sampled = closed_loop(PLAN), sampled_margin(PLAN)
    assert sampled["bandwidth_mhz"] == pytest.approx(continuous["bandwidth_mhz"], rel=0.01)
    assert sampled["phase_margin_deg"] < continuous["phase_margin_deg"]


def test_divider_delay_costs_margin_like_a_delay():
    plain = sampled_margin(PLAN)
    delayed = sampled_margin(dataclasses.replace(PLAN, divider_delay_s=1.9e-9))
    expected = math.degrees(2e6 * math.pi * plain["bandwidth_mhz"] * 1.9e-9)
    assert 0.6 * expected < plain["phase_margin_deg"] - delayed["phase_margin_deg"] < expected


def test_sampled_crossover_follows_pump_current():
    nominal = sampled_margin(PLAN)["bandwidth_mhz"]
    assert 1.6 < sampled_margin(dataclasses.replace(PLAN, icp_a=800e-6))["bandwidth_mhz"] / nominal < 2.0
    assert 0.5 < sampled_margin(dataclasses.replace(PLAN, icp_a=200e-6))["bandwidth_mhz"] / nominal < 0.62


def test_sampled_margin_sign_and_swapped_filter():
    assert sampled_margin(dataclasses.replace(PLAN, kvco_hz_v=110e6))["phase_margin_deg"] < -90
    swapped = dataclasses.replace(PLAN, c1_f=PLAN.c2_f, c2_f=PLAN.c1_f)
    assert abs(sampled_margin(swapped)["phase_margin_deg"]) < 2


def test_mismatch_with_overlap_takes_the_larger_side():
    # With overlap the loop sits on one side of zero, so only one current sets the gain
    up_larger = dataclasses.replace(PLAN, overlap_s=1e-9, mismatch=-0.2)
    dn_larger = dataclasses.replace(PLAN, overlap_s=1e-9, mismatch=0.2)
    base = sampled_margin(PLAN)["bandwidth_mhz"]
    assert sampled_margin(up_larger)["bandwidth_mhz"] < 0.9 * base
    assert sampled_margin(dn_larger)["bandwidth_mhz"] == pytest.approx(base, rel=0.01)


def test_curve_sets_the_small_signal_gain_at_v0():
    curve = Curve([0.2, 0.9, 1.6], [4e9 + 0.7 * 110e6, 4e9, 4e9 - 0.7 * 330e6])
    at_v0 = on_curve(PLAN, curve)
    steep = dataclasses.replace(PLAN, kvco_hz_v=-330e6)
    assert sampled_margin(at_v0) == pytest.approx(sampled_margin(steep))
    below = on_curve(dataclasses.replace(PLAN, v0=0.8), curve)
    assert closed_loop(below)["bandwidth_mhz"] == pytest.approx(closed_loop(PLAN)["bandwidth_mhz"], rel=1e-6)
