import numpy as np
import pytest

from benches import iq
from laitra import ngspice

FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY
VDD = 1.8
STEP = 5e-12


def square(time, delay, duty=0.5, edge=20e-12, skip=()):
    """Clock of 0 to VDD whose rising edges cross VDD/2 at DELAY + k PERIOD; cycles in SKIP stay low."""
    points_t, points_v = [time[0]], [0.0]
    for cycle in range(int(np.ceil((time[-1] - delay) / PERIOD)) + 1):
        rise = delay + cycle * PERIOD
        if cycle in skip or rise - edge < time[0]:
            continue
        fall = rise + duty * PERIOD
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1] + PERIOD)
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def grid(cycles=40, step=STEP):
    return np.arange(0, cycles * PERIOD + step / 2, step)


def pair(lag_deg, cycles=40, **options):
    time = grid(cycles)
    start = 0.3 * PERIOD
    return time, square(time, start), square(time, start + lag_deg / 360 * PERIOD, **options)


# EDGE PHASES

def test_quadrature_88_degrees_gives_2_degrees_of_error():
    time, i_value, q_value = pair(88.0)
    times, phases = iq.edge_phases(time, i_value, q_value, VDD / 2)
    assert phases == pytest.approx(np.full(phases.size, 88.0), abs=1e-6)
    assert times[1] - times[0] == pytest.approx(PERIOD)
    lag = iq.mean_lag_deg(phases)
    assert lag == pytest.approx(88.0, abs=1e-6)
    assert iq.iq_error_deg(lag) == pytest.approx(2.0, abs=1e-6)
    assert iq.rotation(lag) == 1


def test_skew_in_picoseconds_scales_the_error():
    for skew, error in ((1e-12, 1.44), (2e-12, 2.88)):
        time, i_value, q_value = pair(90.0 + 360 * skew / PERIOD)
        lag = iq.mean_lag_deg(iq.edge_phases(time, i_value, q_value, VDD / 2)[1])
        assert iq.iq_error_deg(lag) == pytest.approx(error, abs=1e-6)


def test_error_has_no_sign_but_the_lag_does():
    time, i_value, q_value = pair(92.0)
    lag = iq.mean_lag_deg(iq.edge_phases(time, i_value, q_value, VDD / 2)[1])
    assert lag == pytest.approx(92.0, abs=1e-6)
    assert iq.iq_error_deg(lag) == pytest.approx(2.0, abs=1e-6)


def test_q_leading_is_the_wrong_rotation():
    time, i_value, q_value = pair(-90.0)
    phases = iq.edge_phases(time, i_value, q_value, VDD / 2)[1]
    assert phases == pytest.approx(np.full(phases.size, 270.0), abs=1e-6)
    lag = iq.mean_lag_deg(phases)
    assert lag == pytest.approx(-90.0, abs=1e-6)
    assert iq.rotation(lag) == 0
    assert iq.iq_error_deg(lag) == pytest.approx(180.0, abs=1e-6)


def test_in_phase_edges_either_side_of_i():
    time = grid()
    i_value = square(time, 0.3 * PERIOD)
    early = square(time, 0.3 * PERIOD - 0.1e-12)
    late = square(time, 0.3 * PERIOD + 0.1e-12)
    q_value = np.where((time // (2 * PERIOD)) % 2 == 0, early, late)
    phases = iq.edge_phases(time, i_value, q_value, VDD / 2)[1]
    lag = iq.mean_lag_deg(phases)
    assert abs(lag) < 0.05
    assert iq.iq_error_deg(lag) == pytest.approx(90.0, abs=0.05)
    assert iq.rotation(lag) == 0


def test_rising_edges_are_used_whatever_the_duty_cycle():
    time, i_value, q_value = pair(88.0, duty=0.3)
    phases = iq.edge_phases(time, i_value, q_value, VDD / 2)[1]
    assert iq.mean_lag_deg(phases) == pytest.approx(88.0, abs=1e-6)


def test_window_limits_the_cycles():
    time, i_value, q_value = pair(88.0)
    times, _ = iq.edge_phases(time, i_value, q_value, VDD / 2, start=10 * PERIOD, stop=20 * PERIOD)
    assert times.size == 9
    assert times[0] >= 10 * PERIOD and times[-1] < 20 * PERIOD


def test_missing_q_edge_fails_or_gives_nan():
    time = grid()
    i_value = square(time, 0.3 * PERIOD)
    q_value = square(time, 0.55 * PERIOD, skip={12})
    with pytest.raises(ValueError, match="Q misses or doubles"):
        iq.edge_phases(time, i_value, q_value, VDD / 2)
    times, phases = iq.edge_phases(time, i_value, q_value, VDD / 2, strict=False)
    assert np.count_nonzero(np.isnan(phases)) == 1
    assert times[np.isnan(phases)][0] == pytest.approx(12.3 * PERIOD)
    assert np.all(np.diff(times) > 0)


def test_missing_i_edge_fails():
    time = grid()
    i_value = square(time, 0.3 * PERIOD, skip={12})
    q_value = square(time, 0.55 * PERIOD)
    with pytest.raises(ValueError, match="I misses or doubles"):
        iq.edge_phases(time, i_value, q_value, VDD / 2)


def test_garbled_waves_fail():
    time, i_value, q_value = pair(88.0)
    broken = i_value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        iq.edge_phases(time, broken, q_value, VDD / 2)
    with pytest.raises(ValueError):
        iq.edge_phases(time, i_value[:-5], q_value, VDD / 2)
    with pytest.raises(ValueError, match="rising crossings of I"):
        iq.edge_phases(time, np.zeros_like(time), q_value, VDD / 2)
    with pytest.raises(ValueError, match="Q misses"):
        iq.edge_phases(time, i_value, np.zeros_like(time), VDD / 2)


# MEAN, ERROR AND ROTATION

def test_mean_lag_wraps_around_zero():
    assert iq.mean_lag_deg([359.0, 1.0, 359.0, 1.0]) == pytest.approx(0.0, abs=1e-9)
    assert iq.mean_lag_deg([89.0, 91.0]) == pytest.approx(90.0)


@pytest.mark.parametrize("phases", [[], [90.0], [90.0, np.nan], [[90.0, 90.0]]])
def test_mean_lag_refuses_bad_input(phases):
    with pytest.raises(ValueError):
        iq.mean_lag_deg(phases)


@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (88.0, 2.0), (93.5, 3.5), (180.0, 90.0), (-90.0, 180.0),
                                        (0.0, 90.0)])
def test_iq_error_known_values(lag, error):
    assert iq.iq_error_deg(lag) == pytest.approx(error)


def test_rotation_and_error_refuse_nan():
    with pytest.raises(ValueError):
        iq.iq_error_deg(np.nan)
    with pytest.raises(ValueError):
        iq.rotation(np.nan)
    assert iq.rotation(0.0) == 0
    assert iq.rotation(1.0) == 0
    assert iq.rotation(179.0) == 0
    assert iq.rotation(-90.0) == 0


def test_worst_pair_in_both_orders():
    assert iq.worst({"out": 1.0, "outb": 2.5}) == ("outb", 2.5)
    assert iq.worst({"out": 2.5, "outb": 1.0}) == ("out", 2.5)
    assert iq.worst({"outb": 1.0, "out": 2.5}) == ("out", 2.5)
    with pytest.raises(ValueError):
        iq.worst({})
    with pytest.raises(ValueError):
        iq.worst({"out": np.nan, "outb": 1.0})


# SETTLING

def sine(time, amplitude):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.4)


def test_envelope_drift_in_both_directions():
    time = grid(64, 1e-12)
    middle = 32 * PERIOD
    rising = np.where(time < middle, 1.0, 1.1)
    assert iq.envelope_drift(time, sine(time, rising), 0, middle, time[-1]) == pytest.approx(0.1 / 1.1, rel=1e-3)
    falling = np.where(time < middle, 1.1, 1.0)
    assert iq.envelope_drift(time, sine(time, falling), 0, middle, time[-1]) == pytest.approx(0.1, rel=1e-3)
    assert iq.envelope_drift(time, sine(time, 1.0), 0, middle, time[-1]) == pytest.approx(0.0, abs=1e-4)


def test_envelope_drift_needs_cycles():
    time = grid(64, 1e-12)
    with pytest.raises(ValueError):
        iq.envelope_drift(time, sine(time, 1.0), 0, 2 * PERIOD, 4 * PERIOD)
    with pytest.raises(ValueError):
        iq.envelope_drift(time, np.zeros_like(time), 0, 32 * PERIOD, time[-1])


def test_points_per_cycle():
    time = grid(40)
    assert iq.points_per_cycle(time, 10 * PERIOD, 30 * PERIOD, FREQUENCY) == pytest.approx(50.0, rel=0.01)
    assert iq.points_per_cycle(time[::2], 10 * PERIOD, 30 * PERIOD, FREQUENCY) == pytest.approx(25.0, rel=0.01)
    with pytest.raises(ValueError):
        iq.points_per_cycle(time, 30 * PERIOD, 10 * PERIOD, FREQUENCY)


# RETURN FROM THE UNWANTED ROTATION

def test_return_time_after_leading_and_disturbed_cycles():
    times = PERIOD * np.arange(60)
    phases = np.concatenate([np.full(10, 270.0), [np.nan, 200.0, 10.0], np.full(47, 90.0)])
    assert iq.return_time(times, phases, since=-PERIOD) == pytest.approx(14 * PERIOD)


def test_return_time_after_a_late_blip():
    times = PERIOD * np.arange(60)
    phases = np.full(60, 90.0)
    phases[20] = 250.0
    assert iq.return_time(times, phases, since=0.0) == pytest.approx(21 * PERIOD)
    assert iq.return_time(times, np.full(60, 90.0), since=0.0) == 0.0


def test_no_return_when_q_leads_or_runs_in_phase():
    times = PERIOD * np.arange(60)
    assert iq.return_time(times, np.full(60, 270.0), since=0.0) is None
    assert iq.return_time(times, np.full(60, 0.5), since=0.0) is None
    phases = np.full(60, 90.0)
    phases[-3] = np.nan
    assert iq.return_time(times, phases, since=0.0) is None


def test_lagging_band():
    assert list(iq.lagging([44.0, 46.0, 90.0, 134.0, 136.0, 270.0, np.nan])) == [False, True, True, True, False,
                                                                                 False, False]


def test_return_time_refuses_bad_input():
    with pytest.raises(ValueError):
        iq.return_time(np.arange(40.0), np.full(39, 90.0), since=0.0)
    with pytest.raises(ValueError):
        iq.return_time(np.arange(10.0), np.full(10, 90.0), since=0.0)


# BAND

def bank(code, f_first=4.7e9, f_last=3.65e9, codes=32):
    slope = (f_last ** -2 - f_first ** -2) / (codes - 1)
    return (f_first ** -2 + slope * np.asarray(code, float)) ** -0.5


def test_predicted_code_from_the_bank_ends():
    codes = np.arange(32)
    expected = int(np.argmin(np.abs(bank(codes) - 4.0e9)))
    assert iq.predicted_code(bank(0), bank(31), 4.0e9) == expected == 18
    assert iq.predicted_code(bank(0), bank(31), 4.3e9) == int(np.argmin(np.abs(bank(codes) - 4.3e9)))
    assert iq.predicted_code(bank(0), bank(31), 5.0e9) == 0
    assert iq.predicted_code(bank(0), bank(31), 3.0e9) == 31
    with pytest.raises(ValueError):
        iq.predicted_code(bank(31), bank(0), 4.0e9)


def test_nearest_code_in_both_orders():
    assert iq.nearest_code({17: 4.03e9, 18: 4.005e9, 19: 3.98e9}, 4.0e9) == 18
    assert iq.nearest_code({17: 4.02e9, 18: 3.997e9, 19: 3.97e9}, 4.0e9) == 18
    assert iq.nearest_code({19: 3.98e9, 17: 4.03e9, 18: 4.005e9}, 4.0e9) == 18
    assert iq.nearest_code({17: 4.01e9, 18: 3.985e9, 19: 3.96e9}, 4.0e9) == 17
    assert iq.nearest_code({17: 4.04e9, 18: 4.015e9, 19: 3.99e9}, 4.0e9) == 19


def test_nearest_code_at_an_open_end_names_the_next_code():
    with pytest.raises(iq.Unmeasured, match="code 16 was not measured") as gap:
        iq.nearest_code({17: 3.995e9, 18: 3.97e9, 19: 3.94e9}, 4.0e9)
    assert gap.value.code == 16
    with pytest.raises(iq.Unmeasured, match="code 20 was not measured") as gap:
        iq.nearest_code({17: 4.06e9, 18: 4.035e9, 19: 4.01e9}, 4.0e9)
    assert gap.value.code == 20
    assert iq.nearest_code({0: 3.99e9, 1: 3.96e9}, 4.0e9) == 0
    assert iq.nearest_code({30: 4.04e9, 31: 4.01e9}, 4.0e9) == 31


def test_nearest_code_refuses_bad_tables():
    with pytest.raises(ValueError, match="does not fall"):
        iq.nearest_code({17: 3.98e9, 18: 4.005e9, 19: 4.03e9}, 4.0e9)
    with pytest.raises(ValueError):
        iq.nearest_code({18: 4.0e9}, 4.0e9)
    with pytest.raises(ValueError, match="follow"):
        iq.nearest_code({17: 4.03e9, 19: 3.98e9}, 4.0e9)
    with pytest.raises(ValueError):
        iq.nearest_code({17: np.nan, 18: 4.0e9}, 4.0e9)


def test_next_codes_reach_the_target_in_one_round():
    codes = np.arange(32)
    measured = {code: float(bank(code)) for code in (9, 10, 11, 12)}    # all above 4.0 GHz, whose code is 18
    assert iq.next_codes(measured, 13, 4.0e9) == list(range(13, 20))
    measured = {code: float(bank(code)) for code in (24, 25, 26)}       # all below it
    assert iq.next_codes(measured, 23, 4.0e9) == list(range(23, 16, -1))
    found = {code: float(bank(code)) for code in codes}
    for start in ((9, 10, 11, 12), (24, 25, 26)):
        measured = {code: found[code] for code in start}
        gap = start[-1] + 1 if measured[start[-1]] > 4.0e9 else start[0] - 1
        measured |= {code: found[code] for code in iq.next_codes(measured, gap, 4.0e9)}
        assert iq.nearest_code(measured, 4.0e9) == 18


def test_next_codes_stay_in_the_bank_and_refuse_bad_input():
    measured = {code: float(bank(code)) for code in (27, 28, 29)}
    assert iq.next_codes(measured, 30, 3.0e9) == [30, 31]
    measured = {code: float(bank(code)) for code in (2, 3)}
    assert iq.next_codes(measured, 1, 5.0e9) == [1, 0]
    with pytest.raises(ValueError, match="not next"):
        iq.next_codes({17: 4.03e9, 18: 4.005e9}, 20, 4.0e9)
    with pytest.raises(ValueError, match="falling"):
        iq.next_codes({17: 3.98e9, 18: 4.005e9}, 19, 4.0e9)
    with pytest.raises(ValueError):
        iq.next_codes({17: 4.03e9, 18: np.nan}, 19, 4.0e9)


# DECK

def test_unloaded_deck_is_the_loaded_deck_without_its_tail():
    loaded = iq.deck(1.8, "1.8", 18, loads=True).splitlines()
    bare = iq.deck(1.8, "1.8", 18, loads=False).splitlines()
    assert loaded[:len(bare)] == bare
    assert all(line.startswith("xload_") for line in loaded[len(bare):])
    assert len(loaded) - len(bare) == 4
    assert sum(line.startswith("xosc ") for line in loaded) == 1


def test_band_bits_follow_the_code():
    lines = iq.deck(1.8, "1.8", 0b10010, loads=False).splitlines()
    assert "vband4 band4 vss 1.8" in lines and "vband1 band1 vss 1.8" in lines
    assert "vband0 band0 vss 0" in lines and "vband3 band3 vss 0" in lines


@pytest.mark.parametrize("test", [iq.envelope_test(), iq.phase_test(1.8), iq.lag_test(4e9)])
def test_stop_rules_reset_each_measure(test):
    lines = iq.run_until(test, 40e-9, 4e-9, 30)
    for index, line in enumerate(lines):
        if line.startswith("meas tran "):
            name = line.split()[2]
            assert f"let {name} = " in "\n".join(lines[max(0, index - 3):index])


# FIGURES OF THE SETTLED RUN

def rest_wave(lag_deg=88.0, cycles=80, step=STEP, growth=0.0, drift_deg=0.0):
    time = grid(cycles, step)
    amplitude = 1.2 * (1 + growth * time / time[-1])
    start = 0.3 * PERIOD
    lag = lag_deg + drift_deg * time / time[-1]
    q_delay = start + lag / 360 * PERIOD
    return {
        "time": time,
        "i": sine(time - start, amplitude), "q": sine(time - q_delay, amplitude),
        "iout": square(time, start), "ibout": square(time, start + PERIOD / 2),
        "qout": iq_square(time, start, lag), "qbout": iq_square(time, start + PERIOD / 2, lag),
    }


def iq_square(time, start, lag):
    """Rounded clock whose rising edge at TIME crosses VDD/2 LAG degrees after START + k PERIOD."""
    value = np.sin(2 * np.pi * (time - start) / PERIOD - np.radians(lag))
    return VDD / 2 * (1 + np.tanh(3 * value))


def test_settled_figures_known_answer():
    found = iq.settled_figures(rest_wave(88.0), VDD)
    assert found["errors"]["out"] == pytest.approx(2.0, abs=0.05)
    assert found["errors"]["outb"] == pytest.approx(2.0, abs=0.05)
    assert found["lags"]["out"] == pytest.approx(88.0, abs=0.05)
    assert found["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert found["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert found["tank_error"] == pytest.approx(2.0, abs=1e-2)


def test_settled_figures_refuse_a_growing_envelope():
    with pytest.raises(ngspice.SimulationError, match="envelope"):
        iq.settled_figures(rest_wave(growth=0.5), VDD)


def test_settled_figures_refuse_a_moving_phase():
    with pytest.raises(ngspice.SimulationError, match="still moves"):
        iq.settled_figures(rest_wave(drift_deg=2.0), VDD)


def test_settled_figures_refuse_coarse_steps():
    with pytest.raises(ngspice.SimulationError, match="points a cycle"):
        iq.settled_figures(rest_wave(step=10e-12), VDD)


def test_settled_figures_refuse_a_short_run():
    with pytest.raises(ngspice.SimulationError, match="too few"):
        iq.settled_figures(rest_wave(cycles=15), VDD)


# STARTING STATE

def test_state_means_over_whole_cycles():
    time = grid(40, 1e-12)
    wave = {"time": time, "i": sine(time, 1.0)}
    wave |= {node: 0.5 + 0.01 * index + 0.3 * sine(time, 1.0) for index, node in enumerate(iq.STATE_NODES)}
    means = iq.state_means(wave, 10 * PERIOD, 30 * PERIOD)
    assert list(means) == iq.STATE_NODES
    for index, node in enumerate(iq.STATE_NODES):
        assert means[node] == pytest.approx(0.5 + 0.01 * index, abs=1e-4)


def test_state_means_need_cycles():
    time = grid(40, 1e-12)
    wave = {"time": time, "i": sine(time, 1.0)} | {node: np.ones_like(time) for node in iq.STATE_NODES}
    with pytest.raises(ngspice.SimulationError):
        iq.state_means(wave, 10 * PERIOD, 11 * PERIOD)
    with pytest.raises(ngspice.SimulationError):
        iq.state_means(wave | {"i": np.zeros_like(time)}, 0.0, 40 * PERIOD)


class Stop(Exception):
    pass


@pytest.mark.parametrize("codes", [[7, 6, 5, 8], [8, 5, 7, 6]])
def test_band_run_steps_codes_from_the_highest_down(monkeypatch, tmp_path, codes):
    bodies = []

    def capture(name, body, control, folder, includes=()):
        bodies.append(body)
        raise Stop

    monkeypatch.setattr(iq.ngspice, "run", capture)
    with pytest.raises(Stop):
        iq.band_frequencies(VDD, codes, tmp_path, "band")
    first_hold, hold, _ = iq.NEAR_HOLDS
    levels = {}
    for bit in range(5):
        line = next(line for line in bodies[0].splitlines() if line.startswith(f"vband{bit} "))
        points = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
        times, values = points[0::2], points[1::2]
        levels[bit] = [np.interp(first_hold + k * hold - 1e-9, times, values) for k in range(len(codes))]
    held = [sum(1 << bit for bit in range(5) if levels[bit][k] > VDD / 2) for k in range(len(codes))]
    assert held == [8, 7, 6, 5]
