import numpy as np
import pytest

from laitra import ngspice
from scripts import drift

F0 = 4e9
W0 = 2 * np.pi * F0


def sampled(cycles=40, points=20, seed=1):
    """Uneven time points, about POINTS a cycle, as a transient's steps come out."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, cycles * points) / (points * F0)
    return np.concatenate([[0.0], np.cumsum(steps)])


# FUNDAMENTAL

def test_fundamental_gives_amplitude_and_phase():
    time = sampled(points=200)
    value = 0.7 * np.cos(W0 * time + 0.3)
    found = drift.fundamental(time, value, F0, 5 / F0, 35 / F0)
    assert found == pytest.approx(0.7 * np.exp(0.3j), abs=2e-4)


def test_fundamental_tells_sine_from_cosine():
    time = sampled(points=200)
    found = drift.fundamental(time, np.sin(W0 * time), F0, 5 / F0, 35 / F0)
    assert found == pytest.approx(-1j, abs=2e-4)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 1e-6), (5e-9, 1e-9)])
def test_fundamental_refuses_a_window_outside_the_trace(start, stop):
    time = sampled()
    with pytest.raises(ValueError):
        drift.fundamental(time, np.cos(W0 * time), F0, start, stop)


def test_fundamental_refuses_garbled_samples():
    time = sampled()
    value = np.cos(W0 * time)
    value[7] = np.nan
    with pytest.raises(ValueError):
        drift.fundamental(time, value, F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        drift.fundamental(time[::-1], np.cos(W0 * time), F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        drift.fundamental(time, value[:-1], F0, 1e-9, 5e-9)


# STEADY WINDOW

def test_steady_reads_frequency_and_amplitude():
    time = sampled(cycles=80, points=50)
    frequency, amplitude = drift.steady(time, 1.2 * np.sin(W0 * time), 2e-9, 18e-9)
    assert frequency == pytest.approx(F0, rel=1e-5)
    assert amplitude == pytest.approx(1.2, rel=2e-3)


def test_steady_refuses_a_moving_frequency():
    time = sampled(cycles=80)
    # 4 GHz falling by 0.1 % over the trace, 25 times the tolerance
    phase = W0 * (time - 0.5e-3 * time ** 2 / time[-1])
    with pytest.raises(ValueError, match="frequency"):
        drift.steady(time, np.sin(phase), 2e-9, 18e-9)


def test_steady_refuses_a_moving_amplitude():
    time = sampled(cycles=80)
    envelope = 1.0 + 0.1 * time / time[-1]
    with pytest.raises(ValueError, match="amplitude"):
        drift.steady(time, envelope * np.sin(W0 * time), 2e-9, 18e-9)


def test_steady_refuses_a_dying_oscillation():
    time = sampled(cycles=80)
    with pytest.raises(ValueError, match="below"):
        drift.steady(time, 0.05 * np.sin(W0 * time), 2e-9, 18e-9)


def test_steady_refuses_a_flat_trace():
    time = sampled(cycles=80)
    with pytest.raises(ValueError):
        drift.steady(time, np.zeros_like(time), 2e-9, 18e-9)


# TANK SUSCEPTANCES

def tank(capacitance=100e-15, conductance=2e-3, cycles=60):
    """A tank swinging 1.2 V differential with a capacitor C on each node and a conductance across it."""
    time = sampled(cycles=cycles, points=40)
    positive = 0.9 + 0.6 * np.sin(W0 * time)
    negative = 0.9 - 0.6 * np.sin(W0 * time)
    slope = 0.6 * W0 * np.cos(W0 * time)
    capacitor = (capacitance * slope, -capacitance * slope)
    resistor = (conductance * (positive - negative) / 2, -conductance * (positive - negative) / 2)
    rest = tuple(-(a + b) for a, b in zip(capacitor, resistor))
    return time, positive, negative, {"cap": capacitor, "res": resistor, "coil": rest}


def test_susceptances_read_half_of_a_node_capacitor():
    time, positive, negative, currents = tank()
    frequency, found, residual = drift.susceptances(time, positive, negative, currents, 2e-9, 14e-9)
    assert frequency == pytest.approx(F0, rel=1e-6)
    assert found["cap"] == pytest.approx(50e-15, rel=2e-3)
    assert abs(found["res"]) < 1e-3 * 50e-15
    assert found["coil"] == pytest.approx(-50e-15, rel=2e-3)
    assert residual < 1e-9


def test_susceptances_follow_the_capacitor():
    time, positive, negative, currents = tank(capacitance=200e-15)
    _, found, _ = drift.susceptances(time, positive, negative, currents, 2e-9, 14e-9)
    assert found["cap"] == pytest.approx(100e-15, rel=2e-3)


def test_susceptances_show_an_unmetered_group():
    time, positive, negative, currents = tank()
    del currents["cap"]
    _, _, residual = drift.susceptances(time, positive, negative, currents, 2e-9, 14e-9)
    assert residual > 1e-3


def test_susceptances_refuse_garbled_currents():
    time, positive, negative, currents = tank()
    with pytest.raises(ValueError):
        drift.susceptances(time, positive, negative, {}, 2e-9, 14e-9)
    currents["cap"] = (currents["cap"][0][:-3], currents["cap"][1])
    with pytest.raises(ValueError):
        drift.susceptances(time, positive, negative, currents, 2e-9, 14e-9)


# DRIFT FIGURES

def test_drift_figures():
    found = drift.drift({-40.0: 4.100e9, 27.0: 4.000e9, 125.0: 3.835e9})
    assert found["cold_mhz"] == pytest.approx(-100.0)
    assert found["hot_mhz"] == pytest.approx(-165.0)
    assert found["span_mhz"] == pytest.approx(-265.0)
    assert found["ppm_per_c"] == pytest.approx(-265e6 / 4e9 / 165 * 1e6)


def test_drift_keeps_the_sign_of_a_rising_frequency():
    found = drift.drift({-40.0: 3.9e9, 27.0: 4.0e9, 125.0: 4.2e9})
    assert found["cold_mhz"] == pytest.approx(100.0)
    assert found["hot_mhz"] == pytest.approx(200.0)


@pytest.mark.parametrize("frequencies", [{-40.0: 4.1e9, 27.0: 4e9}, {-40.0: 4.1e9, 27.0: 0.0, 125.0: 3.9e9},
                                         {-40.0: np.nan, 27.0: 4e9, 125.0: 3.9e9}])
def test_drift_refuses_a_missing_or_garbled_temperature(frequencies):
    with pytest.raises(ValueError):
        drift.drift(frequencies)


def test_explained_share():
    assert drift.explained_pct(-200.0, -50.0) == pytest.approx(75.0)
    assert drift.explained_pct(-200.0, -250.0) == pytest.approx(-25.0)
    assert drift.explained_pct(100.0, 25.0) == pytest.approx(75.0)


def test_explained_share_refuses_a_zero_total():
    with pytest.raises(ValueError):
        drift.explained_pct(0.0, -5.0)
    with pytest.raises(ValueError):
        drift.explained_pct(np.nan, -5.0)


def test_capacitance_shares_leave_the_coil_out():
    cold = {"varactor": 30e-15, "pairs": 180e-15, "coil": -500e-15}
    hot = {"varactor": 33e-15, "pairs": 189e-15, "coil": -512e-15}
    shares, total = drift.capacitance_shares(cold, hot)
    assert total == pytest.approx(12e-15, abs=1e-20)
    assert shares == pytest.approx({"varactor": 25.0, "pairs": 75.0})


def test_capacitance_shares_keep_an_opposing_group_negative():
    shares, _ = drift.capacitance_shares({"a": 10e-15, "b": 10e-15}, {"a": 14e-15, "b": 8e-15})
    assert shares == pytest.approx({"a": 200.0, "b": -100.0})


def test_capacitance_shares_refuse_unlike_or_still_tanks():
    with pytest.raises(ValueError):
        drift.capacitance_shares({"a": 1e-15, "b": 2e-15}, {"a": 1e-15})
    with pytest.raises(ValueError):
        drift.capacitance_shares({"a": 1e-15, "coil": -1e-15}, {"a": 1e-15, "coil": -1e-15})


def test_held_frequency():
    assert drift.held_frequency(3.9e9, 510e-15, 10e-15) == pytest.approx(3.9e9 * np.sqrt(510 / 500))
    assert drift.held_frequency(4.1e9, 490e-15, -10e-15) == pytest.approx(4.1e9 * np.sqrt(490 / 500))
    with pytest.raises(ValueError):
        drift.held_frequency(4e9, 10e-15, 10e-15)
    with pytest.raises(ValueError):
        drift.held_frequency(-4e9, 500e-15, 10e-15)


# RAIL SEARCH

@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_next_level_finds_a_line_either_way(slope):
    levels = [1.0, 1.1]
    values = [slope * level + 0.5 for level in levels]
    assert drift.next_level(levels, values, slope * 1.3 + 0.5) == pytest.approx(1.3)
    assert drift.next_level(levels[::-1], values[::-1], slope * 1.3 + 0.5) == pytest.approx(1.3)


def test_next_level_uses_the_two_trials_nearest_the_target():
    # not bracketed: the secant through (1, 1) and (5, 2) reaches 3 at 9
    assert drift.next_level([0.0, 1.0, 5.0], [0.0, 1.0, 2.0], 3.0) == pytest.approx(9.0)
    assert drift.next_level([0.0, 1.0, 5.0], [0.0, 1.0, 100.0], 1.5) == pytest.approx(1.0 + 0.5 * 4 / 99)


def test_next_level_brackets_once_it_can():
    # a cliff: the two trials nearest the target lie on one side and would repeat the last level
    levels, values = [0.9345, 1.0345, 0.8709], [1.2257, 1.2955, 1.0220]
    found = drift.next_level(levels, values, 1.1813)
    assert 0.8709 < found < 0.9345
    assert found == pytest.approx(0.9345 - 0.0444 / 0.2037 * 0.0636, abs=1e-3)


def test_next_level_refuses_flat_or_single_trials():
    with pytest.raises(ValueError):
        drift.next_level([1.0, 1.1], [0.5, 0.5], 0.6)
    with pytest.raises(ValueError):
        drift.next_level([1.0], [0.5], 0.6)
    with pytest.raises(ValueError):
        drift.next_level([1.0, np.nan], [0.5, 0.6], 0.6)


# NETLIST COPIES

CORE = """
xp1 ip in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
xc1 ip cq s vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15
xl1 qp cq vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xv1 sv gv sv vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25
xcg ip gv sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs in sv sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrg gv vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrs sv vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xs4 a4 band4 b4 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15
xb4 ip a4 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xk1 ip xi sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xi1 g xi rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35
xf1 ip vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw ip vss 15f
"""


def test_classify_names_every_tank_group():
    groups = drift.classify(drift._logical_lines(CORE))
    assert groups == {"xp1": "pairs_p", "xc1": "coupling", "xl1": "coupling", "xcg": "varactor", "xcs": "varactor",
                      "xb4": "bank", "xk1": "inverters", "xf1": "fixed", "cw": "fixed"}


def test_classify_flags_an_unknown_element():
    groups = drift.classify(drift._logical_lines(CORE + "xodd ip nowhere sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"))
    assert groups["xodd"] == "other"


def test_varactor_gate_feeds():
    assert drift.varactor_gate_feeds(drift._logical_lines(CORE)) == {"xrg"}


def test_cells_meter_every_tank_node_of_the_drawn_core():
    text, ports, meters = drift.cells({})
    assert {"ip", "in", "qp", "qn", "vctrl"} <= set(ports)
    groups = {group for group, _ in meters}
    # the drawn core carries no ideal wire loads, so no group "fixed"
    assert {"varactor", "pairs_p", "pairs_n", "coupling", "bank", "inverters", "coil"} <= groups
    assert all((group, node) in meters for group in groups - {"coil"} for node in ("ip", "in", "qp", "qn"))


def test_cells_move_only_the_varactor_gate_feeds():
    text, _, _ = drift.cells({"gate": 0.1})
    moved = [line for line in text.splitlines() if " vgate_var " in f" {line} "]
    assert len(moved) == len(drift.varactor_gate_feeds(drift.subcircuit(drift.CORE.read_text(), "qvco_core")[1])) + 1
    assert "vvargate vgate_var vss 0.1" in text


def test_header_refuses_an_unknown_corner_or_kit(monkeypatch):
    with pytest.raises(ngspice.SimulationError):
        drift.header("nokit", 27.0)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(ngspice.SimulationError):
        drift.header("tt", 27.0)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.SimulationError):
        drift.header("tt", 27.0)


def test_held_resistor_keeps_the_kit_parameters():
    block = drift.held_resistor()
    assert block.startswith(".subckt  sky130_fd_pr__res_high_po__held ") or \
        block.split()[1] == "sky130_fd_pr__res_high_po__held"
    assert "sw_sky130_fd_pr__res_high_po_rs" in block
    assert [line for line in block.splitlines() if line.startswith("rbody")][0].endswith("temp=27")
    assert block.rstrip().endswith(".ends sky130_fd_pr__res_high_po__held")


def test_cells_swap_a_core_element():
    text, _, _ = drift.cells({"swap": {"xmrail": ["xmrail rail rail vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15"]}})
    assert "xmrail rail rail vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15" in text
    with pytest.raises(ngspice.SimulationError):
        drift.cells({"swap": {"xnowhere": []}})


def test_classify_tells_the_tracking_slices_apart():
    extra = """
xt1 st gt st vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25
xct ip gt sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcu in st sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrt st vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
"""
    groups = drift.classify(drift._logical_lines(CORE + extra))
    assert groups["xct"] == groups["xcu"] == "tracking"
    assert groups["xcg"] == groups["xcs"] == "varactor"


# TRACKING REACH

def tracking_runs(drift_hz=200e6, pull_hz=2e6, cold_scale=1.0):
    """Frequencies that fall by DRIFT_HZ from -40 to 125 C and by PULL_HZ a DAC code at 27 C."""
    reference = {-40.0: 4.1e9, 27.0: 4.1e9 - drift_hz / 2, 125.0: 4.1e9 - drift_hz}
    scale = {-40.0: cold_scale, 27.0: 1.0, 125.0: 1.0}
    return {temp: {code: reference[temp] - scale[temp] * pull_hz * (code - drift.decks.TRACK_RESET)
                   for code in (drift.TABLE_CODES if temp == 27.0 else drift.END_CODES)} for temp in reference}


def test_track_figures_read_drift_reach_and_step():
    found = drift.track_study_figures(tracking_runs())
    assert found["drift_mhz"] == pytest.approx(200)
    assert found["track_down_mhz"] == pytest.approx(128)
    assert found["track_up_mhz"] == pytest.approx(126)
    assert found["track_margin_mhz"] == pytest.approx(-74)
    assert found["track_step_max_mhz"] == pytest.approx(2)


def test_track_reach_takes_the_weaker_temperature_either_way():
    weak_cold = drift.track_study_figures(tracking_runs(cold_scale=0.5))
    strong_cold = drift.track_study_figures(tracking_runs(cold_scale=2.0))
    assert weak_cold["track_down_mhz"] == pytest.approx(64)
    assert strong_cold["track_down_mhz"] == pytest.approx(128)
    assert weak_cold["track_step_max_mhz"] == strong_cold["track_step_max_mhz"] == pytest.approx(2)


def test_track_step_takes_the_steepest_code():
    runs = tracking_runs()
    runs[27.0][16] += 80e6
    assert drift.track_study_figures(runs)["track_step_max_mhz"] == pytest.approx(7)


def test_track_figures_refuse_a_missing_or_garbled_run():
    runs = tracking_runs()
    del runs[125.0][127]
    with pytest.raises(ValueError):
        drift.track_study_figures(runs)
    runs = tracking_runs()
    runs[-40.0][0] = np.nan
    with pytest.raises(ValueError):
        drift.track_study_figures(runs)
