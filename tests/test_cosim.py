import math
import shutil
from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from laitra.cosim import Reference, picoseconds

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "cosim"


# REFERENCE

def test_reference_edges_with_a_step_and_a_stop():
    reference = Reference(step_s=0.5e-9, step_at_s=40e-9, stops=((24e-9, 16e-9),))
    assert [picoseconds(reference.slot(index)) for index in range(7)] == [8000, 16000, 24000, 32000, 39500, 47500, 55500]
    assert [picoseconds(edge) for edge in reference.edges(0, 6)] == [8000, 16000, 39500, 47500, 55500]


def test_reference_lagging_step():
    reference = Reference(step_s=-0.5e-9, step_at_s=16e-9)
    assert [picoseconds(edge) for edge in reference.edges(0, 2)] == [8000, 16500, 24500]


@pytest.mark.parametrize("change", [{"step_s": 5e-9}, {"period_s": 0.0}, {"start_s": math.nan},
                                    {"stops": ((0.0, -1e-9),)}])
def test_bad_reference_raises(change):
    with pytest.raises(ValueError):
        Reference(**change)


# LOOP AROUND THE LOGIC

def test_cold_lock_and_tracking_around_the_logic(monkeypatch):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert (ROOT / "rtl" / "laitra_logic.sv").exists(), "rtl/laitra_logic.sv is missing: the loop has no logic to drive"
    monkeypatch.syspath_prepend(str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="laitra_logic", build_dir=BUILD, timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="test_cosim_smoke", hdl_toplevel="laitra_logic", build_dir=BUILD,
                          test_dir=ROOT / "tests" / "cosim", results_xml=str(BUILD / "results.xml"), seed=1)
    tests, failed = get_results(results)
    assert tests == 2
    assert failed == 0
