import numpy as np
import pytest

from laitra import waves


def sine(frequency=125e6, cycles=10, points=200, phase=0.0):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time + phase)


# CROSSINGS

def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 1.2, 1.8])
    assert waves.crossings(time, value, 0.9) == pytest.approx([1.625])
    assert waves.crossings(time, value[::-1], 0.9, edge="fall") == pytest.approx([1.375])


def test_sine_edges_and_sense():
    time, value = sine(phase=0.3)
    period = 8e-9
    offset = -0.3 / (2 * np.pi) * period
    rises = waves.crossings(time, value, 0.9)
    falls = waves.crossings(time, value, 0.9, edge="fall")
    assert rises == pytest.approx(offset + period * np.arange(1, 11), abs=1e-13)
    assert falls == pytest.approx(offset + period * (np.arange(1, 11) - 0.5), abs=1e-13)


def test_level_is_honoured():
    time, value = sine()
    high = waves.crossings(time, value, 0.9 + 0.9 * np.sin(np.pi / 6))
    assert high[0] == pytest.approx(8e-9 / 12, abs=1e-13)


def test_flat_signal_has_no_crossing():
    assert waves.crossings([0, 1, 2], [0.5, 0.5, 0.5], 0.9).size == 0


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([], []),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, np.nan, 2], [0, 1, 2]),
])
def test_garbled_input_raises(time, value):
    with pytest.raises(ValueError):
        waves.crossings(time, value, 0.5)


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, edge="both")


def test_nan_sample_raises():
    with pytest.raises(ValueError):
        waves.crossings([0, 1, 2, 3], [1.8, np.nan, 1.8, 1.8], 0.9)


# FREQUENCY

def test_frequency_of_sine():
    time, value = sine(frequency=4e9, cycles=20)
    assert waves.frequency(time, value, 0.9) == pytest.approx(4e9, rel=1e-6)


def test_frequency_window():
    first, second = sine(frequency=1e9, cycles=10), sine(frequency=2e9, cycles=20)
    time = np.concatenate((first[0], 10e-9 + second[0][1:]))
    value = np.concatenate((first[1], second[1][1:]))
    assert waves.frequency(time, value, 0.9, stop=9.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert waves.frequency(time, value, 0.9, start=10.2e-9) == pytest.approx(2e9, rel=1e-6)


def test_frequency_needs_two_periods():
    time, value = sine(cycles=10)
    with pytest.raises(ValueError):
        waves.frequency(time, value, 0.9, start=0, stop=17e-9)


# REPEATED TIME POINTS

def test_rising_samples_drops_repeated_times():
    time, value = waves.rising_samples([0, 1, 1, 2, 3], [5, 6, 7, 8, 9])
    assert list(time) == [0, 1, 2, 3]
    assert list(value) == [5, 6, 8, 9]
