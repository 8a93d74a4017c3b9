import math
from pathlib import Path

import pytest

import stub_decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/decks/tdac.sp"
CASES = ROOT / "tests/cases"
CODE_STEP = 0.01
IDEAL_LSB = 0.7 * 1.8 / 127
CAPACITANCE = 1e-12


def run_deck(tmp_path, extra=0.005, rise=20e3, fall=40e3, dac="stub.sp"):
    """The deck on stand-in kit devices and a DAC stub, as {figure: value}."""
    stub = (CASES / "tdac_stub.sp").read_text()
    stub = stub.replace("EXTRA", repr(extra)).replace("RISE", repr(rise)).replace("FALL", repr(fall))
    return stub_decks.run(tmp_path, DECK, stub, dac, ("v", "mv", "lsb", "ns", "ua"))


def settle_ns(extra, ohms):
    half = (127 * CODE_STEP + extra) / 127 / 2
    return 1e9 * ohms * CAPACITANCE * math.log((CODE_STEP + extra) / half)


# TRANSFER

def test_ends_and_supply_current(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["v0_v"] == pytest.approx(0.28, abs=1e-4)
    assert figures["v127_v"] == pytest.approx(1.555, abs=1e-4)
    assert figures["v0_err_mv"] == pytest.approx(10, abs=0.1)
    assert figures["v127_err_mv"] == pytest.approx(25, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(45, abs=0.1)


@pytest.mark.parametrize("extra, smallest, largest", [(0.005, 10, 15), (-0.005, 5, 10)])
def test_steps_find_the_odd_step_either_way(tmp_path, extra, smallest, largest):
    figures = run_deck(tmp_path, extra=extra)
    lsb = (127 * CODE_STEP + extra) / 127
    assert figures["step_min_lsb"] == pytest.approx(1e-3 * smallest / IDEAL_LSB, abs=1e-3)
    assert figures["step_max_lsb"] == pytest.approx(1e-3 * largest / IDEAL_LSB, abs=1e-3)
    assert figures["dnl_min_lsb"] == pytest.approx(1e-3 * smallest / lsb - 1, abs=1e-3)
    assert figures["dnl_max_lsb"] == pytest.approx(1e-3 * largest / lsb - 1, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(63 * abs(CODE_STEP - lsb) / lsb, abs=1e-3)


# SETTLING

def test_settling_is_read_at_half_an_lsb(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["settle_up_ns"] == pytest.approx(settle_ns(0.005, 20e3), abs=0.5)
    assert figures["settle_down_ns"] == pytest.approx(settle_ns(0.005, 40e3), abs=0.5)


@pytest.mark.parametrize("rise, fall", [(20e3, 40e3), (40e3, 20e3)])
def test_settling_takes_the_slower_direction(tmp_path, rise, fall):
    assert run_deck(tmp_path, rise=rise, fall=fall)["settle_ns"] == pytest.approx(settle_ns(0.005, 40e3), abs=0.5)


# FAILED RUNS

def test_dac_that_does_not_settle_gives_no_figure(tmp_path):
    assert run_deck(tmp_path, fall=1e6) == {}


def test_missing_dac_gives_no_figure(tmp_path):
    assert run_deck(tmp_path, dac="absent.sp") == {}
