import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import characterise, deck, loop, model_runs
from laitra import model, ngspice, waves


def admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


# FILTER FIT

FREQUENCY = np.logspace(4, 8, 9)


@pytest.mark.parametrize("r1, c1, c2", [(14e3, 16e-12, 1e-12), (7e3, 30e-12, 2.5e-12)])
def test_filter_fit_known_values(r1, c1, c2):
    found = deck.filter_fit(FREQUENCY, admittance(FREQUENCY, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-2)


def test_filter_fit_tells_c1_from_c2():
    r1, c1, c2 = deck.filter_fit(FREQUENCY, admittance(FREQUENCY, 14e3, 1e-12, 16e-12))
    assert (c1, c2) == pytest.approx((1e-12, 16e-12), rel=1e-3)


def test_filter_fit_counts_a_feed_branch_in_c2():
    y = admittance(FREQUENCY, 14e3, 16e-12, 0.7e-12) + 2j * np.pi * FREQUENCY * 0.6e-12 / (1 + 2j * np.pi * FREQUENCY * 2.5e3 * 0.6e-12)
    r1, c1, c2 = deck.filter_fit(FREQUENCY, y)
    assert (r1, c1, c2) == pytest.approx((14e3, 16e-12, 1.3e-12), rel=1e-2)


def test_filter_fit_refuses_a_lone_resistor():
    with pytest.raises(ngspice.SimulationError):
        deck.filter_fit(FREQUENCY, np.full(FREQUENCY.shape, 1 / 14e3 + 0j))


def test_filter_fit_refuses_garbled_input():
    with pytest.raises(ngspice.SimulationError):
        deck.filter_fit(FREQUENCY[:4], admittance(FREQUENCY[:4], 14e3, 16e-12, 1e-12))
    broken = admittance(FREQUENCY, 14e3, 16e-12, 1e-12)
    broken[3] = np.nan
    with pytest.raises(ngspice.SimulationError):
        deck.filter_fit(FREQUENCY, broken)


# STIMULUS

def test_reference_steps_early_by_half_a_nanosecond():
    edges = loop.reference_edges()
    gaps = np.diff(edges)
    assert gaps[loop.STEP_CYCLE - 1] == pytest.approx(loop.PERIOD - 0.5e-9)
    others = np.delete(gaps, loop.STEP_CYCLE - 1)
    assert np.allclose(others, loop.PERIOD)


@pytest.mark.parametrize("step_cycle", [loop.STEP_CYCLE, loop.SETTLING_STEP_CYCLE])
def test_reference_steps_at_the_edge_it_is_given(step_cycle):
    edges = loop.reference_edges(last_cycle=loop.SETTLING_LAST_CYCLE, step_cycle=step_cycle)
    assert edges.size == loop.SETTLING_LAST_CYCLE + 1
    gaps = np.diff(edges)
    assert np.flatnonzero(gaps < loop.PERIOD - 0.25e-9).tolist() == [step_cycle - 1]


def test_reference_steps_back_onto_its_first_grid():
    edges = loop.reference_edges(last_cycle=loop.SETTLING_LAST_CYCLE, step_cycle=loop.SETTLING_STEP_CYCLE,
                                 back_cycle=loop.SETTLING_BACK_CYCLE)
    plain = 2e-9 + loop.PERIOD * np.arange(loop.SETTLING_LAST_CYCLE + 1)
    moved = plain - edges
    assert np.allclose(moved[loop.SETTLING_STEP_CYCLE:loop.SETTLING_BACK_CYCLE], 0.5e-9, rtol=0, atol=1e-15)
    assert np.allclose(np.delete(moved, np.s_[loop.SETTLING_STEP_CYCLE:loop.SETTLING_BACK_CYCLE]), 0.0,
                       rtol=0, atol=1e-15)


def test_reference_moves_as_a_whole_after_the_release():
    shift = 237e-12
    moved = loop.reference_edges(release_shift=shift) - loop.reference_edges()
    assert np.allclose(moved[:loop.LOGIC_RELEASE + 1], 0.0, rtol=0, atol=1e-15)
    assert np.allclose(moved[loop.LOGIC_RELEASE + 1:], shift, rtol=0, atol=1e-15)
    gaps = np.diff(loop.reference_edges(release_shift=shift))
    assert np.flatnonzero(gaps < loop.PERIOD - 0.25e-9).tolist() == [loop.STEP_CYCLE - 1]


@pytest.mark.parametrize("shift", [math.nan, 4.1e-9, -4.1e-9])
def test_reference_refuses_a_shift_past_half_a_period(shift):
    with pytest.raises(ValueError):
        loop.reference_edges(release_shift=shift)


@pytest.mark.parametrize("back_cycle", [loop.SETTLING_STEP_CYCLE, loop.SETTLING_LAST_CYCLE + 1])
def test_reference_refuses_a_step_back_outside_the_run(back_cycle):
    with pytest.raises(ValueError):
        loop.reference_edges(last_cycle=loop.SETTLING_LAST_CYCLE, step_cycle=loop.SETTLING_STEP_CYCLE,
                             back_cycle=back_cycle)


def test_clock_pwl_rises_at_each_edge():
    text = loop.clock_pwl([2e-9, 10e-9], 1.8)
    numbers = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.interp(2e-9, times, levels) == pytest.approx(0.9)
    assert np.interp(5e-9, times, levels) == pytest.approx(1.8)
    assert np.interp(7e-9, times, levels) == pytest.approx(0.0)


# LOGIC

HOST_LOG = """VCD info: nothing
loop_host: register mode at 98.100 ns, band 15, trim 8
"""


def test_host_start_reads_band_and_trim():
    assert loop.host_start(HOST_LOG) == (15, 8)
    assert loop.host_start(HOST_LOG.replace("band 15, trim 8", "band 8, trim 15")) == (8, 15)


@pytest.mark.parametrize("text", [
    "",
    HOST_LOG + "error: loop_host: band 16 in use, not 15\n",
    HOST_LOG + HOST_LOG,
    HOST_LOG.replace("trim 8", "trim x"),
    HOST_LOG.replace("band 15", "band 32"),
])
def test_host_start_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        loop.host_start(text)


def host_outputs():
    """Output bits of the host in port order, as d_cosim takes them: each vector from its MSB."""
    text = loop.HOST.read_text()
    bits = []
    for width, names in re.findall(r"output\s+logic\s*(?:\[(\d+):0\])?\s*([\w\s,]+?)\s*[,)\n]", text):
        for name in names.replace(",", " ").split():
            if width:
                bits += [f"{name}{bit}" for bit in range(int(width), -1, -1)]
            else:
                bits.append(name)
    return bits


def host_inputs():
    text = loop.HOST.read_text()
    return re.findall(r"input\s+logic\s+(\w+)", text)


def test_bridges_follow_the_host_ports():
    expected = [name.replace("_n", "").replace("osc_en", "en") for name in host_outputs()]
    assert expected == loop.LOGIC_OUTPUTS
    inputs = [name.replace("_clk", "") for name in host_inputs()]
    assert inputs == loop.LOGIC_INPUTS == ["ref", "fb", "late", "win_low", "win_high"]
    lines = loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8)
    cosim = next(line for line in lines if line.startswith("alogic"))
    assert cosim == ("alogic [ref_d fb_d late_d win_low_d win_high_d] ["
                     + " ".join(f"{name}_d" for name in expected) + "] logic")
    assert 'sim_args=["/run/loop_host.vvp"]' in "\n".join(lines)


def test_bridges_invert_clear_restart_and_the_dac_top_bit():
    lines = loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8)
    inverted = next(line for line in lines if line.startswith("adriveb"))
    assert inverted == "adriveb [clear_d restart_d dac6_d] [clear_src restart_src dac6_src] drive_low"
    assert ".model drive_low dac_bridge out_low=1.8 out_high=0" in "\n".join(lines)
    resistors = [line.split() for line in lines if line.startswith("r")]
    assert sorted(name for _, _, name, _ in resistors) == sorted(set(loop.LOGIC_OUTPUTS) - {"lock"})
    assert all(value == str(loop.SOURCE_OHMS) for *_, value in resistors)


def test_every_driven_pin_and_the_reference_carry_a_wire_load():
    lines = loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8)
    loads = [line.split() for line in lines if line.startswith("cw")]
    assert sorted(node for _, node, _, _ in loads) == sorted({"ref", *loop.LOGIC_OUTPUTS} - {"lock"})
    assert all(ground == "vss" and float(value) == pytest.approx(20e-15, abs=1e-20) for _, _, ground, value in loads)


def test_bridges_take_no_default_delay():
    text = "\n".join(loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8))
    assert "rise_delay=1e-11" in text and "t_rise=3e-11" in text and "delay=7.5e-10" in text
    assert "1e-09" not in text and "1n" not in text


@pytest.mark.parametrize("band", [15, 9])
def test_logic_starts_on_the_band_it_is_given(band, tmp_path):
    found, trim = loop.logic_start(band, tmp_path)
    assert found == band
    assert 0 <= trim <= 15


@pytest.mark.parametrize("band", [15, 16])
def test_logic_leaves_off_as_soon_as_its_synchronisers_allow(band, tmp_path):
    # Resets released at edge 4 and en at edge 8, so register mode starts on edge 10 at 82 ns, whether the
    # band needs a write (15) or is the register's reset value (16).
    program = loop.compile_logic(band, tmp_path, top="loop_host_run")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"register mode at ([\d.]+) ns", done.stdout)
    assert [float(value) for value in found] == [pytest.approx(2 + 10 * loop.PERIOD * 1e9 + 0.1, abs=1e-3)]


def test_logic_needs_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.shutil, "which", lambda name: None)
    with pytest.raises(ngspice.SimulationError, match="iverilog"):
        loop.compile_logic(15, tmp_path)


# RELEASE AND START

EDGES = 2e-9 + 8e-9 * np.arange(6)


def test_release_edge_is_the_last_before_restart_falls():
    assert loop.release_edge(EDGES, [18.75e-9]) == 2
    assert loop.release_edge(EDGES, [26.75e-9]) == 3


@pytest.mark.parametrize("edges, falls", [
    (EDGES, []),
    (EDGES, [18.75e-9, 34.75e-9]),
    (EDGES, [1e-9]),
    (EDGES, [50e-9]),
    (EDGES[::-1], [18.75e-9]),
    (EDGES, [np.nan]),
])
def test_release_edge_refuses_garbled_input(edges, falls):
    with pytest.raises(ValueError):
        loop.release_edge(edges, falls)


PLAN = model.LoopParameters(kvco_hz_v=-110e6, icp_a=400e-6, r1_ohm=14e3, c1_f=16e-12, c2_f=1.9e-12, v0=0.85)
TIME = np.linspace(0, 2e-6, 200_001)
RAMP = 0.8 + 1e5 * TIME  # 0.1 mV a nanosecond
STEP_TIME = loop.reference_edges()[loop.STEP_CYCLE]
T_REF = loop.reference_edges()[loop.STEP_CYCLE - 3:loop.STEP_CYCLE + 3]


@pytest.mark.parametrize("first_error, read_at", [(0.6e-9, 0.0), (-0.6e-9, -0.6e-9)])
def test_step_start_reads_the_cycle_before_the_step(first_error, read_at):
    errors = np.array([0.1e-9, 0.2e-9, first_error, 0.7e-9, 0.3e-9, 0.1e-9])
    index, error, vctrl, vc1, when = loop.step_start(T_REF, errors, STEP_TIME, TIME, RAMP, 2 * RAMP)
    assert (index, error) == (2, first_error)
    assert when == pytest.approx(T_REF[2] + read_at, abs=1e-15)
    assert vctrl == pytest.approx(0.8 + 1e5 * when, abs=1e-9)
    assert vc1 == pytest.approx(2 * vctrl, abs=1e-9)


def test_step_start_refuses_garbled_input():
    errors = np.full(T_REF.size, 0.1e-9)
    with pytest.raises(ValueError):
        loop.step_start(T_REF, errors[:-1], STEP_TIME, TIME, RAMP, RAMP)
    with pytest.raises(ValueError):
        loop.step_start(T_REF[:2], errors[:2], STEP_TIME, TIME, RAMP, RAMP)
    with pytest.raises(ValueError):
        loop.step_start(T_REF[:3], errors[:3], STEP_TIME, TIME, RAMP, RAMP)
    broken = errors.copy()
    broken[2] = np.nan
    with pytest.raises(ValueError):
        loop.step_start(T_REF, broken, STEP_TIME, TIME, RAMP, RAMP)
    with pytest.raises(ValueError):
        loop.step_start(T_REF, errors, STEP_TIME, TIME[:1000], RAMP[:1000], RAMP[:1000])


def test_unwind_runs_the_quiet_filter_backwards():
    vc1, vctrl = loop.unwind(PLAN, 0.90, 0.95, 8e-9)
    later = model.advance(PLAN, model.State(vc1, vctrl, 0.0), 0.0, 8e-9)
    assert (later.vc1, later.vctrl) == pytest.approx((0.90, 0.95), abs=1e-12)
    # the charge stays and the difference was larger before
    assert PLAN.c1_f * vc1 + PLAN.c2_f * vctrl == pytest.approx(PLAN.c1_f * 0.90 + PLAN.c2_f * 0.95, rel=1e-12)
    assert vctrl - vc1 > 0.05


@pytest.mark.parametrize("vctrl, vc1", [(0.95, 0.90), (0.90, 0.95)])
def test_model_run_meets_the_read_state_at_its_first_edge(vctrl, vc1):
    # Read at the first comparison's edge with no error, delay or overlap: the model's vctrl after it is the one read.
    response = loop.model_run(PLAN, 0.0, vctrl, vc1, loop.PERIOD)
    assert response.vctrl_v[0] == pytest.approx(vctrl, abs=1e-9)
    assert response.error_s[0] == pytest.approx(0.0, abs=1e-15)


def test_model_run_steps_on_its_second_edge():
    response = loop.model_run(PLAN, 0.6e-9, 0.85, 0.85, 0.5 * loop.PERIOD)
    assert response.time_s.size == loop.LAST_CYCLE - loop.STEP_CYCLE + 2
    assert response.error_s[0] == pytest.approx(0.6e-9, abs=1e-15)
    assert np.argmin(np.diff(response.time_s)) == 0
    assert response.step_time_s == pytest.approx(response.time_s[1])


def test_model_run_covers_the_cycles_after_its_own_step():
    response = loop.model_run(PLAN, 0.0, 0.85, 0.85, 0.5 * loop.PERIOD, loop.SETTLING_LAST_CYCLE,
                              loop.SETTLING_STEP_CYCLE)
    assert response.time_s.size == loop.SETTLING_LAST_CYCLE - loop.SETTLING_STEP_CYCLE + 2


def test_model_run_refuses_a_reading_outside_the_first_period():
    for quiet in (-1e-9, 1.5 * loop.PERIOD):
        with pytest.raises(ValueError):
            loop.model_run(PLAN, 0.0, 0.85, 0.85, quiet)


# CORNER PARAMETERS

CORNER = {
    "temp_c": 27.0, "lock_band": 15, "trim": 9, "vctrl_lock_v": 0.85,
    "curves": {"27.0": {"15": {"vctrl_v": [0.3, 0.9, 1.5], "freq_hz": [4.07e9, 4.0e9, 3.93e9]},
                        "16": {"vctrl_v": [0.3, 0.9, 1.5], "freq_hz": [4.04e9, 3.97e9, 3.90e9]}},
               "125.0": {"15": {"vctrl_v": [0.3, 0.9, 1.5], "freq_hz": [3.9e9, 3.85e9, 3.8e9]}}},
    "icp_up_a": [400e-6 + 10e-6 * trim for trim in range(16)], "icp_dn_a": [404e-6 + 10e-6 * trim for trim in range(16)],
    "r1_ohm": 12e3, "c1_f": 20e-12, "c2_f": 1.2e-12, "overlap_s": 0.45e-9, "divider_delay_s": 0.55e-9,
}


def test_loop_parameters_take_the_lock_band_and_trim():
    params = loop.loop_parameters(CORNER)
    assert params.icp_a == pytest.approx(490e-6)
    assert params.mismatch == pytest.approx(494 / 490 - 1)
    assert params.gain_hz_v == pytest.approx(-70e6 / 0.6)
    assert params.free_hz == pytest.approx(4.0e9 + 0.05 * 70e6 / 0.6)
    assert (params.overlap_s, params.divider_delay_s, params.v0) == (0.45e-9, 0.55e-9, 0.85)


def test_loop_parameters_take_the_charge_at_the_logic_trim():
    assert loop.loop_parameters(CORNER).zero_error_charge_c == 0.0
    charges = [1e-15 * trim for trim in range(16)]
    params = loop.loop_parameters(CORNER | {"zero_error_charge_c": charges})
    assert params.zero_error_charge_c == charges[CORNER["trim"]]
    with pytest.raises(ValueError):
        loop.loop_parameters(CORNER | {"zero_error_charge_c": [math.nan] * 16})


def test_loop_parameters_take_the_charge_table_about_its_centre():
    table = {"vctrl_v": [0.4, 0.85, 1.4], "charge_c": [-45e-15, 0.0, 11e-15]}
    params = loop.loop_parameters(CORNER | {"zero_error_charge_table": table, "zero_error_charge_v": 0.85,
                                            "zero_error_charge_c": [2e-15] * 16})
    # In fC, since pytest.approx would pass any charge within its default 1e-12
    assert params.zero_error_charge(0.4) * 1e15 == pytest.approx(-43)
    assert params.zero_error_charge(1.4) * 1e15 == pytest.approx(13)
    assert params.zero_error_charge_slope_f * 1e15 == pytest.approx((100 + 20) / 2)


@pytest.mark.parametrize("change", [{"zero_error_charge_slope_f": -1e-13, "zero_error_charge_v": 0.85},
                                    {"zero_error_charge_table": {"vctrl_v": [0.4, 1.4]}},
                                    {"zero_error_charge_table": {"vctrl_v": [0.4, 1.4], "charge_c": [0.0, math.nan]}},
                                    {"zero_error_charge_table": [0.4, 1.4]}])
def test_loop_parameters_refuse_a_slope_or_a_garbled_charge_table(change):
    with pytest.raises(ValueError):
        loop.loop_parameters(CORNER | change)


def test_loop_parameters_refuse_a_missing_band():
    with pytest.raises(KeyError):
        loop.loop_parameters(CORNER | {"lock_band": 14})


def test_loop_leaves_the_temperature_curves_out(monkeypatch, tmp_path):
    asked = []

    def fake(folder, details, other_temperatures=True, plant=True):
        asked.append((other_temperatures, plant))
        details["vctrl_lock_v"] = 0.85
        return {"lock_band": 15}

    monkeypatch.setattr(characterise, "characterise", fake)
    monkeypatch.setattr(loop, "logic_start", lambda band, folder: (band, 9))
    found, cpu = loop.corner_parameters(tmp_path)
    assert asked == [(False, False)]
    assert found == {"lock_band": 15, "trim": 9, "vctrl_lock_v": 0.85} and cpu >= 0


def test_loop_refuses_a_logic_on_another_band(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "characterise", lambda folder, details, other_temperatures, plant: {"lock_band": 15})
    monkeypatch.setattr(loop, "logic_start", lambda band, folder: (16, 9))
    with pytest.raises(ngspice.SimulationError):
        loop.corner_parameters(tmp_path)


def test_corner_figures_take_the_gain_at_the_lock_point():
    bent = {"27.0": {"15": {"vctrl_v": [0.3, 0.9, 1.5], "freq_hz": [4.09e9, 4.0e9, 3.95e9]}}}
    low = loop.corner_figures(CORNER | {"curves": bent}, 0.85)
    high = loop.corner_figures(CORNER | {"curves": bent}, 1.2)
    assert low["lock_band_kvco_mhz_v"] == pytest.approx(-150.0)
    assert high["lock_band_kvco_mhz_v"] == pytest.approx(-50e6 / 0.6 / 1e6)
    assert (low["lock_band"], low["r1_kohm"], low["c1_pf"], low["c2_pf"]) == pytest.approx((15, 12, 20, 1.2))
    assert (low["overlap_ps"], low["divider_delay_ps"]) == pytest.approx((450, 550))


# MODEL BENCH

UNLOCKED = {"cold_lock_us": 100.0, "cold_locked": 0, "relock_us": 10.0, "relocked": 0}


@pytest.fixture
def model_corner(monkeypatch, tmp_path):
    """A corner whose characterisation and model runs are replaced; the list holds each characterisation's flag."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    asked = []

    def fake(folder, details, other_temperatures=True, plant=True):
        asked.append(other_temperatures and plant)
        details["vctrl_lock_v"] = 0.85
        found = {key: value for key, value in CORNER.items() if key not in ("trim", "vctrl_lock_v")}
        tracked = tracked_corner()
        curves = {"-40.0": {"15": tracked["curves"]["-40.0"]["14"]}, "125.0": {"15": tracked["curves"]["125.0"]["14"]}}
        return found | {"curves": found["curves"] | curves, "track": tracked["track"]}

    monkeypatch.setattr(characterise, "characterise", fake)
    return asked


def test_model_entry_prints_an_unlocked_loop_and_the_corner(model_corner, monkeypatch, capsys, tmp_path):
    given = []
    monkeypatch.setattr(model_runs, "run", lambda params, folder: given.append((params, folder)) or UNLOCKED)
    loop.main(["--model"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert model_corner == [True]
    assert given[0][0]["lock_band"] == 15 and "trim" not in given[0][0]
    assert Path(given[0][1]).parent == tmp_path
    assert (printed["cold_locked"], printed["cold_lock_us"], printed["lock_band"]) == ("0", "100", "15")
    assert float(printed["lock_band_kvco_mhz_v"]) == pytest.approx(-116.667, abs=1e-3)
    assert float(printed["c1_pf"]) == pytest.approx(20) and float(printed["c2_pf"]) == pytest.approx(1.2)
    assert json.loads((tmp_path / "tt.json").read_text())["r1_ohm"] == 12e3
    assert float(printed["drift_mhz"]) == pytest.approx(200) and float(printed["track_margin_mhz"]) == pytest.approx(-10)


def test_model_entry_stops_when_the_model_cannot_run(model_corner, monkeypatch, capsys):
    def broken(params, folder):
        raise ngspice.SimulationError("1 of 3 cocotb cases failed")

    monkeypatch.setattr(model_runs, "run", broken)
    with pytest.raises(ngspice.SimulationError):
        loop.main(["--model"])
    assert capsys.readouterr().out == ""


def test_model_entry_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        loop.main(["--model"])


# FILTER BRANCHES

def test_zero_branch_comes_first_in_both_orders():
    zero, feeds = (8.06e3, 28.2e-12), (2.84e3, 1.12e-12)
    assert deck.zero_branch_first(zero, feeds) == (zero, feeds)
    assert deck.zero_branch_first(feeds, zero) == (zero, feeds)


def test_zero_branch_refuses_a_branch_that_is_not_physical():
    with pytest.raises(ngspice.SimulationError):
        deck.zero_branch_first((8e3, 28e-12), (float("nan"), 1e-12))
    with pytest.raises(ngspice.SimulationError):
        deck.zero_branch_first((-8e3, 28e-12), (2.8e3, 1e-12))


def test_filter_fit_takes_the_zero_from_the_slower_branch():
    frequency = np.logspace(4, 8, 9)
    s = 2j * np.pi * frequency
    r1, c1, c2, r3, c3 = 8.06e3, 28.2e-12, 1.0e-12, 2.84e3, 1.12e-12
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    found = deck.filter_fit(frequency, admittance)
    assert found == pytest.approx((r1, c1, c2 + c3), rel=0.02)


def tracked_corner(cold_mid=4.08e9, hot_mid=3.88e9, down=(210e6, 200e6), up=(200e6, 190e6)):
    curve = lambda mid: {"vctrl_v": [0.3, 0.9, 1.5], "freq_hz": [mid + 60e6, mid, mid - 60e6]}
    return {"lock_band": 14, "curves": {"-40.0": {"14": curve(cold_mid)}, "27.0": {"14": curve(4.0e9)},
                                        "125.0": {"14": curve(hot_mid)}},
            "track": {"codes": [0, 64, 127], "vtrack_v": [0.27, 0.9, 1.53], "reset_code": 64,
                      "shift_hz": {"-40.0": [down[0], 0.0, -up[0]], "125.0": [down[1], 0.0, -up[1]]}}}


def test_track_figures_set_the_reach_against_the_drift():
    found = loop.track_figures(tracked_corner())
    assert found["drift_mhz"] == pytest.approx(200)
    assert found["track_down_mhz"] == pytest.approx(200) and found["track_up_mhz"] == pytest.approx(190)
    assert found["track_margin_mhz"] == pytest.approx(-10)
    assert found["track_spare_pct"] == pytest.approx(-5)
    # 210 MHz over the 64 codes below the reset is the largest step
    assert found["track_step_max_mhz"] == pytest.approx(210 / 64)


def test_track_figures_take_the_smaller_reach_in_either_order():
    one = loop.track_figures(tracked_corner(down=(150e6, 200e6), up=(220e6, 180e6)))
    other = loop.track_figures(tracked_corner(down=(200e6, 150e6), up=(180e6, 220e6)))
    assert one["track_down_mhz"] == other["track_down_mhz"] == pytest.approx(150)
    assert one["track_up_mhz"] == other["track_up_mhz"] == pytest.approx(180)


def test_track_spare_is_the_reach_over_the_drift():
    found = loop.track_figures(tracked_corner(down=(230e6, 240e6), up=(250e6, 220e6)))
    assert found["track_spare_pct"] == pytest.approx(10)
    # A band that gains frequency as it heats has no drift for the reach to carry.
    with pytest.raises(ValueError):
        loop.track_figures(tracked_corner(cold_mid=3.88e9, hot_mid=4.08e9))


def test_track_figures_refuse_a_corner_without_the_table_or_the_ends():
    corner = tracked_corner()
    del corner["track"]
    with pytest.raises(ValueError):
        loop.track_figures(corner)
    corner = tracked_corner()
    del corner["curves"]["125.0"]
    with pytest.raises(ValueError):
        loop.track_figures(corner)
    corner = tracked_corner()
    corner["track"]["shift_hz"]["-40.0"] = [1e6, 0.0]
    with pytest.raises(ValueError):
        loop.track_figures(corner)


# SETTLING RUN

LEVELS = [round(0.18 * index, 2) for index in range(11)]
ELEVEN = {"vctrl_v": LEVELS, "freq_hz": [4.0e9 - 0.15e9 * (level - 0.9) for level in LEVELS]}
FITTED = {"temp_c": 125.0, "lock_band": 10, "vctrl_lock_v": 0.9, "curves": {"125.0": {"10": ELEVEN}},
          "divider_delay_s": 0.8e-9, "feed_ohm": 2.5e3, "feed_f": 1.1e-12}


def test_standin_takes_the_lock_band_curve_delay_and_feeds():
    words = dict(word.split("=") for word in loop.standin_values(FITTED).split())
    assert [float(words[f"v{index}"]) for index in range(1, 12)] == pytest.approx(ELEVEN["vctrl_v"])
    assert [float(words[f"f{index}"]) for index in range(1, 12)] == pytest.approx(ELEVEN["freq_hz"])
    assert float(words["delay"]) == 0.8e-9 and float(words["rfeed"]) == 2.5e3 and float(words["cfeed"]) == 1.1e-12


@pytest.mark.parametrize("change", [
    {"curves": {"125.0": {"10": ELEVEN | {"freq_hz": ELEVEN["freq_hz"][::-1]}}}},
    {"curves": {"125.0": {"10": ELEVEN | {"vctrl_v": ELEVEN["vctrl_v"][:10]}}}},
    {"divider_delay_s": math.nan},
    {"feed_f": 0.0},
])
def test_standin_refuses_a_garbled_corner(change):
    with pytest.raises(ValueError):
        loop.standin_values(FITTED | change)
    with pytest.raises(KeyError):
        loop.standin_values({key: value for key, value in FITTED.items() if key != "feed_ohm"})


def standin_edges(tmp_path, vctrl):
    """Rising feedback edges of the stand-in with vctrl held, restart falling at 10 ns."""
    body = "\n".join([
        f'.include "{loop.SETTLING_STANDINS}"', f'.include "{Path(__file__).parent / "cases/standin_diode.sp"}"',
        "vdd vdd 0 1.8", "vss vss 0 0", f"vctrl vctrl 0 {vctrl}", "vrestart restart 0 pwl(0 1.8 9.975n 1.8 10.025n 0)",
        "ibias vdd bias 50u", "itail vdd tail 50u", "cfb fb 0 5f",
        f"xstandin vctrl restart fb tail bias vdd vss oscillator_divider_fitted {loop.standin_values(FITTED)}",
        ".control", "set num_threads=1", "option method=trap", f"tran 5p 400n 0 {loop.SETTLING_MAX_STEP:g}",
        "wrdata standin.txt v(fb)", ".endc", ".end"])
    (tmp_path / "standin.sp").write_text("* stand-in\n" + body + "\n")
    subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, check=True)
    table = ngspice.read_wrdata(tmp_path / "standin.txt", ["fb"])
    return waves.crossings(table["time"], table["fb"], 0.9)


@pytest.mark.parametrize("vctrl, frequency", [(1.0, 3.985e9), (0.4, 4.075e9)])
def test_standin_runs_at_the_curve_frequency_from_its_restart_latency(tmp_path, vctrl, frequency):
    edges = standin_edges(tmp_path, vctrl)
    assert edges[0] == pytest.approx(10e-9 + 28 / frequency + 0.8e-9, abs=2e-12)
    assert np.mean(np.diff(edges)) == pytest.approx(32 / frequency, abs=0.1e-12)
    assert np.ptp(np.diff(edges)) < 2e-12


def test_settling_deck_holds_the_standin_and_the_real_blocks():
    text = loop.settling_deck(FITTED, 1.71, Path("/run/loop_host.vvp"), loop.reference_edges())
    assert "oscillator_divider_fitted" in text
    for cell in ("bias", "pfd", "cp", "lpf", "vwin"):
        assert re.search(rf"(?m)^x\w+ .* {cell}$", text), cell
    for cell in ("laitra", "qvco", "div2_cml", "div16_tspc", "tdac", "cml2cmos"):
        assert not re.search(rf"(?m)^x\w+ .* {cell}\b", text), cell


def test_whole_loop_deck_has_no_standin():
    text = loop.loop_deck(15, 0.85, 1.8, Path("/run/loop_host.vvp"))
    assert "fitted" not in text and "behavioural" not in text
    assert re.search(r"(?m)^\+ .* laitra$", text)


# IN-LOCK RUNS

def test_inlock_edges_move_only_after_the_release():
    edges = loop.inlock_edges(1.2e-9)
    assert edges.size == loop.LOGIC_RELEASE + loop.INLOCK_CYCLES + 1
    gaps = np.diff(edges)
    assert gaps[loop.LOGIC_RELEASE] == pytest.approx(loop.PERIOD + 1.2e-9)
    assert np.allclose(np.delete(gaps, loop.LOGIC_RELEASE), loop.PERIOD)


def test_inlock_shift_places_the_feedback_late_or_early():
    latency = 8.8e-9
    expected = loop.inlock_edges(0.0)[loop.LOGIC_RELEASE] + loop.RELEASE_LAG + latency
    for offset in (100e-12, -100e-12):
        edges = loop.inlock_edges(loop.latency_shift(latency, offset))
        assert expected - edges[loop.LOGIC_RELEASE + 1] == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("latency", [math.nan, 0.5e-9, 16e-9])
def test_inlock_shift_refuses_a_latency_that_is_not_a_period(latency):
    with pytest.raises(ValueError):
        loop.latency_shift(latency, 100e-12)


REF = 2e-9 + 8e-9 * np.arange(12)


def test_edge_counts_find_one_edge_a_cycle():
    assert loop.edge_counts(REF, REF[1:11] + 0.3e-9, 1, 10).tolist() == [1] * 10
    assert loop.edge_counts(REF, REF[1:11] - 3.9e-9, 1, 10).tolist() == [1] * 10


def test_edge_counts_show_a_missing_or_doubled_edge():
    missing = np.delete(REF[1:11] + 0.3e-9, 4)
    assert loop.edge_counts(REF, missing, 1, 10).tolist() == [1, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    doubled = np.sort(np.r_[REF[1:11] + 0.3e-9, REF[3] + 2e-9])
    assert loop.edge_counts(REF, doubled, 1, 10).tolist() == [1, 1, 2, 1, 1, 1, 1, 1, 1, 1]
    # a feedback edge over half a period late counts in the next cycle
    late = REF[1:11] + 0.3e-9
    late[5] += 4e-9
    assert loop.edge_counts(REF, late, 1, 10).tolist() == [1, 1, 1, 1, 1, 0, 2, 1, 1, 1]


@pytest.mark.parametrize("ref, fb, first, cycles", [
    (REF, REF[1:11], 3, 10),
    (REF[::-1], REF[1:11], 1, 10),
    (np.r_[REF[:5], np.nan, REF[6:]], REF[1:11], 1, 10),
    (REF, np.r_[REF[1:10], np.nan], 1, 10),
    (REF, REF[1:11], -1, 10),
])
def test_edge_counts_refuse_garbled_edges(ref, fb, first, cycles):
    with pytest.raises(ValueError):
        loop.edge_counts(ref, fb, first, cycles)


def test_held_vctrl_shares_the_charge():
    time = np.array([0.0, 1e-9, 2e-9])
    vctrl, vc1 = np.array([0.9, 1.0, 1.1]), np.array([0.8, 0.8, 0.8])
    assert loop.held_vctrl(time, vctrl, vc1, 28e-12, 2e-12, 1e-9) == pytest.approx((28 * 0.8 + 2 * 1.0) / 30)
    assert loop.held_vctrl(time, vctrl, vc1, 2e-12, 28e-12, 1e-9) == pytest.approx((2 * 0.8 + 28 * 1.0) / 30)
    assert loop.held_vctrl(time, vctrl, vc1, 28e-12, 2e-12, 1.5e-9) == pytest.approx((28 * 0.8 + 2 * 1.05) / 30)


def test_held_vctrl_refuses_garbled_input():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        loop.held_vctrl(time, [0.9, 1.0], [0.8, 0.8, 0.8], 28e-12, 2e-12, 1e-9)
    with pytest.raises(ValueError):
        loop.held_vctrl(time, [0.9, np.nan, 1.0], [0.8, 0.8, 0.8], 28e-12, 2e-12, 1e-9)
    with pytest.raises(ValueError):
        loop.held_vctrl(time, [0.9, 1.0, 1.1], [0.8, 0.8, 0.8], 28e-12, 2e-12, 3e-9)
    with pytest.raises(ValueError):
        loop.held_vctrl(time, [0.9, 1.0, 1.1], [0.8, 0.8, 0.8], 0.0, 2e-12, 1e-9)


def inlock_pair(vctrl_late=-0.012, vctrl_early=0.008, gap_end=60e-12, offset=100e-12):
    """(late, early) runs: errors that start 2 OFFSET apart and end GAP_END apart, and their held vctrl."""
    common = np.linspace(30e-12, -10e-12, 10)
    gap = np.linspace(2 * offset, gap_end, 10)
    return ((common + gap / 2, 0.90, 0.90 + vctrl_late), (common - gap / 2, 0.90, 0.90 + vctrl_early))


def test_correction_of_the_right_sign():
    late, early = inlock_pair()
    found = loop.correction(late, early, 200e-12)
    assert found["sign_ok"] == 1
    assert found["correction_mv"] == pytest.approx(-20.0)
    assert found["gap_start_ps"] == pytest.approx(200.0) and found["gap_end_ps"] == pytest.approx(60.0)


def test_correction_of_the_wrong_sign():
    # vctrl rising in the late run, or the gap between the runs opening
    late, early = inlock_pair(vctrl_late=0.012, vctrl_early=-0.008)
    found = loop.correction(late, early, 200e-12)
    assert found["sign_ok"] == 0 and found["correction_mv"] == pytest.approx(20.0)
    late, early = inlock_pair(gap_end=260e-12)
    assert loop.correction(late, early, 200e-12)["sign_ok"] == 0


def test_correction_refuses_the_runs_swapped_or_a_gap_not_applied():
    late, early = inlock_pair()
    with pytest.raises(ValueError):
        loop.correction(early, late, 200e-12)
    with pytest.raises(ValueError):
        loop.correction(late, early, 100e-12)
    with pytest.raises(ValueError):
        loop.correction(late, early, 0.0)


def test_correction_takes_an_uneven_gap_as_applied():
    # the late run 213 ps late, the early one 100 ps early
    late, early = inlock_pair(offset=156.5e-12)
    found = loop.correction(late, early, 313e-12)
    assert found["gap_start_ps"] == pytest.approx(313.0) and found["sign_ok"] == 1
    with pytest.raises(ValueError):
        loop.correction(late, early, 200e-12)


def test_correction_refuses_garbled_runs():
    late, early = inlock_pair()
    with pytest.raises(ValueError):
        loop.correction((late[0][:9], *late[1:]), early, 200e-12)
    with pytest.raises(ValueError):
        loop.correction((late[0], np.nan, late[2]), early, 200e-12)
    broken = late[0].copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        loop.correction((broken, *late[1:]), early, 200e-12)


def test_settle_gap_compares_the_cycles_before_the_step_with_the_end():
    # sixteen cycles up to the step's index, against the last 32
    error = np.r_[np.full(20, 80e-12), np.full(16, 30e-12), np.linspace(400e-12, 0, 40), np.full(32, -20e-12)]
    assert loop.settle_gap(error, 35) == pytest.approx(50e-12)
    assert loop.settle_gap(error, 19) == pytest.approx(100e-12)
    flipped = np.r_[np.full(36, -20e-12), np.full(40, 0.0), np.full(32, 30e-12)]
    assert loop.settle_gap(flipped, 35) == pytest.approx(-50e-12)


def test_settle_gap_refuses_a_short_or_garbled_run():
    with pytest.raises(ValueError):
        loop.settle_gap(np.zeros(40), 29)
    with pytest.raises(ValueError):
        loop.settle_gap(np.zeros(100), 10)
    broken = np.zeros(100)
    broken[50] = np.nan
    with pytest.raises(ValueError):
        loop.settle_gap(broken, 29)


# CORNERS OF THE TWO RUNS

def test_two_runs_name_corners_but_never_tt():
    assert loop.two_run_corners("ss,ff") == ["ss", "ff"]
    for text in ("tt", "ss,tt", "", "ss,ss", "ss;ff"):
        with pytest.raises(Exception):
            loop.two_run_corners(text)


@pytest.fixture
def loop_corner(monkeypatch, tmp_path):
    """A corner whose characterisation, logic and runs are replaced; the list records the runs made."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    made = []
    monkeypatch.setattr(loop, "corner_parameters", lambda folder: (CORNER | {"restart_latency_s": 8.8e-9}, 1.0))
    monkeypatch.setattr(loop, "compile_logic", lambda band, folder: Path("/run/loop_host.vvp"))
    monkeypatch.setattr(loop, "run_loop", lambda *args, **kwargs: made.append("whole") or ({}, ""))
    monkeypatch.setattr(loop, "simulate", lambda name, *args: made.append(name) or ({}, ""))
    monkeypatch.setattr(loop, "settling_deck", lambda *args: "")
    monkeypatch.setattr(loop, "step_run", lambda *args, **kwargs: ({"locked": 1}, [{}] * len(kwargs.get("steps", [0]))))
    monkeypatch.setattr(loop, "inlock_figures", lambda *args: made.append("inlock") or {"inlock_ok": 0})
    return made


def test_tt_runs_the_whole_loop_whatever_the_flag(loop_corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    loop.main(["--two-runs", "ss,ff"])
    printed = capsys.readouterr().out
    assert loop_corner == ["whole"]
    assert "run whole:" in printed and "locked = 1" in printed


def test_whole_loop_meets_its_first_feedback_edge(loop_corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    given = {}
    monkeypatch.setattr(loop, "run_loop", lambda *args, **kwargs: given.update(kwargs) or ({}, ""))
    loop.main([])
    edges = loop.reference_edges(release_shift=given["release_shift"])
    first = edges[loop.LOGIC_RELEASE] + loop.RELEASE_LAG + 8.8e-9
    assert first - edges[loop.LOGIC_RELEASE + 1] == pytest.approx(0.0, abs=1e-15)
    assert given["release_shift"] == pytest.approx(loop.RELEASE_LAG + 0.8e-9)
    assert f"release_shift_ps = {1e12 * given['release_shift']:.6g}" in capsys.readouterr().out


def test_named_corner_takes_both_runs_and_their_lock(loop_corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    loop.main(["--two-runs", "ss,ff"])
    printed = capsys.readouterr().out
    assert loop_corner == ["settling", "inlock"]
    assert "run settling:" in printed and "run inlock:" in printed
    assert "settling_locked = 1" in printed and "locked = 0" in printed.replace("settling_locked", "")


def test_settling_run_steps_at_its_own_edge(loop_corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    given = {}
    monkeypatch.setattr(loop, "simulate", lambda name, body, edges, *args: given.update(edges=edges) or ({}, ""))
    monkeypatch.setattr(loop, "step_run", lambda *args, **kwargs: given.update(kwargs) or ({"locked": 1}, [{}, {}]))
    loop.main(["--two-runs", "ss,ff"])
    assert given["steps"] == ((loop.SETTLING_STEP_CYCLE, 0.5e-9), (loop.SETTLING_BACK_CYCLE, -0.5e-9))
    assert given["edges"].size == loop.SETTLING_LAST_CYCLE + 1
    gaps = np.diff(given["edges"])
    assert np.flatnonzero(gaps < loop.PERIOD - 0.25e-9).tolist() == [loop.SETTLING_STEP_CYCLE - 1]
    assert np.flatnonzero(gaps > loop.PERIOD + 0.25e-9).tolist() == [loop.SETTLING_BACK_CYCLE - 1]


# STEP FIGURES

FINAL = -10e-12
# relative to the final error, one value a cycle from the step on
AFTER_EARLIER = [500e-12, 300e-12, 100e-12, -60e-12, -30e-12, -8e-12]
AFTER_LATER = [-500e-12, -250e-12, 0.0, 45e-12, 20e-12, 15e-12, 5e-12]


def stepped(after, settled=40):
    """(reference times, errors) from the cycle before a step at index 1, then a settled tail."""
    error = FINAL + np.r_[0.0, after, np.zeros(settled)]
    return 2e-9 + loop.PERIOD * np.arange(error.size), error


def test_peak_of_a_step_earlier_is_its_undershoot():
    time, error = stepped(AFTER_EARLIER)
    settle, peak = loop.step_response_figures(time, error, time[1], 0.5e-9)
    assert peak == pytest.approx(60.0)
    assert settle == pytest.approx(5 * loop.PERIOD * 1e6)


def test_peak_of_a_step_back_is_its_overshoot():
    time, error = stepped(AFTER_LATER)
    settle, peak = loop.step_response_figures(time, error, time[1], -0.5e-9)
    assert peak == pytest.approx(45.0)
    assert settle == pytest.approx(6 * loop.PERIOD * 1e6)


@pytest.mark.parametrize("after, step_s", [(AFTER_EARLIER, -0.5e-9), (AFTER_LATER, 0.5e-9)])
def test_peak_against_the_wrong_sign_reads_the_jump(after, step_s):
    time, error = stepped(after)
    assert loop.step_response_figures(time, error, time[1], step_s)[1] == pytest.approx(500.0)


@pytest.mark.parametrize("step_s", [0.0, math.nan])
def test_peak_sign_needs_a_step(step_s):
    with pytest.raises(ValueError):
        loop.peak_sign(step_s)


def test_unsettled_step_raises():
    time, error = stepped(AFTER_EARLIER, settled=40)
    error[-1] += 50e-12
    with pytest.raises(Exception):
        loop.step_response_figures(time, error, time[1], 0.5e-9)


def stepped_run(vdd=1.8, release=26):
    """Waveforms of a settling run released at edge RELEASE, stepped and stepped back at the settling run's edges."""
    steps = loop.settling_steps()
    ref = loop.reference_edges(last_cycle=loop.SETTLING_LAST_CYCLE, step_cycle=steps[0][0], back_cycle=steps[1][0])
    error = np.full(ref.size, FINAL)
    for (cycle, _), after in zip(steps, (AFTER_EARLIER, AFTER_LATER)):
        error[cycle:cycle + len(after)] += after
    error[release + 1:release + 4] += [150e-12, 60e-12, 20e-12]
    fb = ref[release + 1:] + error[release + 1:]

    def clock(edges):
        points = np.sort(np.r_[edges - 1e-12, edges + 1e-12, edges + loop.PERIOD / 2 - 1e-12,
                               edges + loop.PERIOD / 2 + 1e-12])
        return points, np.r_[0.0, vdd, vdd, 0.0][np.arange(points.size) % 4]

    time = np.unique(np.r_[0.0, clock(ref)[0], clock(fb)[0], ref[-1] + loop.PERIOD / 4])
    table = {"time": time}
    for name, edges in (("ref", ref), ("fb", fb)):
        points, levels = clock(edges)
        table[name] = np.interp(time, np.r_[0.0, points], np.r_[0.0, levels])
    fall = ref[release] + loop.RELEASE_LAG
    table["vctrl"] = np.full(time.size, 0.85)
    table["zero"] = np.full(time.size, 0.85)
    table["restart"] = np.where(time < fall, vdd, 0.0)
    return table, steps


LOG = "Total analysis time (seconds) = 408.5\n"


def test_step_run_reads_each_step_with_its_own_sign(tmp_path):
    table, steps = stepped_run()
    figures, each = loop.step_run(table, LOG, 1.8, PLAN, tmp_path, loop.SETTLING_LAST_CYCLE, power=False, steps=steps)
    assert figures["locked"] == 1 and figures["release_cycle"] == 26
    assert figures["final_offset_ps"] == pytest.approx(-10.0, abs=1e-3)
    assert [found["peak_ps"] for found in each] == pytest.approx([60.0, 45.0], abs=0.01)
    assert [found["settle_us"] for found in each] == pytest.approx([0.040, 0.048], abs=1e-4)
    assert [found["settle_gap_ps"] for found in each] == pytest.approx([0.0, 0.0], abs=1e-3)
    assert [found["start_error_ps"] for found in each] == pytest.approx([-10.0, -10.0], abs=1e-3)
    for found in each:
        assert found["model_peak_ps"] > 0 and found["peak_error_pct"] >= 0
    assert (tmp_path / "model_errors.csv").exists() and (tmp_path / "model_errors_2.csv").exists()


def test_step_run_prints_no_agreement_when_the_step_back_has_not_settled(tmp_path, capsys):
    table, steps = stepped_run()
    # the last edge left 30 ps off
    fb = table["fb"]
    late = table["time"] > table["time"][-1] - loop.PERIOD * 0.75
    table["fb"] = np.where(late, np.interp(table["time"] - 30e-12, table["time"], fb), fb)
    figures, each = loop.step_run(table, LOG, 1.8, PLAN, tmp_path, loop.SETTLING_LAST_CYCLE, power=False, steps=steps)
    assert all("peak_error_pct" not in found and "settle_error_pct" not in found for found in each)
    assert all("settle_gap_ps" in found for found in each)
    assert "step 2" in capsys.readouterr().err


def test_steps_print_under_the_same_names(capsys):
    loop.report_steps(loop.settling_steps(), [{"peak_error_pct": 12.5}, {"peak_error_pct": 31.0}])
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("peak_error_pct")] == ["peak_error_pct = 12.5",
                                                                            "peak_error_pct = 31"]
    assert "step at edge 160: reference 500 ps earlier" in lines
    assert "step at edge 265: reference 500 ps later" in lines


# IN-LOCK PLACEMENT

@pytest.mark.parametrize("first, offset, side", [(88.4e-12, 100e-12, True), (12.8e-12, -100e-12, False),
                                                 (-111.4e-12, -100e-12, True), (212.9e-12, 100e-12, True),
                                                 (49e-12, 100e-12, False), (-49e-12, -100e-12, False),
                                                 (-60e-12, 100e-12, False)])
def test_on_own_side_by_half_the_aim(first, offset, side):
    assert loop.on_own_side(first, offset) is side


def test_on_own_side_refuses_garbled_input():
    for first, offset in ((math.nan, 100e-12), (50e-12, 0.0)):
        with pytest.raises(ValueError):
            loop.on_own_side(first, offset)


def test_placed_shift_puts_the_first_edge_at_its_offset():
    reach = 9.2e-9
    for offset in (100e-12, -100e-12):
        shift = loop.placed_shift(reach, offset)
        edges = loop.inlock_edges(shift)
        first = edges[loop.LOGIC_RELEASE] + reach
        assert first - edges[loop.LOGIC_RELEASE + 1] == pytest.approx(offset, abs=1e-15)
    for reach in (math.nan, 3e-9, 17e-9):
        with pytest.raises(ValueError):
            loop.placed_shift(reach, 100e-12)


def fake_inlock(reach, made):
    """An in-lock run whose first feedback edge comes REACH after the releasing edge, errors closing by 10 %."""
    def run(found, vdd, folder, program, offset_s, shift_s):
        first = reach - loop.PERIOD - shift_s
        errors = first * 0.9 ** np.arange(loop.INLOCK_CYCLES)
        made.append((offset_s, first))
        held = -0.01 if first > 0 else 0.01
        return (errors, 0.9, 0.9 + held), np.ones(loop.INLOCK_CYCLES, int), 20e-3, 100.0, reach
    return run


@pytest.mark.parametrize("bias, runs", [(112.9e-12, 2), (-11.6e-12, 2), (-160e-12, 3)])
def test_inlock_runs_start_on_their_own_sides(monkeypatch, bias, runs):
    latency = 8.8e-9
    made = []
    monkeypatch.setattr(loop, "inlock_run", fake_inlock(loop.RELEASE_LAG + latency + bias, made))
    figures = loop.inlock_figures({"restart_latency_s": latency}, 1.8, None, None)
    assert [offset > 0 for offset, _ in made] == [True] * (runs - 1) + [False]
    assert figures["inlock_runs"] == runs and figures["inlock_cpu_s"] == pytest.approx(100.0 * runs)
    assert figures["inlock_first_early_ps"] == pytest.approx(-100.0, abs=1e-6)
    late = 100.0 + bias * 1e12 if runs == 2 else 100.0
    assert figures["inlock_first_late_ps"] == pytest.approx(late, abs=1e-6)
    assert figures["inlock_gap_start_ps"] == pytest.approx(late + 100.0, abs=1e-6)
    assert figures["inlock_sides_ok"] == 1 and figures["inlock_ok"] == 1


def test_inlock_fails_a_run_on_the_wrong_side(monkeypatch):
    made = []
    run = fake_inlock(loop.RELEASE_LAG + 8.8e-9, made)

    def drifting(found, vdd, folder, program, offset_s, shift_s):
        errors, counts, power, cpu, reach = run(found, vdd, folder, program, offset_s, shift_s)
        if offset_s < 0:
            errors = (errors[0] + 80e-12, *errors[1:])
        return errors, counts, power, cpu, reach

    monkeypatch.setattr(loop, "inlock_run", drifting)
    figures = loop.inlock_figures({"restart_latency_s": 8.8e-9}, 1.8, None, None)
    assert figures["inlock_first_early_ps"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["inlock_sides_ok"] == 0 and figures["inlock_ok"] == 0
