from pathlib import Path

import pytest

import stub_decks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/decks/div_bias.sp"
STUB = ROOT / "tests/cases/div_bias_stub.sp"
INCLUDES = [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            ".include ../../circuits/bias.sp", ".include ../../circuits/div2_cml.sp",
            ".include ../../circuits/div16_tspc.sp"]
FIGURES = ("ratio_min", "ratio_max")


def run_deck(tmp_path, low, mid, high, stub=True):
    """The deck on a stand-in divider that divides by LOW, MID and HIGH at 3.4, 4.0 and 4.8 GHz."""
    text = DECK.read_text()
    for line in INCLUDES:
        assert line in text
        text = text.replace(line, "")
    cells = STUB.read_text()
    for name, value in {"RATIO_LOW": low, "RATIO_MID": mid, "RATIO_HIGH": high}.items():
        cells = cells.replace(name, str(value))
    return stub_decks.run_with_stub(tmp_path, text, cells if stub else "", FIGURES)


def test_divide_by_32_everywhere(tmp_path):
    assert run_deck(tmp_path, 32, 32, 32) == {"ratio_min": 32, "ratio_max": 32}


@pytest.mark.parametrize("low, high", [(31, 33), (33, 31)])
def test_lowest_and_highest_in_either_order(tmp_path, low, high):
    assert run_deck(tmp_path, low, 32, high) == {"ratio_min": 31, "ratio_max": 33}


def test_a_ratio_missed_at_the_lock_frequency(tmp_path):
    assert run_deck(tmp_path, 32, 16, 32) == {"ratio_min": 16, "ratio_max": 32}


def test_no_feedback_edge_reads_zero(tmp_path):
    assert run_deck(tmp_path, 32, 1000, 32) == {"ratio_min": 0, "ratio_max": 32}


def test_missing_cells_give_no_figure(tmp_path):
    assert not run_deck(tmp_path, 32, 32, 32, stub=False)
