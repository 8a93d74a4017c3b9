"""Band table, gain, start-up, rotation, envelope and supply pushing of the quadrature oscillator with its coils."""

import sys

import numpy as np

from laitra import bands, ngspice, waves

ROOT = ngspice.ROOT
COIL = ROOT / "circuits/models/coil.sp"
OSCILLATOR = ROOT / "circuits/qvco.sp"
DIVIDER = ROOT / "circuits/div2_cml.sp"
BUFFER = ROOT / "circuits/cml2cmos.sp"

CODES = 32
TARGET = 4.0e9
MAX_STEP = 7e-12             # 36 points a 4 GHz cycle
EDGE = 100e-12
KICK_S = 0.2e-9
DELTA_V = 0.05               # half the vctrl difference of a gain point
MIN_AMPLITUDE = 0.2          # differential, V

# ENVELOPE
# Each bin is longer than the period of the slowest band at any corner, so it holds a whole cycle, and it
# needs no zero crossing, so a dead stretch reads as a small envelope.
ENVELOPE_BIN = 0.3e-9
SETTLED_BINS = 8
SETTLED_SPREAD = 0.03        # largest (max - min) / mean of the bins in a measuring window
WINDOW = 3e-9                # every frequency is read over the last WINDOW of its hold

# TABLE
# After the kick the amplitude can collapse and recover for up to 14 ns at -40 C, and the varactor feeds follow
# a vctrl step within about 10 ns, so the holds are that long and only their last 3 ns are read.
FIRST_HOLD = 20e-9
HOLD = 12e-9

# START-UP AND GAIN
# Mid-rail from the enable edge, then the gain points. The lower level of each point follows a large step from
# the last point, so it is held twice and read in its second hold.
ENABLE_AT = 1e-9
START_HOLD = 110e-9
FINAL_WINDOW = 20e-9

# DISTURBANCE
# After the kick at 0.4 V: vctrl across the whole control range and back, then the supply down by 5 % and back.
DISTURB_FIRST_HOLD = 24e-9
DISTURB_HOLD = 16e-9
SUPPLY_DROP = 0.05
STEPS = ["vctrl_up", "vctrl_down", "supply_down", "supply_up"]

# PUSHING
# Two runs from the kick, at vdd - PUSH_STEP_V and vdd + PUSH_STEP_V. The frequency still creeps for tens of
# nanoseconds after the kick at -40 C, so the pushing is read in two late windows, which must agree.
PUSH_STEP_V = 0.025
PUSH_HOLD = 60e-9
PUSH_WINDOW = 4e-9
PUSH_AGREEMENT = 0.1         # share of the later reading, or PUSH_FLOOR_HZ_V if that is larger
PUSH_FLOOR_HZ_V = 2e6

# The real divider and buffers load the tanks. False puts a 30 fF stand-in on each input instead.
REAL_LOADS = True


class Unsettled(ValueError):
    pass


# MEASUREMENTS

def envelope(time, value, width=ENVELOPE_BIN):
    """(bin centres, half the peak-to-peak in each bin) over consecutive bins of WIDTH from the first sample."""
    time, value = waves.trace(time, value)
    if not width > 0:
        raise ValueError("the bin width must be positive")
    count = int((time[-1] - time[0]) // width)
    if count < 1:
        raise ValueError("the signal is shorter than one bin")
    index = ((time - time[0]) // width).astype(int)
    centres, amplitudes = [], []
    for number in range(count):
        inside = value[index == number]
        if inside.size < 8:
            raise ValueError(f"bin {number} holds {inside.size} samples, too few for its peak")
        centres.append(time[0] + (number + 0.5) * width)
        amplitudes.append(np.ptp(inside) / 2)
    return np.array(centres), np.array(amplitudes)


def _bins(centres, amplitudes, start, stop):
    centres, amplitudes = np.asarray(centres, float), np.asarray(amplitudes, float)
    if centres.ndim != 1 or centres.shape != amplitudes.shape:
        raise ValueError("centres and amplitudes need the same length")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(amplitudes))) or np.any(amplitudes < 0):
        raise ValueError("the envelope must be finite and not negative")
    if not stop > start:
        raise ValueError("the window must end after it starts")
    return amplitudes[(centres >= start) & (centres <= stop)]


def settled_level(centres, amplitudes, start, stop, bins=SETTLED_BINS, spread=SETTLED_SPREAD):
    """Mean envelope between START and STOP, which must hold BINS bins or more within SPREAD of their mean."""
    inside = _bins(centres, amplitudes, start, stop)
    if inside.size < bins:
        raise Unsettled(f"{inside.size} envelope bins between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                        f"fewer than {bins}")
    level = inside.mean()
    if not level > 0:
        raise Unsettled(f"no oscillation between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    moved = (inside.max() - inside.min()) / level
    if moved > spread:
        raise Unsettled(f"the envelope moves by {100 * moved:.1f} % between {start * 1e9:.1f} and "
                        f"{stop * 1e9:.1f} ns, more than {100 * spread:.0f} %")
    return float(level)


def dip_ratio(centres, amplitudes, start, stop, settled):
    """Lowest envelope between START and STOP as a share of SETTLED."""
    if not (np.isfinite(settled) and settled > 0):
        raise ValueError("the settled envelope must be positive")
    inside = _bins(centres, amplitudes, start, stop)
    if inside.size == 0:
        raise ValueError(f"no envelope bin between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(inside.min() / settled)


def worst_step(ratios):
    """(key, ratio) of the smallest of RATIOS, a dict keyed by (code, step number)."""
    if not ratios:
        raise ValueError("no step was measured")
    key = min(ratios, key=ratios.get)
    return key, ratios[key]


def supply_pushing(f_low_supply, f_high_supply, low_supply, high_supply):
    """Signed frequency change for a supply change, Hz/V, from two runs at LOW_SUPPLY and HIGH_SUPPLY."""
    values = np.array([f_low_supply, f_high_supply, low_supply, high_supply], float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError("the frequencies and supplies must be finite and positive")
    if not high_supply > low_supply:
        raise ValueError("the high supply must lie above the low one")
    return float((f_high_supply - f_low_supply) / (high_supply - low_supply))


def settled_pushing(earlier, later, agreement=PUSH_AGREEMENT, floor=PUSH_FLOOR_HZ_V):
    """LATER, a pushing read in the last window, once it agrees with EARLIER, read in the window before."""
    if not (np.isfinite(earlier) and np.isfinite(later)):
        raise ValueError("the pushing readings must be finite")
    if abs(later - earlier) > max(agreement * abs(later), floor):
        raise Unsettled(f"the pushing moves from {earlier / 1e6:.1f} to {later / 1e6:.1f} MHz/V between its "
                        "last two windows")
    return float(later)


def mean_current(time, current, start, stop):
    """Mean of CURRENT over START to STOP, by the trapezoidal rule on the simulator's own steps."""
    time, current = waves.trace(time, current, "current")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, current), points) / (stop - start))


def lock_point(levels, frequencies, target):
    """vctrl at which a band, falling with vctrl through LEVELS, reaches TARGET, by linear interpolation."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.ndim != 1 or levels.shape != frequencies.shape or levels.size < 2:
        raise ValueError("levels and frequencies need the same length, two points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("levels and frequencies must be finite and the frequencies positive")
    if not (np.all(np.diff(levels) > 0) and np.all(np.diff(frequencies) < 0)):
        raise ValueError("the band must fall as vctrl rises through rising levels")
    if not frequencies[-1] <= target <= frequencies[0]:
        raise ValueError(f"the band spans {frequencies[-1] / 1e9:.4f} to {frequencies[0] / 1e9:.4f} GHz, "
                         f"not {target / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies[::-1], levels[::-1]))


# DECK

def loads():
    if REAL_LOADS:
        return "\n".join([
            "xdiv ip in qp qn op on ibias_div vdd vss div2_cml",
            "xbufi ip in iout ibout ibias_bufi vdd vss cml2cmos",
            "xbufq qp qn qout qbout ibias_bufq vdd vss cml2cmos",
            "cwop op vss 5f", "cwon on vss 5f",
            "cwiout iout vss 30f", "cwibout ibout vss 30f", "cwqout qout vss 30f", "cwqbout qbout vss 30f",
        ])
    # stand-ins for the divider input, its dummy and the buffer inputs, 30 fF each
    return "\n".join(f"cload_{stage}_{node} {node} vss 30f"
                     for stage in ("div", "buf") for node in ("ip", "in", "qp", "qn"))


def includes():
    return [COIL, OSCILLATOR] + ([DIVIDER, BUFFER] if REAL_LOADS else [])


def pwl(levels, first_hold, hold):
    """Held levels with EDGE-long ramps between them."""
    points = [(0.0, levels[0])]
    end = first_hold
    for level in levels[1:]:
        points += [(end, points[-1][1]), (end + EDGE, level)]
        end += hold
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")", end


def windows(count, first_hold, hold, width=WINDOW):
    """(start, stop) of the measuring window at the end of each held level."""
    stops = first_hold + hold * np.arange(count)
    return list(zip(stops - width, stops))


def deck(vdd, enable, vctrl, code, supply=None):
    """The oscillator with its bias and loads. ENABLE None ties the enable to the supply through 1 kOhm."""
    bits = "\n".join(f"vband{bit} band{bit} vss {vdd if code >> bit & 1 else 0}" for bit in range(5))
    enabling = ["renable vdd en 1k"] if enable is None else [f"venable enable vss {enable}", "renable enable en 1k"]
    return "\n".join([
        f"vdd vdd 0 {supply or vdd}", "vss vss 0 0", *enabling,
        "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias",
        # The core's supply runs through an ammeter, so that its own current can be read.
        "vcore vdd vdd_core 0",
        "xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd_core vss qvco",
        f"vctrl vctrl vss {vctrl}",
        # The DAC's string at its reset code, with about its output resistance, so vtrack follows the supply.
        "rtrack_up vdd vtrack 15k", "rtrack_down vtrack vss 15k",
        bits, loads(),
    ])


def kick():
    """Current pulses that seed I and, a quarter period later, Q, so a run starts in the wanted rotation."""
    quarter = 0.25 / TARGET
    return "\n".join([
        f"ikicki in ip pulse(0 2m {KICK_S:g} 20p 20p 60p 1)",
        f"ikickq qn qp pulse(0 2m {KICK_S + quarter:g} 20p 20p 60p 1)",
    ])


def sustained(time, value, start, stop, where):
    """Refuse a window in which the oscillation is dying, so that no ringing tank is measured."""
    centres, amplitudes = bands.cycle_amplitudes(time, value)
    inside = amplitudes[(centres >= start) & (centres <= stop)]
    if inside.size < 3 or inside.min() < MIN_AMPLITUDE:
        raise ngspice.SimulationError(f"{where} does not hold its oscillation between {start * 1e9:.1f} and "
                                      f"{stop * 1e9:.1f} ns")


def _read(path):
    table = ngspice.read_wrdata(path, ["i", "q"])
    return waves.rising_samples(table["time"], table["i"], table["q"])


def settled_frequency(time, value, start, stop, where):
    """Frequency over a window whose envelope has settled; an unsettled window stops the bench."""
    centres, amplitudes = envelope(time, value)
    try:
        level = settled_level(centres, amplitudes, start, stop)
    except Unsettled as failure:
        raise ngspice.SimulationError(f"{where}: {failure}") from None
    if level < MIN_AMPLITUDE:
        raise ngspice.SimulationError(f"{where}: the envelope is {level:.3f} V, too small for a sustained oscillation")
    return waves.frequency(time, value, 0.0, start=start, stop=stop)


# RUNS

def band_table(vdd, folder):
    """Frequencies of every code at 0.4 V, mid-rail and vdd - 0.4 V, from one ngspice run."""
    levels = [0.4, vdd / 2, vdd - 0.4]
    source, stop = pwl(levels, FIRST_HOLD, HOLD)
    body = deck(vdd, None, source, 0) + "\n" + kick()
    control = ["option method=trap"]
    for code in range(CODES):
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {stop:g} 0 {MAX_STEP:g}", f"wrdata osc_table_{code}.txt v(ip,in) v(qp,qn)",
                    "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("osc_table", body, control, folder, includes=includes())

    table = np.zeros((CODES, len(levels)))
    spans = windows(len(levels), FIRST_HOLD, HOLD)
    for code in range(CODES):
        time, i_diff, q_diff = _read(folder / f"osc_table_{code}.txt")
        for index, (start, end) in enumerate(spans):
            table[code, index] = settled_frequency(time, i_diff, start, end, f"code {code}")
        lag = bands.iq_lag_deg(time, i_diff, q_diff, *spans[-1])
        if not 45 < lag < 135:
            raise ngspice.SimulationError(f"code {code} runs with Q lagging I by {lag:.0f} degrees")
    return table, ngspice.cpu_seconds(text)


def startup_and_gain(vdd, code, folder):
    """Start-up from rest at CODE and mid-rail, then the gain points of that code, from one ngspice run."""
    mid = vdd / 2
    points = [0.4, mid, vdd - 0.4]
    levels = [mid] + [level for value in points for level in (value - DELTA_V, value - DELTA_V, value + DELTA_V)]
    source, stop = pwl(levels, START_HOLD, HOLD)
    enable = f"pulse(0 {vdd} {ENABLE_AT:g} {EDGE:g} {EDGE:g} 1 2)"
    body = deck(vdd, enable, source, code)
    control = ["option method=trap", f"tran 5p {stop:g} 0 {MAX_STEP:g}",
               "wrdata osc_start.txt v(ip,in) v(qp,qn) i(vcore)", "rusage time"]
    text = ngspice.run("osc_start", body, control, folder, includes=includes())
    table = ngspice.read_wrdata(folder / "osc_start.txt", ["i", "q", "core"])
    time, i_diff, q_diff, core = waves.rising_samples(table["time"], table["i"], table["q"], table["core"])

    enabled = ENABLE_AT + EDGE / 2
    settled = START_HOLD - FINAL_WINDOW
    startup, amplitude = bands.startup_time(time[time <= START_HOLD], i_diff[time <= START_HOLD], enabled, settled)
    if startup > settled - enabled - 10e-9:
        raise ngspice.SimulationError(f"the start-up takes {startup * 1e9:.0f} ns, too close to the end of its hold")
    lag = bands.iq_lag_deg(time, i_diff, q_diff, settled, START_HOLD)
    current = mean_current(time, core, settled, START_HOLD)

    holds = windows(len(levels), START_HOLD, HOLD)
    spans = [holds[3 * index + last] for index in range(len(points)) for last in (2, 3)]
    found = [settled_frequency(time, i_diff, start, end, f"code {code}") for start, end in spans]
    gains = [bands.kvco(found[2 * index], found[2 * index + 1], 2 * DELTA_V) for index in range(len(points))]
    return ({"startup": startup, "amplitude": amplitude, "lag": lag, "gains": gains, "current": current},
            ngspice.cpu_seconds(text))


def disturbance(vdd, codes, folder):
    """Lowest envelope after each vctrl and supply step, as a share of the settled envelope before it."""
    low, high = 0.4, vdd - 0.4
    vctrl, stop = pwl([low, high, low, low, low], DISTURB_FIRST_HOLD, DISTURB_HOLD)
    supply, _ = pwl([vdd, vdd, vdd, vdd * (1 - SUPPLY_DROP), vdd], DISTURB_FIRST_HOLD, DISTURB_HOLD)
    body = deck(vdd, None, vctrl, 0, supply=supply) + "\n" + kick()
    control = ["option method=trap"]
    for code in codes:
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {stop:g} 0 {MAX_STEP:g}", f"wrdata osc_disturb_{code}.txt v(ip,in) v(qp,qn)",
                    "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("osc_disturb", body, control, folder, includes=includes())

    steps = DISTURB_FIRST_HOLD + DISTURB_HOLD * np.arange(len(STEPS))
    ratios = {}
    for code in codes:
        time, i_diff, _ = _read(folder / f"osc_disturb_{code}.txt")
        centres, amplitudes = envelope(time, i_diff)
        for number, step in enumerate(steps):
            try:
                before = settled_level(centres, amplitudes, step - WINDOW, step)
            except Unsettled as failure:
                raise ngspice.SimulationError(f"code {code} before step {number + 1}: {failure}") from None
            ratios[code, number] = dip_ratio(centres, amplitudes, step, step + DISTURB_HOLD, before)
    return ratios, ngspice.cpu_seconds(text)


def pushing(vdd, code, vctrl, folder):
    """Supply pushing at CODE and VCTRL, from runs at vdd - PUSH_STEP_V and vdd + PUSH_STEP_V."""
    supplies = [vdd - PUSH_STEP_V, vdd + PUSH_STEP_V]
    body = deck(vdd, None, f"{vctrl:.6g}", code, supply=f"{supplies[0]:.6g}") + "\n" + kick()
    control = ["option method=trap"]
    for number, supply in enumerate(supplies):
        control += [f"alter vdd dc={supply:.6g}", f"tran 5p {PUSH_HOLD:g} 0 {MAX_STEP:g}",
                    f"wrdata osc_push_{number}.txt v(ip,in) v(qp,qn)", "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("osc_push", body, control, folder, includes=includes())

    spans = [(PUSH_HOLD - 2 * PUSH_WINDOW, PUSH_HOLD - PUSH_WINDOW), (PUSH_HOLD - PUSH_WINDOW, PUSH_HOLD)]
    found = np.zeros((len(supplies), len(spans)))
    for number, supply in enumerate(supplies):
        time, i_diff, _ = _read(folder / f"osc_push_{number}.txt")
        for index, (start, stop) in enumerate(spans):
            found[number, index] = settled_frequency(time, i_diff, start, stop, f"supply {supply:.3f} V")
    readings = [supply_pushing(*found[:, index], *supplies) for index in range(len(spans))]
    return settled_pushing(*readings), ngspice.cpu_seconds(text)


# FIGURES

def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = ngspice.workdir()
    try:
        table, table_cpu = band_table(vdd, folder)
        low_vctrl, mid, high_vctrl = table.T
        f_low, f_high = bands.band_edges(low_vctrl, high_vctrl)
        overlap, _ = bands.overlap_pct(low_vctrl, mid, high_vctrl)
        code = bands.lock_band(mid, TARGET)
        start, start_cpu = startup_and_gain(vdd, code, folder)
        spread = bands.spread_pct(start["gains"])
        ratios, disturb_cpu = disturbance(vdd, sorted({0, code, CODES - 1}), folder)
        vctrl_lock = lock_point([0.4, vdd / 2, vdd - 0.4], table[code], TARGET)
        push, push_cpu = pushing(vdd, code, vctrl_lock, folder)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"osc bench failed at {corner['name']}: {failure}", file=sys.stderr)
        return 1

    np.savetxt(folder / "osc_band_table.csv", np.column_stack([np.arange(CODES), table / 1e9]), delimiter=",",
               fmt=["%d", "%.6f", "%.6f", "%.6f"], header="code,f_0v4_ghz,f_mid_ghz,f_vdd_minus_0v4_ghz")
    with open(folder / "osc_envelope.csv", "w") as stream:
        stream.write("code,step,min_ratio\n")
        stream.writelines(f"{band},{STEPS[number]},{ratio:.4f}\n" for (band, number), ratio in ratios.items())
    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_pct": overlap,
        "band_lock": code,
        "f_lock_ghz": mid[code] / 1e9,
        "kvco_low_mhz_v": start["gains"][0] / 1e6,
        "kvco_mid_mhz_v": start["gains"][1] / 1e6,
        "kvco_high_mhz_v": start["gains"][2] / 1e6,
        "kvco_spread_pct": spread,
        "startup_ns": start["startup"] * 1e9,
        "amplitude_v": start["amplitude"],
        "iq_lag_deg": start["lag"],
        "core_ma": start["current"] * 1e3,
        "envelope_min_ratio": worst_step(ratios)[1],
        "vctrl_lock_v": vctrl_lock,
        "pushing_mhz_v": push / 1e6,
        "cpu_s": table_cpu + start_cpu + disturb_cpu + push_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
