import numpy as np
import pytest

from laitra import measure

PERIOD = 8e-9


def reference(cycles=100, start=1):
    return PERIOD * np.arange(start, start + cycles)


def step_errors(values, before=4, tail=40, step_cycle=10, offset=0.0):
    """Per-cycle times and errors: zeros, then VALUES from STEP_CYCLE on, then a quiet tail."""
    errors = np.concatenate((np.zeros(before), values, np.zeros(tail))) + offset
    time = PERIOD * (np.arange(errors.size) + step_cycle - before)
    return time, errors, step_cycle * PERIOD


# EDGES

def test_edges_of_a_clock_at_half_supply():
    time = np.array([0.0, 1.0, 2.0, 9.0, 10.0, 11.0]) * 1e-9
    value = np.array([0.0, 1.8, 1.8, 1.8, 0.0, 1.8])
    assert measure.edges(time, value, 1.8) == pytest.approx([0.5e-9, 10.5e-9])
    assert measure.edges(time, value, 0.9) == pytest.approx([0.25e-9, 10.25e-9])


def test_edges_refuse_garbled_clock():
    with pytest.raises(ValueError):
        measure.edges([0, 1, 2], [0, np.nan, 1.8], 1.8)
    with pytest.raises(ValueError):
        measure.edges([0, 1, 2], [0, 1.8, 0], 0)


# PHASE ERROR

def test_phase_errors_known_answer_and_sign():
    ref = reference()
    error = 1e-12 * np.linspace(-300, 300, ref.size)
    time, found = measure.phase_errors(ref, ref + error)
    assert time == pytest.approx(ref, abs=0)
    assert found == pytest.approx(error, abs=1e-18)

    _, swapped = measure.phase_errors(ref + error, ref)
    assert swapped == pytest.approx(-error, abs=1e-18)


def test_reference_edges_outside_the_feedback_are_unpaired():
    ref = reference(100)
    fb = ref[5:90] + 0.2e-9
    time, error = measure.phase_errors(ref, fb)
    assert time == pytest.approx(ref[5:90], abs=0)
    assert error == pytest.approx(0.2e-9, abs=1e-18)


def test_error_near_half_period_pairs_with_nearest():
    ref = reference()
    _, error = measure.phase_errors(ref, ref + 3.9e-9)
    assert error == pytest.approx(3.9e-9, abs=1e-18)
    _, error = measure.phase_errors(ref, ref[:-1] + 4.1e-9)
    assert error == pytest.approx(-3.9e-9, abs=1e-18)


@pytest.mark.parametrize("name", ["missing feedback", "doubled feedback", "missing reference",
                                  "feedback past the reference", "early feedback"])
def test_unpairable_edges_raise(name):
    ref = reference()
    fb = ref + 0.1e-9
    if name == "missing feedback":
        fb = np.delete(fb, 50)
    elif name == "doubled feedback":
        fb = np.sort(np.append(fb, fb[50] + 2e-9))
    elif name == "missing reference":
        ref = np.delete(ref, 50)
    elif name == "feedback past the reference":
        fb = np.append(fb, fb[-1] + PERIOD)
    else:
        fb = np.insert(fb, 0, fb[0] - PERIOD)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    ([], [1e-9]),
    ([0, 8e-9, 16e-9], []),
    ([0, 8e-9, np.nan], [0, 8e-9, 16e-9]),
    ([0, 16e-9, 8e-9], [0, 8e-9, 16e-9]),
    ([[0, 8e-9]], [[0, 8e-9]]),
    ([0], [0]),
])
def test_phase_errors_refuse_garbled_input(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# LOCK

def test_lock_of_a_quiet_loop():
    ref = reference()
    error = 5e-12 * np.sin(np.arange(ref.size))
    locked, figures = measure.lock_state(ref, ref + error)
    assert locked
    assert abs(figures["worst_error_s"]) == pytest.approx(np.max(np.abs(error[-32:])), abs=1e-18)
    assert figures["period_error_ppm"] == pytest.approx(1e6 * (error[-1] - error[-33]) / (32 * PERIOD), abs=1e-6)


@pytest.mark.parametrize("first, second", [(40e-12, -45e-12), (-40e-12, 45e-12), (45e-12, -40e-12)])
def test_lock_picks_the_worst_error_in_either_order(first, second):
    ref = reference()
    error = np.zeros(ref.size)
    error[-20], error[-10] = first, second
    locked, figures = measure.lock_state(ref, ref + error)
    assert locked
    assert figures["worst_error_s"] == pytest.approx(first if abs(first) > abs(second) else second, abs=1e-18)


@pytest.mark.parametrize("place, locked", [(-1, False), (-32, False), (-34, True)])
def test_lock_window_is_the_last_32_cycles(place, locked):
    ref = reference()
    error = np.zeros(ref.size)
    error[place] = -60e-12
    assert measure.lock_state(ref, ref + error)[0] is locked


@pytest.mark.parametrize("ppm, locked", [(50, True), (-50, True), (200, False), (-200, False)])
def test_lock_needs_the_feedback_period(ppm, locked):
    ref = reference()
    fb = ref[0] + (ref - ref[0]) * (1 + 1e-6 * ppm)
    fb -= np.mean(fb[-32:] - ref[-32:])
    result, figures = measure.lock_state(ref, fb, window_s=1e-9)
    assert result is locked
    assert figures["period_error_ppm"] == pytest.approx(ppm, rel=1e-6)


def test_lock_needs_33_edges():
    ref = reference(32)
    with pytest.raises(ValueError):
        measure.lock_state(ref, ref)


# SETTLING AND PEAK

RESPONSE_PS = np.array([498, 410, 250, 90, -20, -60, -45, -25, -12, -8, 9, 4, -2, 1])


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_known_answer_both_signs(sign):
    time, error, step_time = step_errors(sign * 1e-12 * RESPONSE_PS)
    assert measure.settle_us(time, error, step_time, sign * 0.5e-9) == pytest.approx(1e6 * 9 * PERIOD)
    assert measure.peak_ps(time, error, step_time) == pytest.approx(60)
    assert measure.peak_ps(time, error, step_time, sign=sign) == pytest.approx(60)
    assert measure.peak_ps(time, error, step_time, sign=-sign) == pytest.approx(498)
    assert measure.step_sign(time, error, step_time) == sign


def test_settling_band_is_two_percent_of_the_step():
    time, error, step_time = step_errors(1e-12 * RESPONSE_PS)
    assert measure.settle_us(time, error, step_time, 1e-9) == pytest.approx(1e6 * 8 * PERIOD)
    assert measure.settle_us(time, error, step_time, 0.25e-9) == pytest.approx(1e6 * 11 * PERIOD)


def test_settling_is_about_the_final_value():
    time, error, step_time = step_errors(1e-12 * RESPONSE_PS, offset=25e-12)
    assert measure.settle_us(time, error, step_time, 0.5e-9) == pytest.approx(1e6 * 9 * PERIOD)
    assert measure.peak_ps(time, error, step_time) == pytest.approx(60)


def test_step_time_takes_the_edge_just_before_it():
    time, error, step_time = step_errors(1e-12 * RESPONSE_PS)
    assert measure.settle_us(time, error, step_time + 1e-12, 0.5e-9) == pytest.approx(1e6 * 9 * PERIOD - 1e-6)


@pytest.mark.parametrize("first, second", [(-30, -60), (-60, -30)])
def test_peak_picks_the_largest_undershoot_in_either_order(first, second):
    time, error, step_time = step_errors(1e-12 * np.array([500, 200, first, 0, second, 0]))
    assert measure.peak_ps(time, error, step_time) == pytest.approx(60)
    assert measure.peak_ps(time, -error, step_time) == pytest.approx(60)


def test_no_undershoot_gives_zero():
    time, error, step_time = step_errors(1e-12 * np.array([500, 250, 120, 60, 30, 10, 5]))
    assert measure.peak_ps(time, error, step_time) == 0.0
    assert measure.peak_ps(time, -error, step_time) == 0.0


def test_ringing_to_the_end_is_unsettled():
    ringing = 1e-12 * np.concatenate(([500, 300], 40 * np.cos(np.pi * np.arange(60))))
    time, error, step_time = step_errors(ringing, tail=0)
    with pytest.raises(measure.Unsettled):
        measure.settle_us(time, error, step_time, 0.5e-9)


@pytest.mark.parametrize("case", ["short", "mismatched", "nan", "unsorted", "empty", "zero step", "bad sign"])
def test_step_figures_refuse_garbled_input(case):
    time, error, step_time = step_errors(1e-12 * RESPONSE_PS)
    step, sign = 0.5e-9, 1
    if case == "short":
        step_time = time[-20]
    elif case == "mismatched":
        error = error[:-1]
    elif case == "nan":
        error[30] = np.nan
    elif case == "unsorted":
        time[[20, 21]] = time[[21, 20]]
    elif case == "empty":
        time, error = np.array([]), np.array([])
    elif case == "zero step":
        step = 0.0
    else:
        sign = 0
    with pytest.raises(ValueError):
        measure.settle_us(time, error, step_time, step)
        measure.peak_ps(time, error, step_time, sign=sign)


def test_step_sign_needs_a_jump():
    time, error, step_time = step_errors(np.zeros(5))
    with pytest.raises(ValueError):
        measure.step_sign(time, error, step_time)


# POWER

def supply(points=4000, seed=7):
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, 20 * PERIOD], rng.uniform(0, 20 * PERIOD, points))))
    current = 10e-3 + 5e-3 * np.sin(2 * np.pi * time / PERIOD) + 2e-3 * (time > 12 * PERIOD)
    return time, current


def test_mean_power_over_whole_cycles():
    time, current = supply()
    assert measure.mean_power(time, 1.8, current, 2 * PERIOD, PERIOD, 10) == pytest.approx(18e-3, rel=1e-3)
    assert measure.mean_power(time, 1.8, current, 13 * PERIOD, PERIOD, 5) == pytest.approx(21.6e-3, rel=1e-3)
    voltage = np.full(time.shape, 1.71)
    assert measure.mean_power(time, voltage, current, 2 * PERIOD, PERIOD, 10) == pytest.approx(17.1e-3, rel=1e-3)


def test_mean_power_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    current = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert measure.mean_power(time, 2.0, current, 0.0, 1.0, 4) == pytest.approx(2.0 * (4 + 0.2) / 4)


@pytest.mark.parametrize("case", ["negative", "outside", "fraction", "mismatched", "nan", "unsorted", "empty"])
def test_mean_power_refuses_garbled_input(case):
    time, current = supply()
    voltage, start, cycles = 1.8, 2 * PERIOD, 10
    if case == "negative":
        current = -current
    elif case == "outside":
        cycles = 19
    elif case == "fraction":
        cycles = 2.5
    elif case == "mismatched":
        voltage = np.full(time.size - 1, 1.8)
    elif case == "nan":
        current[100] = np.nan
    elif case == "unsorted":
        time = time[::-1]
    else:
        time, current = np.array([]), np.array([])
    with pytest.raises(ValueError):
        measure.mean_power(time, voltage, current, start, PERIOD, cycles)


# AGREEMENT

def test_error_pct_is_relative_to_the_transistors():
    assert measure.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert measure.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert measure.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert measure.error_pct(-0.5, -0.4) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf)])
def test_error_pct_refuses_bad_figures(model, transistors):
    with pytest.raises(ValueError):
        measure.error_pct(model, transistors)
