"""Whole loop on transistors with the logic in the deck, after a reference phase step, against the sampled model."""

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import characterise
from benches.deck import (BEHAVIOURAL, COIL, EDGE, FILTER_INNER, LOADS, MAX_STEP, OSCILLATOR, PERIOD, ROOT, SOLVER,
                          SOURCE_OHMS, TOP, level_pwl)
from laitra import measure, model, ngspice, waves

STEP_S = 0.5e-9
# The whole loop starts near lock, with the reference after the release placed on the expected first feedback
# edge. Released 188 and 346 ps late, the 16 cycles before a step at edge 96 were 7.1 and 15.7 ps from the final
# error, about in proportion (bench loop at 2e9be32 and the clean-clone CI run of 5aca582, schematic), so the
# step comes at edge 92. The loop settled 0.51 us after the step, which leaves the final offset its 32 cycles.
STEP_CYCLE = 92              # first reference edge moved by the step
LAST_CYCLE = 187             # reference edges of the whole loop
# The settling run steps later than the whole loop. Its oscillator follows a fixed curve, yet at ss the error
# was still 25 ps from its final value at edge 120, so that tail is the loop's own and not vtrack's.
SETTLING_STEP_CYCLE = 160    # the same run is cheap enough to wait the tail out
# The step back comes as many edges after the first step as the first step had before the run ended, so that
# each step keeps the whole span that settled it (0.55 and 0.58 us at ss and ff, then 32 cycles of lock).
SETTLING_BACK_CYCLE = 265
SETTLING_LAST_CYCLE = 370
# The logic releases the loop at edge 26 with 0.19 ns of error at tt, which grows to 0.48 ns over the next ten
# cycles. The slow tail of the release transient (C1 through R1) comes within 10 ps of the final error 57 cycles
# after the release (bench loop at 2e9be32, schematic).
SETTLE_CYCLES = 60           # least gap from the release to the step
OFFSET_CYCLES = 16           # static phase offset, averaged before the step
# Wire load on every driven pin. The drive's 200 Ohm into a few femtofarads of gate rang under the
# trapezoidal rule and stopped the run at a reference edge.
WIRE_F = 20e-15

# Behavioural loop, driven by sources
RELEASE_CYCLE = 9            # reference edge that releases the divider and the PFD
BEHAVIOURAL_LATENCY = 9.0e-9
CLEAR_DELAY = 0.5e-9         # after the releasing reference edge

# Settling run
SETTLING_STANDINS = ROOT / "benches/behavioural/settling.sp"
SETTLING_MAX_STEP = 20e-12   # the stand-in's 56 ps feedback edge; 100 ps moved its crossings by 12 ps rms

# Register-mode start, whole loop and in-lock runs
LOGIC_RELEASE = 26           # reference edge that releases restart and clear in register mode
WHOLE_OFFSET_S = 0.0         # first error of the whole loop against the expected feedback edge

# In-lock runs
INLOCK_CYCLES = 10
INLOCK_OFFSET_S = 100e-12    # first error of each run against the expected feedback edge, late and early
INLOCK_GAP_MARGIN = 0.1      # of the aimed 2 INLOCK_OFFSET_S, for the edges' own scatter

# Logic in the deck
BRIDGE_DELAY = 10e-12        # adc_bridge, at most one time step more
BRIDGE_EDGE = 30e-12         # dac_bridge rise and fall
# Reference edge to a control at the PFD: the toggle flip-flop that makes the logic clock, its buffer and the
# control's own flip-flop, 0.75 ns in kit cells at tt. With tens of picoseconds here the PFD's clear was
# released inside its flip-flops' removal time and the releasing reference edge set up for a whole period.
LOGIC_DELAY = 0.75e-9
HOST = ROOT / "benches/rtl_host/loop_host.sv"
HOST_RUN = ROOT / "benches/rtl_host/loop_host_run.sv"
LOGIC_OUTPUTS = ["en", "band4", "band3", "band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0",
                 "preset", "clear", "restart", "arm", "lock", "dac6", "dac5", "dac4", "dac3", "dac2", "dac1",
                 "dac0"]
LOGIC_INPUTS = ["ref", "fb", "late", "win_low", "win_high"]
INVERTED = ("clear", "restart", "dac6")  # leave the host as complements, see loop_host.sv
# restart falls this long after the releasing reference edge
RELEASE_LAG = LOGIC_DELAY + BRIDGE_DELAY + BRIDGE_EDGE / 2

RUNS = {
    "whole": "every analog block on transistors, with the logic in the deck, started near lock with the "
             "reference after the release placed on the expected first feedback edge",
    "settling": "oscillator and dividers behavioural, fitted to this corner's band curve and divider delay; "
                "PFD, pump, filter, bias and window comparators on transistors, with the logic in the deck; "
                f"the reference {STEP_S * 1e9:g} ns earlier from edge {SETTLING_STEP_CYCLE} and back from edge "
                f"{SETTLING_BACK_CYCLE}",
    "inlock": f"whole top on transistors, {INLOCK_CYCLES} reference cycles from the lock point, "
              f"feedback started {INLOCK_OFFSET_S * 1e12:.0f} ps late in one run and early in the other, "
              "the early run placed from the late run's own first feedback edge",
}


# STIMULUS

def reference_edges(step_s=STEP_S, last_cycle=LAST_CYCLE, step_cycle=STEP_CYCLE, back_cycle=None, release_shift=0.0):
    """Rising edges of the reference; from STEP_CYCLE on they come step_s early, so the reference leads, and
    from BACK_CYCLE on they are back on their grid. Every edge after LOGIC_RELEASE is RELEASE_SHIFT later."""
    cycles = np.arange(last_cycle + 1)
    moved = (cycles >= step_cycle) & (cycles < (last_cycle + 1 if back_cycle is None else back_cycle))
    if back_cycle is not None and not step_cycle < back_cycle <= last_cycle:
        raise ValueError(f"the step back at edge {back_cycle} must follow the step at {step_cycle} within the run")
    if not (np.isfinite(release_shift) and abs(release_shift) < PERIOD / 2):
        raise ValueError(f"a shift of {release_shift!r} s after the release is not within half a period")
    return 2e-9 + cycles * PERIOD - np.where(moved, step_s, 0.0) + np.where(cycles > LOGIC_RELEASE, release_shift, 0.0)


def settling_steps():
    """(reference edge, step) of the settling run's step and of its step back."""
    return ((SETTLING_STEP_CYCLE, STEP_S), (SETTLING_BACK_CYCLE, -STEP_S))


def inlock_edges(shift_s):
    """Reference edges of an in-lock run, those after the releasing edge moved by SHIFT_S."""
    cycles = np.arange(LOGIC_RELEASE + INLOCK_CYCLES + 1)
    return 2e-9 + cycles * PERIOD + np.where(cycles > LOGIC_RELEASE, shift_s, 0.0)


def latency_shift(restart_latency_s, offset_s):
    """Shift of the edges after the release that puts the expected first feedback edge OFFSET_S after its own."""
    if not (np.isfinite(restart_latency_s) and PERIOD / 2 < restart_latency_s < 1.5 * PERIOD):
        raise ValueError(f"a restart latency of {restart_latency_s:.4g} s is not about one period")
    return placed_shift(RELEASE_LAG + restart_latency_s, offset_s)


def placed_shift(reach_s, offset_s):
    """Shift of the edges after the release that puts the first feedback edge OFFSET_S after its reference edge,
    REACH_S being the time from the releasing reference edge to the first feedback edge."""
    if not (np.isfinite(reach_s) and PERIOD / 2 < reach_s < 2 * PERIOD):
        raise ValueError(f"{reach_s:.4g} s from the releasing edge to the first feedback edge is not about a period")
    return reach_s - PERIOD - offset_s


def clock_pwl(rising, vdd):
    points = [(0.0, 0.0)]
    for edge in rising:
        fall = edge + PERIOD / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


# LOGIC

def compile_logic(band, folder, top="loop_host"):
    """The product RTL and the bench host compiled by Icarus for one band, as a .vvp file in FOLDER."""
    if shutil.which("iverilog") is None:
        raise ngspice.SimulationError("iverilog is not on PATH: the loop deck runs the logic in Icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ngspice.SimulationError(f"no RTL in {ROOT / 'rtl'}")
    sources.append(HOST)
    if top != "loop_host":
        sources.append(HOST_RUN)
    output = Path(folder).resolve() / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, "-P", f"{top}.BAND={band}", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return output


def host_start(text):
    """(band, trim) with which the host saw the logic start in register mode, from its log."""
    if re.search(r"(?im)^\s*error\b", text):
        raise ValueError("the host reported an error")
    found = re.findall(r"(?m)^loop_host: register mode at [-+\d.eE]+ ns, band (\d+), trim (\d+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"the host reported {len(found)} starts in register mode, not one")
    band, trim = (int(value) for value in found[0])
    if band > 31 or trim > 15:
        raise ValueError(f"band {band} or trim {trim} is out of range")
    return band, trim


def logic_start(band, folder):
    """(band, trim) that the logic starts with in register mode, from a run of the RTL alone."""
    program = compile_logic(band, folder, top="loop_host_run")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder,
                          stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"vvp failed: {done.stderr.strip()}")
    try:
        return host_start(done.stdout)
    except ValueError as error:
        raise ngspice.SimulationError(f"{error}: {done.stdout.strip()}") from None


def logic_bridges(program, vdd):
    """Deck lines that put the logic between the top's clocks and its control pins."""
    digital = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    plain = [name for name in LOGIC_OUTPUTS if name not in INVERTED and name != "lock"]
    lines = [
        f"asense [{' '.join(LOGIC_INPUTS)}] [{' '.join(f'{name}_d' for name in LOGIC_INPUTS)}] sense",
        f".model sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f"alogic [{' '.join(f'{name}_d' for name in LOGIC_INPUTS)}] [{digital}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay={LOGIC_DELAY:g}',
        f"adrive [{' '.join(f'{name}_d' for name in plain)}] [{' '.join(f'{name}_src' for name in plain)}] drive",
        f"adriveb [{' '.join(f'{name}_d' for name in INVERTED)}] [{' '.join(f'{name}_src' for name in INVERTED)}] drive_low",
        f".model drive dac_bridge out_low=0 out_high={vdd:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f".model drive_low dac_bridge out_low={vdd:g} out_high=0 t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        "alock [lock_d] [lock] drive",
    ]
    lines += [f"r{name} {name}_src {name} {SOURCE_OHMS}" for name in LOGIC_OUTPUTS if name != "lock"]
    lines += [f"cw{name} {name} vss {WIRE_F:g}" for name in ["ref", *LOGIC_OUTPUTS] if name != "lock"]
    return lines


# CORNER PARAMETERS

def cpu_seconds():
    """CPU time of this process and of its children that have ended."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def characterised(folder, other_temperatures, plant=True):
    """(corner parameters, details, CPU seconds) from benches.characterise."""
    details = {}
    started = cpu_seconds()
    found = characterise.characterise(folder, details, other_temperatures=other_temperatures, plant=plant)
    return found, details, cpu_seconds() - started


def corner_parameters(folder):
    """(block parameters of the corner with the logic's trim and the vctrl of 4.0 GHz, CPU seconds).

    The loop runs at the corner's temperature only, so the curves at -40 and 125 C are left out, as are
    the late window, hold delay and preset, which only the plant reads.
    """
    found, details, cpu = characterised(folder, other_temperatures=False, plant=False)
    runs = ", ".join(f"{name} {seconds:.1f}" for name, seconds in details.get("run_cpu_s", {}).items())
    print(f"characterisation CPU by run (s): {runs}")
    band, trim = logic_start(found["lock_band"], folder)
    if band != found["lock_band"]:
        raise ngspice.SimulationError(f"the logic started on band {band}, not {found['lock_band']}")
    return found | {"trim": trim, "vctrl_lock_v": details["vctrl_lock_v"]}, cpu


def corner_figures(found, vctrl_lock):
    """The corner's parameters that the model's figures rest on, at the lock band's 4.0 GHz point."""
    curve = found["curves"][f"{float(found['temp_c']):.1f}"][str(found["lock_band"])]
    gain = model.Curve(curve["vctrl_v"], curve["freq_hz"]).line(vctrl_lock)[1]
    return {"lock_band": found["lock_band"], "lock_band_vctrl_v": vctrl_lock, "lock_band_kvco_mhz_v": gain / 1e6,
            "r1_kohm": found["r1_ohm"] / 1e3, "c1_pf": found["c1_f"] * 1e12, "c2_pf": found["c2_f"] * 1e12,
            "overlap_ps": found["overlap_s"] * 1e12, "divider_delay_ps": found["divider_delay_s"] * 1e12}


def range_figures(found):
    """The vctrl range over which the lock band's curves were measured at every temperature."""
    try:
        band = str(found["lock_band"])
        grids = [table[band]["vctrl_v"] for table in found["curves"].values()]
    except (KeyError, TypeError) as missing:
        raise ValueError(f"the corner parameters lack the lock band's curves: {missing}") from None
    return {"curve_low_v": max(grid[0] for grid in grids), "curve_high_v": min(grid[-1] for grid in grids)}


def track_figures(found):
    """Drift of the lock band from -40 to 125 C at mid-rail, and the tracking DAC's reach and steps against it.

    The loop locks with the DAC at its reset code, so heating from a cold lock needs the reach towards code 0
    and cooling from a hot lock the reach towards code 127, each at least the whole drift. The reach is the
    smaller over the measured temperatures, and the step the largest frequency change of one code.
    """
    try:
        curves, track = found["curves"], found["track"]
        band = str(found["lock_band"])
        temps = sorted(curves, key=float)
        cold, hot = (curves[temp][band]["freq_hz"] for temp in (temps[0], temps[-1]))
        codes = np.asarray(track["codes"], float)
        shifts = [np.asarray(values, float) for values in track["shift_hz"].values()]
    except (KeyError, TypeError, ValueError) as missing:
        raise ValueError(f"the corner parameters lack the curves or the tracking table: {missing}") from None
    if float(temps[0]) > -40 or float(temps[-1]) < 125 or len(cold) != len(hot) or len(cold) % 2 == 0:
        raise ValueError("the drift needs curves at -40 and 125 C with a mid-rail level")
    if not shifts or any(values.shape != codes.shape for values in shifts) or codes.size < 2:
        raise ValueError("the tracking table needs one shift a code at every temperature")
    drift = cold[len(cold) // 2] - hot[len(hot) // 2]
    if not drift > 0:
        raise ValueError(f"the lock band gains {-drift / 1e6:.3g} MHz from -40 to 125 C, where it must lose some")
    down = min(values[0] for values in shifts)
    up = min(-values[-1] for values in shifts)
    step = max(np.max(np.abs(np.diff(values)) / np.diff(codes)) for values in shifts)
    return {"drift_mhz": drift / 1e6, "track_down_mhz": down / 1e6, "track_up_mhz": up / 1e6,
            "track_margin_mhz": (min(down, up) - drift) / 1e6, "track_spare_pct": 100 * (min(down, up) / drift - 1),
            "track_step_max_mhz": step / 1e6}


def loop_parameters(found):
    """Sampled-model parameters from the corner's parameters, at the logic's trim and on the lock band's curve."""
    curve = found["curves"][f"{float(found['temp_c']):.1f}"][str(found["lock_band"])]
    i_up, i_dn = found["icp_up_a"][found["trim"]], found["icp_dn_a"][found["trim"]]
    # Older corner files have no charge table and are taken as free of it.
    charge = found.get("zero_error_charge_c", [0.0] * len(found["icp_up_a"]))[found["trim"]]
    if "zero_error_charge_slope_f" in found:
        raise ValueError("zero_error_charge_table has replaced zero_error_charge_slope_f: characterise again")
    table = found.get("zero_error_charge_table")
    if table is not None:
        if not isinstance(table, dict) or not {"vctrl_v", "charge_c"} <= table.keys():
            raise ValueError("zero_error_charge_table needs vctrl_v and charge_c")
        table = model.ChargeTable(table["vctrl_v"], table["charge_c"])
    return model.LoopParameters(icp_a=i_up, mismatch=i_dn / i_up - 1, r1_ohm=found["r1_ohm"], c1_f=found["c1_f"],
                                c2_f=found["c2_f"], curve=model.Curve(curve["vctrl_v"], curve["freq_hz"]),
                                v0=found["vctrl_lock_v"], overlap_s=found["overlap_s"],
                                divider_delay_s=found["divider_delay_s"], zero_error_charge_c=charge,
                                zero_error_charge_table=table, zero_error_charge_v=found.get("zero_error_charge_v"))


# DECKS

def loop_deck(band, v_lock, vdd, program=None, edges=None):
    """The transistor deck around the top, or with PROGRAM None the behavioural stand-ins driven by sources."""
    edges = reference_edges() if edges is None else edges
    clock = [f"vrefsrc refsrc vss {clock_pwl(edges, vdd)}", f"rref refsrc ref {SOURCE_OHMS}"]
    if program is None:
        # The divider is released so that its first edge meets the next reference edge. The PFD stays
        # cleared until just after the releasing edge, which would otherwise set up for a whole period.
        restart = edges[RELEASE_CYCLE + 1] - BEHAVIOURAL_LATENCY
        clear = edges[RELEASE_CYCLE] + CLEAR_DELAY
        return "\n".join(clock + [
            f"vrestart restartsrc vss {level_pwl(restart, vdd, 0)}", f"rrestart restartsrc restart {SOURCE_OHMS}",
            f"vclear clearsrc vss {level_pwl(clear, vdd, 0)}", f"rclear clearsrc clear {SOURCE_OHMS}",
            f"vdd vdd 0 {vdd}", "vss vss 0 0",
            f"xosc ip in qp qn vctrl vdd vss vco_behavioural f0=4.0e9 kvco=-110e6 v0={v_lock}",
            "xdiv ip in restart fb vdd vss divider_behavioural",
            "xpfd ref fb clear up dn vdd vss pfd_behavioural",
            "xcp up dn vctrl vdd vss cp_behavioural",
            "xlpf vctrl vss lpf",
            f".ic v(vctrl)={v_lock}"])
    # The oscillator starts from rest when the logic enables it, and vctrl from the lock point.
    return "\n".join(clock + logic_bridges(program, vdd) + [
        f"vdd vdd 0 {vdd}", f"vddl vddl 0 {vdd}", "vss vss 0 0",
        "xtop en band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 dac6 dac5 dac4 dac3 dac2 dac1 dac0",
        "+ preset clear restart arm fb late win_low win_high ref iout ibout qout qbout vctrl vtrack vdd vss laitra",
        "xloadi iout vddl vss serializer_clock_load",
        "xloadib ibout vddl vss serializer_clock_load",
        "xloadq qout vddl vss serializer_clock_load",
        "xloadqb qbout vddl vss serializer_clock_load",
        f".ic v(vctrl)={v_lock} v(xtop.{FILTER_INNER})={v_lock} v(xtop.{characterise.PUMP_SENSE})={v_lock}"])


def standin_values(found):
    """Instance parameters of the fitted oscillator and dividers: the lock band's curve, delay and feeds."""
    curve = found["curves"][f"{float(found['temp_c']):.1f}"][str(found["lock_band"])]
    vctrl, frequency = np.asarray(curve["vctrl_v"], float), np.asarray(curve["freq_hz"], float)
    if vctrl.shape != (characterise.LEVELS,) or frequency.shape != vctrl.shape \
            or not np.all(np.isfinite(np.r_[vctrl, frequency])):
        raise ValueError(f"the stand-in takes the band's curve at {characterise.LEVELS} finite vctrl levels")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) >= 0):
        raise ValueError("the band's frequency must fall at every rising vctrl level")
    values = [found["divider_delay_s"], found["feed_ohm"], found["feed_f"]]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError("the divider delay and the feeds' branch must be finite and positive")
    points = [f"v{index}={level:.6g} f{index}={value:.9g}"
              for index, (level, value) in enumerate(zip(vctrl, frequency), start=1)]
    return " ".join(points + [f"delay={values[0]:.6g} rfeed={values[1]:.6g} cfeed={values[2]:.6g}"])


def settling_deck(found, vdd, program, edges):
    """The settling run's deck: the fitted stand-in, the corner's other blocks as in the top, and the logic.

    The tracking DAC and the output buffers are left out, because they feed only the oscillator and the
    serializer.
    """
    v_lock = found["vctrl_lock_v"]
    return "\n".join([f"vrefsrc refsrc vss {clock_pwl(edges, vdd)}", f"rref refsrc ref {SOURCE_OHMS}"]
                     + logic_bridges(program, vdd) + [
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias",
        "xbufferloads ibias_bufi ibias_bufq vss buffer_bias_loads",
        f"xoscdiv vctrl restart fb itail ibias_div vdd vss oscillator_divider_fitted {standin_values(found)}",
        "xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd",
        "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
        "xlpf vctrl vss lpf",
        "xvwin vctrl ref win_low win_high vdd vss vwin",
        f".ic v(vctrl)={v_lock} v({FILTER_INNER})={v_lock} v({characterise.PUMP_SENSE})={v_lock}"])


def run_loop(band, v_lock, vdd, folder, program=None, last_cycle=LAST_CYCLE, release_shift=0.0):
    """Whole loop, or with PROGRAM None the behavioural loop driven by sources, to the reference's LAST_CYCLE."""
    edges = reference_edges(last_cycle=last_cycle, release_shift=release_shift)
    body = loop_deck(band, v_lock, vdd, program, edges)
    if program is None:
        return simulate("loop", body, edges, folder, [BEHAVIOURAL], ["ref", "fb", "vctrl", "zero", "restart"],
                        FILTER_INNER)
    return simulate("loop", body, edges, folder, [COIL, OSCILLATOR, TOP, LOADS],
                    ["ref", "fb", "vctrl", "zero", "restart", "lock", "idd", "vtrack"], f"xtop.{FILTER_INNER}")


def simulate(name, body, edges, folder, includes, columns, inner, max_step=MAX_STEP):
    """(waveforms, log text) of a loop deck run a quarter period past its last reference edge."""
    stop = edges[-1] + PERIOD / 4
    probes = " ".join({"idd": "i(vdd)", "zero": f"v({inner})"}.get(column, f"v({column})") for column in columns)
    # XSPICE devices lower trtol to 1 for the whole circuit, which took 40 % more time points in a short
    # run of the top. The default of 7 keeps the accuracy of the loop driven by sources.
    control = ["set xtrtol=7", *SOLVER, f"tran 5p {stop:.6e} 0 {max_step:g}", f"wrdata {name}.txt {probes}",
               "rusage time"]
    text = ngspice.run(name, body, control, folder, includes=includes)
    return ngspice.read_wrdata(Path(folder) / f"{name}.txt", columns), text


# MEASUREMENTS

def release_edge(ref_edges, restart_falls):
    """Index of the reference edge that released the divider, the last one before restart's only fall."""
    ref = np.asarray(ref_edges, float)
    falls = np.asarray(restart_falls, float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("the reference edges must be finite and rise strictly")
    if falls.shape != (1,) or not np.isfinite(falls[0]):
        raise ValueError(f"restart must fall exactly once, not {falls.size} times")
    index = int(np.searchsorted(ref, falls[0])) - 1
    if index < 0 or index == ref.size - 1:
        raise ValueError("restart falls outside the reference edges")
    return index


def step_start(t_ref, error, step_time, time, vctrl, vc1):
    """(index, error, vctrl, C1 voltage, reading time) of the comparison one cycle before the step.

    The filter is read at that comparison's first edge, the end of the quiet part of the cycle.
    """
    t_ref, error = np.asarray(t_ref, float), np.asarray(error, float)
    if t_ref.ndim != 1 or t_ref.size < 2 or error.shape != t_ref.shape or not np.all(np.isfinite(error)):
        raise ValueError("one finite error is needed for each reference edge")
    index = int(np.argmin(np.abs(t_ref - (step_time - PERIOD))))
    if abs(t_ref[index] - (step_time - PERIOD)) > PERIOD / 4 or index + 1 == t_ref.size:
        raise ValueError("the comparisons do not cover the cycle before the step and the step")
    read_at = min(t_ref[index], t_ref[index] + error[index])
    if not time[0] <= read_at <= time[-1]:
        raise ValueError("the cycle before the step lies outside the waveform")
    return (index, float(error[index]), float(np.interp(read_at, time, vctrl)), float(np.interp(read_at, time, vc1)),
            float(read_at))


def settle_gap(error, index, cycles=OFFSET_CYCLES, final_cycles=measure.FINAL_CYCLES):
    """(mean error over CYCLES up to INDEX, before the step, less the mean of the last FINAL_CYCLES) in seconds."""
    error = np.asarray(error, float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise ValueError("the errors must be finite, one a cycle")
    if index + 1 < cycles or index + 1 + final_cycles > error.size:
        raise ValueError(f"the gap needs {cycles} cycles up to the step and {final_cycles} after it")
    return float(np.mean(error[index + 1 - cycles:index + 1]) - np.mean(error[-final_cycles:]))


def edge_counts(ref_edges, fb_edges, first, cycles):
    """Feedback edges within half a period of each of CYCLES reference edges from the one at index FIRST."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("the reference edges must be finite and rise strictly")
    if fb.ndim != 1 or not np.all(np.isfinite(fb)):
        raise ValueError("the feedback edges must be finite")
    if first < 0 or cycles < 1 or first + cycles > ref.size:
        raise ValueError(f"{cycles} reference edges from index {first} are not all in the run")
    half = np.median(np.diff(ref)) / 2
    return np.array([np.count_nonzero((fb >= edge - half) & (fb < edge + half))
                     for edge in ref[first:first + cycles]])


def held_vctrl(time, vctrl, vc1, c1, c2, at):
    """vctrl once the filter's charge has shared out between C1 and C2, at time AT."""
    time, vctrl, vc1 = (np.asarray(values, float) for values in (time, vctrl, vc1))
    if time.ndim != 1 or vctrl.shape != time.shape or vc1.shape != time.shape or time.size < 2:
        raise ValueError("vctrl and C1's voltage need one value a time point")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vc1)) and c1 > 0 and c2 > 0):
        raise ValueError("the voltages must be finite and both capacitances positive")
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:.4g} s lies outside the waveform")
    return float((c1 * np.interp(at, time, vc1) + c2 * np.interp(at, time, vctrl)) / (c1 + c2))


def correction(late, early, gap_s):
    """The correction's figures from the run whose feedback started late and the one where it started early.

    Each is (errors, held vctrl before the first comparison, after the last). The first errors must differ
    by the applied GAP_S. With the feedback late, up runs longer, which lowers vctrl and raises the
    frequency, so the late run's vctrl must end below the early run's and the gap between their errors must
    close.
    """
    (late_errors, late_before, late_after), (early_errors, early_before, early_after) = late, early
    late_errors, early_errors = np.asarray(late_errors, float), np.asarray(early_errors, float)
    if late_errors.ndim != 1 or late_errors.size < 2 or early_errors.shape != late_errors.shape:
        raise ValueError("both runs need the same number of errors, two or more")
    if not np.all(np.isfinite(np.r_[late_errors, early_errors, late_before, late_after, early_before, early_after])):
        raise ValueError("the errors and the held vctrl must be finite")
    if not gap_s > 0:
        raise ValueError("the applied gap must be positive")
    gap = late_errors - early_errors
    if abs(gap[0] - gap_s) > INLOCK_GAP_MARGIN * 2 * INLOCK_OFFSET_S:
        raise ValueError(f"the runs' first errors differ by {gap[0] * 1e12:.1f} ps, not the applied "
                         f"{gap_s * 1e12:.1f} ps")
    moved = (late_after - late_before) - (early_after - early_before)
    right = moved < 0 and gap[-1] < gap[0]
    return {"gap_start_ps": 1e12 * gap[0], "gap_end_ps": 1e12 * gap[-1], "correction_mv": 1e3 * moved,
            "sign_ok": int(right)}


# MODEL

def unwind(params, vc1, vctrl, duration):
    """(C1 voltage, vctrl) that the filter held DURATION earlier, with no pump current in between."""
    # With no current the total charge stays and vctrl - vc1 decays exponentially, which runs backwards
    # exactly with a negative duration.
    vc1_before, vctrl_before, _ = model.pump(params.r1_ohm, params.c1_f, params.c2_f, vc1, vctrl, 0.0, -duration)
    return vc1_before, vctrl_before


def model_run(params, start_error, start_vctrl, start_vc1, quiet_s, last_cycle=LAST_CYCLE, step_cycle=STEP_CYCLE,
              step_s=STEP_S):
    """Model errors from one cycle before the step to the last edge, from the transistor run's state there.

    The model starts quiet a period before its first comparison. The state was read QUIET_S into that
    period, so it is wound back over that time, and the model then meets it at the same instant.
    """
    if not 0 <= quiet_s <= PERIOD:
        raise ValueError(f"the state must be read within the period before the first comparison, not {quiet_s:.3g} s")
    vc1, vctrl = unwind(params, start_vc1, start_vctrl, quiet_s)
    response = model.step_response(params, step_s, cycles=last_cycle - step_cycle + 2, step_cycle=2,
                                   start_error_s=start_error, start_vctrl_v=vctrl, start_vc1_v=vc1)
    if response.slipped:
        raise ngspice.SimulationError("the model slipped a cycle")
    return response


def peak_sign(step_s):
    """+1 for a step that moves the reference earlier, so that the error jumps positive, -1 for one back."""
    if not (np.isfinite(step_s) and step_s != 0):
        raise ValueError(f"a step of {step_s!r} s has no sign")
    return 1 if step_s > 0 else -1


def step_response_figures(time, error, step_time, step_s):
    """(settling in us, peak in ps) of one response, the peak taken against the step's own sign."""
    settle = measure.settle_us(time, error, step_time, step_s)
    return settle, measure.peak_ps(time, error, step_time, sign=peak_sign(step_s))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def announce(run):
    print(f"run {run}: {RUNS[run]}")


# RUNS

def step_run(table, text, vdd, params, folder, last_cycle, power=True, steps=((STEP_CYCLE, STEP_S),)):
    """Figures of a run released by the logic and stepped at each of STEPS (reference edge, step), with the
    model started afresh from the transistor run's state one cycle before each step.

    Each step is read up to the edge before the next one. The run-wide figures come first, then each step's
    under the same names. A run in which a step has not settled before the next step or the last edge prints
    no agreement figures, so that their rows fail while the lock and power rows still get theirs.
    """
    wave = dict(zip(table, waves.rising_samples(*table.values())))
    t, vctrl, vc1 = wave["time"], wave["vctrl"], wave["zero"]
    ref_edges = measure.edges(t, wave["ref"], vdd)
    if ref_edges.size != last_cycle + 1:
        raise ngspice.SimulationError(f"{ref_edges.size} reference edges in the run, not {last_cycle + 1}")
    cycles = [cycle for cycle, _ in steps]
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])) or not 0 < cycles[0] <= cycles[-1] < last_cycle:
        raise ValueError(f"the steps at edges {cycles} must rise within the run's {last_cycle} edges")
    release_index = release_edge(ref_edges, waves.crossings(t, wave["restart"], vdd / 2, "fall"))
    if release_index + SETTLE_CYCLES > cycles[0]:
        raise ngspice.SimulationError(f"the loop was released at reference edge {release_index}, fewer than "
                                      f"{SETTLE_CYCLES} cycles before the step at edge {cycles[0]}")
    released = ref_edges[release_index]
    fb_edges = measure.edges(t, wave["fb"], vdd)
    fb_edges = fb_edges[fb_edges > released]
    t_ref, error = measure.phase_errors(ref_edges, fb_edges)
    ends = [ref_edges[cycle] - PERIOD / 2 for cycle in cycles[1:]] + [np.inf]
    locked = all(measure.lock_state(ref_edges[ref_edges < end], fb_edges[fb_edges < end])[0] for end in ends)

    write_csv(Path(folder) / "errors.csv", ["cycle", "time_s", "error_s"],
              [(cycle, f"{time_:.6e}", f"{value:.6e}") for cycle, (time_, value) in enumerate(zip(t_ref, error))])
    thin = max(1, t.size // 4000)
    write_csv(Path(folder) / "vctrl.csv", ["time_s", "vctrl_v", "vc1_v"],
              [(f"{time_:.6e}", f"{value:.6f}", f"{inner:.6f}")
               for time_, value, inner in zip(t[::thin], vctrl[::thin], vc1[::thin])])

    figures = {"locked": int(locked), "release_cycle": release_index, "first_error_ps": 1e12 * error[0],
               "final_offset_ps": 1e12 * np.mean(error[-measure.FINAL_CYCLES:]), "cpu_s": ngspice.cpu_seconds(text)}
    if "lock" in wave:
        figures["logic_lock"] = int(wave["lock"][-1] > vdd / 2)
    if power:
        figures["power_mw"] = 1e3 * measure.mean_power(t, vdd, -wave["idd"], ref_edges[-33], PERIOD, 32)

    # EACH STEP
    each, agreement = [], []
    for number, ((cycle, step_s), end) in enumerate(zip(steps, ends), 1):
        inside = t_ref < end
        t_span, error_span = t_ref[inside], error[inside]
        last = last_cycle if end == np.inf else cycles[number] - 1
        step_time = ref_edges[cycle]
        index, start_error, start_vctrl, start_vc1, read_at = step_start(t_span, error_span, step_time, t, vctrl,
                                                                         vc1)
        response = model_run(params, start_error, start_vctrl, start_vc1, read_at - (t_span[index] - PERIOD), last,
                             cycle, step_s)
        name = "model_errors.csv" if number == 1 else f"model_errors_{number}.csv"
        write_csv(Path(folder) / name, ["cycle", "time_s", "error_s"],
                  [(cycle, f"{time_:.6e}", f"{value:.6e}")
                   for cycle, (time_, value) in enumerate(zip(response.time_s, response.error_s))])
        before = error_span[max(0, index + 1 - OFFSET_CYCLES):index + 1]
        each.append({"offset_ps": 1e12 * np.mean(before), "settle_gap_ps": 1e12 * settle_gap(error_span, index),
                     "start_error_ps": 1e12 * start_error, "start_vctrl_v": start_vctrl, "start_vc1_v": start_vc1})

        # AGREEMENT
        # Both runs from the cycle before the step, so that only the responses to the step are compared.
        try:
            settle, peak = step_response_figures(t_span[index:], error_span[index:], step_time, step_s)
            model_settle, model_peak = step_response_figures(response.time_s, response.error_s,
                                                             response.step_time_s, step_s)
        except measure.Unsettled as unsettled:
            print(f"loop: no step figures: step {number} at edge {cycle}: {unsettled}", file=sys.stderr)
            agreement = None
            continue
        if agreement is not None:
            agreement.append({"settle_us": settle, "peak_ps": peak, "model_settle_us": model_settle,
                              "model_peak_ps": model_peak, "settle_error_pct": measure.error_pct(model_settle, settle),
                              "peak_error_pct": measure.error_pct(model_peak, peak)})
    return figures, [found | (agreement[place] if agreement else {}) for place, found in enumerate(each)]


def report_steps(steps, figures):
    """Each step's figures under the same names, after a line that names the step."""
    if len(steps) > 1:
        print("each step's figures follow under the same names, and every one is judged")
    for (cycle, step_s), found in zip(steps, figures):
        way = "earlier" if step_s > 0 else "later"
        print(f"step at edge {cycle}: reference {abs(step_s) * 1e12:.0f} ps {way}")
        report(found)


def inlock_run(found, vdd, folder, program, offset_s, shift_s):
    """(errors of the ten comparisons, held vctrl before the first and after the last), counts, power, CPU s
    and the time from the releasing reference edge to the first feedback edge, of a run whose edges after
    the release are moved by SHIFT_S."""
    edges = inlock_edges(shift_s)
    name = f"inlock_{'late' if offset_s > 0 else 'early'}"
    body = loop_deck(found["lock_band"], found["vctrl_lock_v"], vdd, program, edges)
    table, text = simulate(name, body, edges, folder, [COIL, OSCILLATOR, TOP, LOADS],
                           ["ref", "fb", "vctrl", "zero", "restart", "idd"], f"xtop.{FILTER_INNER}")
    t, ref, fb, vctrl, vc1, restart, idd = waves.rising_samples(*table.values())
    ref_edges = measure.edges(t, ref, vdd)
    if ref_edges.size != edges.size:
        raise ngspice.SimulationError(f"{ref_edges.size} reference edges in run {name}, not {edges.size}")
    release_index = release_edge(ref_edges, waves.crossings(t, restart, vdd / 2, "fall"))
    if release_index != LOGIC_RELEASE:
        raise ngspice.SimulationError(f"run {name} was released at reference edge {release_index}, "
                                      f"not {LOGIC_RELEASE}")
    fb_edges = measure.edges(t, fb, vdd)
    fb_edges = fb_edges[fb_edges > ref_edges[release_index]]
    if fb_edges.size == 0:
        raise ngspice.SimulationError(f"run {name} has no feedback edge after the release")
    reach = fb_edges[0] - ref_edges[release_index]
    counts = edge_counts(ref_edges, fb_edges, release_index + 1, INLOCK_CYCLES)
    power = measure.mean_power(t, vdd, -idd, ref_edges[release_index + 2], PERIOD, INLOCK_CYCLES - 2)
    cpu = ngspice.cpu_seconds(text)
    if np.any(counts != 1):
        return None, counts, power, cpu, reach
    _, error = measure.phase_errors(ref_edges[release_index + 1:], fb_edges)
    first = min(ref_edges[release_index + 1], fb_edges[0])
    before = held_vctrl(t, vctrl, vc1, found["c1_f"], found["c2_f"], first - EDGE)
    after = held_vctrl(t, vctrl, vc1, found["c1_f"], found["c2_f"], ref_edges[-1] + PERIOD / 8)
    return (error, before, after), counts, power, cpu, reach


def on_own_side(first_error_s, offset_s):
    """Whether a run's first error lies on the side of zero that OFFSET_S aims at, by half the aim or more."""
    if not (np.isfinite(first_error_s) and np.isfinite(offset_s) and offset_s != 0):
        raise ValueError("the first error and the aim must be finite, the aim not zero")
    return bool(first_error_s * np.sign(offset_s) >= abs(offset_s) / 2)


def inlock_figures(found, vdd, folder, program):
    """Count and correction of the two in-lock runs; inlock_ok is 1 when both are right.

    The late run is placed from the characterised restart latency. Every run is the same up to its first
    feedback edge, so the early run is placed from the late run's own time from the release to that edge,
    and the late run is made again from it when it did not start late. A run with a missing or doubled
    feedback edge gives no correction, and a run that starts on the wrong side of zero, or less than half
    its aim from it, sets inlock_ok to 0.
    """
    late_shift = latency_shift(found["restart_latency_s"], INLOCK_OFFSET_S)
    late = inlock_run(found, vdd, folder, program, INLOCK_OFFSET_S, late_shift)
    cpu, runs = late[3], 1
    reach = late[4]
    if late[0] is None or not on_own_side(late[0][0][0], INLOCK_OFFSET_S):
        late_shift = placed_shift(reach, INLOCK_OFFSET_S)
        late = inlock_run(found, vdd, folder, program, INLOCK_OFFSET_S, late_shift)
        cpu, runs = cpu + late[3], runs + 1
    early_shift = placed_shift(reach, -INLOCK_OFFSET_S)
    early = inlock_run(found, vdd, folder, program, -INLOCK_OFFSET_S, early_shift)
    cpu, runs = cpu + early[3], runs + 1

    counted = late[0] is not None and early[0] is not None
    figures = {"inlock_count_late": int(late[1].sum()), "inlock_count_early": int(early[1].sum()),
               "inlock_count_ok": int(counted), "inlock_reach_ns": 1e9 * reach,
               "inlock_reach_late_ns": 1e9 * late[4], "inlock_reach_early_ns": 1e9 * early[4]}
    sides = False
    if counted:
        first_late, first_early = late[0][0][0], early[0][0][0]
        sides = on_own_side(first_late, INLOCK_OFFSET_S) and on_own_side(first_early, -INLOCK_OFFSET_S)
        figures |= {"inlock_first_late_ps": 1e12 * first_late, "inlock_first_early_ps": 1e12 * first_early,
                    "inlock_sides_ok": int(sides)}
    if sides:
        # Both runs reach their first feedback edge alike, so the gap between their first errors is the
        # difference of their shifts.
        figures |= {f"inlock_{name}": value
                    for name, value in correction(late[0], early[0], early_shift - late_shift).items()}
    elif counted:
        print("loop: an in-lock run started on the wrong side of zero, or under half its aim from it",
              file=sys.stderr)
    figures |= {"inlock_power_mw": 1e3 * late[2], "inlock_runs": runs, "inlock_cpu_s": cpu}
    figures["inlock_ok"] = int(counted and sides and figures.get("inlock_sign_ok") == 1)
    return figures


def model_bench(folder, corner):
    """Cold lock, relock, margins and temperature hold of the logic around the plant, from this corner's blocks.

    A loop that never locks still prints its figures, so that its rows fail. Only a run that cannot be
    made raises.
    """
    from benches import model_runs

    found, details, cpu = characterised(folder, other_temperatures=True)
    (Path(folder) / f"{corner['name']}.json").write_text(json.dumps(found, indent=1) + "\n")
    (Path(folder) / f"{corner['name']}_details.json").write_text(json.dumps(details, indent=1) + "\n")
    figures = corner_figures(found, details["vctrl_lock_v"]) | range_figures(found) | track_figures(found) | \
        {"characterise_cpu_s": cpu}
    report(figures | model_runs.run(found, Path(folder) / "model_runs"))


def two_run_corners(text):
    """The corners named by --two-runs; tt is never among them, since lock_tt needs the whole loop."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names or len(set(names)) != len(names) or not all(re.fullmatch(r"\w+", name) for name in names):
        raise argparse.ArgumentTypeError(f"--two-runs takes corner names with commas between them, not {text!r}")
    if "tt" in names:
        raise argparse.ArgumentTypeError("tt always runs the whole loop")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--model", action="store_true",
                      help="characterise the corner and run the logic around the plant on its parameters")
    mode.add_argument("--behavioural", action="store_true",
                      help="close the loop on the behavioural stand-ins, driven by sources, with the plan's values")
    mode.add_argument("--two-runs", type=two_run_corners, default=[], metavar="CORNERS",
                      help="corners that take the settling run and the in-lock runs in place of the whole loop")
    args = parser.parse_args(argv)
    corner, folder = ngspice.corner(), ngspice.workdir()
    vdd = corner["vdd"]
    ngspice.netlist().read_text()
    if args.model:
        model_bench(folder, corner)
        return
    started = cpu_seconds()

    # CORNER PARAMETERS
    if args.behavioural:
        band, v_lock = -1, vdd / 2
        params = model.LoopParameters(kvco_hz_v=-110e6, icp_a=400e-6, r1_ohm=14e3, c1_f=16e-12, c2_f=1e-12, v0=v_lock)
        figures = {}
    else:
        found, cpu = corner_parameters(folder)
        (folder / f"{corner['name']}.json").write_text(json.dumps(found, indent=1) + "\n")
        band, v_lock = found["lock_band"], found["vctrl_lock_v"]
        params = loop_parameters(found)
        figures = {"band_code": band, "trim": found["trim"], "vctrl_lock_v": v_lock,
                   "kvco_mhz_v": params.gain_hz_v / 1e6, "icp_ua": params.icp_a * 1e6,
                   "pump_mismatch_pct": 100 * params.mismatch, "r1_kohm": params.r1_ohm / 1e3,
                   "c1_pf": params.c1_f * 1e12, "c2_pf": params.c2_f * 1e12,
                   "overlap_ps": params.overlap_s * 1e12, "divider_delay_ps": params.divider_delay_s * 1e12,
                   "zero_error_charge_fc": params.zero_error_charge_c * 1e15, "characterise_cpu_s": cpu}

    # MODEL MARGINS
    try:
        margin = model.sampled_margin(params)
    except ValueError as error:
        print(f"loop: no model margins: {error}", file=sys.stderr)
    else:
        figures |= {"model_bandwidth_mhz": margin["bandwidth_mhz"],
                    "model_phase_margin_deg": margin["phase_margin_deg"]}
    report(figures)

    # BEHAVIOURAL LOOP
    if args.behavioural:
        table, text = run_loop(band, v_lock, vdd, folder)
        figures, steps = step_run(table, text, vdd, params, folder, LAST_CYCLE, power=False)
        report(figures)
        report_steps(((STEP_CYCLE, STEP_S),), steps)
        return

    program = compile_logic(band, folder)
    if corner["name"] not in args.two_runs:
        # WHOLE LOOP
        announce("whole")
        shift = latency_shift(found["restart_latency_s"], WHOLE_OFFSET_S)
        report({"release_shift_ps": 1e12 * shift})
        table, text = run_loop(band, v_lock, vdd, folder, program, release_shift=shift)
        figures, steps = step_run(table, text, vdd, params, folder, LAST_CYCLE)
        report(figures)
        report_steps(((STEP_CYCLE, STEP_S),), steps)
        report({"total_cpu_s": cpu_seconds() - started})
        return

    # SETTLING RUN
    announce("settling")
    steps = settling_steps()
    edges = reference_edges(last_cycle=SETTLING_LAST_CYCLE, step_cycle=steps[0][0], back_cycle=steps[1][0])
    table, text = simulate("settling", settling_deck(found, vdd, program, edges), edges, folder, [SETTLING_STANDINS],
                           ["ref", "fb", "vctrl", "zero", "restart", "lock"], FILTER_INNER, SETTLING_MAX_STEP)
    settling, each = step_run(table, text, vdd, params, folder, SETTLING_LAST_CYCLE, power=False, steps=steps)
    settling["settling_locked"] = settling.pop("locked")
    report(settling)
    report_steps(steps, each)

    # IN-LOCK RUNS
    announce("inlock")
    inlock = inlock_figures(found, vdd, folder, program)
    report(inlock)
    print("locked: the settling run's lock before the step back and at its end, with the in-lock runs' count, "
          "sign and sides")
    report({"locked": int(settling["settling_locked"] and inlock["inlock_ok"]), "total_cpu_s": cpu_seconds() - started})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
