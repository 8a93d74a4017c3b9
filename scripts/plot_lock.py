#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path, names):
    """The named columns of a CSV file as float arrays, refusing a missing column or an unparsed value."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = set(names) - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError) as bad:
        raise ValueError(f"{path}: unparsed value ({bad})") from None
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: column {name} holds a value that is not finite")
    if np.any(np.diff(columns["time_s"]) <= 0):
        raise ValueError(f"{path}: time_s must rise strictly")
    return columns


def plot(errors, vctrl, output, title):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(1e6 * errors["time_s"], 1e12 * errors["error_s"], ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    top.grid(True, linewidth=0.3)

    bottom.plot(1e6 * vctrl["time_s"], vctrl["vctrl_v"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot phase error and vctrl of one loop run.")
    parser.add_argument("errors", type=Path, help="CSV with columns cycle,time_s,error_s")
    parser.add_argument("vctrl", type=Path, help="CSV with columns time_s,vctrl_v")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--title", required=True, help="the run that made the data")
    arguments = parser.parse_args()

    try:
        errors = read_columns(arguments.errors, ("cycle", "time_s", "error_s"))
        vctrl = read_columns(arguments.vctrl, ("time_s", "vctrl_v"))
    except (OSError, ValueError) as bad:
        sys.exit(f"plot_lock: {bad}")
    if not arguments.title.strip():
        sys.exit("plot_lock: the title must name the run")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    plot(errors, vctrl, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
