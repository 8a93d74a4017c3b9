"""Decks on stand-in kit devices and block stubs, for the tests of their readings."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LIBRARY = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
CELLS = ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"


def run(tmp_path, deck, stub, dac, units):
    """DECK with STUB written as stub.sp and DAC in place of the cell, as {figure: value} for figures in UNITS."""
    (tmp_path / "stub.sp").write_text(stub)
    text = deck.read_text()
    assert LIBRARY in text and CELLS in text and ".include circuits/tdac.sp" in text
    text = text.replace(LIBRARY, f".include {CASES / 'tdac_start_kit.sp'}").replace(CELLS, "")
    text = text.replace(".include circuits/tdac.sp", f".include {dac}")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(rf"(?m)^(\w+_(?:{'|'.join(units)})) = ([-+\d.eE]+)$", done.stdout)
    return {name: float(value) for name, value in found}


def run_with_stub(tmp_path, text, stub, figures):
    """Deck TEXT with STUB included before its first .param, as {figure: value} for the FIGURES it printed."""
    (tmp_path / "stub.sp").write_text(stub)
    (tmp_path / "deck.sp").write_text(text.replace(".param vdd", ".include stub.sp\n.param vdd", 1))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(rf"(?m)^({'|'.join(figures)}) = ([-+\d.eE]+)$", done.stdout)
    return {name: float(value) for name, value in found}
