import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "laitra_logic"
CORNERS = ("slow", "fast")
CORES = 2
LOG_TAIL = 25

# The kit's latches, with and without reset. Its delay cells start with dly.
LATCH_CELL = re.compile(r"\bsky130_fd_sc_hd__(dlx|dlr)\w*")

SECTION_RULE = re.compile(r"^={20,}\n(?P<title>[^\n]*)\n-{20,}\n", re.MULTILINE)
SLACK_LINE = re.compile(r"^\s*(?P<slack>-?\d+(?:\.\d+)?)\s+slack \((?P<state>MET|VIOLATED)\)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^Corner: (?P<corner>\S+)\s*$", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# FINAL REPORT

def split_sections(text):
    """Bodies of the final report's sections, keyed by their titles without the stage word."""
    matches = list(SECTION_RULE.finditer(text))
    if not matches:
        raise FlowError("final report has no sections")
    bodies = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        title = match["title"].strip()
        title = title.split(" ", 1)[1] if " " in title else title
        bodies[title] = text[match.end():end]
    return bodies


def section(bodies, title):
    if title not in bodies:
        raise FlowError(f"final report has no section '{title}'")
    return bodies[title]


def path_slacks(body, title):
    """(corner, slack) of each path that a report_checks section prints."""
    blocks = re.split(r"^Startpoint: ", body, flags=re.MULTILINE)[1:]
    if not blocks:
        raise FlowError(f"section '{title}' holds no path")
    paths = []
    for block in blocks:
        corners = CORNER_LINE.findall(block)
        slacks = list(SLACK_LINE.finditer(block))
        if len(corners) != 1 or len(slacks) != 1:
            raise FlowError(f"section '{title}': a path without exactly one corner and one slack")
        corner, slack = corners[0], float(slacks[0]["slack"])
        if corner not in CORNERS:
            raise FlowError(f"section '{title}': path at unknown corner {corner}")
        if (slacks[0]["state"] == "VIOLATED") != (slack < 0) and slack != 0:
            raise FlowError(f"section '{title}': slack {slack} marked {slacks[0]['state']}")
        paths.append((corner, slack))
    return paths


def worst_slacks(bodies):
    """Worst setup and hold slack in ns over every path group and corner of the final report."""
    setup = min(slack for _, slack in path_slacks(section(bodies, "report_checks -path_delay max"),
                                                   "report_checks -path_delay max"))
    hold = min(slack for _, slack in path_slacks(section(bodies, "report_checks -path_delay min"),
                                                  "report_checks -path_delay min"))

    # The report's own worst setup slack must agree with the paths to its two decimals.
    match = re.search(rf"^worst slack max ({NUMBER})\s*$", section(bodies, "report_worst_slack"), re.MULTILINE)
    if not match:
        raise FlowError("section 'report_worst_slack' has no 'worst slack max' line")
    if abs(float(match[1]) - setup) > 0.011:
        raise FlowError(f"worst slack max {match[1]} disagrees with the worst path's {setup}")
    return setup, hold


def corner_power_mw(bodies):
    """Total power in mW at each corner of the final report."""
    body = section(bodies, "report_power")
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    power = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", table, re.MULTILINE)
        if not match:
            raise FlowError(f"power at corner {corner} has no Total line")
        if corner in power:
            raise FlowError(f"power at corner {corner} given twice")
        power[corner] = float(match[4]) * 1e3
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowError(f"no power at corner {', '.join(missing)}")
    return power


# ROUTING

def route_violations(drc_path, metrics_path):
    """DRC markers left by the detailed router plus nets that still break the antenna rule."""
    if not drc_path.is_file():
        raise FlowError(f"no routing DRC report {drc_path}")
    markers = len(re.findall(r"^violation type:", drc_path.read_text(), re.MULTILINE))
    if not metrics_path.is_file():
        raise FlowError(f"no routing metrics {metrics_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
        drc_errors = metrics["detailedroute__route__drc_errors"]
        antenna_nets = metrics["detailedroute__antenna__violating__nets"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable routing metrics {metrics_path}: {error!r}") from None
    for name, value in (("drc_errors", drc_errors), ("antenna nets", antenna_nets)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"routing metrics: {name} is {value!r}")
    if drc_errors != markers:
        raise FlowError(f"routing DRC report lists {markers} markers against {drc_errors} in the metrics")
    return markers + antenna_nets


def latch_cells(netlist_path):
    if not netlist_path.is_file():
        raise FlowError(f"no synthesised netlist {netlist_path}")
    return sorted(set(match[0] for match in LATCH_CELL.finditer(netlist_path.read_text())))


def read_figures(folder):
    """Printed figures from a finished flow in folder."""
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"

    latches = latch_cells(results / "1_2_yosys.v")
    if latches:
        raise FlowError(f"synthesis left latches: {', '.join(latches)}")

    final = reports / "6_finish.rpt"
    if not final.is_file():
        raise FlowError(f"no final report {final}")
    bodies = split_sections(final.read_text())
    setup, hold = worst_slacks(bodies)
    power = corner_power_mw(bodies)
    return {
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "logic_power_mw": round(max(power.values()), 4),
    }


# FLOW

# A make above this one (make -j2 test) hands its job flags down, and the stock flow's floorplan rules then race
# ahead of synthesis and stop, so the flow runs serially and its tools take NUM_CORES threads instead.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(base):
    # Yosys's abc hangs where TMPDIR is long and TERM unset.
    environment = {key: value for key, value in base.items() if key not in MAKE_VARIABLES}
    return environment | {"TMPDIR": "/tmp", "NUM_CORES": str(CORES)}


def run_flow(folder):
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    environment = flow_environment(os.environ)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        code = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        raise FlowError(f"flow failed (make exit {code}), see {log_path}:\n" + "\n".join(tail))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    wall = time.monotonic()
    try:
        run_flow(folder)
        figures = read_figures(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{time.monotonic() - wall:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} CPU-s in the flow",
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
