import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from laitra import model, ngspice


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


def test_bridges_follow_the_host_ports():
    expected = [name.replace("_n", "").replace("osc_en", "en") for name in host_outputs()]
    assert expected == loop.LOGIC_OUTPUTS
    lines = loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8)
    cosim = next(line for line in lines if line.startswith("alogic"))
    assert cosim == "alogic [ref_d fb_d late_d] [" + " ".join(f"{name}_d" for name in expected) + "] logic"
    assert 'sim_args=["/run/loop_host.vvp"]' in "\n".join(lines)


def test_bridges_invert_clear_and_restart_only():
    lines = loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8)
    inverted = next(line for line in lines if line.startswith("adriveb"))
    assert inverted == "adriveb [clear_d restart_d] [clear_src restart_src] drive_low"
    assert ".model drive_low dac_bridge out_low=1.8 out_high=0" in "\n".join(lines)
    resistors = [line.split() for line in lines if line.startswith("r")]
    assert sorted(name for _, _, name, _ in resistors) == sorted(set(loop.LOGIC_OUTPUTS) - {"lock"})
    assert all(value == str(loop.SOURCE_OHMS) for *_, value in resistors)


def test_bridges_take_no_default_delay():
    text = "\n".join(loop.logic_bridges(Path("/run/loop_host.vvp"), 1.8))
    assert "rise_delay=1e-11" in text and "t_rise=3e-11" in text and "delay=7.5e-10" in text
    assert "1e-09" not in text and "1n" not in text


@pytest.mark.parametrize("band", [15, 9])
def test_logic_starts_on_the_band_it_is_given(band, tmp_path):
    found, trim = loop.logic_start(band, tmp_path)
    assert found == band
    assert 0 <= trim <= 15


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


TIME = np.linspace(0, 100e-9, 1001)
RAMP = 0.8 + 1e6 * TIME  # 1 mV a nanosecond


@pytest.mark.parametrize("first_error, read_at", [(0.6e-9, 50e-9), (-0.6e-9, 49.4e-9)])
def test_start_state_reads_vctrl_before_the_first_pulse(first_error, read_at):
    t_ref = np.array([50e-9, 58e-9])
    error, vctrl = loop.start_state(t_ref, np.array([first_error, 0.1e-9]), TIME, RAMP)
    assert error == first_error
    assert vctrl == pytest.approx(0.8 + 1e6 * read_at, abs=1e-9)


def test_start_state_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.start_state([50e-9, 58e-9], [0.1e-9], TIME, RAMP)
    with pytest.raises(ValueError):
        loop.start_state([150e-9], [0.1e-9], TIME, RAMP)


def test_model_run_steps_on_the_same_edge():
    params = model.LoopParameters(kvco_hz_v=-110e6, icp_a=400e-6, r1_ohm=14e3, c1_f=16e-12, c2_f=1.9e-12, v0=0.85)
    first = 29
    response = loop.model_run(params, first, 0.6e-9, 0.85)
    assert response.time_s.size == loop.LAST_CYCLE - first + 1
    assert response.error_s[0] == pytest.approx(0.6e-9, abs=1e-15)
    gaps = np.diff(response.time_s)
    assert np.argmin(gaps) + first + 1 == loop.STEP_CYCLE
    assert response.step_time_s == pytest.approx(response.time_s[loop.STEP_CYCLE - first])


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


def test_loop_parameters_refuse_a_missing_band():
    with pytest.raises(KeyError):
        loop.loop_parameters(CORNER | {"lock_band": 14})
