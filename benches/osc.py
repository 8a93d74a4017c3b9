"""Band table, gain, start-up and rotation of the quadrature oscillator with its coils, at the corner signoff sets."""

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

# Each table run holds vctrl at the low end, mid-rail and the high end; the first hold also covers the start.
FIRST_HOLD = 6.5e-9
HOLD = 3.5e-9
SETTLE = 1.5e-9

# The start-up run holds mid-rail from the enable edge, then steps through the gain points. The varactor feeds
# take about 10 ns to follow a vctrl step, so the lower level of each point is held three times and the upper
# level twice, and each is measured in its last hold.
ENABLE_AT = 1e-9
START_HOLD = 110e-9
FINAL_WINDOW = 20e-9

# The real divider and buffers load the tanks. False puts a 30 fF stand-in on each input instead.
REAL_LOADS = True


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


def windows(count, first_hold, hold):
    """(start, stop) of the measuring window of each held level."""
    stops = first_hold + hold * np.arange(count)
    starts = np.concatenate([[first_hold - hold + SETTLE], stops[:-1] + EDGE + SETTLE])
    return list(zip(starts, stops))


def deck(vdd, enable, vctrl, code):
    bits = "\n".join(f"vband{bit} band{bit} vss {vdd if code >> bit & 1 else 0}" for bit in range(5))
    return "\n".join([
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        f"venable enable vss {enable}", "renable enable en 1k",
        "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias",
        "xosc ip in qp qn vctrl band4 band3 band2 band1 band0 itail vdd vss qvco",
        f"vctrl vctrl vss {vctrl}", bits, loads(),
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


# RUNS

def band_table(vdd, folder):
    """Frequencies of every code at 0.4 V, mid-rail and vdd - 0.4 V, from one ngspice run."""
    levels = [0.4, vdd / 2, vdd - 0.4]
    source, stop = pwl(levels, FIRST_HOLD, HOLD)
    body = deck(vdd, vdd, source, 0)
    # Current pulses seed I and, a quarter period later, Q, so the table starts in the wanted rotation.
    quarter = 0.25 / TARGET
    body += "\n" + "\n".join([
        f"ikicki in ip pulse(0 2m {KICK_S:g} 20p 20p 60p 1)",
        f"ikickq qn qp pulse(0 2m {KICK_S + quarter:g} 20p 20p 60p 1)",
    ])
    control = ["option method=trap"]
    for code in range(CODES):
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {stop:g} 0 {MAX_STEP:g}", f"wrdata osc_table_{code}.txt v(ip,in) v(qp,qn)",
                    "destroy all"]
    control += ["rusage time"]
    text = ngspice.run("osc_table", body, control, folder, includes=includes())

    table = np.zeros((CODES, len(levels)))
    for code in range(CODES):
        time, i_diff, q_diff = _read(folder / f"osc_table_{code}.txt")
        spans = windows(len(levels), FIRST_HOLD, HOLD)
        for index, (start, end) in enumerate(spans):
            sustained(time, i_diff, start, end, f"code {code}")
            table[code, index] = waves.frequency(time, i_diff, 0.0, start=start, stop=end)
        lag = bands.iq_lag_deg(time, i_diff, q_diff, *spans[-1])
        if not 45 < lag < 135:
            raise ngspice.SimulationError(f"code {code} runs with Q lagging I by {lag:.0f} degrees")
    return table, ngspice.cpu_seconds(text)


def startup_and_gain(vdd, code, folder):
    """Start-up from rest at CODE and mid-rail, then the gain points of that code, from one ngspice run."""
    mid = vdd / 2
    points = [0.4, mid, vdd - 0.4]
    levels = [mid] + [level for value in points for level in [value - DELTA_V] * 3 + [value + DELTA_V] * 2]
    source, stop = pwl(levels, START_HOLD, HOLD)
    enable = f"pulse(0 {vdd} {ENABLE_AT:g} {EDGE:g} {EDGE:g} 1 2)"
    body = deck(vdd, enable, source, code)
    control = ["option method=trap", f"tran 5p {stop:g} 0 {MAX_STEP:g}", "wrdata osc_start.txt v(ip,in) v(qp,qn)",
               "rusage time"]
    text = ngspice.run("osc_start", body, control, folder, includes=includes())
    time, i_diff, q_diff = _read(folder / "osc_start.txt")

    enabled = ENABLE_AT + EDGE / 2
    settled = START_HOLD - FINAL_WINDOW
    startup, amplitude = bands.startup_time(time[time <= START_HOLD], i_diff[time <= START_HOLD], enabled, settled)
    if startup > settled - enabled - 10e-9:
        raise ngspice.SimulationError(f"the start-up takes {startup * 1e9:.0f} ns, too close to the end of its hold")
    lag = bands.iq_lag_deg(time, i_diff, q_diff, settled, START_HOLD)

    holds = windows(len(levels), START_HOLD, HOLD)
    spans = [holds[1 + 5 * index + last] for index in range(len(points)) for last in (2, 4)]
    for start, end in spans:
        sustained(time, i_diff, start, end, f"code {code}")
    found = [waves.frequency(time, i_diff, 0.0, start=start, stop=end) for start, end in spans]
    gains = [bands.kvco(found[2 * index], found[2 * index + 1], 2 * DELTA_V) for index in range(len(points))]
    return {"startup": startup, "amplitude": amplitude, "lag": lag, "gains": gains}, ngspice.cpu_seconds(text)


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
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"osc bench failed at {corner['name']}: {failure}", file=sys.stderr)
        return 1

    np.savetxt(folder / "osc_band_table.csv", np.column_stack([np.arange(CODES), table / 1e9]), delimiter=",",
               fmt=["%d", "%.6f", "%.6f", "%.6f"], header="code,f_0v4_ghz,f_mid_ghz,f_vdd_minus_0v4_ghz")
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
        "cpu_s": table_cpu + start_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
