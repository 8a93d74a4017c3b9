"""Each block's short bench at the specification's crossings, through signoff sim, outside CI."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/laitra.toml"
OUT = Path("build/crossings")
COMMAND_BENCHES = ["osc"]    # every deck bench is taken as well


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple


# The kit pairs its passive corners with typical transistors only. signoff swaps a corner's res and cap into the
# process section that it loads, so the two passive crossings are corners of their own in a generated config.
PASSIVE_CORNERS = {
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def passive(name, corner):
    """A passive crossing, its temperature and supply also given with --at, since a row's own at would run its
    every combination at the corner."""
    entry = PASSIVE_CORNERS[corner]
    return Crossing(name, corner, (("temp", entry["temp"]), ("vdd", entry["vdd"])))


CROSSINGS = [
    Crossing("slow_cold", "ss", (("temp", -40), ("vdd", 1.71))),
    Crossing("fast_hot_low", "ff", (("temp", 125), ("vdd", 1.71))),
    passive("ss_passives_low", "ss_rc_low"),
    passive("ff_passives_high", "ff_rc_high"),
]


def passive_config():
    """Text of a config that adds the passive crossings' corners to CONFIG."""
    lines = [f'include = "{CONFIG}"', 'name = "crossings"']
    for name, entry in PASSIVE_CORNERS.items():
        lines += ["", "[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    crossing: str
    bench: str
    command: str
    figures: str = ""
    rows: tuple = ()
    fault: str = ""
    cpu_s: float = 0.0

    @property
    def verdict(self):
        if self.fault:
            return "failed to run"
        # A stated row without a limit (supply pushing) prints "measured" and is neither met nor missed.
        judged = [status for _, status, _ in self.rows if status != "measured"]
        if not judged:
            return "no row"
        return "met" if all(status == "met" for status in judged) else "missed"


# OUTPUT OF SIGNOFF SIM

ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")


def parse(bench, text):
    """(figure line, rows as (name, status, detail)) from the output of one signoff sim run of BENCH."""
    label = re.compile(rf"^{re.escape(bench)} \S+[^:]*: (.*)$")
    figures = [match[1] for line in text.splitlines() if (match := label.match(line))]
    if len(figures) != 1:
        raise ValueError(f"the output holds {len(figures)} figure lines of bench {bench}, not one")
    if "runs failed" in figures[0] or "=" not in figures[0] or figures[0].startswith(("the ", "bench ")):
        raise ValueError(f"bench {bench} gave no figures: {figures[0]}")
    rows = tuple((match[1], match[2], match[3]) for line in text.splitlines() if (match := ROW.match(line)))
    if any(status == "not measured" for _, status, _ in rows):
        raise ValueError("a row was not measured: " + "; ".join(name for name, status, _ in rows if status == "not measured"))
    return figures[0], rows


# RUNS

def benches(config=CONFIG):
    """The short benches: every deck bench of CONFIG, and COMMAND_BENCHES."""
    with open(ROOT / config, "rb") as stream:
        entries = tomllib.load(stream).get("bench", [])
    names = [entry["name"] for entry in entries if "deck" in entry]
    missing = [name for name in COMMAND_BENCHES if name not in {entry["name"] for entry in entries}]
    if missing or not names:
        raise ValueError(f"{config} lacks the benches {missing or 'with a deck'}")
    return COMMAND_BENCHES + names


def command(config, crossing, bench, out):
    words = ["signoff", "sim", config, bench, "--corner", crossing.corner]
    for name, value in crossing.at:
        words += ["--at", f"{name}={value}"]
    return words + (["-j", "1", "--out", str(out)] if out else [])


def run(config, crossing, bench):
    """Run BENCH at CROSSING, leaving its output and a note of the command and its CPU time under OUT."""
    out = OUT / crossing.name / bench
    log = ROOT / OUT / f"{crossing.name}.{bench}.txt"
    with open(log, "w") as stream:
        child = subprocess.Popen(command(config, crossing, bench, out), cwd=ROOT, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives the CPU time of this run alone, its ngspice included, while another run goes on
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    note = {"command": " ".join(command(config, crossing, bench, None)), "cpu_s": usage.ru_utime + usage.ru_stime,
            "exit": child.returncode}
    log.with_suffix(".json").write_text(json.dumps(note))


def collect():
    """A Result for every run that OUT holds, in the order of CROSSINGS."""
    results = []
    for crossing in CROSSINGS:
        for note_path in sorted((ROOT / OUT).glob(f"{crossing.name}.*.json")):
            bench = note_path.name[len(crossing.name) + 1:-len(".json")]
            note = json.loads(note_path.read_text())
            result = Result(crossing.name, bench, note["command"], cpu_s=note["cpu_s"])
            log = note_path.with_suffix(".txt")
            try:
                result.figures, result.rows = parse(bench, log.read_text(errors="replace"))
            except (OSError, ValueError) as failure:
                result.fault = f"{failure} (exit status {note['exit']}); see {log.relative_to(ROOT)}"
            results.append(result)
    return results


def write(results, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "verdict", "rows", "figures", "fault", "cpu_s", "command"])
        for result in results:
            rows = "; ".join(f"{name} {status}: {detail}" for name, status, detail in result.rows)
            table.writerow([result.crossing, result.bench, result.verdict, rows, result.figures, result.fault,
                            f"{result.cpu_s:.0f}", result.command])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="only these crossings")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--parallel", type=int, default=2, choices=[1, 2], help="signoff sim runs at a time")
    args = parser.parse_args(argv)

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    passives = OUT / "crossings.toml"
    (ROOT / passives).write_text(passive_config())
    chosen = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    names = args.bench or benches()
    jobs = [(str(passives) if crossing.corner in PASSIVE_CORNERS else CONFIG, crossing, bench)
            for crossing in chosen for bench in names]
    with ThreadPoolExecutor(args.parallel) as pool:
        list(pool.map(lambda job: run(*job), jobs))
    results = collect()

    write(results, ROOT / OUT / "results.csv")
    for result in results:
        print(f"{result.crossing:17} {result.bench:9} {result.verdict:13} {result.cpu_s:5.0f} s  {result.fault or result.figures}")
        for name, status, detail in result.rows:
            if status != "met":
                print(f"{'':28}row {name} {status}: {detail}")
    print(f"results in {OUT / 'results.csv'}")
    return int(any(result.verdict in ("failed to run", "missed") for result in results))


if __name__ == "__main__":
    sys.exit(main())
