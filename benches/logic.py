import argparse
import copy
import json
import os
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODULE = "logic_cases"
TOP = "laitra_logic"
WORKERS = 4
SEED = 1

# The simulator's Python takes its path from ours.
for _path in (str(CASE_FOLDER), str(ROOT)):
    if _path not in sys.path:
        sys.path.insert(0, _path)

from case_table import CASES, groups  # noqa: E402

# Assertion rewriting recompiles every imported module in each run (about 6 s), and the cases do not assert.
SIMULATOR_ENV = {"COCOTB_REWRITE_ASSERTION_FILES": "", "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}


class BenchError(Exception):
    pass


# RESULTS

def read_case(path, name):
    """Checks of one case from its results file, as {"checks", "failed", "finished", "figures"}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"case {name}: no results file {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"case {name}: unreadable results file: {error}") from None
    if not isinstance(data, dict) or data.get("case") != name:
        raise BenchError(f"case {name}: results file names another case")
    checks, figures, finished = data.get("checks"), data.get("figures"), data.get("finished")
    if not isinstance(checks, list) or not checks:
        raise BenchError(f"case {name}: no checks")
    if not isinstance(figures, dict) or not isinstance(finished, bool):
        raise BenchError(f"case {name}: figures or finished missing")
    for check in checks:
        if not (isinstance(check, dict) and isinstance(check.get("name"), str) and check["name"]
                and isinstance(check.get("passed"), bool) and isinstance(check.get("detail"), str)):
            raise BenchError(f"case {name}: garbled check {check!r}")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"case {name}: figure {key} is not a number")
    if not finished and not any(not check["passed"] for check in checks):
        raise BenchError(f"case {name}: unfinished with no failed check")
    return {"checks": checks, "failed": sum(not check["passed"] for check in checks), "finished": finished,
            "figures": figures}


def summarise(results):
    """Printed figures from the parsed cases: failures, reset_unknowns and one line a case."""
    figures = {"failures": sum(result["failed"] for result in results.values())}
    unknowns = [result["figures"]["unknown_bits"] for result in results.values() if "unknown_bits" in result["figures"]]
    if len(unknowns) != 1:
        raise BenchError(f"{len(unknowns)} cases give unknown_bits, wanted exactly one")
    figures["reset_unknowns"] = unknowns[0]
    for name, result in results.items():
        key = f"case_{name}"
        if not key.isidentifier():
            raise BenchError(f"case name {name} is not an identifier")
        figures[key] = result["failed"]
    return figures


def suite_results(path, names):
    """Test outcomes from cocotb's results.xml, as {name: "passed" or the failure text}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulator results {path}: the simulator stopped early")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable simulator results {path}: {error}") from None
    found = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        problems = [item.get("message") or item.text or item.tag
                    for item in testcase if item.tag in ("failure", "error", "skipped")]
        found[name] = "; ".join(problems) if problems else "passed"
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"cases never ran: {', '.join(missing)}")
    return found


def report_text(results, problems, timing):
    lines = [f"Logic bench, {len(CASES)} cases, {timing}", ""]
    width = max(len(case.name) for case in CASES)
    lines.append(f"{'case':{width}}  checks  failed  about")
    for case in CASES:
        result = results.get(case.name)
        if result is None:
            lines.append(f"{case.name:{width}}  {'-':>6}  {'-':>6}  {case.about} (no result)")
            continue
        note = "" if result["finished"] else " (timed out)"
        lines.append(f"{case.name:{width}}  {len(result['checks']):6}  {result['failed']:6}  {case.about}{note}")
    failed = [(name, check) for name, result in results.items() for check in result["checks"] if not check["passed"]]
    if failed:
        lines += ["", "Failed checks:"]
        lines += [f"  {name}: {check['name']}: {check['detail']}" for name, check in failed]
    if problems:
        lines += ["", "Could not run:"] + [f"  {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


# SIMULATION

def build(folder):
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    if not RTL:
        raise BenchError("no rtl/*.sv")
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from None
    return runner


def run_group(runner, folder, group, names, results_folder):
    run_folder = folder / group
    run_folder.mkdir(parents=True, exist_ok=True)
    pattern = rf"^{MODULE}\.({'|'.join(re.escape(name) for name in names)})$"
    try:
        xml = copy.copy(runner).test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                                     test_dir=run_folder, seed=SEED, test_filter=pattern,
                                     extra_env=SIMULATOR_ENV | {"LOGIC_RESULTS": str(results_folder)},
                                     log_file=run_folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"group {group}: simulator failed ({error}), see {run_folder / 'sim.log'}") from None
    return suite_results(xml, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cocotb cases of the logic around the loop plant")
    parser.add_argument("--only", nargs="+", metavar="GROUP", help="run these case groups alone (not a result)")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    results_folder = folder / "results"
    shutil.rmtree(results_folder, ignore_errors=True)
    results_folder.mkdir()
    wall = time.monotonic()
    plan = groups()
    if args.only:
        plan = {group: names for group, names in plan.items() if group in args.only}
    names = [name for group_names in plan.values() for name in group_names]

    problems, results = [], {}
    try:
        runner = build(folder)
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = {group: pool.submit(run_group, runner, folder, group, group_names, results_folder)
                       for group, group_names in plan.items()}
            outcomes = {}
            for group, future in futures.items():
                try:
                    outcomes |= future.result()
                except BenchError as error:
                    problems.append(str(error))
        raised = [f"case {name} raised: {outcomes[name]}" for name in names if outcomes.get(name, "passed") != "passed"]
        problems += raised
        for name in names:
            try:
                results[name] = read_case(results_folder / f"{name}.json", name)
            except BenchError as error:
                problems.append(str(error))
    except BenchError as error:
        problems.append(str(error))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing = (f"{time.monotonic() - wall:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} CPU-s "
              f"in the simulators, {WORKERS} at a time")
    (folder / "cases.txt").write_text(report_text(results, problems, timing))
    print(timing, file=sys.stderr)
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 1
    if args.only:
        print(f"partial run, see {folder / 'cases.txt'}", file=sys.stderr)
        return 0
    for name, value in summarise(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
