import numpy as np
import pytest

from benches import osc

STEP = 5e-12


def tone(amplitude, stop=6e-9, frequency=4e9):
    """A 4 GHz sine whose amplitude is AMPLITUDE(t)."""
    time = np.arange(0, stop, STEP)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


def flat(level):
    return lambda time: np.full_like(time, level)


# ENVELOPE

def test_envelope_reads_half_the_peak_to_peak():
    time, value = tone(lambda t: np.where(t < 3e-9, 0.8, 0.4))
    centres, amplitudes = osc.envelope(time, value)
    assert np.allclose(amplitudes[centres < 2.7e-9], 0.8, rtol=0.01)
    assert np.allclose(amplitudes[centres > 3.3e-9], 0.4, rtol=0.01)


def test_envelope_sees_a_dead_stretch():
    time, value = tone(lambda t: np.where((t > 2e-9) & (t < 4e-9), 0.0, 1.0))
    centres, amplitudes = osc.envelope(time, value)
    assert amplitudes[(centres > 2.3e-9) & (centres < 3.7e-9)].max() < 1e-9
    assert amplitudes[centres > 4.3e-9].min() > 0.99


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "coarse"])
def test_envelope_refuses_a_garbled_trace(garble):
    time, value = tone(flat(1.0))
    if garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    elif garble == "short":
        value = value[:-1]
    else:
        time, value = time[::20], value[::20]
    with pytest.raises(ValueError):
        osc.envelope(time, value)


# SETTLED LEVEL

def bins(levels, width=osc.ENVELOPE_BIN):
    levels = np.asarray(levels, float)
    return (np.arange(levels.size) + 0.5) * width, levels


def test_settled_level_is_the_mean_of_a_flat_window():
    centres, amplitudes = bins([1.2] * 10 + [1.0, 1.01, 0.995, 1.0, 1.005, 0.99, 1.0, 1.01, 1.0, 0.995])
    assert osc.settled_level(centres, amplitudes, 3e-9, 6e-9) == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_level_refuses_a_moving_envelope(order):
    centres, amplitudes = bins(np.linspace(1.0, 1.1, 10)[::order])
    with pytest.raises(osc.Unsettled):
        osc.settled_level(centres, amplitudes, 0, 3e-9)


def test_settled_level_takes_a_spread_just_inside():
    centres, amplitudes = bins([1.0, 1.029] * 5)
    osc.settled_level(centres, amplitudes, 0, 3e-9)
    centres, amplitudes = bins([1.0, 1.032] * 5)
    with pytest.raises(osc.Unsettled):
        osc.settled_level(centres, amplitudes, 0, 3e-9)


def test_settled_level_needs_enough_bins_and_an_oscillation():
    centres, amplitudes = bins([1.0] * 20)
    with pytest.raises(osc.Unsettled):
        osc.settled_level(centres, amplitudes, 0, 1.5e-9)
    centres, amplitudes = bins([0.0] * 10)
    with pytest.raises(osc.Unsettled):
        osc.settled_level(centres, amplitudes, 0, 3e-9)


def test_settled_level_refuses_garbled_bins():
    centres, amplitudes = bins([1.0] * 10)
    with pytest.raises(ValueError):
        osc.settled_level(centres, amplitudes[:-1], 0, 3e-9)
    with pytest.raises(ValueError):
        osc.settled_level(centres, np.where(centres > 1e-9, np.nan, 1.0), 0, 3e-9)
    with pytest.raises(ValueError):
        osc.settled_level(centres, amplitudes, 3e-9, 0)


# DIP

@pytest.mark.parametrize("order", [1, -1])
def test_dip_ratio_takes_the_deepest_dip_in_either_order(order):
    levels = np.ones(40)
    levels[[12, 30][::order]] = [0.4, 0.3]
    centres, amplitudes = bins(levels)
    assert osc.dip_ratio(centres, amplitudes, 3e-9, 12e-9, 1.25) == pytest.approx(0.3 / 1.25)


def test_dip_ratio_looks_only_inside_its_window():
    levels = np.ones(40)
    levels[5] = 0.1
    levels[20] = 0.6
    centres, amplitudes = bins(levels)
    assert osc.dip_ratio(centres, amplitudes, 3e-9, 12e-9, 1.0) == pytest.approx(0.6)


def test_dip_ratio_refuses_a_missing_settled_level_or_window():
    centres, amplitudes = bins(np.ones(10))
    with pytest.raises(ValueError):
        osc.dip_ratio(centres, amplitudes, 0, 3e-9, 0.0)
    with pytest.raises(ValueError):
        osc.dip_ratio(centres, amplitudes, 0, 3e-9, np.nan)
    with pytest.raises(ValueError):
        osc.dip_ratio(centres, amplitudes, 5e-9, 6e-9, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_either_order(order):
    ratios = dict(list({(0, 0): 0.9, (18, 2): 0.45, (31, 3): 0.7}.items())[::order])
    assert osc.worst_step(ratios) == ((18, 2), 0.45)


def test_worst_step_refuses_no_steps():
    with pytest.raises(ValueError):
        osc.worst_step({})


# PUSHING

def test_pushing_known_answer_and_sign():
    assert osc.supply_pushing(4.000e9, 4.005e9, 1.775, 1.825) == pytest.approx(100e6)
    assert osc.supply_pushing(4.005e9, 4.000e9, 1.775, 1.825) == pytest.approx(-100e6)


@pytest.mark.parametrize("values", [(4e9, 4.005e9, 1.825, 1.775), (4e9, 4.005e9, 1.8, 1.8),
                                    (np.nan, 4e9, 1.775, 1.825), (0.0, 4e9, 1.775, 1.825)])
def test_pushing_refuses_garbled_runs(values):
    with pytest.raises(ValueError):
        osc.supply_pushing(*values)


def test_settled_pushing_takes_the_later_reading_once_both_agree():
    assert osc.settled_pushing(-118e6, -120e6) == -120e6
    assert osc.settled_pushing(-0.5e6, 1.0e6) == 1.0e6


@pytest.mark.parametrize("readings", [(-14e6, -35e6), (-35e6, -14e6), (120e6, -120e6)])
def test_settled_pushing_refuses_readings_that_still_move(readings):
    with pytest.raises(osc.Unsettled):
        osc.settled_pushing(*readings)


def test_settled_pushing_refuses_a_missing_reading():
    with pytest.raises(ValueError):
        osc.settled_pushing(np.nan, -120e6)


# LOCK POINT

def test_lock_point_interpolates_a_falling_band():
    levels = [0.4, 0.9, 1.4]
    assert osc.lock_point(levels, [4.06e9, 4.01e9, 3.96e9], 4.0e9) == pytest.approx(1.0)
    assert osc.lock_point(levels, [4.04e9, 3.99e9, 3.94e9], 4.0e9) == pytest.approx(0.8)


@pytest.mark.parametrize("frequencies", [[3.96e9, 4.01e9, 4.06e9], [4.2e9, 4.15e9, 4.1e9], [4.06e9, np.nan, 3.96e9]])
def test_lock_point_refuses_a_band_that_cannot_lock(frequencies):
    with pytest.raises(ValueError):
        osc.lock_point([0.4, 0.9, 1.4], frequencies, 4.0e9)


# WINDOWS

def test_windows_close_each_hold():
    found = np.array(osc.windows(3, 24e-9, 14e-9, width=3e-9))
    assert found == pytest.approx(np.array([[21e-9, 24e-9], [35e-9, 38e-9], [49e-9, 52e-9]]))


# CORE CURRENT

def test_mean_current_of_a_square_wave_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 400), np.linspace(2e-9, 3e-9, 300)]))
    time = np.unique(time)
    current = np.where((time % 1e-9) < 0.25e-9, 8e-3, 4e-3)
    assert osc.mean_current(time, current, 2e-9, 10e-9) == pytest.approx(5e-3, rel=0.02)


def test_mean_current_reads_only_its_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 9e-3, 3e-3)
    assert osc.mean_current(time, current, 6e-9, 10e-9) == pytest.approx(3e-3, rel=1e-6)
    assert osc.mean_current(time, current, 0, 4e-9) == pytest.approx(9e-3, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "outside"])
def test_mean_current_refuses_a_garbled_trace(garble):
    time, current = np.linspace(0, 10e-9, 101), np.full(101, 5e-3)
    start, stop = 2e-9, 8e-9
    if garble == "nan":
        current[50] = np.nan
    elif garble == "backwards":
        time[50], time[51] = time[51], time[50]
    elif garble == "short":
        current = current[:-1]
    else:
        stop = 12e-9
    with pytest.raises(ValueError):
        osc.mean_current(time, current, start, stop)
