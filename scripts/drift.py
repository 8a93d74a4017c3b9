import argparse
import csv
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import deck as decks, loop  # noqa: E402
from laitra import bands, ngspice, waves  # noqa: E402

TARGET = 4.0e9
REFERENCE_C = 27.0
TEMPERATURES = (-40.0, 27.0, 125.0)
CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical", "vdd": 1.8},
    "ss": {"fet": "ss", "res": "high", "cap": "high", "rescap": "res_high__cap_high", "vdd": 1.71},
    "ff": {"fet": "ff", "res": "low", "cap": "low", "rescap": "res_low__cap_low", "vdd": 1.89},
}

CORE = ROOT / "circuits/qvco_core.sp"
OSCILLATOR = ROOT / "circuits/qvco.sp"
CELLS = [ROOT / "circuits/models/coil.sp", ROOT / "circuits/bias.sp", ROOT / "circuits/div2_cml.sp",
         ROOT / "circuits/cml2cmos.sp", ROOT / "benches/decks/serializer_load.sp"]
TANKS = (("ip", "in"), ("qp", "qn"))
TANK_NODES = {node for pair in TANKS for node in pair}

# RUN LENGTH
# The kick leaves the envelope ringing for some tens of nanoseconds, so only the last WINDOW is read.
KICK_S = 0.2e-9
SETTLE = 60e-9
WINDOW = 16e-9
MAX_STEP = 5e-12             # 50 points a 4 GHz cycle
ENABLE_AT = 1e-9             # start-up runs, from rest with no kick
START_SETTLE = 150e-9
# The bias cell is still settling after 150 ns, so a start-up run's frequency is not read to drift accuracy.
START_TOLERANCE = 1e-3
# The first guess of the lock band interpolates 1/f^2 between two codes. Runs of 38 ns at ss and 27 C stopped
# on a time step too small in the rail mirror at their last point, so the search uses full-length runs and
# avoids the bank's ends.
GUESS_CODES = (4, 27)

# Steady window: halves of the window must agree this well
FREQUENCY_TOLERANCE = 40e-6  # relative, 0.16 MHz
AMPLITUDE_TOLERANCE = 0.01   # relative
MIN_AMPLITUDE = 0.2          # differential, V

# Amplitude hold by the forced rail
AMPLITUDE_MATCH = 0.005      # relative
RAIL_PROBE_V = 0.05
RAIL_STEP_V = 0.1            # the tank is near the supply when cold, so a secant can overshoot
RAIL_TRIALS = 10


# MEASUREMENT

def _trace(time, *values):
    time = np.asarray(time, float)
    arrays = [np.asarray(value, float) for value in values]
    if time.ndim != 1 or time.size < 3 or any(array.shape != time.shape for array in arrays):
        raise ValueError("a trace needs one value a time point, three points or more")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise ValueError("a trace must be finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise strictly")
    return time, arrays


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude of the FREQUENCY component of VALUE over [START, STOP], for x = Re(X exp(j w t)).

    The samples are joined by straight lines and each segment is integrated against the exponential exactly,
    so uneven steps need no resampling. The straight lines lower the amplitude by about (pi / N)^2 / 3 at N
    points a cycle, alike for every trace on the same steps, so a ratio of two fundamentals keeps its accuracy.
    The window should hold a whole number of cycles.
    """
    time, (value,) = _trace(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("the frequency must be finite and positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the window lies outside the trace")
    omega = 2 * np.pi * frequency
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    t0, t1 = points[:-1], points[1:]
    v0, v1 = samples[:-1], samples[1:]
    slope = (v1 - v0) / (t1 - t0)
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)
    # integral of (v0 + slope (t - t0)) exp(-j w t) over each segment
    total = np.sum(1j / omega * (v1 * e1 - v0 * e0) + slope / omega ** 2 * (e1 - e0))
    return 2 * total / (stop - start)


def whole_cycles(time, value, start, stop):
    """(first, last, frequency): the span of whole cycles between rising zero crossings inside [START, STOP]."""
    time, (value,) = _trace(time, value)
    edges = waves.crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings in the window")
    return edges[0], edges[-1], (edges.size - 1) / (edges[-1] - edges[0])


def steady(time, value, start, stop, frequency_tolerance=FREQUENCY_TOLERANCE,
           amplitude_tolerance=AMPLITUDE_TOLERANCE, min_amplitude=MIN_AMPLITUDE):
    """(frequency, amplitude) over [START, STOP], refused unless both halves of the window agree.

    The amplitude is half the peak-to-peak of each cycle, averaged.
    """
    middle = (start + stop) / 2
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        first, last, frequency = whole_cycles(time, value, low, high)
        centres, amplitudes = bands.cycle_amplitudes(time, value)
        amplitude = amplitudes[(centres >= first) & (centres <= last)]
        halves.append((frequency, float(amplitude.mean())))
    (f_early, a_early), (f_late, a_late) = halves
    if min(a_early, a_late) < min_amplitude:
        raise ValueError(f"the amplitude {min(a_early, a_late):.3f} V is below {min_amplitude} V")
    if abs(f_late - f_early) > frequency_tolerance * f_early:
        raise ValueError(f"the frequency still moves by {(f_late - f_early) / 1e6:+.3f} MHz across the window")
    if abs(a_late - a_early) > amplitude_tolerance * a_early:
        raise ValueError(f"the amplitude still moves from {a_early:.4f} to {a_late:.4f} V across the window")
    _, _, frequency = whole_cycles(time, value, start, stop)
    return frequency, (a_early + a_late) / 2


def susceptances(time, positive, negative, currents, start, stop):
    """(frequency, {group: capacitance}, residual) of one tank over whole cycles in [START, STOP].

    CURRENTS maps a group to the currents (into the group from the positive node, from the negative node).
    A group's capacitance is Im(Y) / w with Y its differential current over the differential voltage, so a
    capacitor C from each node to ground reads C / 2. The residual is the imaginary sum over every group,
    coil included, which the fundamental's current law makes zero, over the largest group's share.
    """
    time, (positive, negative) = _trace(time, positive, negative)
    if not currents:
        raise ValueError("no group currents")
    difference = positive - negative
    first, last, frequency = whole_cycles(time, difference, start, stop)
    omega = 2 * np.pi * frequency
    voltage = fundamental(time, difference, frequency, first, last)
    if abs(voltage) == 0:
        raise ValueError("the tank has no fundamental")
    found = {}
    for group, (into_positive, into_negative) in currents.items():
        _, (into_positive, into_negative) = _trace(time, into_positive, into_negative)
        current = fundamental(time, (into_positive - into_negative) / 2, frequency, first, last)
        found[group] = float((current / voltage).imag / omega)
    residual = abs(sum(found.values())) / max(abs(value) for value in found.values())
    return frequency, found, residual


def drift(frequencies):
    """Drift figures from {temperature C: frequency Hz} at -40, 27 and 125 C.

    cold_mhz is f(27) - f(-40), hot_mhz f(125) - f(27), span_mhz f(125) - f(-40), and ppm_per_c the span
    over f(27) and 165 C.
    """
    try:
        cold, reference, hot = (float(frequencies[temp]) for temp in TEMPERATURES)
    except KeyError as missing:
        raise ValueError(f"no frequency at {missing.args[0]} C") from None
    if not all(np.isfinite(value) and value > 0 for value in (cold, reference, hot)):
        raise ValueError("the frequencies must be finite and positive")
    span = hot - cold
    return {"cold_mhz": (reference - cold) / 1e6, "hot_mhz": (hot - reference) / 1e6, "span_mhz": span / 1e6,
            "ppm_per_c": 1e6 * span / reference / (TEMPERATURES[-1] - TEMPERATURES[0])}


def explained_pct(total_mhz, remaining_mhz):
    """Share in % of the total drift that a hold removes, from the drift left with the hold."""
    if not (np.isfinite(total_mhz) and np.isfinite(remaining_mhz)):
        raise ValueError("the drifts must be finite")
    if total_mhz == 0:
        raise ValueError("the total drift is zero, so no share can be given")
    return 100 * (total_mhz - remaining_mhz) / total_mhz


def capacitance_shares(cold, hot):
    """({group: share in % of the summed change}, summed change in F) between two {group: capacitance}.

    Every group but the coil counts, since the coil only reads out the frequency.
    """
    if set(cold) != set(hot):
        raise ValueError("the two temperatures hold different groups")
    change = {group: hot[group] - cold[group] for group in cold if group != "coil"}
    if not change or not all(np.isfinite(value) for value in change.values()):
        raise ValueError("the capacitances must be finite")
    total = sum(change.values())
    if total == 0:
        raise ValueError("the summed change is zero, so no share can be given")
    return {group: 100 * value / total for group, value in change.items()}, total


def next_level(levels, values, target):
    """Next trial level from the (level, value) trials so far.

    The secant runs through the nearest trial on each side of TARGET once the trials bracket it, and through
    the two trials nearest TARGET before that.
    """
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.ndim != 1 or levels.shape != values.shape or levels.size < 2:
        raise ValueError("two trials or more are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise ValueError("the trials must be finite")
    above, below = np.nonzero(values >= target)[0], np.nonzero(values < target)[0]
    if above.size and below.size:
        nearest = [above[np.argmin(values[above])], below[np.argmax(values[below])]]
    else:
        nearest = np.argsort(np.abs(values - target))[:2]
    (l0, l1), (v0, v1) = levels[nearest], values[nearest]
    if v1 == v0:
        raise ValueError("two trials give the same value, so the secant has no slope")
    return float(l0 + (target - v0) * (l1 - l0) / (v1 - v0))


# KIT

def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ngspice.SimulationError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A/libs.tech/combined"
    if not folder.is_dir():
        raise ngspice.SimulationError(f"{folder} does not exist")
    return folder


def header(corner, temp):
    if corner not in CORNERS:
        raise ngspice.SimulationError(f"no corner {corner}")
    kit = pdk()
    setting = CORNERS[corner]
    continuous = kit / "continuous"
    files = [continuous / f"parameters_fet_{setting['fet']}.spice",
             continuous / f"parameters_res_{setting['res']}.spice",
             continuous / f"parameters_cap_{setting['cap']}.spice"]
    files += [continuous / f"models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                                "capacitors")]
    files += [kit / f"corners/{setting['fet']}.spice", kit / f"corners/{setting['fet']}/specialized_cells.spice",
              kit / f"rescap/{setting['rescap']}.spice", kit / f"rescap/{setting['rescap']}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ngspice.SimulationError(f"kit files missing: {', '.join(missing)}")
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines + [".option seed=1 method=trap", f".temp {temp:g}", f".param vdd={setting['vdd']}"])


def held_resistor():
    """The kit's res_high_po under another name, its body held at 27 C whatever the deck's temperature."""
    text = (pdk() / "continuous/models_resistors.spice").read_text()
    found = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ngspice.SimulationError("the kit has no res_high_po subcircuit")
    block = re.sub(r"^(\.subckt\s+)sky130_fd_pr__res_high_po\b", r"\1sky130_fd_pr__res_high_po__held", found.group(0))
    block = re.sub(r"(\.ends\s+)sky130_fd_pr__res_high_po\b", r"\1sky130_fd_pr__res_high_po__held", block)
    block, count = re.subn(r"(?m)^(rbody\s.*)$", rf"\1 temp={REFERENCE_C:g}", block)
    if count != 1:
        raise ngspice.SimulationError("the kit's res_high_po body line was not found")
    return block


# NETLIST COPIES

@cache
def source(path):
    """A cell file's text, read once, so that every run of a study sees the same netlist."""
    return Path(path).read_text()


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, element lines) of subcircuit NAME."""
    lines = _logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            end = next(i for i in range(index + 1, len(lines)) if lines[i].lower().startswith(".ends"))
            return words[2:], lines[index + 1:end]
    raise ngspice.SimulationError(f"no subcircuit {name}")


def element(line):
    """(name, nodes, cell or None, parameters) of an element line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if words[0][0].lower() == "x":
        return words[0], plain[:-1], plain[-1], parameters
    return words[0], plain[:2], None, plain[2:] + parameters


def _mos(cell):
    return cell is not None and re.search(r"__[np]fet_", cell) is not None


def classify(lines):
    """{element name: group} for every core element on a tank node."""
    parsed = [element(line) for line in lines]
    mos = [(name, nodes, cell) for name, nodes, cell, _ in parsed if _mos(cell)]
    slices = {node for _, nodes, cell in mos if cell.endswith("pfet_01v8") and nodes[0] == nodes[2]
              for node in nodes[:3]}
    # slices whose sources and drains are fed from vtrack are the tracking set
    tracking_feeds = {node for _, nodes, cell, _ in parsed
                      if cell and cell.endswith("res_high_po") and "vtrack" in nodes[:2] for node in nodes[:2]}
    tracking = {node for _, nodes, cell in mos if cell.endswith("pfet_01v8") and nodes[0] == nodes[2]
                and nodes[0] in tracking_feeds for node in nodes[:3]}
    switched = {node for _, nodes, _ in mos if nodes[1].startswith("band") for node in (nodes[0], nodes[2])}
    gates = {nodes[1] for _, nodes, _ in mos}
    coupling_gates = {nodes[1] for _, nodes, _ in mos
                      if TANK_NODES & {nodes[0], nodes[2]} and nodes[1] not in TANK_NODES}
    groups = {}
    for name, nodes, cell, _ in parsed:
        on_tank = [node for node in nodes[:2] if node in TANK_NODES] if not _mos(cell) else \
            [node for node in (nodes[0], nodes[2]) if node in TANK_NODES]
        if not on_tank:
            continue
        if _mos(cell):
            kind = "pairs_p" if "__pfet_" in cell else "pairs_n"
            groups[name] = kind if nodes[1] in TANK_NODES else "coupling"
            continue
        other = next((node for node in nodes[:2] if node not in TANK_NODES), None)
        if other == "vss":
            groups[name] = "fixed"
        elif other in tracking:
            groups[name] = "tracking"
        elif other in slices:
            groups[name] = "varactor"
        elif other in switched:
            groups[name] = "bank"
        elif other in coupling_gates:
            groups[name] = "coupling"
        elif other in gates:
            groups[name] = "inverters"
        else:
            groups[name] = "other"
    return groups


def _metered(lines, groups):
    """LINES with every grouped element moved onto its group's copy of the tank node, and the ammeters."""
    out, meters = [], set()
    for line in lines:
        words = line.split()
        group = groups.get(words[0])
        if group:
            _, nodes, _, _ = element(line)
            for index, word in enumerate(words[1:len(nodes) + 1], start=1):
                if word in TANK_NODES:
                    words[index] = f"{word}_{group}"
                    meters.add((group, word))
        out.append(" ".join(words))
    out += [f"vam_{group}_{node} {node} {node}_{group} 0" for group, node in sorted(meters)]
    return out


def varactor_gate_feeds(lines):
    """Names of the resistors that feed a varactor slice's gate from vss."""
    parsed = [element(line) for line in lines]
    gates = {nodes[1] for _, nodes, cell, _ in parsed
             if _mos(cell) and cell.endswith("pfet_01v8") and nodes[0] == nodes[2]}
    return {name for name, nodes, cell, _ in parsed
            if cell and cell.endswith("res_high_po") and set(nodes[:2]) & gates and "vss" in nodes[:2]}


def cells(variant):
    """Core, oscillator and load cells for one run, with ammeters on every tank group.

    VARIANT keys: rail (forced rail, V), gate (varactor gate feed: a voltage, or the core lines that drive the
    node vgate_var), held (core resistors at 27 C), swap ({core element name: lines that replace it}).
    """
    core_text, oscillator_text = source(CORE), source(OSCILLATOR)
    core_ports, core_lines = subcircuit(core_text, "qvco_core")
    ports, oscillator_lines = subcircuit(oscillator_text, "qvco")
    if "swap" in variant:
        missing = set(variant["swap"]) - {line.split()[0] for line in core_lines}
        if missing:
            raise ngspice.SimulationError(f"no core elements {', '.join(sorted(missing))} to swap")
        core_lines = [new for line in core_lines
                      for new in variant["swap"].get(line.split()[0], [line])]
    groups = classify(core_lines)
    if "other" in groups.values():
        strays = sorted(name for name, group in groups.items() if group == "other")
        raise ngspice.SimulationError(f"core elements on a tank node of no known group: {', '.join(strays)}")
    if "gate" in variant:
        feeds = varactor_gate_feeds(core_lines)
        if not feeds:
            raise ngspice.SimulationError("no varactor gate feeds found")
        core_lines = [re.sub(r"\bvss\b", "vgate_var", line, count=1) if line.split()[0] in feeds else line
                      for line in core_lines]
        if isinstance(variant["gate"], (list, tuple)):
            core_lines += list(variant["gate"])
        else:
            core_lines.append(f"vvargate vgate_var vss {variant['gate']:.6g}")
    if "rail" in variant:
        core_lines.append(f"vrail rail vss {variant['rail']:.6g}")
    core_lines = _metered(core_lines, groups)
    coil_groups = {element(line)[0]: "coil" for line in oscillator_lines if element(line)[2] == "coil"}
    oscillator_lines = _metered(oscillator_lines, coil_groups)
    text = "\n".join([".subckt qvco_core " + " ".join(core_ports), *core_lines, ".ends qvco_core",
                      ".subckt qvco " + " ".join(ports), *oscillator_lines, ".ends qvco"])
    if variant.get("held"):
        text = text.replace("sky130_fd_pr__res_high_po ", "sky130_fd_pr__res_high_po__held ")
        text = held_resistor() + "\n" + text
    meters = sorted(set(re.findall(r"(?m)^vam_(\w+?)_(ip|in|qp|qn) ", text)))
    return text, ports, meters


# DECK

def deck(corner, temp, code, variant, settle, window):
    vdd = CORNERS[corner]["vdd"]
    text, ports, meters = cells(variant)
    bits = [f"vband{bit} band{bit} vss {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    levels = {"vctrl": variant.get("vctrl", vdd / 2), "vtrack": variant.get("vtrack", vdd / 2)}
    controls = [f"v{port} {port} vss {levels[port]:g}" for port in ports if port in levels]
    loads = ["xdiv ip_loads in_loads qp_loads qn_loads op on ibias_div vdd vss div2_cml",
             "xbufi ip_loads in_loads iout ibout ibias_bufi vdd vss cml2cmos",
             "xbufq qp_loads qn_loads qout qbout ibias_bufq vdd vss cml2cmos",
             "cwop op vss 5f", "cwon on vss 5f"]
    loads += [f"xload{node} {node} vddl vss serializer_clock_load" for node in ("iout", "ibout", "qout", "qbout")]
    loads += [f"vam_loads_{node} {node} {node}_loads 0" for node in ("ip", "in", "qp", "qn")]
    quarter = 0.25 / TARGET
    stop = settle + window
    rest = variant.get("from_rest", False)
    enable = f"pulse(0 {vdd} {ENABLE_AT:g} 100p 100p 1 2)" if rest else f"{vdd}"
    body = [header(corner, temp), text] + [source(path) for path in CELLS] + [
        f"vdd vdd 0 {vdd}", f"vddl vddl 0 {vdd}", "vss vss 0 0", f"venable enable vss {enable}",
        "renable enable en 200",
        "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias",
        f"xosc {' '.join(ports)} qvco",
        *controls, *bits, *loads,
    ]
    if not rest:
        body += [f"ikicki in ip pulse(0 2m {KICK_S:g} 20p 20p 60p 1)",
                 f"ikickq qn qp pulse(0 2m {KICK_S + quarter:g} 20p 20p 60p 1)"]
    vectors = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(xosc.xcore.rail)", "i(vdd)"]
    names = ["ip", "in", "qp", "qn", "rail", "supply"]
    for group, node in meters + [("loads", node) for node in ("ip", "in", "qp", "qn")]:
        scope = "xosc." if group == "coil" else ("" if group == "loads" else "xosc.xcore.")
        vectors.append(f"i(v.{scope}vam_{group}_{node})" if scope else f"i(vam_{group}_{node})")
        names.append(f"{group}:{node}")
    control = ["set num_threads=1", "option method=trap", "option klu", "save " + " ".join(vectors),
               f"tran 5p {stop:g} {0 if rest else settle - 2e-9:g} {MAX_STEP:g}",
               "wrdata run.txt " + " ".join(vectors),
               "rusage time"]
    return "\n".join(body + [".control", *control, ".endc", ".end", ""]), names


SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                       "set ngbehavior=hsa", ""])


SLOTS = threading.Semaphore(2)
SPENT = []                   # CPU seconds of every ngspice run


def _ngspice(folder, deck_name="run.sp"):
    with SLOTS, open(folder / "run.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or (bad := ngspice.FATAL.search(log)):
        where = bad.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise ngspice.SimulationError(f"ngspice run in {folder} failed ({where})")
    cpu = ngspice.cpu_seconds(log)
    SPENT.append(cpu)
    return log, cpu


def simulate(folder, corner, temp, code, variant, settle=SETTLE, window=WINDOW):
    """One transient; returns (measurement dict, CPU seconds). The deck and log stay in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text, names = deck(corner, temp, code, variant, settle, window)
    (folder / "run.sp").write_text(text)
    log, cpu = _ngspice(folder)
    table = ngspice.read_wrdata(folder / "run.txt", names)
    time_, *values = waves.rising_samples(table["time"], *(table[name] for name in names))
    trace = dict(zip(names, values))
    start, stop = settle, settle + window
    found = {"cpu_s": cpu}
    try:
        tolerance = START_TOLERANCE if variant.get("from_rest") else FREQUENCY_TOLERANCE
        frequency, amplitude = steady(time_, trace["ip"] - trace["in"], start, stop, tolerance)
        inside = (time_ >= start) & (time_ <= stop)
        found |= {"frequency": frequency, "amplitude": amplitude, "rail_v": float(trace["rail"][inside].mean()),
                  "supply_a": -float(np.trapezoid(trace["supply"][inside], time_[inside]) / np.ptp(time_[inside]))}
        groups = sorted({name.split(":")[0] for name in names if ":" in name})
        per_tank = []
        for positive, negative in TANKS:
            currents = {group: (trace[f"{group}:{positive}"], trace[f"{group}:{negative}"]) for group in groups}
            _, capacitance, residual = susceptances(time_, trace[positive], trace[negative], currents, start, stop)
            per_tank.append(capacitance)
            found[f"residual_{positive[0]}"] = residual
        found["capacitance"] = {group: float(np.mean([tank[group] for tank in per_tank])) for group in groups}
        if variant.get("from_rest"):
            found["startup_s"], _ = bands.startup_time(time_, trace["ip"] - trace["in"], ENABLE_AT, start)
    except ValueError as failure:
        raise ngspice.SimulationError(f"{corner} at {temp:g} C, code {code}, {variant or 'as drawn'}: {failure}")
    return found, cpu


def held_frequency(frequency, total, change):
    """Frequency with one group's capacitance change taken out of the tank's TOTAL (both in F)."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(total) and total > 0 and np.isfinite(change)):
        raise ValueError("frequency and total must be finite and positive, the change finite")
    if change >= total:
        raise ValueError("the change is not smaller than the total")
    return frequency * np.sqrt(total / (total - change))


def varactor_thresholds(folder, corner):
    """{temperature: |Vth| in V} of one varactor slice at mid-rail, gate at vss and well on vdd."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    _, lines = subcircuit(source(CORE), "qvco_core")
    slices = [element(line) for line in lines]
    slices = [(nodes, cell, parameters) for _, nodes, cell, parameters in slices
              if _mos(cell) and cell.endswith("pfet_01v8") and nodes[0] == nodes[2]]
    if not slices:
        raise ngspice.SimulationError("the core has no varactor slice")
    _, cell, parameters = slices[0]
    vdd = CORNERS[corner]["vdd"]
    probe = f"@m.xslice.m{cell}[vth]"
    control = ["set num_threads=1"]
    for temp in TEMPERATURES:
        control += [f"option temp={temp:g}", "op", f"print {probe}"]
    control.append("rusage time")
    text = "\n".join([header(corner, REFERENCE_C), f"xslice sd g sd well {cell} {' '.join(parameters)}",
                      f"vsd sd 0 {vdd / 2:g}", "vg g 0 0", f"vwell well 0 {vdd}",
                      ".control", *control, ".endc", ".end", ""])
    (folder / "run.sp").write_text(text)
    log, _ = _ngspice(folder)
    found = re.findall(r"(?m)^\s*@m\.xslice\S*\s*=\s*([-+\d.eE]+)", log)
    if len(found) != len(TEMPERATURES):
        raise ngspice.SimulationError(f"{len(found)} thresholds in {folder / 'run.log'}, not {len(TEMPERATURES)}")
    return {temp: abs(float(value)) for temp, value in zip(TEMPERATURES, found)}


# CASES

def lock_band(folder, corner, log):
    """The code nearest 4.0 GHz at mid-rail and 27 C."""
    measured = {}

    def measure(codes):
        fresh = [code for code in codes if code not in measured]
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = pool.map(lambda code: simulate(Path(folder) / f"band_{code}", corner, REFERENCE_C, code, {}),
                               fresh)
            for code, (found, cpu) in zip(fresh, results):
                measured[code] = found["frequency"]
                log(f"{corner}: code {code} at 27 C runs at {found['frequency'] / 1e9:.4f} GHz ({cpu:.0f} s CPU)")

    low, high = GUESS_CODES
    measure([low, high])
    share = (TARGET ** -2 - measured[low] ** -2) / (measured[high] ** -2 - measured[low] ** -2)
    wanted = [int(np.clip(round(low + (high - low) * share), 0, 31))]
    for _ in range(8):
        measure([code for code in (wanted[0] - 1, wanted[0], wanted[0] + 1) if 0 <= code <= 31])
        codes = sorted(measured)
        best = codes[bands.lock_band([measured[code] for code in codes], TARGET)]
        if all(code in measured for code in (best - 1, best + 1) if 0 <= code <= 31):
            return best
        wanted = [best]
    raise ngspice.SimulationError(f"{corner}: the band search did not settle")


def run_case(folder, corner, code, name, variants, log):
    """{temperature: measurement} with VARIANTS[temperature] applied at each temperature."""
    def one(temp):
        found, cpu = simulate(Path(folder) / f"{name}_{temp:g}", corner, temp, code, variants[temp])
        log(f"{corner}: {name} at {temp:g} C: {found['frequency'] / 1e9:.5f} GHz, amplitude "
            f"{found['amplitude']:.3f} V, rail {found['rail_v']:.3f} V ({cpu:.0f} s CPU)")
        return found
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(variants, pool.map(one, variants)))


def amplitude_held(folder, corner, code, rail, log):
    """({temperature: measurement} with the rail forced at RAIL, the same with the rail forced so that the
    amplitude stays at its 27 C value)."""
    reference = run_case(folder, corner, code, "rail", {REFERENCE_C: {"rail": rail}}, log)[REFERENCE_C]
    target = reference["amplitude"]

    def hold(temp):
        trials = []
        level = rail
        for trial in range(RAIL_TRIALS):
            found, cpu = simulate(Path(folder) / f"amplitude_{temp:g}_{trial}", corner, temp, code,
                                  {"rail": level})
            trials.append((level, found))
            log(f"{corner}: rail {level:.4f} V at {temp:g} C: amplitude {found['amplitude']:.4f} V against "
                f"{target:.4f} V, {found['frequency'] / 1e9:.5f} GHz ({cpu:.0f} s CPU)")
            if abs(found["amplitude"] - target) <= AMPLITUDE_MATCH * target:
                return trials[0][1] | {"forced_rail_v": rail}, found | {"forced_rail_v": level}
            if len(trials) == 1:
                level += RAIL_PROBE_V if found["amplitude"] < target else -RAIL_PROBE_V
            else:
                level = next_level([t[0] for t in trials], [t[1]["amplitude"] for t in trials], target)
                level = float(np.clip(level, trials[-1][0] - RAIL_STEP_V, trials[-1][0] + RAIL_STEP_V))
        raise ngspice.SimulationError(f"{corner}: no rail within {RAIL_TRIALS} trials holds the amplitude at "
                                      f"{temp:g} C")

    others = [temp for temp in TEMPERATURES if temp != REFERENCE_C]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(others, pool.map(hold, others)))
    at_reference = {REFERENCE_C: reference | {"forced_rail_v": rail}}
    return ({temp: pair[0] for temp, pair in found.items()} | at_reference,
            {temp: pair[1] for temp, pair in found.items()} | at_reference)


def corner_study(folder, corner, band, log):
    folder = Path(folder) / corner
    code = band if band is not None else lock_band(folder, corner, log)
    log(f"{corner}: band {code}")
    cases = {"as drawn": run_case(folder, corner, code, "drawn", {temp: {} for temp in TEMPERATURES}, log)}
    base = cases["as drawn"]

    cases["(a) rail held"], cases["(a) amplitude held"] = amplitude_held(folder, corner, code,
                                                                        base[REFERENCE_C]["rail_v"], log)

    threshold = varactor_thresholds(folder / "vth", corner)
    shift = {temp: threshold[REFERENCE_C] - threshold[temp] for temp in TEMPERATURES}
    log(f"{corner}: varactor |Vth| " + ", ".join(f"{threshold[t]:.4f} V at {t:g} C" for t in TEMPERATURES))
    held_bias = run_case(folder, corner, code, "gate", {t: {"gate": shift[t]} for t in TEMPERATURES
                                                        if t != REFERENCE_C}, log)
    cases["(b) varactor bias held"] = held_bias | {REFERENCE_C: base[REFERENCE_C]}

    held_passives = run_case(folder, corner, code, "passives", {t: {"held": True} for t in TEMPERATURES
                                                               if t != REFERENCE_C}, log)
    cases["(e) passives held"] = held_passives | {REFERENCE_C: base[REFERENCE_C]}
    return {"band": code, "cases": cases, "thresholds": threshold}


# LOCK BAND
# The band as drawn with vctrl at mid-rail and the tracking DAC's output held at some of its codes. The model
# bench's own track_figures reads the drift and the reach over all three temperatures from the reset code and both
# ends, and the largest step from the model bench's table of codes at 27 C only, to keep the run count at 15.

END_CODES = (0, decks.TRACK_RESET, decks.TRACK_CODES - 1)
TABLE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)


def track_study_figures(frequencies):
    """Drift, reach and step figures of loop.track_figures from {temperature: {DAC code: frequency Hz}}."""
    reset = decks.TRACK_RESET
    try:
        curves = {f"{temp:.1f}": {"0": {"freq_hz": [float(frequencies[temp][reset])]}} for temp in TEMPERATURES}

        def table(temps, codes):
            return {"codes": list(codes), "shift_hz": {f"{temp:.1f}": [float(frequencies[temp][code])
                                                                       - float(frequencies[temp][reset])
                                                                       for code in codes] for temp in temps}}
        reach = table(TEMPERATURES, END_CODES)
        steps = table([REFERENCE_C], sorted(frequencies[REFERENCE_C]))
    except KeyError as missing:
        raise ValueError(f"no run at {missing.args[0]}") from None
    every = [value for codes in frequencies.values() for value in codes.values()]
    if not all(np.isfinite(value) and value > 0 for value in every):
        raise ValueError("the frequencies must be finite and positive")
    found = loop.track_figures({"curves": curves, "lock_band": 0, "track": reach})
    found["track_step_max_mhz"] = loop.track_figures({"curves": curves, "lock_band": 0,
                                                      "track": steps})["track_step_max_mhz"]
    return found


def band_study(folder, corner, band, log, table=True):
    folder = Path(folder) / corner
    code = band if band is not None else lock_band(folder, corner, log)
    vdd = CORNERS[corner]["vdd"]
    middle = TABLE_CODES if table else END_CODES
    jobs = [(temp, dac) for temp in TEMPERATURES for dac in (middle if temp == REFERENCE_C else END_CODES)]

    def one(job):
        temp, dac = job
        found, cpu = simulate(folder / f"track_{temp:g}_{dac}", corner, temp, code,
                              {"vtrack": decks.track_voltage(dac, vdd)})
        log(f"{corner}: DAC code {dac} at {temp:g} C: {found['frequency'] / 1e9:.5f} GHz, amplitude "
            f"{found['amplitude']:.3f} V, rail {found['rail_v']:.3f} V ({cpu:.0f} s CPU)")
        return found
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(one, jobs)))
    frequencies = {temp: {dac: runs[temp, dac]["frequency"] for t, dac in jobs if t == temp} for temp in TEMPERATURES}
    return {"band": code, "runs": runs, "frequencies": frequencies, "cpu_s": sum(run["cpu_s"] for run in runs.values())}


def band_report(corner, study):
    reset = decks.TRACK_RESET
    frequencies = study["frequencies"]
    spans = drift({temp: frequencies[temp][reset] for temp in TEMPERATURES})
    found = track_study_figures(frequencies)
    lines = [f"{corner}: band {study['band']}, vctrl at mid-rail, DAC code {reset} unless stated"]
    for temp in TEMPERATURES:
        run = study["runs"][temp, reset]
        lines.append(f"  {temp:5g} C: {run['frequency'] / 1e9:.5f} GHz, amplitude {run['amplitude']:.3f} V, rail "
                     f"{run['rail_v']:.3f} V; " + ", ".join(f"code {dac} {(value - frequencies[temp][reset]) / 1e6:+.1f}"
                                                          for dac, value in sorted(frequencies[temp].items())
                                                          if dac != reset) + " MHz")
    lines.append(f"  drift {spans['cold_mhz']:+.1f} MHz from -40 to 27 C, {spans['hot_mhz']:+.1f} MHz from 27 to 125 C, "
                 f"{spans['span_mhz']:+.1f} MHz from -40 to 125 C ({spans['ppm_per_c']:.0f} ppm/C)")
    lines.append(f"  reach {found['track_down_mhz']:.1f} MHz towards code 0 and {found['track_up_mhz']:.1f} MHz towards "
                 f"code 63, track_margin_mhz {found['track_margin_mhz']:+.1f}, track_step_max_mhz "
                 f"{found['track_step_max_mhz']:.2f} at 27 C over codes {', '.join(map(str, sorted(frequencies[REFERENCE_C])))} "
                 f"({study['cpu_s']:.0f} s CPU)")
    return "\n".join(lines)


# REPORT

SUBSTITUTED = {"varactor C held": ("varactor",), "tracking C held": ("tracking",),
               "both varactors' C held": ("varactor", "tracking"), "(c) pairs' C held": ("pairs_p", "pairs_n"),
               "pmos pairs' C held": ("pairs_p",), "nmos pairs' C held": ("pairs_n",),
               "coupling C held": ("coupling",), "(d) bank C held": ("bank",),
               "inverter taps' C held": ("inverters",), "loads' C held": ("loads",)}


def figures(study):
    """Rows of (case, drift figures, share explained in %) and rows of the tank's capacitance by group."""
    cases = study["cases"]
    base = cases["as drawn"]
    total = drift({temp: base[temp]["frequency"] for temp in TEMPERATURES})
    rows = [("as drawn", total, None)]
    for name, found in cases.items():
        if name == "as drawn":
            continue
        figures_ = drift({temp: found[temp]["frequency"] for temp in TEMPERATURES})
        rows.append((name, figures_, explained_pct(total["span_mhz"], figures_["span_mhz"])))

    # Substitution: each group's capacitance put back to its 27 C value in the drawn tank
    capacitance = {temp: base[temp]["capacitance"] for temp in TEMPERATURES}
    for label, groups in SUBSTITUTED.items():
        if not all(group in capacitance[REFERENCE_C] for group in groups):
            continue
        held = {}
        for temp in TEMPERATURES:
            tank = sum(value for name, value in capacitance[temp].items() if name != "coil")
            change = sum(capacitance[temp][group] - capacitance[REFERENCE_C][group] for group in groups)
            held[temp] = held_frequency(base[temp]["frequency"], tank, change)
        figures_ = drift(held)
        rows.append((label, figures_, explained_pct(total["span_mhz"], figures_["span_mhz"])))

    shares, summed = capacitance_shares(capacitance[TEMPERATURES[0]], capacitance[TEMPERATURES[-1]])
    table = [(group, [capacitance[temp][group] for temp in TEMPERATURES], shares[group]) for group in shares]
    return rows, table, summed


def report(corner, study):
    rows, table, summed = figures(study)
    base = study["cases"]["as drawn"]
    lines = [f"{corner}: band {study['band']}, vctrl at mid-rail, "
             + ", ".join(f"{base[t]['frequency'] / 1e9:.4f} GHz and {base[t]['amplitude']:.3f} V at {t:g} C"
                         for t in TEMPERATURES),
             f"{'case':26s} {'-40..27':>9s} {'27..125':>9s} {'-40..125':>9s} {'ppm/C':>8s} {'explained':>10s}"]
    for name, found, share in rows:
        explained = "" if share is None else f"{share:9.1f}%"
        lines.append(f"{name:26s} {found['cold_mhz']:9.1f} {found['hot_mhz']:9.1f} {found['span_mhz']:9.1f} "
                     f"{found['ppm_per_c']:8.0f} {explained:>10s}")
    lines.append(f"{'tank group (fF, half)':26s} {'-40 C':>9s} {'27 C':>9s} {'125 C':>9s} {'share':>8s}")
    for group, values, share in sorted(table, key=lambda row: -abs(row[2])):
        lines.append(f"{group:26s} " + " ".join(f"{1e15 * value:9.2f}" for value in values) + f" {share:7.1f}%")
    lines.append(f"{'sum of changes':26s} {1e15 * summed:+9.2f} fF from -40 to 125 C")
    return "\n".join(lines)


def write_csv(path, corner, study):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        groups = sorted(study["cases"]["as drawn"][REFERENCE_C]["capacitance"])
        writer.writerow(["corner", "case", "temp_c", "frequency_hz", "amplitude_v", "rail_v", "cpu_s"]
                        + [f"c_{group}_f" for group in groups])
        for name, found in study["cases"].items():
            for temp in TEMPERATURES:
                run = found[temp]
                writer.writerow([corner, name, temp, f"{run['frequency']:.1f}", f"{run['amplitude']:.5f}",
                                 f"{run['rail_v']:.5f}", run["cpu_s"]]
                                + [f"{run['capacitance'].get(group, float('nan')):.6e}" for group in groups])


def main(argv=None):
    global CORE, OSCILLATOR, SLOTS
    parser = argparse.ArgumentParser(description="Drift of the lock band from -40 to 125 C, split by cause.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--band", nargs="+", default=[], metavar="CORNER=CODE",
                        help="band code of a corner instead of the search at 27 C, such as tt=16")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/drift")
    parser.add_argument("--lock-band", action="store_true",
                        help="only the band's drift as drawn and the tracking DAC's reach and step, no split by cause")
    parser.add_argument("--ends-only", action="store_true",
                        help="with --lock-band, the DAC's reset code and ends at 27 C too, so the step is a mean")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--cells", type=Path, default=CORE.parent,
                        help="folder holding the qvco_core.sp and qvco.sp to study")
    args = parser.parse_args(argv)
    try:
        given = dict(item.split("=") for item in args.band)
        codes = {corner: int(code) for corner, code in given.items()}
    except ValueError:
        parser.error("--band takes CORNER=CODE, such as tt=16")
    if not all(corner in CORNERS and 0 <= code <= 31 for corner, code in codes.items()):
        parser.error("--band takes a known corner and a code from 0 to 31")
    CORE, OSCILLATOR = args.cells / "qvco_core.sp", args.cells / "qvco.sp"
    SLOTS = threading.Semaphore(args.jobs)
    started = time.time()
    lock = threading.Lock()

    def log(message):
        with lock:
            print(message, file=sys.stderr, flush=True)

    def one(corner):
        try:
            if args.lock_band:
                return band_report(corner, band_study(args.folder, corner, codes.get(corner), log, not args.ends_only))
            study = corner_study(args.folder, corner, codes.get(corner), log)
            write_csv(args.folder / f"{corner}.csv", corner, study)
            return report(corner, study)
        except (ngspice.SimulationError, ValueError) as failure:
            log(f"drift failed at {corner}: {failure}")
            return None

    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        results = list(pool.map(one, args.corners))
    for text in results:
        if text:
            print(text + "\n")
    print(f"cpu_s = {sum(SPENT):.0f} over {len(SPENT)} ngspice runs, wall {time.time() - started:.0f} s")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
