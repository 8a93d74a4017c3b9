from pathlib import Path

import numpy as np
import pytest

from benches import core
from laitra import ngspice

CASES = Path(__file__).parent / "cases"
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY


def tanks(lag_deg, cycles=60, points=40, amplitude=0.7, offset=0.2, frequency=FREQUENCY):
    """Differential tank sines with Q lagging I by LAG_DEG, on a slightly uneven time grid."""
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    time[1:-1] += 0.2 / (frequency * points) * np.sin(np.arange(1, time.size - 1))
    phase = 2 * np.pi * frequency * time + offset
    return time, amplitude * np.sin(phase), amplitude * np.sin(phase - np.radians(lag_deg))


def write_wrdata(path, time, *values):
    np.savetxt(path, np.column_stack([column for value in values for column in (time, value)]))


# LAG AND ERROR

@pytest.mark.parametrize("lag", [87.0, 93.0])
def test_lag_and_error_of_a_known_quadrature(lag):
    time, i_value, q_value = tanks(lag)
    measured = core.quadrature_lag_deg(time, i_value, q_value, 0.0, time[-1])
    assert measured == pytest.approx(lag, abs=0.01)
    assert core.iq_error_deg(measured) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("lag", [87.0, 93.0])
def test_swapped_i_and_q_reads_q_leading(lag):
    time, i_value, q_value = tanks(lag)
    measured = core.quadrature_lag_deg(time, q_value, i_value, 0.0, time[-1])
    assert measured == pytest.approx(-lag, abs=0.01)
    assert core.iq_error_deg(measured) == pytest.approx(177.0, abs=0.01)


def test_q_leading_by_87_and_93_degrees():
    for lag, error in ((-87.0, 177.0), (-93.0, 177.0)):
        time, i_value, q_value = tanks(lag)
        measured = core.quadrature_lag_deg(time, i_value, q_value, 0.0, time[-1])
        assert measured == pytest.approx(lag, abs=0.01)
        assert core.iq_error_deg(measured) == pytest.approx(error, abs=0.01)


def test_lag_is_a_share_of_the_period_not_of_half_of_it():
    for frequency in (3.6e9, 4.4e9):
        time, i_value, q_value = tanks(87.0, frequency=frequency)
        assert core.quadrature_lag_deg(time, i_value, q_value, 0.0, time[-1]) == pytest.approx(87.0, abs=0.01)


def test_a_tenth_of_a_degree_is_resolved():
    time, i_value, q_value = tanks(90.1, points=20)
    assert core.iq_error_deg(core.quadrature_lag_deg(time, i_value, q_value, 0.0, time[-1])) == \
        pytest.approx(0.1, abs=0.005)


def test_cycle_phases_read_only_their_window():
    time, i_value, q_value = tanks(87.0)
    late = time > 30 * PERIOD
    q_value = np.where(late, 0.7 * np.sin(2 * np.pi * FREQUENCY * time + 0.2 - np.radians(93.0)), q_value)
    assert core.quadrature_lag_deg(time, i_value, q_value, 0.0, 29 * PERIOD) == pytest.approx(87.0, abs=0.01)
    assert core.quadrature_lag_deg(time, i_value, q_value, 31 * PERIOD, time[-1]) == pytest.approx(93.0, abs=0.01)


def test_a_missing_q_crossing_is_refused():
    time, i_value, q_value = tanks(87.0)
    q_value = np.where((time > 10 * PERIOD) & (time < 12 * PERIOD), 0.5, q_value)
    with pytest.raises(ValueError, match="misses or doubles"):
        core.quadrature_lag_deg(time, i_value, q_value, 0.0, time[-1])


def test_iq_error_refuses_a_missing_lag():
    with pytest.raises(ValueError):
        core.iq_error_deg(float("nan"))


# SETTLED WINDOWS

def test_settled_lag_of_a_steady_pair():
    time, i_value, q_value = tanks(91.5, cycles=2 * core.WINDOW_CYCLES + 8)
    lag, frequency, amplitude = core.settled_lag(time, i_value, q_value)
    assert lag == pytest.approx(91.5, abs=0.01)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert amplitude == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("order", [(88.0, 88.2), (88.2, 88.0)])
def test_settled_lag_refuses_a_lag_that_still_moves(order):
    cycles = 2 * core.WINDOW_CYCLES + 8
    time, i_value, q_value = tanks(order[0], cycles=cycles)
    _, _, q_later = tanks(order[1], cycles=cycles)
    later = time > (cycles - core.WINDOW_CYCLES - 2) * PERIOD
    with pytest.raises(ValueError, match="lag moves"):
        core.settled_lag(time, i_value, np.where(later, q_later, q_value))


@pytest.mark.parametrize("order", [(0.7, 0.68), (0.68, 0.7)])
def test_settled_lag_refuses_a_moving_envelope(order):
    cycles = 2 * core.WINDOW_CYCLES + 8
    time, i_value, q_value = tanks(90.0, cycles=cycles)
    later = time > (cycles - core.WINDOW_CYCLES - 2) * PERIOD
    scale = np.where(later, order[1], order[0]) / 0.7
    with pytest.raises(ValueError, match="envelope moves"):
        core.settled_lag(time, i_value * scale, q_value)


def test_settled_lag_refuses_a_short_run():
    time, i_value, q_value = tanks(90.0, cycles=core.WINDOW_CYCLES)
    with pytest.raises(ValueError, match="fewer than"):
        core.settled_lag(time, i_value, q_value)


# WAVEFORM FILE

def test_a_written_file_reads_back(tmp_path):
    time, i_value, q_value = tanks(87.0)
    write_wrdata(tmp_path / "core_start.txt", time, i_value, q_value)
    read_time, read_i, read_q = core.read_tanks(tmp_path / "core_start.txt")
    assert core.quadrature_lag_deg(read_time, read_i, read_q, 0.0, read_time[-1]) == pytest.approx(87.0, abs=0.01)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        core.read_tanks(tmp_path / "core_start.txt")


@pytest.mark.parametrize("name", ["core_garbled.txt", "core_one_tank.txt", "core_nan.txt"])
def test_a_garbled_file_fails(name):
    with pytest.raises(ngspice.SimulationError):
        core.read_tanks(CASES / name)


# BAND CHOICE

def bank(code, top=4.4e9, unit=0.0031):
    """A bank whose 1/f^2 rises by UNIT of code 0's value a code."""
    return top / np.sqrt(1 + unit * code)


def test_band_fit_places_the_target_between_two_readings():
    fit = core.band_fit({8: bank(8), 24: bank(24)})
    wanted = int(np.argmin([abs(bank(code) - core.TARGET) for code in range(core.CODES)]))
    assert core.placed_code(fit) == wanted
    assert core.fitted_frequency(fit, 31) == pytest.approx(bank(31), rel=1e-9)


def test_band_fit_refuses_a_rising_bank():
    with pytest.raises(ValueError, match="does not fall"):
        core.band_fit({8: 3.9e9, 24: 4.1e9})


def test_band_fit_refuses_a_single_reading():
    with pytest.raises(ValueError):
        core.band_fit({8: 4.0e9})


@pytest.mark.parametrize("shift, moved", [(0.0, 0), (0.6, 1), (-0.6, -1), (0.4, 0), (-0.4, 0)])
def test_nearer_code_moves_only_past_half_a_step(shift, moved):
    fit = core.band_fit({8: bank(8), 24: bank(24)})
    code = 15
    step = core.fitted_frequency(fit, code) - core.fitted_frequency(fit, code + 1)
    frequency = core.TARGET + shift * step
    assert core.nearer_code(fit, code, frequency) == code + moved


def test_nearer_code_stays_inside_the_bank():
    fit = core.band_fit({8: bank(8), 24: bank(24)})
    assert core.nearer_code(fit, 0, 3.5e9) == 0
    assert core.nearer_code(fit, core.CODES - 1, 4.5e9) == core.CODES - 1


def test_dac_reset_level():
    assert core.track_level(1.8) == pytest.approx(1.8 * (0.15 + 0.70 * 64 / 127))


# RANGE ENDS

def test_range_ends_are_bench_osc_table_corners():
    from benches import edges
    assert edges.points(1.89) == [(0, 0.4), (31, pytest.approx(1.49))]
    control = "\n".join(edges.control(1.71))
    assert "alter vctrl dc=0.4\n" in control and "alter vctrl dc=1.31\n" in control
    assert control.index("edges_0.txt") < control.index("edges_31.txt")
