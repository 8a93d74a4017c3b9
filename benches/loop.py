"""Whole loop on transistors after a reference phase step, against the linear model fed by the same corner's blocks."""

import argparse
import csv
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from benches import osc
from laitra import bands, measure, model, ngspice, waves

ROOT = ngspice.ROOT
PERIOD = 8e-9
N_DIVIDE = 32
STEP_S = 0.5e-9
RELEASE_CYCLE = 9            # reference edge that releases the divider and the PFD, after the start-up
STEP_CYCLE = 45              # first reference edge moved by the step
LAST_CYCLE = 150             # reference edges simulated in all
TRIM = 8
TARGET = N_DIVIDE / PERIOD
LOW_HZ = 10e3                # filter fit range
HIGH_HZ = 100e6
FIRST_HOLD = 40e-9           # oscillator measurements: kick to the first level's end
LEVEL_HOLD = 15e-9           # each later vctrl level
MEASURE_HOLD = 8e-9          # read at the end of each hold
DELTA_V = 0.05               # half the vctrl difference of the gain measurement
MAX_STEP = 10e-12            # 25 points a 4 GHz cycle, the measuring runs too
# KLU and device bypass halve the CPU time of the whole loop, whose PFD, pump and divider idle most of the time.
SOLVER = ["option method=trap", "option klu", "option bypass=1"]
EDGE = 50e-12
ENABLE_AT = 1e-9
SOURCE_OHMS = 200            # clock and control drive impedance
DIVIDER_LATENCY = 8.55e-9    # restart falling to the first feedback edge, typical
BEHAVIOURAL_LATENCY = 9.0e-9
CLEAR_DELAY = 0.5e-9         # after the releasing reference edge

COIL = ROOT / "circuits/models/coil.sp"
OSCILLATOR = ROOT / "circuits/qvco.sp"
LOADS = ROOT / "benches/decks/serializer_load.sp"
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.sp"


# STIMULUS

def reference_edges(step_s=STEP_S):
    """Rising edges of the reference; from STEP_CYCLE on they come step_s early, so the reference leads."""
    cycles = np.arange(LAST_CYCLE + 1)
    return 2e-9 + cycles * PERIOD - np.where(cycles >= STEP_CYCLE, step_s, 0.0)


def clock_pwl(rising, vdd):
    points = [(0.0, 0.0)]
    for edge in rising:
        fall = edge + PERIOD / 2
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def level_pwl(switch_time, start, end):
    return f"pwl(0 {start:g} {switch_time - EDGE / 2:.6e} {start:g} {switch_time + EDGE / 2:.6e} {end:g})"


def code_sources(prefix, value, bits, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} vss {vdd if value >> bit & 1 else 0}" for bit in range(bits))


# BLOCK MEASUREMENTS

def tank_loads():
    return "\n".join([
        "xdiv ip in qp qn op on ibias_div vdd vss div2_cml",
        "xbufi ip in iout ibout ibias_bufi vdd vss cml2cmos",
        "xbufq qp qn qout qbout ibias_bufq vdd vss cml2cmos",
        "xloadi iout vddl vss serializer_clock_load",
        "xloadib ibout vddl vss serializer_clock_load",
        "xloadq qout vddl vss serializer_clock_load",
        "xloadqb qbout vddl vss serializer_clock_load",
    ])


def supplies(vdd, enable=None):
    enable = enable or f"{vdd}"
    return "\n".join([f"vdd vdd 0 {vdd}", f"vddl vddl 0 {vdd}", "vss vss 0 0",
                      f"venable enable vss {enable}", f"renable enable en {SOURCE_OHMS}",
                      "xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias"])


def oscillator_frequencies(band, levels, vdd, folder, name):
    """Frequency of the loaded oscillator at each held vctrl level, for each band code, from one ngspice run.

    The holds are long, and only their last MEASURE_HOLD is read, because the amplitude rings for tens of
    nanoseconds after the kick and the varactor feeds take several nanoseconds to follow a vctrl step.
    Both move the frequency by tens of MHz.
    """
    source, stop = osc.pwl(levels, FIRST_HOLD, LEVEL_HOLD)
    quarter = 0.25 / TARGET
    body = "\n".join([supplies(vdd), tank_loads(), "cwop op vss 5f", "cwon on vss 5f",
                      "xosc ip in qp qn vctrl band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vctrl vctrl vss {source}", code_sources("band", band[0], 5, vdd),
                      # Current pulses seed I and, a quarter period later, Q, so the run starts in the wanted rotation.
                      f"ikicki in ip pulse(0 2m {osc.KICK_S:g} 20p 20p 60p 1)",
                      f"ikickq qn qp pulse(0 2m {osc.KICK_S + quarter:g} 20p 20p 60p 1)"])
    control = list(SOLVER)
    for index, code in enumerate(band):
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {stop:g} 0 {MAX_STEP:g}", f"wrdata {name}_{index}.txt v(ip,in) v(qp,qn)", "destroy all"]
    ngspice.run(name, body, control, folder, includes=[COIL, OSCILLATOR, LOADS])
    found = np.zeros((len(band), len(levels)))
    for index, code in enumerate(band):
        table = ngspice.read_wrdata(Path(folder) / f"{name}_{index}.txt", ["i", "q"])
        time, i_diff = waves.rising_samples(table["time"], table["i"])
        for place, (_, end) in enumerate(osc.windows(len(levels), FIRST_HOLD, LEVEL_HOLD)):
            start = end - MEASURE_HOLD
            osc.sustained(time, i_diff, start, end, f"code {code}")
            found[index, place] = waves.frequency(time, i_diff, 0.0, start=start, stop=end)
    return found


def locking_band(vdd, folder):
    """The band whose mid-rail frequency lies nearest 4.0 GHz.

    The bank's capacitance is linear in the code, so 1/f^2 from the two end codes gives a first guess,
    which its neighbours then confirm.
    """
    ends = oscillator_frequencies([0, 31], [vdd / 2], vdd, folder, "band_ends")[:, 0]
    guess = int(round(31 * (TARGET ** -2 - ends[0] ** -2) / (ends[1] ** -2 - ends[0] ** -2)))
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    near = oscillator_frequencies(codes, [vdd / 2], vdd, folder, "band_near")[:, 0]
    return codes[int(np.argmin(np.abs(near - TARGET)))]


def kvco_at_lock(band, vdd, folder):
    """Signed Kvco at the vctrl where the band runs at 4.0 GHz, and that vctrl."""
    grid = np.linspace(0.4, vdd - 0.4, 5)
    frequencies = oscillator_frequencies([band], list(grid), vdd, folder, "band_curve")[0]
    order = np.argsort(frequencies)
    v_lock = float(np.interp(TARGET, frequencies[order], grid[order]))
    pair = [v_lock - DELTA_V, v_lock + DELTA_V]
    near = oscillator_frequencies([band], pair, vdd, folder, "band_gain")[0]
    return bands.kvco(near[0], near[1], 2 * DELTA_V), v_lock


def pump_current(v_lock, vdd, folder):
    """Pump current with up alone and dn alone into vctrl held at v_lock. Positive up current leaves vctrl."""
    body = "\n".join([supplies(vdd), code_sources("trim", TRIM, 4, vdd),
                      "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
                      "vhold hold vss 0", "vpreset preset vss 0",
                      f"vctrl vctrl vss {v_lock}",
                      "vup up vss {upon * vdd}", "vupb upb vss {(1 - upon) * vdd}",
                      "vdn dn vss {dnon * vdd}", "vdnb dnb vss {(1 - dnon) * vdd}",
                      ".param upon=1 dnon=0"])
    control = ["op", "let iup = i(vctrl)", "print iup",
               "alterparam upon=0", "alterparam dnon=1", "reset", "op", "let idn = i(vctrl)", "print idn",
               "alterparam dnon=0", "reset", "op", "let ioff = i(vctrl)", "print ioff"]
    text = ngspice.run("pump_current", body, control, folder, includes=[])
    values = ngspice.measures(text)
    # ngspice gives the current into the source's + node, so a pump that sinks from vctrl reads negative.
    i_up, i_dn, i_off = values["iup"], values["idn"], values["ioff"]
    return i_off - i_up, i_off - i_dn


def filter_values(v_lock, vdd, band, folder):
    """R1, C1 and C2 seen from vctrl, with the held pump and the oscillator's varactor wells on it.

    The admittance is Y = s*C2 + s*C1 / (1 + s*R1*C1). Its imaginary part at low frequency gives C1 + C2,
    and at high frequency, where R1 hides C1, its real part gives 1/R1 and its imaginary part C2.
    """
    body = "\n".join([supplies(vdd), code_sources("trim", TRIM, 4, vdd), code_sources("band", band, 5, vdd),
                      "xlpf vctrl vss lpf",
                      "xcp vss vdd vss vdd trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
                      f"vhold hold vss {vdd}", "vpreset preset vss 0",
                      "xosc ip in qp qn vctrl band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vbias vbias vss {v_lock}", "rbias vbias vctrl 1e12",
                      "iprobe vss vctrl dc 0 ac 1"])
    control = ["op", f"ac dec 2 {LOW_HZ:g} {HIGH_HZ:g}", "print frequency vr(vctrl) vi(vctrl)"]
    text = ngspice.run("filter", body, control, folder, includes=[COIL, OSCILLATOR])
    rows = re.findall(r"(?m)^\s*\d+\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s*$", text)
    if len(rows) < 5:
        raise ngspice.SimulationError("the filter run printed too few impedance points")
    frequency = np.array([float(row[0]) for row in rows])
    impedance = np.array([complex(float(row[1]), float(row[2])) for row in rows])
    return filter_fit(frequency, 1 / impedance)


def filter_fit(frequency, admittance):
    """R1, C1 and C2 seen by the pump, fitted to the admittance on vctrl by least squares.

    Y = s*C2 + s*C1 / (1 + s*R1*C1) + s*C3 / (1 + s*R3*C3). The last branch is the varactors' feed
    resistors in series with their capacitance, whose pole lies far above the loop's bandwidth, so C3
    is returned as part of C2.
    """
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    if frequency.size < 5 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise ngspice.SimulationError("the filter fit needs five or more finite points")
    s = 2j * np.pi * frequency
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    if not total > 0:
        raise ngspice.SimulationError("the filter shows no capacitance at low frequency")

    def shape(logs):
        r1, c1, c2, r3, c3 = np.exp(logs)
        return s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)

    def residual(logs):
        error = (shape(logs) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    middle = np.sqrt(frequency[0] * frequency[-1])
    low = np.log([1.0, 1e-3 * total, 1e-4 * total, 1.0, 1e-6 * total])
    high = np.log([1e9, 2 * total, 2 * total, 1e9, 2 * total])
    best = None
    for share in (0.95, 0.5, 0.05):
        start = np.log([1 / (2 * np.pi * middle * total), share * total, (1 - share) * total / 2, 1e3, (1 - share) * total / 2])
        found = least_squares(residual, np.clip(start, low + 1e-9, high - 1e-9), bounds=(low, high), method="trf",
                              x_scale="jac", max_nfev=5000)
        if best is None or found.cost < best.cost:
            best = found
    if np.max(np.abs(residual(best.x))) > 0.05:
        raise ngspice.SimulationError("the filter's admittance fits no R1, C1 and C2 within 5 %")
    r1, c1, c2, _, c3 = (float(value) for value in np.exp(best.x))
    return r1, c1, c2 + c3


def _values(text, name):
    pattern = re.escape(name) + r"\s*=\s*([-+\d.eE]+)"
    return re.findall(pattern, text)


# WHOLE LOOP

def loop_deck(band, v_lock, vdd, behavioural=False):
    # The divider is released so that its first edge meets the next reference edge. The PFD stays
    # cleared until just after the releasing edge, which would otherwise set up for a whole period.
    edges = reference_edges()
    latency = BEHAVIOURAL_LATENCY if behavioural else DIVIDER_LATENCY
    restart = edges[RELEASE_CYCLE + 1] - latency
    clear = edges[RELEASE_CYCLE] + CLEAR_DELAY
    stimulus = [f"vrefsrc refsrc vss {clock_pwl(edges, vdd)}", f"rref refsrc ref {SOURCE_OHMS}",
                f"vrestart restartsrc vss {level_pwl(restart, vdd, 0)}", f"rrestart restartsrc restart {SOURCE_OHMS}",
                f"vclear clearsrc vss {level_pwl(clear, vdd, 0)}", f"rclear clearsrc clear {SOURCE_OHMS}",
                "varm arm vss 0", "vpreset preset vss 0"]
    if behavioural:
        blocks = [f"vdd vdd 0 {vdd}", "vss vss 0 0",
                  "xosc ip in qp qn vctrl vdd vss vco_behavioural f0=4.0e9 kvco=-110e6 v0={v_lock}".replace("{v_lock}", f"{v_lock}"),
                  "xdiv ip in restart fb vdd vss divider_behavioural",
                  "xpfd ref fb clear up dn vdd vss pfd_behavioural",
                  "xcp up dn vctrl vdd vss cp_behavioural",
                  "xlpf vctrl vss lpf"]
        return "\n".join(stimulus + blocks + [f".ic v(vctrl)={v_lock}"])
    # The oscillator starts from rest on the enable edge, well before the divider is released.
    enable = level_pwl(ENABLE_AT, 0, vdd)
    blocks = [supplies(vdd, enable), tank_loads(), code_sources("band", band, 5, vdd), code_sources("trim", TRIM, 4, vdd),
              "xosc ip in qp qn vctrl band4 band3 band2 band1 band0 itail vdd vss qvco",
              "xdiv16 op on restart fb vdd vss div16_tspc",
              "xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd",
              "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
              "xlpf vctrl vss lpf",
              f".ic v(vctrl)={v_lock} v(xlpf.zero)={v_lock}"]
    return "\n".join(stimulus + blocks)


def run_loop(band, v_lock, vdd, folder, behavioural=False):
    stop = reference_edges()[-1] + PERIOD / 4
    body = loop_deck(band, v_lock, vdd, behavioural)
    control = SOLVER + [f"tran 5p {stop:.6e} 0 {MAX_STEP:g}",
               "wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd)", "rusage time"]
    includes = [BEHAVIOURAL] if behavioural else [COIL, OSCILLATOR, LOADS]
    started = time.process_time()
    text = ngspice.run("loop", body, control, folder, includes=includes)
    table = ngspice.read_wrdata(Path(folder) / "loop.txt", ["ref", "fb", "vctrl", "idd"])
    return table, ngspice.cpu_seconds(text), time.process_time() - started


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="close the loop on the behavioural stand-ins, with the plan's values in the model")
    args = parser.parse_args(argv)
    corner, folder = ngspice.corner(), ngspice.workdir()
    vdd = corner["vdd"]
    ngspice.netlist().read_text()

    # BLOCKS AT THIS CORNER
    if args.behavioural:
        band, v_lock, kvco = -1, vdd / 2, -110e6
        i_up, i_dn = 400e-6, -400e-6
        r1, c1, c2 = 14e3, 16e-12, 1e-12
    else:
        band = locking_band(vdd, folder)
        kvco, v_lock = kvco_at_lock(band, vdd, folder)
        i_up, i_dn = pump_current(v_lock, vdd, folder)
        r1, c1, c2 = filter_values(v_lock, vdd, band, folder)
    if i_up <= 0 or i_dn >= 0:
        raise ngspice.SimulationError(f"pump currents have the wrong sign: up {i_up:.4g} A, dn {i_dn:.4g} A")
    icp = (i_up - i_dn) / 2

    # WHOLE LOOP
    table, cpu_loop, _ = run_loop(band, v_lock, vdd, folder, args.behavioural)
    t, ref, fb, vctrl, idd = waves.rising_samples(table["time"], table["ref"], table["fb"], table["vctrl"], table["idd"])
    ref_edges, fb_edges = measure.edges(t, ref, vdd), measure.edges(t, fb, vdd)
    t_ref, error = measure.phase_errors(ref_edges, fb_edges)
    locked, _ = measure.lock_state(ref_edges, fb_edges)
    step_time = reference_edges()[STEP_CYCLE]
    settle = measure.settle_us(t_ref, error, step_time, STEP_S)
    peak = measure.peak_ps(t_ref, error, step_time, sign=1)
    # Behavioural blocks draw nothing from the supply.
    power = None if args.behavioural else measure.mean_power(t, vdd, -idd, ref_edges[-33], PERIOD, 32)

    # MODEL FROM THE SAME BLOCKS
    params = model.LoopParameters(kvco_hz_v=kvco, icp_a=icp, r1_ohm=r1, c1_f=c1, c2_f=c2, v0=v_lock,
                                  mismatch=-i_dn / i_up - 1)
    response = model.step_response(params, STEP_S, cycles=LAST_CYCLE - STEP_CYCLE + 40, step_cycle=40)
    if response.slipped:
        raise ngspice.SimulationError("the model slipped a cycle after the step")
    model_settle = measure.settle_us(response.time_s, response.error_s, response.step_time_s, STEP_S)
    model_peak = measure.peak_ps(response.time_s, response.error_s, response.step_time_s, sign=1)
    loop = model.closed_loop(params)

    write_csv(Path(folder) / "errors.csv", ["cycle", "time_s", "error_s"],
              [(index, f"{time_:.6e}", f"{value:.6e}") for index, (time_, value) in enumerate(zip(t_ref, error))])
    thin = max(1, t.size // 4000)
    write_csv(Path(folder) / "vctrl.csv", ["time_s", "vctrl_v"],
              [(f"{time_:.6e}", f"{value:.6f}") for time_, value in zip(t[::thin], vctrl[::thin])])

    figures = {
        "locked": int(locked), "settle_us": settle, "peak_ps": peak,
        "model_settle_us": model_settle, "model_peak_ps": model_peak,
        "settle_error_pct": measure.error_pct(model_settle, settle),
        "peak_error_pct": measure.error_pct(model_peak, peak),
        "band_code": band, "vctrl_lock_v": v_lock, "kvco_mhz_v": kvco / 1e6, "icp_ua": icp * 1e6,
        "pump_mismatch_pct": 100 * (-i_dn / i_up - 1), "r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
        "model_bandwidth_mhz": loop["bandwidth_mhz"], "model_phase_margin_deg": loop["phase_margin_deg"],
        "cpu_s": cpu_loop,
    }
    if power is not None:
        figures["power_mw"] = 1e3 * power
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"loop: {error}")
