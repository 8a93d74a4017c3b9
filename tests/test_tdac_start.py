import math
from pathlib import Path

import pytest

import stub_decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/decks/tdac_start.sp"
CASES = ROOT / "tests/cases"
BOLTZMANN = 1.380649e-23


def by_code(zero, middle, top):
    return f"(v(code0) > 0.9 ? {top} : (v(code6) > 0.9 ? {middle} : {zero}))"


def run_deck(tmp_path, ramps=("150n", "50n", "100n"), gains=(2, 1, 3), dac="stub.sp"):
    """The deck on stand-in kit devices and a DAC stub, as {figure: value}."""
    stub = (CASES / "tdac_start_stub.sp").read_text()
    stub = stub.replace("RAMP", by_code(*ramps)).replace("GAIN", by_code(*gains))
    return stub_decks.run(tmp_path, DECK, stub, dac, ("ns", "mv", "nv"))


def thermal_nv(ohms, kelvin=300.15):
    return 1e9 * math.sqrt(4 * BOLTZMANN * kelvin * ohms)


# RECOVERY

def test_recovery_is_read_at_one_lsb_of_a_ten_lsb_dip(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["recover0_ns"] == pytest.approx(135, abs=0.5)
    assert figures["recover64_ns"] == pytest.approx(45, abs=0.5)
    assert figures["recover127_ns"] == pytest.approx(90, abs=0.5)
    assert figures["dip_mv"] == pytest.approx(1e3 * 7 * 1.8 / 127, abs=0.5)


@pytest.mark.parametrize("ramps, worst", [(("150n", "50n", "100n"), 135), (("100n", "50n", "150n"), 135),
                                          (("50n", "150n", "100n"), 135)])
def test_recovery_takes_the_slowest_code(tmp_path, ramps, worst):
    assert run_deck(tmp_path, ramps=ramps)["recover_ns"] == pytest.approx(worst, abs=0.5)


def test_dac_that_does_not_return_gives_no_figure(tmp_path):
    assert run_deck(tmp_path, ramps=("150n", "50n", "2u")) == {}


def test_missing_dac_gives_no_figure(tmp_path):
    assert run_deck(tmp_path, dac="absent.sp") == {}


# NOISE

def test_noise_is_the_density_at_vtrack(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["noise64_nv"] == pytest.approx(thermal_nv(1e3), rel=1e-3)
    assert figures["noise0_nv"] == pytest.approx(2 * thermal_nv(1e3), rel=1e-3)


@pytest.mark.parametrize("gains", [(2, 1, 3), (3, 1, 2), (1, 3, 2)])
def test_noise_takes_the_worst_code(tmp_path, gains):
    assert run_deck(tmp_path, gains=gains)["noise_nv"] == pytest.approx(3 * thermal_nv(1e3), rel=1e-3)
