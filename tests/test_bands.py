import numpy as np
import pytest

from laitra import bands


def table(codes=32, top=4.4e9, step=26e6, pull=110e6):
    """A bank whose mid-rail frequency falls by STEP a code and whose control range pulls by PULL."""
    mid = top - step * np.arange(codes)
    return mid + pull / 2, mid, mid - pull / 2


def quadrature(lag_deg, frequency=4e9, cycles=40, points=100, amplitude=0.5):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = 2 * np.pi * frequency * time + 0.2
    return time, amplitude * np.sin(phase), amplitude * np.sin(phase - np.radians(lag_deg))


# BAND EDGES

def test_edges_take_the_last_code_high_and_code_0_low():
    low_vctrl, _, high_vctrl = table()
    f_low, f_high = bands.band_edges(low_vctrl, high_vctrl)
    assert f_low == pytest.approx(4.4e9 - 31 * 26e6 - 55e6)
    assert f_high == pytest.approx(4.4e9 + 55e6)


def test_edges_refuse_a_positive_gain():
    low_vctrl, _, high_vctrl = table()
    with pytest.raises(ValueError, match="negative"):
        bands.band_edges(high_vctrl, low_vctrl)


# OVERLAP

def test_overlap_of_a_regular_bank():
    # pull 110 MHz against a 26 MHz step leaves 84 MHz of overlap, 323 % of the step
    share, where = bands.overlap_pct(*table())
    assert share == pytest.approx(100 * 84 / 26)
    assert 0 <= where < 31


@pytest.mark.parametrize("narrow", [3, 27])
def test_overlap_finds_the_worst_pair_wherever_it_is(narrow):
    low_vctrl, mid, high_vctrl = table(pull=30e6)
    low_vctrl[narrow + 1] -= 10e6             # code narrow + 1 reaches 10 MHz less far up
    share, where = bands.overlap_pct(low_vctrl, mid, high_vctrl)
    assert where == narrow
    assert share == pytest.approx(100 * (4e6 - 10e6) / 26e6)


def bank_of_pairs(overlaps, step=30e6, half_pull=20e6):
    """Three codes whose two adjacent pairs overlap by the given amounts."""
    mid = 4.10e9 - step * np.arange(3)
    high_vctrl = mid - half_pull
    low_vctrl = np.concatenate([[mid[0] + half_pull], high_vctrl[:-1] + np.asarray(overlaps)])
    return low_vctrl, mid, high_vctrl


@pytest.mark.parametrize("overlaps, worst", [((12e6, 6e6), 1), ((6e6, 12e6), 0)])
def test_overlap_of_two_unequal_pairs_in_both_orders(overlaps, worst):
    share, where = bands.overlap_pct(*bank_of_pairs(overlaps))
    assert share == pytest.approx(100 * 6 / 30)
    assert where == worst


def test_overlap_refuses_a_bank_that_does_not_fall():
    low_vctrl, mid, high_vctrl = table()
    with pytest.raises(ValueError, match="fall"):
        bands.overlap_pct(low_vctrl[::-1], mid[::-1], high_vctrl[::-1])


@pytest.mark.parametrize("bad", [np.nan, -1.0, 0.0])
def test_overlap_refuses_a_garbled_frequency(bad):
    low_vctrl, mid, high_vctrl = table()
    mid[5] = bad
    with pytest.raises(ValueError):
        bands.overlap_pct(low_vctrl, mid, high_vctrl)


def test_overlap_refuses_short_or_ragged_columns():
    low_vctrl, mid, high_vctrl = table()
    with pytest.raises(ValueError):
        bands.overlap_pct(low_vctrl, mid[:-1], high_vctrl)
    with pytest.raises(ValueError):
        bands.overlap_pct([], [], [])


# LOCK BAND AND GAIN

def test_lock_band_is_nearest_the_target():
    _, mid, _ = table()
    assert bands.lock_band(mid, 4.0e9) == 15          # 4.4 GHz - 15 * 26 MHz = 4.010 GHz
    assert bands.lock_band(mid, 4.4e9 - 16.6 * 26e6) == 17


def test_gain_keeps_its_sign():
    assert bands.kvco(4.0055e9, 3.9945e9, 0.1) == pytest.approx(-110e6)
    assert bands.kvco(3.9945e9, 4.0055e9, 0.1) == pytest.approx(110e6)
    with pytest.raises(ValueError):
        bands.kvco(4e9, 4e9, 0.0)
    with pytest.raises(ValueError):
        bands.kvco(float("nan"), 4e9, 0.1)


def test_spread_takes_the_largest_deviation_in_both_orders():
    assert bands.spread_pct([-100e6, -110e6, -120e6]) == pytest.approx(100 * 10 / 110)
    assert bands.spread_pct([-90e6, -110e6, -110e6]) == pytest.approx(100 * (310 / 3 - 90) / (310 / 3))
    assert bands.spread_pct([-110e6, -110e6, -90e6]) == pytest.approx(100 * (310 / 3 - 90) / (310 / 3))


def test_spread_of_a_sign_change_exceeds_the_mean():
    # mean -60 MHz/V, the +20 point lies 80 away
    assert bands.spread_pct([-100e6, 20e6, -100e6]) == pytest.approx(100 * 80 / 60)


def test_spread_refuses_one_value_or_a_zero_mean():
    with pytest.raises(ValueError):
        bands.spread_pct([-100e6])
    with pytest.raises(ValueError, match="zero"):
        bands.spread_pct([-100e6, 100e6])


# START-UP

def growing(delay=20e-9, rise=10e-9, final=0.6, stop=80e-9, frequency=4e9):
    time = np.linspace(0, stop, int(stop * frequency * 50) + 1)
    envelope = final * np.clip((time - delay) / rise, 0, 1)
    return time, envelope * np.sin(2 * np.pi * frequency * time)


def test_startup_of_a_ramped_envelope():
    time, value = growing()
    startup, final = bands.startup_time(time, value, enable=5e-9, settled=60e-9)
    # 90 % of a ramp from 20 ns to 30 ns is reached at 29 ns, 24 ns after the enable edge
    assert startup == pytest.approx(24e-9, abs=0.3e-9)
    assert final == pytest.approx(0.6, rel=0.01)


def test_startup_counts_from_the_enable_edge():
    time, value = growing(delay=40e-9)
    later, _ = bands.startup_time(time, value, enable=5e-9, settled=60e-9)
    earlier, _ = bands.startup_time(*growing(delay=20e-9), enable=5e-9, settled=60e-9)
    assert later - earlier == pytest.approx(20e-9, abs=0.3e-9)


def test_startup_fails_without_oscillation():
    time = np.linspace(0, 50e-9, 10001)
    with pytest.raises(ValueError):
        bands.startup_time(time, np.zeros_like(time), enable=1e-9, settled=40e-9)


def test_startup_fails_without_settled_cycles():
    time, value = growing(stop=32e-9)
    with pytest.raises(ValueError, match="four cycles"):
        bands.startup_time(time, value, enable=5e-9, settled=40e-9)


# ROTATION

@pytest.mark.parametrize("lag", [90.0, -90.0, 75.0, 120.0])
def test_lag_keeps_its_sign(lag):
    time, i_value, q_value = quadrature(lag)
    assert bands.iq_lag_deg(time, i_value, q_value, 2e-9, 9e-9) == pytest.approx(lag, abs=0.1)


def test_swapped_phases_give_the_wrong_rotation():
    time, i_value, q_value = quadrature(90.0)
    assert bands.iq_lag_deg(time, q_value, i_value, 2e-9, 9e-9) == pytest.approx(-90.0, abs=0.1)


def test_lag_fails_without_q():
    time, i_value, _ = quadrature(90.0)
    with pytest.raises(ValueError):
        bands.iq_lag_deg(time, i_value, np.full_like(time, -0.1), 2e-9, 9e-9)


def test_lag_fails_on_a_garbled_time_axis():
    time, i_value, q_value = quadrature(90.0)
    with pytest.raises(ValueError):
        bands.iq_lag_deg(time[::-1], i_value, q_value, 2e-9, 9e-9)
