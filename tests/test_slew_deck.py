import re
from pathlib import Path

import pytest

import stub_decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/decks/cp_slew.sp"
STUB = ROOT / "tests/cases/slew_stub.sp"
INCLUDES = [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            ".include circuits/bias.sp", ".include circuits/pfd.sp", ".include circuits/cp.sp",
            ".include circuits/lpf.sp"]
FIGURES = ("fourth_up_pct", "fourth_dn_pct", "sign_gain_pct")


def run_deck(tmp_path, up, dn, zero=5.0, stub=True):
    """The deck on a stand-in pump with the pulses' charges UP and DN (fC), as {figure: value}."""
    text = DECK.read_text()
    for line in INCLUDES:
        assert line in text
        text = text.replace(line, "")
    charges = {"ZERO": zero, **{f"UP{k + 1}": q for k, q in enumerate(up)},
               **{f"DN{k + 1}": q for k, q in enumerate(dn)}}
    cells = STUB.read_text()
    for name, value in charges.items():
        cells = re.sub(rf"\b{name}\b", f"{value:g}", cells)
    return stub_decks.run_with_stub(tmp_path, text, cells if stub else "", FIGURES)


def test_growth_and_sign_from_known_charges(tmp_path):
    found = run_deck(tmp_path, up=(100, 104, 106, 110), dn=(130, 128, 125, 117))
    assert found["fourth_up_pct"] == pytest.approx(10, abs=0.2)
    assert found["fourth_dn_pct"] == pytest.approx(-10, abs=0.2)
    assert found["sign_gain_pct"] == pytest.approx(30, abs=0.3)


def test_stronger_up_gives_a_negative_sign_gain(tmp_path):
    found = run_deck(tmp_path, up=(130, 128, 125, 117), dn=(100, 104, 106, 110))
    assert found["fourth_up_pct"] == pytest.approx(-10, abs=0.2)
    assert found["fourth_dn_pct"] == pytest.approx(10, abs=0.2)
    assert found["sign_gain_pct"] == pytest.approx(-100 * 30 / 130, abs=0.3)


def test_zero_error_charge_is_taken_off(tmp_path):
    found = run_deck(tmp_path, up=(100, 100, 100, 100), dn=(100, 100, 100, 100), zero=40.0)
    assert all(abs(found[name]) < 0.2 for name in FIGURES)


def test_pulses_of_the_wrong_sign_fail_every_row(tmp_path):
    found = run_deck(tmp_path, up=(-100, -100, -100, -100), dn=(-100, -100, -100, -100))
    assert all(found[name] >= 1e6 for name in FIGURES)


def test_missing_pump_gives_no_figure(tmp_path):
    assert not run_deck(tmp_path, up=(100,) * 4, dn=(100,) * 4, stub=False)
