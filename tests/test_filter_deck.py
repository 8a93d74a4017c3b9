import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/decks/lpf_ac.sp"
STUB = ROOT / "tests/cases/lpf_stub.sp"
LIBRARY = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"


def run_deck(tmp_path, r1="10k", c1="20p", c2="1p", include=True):
    """The deck on an ideal filter, as {figure: value}."""
    stub = STUB.read_text().replace("R1", r1, 1).replace("C1", c1, 1).replace("C2", c2, 1)
    (tmp_path / "stub.sp").write_text(stub)
    deck = DECK.read_text()
    assert LIBRARY in deck and ".include circuits/lpf.sp" in deck
    deck = deck.replace(LIBRARY, "").replace(".include circuits/lpf.sp", ".include stub.sp" if include else "")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)$", done.stdout)}


def test_ratio_of_an_ideal_filter(tmp_path):
    found = run_deck(tmp_path)
    assert found["c_total_pf"] == pytest.approx(21, rel=1e-3)
    assert found["c2_pf"] == pytest.approx(1, rel=1e-3)
    assert found["c1_c2_ratio"] == pytest.approx(20, rel=1e-3)


def test_exchanged_capacitors_give_the_inverse(tmp_path):
    found = run_deck(tmp_path, c1="1p", c2="20p")
    assert found["c1_c2_ratio"] == pytest.approx(0.05, rel=1e-2)


def test_a_larger_resistor_leaves_the_ratio(tmp_path):
    assert run_deck(tmp_path, r1="40k")["c1_c2_ratio"] == pytest.approx(20, rel=1e-3)


def test_missing_filter_gives_no_figure(tmp_path):
    assert "c1_c2_ratio" not in run_deck(tmp_path, include=False)
