"""Batch ngspice runs for the command benches, on the corner that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find a valid modelname|no such vector|"
                   r"too (few|many) parameters for subcircuit|unknown subckt")


CPU_SECONDS = {}  # run name -> CPU seconds of its ngspice process, for this process's runs


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's name, supply and temperature, as signoff sets them."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None


def header():
    return _given("SIGNOFF_HEADER")


def netlist():
    return _given("SIGNOFF_NETLIST")


def _given(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"{name} does not name a file: run the bench through signoff")
    return Path(value)


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(name, body, control, folder=None, includes=()):
    """Write NAME.sp from the header, the cells, extra includes and BODY, run it, and return its log text.

    CONTROL holds the lines of the .control block. A log line that voids the run raises SimulationError.
    """
    folder = Path(folder or workdir())
    lines = [f"* {name}", f'.include "{header()}"', f'.include "{netlist()}"']
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += [body.strip(), ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = os.times()
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + (after.children_user - before.children_user
                                                      + after.children_system - before.children_system)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (bad := FATAL.search(text)):
        where = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {deck} failed ({where}); see {log}")
    return text


def cpu_seconds(log_text):
    """The analysis time that ngspice reports."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log_text)
    if not found:
        raise SimulationError("the log has no total analysis time")
    return sum(map(float, found))


def read_wrdata(path, columns):
    """A wrdata file as {name: array}. ngspice writes a time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)}")
    table = {"time": data[:, 0]}
    table |= {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
    return table


def measures(log_text):
    """{name: value} of every 'name = number' line of a log.

    A number run into other text, as when ngspice's notes on stderr cut into a printed line, is left out.
    """
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?=\s|$)", log_text):
        found[name.lower()] = float(value)
    return found
