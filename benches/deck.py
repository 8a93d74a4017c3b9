import math
import re

import numpy as np
from scipy.optimize import least_squares

from laitra import ngspice

ROOT = ngspice.ROOT
PERIOD = 8e-9
N_DIVIDE = 32
TARGET = N_DIVIDE / PERIOD
TRIM = 8                     # block measurements that need one trim
LOW_HZ = 10e3                # filter fit range
HIGH_HZ = 100e6
FIRST_HOLD = 40e-9           # oscillator measurements: kick to the first level's end
# The frequency follows a vctrl step with a time constant of about 2.7 ns and a vtrack step with about 4.6 ns
# (tt), so the vtrack levels are held longer. Each reading lags its level by about 1 MHz on vctrl.
LEVEL_HOLD = 12e-9           # each later vctrl level
MEASURE_HOLD = 4e-9          # read at the end of each hold
TRACK_HOLD = 15e-9           # each later vtrack level
TRACK_MEASURE_HOLD = 8e-9
MAX_STEP = 10e-12            # 25 points a 4 GHz cycle, the measuring runs too
# Device bypass would halve the run, but it left vtrack about 0.1 V above the DAC's tap (doc/failures.rst).
SOLVER = ["option method=trap", "option klu"]
EDGE = 50e-12
SOURCE_OHMS = 200            # clock and control drive impedance

FILTER_INNER = "xlpf.zero"    # C1's node inside the filter
COIL = ROOT / "circuits/models/coil.sp"
OSCILLATOR = ROOT / "circuits/qvco.sp"
TOP = ROOT / "circuits/laitra.sp"
LOADS = ROOT / "benches/decks/serializer_load.sp"
BEHAVIOURAL = ROOT / "benches/behavioural/blocks.sp"


# TRACKING DAC
TRACK_CODES = 128
TRACK_RESET = 64             # the DAC register's reset code, at which the bands are measured


def track_voltage(code, vdd):
    """vtrack of the tracking DAC's string at CODE: 0.15 vdd at code 0 to 0.85 vdd at code 127."""
    if not 0 <= code < TRACK_CODES:
        raise ValueError(f"DAC code {code} lies outside 0 to {TRACK_CODES - 1}")
    return vdd * (0.15 + 0.70 * code / (TRACK_CODES - 1))


def track_reset_v(vdd):
    return track_voltage(TRACK_RESET, vdd)


# SOURCES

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


def filter_values(v_lock, vdd, band, folder, feeds=False):
    """R1, C1 and C2 seen from vctrl, with the held pump and the oscillator's varactor wells on it.

    With FEEDS the varactor feeds' branch (R3, C3) follows, apart from C2.

    The admittance is Y = s*C2 + s*C1 / (1 + s*R1*C1). Its imaginary part at low frequency gives C1 + C2,
    and at high frequency, where R1 hides C1, its real part gives 1/R1 and its imaginary part C2.
    """
    body = "\n".join([supplies(vdd), code_sources("trim", TRIM, 4, vdd), code_sources("band", band, 5, vdd),
                      "xlpf vctrl vss lpf",
                      "xcp vss vdd vss vdd trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
                      f"vhold hold vss {vdd}", "vpreset preset vss 0",
                      "xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vtrack vtrack vss {track_reset_v(vdd)}",
                      f"vbias vbias vss {v_lock}", "rbias vbias vctrl 1e12",
                      "iprobe vss vctrl dc 0 ac 1"])
    control = ["op", f"ac dec 2 {LOW_HZ:g} {HIGH_HZ:g}", "print frequency vr(vctrl) vi(vctrl)"]
    text = ngspice.run("filter", body, control, folder, includes=[COIL, OSCILLATOR])
    rows = re.findall(r"(?m)^\s*\d+\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s*$", text)
    if len(rows) < 5:
        raise ngspice.SimulationError("the filter run printed too few impedance points")
    frequency = np.array([float(row[0]) for row in rows])
    impedance = np.array([complex(float(row[1]), float(row[2])) for row in rows])
    if feeds:
        return filter_branches(frequency, 1 / impedance)
    return filter_fit(frequency, 1 / impedance)


def filter_fit(frequency, admittance):
    """R1, C1 and C2 seen by the pump, with the varactor feeds' branch counted in C2.

    The feeds' pole lies far above the loop's bandwidth, so the pump sees C3 as part of C2.
    """
    r1, c1, c2, _, c3 = filter_branches(frequency, admittance)
    return r1, c1, c2 + c3


def filter_branches(frequency, admittance):
    """(R1, C1, C2, R3, C3) fitted to the admittance on vctrl by least squares.

    Y = s*C2 + s*C1 / (1 + s*R1*C1) + s*C3 / (1 + s*R3*C3). The last branch is the varactors' feed
    resistors in series with their capacitance. The two series branches fit equally well either way
    round, so the one with the longer time constant is taken as R1 and C1.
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
    r1, c1, c2, r3, c3 = (float(value) for value in np.exp(best.x))
    (r1, c1), (r3, c3) = zero_branch_first((r1, c1), (r3, c3))
    return r1, c1, c2, r3, c3


def zero_branch_first(first, second):
    """Two (R, C) series branches, the filter's zero (longer R*C) first and the varactor feeds second."""
    for r, c in (first, second):
        if not (math.isfinite(r) and math.isfinite(c) and r > 0 and c > 0):
            raise ngspice.SimulationError(f"a filter branch of {r} ohm and {c} F is not physical")
    if second[0] * second[1] > first[0] * first[1]:
        return second, first
    return first, second
