"""Write the README's table of results from the last signoff run's report and values."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

# Benches whose figures come from the model or the logic rather than from a netlist's own run
KINDS = {"model": "model", "pn": "model estimate", "logic": "RTL", "flow": "flow"}
MIXED = {"agree_settle": "model and {netlist}", "agree_peak": "model and {netlist}"}
NETLISTS = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout"}


def source(name, bench, netlists):
    """What a row's figure comes from: the netlists that its runs simulated, as the run's values name them."""
    if bench in ("logic", "flow") or (not netlists and bench in KINDS):
        return KINDS[bench]
    if not netlists:
        return "unknown"
    netlist = " and ".join(NETLISTS.get(item, item) for item in sorted(netlists))
    if name in MIXED:
        return MIXED[name].format(netlist=netlist)
    if bench in KINDS:
        return f"{KINDS[bench]} on the {netlist}"
    return netlist


def limits(path):
    rows = tomllib.loads(path.read_text())["spec"]
    return {row["name"]: row for row in rows}


def pending_keys(path):
    keys = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def table(report, values, rows, pending, run_name):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    worst, netlists = {}, {}
    for row in values:
        name = row["row"]
        worst.setdefault(name, []).append((float(row["value"]), row["where"]))
        if row.get("netlist"):
            netlists.setdefault(name, set()).add(row["netlist"])
    lines = ["| Row | Limit | Figure | From | Run | Status |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bound = " ".join(part for part in (f"min {row['min']:g}" if "min" in row else "",
                                           f"max {row['max']:g}" if "max" in row else "") if part)
        unit = row.get("unit", "")
        found = worst.get(name, [])
        if found:
            sign = 1 if "min" in row else -1
            value, where = min(found, key=lambda pair: sign * pair[0])
            figure = f"{value:.4g} {unit}".strip()
            run = f"{run_name}, bench {row['figure'].split('.')[0]} at {where}"
        else:
            figure, run = "not measured", "none"
        origin = source(name, row["figure"].split(".")[0], netlists.get(name))
        if row.get("stretch"):
            status = "stretch, " + ("not measured" if not found else "met" if _within(row, value) else "not met")
        else:
            status = {"pass": "met"}.get(items.get(name, {}).get("status"), "pending")
        lines.append(f"| {name} | {bound} {unit} | {figure} | {origin} | {run} | {status} |")
    return "\n".join(lines)


def _within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=ROOT / "build/signoff/laitra/report.json", type=Path)
    parser.add_argument("--values", default=ROOT / "build/signoff/laitra/spec/values.csv", type=Path)
    parser.add_argument("--run", default="signoff run", help="how the run is named in the table")
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    args = parser.parse_args(argv)
    for path in (args.report, args.values, args.readme):
        if not path.is_file():
            sys.exit(f"{path} is missing: run 'make signoff' first")
    report = json.loads(args.report.read_text())
    with open(args.values, newline="") as stream:
        values = list(csv.DictReader(stream))
    rows = limits(ROOT / "signoff/laitra.limits.toml")
    text = table(report, values, rows, pending_keys(ROOT / "signoff/pending"), args.run)
    readme = args.readme.read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit(f"{args.readme} has no results markers")
    block = f"{BEGIN}\n{text}\n\nVerdict of that run: SIGNOFF {report['verdict']}.\n{END}"
    args.readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, readme, flags=re.S))


if __name__ == "__main__":
    main()
