from pathlib import Path

import numpy as np
import pytest

from benches import characterise, model_runs

VDD = 1.8
TIME = np.arange(0, 40e-9, 1e-12)


def pulses(spans, ramp=20e-12):
    """A 0 to VDD signal on TIME, high over each (rise, fall) of SPANS, crossing VDD/2 at those times."""
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(TIME, times, values)


# BAND CHOICE

def test_first_guess_is_linear_in_one_over_f_squared():
    # A guess linear in frequency would give code 19.
    assert characterise.first_guess(4.6e9, 3.6e9, 4.0e9) == 16


def test_first_guess_refuses_a_bank_running_upwards():
    with pytest.raises(ValueError):
        characterise.first_guess(3.6e9, 4.6e9, 4.0e9)
    with pytest.raises(ValueError):
        characterise.first_guess(np.nan, 3.6e9, 4.0e9)


@pytest.mark.parametrize("frequencies, chosen", [([4.030e9, 4.004e9, 3.975e9], 15),
                                                 ([4.030e9, 3.998e9, 4.010e9][::-1], 15),
                                                 ([4.012e9, 3.988e9, 3.960e9], 14),
                                                 ([4.040e9, 4.013e9, 3.989e9], 16)])
def test_nearest_code_picks_the_smallest_distance(frequencies, chosen):
    assert characterise.nearest_code([14, 15, 16], frequencies, 4.0e9) == chosen


def test_nearest_code_refuses_garbled_input():
    with pytest.raises(ValueError):
        characterise.nearest_code([14, 15], [4.0e9, 3.9e9, 3.8e9])
    with pytest.raises(ValueError):
        characterise.nearest_code([14, 15], [4.0e9, np.nan])
    with pytest.raises(ValueError):
        characterise.nearest_code([], [])


# LOCK POINT

LEVELS = np.linspace(0.3, 1.5, 7)


def test_vctrl_at_reads_a_falling_curve():
    curve = 4.1e9 - 120e6 * (LEVELS - 0.3)
    assert characterise.vctrl_at(LEVELS, curve, 4.0e9) == pytest.approx(0.3 + 0.1 / 0.12)


def test_vctrl_at_refuses_a_rising_curve():
    with pytest.raises(ValueError, match="fall"):
        characterise.vctrl_at(LEVELS, 3.9e9 + 120e6 * (LEVELS - 0.3), 4.0e9)


def test_vctrl_at_refuses_a_target_outside_the_band():
    with pytest.raises(ValueError, match="not through"):
        characterise.vctrl_at(LEVELS, 4.3e9 - 120e6 * (LEVELS - 0.3), 4.0e9)


def test_vctrl_at_refuses_garbled_input():
    with pytest.raises(ValueError):
        characterise.vctrl_at(LEVELS[:3], [4.1e9, 4.0e9], 4.0e9)
    with pytest.raises(ValueError):
        characterise.vctrl_at(LEVELS, np.full(7, np.nan), 4.0e9)


# PUMP

def test_pump_magnitudes_take_up_as_a_sink():
    off = np.full(16, 2e-9)
    trims = np.arange(16)
    up = off - (200e-6 + 25e-6 * trims)
    dn = off + (210e-6 + 25e-6 * trims)
    i_up, i_dn = characterise.pump_magnitudes(off, up, dn)
    assert i_up == pytest.approx(200e-6 + 25e-6 * trims, rel=1e-9)
    assert i_dn == pytest.approx(210e-6 + 25e-6 * trims, rel=1e-9)


def test_pump_magnitudes_refuse_swapped_directions():
    off = np.zeros(16)
    with pytest.raises(ValueError, match="sink"):
        characterise.pump_magnitudes(off, off + 400e-6, off - 400e-6)


def test_pump_magnitudes_refuse_garbled_input():
    with pytest.raises(ValueError):
        characterise.pump_magnitudes(np.zeros(16), np.full(15, -1e-4), np.full(16, 1e-4))
    broken = np.full(16, 1e-4)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        characterise.pump_magnitudes(np.zeros(16), -broken, broken)


# PHASE DETECTOR

def test_reset_overlap_is_the_time_both_are_high():
    up = pulses([(2.00e-9, 2.50e-9), (10.00e-9, 10.50e-9)])
    dn = pulses([(2.04e-9, 2.48e-9), (10.04e-9, 10.48e-9)])
    assert characterise.reset_overlap(TIME, up, dn, VDD / 2, 1e-9, 12e-9) == pytest.approx(0.44e-9, abs=2e-12)
    assert characterise.reset_overlap(TIME, dn, up, VDD / 2, 1e-9, 12e-9) == pytest.approx(0.44e-9, abs=2e-12)


def test_reset_overlap_keeps_to_its_window():
    up = pulses([(2.00e-9, 2.50e-9), (10.00e-9, 12.00e-9)])
    dn = pulses([(2.00e-9, 2.40e-9), (11.50e-9, 12.00e-9)])
    assert characterise.reset_overlap(TIME, up, dn, VDD / 2, 1e-9, 5e-9) == pytest.approx(0.40e-9, abs=2e-12)


def test_reset_overlap_refuses_a_lone_pulse():
    up = pulses([(2.00e-9, 2.50e-9), (10.00e-9, 10.50e-9)])
    dn = pulses([(2.00e-9, 2.50e-9)])
    with pytest.raises(ValueError, match="pulses"):
        characterise.reset_overlap(TIME, up, dn, VDD / 2, 1e-9, 12e-9)


def test_reset_overlap_refuses_pulses_apart():
    up = pulses([(2.00e-9, 2.50e-9)])
    dn = pulses([(3.00e-9, 3.50e-9)])
    with pytest.raises(ValueError, match="overlap"):
        characterise.reset_overlap(TIME, up, dn, VDD / 2, 1e-9, 5e-9)


ERRORS = np.concatenate([np.arange(100e-12, 501e-12, 20e-12), -np.arange(100e-12, 501e-12, 20e-12)])


def late_flags(errors, leading, lagging):
    return np.where(errors > 0, errors > leading, -errors > lagging).astype(int)


@pytest.mark.parametrize("leading, lagging", [(250e-12, 230e-12), (230e-12, 250e-12)])
def test_late_window_on_each_side(leading, lagging):
    found = characterise.late_window(ERRORS, late_flags(ERRORS, leading, lagging))
    assert found == pytest.approx((leading, lagging), abs=1e-15)


def test_late_window_does_not_depend_on_the_order():
    order = np.random.default_rng(7).permutation(ERRORS.size)
    flags = late_flags(ERRORS, 250e-12, 330e-12)
    assert characterise.late_window(ERRORS[order], flags[order]) == pytest.approx((250e-12, 330e-12), abs=1e-15)


def test_late_window_refuses_a_flag_that_never_changes():
    with pytest.raises(ValueError, match="does not change"):
        characterise.late_window(ERRORS, np.where(ERRORS > 0, ERRORS > 250e-12, 1).astype(int))


def test_late_window_refuses_a_flag_that_clears_again():
    flags = late_flags(ERRORS, 250e-12, 250e-12)
    flags[np.argmin(np.abs(ERRORS - 400e-12))] = 0
    with pytest.raises(ValueError, match="clears again"):
        characterise.late_window(ERRORS, flags)


def test_late_window_refuses_garbled_input():
    with pytest.raises(ValueError):
        characterise.late_window(ERRORS, np.full(ERRORS.size, 2))
    with pytest.raises(ValueError):
        characterise.late_window(ERRORS[:-1], late_flags(ERRORS, 250e-12, 250e-12))


def test_hold_delay_from_the_lone_dn_edge():
    up = pulses([(2.0e-9, 2.4e-9), (26.0e-9, 26.4e-9)])
    dn = pulses([(2.0e-9, 2.4e-9), (10.0e-9, 26.4e-9)])
    hold = pulses([(11.2e-9, 26.5e-9)])
    assert characterise.hold_delay(TIME, up, dn, hold, VDD / 2, 8e-9) == pytest.approx(1.2e-9, abs=2e-12)


def test_hold_delay_refuses_up_before_hold():
    up = pulses([(10.5e-9, 10.9e-9)])
    dn = pulses([(10.0e-9, 10.9e-9)])
    hold = pulses([(11.2e-9, 12e-9)])
    with pytest.raises(ValueError, match="not alone"):
        characterise.hold_delay(TIME, up, dn, hold, VDD / 2, 8e-9)


def test_hold_delay_refuses_a_hold_that_never_sets():
    dn = pulses([(10.0e-9, 26.4e-9)])
    with pytest.raises(ValueError, match="never sets"):
        characterise.hold_delay(TIME, np.zeros(TIME.size), dn, np.zeros(TIME.size), VDD / 2, 8e-9)


def test_pfd_schedule_sweeps_both_signs_and_leaves_references_out():
    reference, feedback, samples, errors, arm_at, hold_start = characterise.pfd_schedule()
    assert reference.size == feedback.size - characterise.MISSING
    assert errors.max() == pytest.approx(500e-12) and errors.min() == pytest.approx(-500e-12)
    sweep = feedback[characterise.PFD_SETTLE:characterise.PFD_SETTLE + errors.size]
    assert sweep - reference[characterise.PFD_SETTLE:characterise.PFD_SETTLE + errors.size] == pytest.approx(errors)
    # late moves on the second edge of a comparison: every sample falls a nanosecond after its own and before the next
    second = np.maximum(sweep, sweep - errors)
    assert np.all(samples > second + 1e-9)
    assert np.all(samples[:-1] < second[1:])
    assert arm_at < hold_start
    assert not np.any(np.abs(reference - (hold_start + characterise.PERIOD / 4)) < 1e-12)


def charge_pulses(charge_up, charge_dn, cycles=4, period=8e-9):
    """Source current of a pump whose up and dn pulses each period carry the given charges, with 2 uA idle."""
    current = np.full(TIME.size, 2e-6)
    for cycle in range(cycles):
        start = 1e-9 + cycle * period
        current[(TIME >= start) & (TIME < start + 0.5e-9)] -= charge_up / 0.5e-9
        current[(TIME >= start + 0.2e-9) & (TIME < start + 0.6e-9)] += charge_dn / 0.4e-9
    return current


def test_cycle_charge_is_signed_towards_dn():
    current = charge_pulses(200e-15, 280e-15)
    found = characterise.cycle_charge(TIME, current, 0.5e-9, 8e-9, 3)
    assert found == pytest.approx(80e-15 + 2e-6 * 8e-9, rel=1e-3)
    current = charge_pulses(280e-15, 200e-15)
    found = characterise.cycle_charge(TIME, current, 0.5e-9, 8e-9, 3)
    assert found == pytest.approx(-80e-15 + 2e-6 * 8e-9, rel=1e-3)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 3), (20e-9, 3), (0.5e-9, 0)])
def test_cycle_charge_refuses_a_window_off_the_waveform(start, cycles):
    with pytest.raises(ValueError):
        characterise.cycle_charge(TIME, charge_pulses(1e-15, 1e-15), start, 8e-9, cycles)


def test_cycle_charge_refuses_garbled_current():
    current = charge_pulses(1e-15, 1e-15)
    current[5000] = np.nan
    with pytest.raises(ValueError):
        characterise.cycle_charge(TIME, current, 0.5e-9, 8e-9, 3)
    with pytest.raises(ValueError):
        characterise.cycle_charge(TIME, current[:-1], 0.5e-9, 8e-9, 3)


def test_charge_by_trim_is_linear_between_the_measured_trims():
    found = characterise.by_trim([8, 0, 15], [80e-15, 40e-15, 30e-15])
    assert len(found) == 16
    assert found[0] == 40e-15 and found[8] == 80e-15 and found[15] == 30e-15
    assert found[4] == pytest.approx(60e-15, abs=1e-20)
    assert found[12] == pytest.approx(80e-15 - 4 / 7 * 50e-15, abs=1e-20)


@pytest.mark.parametrize("trims, charges", [([0, 8], [1e-15, 2e-15]), ([0, 8, 8, 15], [1e-15] * 4),
                                            ([0, 8, 15], [1e-15, np.nan, 1e-15]), ([0, 15], [1e-15])])
def test_charge_by_trim_refuses_gaps_and_garbled_charges(trims, charges):
    with pytest.raises(ValueError):
        characterise.by_trim(trims, charges)


# DIVIDERS

def test_charge_levels_reach_the_range_ends_and_straddle_the_lock_point():
    assert characterise.charge_levels(0.9, 1.8) == pytest.approx([0.4, 0.75, 0.9, 1.05, 1.4])
    assert characterise.charge_levels(0.9, 1.8)[0] == model_runs.END_MARGIN_V


@pytest.mark.parametrize("v_lock, vdd", [(0.5, 1.8), (1.3, 1.8), (np.nan, 1.8), (0.9, 1.0)])
def test_charge_levels_refuse_a_lock_point_near_the_ends(v_lock, vdd):
    with pytest.raises(ValueError):
        characterise.charge_levels(v_lock, vdd)


def test_charge_table_in_either_order():
    table = {"vctrl_v": [0.4, 0.9, 1.4], "charge_c": [-30e-15, 5e-15, 20e-15]}
    assert characterise.charge_table([0.4, 1.4, 0.9], [-30e-15, 20e-15, 5e-15]) == table
    assert characterise.charge_table([1.4, 0.9, 0.4], [20e-15, 5e-15, -30e-15]) == table


@pytest.mark.parametrize("voltages, charges", [([0.9, 0.9], [1e-15, 2e-15]), ([0.8], [1e-15]),
                                               ([0.8, 1.0], [1e-15, np.nan]), ([0.8, 1.0, 1.2], [0, 0]),
                                               ([[0.8, 1.0]], [[0, 0]]), ([0.8, np.inf], [0, 0])])
def test_charge_table_refuses_garbled_levels(voltages, charges):
    with pytest.raises(ValueError):
        characterise.charge_table(voltages, charges)


def test_pulse_gains_read_each_side_against_its_current():
    # up 400 uA at 0.8 of it and dn 500 uA at 0.95, 300 ps errors, 5 fC at zero error
    late = 5e-15 - 0.8 * 400e-6 * 300e-12
    early = 6e-15 + 0.95 * 500e-6 * 300e-12
    up, dn = characterise.pulse_gains(5e-15, late, 6e-15, early, 300e-12, 400e-6, 500e-6)
    assert up == pytest.approx(0.8) and dn == pytest.approx(0.95)


def test_pulse_gains_refuse_swapped_errors_and_garbled_input():
    late = 5e-15 - 0.8 * 400e-6 * 300e-12
    early = 6e-15 + 0.95 * 500e-6 * 300e-12
    with pytest.raises(ValueError, match="lower the charge"):
        characterise.pulse_gains(5e-15, early, 6e-15, late, 300e-12, 400e-6, 500e-6)
    with pytest.raises(ValueError):
        characterise.pulse_gains(5e-15, late, 6e-15, early, 0.0, 400e-6, 500e-6)
    with pytest.raises(ValueError):
        characterise.pulse_gains(np.nan, late, 6e-15, early, 300e-12, 400e-6, 500e-6)


def test_gain_schedule_has_one_error_of_each_sign_after_settling():
    reference, feedback, late, early = characterise.gain_schedule()
    errors = feedback - reference
    assert errors[late] == pytest.approx(300e-12) and errors[early] == pytest.approx(-300e-12)
    assert np.count_nonzero(errors) == 2 and late >= 2 and early > late + 1 and early < reference.size - 1
    assert np.allclose(np.diff(reference), 8e-9)


def test_restart_latencies_to_the_next_feedback_edge():
    restart = VDD - pulses([(5e-9, 17e-9), (21e-9, 33e-9)])
    fb = pulses([(13.55e-9, 17.55e-9), (29.6e-9, 33.0e-9)])
    found = characterise.restart_latencies(TIME, restart, fb, VDD / 2)
    assert found == pytest.approx([8.55e-9, 8.6e-9], abs=2e-12)


def test_restart_latencies_refuse_a_release_without_an_edge():
    restart = VDD - pulses([(5e-9, 17e-9), (21e-9, 33e-9)])
    fb = pulses([(13.55e-9, 17.55e-9), (34.0e-9, 36.0e-9)])
    with pytest.raises(ValueError, match="no feedback edge"):
        characterise.restart_latencies(TIME, restart, fb, VDD / 2)


def test_restart_latencies_refuse_a_restart_that_never_falls():
    with pytest.raises(ValueError, match="never falls"):
        characterise.restart_latencies(TIME, np.full(TIME.size, VDD), pulses([(13e-9, 17e-9)]), VDD / 2)


# TANK SOURCES

TANK_HZ = 3.998e9
TANK_TIME = np.sort(np.random.default_rng(3).uniform(0, 30e-9, 20000))


def tank(time, delay=0.0):
    phase = 2 * np.pi * TANK_HZ * (time - delay)
    return 1.2 + 0.3 * np.cos(phase) - 0.2 * np.sin(phase) + 0.02 * np.sin(2 * phase) + 0.05 * np.cos(3 * phase)


def test_tank_harmonics_recover_a_known_waveform():
    mean, cosines, sines = characterise.tank_harmonics(TANK_TIME, tank(TANK_TIME), TANK_HZ, 10e-9, 30e-9)
    assert mean == pytest.approx(1.2, abs=1e-6)
    assert cosines == pytest.approx([0.3, 0.0, 0.05, 0.0], abs=1e-6)
    assert sines == pytest.approx([-0.2, 0.02, 0.0, 0.0], abs=1e-6)


def test_tank_harmonics_keep_a_quarter_period_lag():
    time = TANK_TIME
    lagging = np.sin(2 * np.pi * TANK_HZ * (time - 0.25 / TANK_HZ))
    _, cosines, sines = characterise.tank_harmonics(time, lagging, TANK_HZ, 10e-9, 30e-9)
    assert cosines[0] == pytest.approx(-1.0, abs=1e-6) and sines[0] == pytest.approx(0.0, abs=1e-6)


def test_tank_harmonics_do_not_depend_on_the_sample_order():
    order = np.random.default_rng(5).permutation(TANK_TIME.size)
    forward = characterise.tank_harmonics(TANK_TIME, tank(TANK_TIME), TANK_HZ, 10e-9, 30e-9)
    shuffled = characterise.tank_harmonics(TANK_TIME[order], tank(TANK_TIME)[order], TANK_HZ, 10e-9, 30e-9)
    assert shuffled[0] == pytest.approx(forward[0])
    assert shuffled[1] == pytest.approx(forward[1]) and shuffled[2] == pytest.approx(forward[2])


def test_harmonic_source_repeats_the_fitted_waveform():
    fit = characterise.tank_harmonics(TANK_TIME, tank(TANK_TIME, delay=40e-12), TANK_HZ, 10e-9, 30e-9)
    line = characterise.harmonic_source("ip", TANK_HZ, *fit)
    assert line.startswith("bip ip vss v=")
    expression = line.split("v=", 1)[1]
    later = np.linspace(50e-9, 52e-9, 400)
    value = eval(expression, {"cos": np.cos, "sin": np.sin, "time": later})
    assert value == pytest.approx(tank(later, delay=40e-12), abs=1e-5)


@pytest.mark.parametrize("change", ["nan", "frequency", "short", "other_tone", "coarse"])
def test_tank_harmonics_refuse_garbled_input(change):
    time, value, frequency, start = TANK_TIME, tank(TANK_TIME), TANK_HZ, 10e-9
    if change == "nan":
        value = value.copy()
        value[5000] = np.nan
    elif change == "frequency":
        frequency = 0.0
    elif change == "short":
        start = 29.5e-9
    elif change == "other_tone":
        value = tank(time) + 0.2 * np.sin(2 * np.pi * 1.3 * TANK_HZ * time)
    else:
        time, value = time[::40], value[::40]
    with pytest.raises(ValueError):
        characterise.tank_harmonics(time, value, frequency, start, 30e-9)


@pytest.mark.parametrize("frequency", [4.0e9, 3.9956e9, 4.21e9])
def test_releases_step_by_an_eighth_of_the_cml_period(frequency):
    times = characterise.release_times(frequency)
    assert times.size == 8 and times[0] == pytest.approx(10e-9)
    assert np.diff(times) == pytest.approx(np.full(7, np.diff(times)[0])) and 15.5e-9 < np.diff(times)[0] < 16.5e-9
    phases = np.sort((times - times[0]) * frequency % 2)
    assert phases == pytest.approx(np.arange(8) / 4, abs=1e-6)


def test_releases_at_4_ghz_are_a_quarter_cycle_past_64():
    assert np.diff(characterise.release_times(4e9)) == pytest.approx(np.full(7, 16.0625e-9))


def test_releases_refuse_a_garbled_frequency():
    for frequency in (0.0, -4e9, np.nan):
        with pytest.raises(ValueError):
            characterise.release_times(frequency)


# PRESET

def test_thevenin_of_a_divider():
    assert characterise.thevenin(0.9, 0.9 + 1e-6 * 14e3, 1e-6) == pytest.approx((0.9, 14e3))


def test_thevenin_refuses_a_falling_node_and_no_current():
    with pytest.raises(ValueError, match="rise"):
        characterise.thevenin(0.9, 0.9 - 14e-3, 1e-6)
    with pytest.raises(ValueError):
        characterise.thevenin(0.9, 0.91, 0.0)
    with pytest.raises(ValueError):
        characterise.thevenin(np.nan, 0.91, 1e-6)


def test_temperature_keys():
    assert [characterise.temperature_key(temp) for temp in (27, -40.0, 125)] == ["27.0", "-40.0", "125.0"]


def sawtooth(first_wait, step, count=8, shortest=8.3e-9, period=500e-12):
    waits = (first_wait - step * np.arange(count)) % period
    return shortest + waits


def test_random_phase_latency_is_halfway_through_the_sawtooth():
    latencies = sawtooth(120e-12, 50e-12)
    found = characterise.random_phase_latency(latencies, 500e-12)
    assert found == pytest.approx((8.32e-9 + 8.77e-9) / 2, abs=1e-15)
    # the mean over every phase, 8.55 ns, lies within half the unvisited 50 ps
    assert abs(found - 8.55e-9) <= 25e-12


def test_random_phase_latency_does_not_depend_on_the_order():
    latencies = sawtooth(120e-12, 50e-12)
    assert characterise.random_phase_latency(latencies[::-1], 500e-12) == \
        characterise.random_phase_latency(latencies, 500e-12)


def test_random_phase_latency_refuses_a_spread_beyond_the_period():
    with pytest.raises(ValueError, match="more than the period"):
        characterise.random_phase_latency([8.3e-9, 8.9e-9], 500e-12)


def test_random_phase_latency_refuses_too_few_phases():
    with pytest.raises(ValueError, match="too little"):
        characterise.random_phase_latency(sawtooth(200e-12, 20e-12), 500e-12)


def test_random_phase_latency_refuses_garbled_input():
    with pytest.raises(ValueError):
        characterise.random_phase_latency([8.5e-9], 500e-12)
    with pytest.raises(ValueError):
        characterise.random_phase_latency([8.5e-9, np.nan], 500e-12)
    with pytest.raises(ValueError):
        characterise.random_phase_latency([8.3e-9, 8.6e-9], 0.0)


@pytest.mark.parametrize("frequency, delay", [(4.0e9, 0.55e-9), (4.2e9, 0.88333333e-9)])
def test_divider_delay_is_the_latency_past_28_cycles(frequency, delay):
    assert characterise.divider_delay(7.55e-9, frequency) == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("latency, frequency", [(6.9e-9, 4.0e9), (np.nan, 4.0e9), (7.55e-9, 0.0), (7.55e-9, -4e9)])
def test_divider_delay_refuses_a_latency_without_one(latency, frequency):
    with pytest.raises(ValueError):
        characterise.divider_delay(latency, frequency)


# TEMPERATURE CURVES

def bank(code, temp, vctrl):
    """A bank linear in capacitance from 4.4 GHz at code 0 to 3.6 GHz at code 31, -110 MHz/V, -400 ppm/C."""
    mid = ((4.4e9 ** -2) + code / 31 * (3.6e9 ** -2 - 4.4e9 ** -2)) ** -0.5
    return (mid - 110e6 * (vctrl - 0.9)) * (1 - 400e-6 * (temp - 27.0))


CHARGE_SHAPE = {"vctrl_v": [0.4, 0.75, 0.9, 1.05, 1.4], "charge_c": [-70e-15, -35e-15, -20e-15, -5e-15, 30e-15]}


@pytest.fixture
def blocks(monkeypatch):
    """Block runs replaced by fixed answers; the list holds the names of the oscillator runs."""
    names = []

    def frequencies(runs, levels, vdd, folder, name, swept="vctrl"):
        names.append(name)
        # vtrack moves the band at half the vctrl slope
        scale = 1.0 if swept == "vctrl" else 0.5
        return np.array([[bank(code, temp, 0.9 + scale * (level - 0.9)) for level in levels] for temp, code in runs])

    latencies = sawtooth(120e-12, 50e-12)
    monkeypatch.setattr(characterise, "oscillator_frequencies", frequencies)
    monkeypatch.setattr(characterise, "pump_currents", lambda *args: ([450e-6] * 16, [451e-6] * 16))

    def by_temperature(v_lock, vdd, folder, temperatures=(None,), swept=False):
        # The current rises by 0.3 % a degree; the compliance widens with the trim and shrinks when hot.
        currents = {temp: ([450e-6 * (1 + 3e-3 * (temp - 27))] * 16, [451e-6 * (1 + 3e-3 * (temp - 27))] * 16)
                    for temp in temperatures}
        ranges = {temp: {trim: (0.2 + 0.01 * trim + 0.001 * (temp - 27), 1.6 - 0.01 * trim) for trim in (0, 8, 15)}
                  for temp in temperatures}
        return (currents, ranges) if swept else currents

    monkeypatch.setattr(characterise, "pump_by_temperature", by_temperature)
    monkeypatch.setattr(characterise.deck, "filter_values", lambda *args, **options: (8e3, 28e-12, 2e-12, 30e3, 0.5e-12))
    charges = {8: 60e-15, 0: 20e-15, 15: -10e-15}
    others = {temp: {trim: charge + 1e-15 * temp for trim, charge in charges.items()} for temp in (-40.0, 125.0)}
    monkeypatch.setattr(characterise, "pfd_figures",
                        lambda v_lock, vdd, folder, temperatures=(), plant=True: (
                            0.5e-9, *((250e-12, 260e-12, 1e-9) if plant else (None, None, None)), charges,
                            CHARGE_SHAPE, {temp: others[temp] for temp in temperatures}))
    gains = ([0.8 + 0.01 * trim for trim in range(16)], [0.9] * 16)
    monkeypatch.setattr(characterise, "pump_gains", lambda *args: gains)
    monkeypatch.setattr(characterise, "divider_and_startup", lambda *args: (latencies, 4e9, 50e-9))
    monkeypatch.setattr(characterise, "preset_source", lambda *args: (0.9, 11e3))
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    return names


def test_characterise_measures_both_ends_of_the_temperature_range(blocks, tmp_path):
    found = characterise.characterise(tmp_path)
    assert sorted(found["curves"], key=float) == ["-40.0", "27.0", "125.0"]
    assert "band_temperatures" in blocks
    cold, hot = (found["curves"][key][str(found["lock_band"])]["freq_hz"] for key in ("-40.0", "125.0"))
    assert cold[3] > hot[3]


def test_characterise_for_the_loop_leaves_the_plant_figures_out(blocks, monkeypatch, tmp_path):
    def refused(*args):
        raise AssertionError("the preset is the plant's alone")

    monkeypatch.setattr(characterise, "preset_source", refused)
    found = characterise.characterise(tmp_path, plant=False)
    assert not {"preset_v", "preset_ohm", "late_window_s", "hold_delay_s"} & found.keys()
    assert found["overlap_s"] == pytest.approx(0.5e-9)
    monkeypatch.setattr(characterise, "preset_source", lambda *args: (0.9, 11e3))
    full = characterise.characterise(tmp_path)
    assert full["preset_v"] == pytest.approx(0.9) and full["late_window_s"] == pytest.approx(250e-12) and full["hold_delay_s"] == pytest.approx(1e-9)


def test_characterise_keeps_the_charge_beyond_the_mismatch(blocks, tmp_path):
    found = characterise.characterise(tmp_path)
    charge = found["zero_error_charge_c"]
    # The loop's dn less up over the 0.5 ns overlap is what the model adds itself: at trim 8 the pulses give
    # 0.9 of 451 uA against 0.88 of 450 uA, 9.9 uA or 4.95 fC
    assert charge[8] == pytest.approx(55.05e-15, abs=1e-20) and charge[0] == pytest.approx(-2.95e-15, abs=1e-20)
    # At trim 15 up's 0.95 of 450 uA exceeds dn's 0.9 of 451 uA, so the model's own term is -10.8 fC
    assert charge[15] == pytest.approx(0.8e-15, abs=1e-20)
    assert charge[4] == pytest.approx(26.05e-15, abs=1e-20)


def test_characterise_gives_the_loop_the_pulses_currents(blocks, tmp_path):
    details = {}
    found = characterise.characterise(tmp_path, details)
    assert found["icp_up_op_a"][4] == pytest.approx(450e-6) and found["icp_dn_op_a"][4] == pytest.approx(451e-6)
    assert found["icp_up_a"][4] == pytest.approx(0.84 * 450e-6)
    assert found["icp_dn_a"][4] == pytest.approx(0.9 * 451e-6)
    assert found["zero_error_charge_table"] == CHARGE_SHAPE and "zero_error_charge_slope_f" not in found
    assert found["zero_error_charge_v"] == details["vctrl_lock_v"]


def test_characterise_tables_the_tracking_shift_at_every_temperature(blocks, tmp_path):
    found = characterise.characterise(tmp_path)
    track = found["track"]
    assert track["codes"][0] == 0 and track["codes"][-1] == 127 and track["reset_code"] == 64
    assert track["vtrack_v"][0] == pytest.approx(0.27) and track["vtrack_v"][-1] == pytest.approx(1.53)
    assert sorted(track["shift_hz"], key=float) == ["-40.0", "27.0", "125.0"]
    # Half of -110 MHz/V over the 1.26 V span, scaled by the drift at -40 C
    shift = track["shift_hz"]["-40.0"]
    assert shift[0] - shift[-1] == pytest.approx(55e6 * 1.26 * (1 + 400e-6 * 67), rel=1e-3)
    assert shift[4] == 0.0
    assert found["window_v"] == pytest.approx([0.6, 1.2])


def test_track_table_refuses_a_rising_band_and_a_missing_reset():
    voltages = [0.27, 0.9, 1.53]
    with pytest.raises(ValueError, match="fall"):
        characterise.track_table([0, 64, 127], voltages, {27.0: [3.9e9, 4.0e9, 4.1e9]})
    with pytest.raises(ValueError, match="reset code"):
        characterise.track_table([0, 63, 127], voltages, {27.0: [4.1e9, 4.0e9, 3.9e9]})
    with pytest.raises(ValueError):
        characterise.track_table([0, 64, 127], voltages, {27.0: [4.1e9, np.nan, 3.9e9]})
    with pytest.raises(ValueError):
        characterise.track_table([0, 64, 127], voltages[:2], {27.0: [4.1e9, 4.0e9, 3.9e9]})


def test_track_table_is_relative_to_the_reset_code_in_each_run():
    table = characterise.track_table([0, 64, 127], [0.27, 0.9, 1.53], {27.0: [4.15e9, 4.0e9, 3.86e9],
                                                                     125.0: [4.0e9, 3.9e9, 3.75e9]})
    assert table["shift_hz"]["27.0"] == pytest.approx([150e6, 0.0, -140e6])
    assert table["shift_hz"]["125.0"] == pytest.approx([100e6, 0.0, -150e6])


def test_characterise_can_leave_the_temperature_curves_out(blocks, tmp_path):
    whole = characterise.characterise(tmp_path)
    blocks.clear()
    found = characterise.characterise(tmp_path, other_temperatures=False)
    assert list(found["curves"]) == ["27.0"]
    assert "band_temperatures" not in blocks and blocks
    assert found["curves"]["27.0"] == whole["curves"]["27.0"]
    assert found["lock_band"] == whole["lock_band"] == 13


# PUMP COMPLIANCE

SWEPT = np.linspace(0.0, 1.8, 73)


def falling_towards(rail_v, knee_v, current=500e-6):
    """A current flat at CURRENT that falls linearly to zero at RAIL_V from KNEE_V."""
    share = np.clip(np.abs(SWEPT - rail_v) / abs(knee_v - rail_v), 0.0, 1.0)
    return current * share


def test_compliance_ends_where_each_current_falls_by_a_tenth():
    # up loses 10 % at 0.36 V on its 0.4 V knee, dn at 1.35 V on its 0.5 V knee
    low, high = characterise.compliance(SWEPT, falling_towards(0.0, 0.4), falling_towards(1.8, 1.3), 0.9)
    assert (low, high) == (pytest.approx(0.36), pytest.approx(1.35))


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_compliance_is_relative_to_each_current(scale):
    up, dn = falling_towards(0.0, 0.4), scale * falling_towards(1.8, 1.3)
    assert characterise.compliance(SWEPT, up, dn, 0.9) == pytest.approx((0.36, 1.35))


def test_compliance_takes_the_narrower_current_at_each_end_in_either_order():
    first, second = falling_towards(0.0, 0.4), falling_towards(0.0, 0.6)
    first, second = np.minimum(first, falling_towards(1.8, 1.3)), np.minimum(second, falling_towards(1.8, 1.5))
    assert characterise.compliance(SWEPT, first, second, 0.9) == pytest.approx((0.54, 1.35))
    assert characterise.compliance(SWEPT, second, first, 0.9) == pytest.approx((0.54, 1.35))


def test_compliance_ends_where_a_current_rises_by_a_tenth():
    # up rises 20 % a volt from mid-rail, so it is 10 % high at 1.4 V
    up = 500e-6 * (1 + 0.2 * (SWEPT - 0.9))
    low, high = characterise.compliance(SWEPT, up, falling_towards(1.8, 1.7), 0.9)
    assert (low, high) == (pytest.approx(0.4), pytest.approx(1.4))


def test_compliance_of_flat_currents_is_the_whole_sweep():
    flat = np.full(SWEPT.size, 500e-6)
    assert characterise.compliance(SWEPT, flat, flat, 0.9) == (0.0, 1.8)


@pytest.mark.parametrize("change", [
    lambda v, up, dn: (v, up, dn[:-1]),
    lambda v, up, dn: (v[::-1], up, dn),
    lambda v, up, dn: (v, np.where(v > 1.0, np.nan, up), dn),
    lambda v, up, dn: (v, -up, dn),
    lambda v, up, dn: (v[:2], up[:2], dn[:2]),
])
def test_compliance_refuses_garbled_sweeps(change):
    flat = np.full(SWEPT.size, 500e-6)
    with pytest.raises(ValueError):
        characterise.compliance(*change(SWEPT, flat, flat.copy()), 0.9)


def test_compliance_refuses_a_centre_outside_the_sweep():
    flat = np.full(SWEPT.size, 500e-6)
    with pytest.raises(ValueError):
        characterise.compliance(SWEPT, flat, flat, 1.9)


def test_compliance_levels_stop_at_the_last_step_below_the_supply():
    assert characterise.compliance_levels(1.8) == pytest.approx(SWEPT)
    assert characterise.compliance_levels(1.71)[-1] == pytest.approx(1.7)
    assert characterise.compliance_levels(1.89).size == 76
    for vdd in (np.nan, 0.1):
        with pytest.raises(ValueError):
            characterise.compliance_levels(vdd)


def bowed(level, vdd=1.8, share=0.5):
    """A current flat at 400 uA within SHARE V of both rails' ends, falling as a parabola to zero at 0 V below
    and at vdd above, so that a straight line between coarse levels misses where it loses 10 %."""
    low = np.clip((share - level) / share, 0.0, 1.0) ** 2
    high = np.clip((level - vdd + share) / share, 0.0, 1.0) ** 2
    return 400e-6 * (1 - np.maximum(low, high))


def refined(current, vdd):
    """The levels of the coarse sweep and its refinements, and compliance() read from them."""
    fine = characterise.compliance_levels(vdd)
    coarse = fine[::characterise.COMPLIANCE_COARSE]
    runs = characterise.compliance_refinements(coarse, current(coarse), vdd / 2, fine)
    levels = np.sort(np.r_[coarse, [level for run in runs for level in run]])
    return runs, levels, characterise.compliance(levels, current(levels), current(levels), vdd / 2)


def test_compliance_refinements_read_the_ends_of_the_whole_fine_sweep():
    runs, levels, found = refined(bowed, 1.8)
    # 10 % lost at 0.5 - 0.5 sqrt(0.1) = 0.342 V, between 0.325 and 0.35 V on the 25 mV grid
    assert runs == [pytest.approx([0.325, 0.35, 0.375]), pytest.approx([1.425, 1.45, 1.475])]
    whole = characterise.compliance(SWEPT, bowed(SWEPT), bowed(SWEPT), 0.9)
    assert found == pytest.approx(whole, abs=1e-12) and whole[0] == pytest.approx(0.3423, abs=1e-4)
    assert whole[1] == pytest.approx(1.8 - whole[0], abs=1e-9)
    coarse = SWEPT[::characterise.COMPLIANCE_COARSE]
    assert characterise.compliance(coarse, bowed(coarse), bowed(coarse), 0.9)[0] == pytest.approx(0.35)


def test_compliance_refinements_take_the_centre_and_the_end_off_the_coarse_grid():
    def flat(level):
        return np.full(np.shape(level), 400e-6)

    runs, levels, found = refined(flat, 1.89)
    # The centre, 0.945 V, lies between 0.9 and 1.0 V, and the grid runs on to 1.875 V past the last coarse 1.8 V
    assert runs == [pytest.approx([0.925, 0.95, 0.975]), pytest.approx([1.825, 1.85, 1.875])]
    assert found == (0.0, pytest.approx(1.875))


def test_compliance_refinements_sweep_again_an_interval_just_inside_the_limit():
    # 9 % low at 0.4 V, 30 % low at 0.3 V: the fine levels below 0.4 V could already be past the limit
    def current(level):
        return 400e-6 * np.interp(level, [0.0, 0.3, 0.4, 0.5, 1.8], [0.0, 0.7, 0.91, 1.0, 1.0])

    runs, _, found = refined(current, 1.8)
    assert runs == [pytest.approx([0.325, 0.35, 0.375]), pytest.approx([0.425, 0.45, 0.475])]
    assert found == pytest.approx(characterise.compliance(SWEPT, current(SWEPT), current(SWEPT), 0.9))


@pytest.mark.parametrize("change", [
    lambda levels, current, fine: (levels[1:], current[1:], fine),
    lambda levels, current, fine: (levels + 0.01, current, fine),
    lambda levels, current, fine: (levels, np.where(levels > 1.0, np.nan, current), fine),
    lambda levels, current, fine: (levels, -current, fine),
    lambda levels, current, fine: (levels, current[:-1], fine),
    lambda levels, current, fine: (levels[:-5], current[:-5], fine),
])
def test_compliance_refinements_refuse_garbled_sweeps(change):
    fine = characterise.compliance_levels(1.8)
    coarse = fine[::characterise.COMPLIANCE_COARSE]
    with pytest.raises(ValueError):
        characterise.compliance_refinements(*change(coarse, bowed(coarse), fine), 0.9)


def test_runs_of_group_neighbouring_levels():
    assert characterise.runs_of([0.1, 0.125, 0.15, 0.5, 0.525]) == [pytest.approx([0.1, 0.125, 0.15]),
                                                                   pytest.approx([0.5, 0.525])]
    assert characterise.runs_of([]) == []


def test_read_sweep_needs_exactly_its_levels(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.1 -1e-4\n0.125 -2e-4\n")
    levels, current = characterise.read_sweep(path, [0.1, 0.125])
    assert levels == pytest.approx([0.1, 0.125]) and current == pytest.approx([-1e-4, -2e-4])
    for wanted in ([0.1, 0.125, 0.15], [0.1, 0.15]):
        with pytest.raises(characterise.ngspice.SimulationError):
            characterise.read_sweep(path, wanted)
    with pytest.raises(characterise.ngspice.SimulationError):
        characterise.read_sweep(tmp_path / "missing.txt", [0.1])


def fake_pump(runs, vdd, shares=(0.5, 0.5), trim_scale=1 / 15):
    """An ngspice.run that plays the pump deck: up and dn each 400 uA times 1 + TRIM_SCALE trim, 0.3 % more a
    degree, bowed() with SHARES (up, dn) and 1 nA idle into vctrl, logging each run's control block in RUNS."""
    def run(name, body, control, folder, includes=()):
        runs[name] = control
        temp, trim, up, dn, lets, printed, sweep = 27.0, 0, 0, 0, {}, [], None

        def into_vctrl(level):
            scale = (1 + trim_scale * trim) * (1 + 3e-3 * (temp - 27))
            return 1e-9 - up * scale * bowed(level, vdd, shares[0]) + dn * scale * bowed(level, vdd, shares[1])

        for line in control:
            words = line.split()
            if line.startswith("option temp="):
                temp = float(line.split("=")[1])
            elif line.startswith("alter vtrim"):
                bit = int(words[1][-1])
                trim = trim & ~(1 << bit) | (float(line.split("=")[1]) > vdd / 2) << bit
            elif words[:2] in (["alter", "vup"], ["alter", "vdn"]):
                if words[1] == "vup":
                    up = float(line.split("=")[1]) > vdd / 2
                else:
                    dn = float(line.split("=")[1]) > vdd / 2
            elif line == "op":
                sweep = into_vctrl(0.9)
            elif words[0] == "let":
                lets[words[1]] = sweep
            elif words[0] == "dc":
                first, last, step = (float(word) for word in words[2:])
                levels = first + step * np.arange(int(round((last - first) / step)) + 1)
                sweep = np.column_stack([levels, into_vctrl(levels)])
            elif words[0] == "wrdata":
                np.savetxt(Path(folder) / words[1], sweep)
            elif words[0] == "print":
                printed.append(f"{words[1]} = {lets[words[1]]:.10e}")
        return "\n".join(printed)
    return run


def test_pump_by_temperature_reads_the_currents_and_the_refined_compliance(monkeypatch, tmp_path):
    runs = {}
    monkeypatch.setattr(characterise.ngspice, "run", fake_pump(runs, 1.8))
    currents, ranges = characterise.pump_by_temperature(0.9, 1.8, tmp_path, [27.0, -40.0, 125.0], swept=True)
    up, dn = currents[125.0]
    # 400 uA times 1 + 8/15 at trim 8 and 1.294 at 125 C, the 1 nA idle current taken off both
    assert up[8] == pytest.approx(400e-6 * (1 + 8 / 15) * 1.294, rel=1e-9)
    assert dn[0] == pytest.approx(400e-6 * 1.294, rel=1e-9) and dn[15] == pytest.approx(2 * dn[0], rel=1e-9)
    whole = characterise.compliance(SWEPT, bowed(SWEPT), bowed(SWEPT), 0.9)
    assert ranges[-40.0][15] == pytest.approx(whole, abs=1e-6) and whole[0] == pytest.approx(0.3423, abs=1e-4)
    # Three fine levels at either end for each current, after 19 coarse ones
    fine = [line for line in runs["pump_compliance"] if line.startswith("dc ")]
    assert len(fine) == 3 * 3 * 2 * 2 and all(line.endswith(" 0.025") for line in fine)
    assert sum(line.startswith("dc vctrl 0 1.8000 0.1") for line in runs["pump_trims"]) == 18
    # One idle operating point a temperature, up and dn at every trim
    assert sum(line == "op" for line in runs["pump_trims"]) == 3 * (1 + 2 * 16)


@pytest.mark.parametrize("shares", [(0.5, 0.7), (0.7, 0.5)])
def test_pump_compliance_is_the_narrower_current_in_either_order(monkeypatch, tmp_path, shares):
    monkeypatch.setattr(characterise.ngspice, "run", fake_pump({}, 1.8, shares))
    _, ranges = characterise.pump_by_temperature(0.9, 1.8, tmp_path, [27.0, -40.0, 125.0], swept=True)
    low = 0.7 * (1 - np.sqrt(0.1))
    assert ranges[27.0][0] == pytest.approx((low, 1.8 - low), abs=2e-3)
    narrow = bowed(SWEPT, share=0.7)
    assert ranges[27.0][0] == pytest.approx(characterise.compliance(SWEPT, narrow, narrow, 0.9), abs=1e-6)


def test_pump_by_temperature_refuses_a_sweep_that_misses_its_levels(monkeypatch, tmp_path):
    runs = {}
    playing = fake_pump(runs, 1.8)

    def short(name, body, control, folder, includes=()):
        text = playing(name, body, control, folder)
        if name == "pump_compliance":
            path = tmp_path / "compliance_t1_8_dn_0.txt"
            path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
        return text

    monkeypatch.setattr(characterise.ngspice, "run", short)
    with pytest.raises(characterise.ngspice.SimulationError, match="compliance_t1_8_dn_0"):
        characterise.pump_by_temperature(0.9, 1.8, tmp_path, [27.0, -40.0, 125.0], swept=True)


def test_characterise_tables_the_pump_at_every_temperature(blocks, tmp_path):
    found = characterise.characterise(tmp_path)
    pump = found["pump"]
    assert sorted(pump, key=float) == ["-40.0", "27.0", "125.0"]
    # The corner's table is the corner's own; the others scale its operating points by 0.3 % a degree.
    assert pump["27.0"]["icp_up_a"] == found["icp_up_a"] and pump["27.0"]["icp_dn_a"] == found["icp_dn_a"]
    assert pump["27.0"]["zero_error_charge_c"] == found["zero_error_charge_c"]
    assert pump["125.0"]["icp_up_a"][4] == pytest.approx(0.84 * 450e-6 * 1.294)
    assert pump["-40.0"]["icp_dn_a"][4] == pytest.approx(0.9 * 451e-6 * 0.799)
    # The charge measured at -40 C is 40 fC lower at every trim, less the loop's own dn - up over the overlap.
    up, dn = pump["-40.0"]["icp_up_a"][8], pump["-40.0"]["icp_dn_a"][8]
    assert pump["-40.0"]["zero_error_charge_c"][8] == pytest.approx(20e-15 - (dn - up) * 0.5e-9, abs=1e-20)
    # Compliance from the trims 0, 8 and 15, linear between them
    assert pump["27.0"]["compliance_v"][4] == pytest.approx([0.24, 1.56])
    assert pump["125.0"]["compliance_v"][12] == pytest.approx([0.2 + 0.12 + 0.098, 1.48])


def test_measures_leave_out_a_number_cut_into_by_a_note():
    log = "iup8t0 = -5.478933375e-04\nioff9t1 = 1.99229521Note: Starting dynamic gmin stepping\n" \
          "tfb2                =  1.234e-09 targ=  2.0e-09 trig=  7.66e-10\nvopen = 9.0e-01"
    found = characterise.ngspice.measures(log)
    assert found == {"iup8t0": pytest.approx(-5.478933375e-04), "tfb2": pytest.approx(1.234e-09),
                     "vopen": pytest.approx(0.9)}


@pytest.mark.parametrize("plant", [True, False])
def test_pfd_figures_for_the_loop_stop_before_the_window(monkeypatch, tmp_path, plant):
    runs = {}
    monkeypatch.setattr(characterise.ngspice, "run",
                        lambda name, body, control, folder, **options: runs.setdefault(name, control) and "")
    monkeypatch.setattr(characterise, "reset_overlap", lambda *args: 0.3e-9)
    read = []

    def window(*args):
        read.append("window")
        return 250e-12, 260e-12

    monkeypatch.setattr(characterise, "late_window", window)
    monkeypatch.setattr(characterise, "hold_delay", lambda *args: read.append("hold") or 1e-9)
    time = np.linspace(0, 400e-9, 401)
    monkeypatch.setattr(characterise.ngspice, "read_wrdata",
                        lambda path, columns: {"time": time} | {column: np.zeros(time.size) for column in columns})
    found = characterise.pfd_figures(0.95, 1.8, tmp_path, plant=plant)
    reference, _, _, _, _, hold_start = characterise.pfd_schedule()
    stop = float(runs["pfd"][[line.startswith("tran ") for line in runs["pfd"]].index(True)].split()[2])
    if plant:
        assert found[1:4] == (250e-12, 260e-12, 1e-9) and read == ["window", "hold"]
        assert stop == pytest.approx(hold_start + characterise.PERIOD, rel=1e-6)
    else:
        assert found[1:4] == (None, None, None) and read == []
        assert stop == pytest.approx(reference[characterise.PFD_SETTLE - 1] + characterise.PERIOD / 2, rel=1e-6)
        assert stop < hold_start


def test_pfd_figures_table_each_level_with_its_own_rerun(monkeypatch, tmp_path):
    # Each rerun's vctrl source carries a current of 1 uA a volt, so its charge names the level it ran at
    runs = {}
    monkeypatch.setattr(characterise.ngspice, "run",
                        lambda name, body, control, folder, **options: runs.setdefault(name, control) and "")
    monkeypatch.setattr(characterise, "reset_overlap", lambda *args: 0.3e-9)
    monkeypatch.setattr(characterise, "late_window", lambda *args: (250e-12, 260e-12))
    monkeypatch.setattr(characterise, "hold_delay", lambda *args: 1e-9)

    def read_wrdata(path, columns):
        time = np.linspace(0, 20e-9, 201)
        if path.name == "pfd.txt":
            return {"time": time} | {column: np.zeros(time.size) for column in columns}
        level = v_lock = 0.95
        for line in runs["pfd"][:runs["pfd"].index(f"wrdata {path.name} i(vctrl)")]:
            if line.startswith("alter vctrl dc="):
                level = float(line.split("=")[1])
        extra = 0.5e-6 if path.name == "pfd_trim8.txt" and level == v_lock else 0.0
        return {"time": time, "i": np.full(time.size, 1e-6 * level + extra)}

    monkeypatch.setattr(characterise.ngspice, "read_wrdata", read_wrdata)
    *_, charges, shape, _ = characterise.pfd_figures(0.95, 1.8, tmp_path)
    assert shape["vctrl_v"] == pytest.approx([0.4, 0.8, 0.95, 1.1, 1.4])
    # In fC, since pytest.approx would pass any charge within its default 1e-12
    assert np.array(shape["charge_c"]) * 1e15 == pytest.approx([3.2, 6.4, 11.6, 8.8, 11.2])
    assert charges[8] * 1e15 == pytest.approx(11.6)
