"""Quadrature error of the drawn oscillator core alone with its coils, started from rest."""

import re
import sys

import numpy as np

from benches import osc
from laitra import ngspice, waves

ROOT = ngspice.ROOT
BIAS = ROOT / "circuits/bias.sp"

CODES = 32
TARGET = 4.0e9

# TRACKING DAC AT RESET
DAC_RESET = 64
DAC_TOP = 127
TRACK_BOTTOM = 0.15          # vtrack at code 0, share of vdd
TRACK_SPAN = 0.70            # code 0 to code 127, share of vdd

# BAND READING
# Two codes, each kicked in its own short run and read as bench osc reads its table. The bank is linear in
# capacitance, so 1/f^2 is linear in the code and the two readings place the target and give the step there.
READ_CODES = (8, 24)
READ_HOLD = 20e-9
READ_WINDOW = 3e-9

# START FROM REST
# The enable rises at ENABLE_AT with no kick, so the core picks its own rotation. The lag is read over the
# last two windows of WINDOW_CYCLES cycles, which must agree.
ENABLE_AT = 1e-9
STOP = 170e-9
MAX_STEP = 5e-12             # 50 points a 4 GHz cycle, crossings interpolated
WINDOW_CYCLES = 96
LAG_DRIFT_DEG = 0.05
ENVELOPE_DRIFT = 0.01
MIN_AMPLITUDE = 0.2          # differential, V


# MEASUREMENTS

def cycle_phases(time, i_value, q_value, start, stop, edge="rise"):
    """Phase of Q in each I cycle that begins between START and STOP, in degrees from 0 to 360.

    A cycle runs from one zero crossing of I on EDGE to the next, and holds exactly one crossing of Q on the
    same edge, whose delay is taken as a share of that cycle. Q lagging I by a quarter period reads 90.
    """
    i_edges = waves.crossings(time, i_value, 0.0, edge)
    q_edges = waves.crossings(time, q_value, 0.0, edge)
    i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
    if i_edges.size < 3:
        raise ValueError(f"only {i_edges.size} crossings of I between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    inside = np.searchsorted(q_edges, i_edges[1:]) - np.searchsorted(q_edges, i_edges[:-1])
    if np.any(inside != 1):
        raise ValueError("Q misses or doubles a crossing within a cycle of I")
    q_edges = q_edges[np.searchsorted(q_edges, i_edges[:-1])]
    return 360 * (q_edges - i_edges[:-1]) / np.diff(i_edges)


def quadrature_lag_deg(time, i_value, q_value, start, stop):
    """Signed mean lag of Q behind I, from -180 to 180 degrees, over the rising and falling crossings."""
    phases = np.concatenate([cycle_phases(time, i_value, q_value, start, stop, edge) for edge in ("rise", "fall")])
    return float(np.angle(np.mean(np.exp(1j * np.radians(phases))), deg=True))


def iq_error_deg(lag_deg):
    """|LAG_DEG - 90| folded into 0 to 180 degrees."""
    if not np.isfinite(lag_deg):
        raise ValueError("the lag must be finite")
    return float(abs((lag_deg - 90.0 + 180.0) % 360.0 - 180.0))


def mean_amplitude(time, value, start, stop):
    """Mean of half the peak-to-peak over the whole cycles between START and STOP."""
    time, value = waves.trace(time, value)
    edges = waves.crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError("fewer than two whole cycles in the window")
    bounds = np.searchsorted(time, edges)
    return float(np.mean([np.ptp(value[first:last]) / 2 for first, last in zip(bounds[:-1], bounds[1:])]))


def settled_windows(time, i_value, q_value, cycles=WINDOW_CYCLES):
    """(start, middle, stop) of the last two windows of CYCLES rising crossings of I."""
    edges = waves.crossings(time, i_value, 0.0)
    if edges.size < 2 * cycles + 1:
        raise ValueError(f"I makes {max(edges.size - 1, 0)} cycles, fewer than {2 * cycles}")
    return edges[-2 * cycles - 1], edges[-cycles - 1], edges[-1]


def settled_lag(time, i_value, q_value, cycles=WINDOW_CYCLES, lag_drift=LAG_DRIFT_DEG, envelope_drift=ENVELOPE_DRIFT):
    """(lag over the last window of CYCLES cycles, its frequency, its amplitude), once the window before agrees."""
    time, i_value = waves.trace(time, i_value, "I")
    _, q_value = waves.trace(time, q_value, "Q")
    start, middle, stop = settled_windows(time, i_value, q_value, cycles)
    before = quadrature_lag_deg(time, i_value, q_value, start, middle)
    after = quadrature_lag_deg(time, i_value, q_value, middle, stop)
    if abs(after - before) > lag_drift:
        raise ValueError(f"the lag moves from {before:.3f} to {after:.3f} degrees between the last two windows")
    for name, value in (("I", i_value), ("Q", q_value)):
        earlier, later = mean_amplitude(time, value, start, middle), mean_amplitude(time, value, middle, stop)
        if not later >= MIN_AMPLITUDE:
            raise ValueError(f"tank {name} swings {later:.3f} V, too little for a sustained oscillation")
        if abs(later - earlier) > envelope_drift * later:
            raise ValueError(f"tank {name} envelope moves from {earlier:.3f} to {later:.3f} V between the last two "
                             "windows")
    return after, cycles / (stop - middle), mean_amplitude(time, i_value, middle, stop)


def read_tanks(path):
    """(time, I, Q) of a wrdata file of the two differential tank voltages."""
    try:
        table = ngspice.read_wrdata(path, ["i", "q"])
    except ValueError as failure:
        raise ngspice.SimulationError(f"{path} cannot be read: {failure}") from None
    time, i_value, q_value = waves.rising_samples(table["time"], table["i"], table["q"])
    try:
        waves.trace(time, i_value, "I")
        waves.trace(time, q_value, "Q")
    except ValueError as failure:
        raise ngspice.SimulationError(f"{path}: {failure}") from None
    return time, i_value, q_value


def band_fit(found):
    """(slope, intercept) of 1/f^2 against the code, from {code: frequency} of two codes or more."""
    codes = np.array(sorted(found), float)
    values = np.array([found[code] for code in sorted(found)], float)
    if codes.size < 2 or not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError("two codes or more with finite, positive frequencies are needed")
    if np.any(np.diff(values) >= 0):
        raise ValueError("the frequency does not fall as the code rises")
    slope, intercept = np.polyfit(codes, values ** -2.0, 1)
    return float(slope), float(intercept)


def fitted_frequency(fit, code):
    slope, intercept = fit
    return float((intercept + slope * code) ** -0.5)


def placed_code(fit, target=TARGET, codes=CODES):
    """Code whose fitted frequency lies nearest TARGET."""
    candidates = np.arange(codes)
    frequencies = np.array([fitted_frequency(fit, code) for code in candidates])
    return int(candidates[np.argmin(np.abs(frequencies - target))])


def nearer_code(fit, code, frequency, target=TARGET, codes=CODES):
    """CODE, or the neighbour that runs nearer TARGET, when CODE reads FREQUENCY and the fit gives the steps."""
    up = fitted_frequency(fit, code - 1) - fitted_frequency(fit, code) if code > 0 else np.inf
    down = fitted_frequency(fit, code) - fitted_frequency(fit, code + 1) if code < codes - 1 else np.inf
    if frequency - target > down / 2:
        return code + 1
    if target - frequency > up / 2:
        return code - 1
    return code


# DECK

def track_level(vdd):
    return vdd * (TRACK_BOTTOM + TRACK_SPAN * DAC_RESET / DAC_TOP)


def includes():
    """Coils, the oscillator level and the loads, and the bias block when the configuration holds no bias cell."""
    netlist = ngspice.netlist().read_text(errors="replace")
    bias = [] if re.search(r"(?im)^\s*\.subckt\s+bias\s", netlist) else [BIAS]
    return bias + osc.includes()


def deck(vdd, enable, code):
    """Bench osc's deck with vtrack held at the DAC's reset level."""
    body = osc.deck(vdd, enable, f"{vdd / 2:.6g}", code)
    track = f"vtrack vtrack vss {track_level(vdd):.6g}"
    lines = [line for line in body.splitlines() if not line.startswith(("rtrack_up ", "rtrack_down "))]
    if len(lines) != len(body.splitlines()) - 2:
        raise ngspice.SimulationError("bench osc's deck no longer holds the two vtrack resistors")
    return "\n".join(lines + [track])


# RUNS

def band_reading(vdd, folder):
    """{code: mid-rail frequency} of READ_CODES, each kicked and read over the end of its own run."""
    body = deck(vdd, None, READ_CODES[0]) + "\n" + osc.kick()
    control = ["option method=trap"]
    for code in READ_CODES:
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {READ_HOLD:g} 0 {osc.MAX_STEP:g}", f"wrdata core_read_{code}.txt v(ip,in) v(qp,qn)",
                    "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("core_read", body, control, folder, includes=includes())
    found = {}
    for code in READ_CODES:
        time, i_value, _ = read_tanks(folder / f"core_read_{code}.txt")
        found[code] = osc.settled_frequency(time, i_value, READ_HOLD - READ_WINDOW, READ_HOLD, f"code {code}")
    return found, ngspice.cpu_seconds(text)


def start_from_rest(vdd, code, folder):
    """(lag, frequency, amplitude) at CODE after the core's own start from the enable edge."""
    enable = f"pulse(0 {vdd} {ENABLE_AT:g} {osc.EDGE:g} {osc.EDGE:g} 1 2)"
    control = ["option method=trap", f"tran 5p {STOP:g} 0 {MAX_STEP:g}", f"wrdata core_start_{code}.txt v(ip,in) v(qp,qn)",
               "rusage time"]
    text = ngspice.run(f"core_start_{code}", deck(vdd, enable, code), control, folder, includes=includes())
    time, i_value, q_value = read_tanks(folder / f"core_start_{code}.txt")
    try:
        figures = settled_lag(time, i_value, q_value)
    except ValueError as failure:
        raise ngspice.SimulationError(f"code {code}: {failure}") from None
    return figures, ngspice.cpu_seconds(text)


# FIGURES

def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = ngspice.workdir()
    try:
        found, cpu = band_reading(vdd, folder)
        fit = band_fit(found)
        code = placed_code(fit)
        (lag, frequency, amplitude), start_cpu = start_from_rest(vdd, code, folder)
        cpu += start_cpu
        better = nearer_code(fit, code, frequency)
        if better != code:
            print(f"code {code} runs at {frequency / 1e9:.4f} GHz from rest, so code {better} is taken",
                  file=sys.stderr)
            code = better
            (lag, frequency, amplitude), start_cpu = start_from_rest(vdd, code, folder)
            cpu += start_cpu
        error = iq_error_deg(lag)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"core bench failed at {corner['name']}: {failure}", file=sys.stderr)
        return 1

    figures = {
        "band": code,
        "freq_ghz": frequency / 1e9,
        "amplitude_v": amplitude,
        "iq_lag_deg": lag,
        "iq_error_deg": error,
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
