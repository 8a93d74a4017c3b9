import os
import shutil
import subprocess
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "rtl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# SYNTHESIS

def test_synth_passes_with_no_latch():
    tool("yosys")
    done = subprocess.run(["make", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    stat = (ROOT / "build" / "synth" / "stat.txt").read_text()
    assert "DLATCH" not in stat
    assert "laitra_logic cells:" in done.stdout


def synth_copy(tmp_path, *edits, script_tail=""):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    script = tmp_path / "synth.ys"
    script.write_text((ROOT / "scripts" / "synth.ys").read_text() + script_tail)
    (tmp_path / "build" / "synth").mkdir(parents=True)
    registers = tmp_path / "rtl" / "registers.sv"
    text = registers.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    registers.write_text(text)
    done = subprocess.run([tool("yosys"), "-q", "-l", "yosys.log", str(script)],
                          cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    return done.returncode, (tmp_path / "yosys.log").read_text()


READ_MUX = ("always_comb\n        case (addr)", "always @*\n        case (addr)")


def test_synth_fails_on_a_latch(tmp_path):
    returncode, log = synth_copy(tmp_path / "full", READ_MUX)
    assert returncode == 0, log
    returncode, log = synth_copy(tmp_path / "latch", READ_MUX, ("default: rdata = 8'h00;", ""))
    assert returncode != 0
    assert "selection is not empty" in log and "DLATCH" in log


def test_synth_fails_on_a_warning(tmp_path):
    returncode, log = synth_copy(tmp_path, ("BAND_RESET    = 5'd16;", "BAND_RESET    = 6'd40;"))
    assert returncode != 0
    assert "constant-conversion" in log


def test_synth_fails_on_a_yosys_warning(tmp_path):
    returncode, log = synth_copy(tmp_path, script_tail="select no_such_object\n")
    assert returncode != 0
    assert 'Selection "no_such_object" did not match' in log


# ICARUS AND VERILATOR

def test_rtl_compiles_and_lints_clean():
    tool("iverilog")
    tool("verilator")
    done = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "sorry" not in done.stderr and "warning" not in done.stderr.lower()
    assert (BUILD / "laitra_logic.vvp").stat().st_size > 0


# COCOTB SMOKE TEST

def test_cocotb_smoke(monkeypatch):
    tool("iverilog")
    monkeypatch.syspath_prepend(str(ROOT / "tests" / "rtl"))
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="laitra_logic", build_dir=BUILD / "smoke",
                 timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="smoke_logic", hdl_toplevel="laitra_logic",
                          build_dir=BUILD / "smoke", test_dir=BUILD / "smoke", seed=1)
    tests, failed = get_results(results)
    assert tests == 5
    assert failed == 0
