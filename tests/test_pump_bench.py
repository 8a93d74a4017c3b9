import re
import subprocess

import numpy as np
import pytest
from scipy.special import jv

from benches import pump
from laitra import measure, model

PERIOD = 8e-9
VDD = 1.8


def uneven_time(stop, seed=1):
    """Time points 2 to 40 ps apart, as a simulator's are."""
    steps = np.random.default_rng(seed).uniform(2e-12, 40e-12, int(stop / 10e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


TIME = uneven_time(40 * PERIOD)


# RIPPLE

@pytest.mark.parametrize("amplitude", [0.5e-3, 1e-3, 2e-3])
def test_fundamental_reads_the_amplitude_at_the_reference(amplitude):
    ripple = amplitude * np.cos(2 * np.pi * TIME / PERIOD + 0.7) + 3 * amplitude * np.cos(4 * np.pi * TIME / PERIOD)
    value = 0.85 + ripple
    found = pump.fundamental(TIME, value, 3.3e-9, PERIOD, 32)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_fundamental_takes_off_a_drift():
    drift = 0.85 + 2e5 * TIME                  # 1.6 mV a period
    ripple = 1e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    assert pump.fundamental(TIME, drift, 3.3e-9, PERIOD, 32) < 1e-6
    assert pump.fundamental(TIME, drift + ripple, 3.3e-9, PERIOD, 32) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_ignores_other_harmonics():
    value = 0.85 + 1e-3 * np.cos(4 * np.pi * TIME / PERIOD) + 1e-3 * np.cos(6 * np.pi * TIME / PERIOD)
    assert pump.fundamental(TIME, value, 3.3e-9, PERIOD, 32) < 1e-5


def test_fundamental_refuses_a_window_it_cannot_read():
    value = 0.85 + 1e-3 * np.cos(2 * np.pi * TIME / PERIOD)
    with pytest.raises(ValueError):
        pump.fundamental(TIME, value, 3.3e-9, PERIOD, 2.5)
    with pytest.raises(ValueError):
        pump.fundamental(TIME, value, 10 * PERIOD, PERIOD, 32)
    with pytest.raises(ValueError):
        pump.fundamental(TIME, value, 3.3e-9, -PERIOD, 4)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        pump.fundamental(TIME, garbled, 3.3e-9, PERIOD, 4)
    with pytest.raises(ValueError):
        pump.fundamental(TIME[::-1], value, 3.3e-9, PERIOD, 4)
    with pytest.raises(ValueError):
        pump.fundamental(TIME, value[:-1], 3.3e-9, PERIOD, 4)


def test_ripple_pp_spans_the_window_only():
    value = 0.85 + 1e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    value[TIME > 30 * PERIOD] += 0.1
    assert pump.ripple_pp(TIME, value, PERIOD, 10 * PERIOD) == pytest.approx(2e-3, rel=0.01)
    assert pump.ripple_pp(TIME, value, PERIOD, 35 * PERIOD) == pytest.approx(0.102, rel=0.01)
    with pytest.raises(ValueError):
        pump.ripple_pp(TIME, value, 10 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        pump.ripple_pp([], [], 0, PERIOD)


def test_mean_over_a_step():
    value = np.where(TIME < 20 * PERIOD, 0.85, 0.87) + 1e-3 * np.sin(2 * np.pi * TIME / PERIOD)
    assert pump.mean_over(TIME, value, PERIOD, 11 * PERIOD) == pytest.approx(0.85, abs=2e-5)
    assert pump.mean_over(TIME, value, 25 * PERIOD, 30 * PERIOD) == pytest.approx(0.87, abs=2e-5)
    assert pump.mean_over(TIME, value, 15 * PERIOD, 25 * PERIOD) == pytest.approx(0.86, abs=2e-4)
    with pytest.raises(ValueError):
        pump.mean_over(TIME, value, 30 * PERIOD, 50 * PERIOD)


# SPUR

def test_spur_of_a_known_ripple():
    # 114 MHz/V and 1 mV peak at 125 MHz: beta = 0.912e-3, sideband beta / 2
    assert pump.spur_dbc(-114e6, 1e-3, 125e6) == pytest.approx(-66.82, abs=0.01)
    assert pump.spur_dbc(114e6, 1e-3, 125e6) == pytest.approx(-66.82, abs=0.01)
    assert pump.spur_dbc(-114e6, 2e-3, 125e6) - pump.spur_dbc(-114e6, 1e-3, 125e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("beta", [1e-3, 0.02])
def test_spur_matches_the_first_bessel_sideband(beta):
    kvco, f_ref = -130e6, 125e6
    amplitude = beta * f_ref / abs(kvco)
    exact = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert pump.spur_dbc(kvco, amplitude, f_ref) == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, f_ref", [(0.0, 1e-3, 125e6), (-114e6, 0.0, 125e6), (-114e6, -1e-3, 125e6),
                                                    (-114e6, np.nan, 125e6), (np.inf, 1e-3, 125e6),
                                                    (-114e6, 1e-3, 0.0)])
def test_spur_refuses_garbled_input(kvco, amplitude, f_ref):
    with pytest.raises(ValueError):
        pump.spur_dbc(kvco, amplitude, f_ref)


# PUMP

def test_mismatch_sign_follows_the_stronger_side():
    assert pump.mismatch_pct(900e-6, 918e-6) == pytest.approx(1.98, abs=0.01)
    assert pump.mismatch_pct(918e-6, 900e-6) == pytest.approx(-1.98, abs=0.01)
    assert pump.mismatch_pct(900e-6, 900e-6) == 0


@pytest.mark.parametrize("i_up, i_dn", [(0.0, 900e-6), (900e-6, -900e-6), (np.nan, 900e-6), (900e-6, np.inf)])
def test_mismatch_refuses_garbled_currents(i_up, i_dn):
    with pytest.raises(ValueError):
        pump.mismatch_pct(i_up, i_dn)


# OSCILLATOR LOAD

FREQUENCY = np.logspace(6, 9, 31)


def admittance(direct, resistance, fed):
    s = 2j * np.pi * FREQUENCY
    return s * direct + s * fed / (1 + s * resistance * fed)


@pytest.mark.parametrize("values", [(25e-15, 2.8e3, 1.1e-12), (0.5e-12, 10e3, 0.2e-12)])
def test_feed_fit_recovers_the_branches(values):
    found = pump.feed_fit(FREQUENCY, admittance(*values))
    assert found == pytest.approx(values, rel=0.01)


def test_feed_fit_refuses_garbled_input():
    good = admittance(25e-15, 2.8e3, 1.1e-12)
    with pytest.raises(ValueError):
        pump.feed_fit(FREQUENCY[:4], good[:4])
    bad = good.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        pump.feed_fit(FREQUENCY, bad)
    with pytest.raises(ValueError):
        pump.feed_fit(FREQUENCY, -good)
    with pytest.raises(ValueError):
        pump.feed_fit(FREQUENCY, good + 1e-3)      # a 1 kOhm leak fits no capacitive load


# STAND-IN

def stand_in_periods(vctrl, tmp_path):
    curve = model.Curve([0.45, 0.65, 0.85, 1.05, 1.25], [4.0456e9, 4.0228e9, 4.0e9, 3.9772e9, 3.9544e9])
    deck = "\n".join(["* stand-in", "vss vss 0 0", f"vctrl vctrl vss {vctrl}",
                      pump.stand_in(curve, (25e-15, 2.8e3, 1.1e-12), VDD), "cfb fb vss 5f",
                      ".ic v(phase)=0 v(feed)=0.85", ".control", "set num_threads=1", "option method=trap",
                      "tran 5p 100n 0 20p", "wrdata stand_in.txt v(fb)", ".endc", ".end", ""])
    (tmp_path / "stand_in.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "stand_in.txt")
    edges = measure.edges(data[:, 0], data[:, 1], VDD)
    return edges, np.diff(edges)


def test_stand_in_runs_slow_above_the_lock_point(tmp_path):
    # 114 MHz/V: 0.1 V above the lock point gives 3.9886 GHz, a feedback period of 8.02287 ns
    edges, periods = stand_in_periods(0.95, tmp_path)
    assert edges[0] == pytest.approx(pump.FIRST_EDGE, abs=20e-12)
    assert periods == pytest.approx(32 / 3.9886e9, rel=2e-5)


def test_stand_in_runs_fast_below_the_lock_point(tmp_path):
    _, periods = stand_in_periods(0.75, tmp_path)
    assert periods == pytest.approx(32 / 4.0114e9, rel=2e-5)


def test_stand_in_holds_the_reference_period_at_the_lock_point(tmp_path):
    _, periods = stand_in_periods(0.85, tmp_path)
    assert periods == pytest.approx(PERIOD, rel=2e-6)


# SCHEDULE

def test_measuring_window_lies_before_the_stop():
    edges, first, back = pump.edge_times()
    start = edges[first] - PERIOD / 4
    stop = start + pump.MEASURE_CYCLES * PERIOD
    assert stop < edges[-1]
    assert back == pytest.approx(edges[-1] + PERIOD + pump.LOST_S)


def rate_points(text):
    table = re.search(r"pwl\(v\(vctrl\), ([^)]*)\)", text).group(1)
    return [float(value) for value in table.split(",")[::2]]


@pytest.mark.parametrize("levels, points", [
    ([0.45, 0.85, 1.25], [0.0, 0.45, 0.85, 1.25, VDD]),
    ([0.0, 0.9, VDD], [0.0, 0.9, VDD]),                   # rail to rail: no repeated abscissa
    ([0.0, 0.9, 1.25], [0.0, 0.9, 1.25, VDD]),
])
def test_stand_in_adds_the_rails_only_where_the_curve_stops_short(levels, points):
    curve = model.Curve(levels, [4.05e9, 4.0e9, 3.95e9])
    assert rate_points(pump.stand_in(curve, (25e-15, 2.8e3, 1.1e-12), VDD)) == pytest.approx(points)
