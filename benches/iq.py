"""I/Q error at the buffer outputs into whole serializer flip-flops, and a start in the unwanted rotation."""

import os
import sys
from pathlib import Path

import numpy as np

from laitra import bands, ngspice, waves

ROOT = ngspice.ROOT
COIL = ROOT / "circuits/models/coil.sp"
OSCILLATOR = ROOT / "circuits/qvco.sp"
LOADS = ROOT / "benches/decks/serializer_load.sp"

CODES = 32
TARGET = 4.0e9
EDGE = 100e-12
SOURCE_OHMS = 200
OUTPUTS = ["iout", "ibout", "qout", "qbout"]
PAIRS = {"out": ("iout", "qout"), "outb": ("ibout", "qbout")}
MIN_AMPLITUDE = 0.2          # differential, V

# The largest step sets the density, 41 points a cycle at 4 GHz. In a hand run of the loaded deck at tt,
# tightened truncation control (trtol=0.35) took about 60 points a cycle, rejected over a quarter of its steps
# and 2.4 times the CPU of a 6.25 ps limit, and the two read the same I/Q error within 0.01 degree.
SOLVER = []
# KLU saves a fifth of the loaded run. Its operating point once hung at ff for codes 20 to 31 with the bias on,
# so the kicked runs without the flip-flops keep the default solver.
LOADED_SOLVER = ["option klu"]
MAX_STEP = 6e-12
POINTS_PER_CYCLE = 40

# BAND SEARCH
# Kicked runs with the bias already on. After the kick the frequency falls by about 1 % over some 30 ns while
# the varactor feeds settle, so the codes around the guess are stepped through in one run after a long first
# hold. The ends of the bank only place the guess and are read early, each in its own short run, because a
# step from code 0 to 31 stops the oscillation for some nanoseconds. The kick itself stopped code 0 of some
# mismatch samples for a few nanoseconds before it restarted, as late as 8.4 ns at tt, so the ends are read
# from 12 ns on.
KICK_AT = 0.2e-9
SEARCH_KICK_AMPS = 10e-3
ENDS_STOP = 16e-9
ENDS_WINDOW = 4e-9
# A code step that toggles band3 kicks the frequency up by 80 to 100 MHz, which decays over about 10 ns, so the
# codes run from the highest down and each later hold is 12 ns.
NEAR_HOLDS = (24e-9, 12e-9, 4e-9)        # first hold, later holds, measuring window at the end of each
SEARCH_ROUNDS = 4

# SETTLED START
# The loaded run starts with the tank nodes, the inverter rail and the trip bias at their mean over the band
# run's last window, then kicks the I tank alone, so that the coupling picks the rotation. Both tanks kicked a
# quarter period apart held a core with its coupling reversed in the rotation of the kick for 30 ns.
# After a bare kick the tank common mode sits about 0.12 V off its mean at tt, and swing and frequency were
# still moving 30 ns later. From the mean state, with both tanks kicked, a mismatch sample's I/Q error held
# within 0.04 degree from 6 ns on, 0.08 degree from a 40 ns bare-kick run.
STATE_NODES = ["ip", "in", "qp", "qn", "xosc.xcore.rail", "xosc.xcore.trip_i", "xosc.xcore.trip_q",
               "xosc.xcore.xi1", "xosc.xcore.xi2", "xosc.xcore.xq1", "xosc.xcore.xq2"]
SETTLED_KICK_AMPS = 8e-3     # about 0.6 pC, near the tank's settled swing
WINDOW_CYCLES = 8            # settling check window, then measuring window
FIRST_CHECK = 8e-9
CHECK_STEP = 2e-9
CHECKS = 11                  # the run ends at 30 ns at the latest
STOP_RULE_DRIFT = 0.015      # tank swing change 3 ns apart under which the run may end
# The outputs' product moves by less a degree than square waves would, so the rule is set well below the
# drift that is checked afterwards.
PHASE_RULE_DEG = 0.02        # output phase change 2 ns apart under which the run may end
ENVELOPE_DRIFT = 0.02        # between the two windows
PHASE_DRIFT_DEG = 0.1

# START IN THE UNWANTED ROTATION
UNWANTED_KICK_AMPS = 10e-3   # about 0.8 pC, near the tank's full swing
UNWANTED_FIRST_CHECK = 8e-9
UNWANTED_CHECK_STEP = 4e-9
UNWANTED_CHECKS = 63         # the run ends at 260 ns at the latest
LAG_CHECKS = 4               # checks 4 ns apart with Q lagging that end the run, 12 ns of edges
LEAD_EDGES = 4               # first edges of Q after the kicks that must show Q leading
FINAL_EDGES = 32


# MEASUREMENTS

def edge_phases(time, i_value, q_value, level, start=None, stop=None, strict=True):
    """(time of every rising edge of Q, its phase in degrees within the I cycle that holds it, 0 to 360).

    A cycle runs from a rising crossing of I at LEVEL to the next, and only the cycles that begin between START
    and STOP count. A phase is 360 (t_Q - t_I) / (cycle length), so Q lagging I by a quarter period gives 90
    and Q leading gives 270. When STRICT, a gap between two edges of either clock outside half to one and a
    half periods raises. Otherwise a cycle that holds no edge of Q gives NaN at its start.
    """
    i_edges = waves.crossings(time, i_value, level)
    q_edges = waves.crossings(time, q_value, level)
    if start is not None:
        i_edges = i_edges[i_edges >= start]
    if stop is not None:
        i_edges = i_edges[i_edges <= stop]
    if i_edges.size < 3:
        raise ValueError(f"only {i_edges.size} rising crossings of I in the window")
    q_edges = q_edges[(q_edges >= i_edges[0]) & (q_edges < i_edges[-1])]
    if strict:
        period = np.median(np.diff(i_edges))
        for name, edges in (("I", i_edges), ("Q", q_edges)):
            gaps = np.diff(edges)
            if edges.size < 2 or np.any(gaps > 1.5 * period) or np.any(gaps < 0.5 * period):
                raise ValueError(f"{name} misses or doubles an edge in the window")
    cycle = np.searchsorted(i_edges, q_edges, side="right") - 1
    phases = 360 * (q_edges - i_edges[cycle]) / (i_edges[cycle + 1] - i_edges[cycle])
    if strict:
        return q_edges, phases
    empty = np.setdiff1d(np.arange(i_edges.size - 1), cycle)
    times = np.concatenate([q_edges, i_edges[empty]])
    phases = np.concatenate([phases, np.full(empty.size, np.nan)])
    order = np.argsort(times, kind="stable")
    return times[order], phases[order]


def lagging(phases):
    """True where Q lags I by 45 to 135 degrees, nearer the wanted quarter period than in phase or Q leading."""
    phases = np.asarray(phases, float)
    with np.errstate(invalid="ignore"):
        return (phases > 45) & (phases < 135)


def mean_lag_deg(phases):
    """Circular mean of the cycle phases, from -180 to 180: positive when Q lags I."""
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ValueError("the mean lag needs two finite cycle phases or more")
    return float(np.angle(np.mean(np.exp(1j * np.radians(phases))), deg=True))


def iq_error_deg(lag_deg):
    """|phi + 90| folded into 0 to 180 degrees, phi = -LAG_DEG being the mean phase of Q's rising edges relative to I's.

    Q lagging I by a quarter period, the wanted rotation, gives phi = -90 and no error.
    """
    if not np.isfinite(lag_deg):
        raise ValueError("the lag must be finite")
    return float(abs((90.0 - lag_deg + 180.0) % 360.0 - 180.0))


def rotation(lag_deg):
    """1 when Q lags I (the wanted rotation), 0 when Q leads or runs in phase or in antiphase."""
    if not np.isfinite(lag_deg):
        raise ValueError("the lag must be finite")
    return int(lagging(lag_deg))


def worst(errors):
    """(name, value) of the largest error in a {name: error} table."""
    if not errors or not all(np.isfinite(value) for value in errors.values()):
        raise ValueError("the errors must be finite, one at least")
    name = max(errors, key=errors.get)
    return name, errors[name]


def envelope_drift(time, value, start, middle, stop):
    """Change of the mean cycle amplitude from [START, MIDDLE) to [MIDDLE, STOP), relative to the later one."""
    centres, amplitudes = bands.cycle_amplitudes(time, value)
    before = amplitudes[(centres >= start) & (centres < middle)]
    after = amplitudes[(centres >= middle) & (centres < stop)]
    if before.size < 4 or after.size < 4:
        raise ValueError("each envelope window needs four cycles or more")
    if not after.mean() > 0:
        raise ValueError("the envelope has no amplitude")
    return float(abs(after.mean() - before.mean()) / after.mean())


def points_per_cycle(time, start, stop, frequency):
    """Simulated time points a cycle between START and STOP."""
    time = np.asarray(time, float)
    if not (stop > start and frequency > 0):
        raise ValueError("the window and the frequency must be positive")
    return float(np.count_nonzero((time >= start) & (time <= stop)) / ((stop - start) * frequency))


def return_time(times, phases, since, final_edges=FINAL_EDGES):
    """Time from SINCE until Q lags I at that edge and every later one, or None if the last FINAL_EDGES do not all lag.

    A NaN phase (a cycle without an edge of Q) does not lag.
    """
    times, phases = np.asarray(times, float), np.asarray(phases, float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise ValueError("one phase an edge")
    if times.size < final_edges:
        raise ValueError(f"the run holds {times.size} edges, fewer than {final_edges}")
    late = lagging(phases)
    if not np.all(late[-final_edges:]):
        return None
    first = 0 if np.all(late) else times.size - np.argmin(late[::-1])
    return float(times[first] - since)


def predicted_code(f_first, f_last, target, codes=CODES):
    """Code nearest TARGET, from code 0 and the last code with 1/f^2 linear in the code (bank linear in capacitance)."""
    if not (f_first > f_last > 0 and target > 0):
        raise ValueError("the first code must run faster than the last, both positive")
    slope = (f_last ** -2 - f_first ** -2) / (codes - 1)
    return int(np.clip(np.rint((target ** -2 - f_first ** -2) / slope), 0, codes - 1))


class Unmeasured(ValueError):
    """A code next to the measured ones may run nearer the target."""

    def __init__(self, code, target):
        super().__init__(f"code {code} was not measured and may run nearer {target:.4g} Hz")
        self.code = code


def nearest_code(found, target, codes=CODES):
    """The code of {code: frequency} nearest TARGET.

    The frequency falls as the code rises, so a nearest code at the high end of the measured codes must already
    run below TARGET, and one at the low end above it, unless it is an end of the bank. Otherwise the next code
    out could be nearer, and Unmeasured names it.
    """
    if len(found) < 2 or not all(np.isfinite(value) and value > 0 for value in found.values()):
        raise ValueError("two band frequencies or more are needed, finite and positive")
    ordered = sorted(found)
    if np.any(np.diff(ordered) != 1):
        raise ValueError(f"codes {ordered} do not follow one another")
    if np.any(np.diff([found[code] for code in ordered]) >= 0):
        raise ValueError("the frequency does not fall at every measured code step")
    code = min(found, key=lambda key: abs(found[key] - target))
    if code == ordered[-1] and code != codes - 1 and found[code] > target:
        raise Unmeasured(code + 1, target)
    if code == ordered[0] and code != 0 and found[code] < target:
        raise Unmeasured(code - 1, target)
    return code


def next_codes(found, gap, target, codes=CODES):
    """Codes to measure next, from GAP outwards to one past the code that the measured codes place at TARGET.

    The measured ends give the bank's slope in 1/f^2 a code, so a core that runs well off the ends' guess (as in
    the other rotation) is reached in one more round rather than one code a round. The codes are listed from
    GAP outwards, so each step of the run is one code.
    """
    ordered = sorted(found)
    low, high = ordered[0], ordered[-1]
    if gap not in (low - 1, high + 1) or not 0 <= gap < codes:
        raise ValueError(f"code {gap} is not next to the measured codes {low} to {high}")
    if not (high > low and found[low] > found[high] > 0 and target > 0):
        raise ValueError("two measured codes are needed, the frequency falling as the code rises")
    slope = (found[high] ** -2 - found[low] ** -2) / (high - low)
    placed = int(np.rint(low + (target ** -2 - found[low] ** -2) / slope))
    if gap > high:
        last = int(np.clip(placed + 1, gap, codes - 1))
        return list(range(gap, last + 1))
    first = int(np.clip(placed - 1, 0, gap))
    return list(range(gap, first - 1, -1))


# DECK

def oscillator_line():
    return "xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco"


def cell_library():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ngspice.SimulationError("PDK_ROOT does not hold the sky130_fd_sc_hd netlist")
    return path


def deck(vdd, enable, code, loads, bits=None):
    """Bias, oscillator and both buffers, with the flip-flops last.

    A mismatch sample draws its device values in netlist order, so leaving out the trailing flip-flops
    keeps every other device of the sample as it is in the loaded run.
    """
    lines = [
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        f"venable enable vss {enable}", f"renable enable en {SOURCE_OHMS}",
        "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias",
        oscillator_line(),
        f"vctrl vctrl vss {vdd / 2:g}", f"vtrack vtrack vss {vdd / 2:g}",
        *(f"vband{bit} band{bit} vss {(bits or {}).get(bit, vdd if code >> bit & 1 else 0)}" for bit in range(5)),
        "xbufi ip in iout ibout ibias_bufi vdd vss cml2cmos",
        "xbufq qp qn qout qbout ibias_bufq vdd vss cml2cmos",
    ]
    if loads:
        lines += [f"xload_{node} {node} vdd vss serializer_load" for node in OUTPUTS]
    return "\n".join(lines)


def includes(loads):
    return ([cell_library()] if loads else []) + [COIL, OSCILLATOR] + ([LOADS] if loads else [])


def kicks(first, second, amps, delay):
    """Current pulses into the positive node of two tanks, the second DELAY after the first."""
    return "\n".join(
        f"ikick_{positive} {negative} {positive} pulse(0 {amps:g} {at:g} 20p 20p 60p 1)"
        for (positive, negative), at in ((first, KICK_AT), (second, KICK_AT + delay)))


def transient(stop):
    return [*SOLVER, f"tran 5p {stop:g} 0 {MAX_STEP:g}"]


def read(path, columns):
    table = ngspice.read_wrdata(path, columns)
    values = waves.rising_samples(table["time"], *(table[name] for name in columns))
    return dict(zip(["time", *columns], values))


# RUNS

def end_frequencies(vdd, folder):
    """Mid-rail frequency of codes 0 and 31 early after a kick, one short run each, without the flip-flops."""
    body = deck(vdd, f"{vdd}", 0, loads=False)
    body += "\n" + kicks(("ip", "in"), ("qp", "qn"), SEARCH_KICK_AMPS, 0.25 / TARGET)
    control = []
    for code in (0, CODES - 1):
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [*transient(ENDS_STOP), f"wrdata iq_band_ends_{code}.txt v(ip,in)", "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("iq_band_ends", body, control, folder, includes=includes(False))
    found = {}
    for code in (0, CODES - 1):
        wave = read(folder / f"iq_band_ends_{code}.txt", ["i"])
        found[code] = held_frequency(wave, ENDS_STOP - ENDS_WINDOW, ENDS_STOP, f"code {code}")
    return found, ngspice.cpu_seconds(text)


def band_frequencies(vdd, codes, folder, name):
    """Mid-rail frequency of each code at the end of its hold, in one kicked run without the flip-flops."""
    first_hold, hold, window = NEAR_HOLDS
    codes = sorted(codes, reverse=True)
    ends = first_hold + hold * np.arange(len(codes))
    bits = {}
    for bit in range(5):
        levels = [vdd if code >> bit & 1 else 0 for code in codes]
        points = [(0.0, levels[0])]
        for end, level in zip(ends, levels[1:]):
            points += [(end, points[-1][1]), (end + EDGE, level)]
        bits[bit] = "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
    body = deck(vdd, f"{vdd}", codes[0], loads=False, bits=bits)
    body += "\n" + kicks(("ip", "in"), ("qp", "qn"), SEARCH_KICK_AMPS, 0.25 / TARGET)
    probes = " ".join(f"v({node})" for node in STATE_NODES)
    control = [*transient(ends[-1]), f"wrdata {name}.txt v(ip,in) {probes}", "rusage time"]
    text = ngspice.run(name, body, control, folder, includes=includes(False))
    wave = read(folder / f"{name}.txt", ["i", *STATE_NODES])
    found = {code: held_frequency(wave, end - window, end, f"code {code}") for code, end in zip(codes, ends)}
    return found, state_means(wave, ends[-1] - window, ends[-1]), ngspice.cpu_seconds(text)


def state_means(wave, start, stop):
    """{node: mean voltage} of STATE_NODES over the whole I cycles between START and STOP."""
    edges = waves.crossings(wave["time"], wave["i"], 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ngspice.SimulationError("the band run's last window holds fewer than two cycles")
    time = np.linspace(edges[0], edges[-1], 50 * (edges.size - 1) + 1)
    return {node: float(np.interp(time, wave["time"], wave[node]).mean()) for node in STATE_NODES}


def held_frequency(wave, start, stop, what):
    centres, amplitudes = bands.cycle_amplitudes(wave["time"], wave["i"])
    inside = amplitudes[(centres >= start) & (centres <= stop)]
    if inside.size < 3 or inside.min() < MIN_AMPLITUDE:
        raise ngspice.SimulationError(f"{what} does not hold its oscillation after the kick")
    return waves.frequency(wave["time"], wave["i"], 0.0, start=start, stop=stop)


def lock_band(vdd, folder):
    """Code nearest 4.0 GHz: the bank's ends place a guess, then codes around it are measured settled.

    The ends are read while the frequency is still about 1 % high, which places the guess one code or so too
    high, so two codes below it are measured and one above. A guess that is off by more gets, in the next
    round, the codes out to where the measured codes' slope places the target. The last band run's mean state over its last window is returned too.
    """
    ends, cpu = end_frequencies(vdd, folder)
    guess = predicted_code(ends[0], ends[CODES - 1], TARGET)
    codes = [code for code in (guess, guess - 1, guess - 2, guess + 1) if 0 <= code < CODES]
    found = {}
    for attempt in range(SEARCH_ROUNDS):
        more, state, round_cpu = band_frequencies(vdd, codes, folder, f"iq_band_{attempt}")
        found |= more
        cpu += round_cpu
        try:
            return nearest_code(found, TARGET), state, cpu
        except Unmeasured as gap:
            codes = next_codes(found, gap.code, TARGET)
    raise ngspice.SimulationError(f"no code nearest {TARGET:.4g} Hz after {SEARCH_ROUNDS} rounds of the search")


def run_until(test, first, step, checks, setup=()):
    """Control lines that run the transient in STEP pieces after FIRST until the lines of TEST leave done = 1.

    At most CHECKS pieces are run. The loop only ends the run early, and decides nothing: what it looked
    for is checked again on the written waves.
    """
    return [*setup, f"stop when time > {first:g}", f"tran 5p {first + step * checks:g} 0 {MAX_STEP:g}",
            f"let t_check = {first:g}", "let n_check = 0", f"while n_check < {checks}", "let done = 1", *test,
            "if done = 1", "break", "end", f"let t_check = t_check + {step:g}", "delete all",
            "stop when time > $&t_check", "resume", "let n_check = n_check + 1", "end"]


def envelope_test():
    """Control lines that clear done while the tank swing still moves.

    The peak-to-peak swing of ip and qp is read over 1 ns at 4 ns, 2.5 ns and just before the check, and any
    two neighbours that differ by more than STOP_RULE_DRIFT clear done. Short windows keep a swing that is
    still growing out of the earliest one. The measures are first reset to values that no two real swings
    match, so that a failed measure cannot end the run.
    """
    lines = []
    for tank in ("v(ip)", "v(qp)"):
        for name, back, reset in (("swing_a", 4e-9, -10), ("swing_b", 2.5e-9, -1), ("swing_c", 1e-9, 10)):
            lines += [f"let from_{name} = t_check - {back:g}", f"let to_{name} = from_{name} + 1n",
                      f"let {name} = {reset}",
                      f"meas tran {name} pp {tank} from=$&from_{name} to=$&to_{name}"]
        lines += [f"if swing_c < {2 * MIN_AMPLITUDE} or abs(swing_b - swing_a) > {STOP_RULE_DRIFT} * swing_c "
                  f"or abs(swing_c - swing_b) > {STOP_RULE_DRIFT} * swing_c", "let done = 0", "end"]
    return lines


def phase_test(vdd):
    """Control lines that clear done while the phase of either output pair still moves.

    The phase is read as the mean product of the two outputs about vdd/2 over WINDOW_CYCLES whole cycles of I,
    once from 4.8 ns and once from 2.5 ns before the check. For square waves that mean moves by (vdd/2)^2 / 90 a degree.
    The measures are first reset as in envelope_test. ngspice.run fails a run whose log holds an error, and a
    measure of edges fails before the outputs switch, so these lines run only once the envelope holds still.
    """
    half = vdd / 2
    lines = []
    for i_node, q_node in PAIRS.values():
        lines += [f"let iq_product = (v({i_node}) - {half:g}) * (v({q_node}) - {half:g})"]
        for name, back, reset in (("product_a", 4.8e-9, -10), ("product_b", 2.5e-9, 10)):
            lines += [f"let from_{name} = t_check - {back:g}", f"let edge_{name} = -1", f"let end_{name} = -1",
                      f"meas tran edge_{name} when v({i_node})={half:g} rise=1 from=$&from_{name}",
                      f"meas tran end_{name} when v({i_node})={half:g} rise={WINDOW_CYCLES + 1} from=$&from_{name}",
                      f"let {name} = {reset}",
                      f"meas tran {name} avg iq_product from=$&edge_{name} to=$&end_{name}"]
        lines += [f"if abs(product_b - product_a) > {PHASE_RULE_DEG * half ** 2 / 90:.6g}", "let done = 0", "end"]
    return lines


def lag_test(frequency):
    """Control lines that clear done until Q has lagged I at the last LAG_CHECKS checks in a row.

    The lag is read from the last rising crossings of both tanks. The crossings are reset to equal times
    first, which reads as no lag, so that a failed measure cannot end the run.
    """
    return ["let tank_i = v(ip) - v(in)", "let tank_q = v(qp) - v(qn)", "let rise_i = 0", "let rise_q = 0",
            "meas tran rise_i when tank_i=0 rise=last", "meas tran rise_q when tank_q=0 rise=last",
            f"let lag = (rise_q - rise_i) * {360 * frequency:.6g}",
            "if lag < 0", "let lag = lag + 360", "end",
            "if lag > 45 and lag < 135", "let streak = streak + 1", "else", "let streak = 0", "end",
            f"if streak < {LAG_CHECKS}", "let done = 0", "end"]


def settled_start(vdd, code, state, folder):
    """Loaded run from the band run's mean state and a kick into tank I, until envelope and phase hold."""
    body = deck(vdd, f"{vdd}", code, loads=True)
    body += "\n" + "\n".join(f".ic v({node})={value:.6g}" for node, value in state.items())
    body += f"\nikick_ip in ip pulse(0 {SETTLED_KICK_AMPS:g} {KICK_AT:g} 20p 20p 60p 1)"
    columns = ["i", "q", *OUTPUTS]
    run = run_until([*envelope_test(), "if done = 1", *phase_test(vdd), "end"], FIRST_CHECK, CHECK_STEP, CHECKS)
    control = [*LOADED_SOLVER, *run,
               f"wrdata iq_settled.txt v(ip,in) v(qp,qn) {' '.join(OUTPUTS)}", "rusage time"]
    text = ngspice.run("iq_settled", body, control, folder, includes=includes(True))
    wave = read(folder / "iq_settled.txt", columns)
    return settled_figures(wave, vdd), ngspice.cpu_seconds(text)


def settled_figures(wave, vdd):
    """Settling checks over the last two windows of WINDOW_CYCLES I cycles, then the figures over the last one."""
    time, level = wave["time"], vdd / 2
    edges = waves.crossings(time, wave["iout"], level)
    if edges.size < 2 * WINDOW_CYCLES + 1:
        raise ngspice.SimulationError(f"the buffer output makes {edges.size} cycles, too few to check and measure")
    start, middle, stop = edges[-2 * WINDOW_CYCLES - 1], edges[-WINDOW_CYCLES - 1], edges[-1]
    frequency = WINDOW_CYCLES / (stop - middle)

    for tank in ("i", "q"):
        drift = envelope_drift(time, wave[tank], start, middle, stop)
        if drift > ENVELOPE_DRIFT:
            raise ngspice.SimulationError(f"tank {tank.upper()} envelope still moves by {100 * drift:.1f} % "
                                          f"between the last two windows")
    density = points_per_cycle(time, middle, stop, frequency)
    if density < POINTS_PER_CYCLE:
        raise ngspice.SimulationError(f"the measuring window holds {density:.0f} points a cycle")

    lags, errors = {}, {}
    for name, (i_node, q_node) in PAIRS.items():
        _, before = edge_phases(time, wave[i_node], wave[q_node], level, start, middle)
        _, after = edge_phases(time, wave[i_node], wave[q_node], level, middle, stop)
        drift = abs(iq_error_deg(mean_lag_deg(after)) - iq_error_deg(mean_lag_deg(before)))
        if drift > PHASE_DRIFT_DEG:
            raise ngspice.SimulationError(f"the I/Q error of {i_node} and {q_node} still moves by {drift:.2f} "
                                          f"degrees between the last two windows")
        lags[name] = mean_lag_deg(after)
        errors[name] = iq_error_deg(lags[name])
    _, tank_phases = edge_phases(time, wave["i"], wave["q"], 0.0, middle, stop)
    centres, amplitudes = bands.cycle_amplitudes(time, wave["i"])
    return {
        "lags": lags, "errors": errors, "frequency": frequency, "settled": stop,
        "amplitude": float(amplitudes[(centres >= middle) & (centres < stop)].mean()),
        "tank_error": iq_error_deg(mean_lag_deg(tank_phases)),
    }


def start_in_unwanted_rotation(vdd, code, frequency, folder):
    """Bias on, the Q tank kicked a quarter period before the I tank, so Q leads; the time until Q lags again.

    The flip-flops are left out: they sit behind the buffers, whose loads on the tanks stay, and take most
    of the CPU time. The rotation is read at the tanks. The run ends once Q has lagged at LAG_CHECKS checks
    in a row, or at 260 ns. While the tanks grow, the start is drawn towards the unwanted rotation, and at ss
    it came within about 0.1 degree of it. That rotation is only weakly unstable there, the offset growing
    e-fold in 15 to 19 ns, so the core sat in it for some 100 ns before it tipped over.
    """
    body = deck(vdd, f"{vdd}", code, loads=False)
    body += "\n" + kicks(("qp", "qn"), ("ip", "in"), UNWANTED_KICK_AMPS, 0.25 / frequency)
    run = run_until(lag_test(frequency), UNWANTED_FIRST_CHECK, UNWANTED_CHECK_STEP, UNWANTED_CHECKS,
                    setup=["let streak = 0"])
    control = [*SOLVER, *run, "wrdata iq_unwanted.txt v(ip,in) v(qp,qn)", "rusage time"]
    text = ngspice.run("iq_unwanted", body, control, folder, includes=includes(False))
    wave = read(folder / "iq_unwanted.txt", ["i", "q"])

    kicked = KICK_AT + 0.25 / frequency
    times, phases = edge_phases(wave["time"], wave["i"], wave["q"], 0.0, start=kicked + 1 / frequency,
                                strict=False)
    returned = return_time(times, phases, kicked)
    with np.errstate(invalid="ignore"):
        leading = np.all((phases[:LEAD_EDGES] > 225) & (phases[:LEAD_EDGES] < 315))
    if returned is not None and not leading:
        raise ngspice.SimulationError("the kicks did not start the oscillator with Q leading I")
    return returned, ngspice.cpu_seconds(text)


# FIGURES

def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = ngspice.workdir()
    # A mismatch sample is judged on its I/Q error alone, so it leaves out the unwanted rotation's long run.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        code, state, search_cpu = lock_band(vdd, folder)
        settled, settled_cpu = settled_start(vdd, code, state, folder)
        returned, unwanted_cpu = None, 0.0
        if not sample:
            returned, unwanted_cpu = start_in_unwanted_rotation(vdd, code, settled["frequency"], folder)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"iq bench failed at {corner['name']}: {failure}", file=sys.stderr)
        return 1

    _, error = worst(settled["errors"])
    figures = {
        "band": code,
        "freq_ghz": settled["frequency"] / 1e9,
        "amplitude_v": settled["amplitude"],
        "settled_ns": settled["settled"] * 1e9,
        "iq_error_deg": error,
        "iq_error_out_deg": settled["errors"]["out"],
        "iq_error_outb_deg": settled["errors"]["outb"],
        "iq_lag_deg": settled["lags"]["out"],
        "tank_iq_error_deg": settled["tank_error"],
        "rotation": rotation(settled["lags"]["out"]),
    }
    if not sample:
        figures["returns_to_lag"] = 0 if returned is None else 1
    if returned is not None:
        figures["return_ns"] = returned * 1e9
    figures["cpu_s"] = search_cpu + settled_cpu + unwanted_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
