import numpy as np
import pytest

from benches import loop
from laitra import ngspice


def admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


# FILTER FIT

FREQUENCY = np.logspace(4, 8, 9)


@pytest.mark.parametrize("r1, c1, c2", [(14e3, 16e-12, 1e-12), (7e3, 30e-12, 2.5e-12)])
def test_filter_fit_known_values(r1, c1, c2):
    found = loop.filter_fit(FREQUENCY, admittance(FREQUENCY, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-2)


def test_filter_fit_tells_c1_from_c2():
    r1, c1, c2 = loop.filter_fit(FREQUENCY, admittance(FREQUENCY, 14e3, 1e-12, 16e-12))
    assert (c1, c2) == pytest.approx((1e-12, 16e-12), rel=1e-3)


def test_filter_fit_counts_a_feed_branch_in_c2():
    y = admittance(FREQUENCY, 14e3, 16e-12, 0.7e-12) + 2j * np.pi * FREQUENCY * 0.6e-12 / (1 + 2j * np.pi * FREQUENCY * 2.5e3 * 0.6e-12)
    r1, c1, c2 = loop.filter_fit(FREQUENCY, y)
    assert (r1, c1, c2) == pytest.approx((14e3, 16e-12, 1.3e-12), rel=1e-2)


def test_filter_fit_refuses_a_lone_resistor():
    with pytest.raises(ngspice.SimulationError):
        loop.filter_fit(FREQUENCY, np.full(FREQUENCY.shape, 1 / 14e3 + 0j))


def test_filter_fit_refuses_garbled_input():
    with pytest.raises(ngspice.SimulationError):
        loop.filter_fit(FREQUENCY[:4], admittance(FREQUENCY[:4], 14e3, 16e-12, 1e-12))
    broken = admittance(FREQUENCY, 14e3, 16e-12, 1e-12)
    broken[3] = np.nan
    with pytest.raises(ngspice.SimulationError):
        loop.filter_fit(FREQUENCY, broken)


# STIMULUS

def test_reference_steps_early_by_half_a_nanosecond():
    edges = loop.reference_edges()
    gaps = np.diff(edges)
    assert gaps[loop.STEP_CYCLE - 1] == pytest.approx(loop.PERIOD - 0.5e-9)
    others = np.delete(gaps, loop.STEP_CYCLE - 1)
    assert np.allclose(others, loop.PERIOD)


def test_clock_pwl_rises_at_each_edge():
    text = loop.clock_pwl([2e-9, 10e-9], 1.8)
    numbers = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.interp(2e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(5e-9, times, levels) == pytest.approx(1.8)
    assert np.interp(7e-9, times, levels) == pytest.approx(0.0)
