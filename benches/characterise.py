import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import deck, osc
from benches.model_runs import END_MARGIN_V
from laitra import bands, model, ngspice, waves
from laitra.plant import RESTART_CYCLES

# The pump's current match senses vctrl through a 1.9 MOhm low-pass. Without a start value there, the operating point
# wandered far enough for the kit resistor's model to overflow at tt and ss, so it starts at vctrl's lock voltage.
PUMP_SENSE = "xcp.vsense"

TARGET = deck.TARGET
PERIOD = deck.PERIOD
EDGE = deck.EDGE
SOURCE_OHMS = deck.SOURCE_OHMS
TEMPERATURES = (-40.0, 27.0, 125.0)  # with the corner's own, if it is another
# Rail to rail, since the core oscillates at both rails at every corner at -40 and 125 C. Odd, so that
# mid-rail is one of them.
LEVELS = 11
TRIMS = 16
END_CODES = (0, 31)

# PFD run
# The charge at zero error creeps by about 0.1 fC a cycle after the first, under 0.2 ps of offset, so one
# cycle settles the detector and the next is read.
PFD_SETTLE = 2               # zero error, the last gives the overlap and the charge
FIRST_EDGE = 0.5e-9          # first comparison, the runs starting from their operating point
CHARGE_MARGIN = 0.2e-9       # rerun past the charge window
CHARGE_TRIMS = (deck.TRIM, 0, TRIMS - 1)  # each in a short rerun, the first also the sweep's own trim
CHARGE_CYCLES = 1
LATE_ERRORS = np.arange(100e-12, 501e-12, 20e-12)
SWEEP_SPACING = 2.5e-9
CLOCK_HIGH = 1e-9
LATE_SAMPLE = 0.8            # share of the spacing after the comparison's reference edge
# The zero-error charge moves by up to 1.6 % between 5 and 10 ps of maximum step, but the overlap, the late
# window and the hold delay by under 3 ps and the pulses' gain by 0.2 %, so only the short charge runs keep the
# finer step.
PFD_STEP = 10e-12
CHARGE_STEP = 5e-12
MISSING = 2                  # reference edges left out while armed
BALANCE_SWING = 0.15         # V either side of the lock point, for the zero-error charge's slope

# Pump gain run: the detector and pump into the fitted filter, one error of each sign. The gain is the
# charge per second of error as the loop meets it, with vctrl moving during the pulse and the dump behind
# it; at ss it was 0.8 of the operating-point currents.
GAIN_ERROR = 300e-12         # about the first errors after a 0.5 ns step
GAIN_SETTLE = 2              # zero-error cycles before the first error, the last its reference
GAIN_BETWEEN = 2             # zero-error cycles between the errors, two of vctrl's relaxations
GAIN_TRIMS = (0, TRIMS - 1)  # the gain is linear in the trim within 0.15 % at tt

# Pump compliance: vctrl swept with up or dn held on, at the trims between which the ends are interpolated
COMPLIANCE_TRIMS = (0, deck.TRIM, TRIMS - 1)
COMPLIANCE_STEP = 0.025
COMPLIANCE_SHARE = 0.1       # allowed change of either current from its mid-rail value
# The currents are flat within 2 % over most of the range and every point costs gmin stepping, so a first
# sweep at four steps finds where they leave the limit and only the coarse intervals there are swept again.
COMPLIANCE_COARSE = 4
COMPLIANCE_GUARD = 0.02      # a coarse interval with an end this close to the limit is swept again

# Start-up run: the oscillator starts from rest on the enable edge with the dividers and the PFD's clock pins on
# it, restart held. The final window gives its settled amplitude, and the tank's waveform is fitted over the
# last 10 ns, since the frequency still rises by a few MHz over 20 ns there (tt).
ENABLE_AT = 1e-9
SETTLED_STOP = 110e-9
FINAL_WINDOW = 20e-9
FIT_WINDOW = 10e-9
HARMONICS = 4
FIT_SHARE = 0.03             # largest rms residual of the fit over the fitted amplitude

# Divider run: the fitted waveform drives the tank nodes and restart is released eight times, an eighth of the
# CML divider's period apart, because the latency depends on the divider's phase at the release.
FIRST_RELEASE = 10e-9
RELEASE_SPACING = 16e-9      # about, a whole number of CML periods
RELEASE_STEP = 0.25          # tank cycles added to each spacing
RELEASE_HOLD = 12e-9
RELEASES = 8
SPREAD_MARGIN = 1.05

PROBE_A = 1e-6               # preset run, small against the divider's 45 uA
TRACK_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)  # tracking table, the DAC's output taken as its nominal


# DATA

def first_guess(f_code0, f_code31, target=TARGET):
    """Code whose mid-rail frequency should be nearest TARGET, the bank's capacitance being linear in the code."""
    if not (np.isfinite(f_code0) and np.isfinite(f_code31) and f_code0 > f_code31 > 0):
        raise ValueError("code 0 must run faster than code 31, both at finite positive frequencies")
    share = (target ** -2 - f_code0 ** -2) / (f_code31 ** -2 - f_code0 ** -2)
    return int(np.clip(round(31 * share), 0, 31))


def nearest_code(codes, frequencies, target=TARGET):
    """The code among CODES whose frequency lies nearest TARGET."""
    codes, frequencies = list(codes), np.asarray(frequencies, float)
    if not codes or frequencies.shape != (len(codes),) or not np.all(np.isfinite(frequencies)):
        raise ValueError("one finite frequency is needed for each code")
    return codes[int(np.argmin(np.abs(frequencies - target)))]


def vctrl_at(vctrl, frequency, target=TARGET):
    """The vctrl at which a band's curve passes TARGET, linear between the measured levels."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError("a curve needs two points or more, one frequency a level")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("a curve must be finite")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) >= 0):
        raise ValueError("the frequency must fall at every rising vctrl level")
    if not frequency[-1] <= target <= frequency[0]:
        raise ValueError(f"the band runs from {frequency[-1] / 1e9:.4f} to {frequency[0] / 1e9:.4f} GHz, "
                         f"not through {target / 1e9:.4f} GHz")
    return float(np.interp(target, frequency[::-1], vctrl[::-1]))


def pump_magnitudes(off, up, dn):
    """(up, dn) pump currents as positive magnitudes from the current into the vctrl source.

    With up on, the pump sinks from vctrl, so the source's current reads below its idle value, and with dn on
    it reads above.
    """
    off, up, dn = (np.asarray(values, float) for values in (off, up, dn))
    if off.ndim != 1 or off.size == 0 or up.shape != off.shape or dn.shape != off.shape:
        raise ValueError("idle, up and dn need one current each for every trim")
    if not all(np.all(np.isfinite(values)) for values in (off, up, dn)):
        raise ValueError("the pump currents must be finite")
    i_up, i_dn = off - up, dn - off
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise ValueError("up must sink from vctrl and dn must source into it at every trim")
    return i_up, i_dn


def reset_overlap(time, up, dn, level, start, stop):
    """Mean time for which up and dn are both high, over the pulse pairs that begin between START and STOP."""
    pairs = []
    for signal in (up, dn):
        rises = waves.crossings(time, signal, level, "rise")
        falls = waves.crossings(time, signal, level, "fall")
        rises = rises[(rises >= start) & (rises <= stop)]
        falls = np.array([falls[falls > rise][0] if np.any(falls > rise) else np.nan for rise in rises])
        pairs.append((rises, falls))
    (up_rise, up_fall), (dn_rise, dn_fall) = pairs
    if up_rise.size == 0 or up_rise.size != dn_rise.size:
        raise ValueError(f"{up_rise.size} up pulses and {dn_rise.size} dn pulses in the overlap window")
    if np.any(np.isnan(up_fall)) or np.any(np.isnan(dn_fall)):
        raise ValueError("a pulse in the overlap window does not end")
    overlap = np.minimum(up_fall, dn_fall) - np.maximum(up_rise, dn_rise)
    if np.any(overlap <= 0):
        raise ValueError("up and dn do not overlap in every cycle")
    return float(overlap.mean())


def cycle_charge(time, current, start, period, cycles):
    """Mean charge per period into vctrl over CYCLES whole periods from START, from the source's current.

    The current is positive into the node, so the charge is positive in the dn direction. The trapezoid rule
    runs on the simulator's own time points.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 2:
        raise ValueError("one current reading is needed for each time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise ValueError("the current and its time points must be finite, the time rising")
    stop = start + cycles * period
    if not (period > 0 and cycles >= 1 and time[0] <= start and stop <= time[-1]):
        raise ValueError("the charge window must lie within the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / cycles)


def by_trim(trims, values):
    """Value at every trim code, linear between the measured trims, which must include both ends."""
    trims, values = np.asarray(trims, float), np.asarray(values, float)
    if trims.ndim != 1 or values.shape != trims.shape or not np.all(np.isfinite(values)):
        raise ValueError("one finite value is needed for each measured trim")
    order = np.argsort(trims)
    trims, values = trims[order], values[order]
    if np.any(np.diff(trims) <= 0) or trims[0] != 0 or trims[-1] != TRIMS - 1:
        raise ValueError(f"the measured trims must differ and span 0 to {TRIMS - 1}")
    return [float(value) for value in np.interp(np.arange(TRIMS), trims, values)]


def compliance(voltages, up, dn, centre, share=COMPLIANCE_SHARE):
    """(low, high) ends of the vctrl range about CENTRE over which both pump currents stay within SHARE of
    their values at CENTRE, linear between the swept levels. A current that never leaves it reaches the sweep's end."""
    voltages, up, dn = (np.asarray(values, float) for values in (voltages, up, dn))
    if voltages.ndim != 1 or voltages.size < 3 or up.shape != voltages.shape or dn.shape != voltages.shape:
        raise ValueError("the compliance needs three levels or more with one up and one dn current each")
    if not all(np.all(np.isfinite(values)) for values in (voltages, up, dn)) or np.any(np.diff(voltages) <= 0):
        raise ValueError("the levels and currents must be finite, the levels rising")
    if not voltages[0] < centre < voltages[-1]:
        raise ValueError(f"the centre {centre:g} V lies outside the swept {voltages[0]:g} to {voltages[-1]:g} V")
    low, high = voltages[0], voltages[-1]
    for current in (up, dn):
        middle = float(np.interp(centre, voltages, current))
        if not middle > 0:
            raise ValueError("both currents must be positive magnitudes at the centre")
        excess = np.abs(current / middle - 1) - share
        inner = np.searchsorted(voltages, centre)
        for direction in (1, -1):
            place, previous = (inner if direction == 1 else inner - 1), (centre, -share)
            while 0 <= place < voltages.size:
                if excess[place] > 0:
                    v0, e0 = previous
                    edge = v0 + (voltages[place] - v0) * (0 - e0) / (excess[place] - e0)
                    if direction == 1:
                        high = min(high, edge)
                    else:
                        low = max(low, edge)
                    break
                previous = (voltages[place], excess[place])
                place += direction
    return float(low), float(high)


def charge_levels(v_lock, vdd):
    """The held vctrl levels of the zero-error charge table: the range-end runs' lock points and the lock point
    with BALANCE_SWING either side of it."""
    levels = np.array([END_MARGIN_V, v_lock - BALANCE_SWING, v_lock, v_lock + BALANCE_SWING, vdd - END_MARGIN_V])
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError(f"the lock point at {v_lock:g} V leaves no room for {BALANCE_SWING:g} V either side "
                         f"within {END_MARGIN_V:g} V of the rails")
    return [float(level) for level in levels]


def charge_table(voltages, charges):
    """The zero-error charge against vctrl from held levels in any order, as the plant reads it."""
    voltages, charges = np.asarray(voltages, float), np.asarray(charges, float)
    if voltages.ndim != 1 or voltages.size < 2 or charges.shape != voltages.shape:
        raise ValueError("the charge table needs two levels or more with one charge each")
    if not np.all(np.isfinite(np.r_[voltages, charges])):
        raise ValueError("the charge table's levels and charges must be finite")
    order = np.argsort(voltages)
    if np.any(np.diff(voltages[order]) <= 0):
        raise ValueError("the charge table's levels must differ")
    return {"vctrl_v": [float(value) for value in voltages[order]],
            "charge_c": [float(value) for value in charges[order]]}


def pulse_gains(zero, late, zero_before_early, early, error, i_up, i_dn):
    """(up, dn) charge per second of error over the operating-point currents I_UP and I_DN.

    LATE is a comparison's charge with the feedback edge ERROR after the reference, so that up runs ERROR
    longer than at zero error (ZERO); EARLY has the feedback edge ERROR before it, so that dn does
    (ZERO_BEFORE_EARLY is the zero-error comparison just before it). Charges are positive in dn's direction.
    """
    values = np.array([zero, late, zero_before_early, early, error, i_up, i_dn], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the charges, the error and the currents must be finite")
    if not (error > 0 and i_up > 0 and i_dn > 0):
        raise ValueError("the error and both currents must be positive")
    up = (zero - late) / (error * i_up)
    dn = (early - zero_before_early) / (error * i_dn)
    if not (up > 0 and dn > 0):
        raise ValueError(f"a late feedback edge must lower the charge and an early one raise it, not "
                         f"{up:.3g} and {dn:.3g} of the currents")
    return float(up), float(dn)


def late_window(errors, late):
    """(window with the reference leading, window with the feedback leading), from late against the error.

    ERRORS are feedback minus reference times. Each window lies halfway between the largest error that left
    late clear and the smallest that set it, and late must be clear below and set above it.
    """
    errors, late = np.asarray(errors, float), np.asarray(late)
    if errors.ndim != 1 or late.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("one late reading is needed for each finite error")
    if not np.isin(late, (0, 1)).all():
        raise ValueError("late readings are 0 or 1")
    found = []
    for sign in (1, -1):
        size = sign * errors[sign * errors > 0]
        flags = late[sign * errors > 0].astype(bool)
        order = np.argsort(size)
        size, flags = size[order], flags[order]
        if not flags.any() or flags.all():
            raise ValueError(f"late does not change over the errors of sign {sign:+d}")
        first = int(np.argmax(flags))
        if not flags[first:].all():
            raise ValueError(f"late clears again at a larger error of sign {sign:+d}")
        found.append(float((size[first - 1] + size[first]) / 2))
    return found[0], found[1]


def hold_delay(time, up, dn, hold, level, start):
    """Time from the first lone dn edge after START to the rising hold, with up low all along."""
    dn_rises = waves.crossings(time, dn, level, "rise")
    dn_rises = dn_rises[dn_rises >= start]
    if dn_rises.size == 0:
        raise ValueError("dn does not rise after the start of the hold test")
    hold_rises = waves.crossings(time, hold, level, "rise")
    hold_rises = hold_rises[hold_rises > dn_rises[0]]
    if hold_rises.size == 0:
        raise ValueError("hold never sets after the lone dn edge")
    up_rises = waves.crossings(time, up, level, "rise")
    if np.any((up_rises > dn_rises[0]) & (up_rises < hold_rises[0])):
        raise ValueError("up rises before hold sets, so dn was not alone")
    return float(hold_rises[0] - dn_rises[0])


def restart_latencies(time, restart, fb, level):
    """Time from each falling restart to the next rising fb, which must come before restart rises again."""
    releases = waves.crossings(time, restart, level, "fall")
    holds = waves.crossings(time, restart, level, "rise")
    edges = waves.crossings(time, fb, level, "rise")
    if releases.size == 0:
        raise ValueError("restart never falls")
    found = []
    for release in releases:
        later = holds[holds > release]
        stop = later[0] if later.size else np.inf
        first = edges[(edges > release) & (edges < stop)]
        if first.size == 0:
            raise ValueError(f"no feedback edge follows the release at {release * 1e9:.2f} ns")
        found.append(first[0] - release)
    return np.array(found)


def random_phase_latency(latencies, period):
    """Mean latency of a release at a random phase, from releases spread over one PERIOD of the CML divider.

    The latency falls with the release time and jumps back by PERIOD once a period, so the releases' latencies
    lie within PERIOD of each other, and the mean over all phases is halfway between the shortest and longest
    possible. The halfway point of the measured ones comes within half the unvisited part of the period.
    """
    latencies = np.asarray(latencies, float)
    if latencies.ndim != 1 or latencies.size < 2 or not np.all(np.isfinite(latencies)) or not period > 0:
        raise ValueError("the latency needs two finite releases or more and a positive period")
    spread = np.ptp(latencies)
    if spread > SPREAD_MARGIN * period:
        raise ValueError(f"the latencies spread over {spread * 1e12:.0f} ps, more than the period")
    if spread < period / 2:
        raise ValueError(f"the latencies spread over {spread * 1e12:.0f} ps, too little of the period")
    return float((latencies.min() + latencies.max()) / 2)


def divider_delay(latency, frequency):
    """Divider delay from the restart latency at the oscillator's FREQUENCY, less its RESTART_CYCLES."""
    if not (np.isfinite(latency) and np.isfinite(frequency) and frequency > 0):
        raise ValueError("the delay needs a finite latency and a finite positive frequency")
    delay = latency - RESTART_CYCLES / frequency
    if not 0 < delay < latency:
        raise ValueError(f"a restart latency of {latency * 1e9:.3f} ns leaves no divider delay after "
                         f"{RESTART_CYCLES} cycles at {frequency / 1e9:.4f} GHz")
    return float(delay)


def thevenin(v_open, v_probed, current):
    """(open-circuit voltage, resistance) of a node that reads V_PROBED with CURRENT pushed into it."""
    values = np.array([v_open, v_probed, current], float)
    if not np.all(np.isfinite(values)) or current == 0:
        raise ValueError("the probe needs finite voltages and a current other than zero")
    resistance = (v_probed - v_open) / current
    if not resistance > 0:
        raise ValueError("the node's voltage does not rise with the current pushed into it")
    return float(v_open), float(resistance)


def temperature_key(temp):
    return f"{float(temp):.1f}"


# OSCILLATOR

def oscillator_frequencies(runs, levels, vdd, folder, name, swept="vctrl"):
    """Frequency at each held level of vctrl (or vtrack) for each (temperature, code) of RUNS, from one run.

    The other control is held at mid-rail (vctrl) or at the DAC's reset code (vtrack). Only the end of each
    hold is read, because the amplitude rings for tens of nanoseconds after the kick and the varactor feeds
    take several nanoseconds to follow a step.
    """
    if swept not in ("vctrl", "vtrack"):
        raise ValueError(f"the sweep runs on vctrl or vtrack, not {swept}")
    hold, reading = (deck.LEVEL_HOLD, deck.MEASURE_HOLD) if swept == "vctrl" else \
        (deck.TRACK_HOLD, deck.TRACK_MEASURE_HOLD)
    source, stop = osc.pwl(levels, deck.FIRST_HOLD, hold)
    held = {"vctrl": vdd / 2, "vtrack": deck.track_reset_v(vdd)}
    track = source if swept == "vtrack" else held["vtrack"]
    source = source if swept == "vctrl" else held["vctrl"]
    quarter = 0.25 / TARGET
    body = "\n".join([deck.supplies(vdd), deck.tank_loads(), "cwop op vss 5f", "cwon on vss 5f",
                      "xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vctrl vctrl vss {source}", f"vtrack vtrack vss {track}", deck.code_sources("band", runs[0][1], 5, vdd),
                      f"ikicki in ip pulse(0 2m {osc.KICK_S:g} 20p 20p 60p 1)",
                      f"ikickq qn qp pulse(0 2m {osc.KICK_S + quarter:g} 20p 20p 60p 1)"])
    control = list(deck.SOLVER)
    for index, (temp, code) in enumerate(runs):
        # The header's .temp holds for the whole deck; this option moves every later analysis.
        control += [f"option temp={temp:g}"]
        control += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 5p {stop:g} 0 {deck.MAX_STEP:g}", f"wrdata {name}_{index}.txt v(ip,in)", "destroy all"]
    ngspice.run(name, body, control, folder, includes=[deck.COIL, deck.OSCILLATOR, deck.LOADS])

    found = np.zeros((len(runs), len(levels)))
    for index, (temp, code) in enumerate(runs):
        table = ngspice.read_wrdata(Path(folder) / f"{name}_{index}.txt", ["i"])
        time_, i_diff = waves.rising_samples(table["time"], table["i"])
        for place, (_, end) in enumerate(osc.windows(len(levels), deck.FIRST_HOLD, hold)):
            start = end - reading
            osc.sustained(time_, i_diff, start, end, f"code {code} at {temp:g} C")
            found[index, place] = waves.frequency(time_, i_diff, 0.0, start=start, stop=end)
    return found


def band_curves(vdd, corner_temp, folder, other_temperatures=True):
    """(lock band, vctrl levels, {temperature: {code: frequencies}}, {code: mid-rail frequency}).

    The lock band's neighbours are measured at the corner's temperature only, since the share by which
    the frequency moves with temperature differs by under 0.06 % between adjacent codes (tt). With
    OTHER_TEMPERATURES false no curve is measured at another temperature.
    """
    levels = np.linspace(0.0, vdd, LEVELS)
    ends = oscillator_frequencies([(corner_temp, code) for code in END_CODES], [vdd / 2], vdd, folder, "band_ends")
    mid = dict(zip(END_CODES, ends[:, 0]))
    guess = first_guess(mid[0], mid[31])

    # LOCK BAND AND ITS NEIGHBOURS AT THE CORNER
    curves = {}
    wanted = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    while True:
        fresh = [code for code in wanted if code not in curves]
        if fresh:
            found = oscillator_frequencies([(corner_temp, code) for code in fresh], levels, vdd, folder,
                                           f"band_curves_{fresh[0]}")
            curves |= dict(zip(fresh, found))
        measured = sorted(curves)
        band = nearest_code(measured, [curves[code][LEVELS // 2] for code in measured])
        wanted = [code for code in (band - 1, band, band + 1) if 0 <= code <= 31]
        if all(code in curves for code in wanted):
            break
    mid |= {code: curves[code][LEVELS // 2] for code in wanted}

    # LOCK BAND AT THE OTHER TEMPERATURES
    by_temperature = {corner_temp: {code: curves[code] for code in wanted}}
    if not other_temperatures:
        return band, levels, by_temperature, mid
    others = [temp for temp in TEMPERATURES if temp != corner_temp]
    runs = [(temp, band) for temp in others]
    found = oscillator_frequencies(runs, levels, vdd, folder, "band_temperatures")
    for (temp, code), frequencies in zip(runs, found):
        by_temperature.setdefault(temp, {})[code] = frequencies
    cold, hot = by_temperature[min(TEMPERATURES)][band], by_temperature[max(TEMPERATURES)][band]
    if abs(cold[LEVELS // 2] - hot[LEVELS // 2]) < 1e6:
        raise ngspice.SimulationError("the band runs at the same frequency at -40 and 125 C: "
                                      "the temperature override did not act")
    return band, levels, by_temperature, mid


# TRACKING

def track_table(codes, voltages, frequencies, reset_code=deck.TRACK_RESET):
    """The plant's tracking table: the band's frequency change against the DAC code at each temperature.

    FREQUENCIES maps a temperature to the frequencies measured at CODES (whose DAC outputs are VOLTAGES).
    Each shift is taken from the same run's frequency at RESET_CODE.
    """
    codes = [int(code) for code in codes]
    voltages = np.asarray(voltages, float)
    if len(codes) < 2 or voltages.shape != (len(codes),) or not np.all(np.isfinite(voltages)):
        raise ValueError("the table needs two codes or more with one finite vtrack each")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])) or reset_code not in codes:
        raise ValueError(f"the codes must rise and include the reset code {reset_code}")
    shifts = {}
    for temp, values in frequencies.items():
        values = np.asarray(values, float)
        if values.shape != (len(codes),) or not np.all(np.isfinite(values)):
            raise ValueError(f"one finite frequency is needed for each code at {temp} C")
        if np.any(np.diff(values) >= 0):
            raise ValueError(f"the frequency must fall at every rising code at {temp} C")
        shifts[temperature_key(temp)] = [float(value) for value in values - values[codes.index(reset_code)]]
    return {"codes": codes, "vtrack_v": [float(value) for value in voltages], "reset_code": reset_code,
            "shift_hz": shifts}


def track_shifts(band, vdd, folder):
    """The tracking table of BAND at vdd/2 at every temperature, one held DAC output a code."""
    voltages = [deck.track_voltage(code, vdd) for code in TRACK_CODES]
    runs = [(temp, band) for temp in TEMPERATURES]
    found = oscillator_frequencies(runs, voltages, vdd, folder, "track", swept="vtrack")
    return track_table(TRACK_CODES, voltages, {temp: values for (temp, _), values in zip(runs, found)})


# PUMP, FILTER AND PRESET

def pump_deck(v_lock, vdd):
    return "\n".join([deck.supplies(vdd), deck.code_sources("trim", 0, 4, vdd),
                      "xcp up upb dn dnb trim3 trim2 trim1 trim0 vss vss iref_cp vctrl vdd vss cp",
                      f"vctrl vctrl vss {v_lock}",
                      "vup up vss 0", f"vupb upb vss {vdd}", "vdn dn vss 0", f"vdnb dnb vss {vdd}"])


def pump_state(up, dn, vdd):
    return [f"alter vup dc={up * vdd}", f"alter vupb dc={(1 - up) * vdd}",
            f"alter vdn dc={dn * vdd}", f"alter vdnb dc={(1 - dn) * vdd}"]


def trim_code(trim, vdd):
    return [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0}" for bit in range(4)]


def pump_currents(v_lock, vdd, folder):
    """(up, dn) magnitudes at every trim into vctrl held at V_LOCK, at the corner's temperature."""
    return pump_by_temperature(v_lock, vdd, folder)[None]


def pump_by_temperature(v_lock, vdd, folder, temperatures=(None,), swept=False):
    """{temperature: (up, dn)} magnitudes at every trim into vctrl held at V_LOCK, from operating points of
    one run; None is the header's temperature.

    With SWEPT, vctrl is also swept from rail to rail with up and then dn held on at COMPLIANCE_TRIMS, and
    {temperature: {trim: (low, high)}} of their compliance about mid-rail follows as a second result.
    """
    states = {"up": (1, 0), "dn": (0, 1)}
    coarse = compliance_levels(vdd)[::COMPLIANCE_COARSE]
    control, names = [], []
    for place, temp in enumerate(temperatures):
        control += [] if temp is None else [f"option temp={temp:g}"]
        for trim in range(TRIMS):
            control += trim_code(trim, vdd)
            # The idle current, a few nanoamperes at most, moves by under a femtoampere with the trim, so it
            # is read at the first trim only.
            for state, (up, dn) in (({"off": (0, 0)} if trim == 0 else {}) | states).items():
                names.append(f"i{state}{trim}t{place}")
                control += pump_state(up, dn, vdd) + ["op", f"let {names[-1]} = i(vctrl)"]
        for trim in COMPLIANCE_TRIMS if swept else ():
            control += trim_code(trim, vdd)
            for state in states:
                control += pump_state(*states[state], vdd) + [
                    f"dc vctrl 0 {coarse[-1]:.4f} {COMPLIANCE_COARSE * COMPLIANCE_STEP:g}",
                    f"wrdata compliance_t{place}_{trim}_{state}.txt i(vctrl)", "destroy"]
    # Printed from each operating point's plot once every analysis is done, since ngspice's notes on stderr
    # can cut into a line printed between them.
    for number, name in enumerate(names, 1):
        control += [f"setplot op{number}", f"print {name}"]
    values = ngspice.measures(ngspice.run("pump_trims", pump_deck(v_lock, vdd), control, folder))

    currents = {}
    for place, temp in enumerate(temperatures):
        try:
            off = np.full(TRIMS, values[f"ioff0t{place}"])
            table = {state: [values[f"i{state}{trim}t{place}"] for trim in range(TRIMS)] for state in states}
        except KeyError as missing:
            raise ngspice.SimulationError(f"the pump run printed no {missing.args[0]}") from None
        currents[temp] = pump_magnitudes(off, table["up"], table["dn"])
    if len(temperatures) > 1 and np.allclose(currents[temperatures[0]][0], currents[temperatures[-1]][0], rtol=1e-4):
        raise ngspice.SimulationError("the pump's current is the same at every temperature: the temperature "
                                      "override did not act")
    if not swept:
        return currents

    # COMPLIANCE AT THE FINE STEP
    sweeps, added = {}, {}
    for place in range(len(temperatures)):
        for trim in COMPLIANCE_TRIMS:
            for state in states:
                key = (place, trim, state)
                sweeps[key] = read_sweep(Path(folder) / f"compliance_t{place}_{trim}_{state}.txt", coarse)
                # up sinks from vctrl, so the source's current is negative
                current = sweeps[key][1] * (-1 if state == "up" else 1)
                added[key] = compliance_refinements(coarse, current, vdd / 2, compliance_levels(vdd))
    control = []
    for place, temp in enumerate(temperatures):
        control += [] if temp is None else [f"option temp={temp:g}"]
        for trim in COMPLIANCE_TRIMS:
            control += trim_code(trim, vdd)
            for state in states:
                control += pump_state(*states[state], vdd)
                for number, run in enumerate(added[place, trim, state]):
                    control += [f"dc vctrl {run[0]:.4f} {run[-1]:.4f} {COMPLIANCE_STEP:g}",
                                f"wrdata compliance_t{place}_{trim}_{state}_{number}.txt i(vctrl)", "destroy"]
    ngspice.run("pump_compliance", pump_deck(v_lock, vdd), control, folder)

    ranges = {}
    for place, temp in enumerate(temperatures):
        for trim in COMPLIANCE_TRIMS:
            ends = []
            for state in states:
                levels, current = sweeps[place, trim, state]
                for number, run in enumerate(added[place, trim, state]):
                    more = read_sweep(Path(folder) / f"compliance_t{place}_{trim}_{state}_{number}.txt", run)
                    levels, current = np.r_[levels, more[0]], np.r_[current, more[1]]
                order = np.argsort(levels)
                current = current[order] * (-1 if state == "up" else 1)
                ends.append(compliance(levels[order], current, current, vdd / 2))
            ranges.setdefault(temp, {})[trim] = (max(low for low, _ in ends), min(high for _, high in ends))
    return currents, ranges


def compliance_levels(vdd):
    """The compliance sweep's levels, from 0 V up to the supply at COMPLIANCE_STEP."""
    if not (np.isfinite(vdd) and vdd > 2 * COMPLIANCE_COARSE * COMPLIANCE_STEP):
        raise ValueError(f"a supply of {vdd:g} V leaves no compliance sweep")
    return np.round(COMPLIANCE_STEP * np.arange(int(vdd / COMPLIANCE_STEP + 1e-6) + 1), 9)


def compliance_refinements(levels, current, centre, fine, share=COMPLIANCE_SHARE, guard=COMPLIANCE_GUARD):
    """Runs of neighbouring levels of the fine grid FINE to sweep after a coarse sweep of a pump current at
    LEVELS (every COMPLIANCE_COARSE-th level of FINE), so that compliance() reads the same ends as from the
    whole fine sweep.

    Swept again are the coarse interval that holds CENTRE, where the reference current is read, every interval
    on the way out from the centre with an end within GUARD of leaving SHARE, up to the first at which the
    current leaves it, and the fine levels past the last coarse one when the current stays within SHARE up to it.
    """
    levels, current, fine = (np.asarray(values, float) for values in (levels, current, fine))
    if levels.ndim != 1 or levels.size < 3 or current.shape != levels.shape or fine.ndim != 1:
        raise ValueError("the coarse sweep needs three levels or more with one current each")
    if not all(np.all(np.isfinite(values)) for values in (levels, current, fine)):
        raise ValueError("the coarse levels and currents must be finite")
    spacing = COMPLIANCE_COARSE * COMPLIANCE_STEP
    if levels[0] != fine[0] or not np.allclose(np.diff(levels), spacing, rtol=0, atol=1e-9):
        raise ValueError(f"the coarse levels must start the fine grid and rise by {spacing:g} V")
    if not levels[0] < centre < levels[-1] or fine[-1] - levels[-1] > spacing - COMPLIANCE_STEP / 2:
        raise ValueError("the coarse levels must reach past the centre to within one coarse step of the grid's end")
    wanted = set()

    def between(low, high):
        wanted.update(float(level) for level in fine[(fine > low + 1e-9) & (fine < high - 1e-9)])

    above = int(np.searchsorted(levels, centre))
    if levels[above] != centre:
        between(levels[above - 1], levels[above])
    middle = float(np.interp(centre, levels, current))
    if not middle > 0:
        raise ValueError("the current must be a positive magnitude at the centre")
    excess = np.abs(current / middle - 1) - share
    for direction in (1, -1):
        place, previous = (above if direction == 1 else above - 1), (centre, -share)
        while 0 <= place < levels.size:
            if max(excess[place], previous[1]) > -guard:
                between(*sorted((previous[0], levels[place])))
            if excess[place] > 0:
                break
            previous = (levels[place], excess[place])
            place += direction
        else:
            if direction == 1:
                between(levels[-1], fine[-1] + COMPLIANCE_STEP)
    return runs_of(sorted(wanted))


def runs_of(levels):
    """Rising LEVELS grouped into runs that lie COMPLIANCE_STEP apart."""
    runs = []
    for level in levels:
        if runs and abs(level - runs[-1][-1] - COMPLIANCE_STEP) < 1e-9:
            runs[-1].append(level)
        else:
            runs.append([level])
    return runs


def read_sweep(path, levels):
    """(levels, current) of a vctrl sweep's wrdata file, which must hold exactly LEVELS."""
    table = ngspice.read_wrdata(path, ["i"])
    if table["time"].shape != np.shape(levels) or not np.allclose(table["time"], levels, rtol=0, atol=1e-6):
        raise ngspice.SimulationError(f"{path} does not hold the levels {levels[0]:g} to {levels[-1]:g} V")
    return table["time"], table["i"]


def preset_source(vdd, folder):
    """(voltage, resistance) of the pump's preset divider as vctrl sees it, from two operating points."""
    body = "\n".join([deck.supplies(vdd), deck.code_sources("trim", deck.TRIM, 4, vdd),
                      "xcp vss vdd vss vdd trim3 trim2 trim1 trim0 vss preset iref_cp vctrl vdd vss cp",
                      f"vpreset preset vss {vdd}", "iprobe vss vctrl dc 0"])
    control = ["op", "let vopen = v(vctrl)", "print vopen",
               f"alter iprobe dc={PROBE_A:g}", "op", "let vprobed = v(vctrl)", "print vprobed"]
    values = ngspice.measures(ngspice.run("preset", body, control, folder))
    if not {"vopen", "vprobed"} <= values.keys():
        raise ngspice.SimulationError("the preset run printed no vctrl")
    return thevenin(values["vopen"], values["vprobed"], PROBE_A)


# PHASE DETECTOR

def pfd_schedule():
    """(reference edges, feedback edges, late sample times, their errors, arm time, hold test start).

    The sweep's comparisons come SWEEP_SPACING apart, far closer than the reference period, to keep the run
    short. A comparison sets late within about a nanosecond of its second edge, and the next one moves it only
    at its own second edge, so the spacing changes neither the window nor its reading.
    """
    settle = FIRST_EDGE + PERIOD * np.arange(PFD_SETTLE)
    errors = np.concatenate([LATE_ERRORS, -LATE_ERRORS])
    sweep = settle[-1] + PERIOD + SWEEP_SPACING * np.arange(errors.size)
    tail = sweep[-1] + PERIOD * np.arange(1, 4 + MISSING + 1)
    reference = np.concatenate([settle, sweep, tail])
    feedback = reference + np.concatenate([np.zeros(settle.size), errors, np.zeros(tail.size)])
    arm_at = tail[0] + PERIOD / 2
    missing = tail[2]
    kept = np.concatenate([settle, sweep, tail[:2], tail[2 + MISSING:]])
    return kept, feedback, sweep + LATE_SAMPLE * SWEEP_SPACING, errors, arm_at, missing - PERIOD / 4


def clock_pwl(rising, high, vdd):
    points = [(0.0, 0.0)]
    for edge in rising:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + high - EDGE / 2, vdd),
                   (edge + high + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def pfd_figures(v_lock, vdd, folder, temperatures=(), plant=True):
    """(overlap, late window leading, late window lagging, hold delay, {trim: charge at zero error}, the
    main trim's charge against vctrl as a charge_table, {temperature: {trim: charge}} at TEMPERATURES).

    The charge is what the PFD and pump put into vctrl over a whole period of zero error, switching and
    leakage included. Every trim and temperature reruns the zero-error cycles alone. Without PLANT the
    first run stops after the zero-error cycles, and the late window and hold delay are None.
    """
    reference, feedback, samples, errors, arm_at, hold_start = pfd_schedule()
    # The run stops a period after the first lone dn edge, since hold sets within a nanosecond of it and
    # nothing later in the tail is read.
    stop = hold_start + PERIOD if plant else reference[PFD_SETTLE - 1] + PERIOD / 2
    first = reference[PFD_SETTLE - CHARGE_CYCLES]
    window = first - PERIOD / 4
    body = "\n".join([deck.supplies(vdd), deck.code_sources("trim", CHARGE_TRIMS[0], 4, vdd),
                      f"vrefsrc refsrc vss {clock_pwl(reference, CLOCK_HIGH, vdd)}", f"rref refsrc ref {SOURCE_OHMS}",
                      f"vfbsrc fbsrc vss {clock_pwl(feedback, CLOCK_HIGH, vdd)}", f"rfb fbsrc fb {SOURCE_OHMS}",
                      f"varmsrc armsrc vss {deck.level_pwl(arm_at, 0, vdd)}", f"rarm armsrc arm {SOURCE_OHMS}",
                      "vclearsrc clearsrc vss 0", f"rclear clearsrc clear {SOURCE_OHMS}",
                      "xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd",
                      "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
                      "vpreset preset vss 0", f"vctrl vctrl vss {v_lock}"])
    # Every run here starts from an operating point that needs gmin stepping. Steps of 100 in place of 10 take
    # a quarter of the iterations and reach the same point (trim 8's charge at tt agreed to nine digits in a
    # hand run of its rerun, schematic).
    control = list(deck.SOLVER) + ["option gminfactor=100", f"tran 1p {stop:.6e} 0 {PFD_STEP:g}",
                                   "wrdata pfd.txt v(up) v(dn) v(late) v(hold)", "destroy all"]
    rerun = f"tran 1p {window + CHARGE_CYCLES * PERIOD + CHARGE_MARGIN:.6e} 0 {CHARGE_STEP:g}"
    for trim in CHARGE_TRIMS:
        control += [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0}" for bit in range(4)]
        control += [rerun, f"wrdata pfd_trim{trim}.txt i(vctrl)", "destroy all"]
    # Zero-error charge across the control range at the main trim, whose rerun above gives the lock point
    low, below, _, above, high = charge_levels(v_lock, vdd)
    levels = [low, below, above, high]
    control += [f"alter vtrim{bit} dc={vdd if CHARGE_TRIMS[0] >> bit & 1 else 0}" for bit in range(4)]
    for side, level in enumerate(levels):
        control += [f"alter vctrl dc={level:.6f}", rerun, f"wrdata pfd_level{side}.txt i(vctrl)", "destroy all"]
    control += [f"alter vctrl dc={v_lock:.6f}"]
    for place, temp in enumerate(temperatures):
        control += [f"option temp={temp:g}"]
        for trim in CHARGE_TRIMS:
            control += trim_code(trim, vdd) + [rerun, f"wrdata pfd_t{place}_trim{trim}.txt i(vctrl)", "destroy all"]
    ngspice.run("pfd", body, control, folder)
    table = ngspice.read_wrdata(Path(folder) / "pfd.txt", ["up", "dn", "late", "hold"])
    t, up, dn, late, hold = waves.rising_samples(table["time"], table["up"], table["dn"], table["late"], table["hold"])

    level = vdd / 2
    overlap = reset_overlap(t, up, dn, level, first - PERIOD / 4, reference[PFD_SETTLE - 1] + PERIOD / 4)
    leading = lagging = delay = None
    if plant:
        flags = np.interp(samples, t, late) > level
        leading, lagging = late_window(errors, flags.astype(int))
        delay = hold_delay(t, up, dn, hold, level, hold_start)
    charges = {}
    for trim in CHARGE_TRIMS:
        table = ngspice.read_wrdata(Path(folder) / f"pfd_trim{trim}.txt", ["i"])
        charges[trim] = cycle_charge(*waves.rising_samples(table["time"], table["i"]), window, PERIOD, CHARGE_CYCLES)
    at_levels = []
    for side in range(len(levels)):
        table = ngspice.read_wrdata(Path(folder) / f"pfd_level{side}.txt", ["i"])
        at_levels.append(cycle_charge(*waves.rising_samples(table["time"], table["i"]), window, PERIOD,
                                      CHARGE_CYCLES))
    by_temperature = {}
    for place, temp in enumerate(temperatures):
        for trim in CHARGE_TRIMS:
            table = ngspice.read_wrdata(Path(folder) / f"pfd_t{place}_trim{trim}.txt", ["i"])
            by_temperature.setdefault(temp, {})[trim] = cycle_charge(
                *waves.rising_samples(table["time"], table["i"]), window, PERIOD, CHARGE_CYCLES)
    shape = charge_table(levels + [v_lock], at_levels + [charges[CHARGE_TRIMS[0]]])
    return overlap, leading, lagging, delay, charges, shape, by_temperature


def gain_schedule():
    """(reference edges, feedback edges, index of the late comparison, index of the early one)."""
    late = GAIN_SETTLE
    early = late + 1 + GAIN_BETWEEN
    reference = FIRST_EDGE + PERIOD * np.arange(early + 2)
    errors = np.zeros(reference.size)
    errors[late], errors[early] = GAIN_ERROR, -GAIN_ERROR
    return reference, reference + errors, late, early


def pump_gains(r1, c1, c2, v_lock, vdd, i_up, i_dn, folder):
    """(up, dn) charge per second of error over the operating-point currents, at every trim.

    The detector drives the pump into the fitted filter, which starts settled at V_LOCK, so that vctrl
    moves during the pulses as it does in the deck. The trims between GAIN_TRIMS are linear between them.
    """
    reference, feedback, late, early = gain_schedule()
    # The early comparison's charge window is the last one read
    stop = reference[early] + PERIOD
    body = "\n".join([deck.supplies(vdd), deck.code_sources("trim", CHARGE_TRIMS[0], 4, vdd),
                      f"vrefsrc refsrc vss {clock_pwl(reference, CLOCK_HIGH, vdd)}", f"rref refsrc ref {SOURCE_OHMS}",
                      f"vfbsrc fbsrc vss {clock_pwl(feedback, CLOCK_HIGH, vdd)}", f"rfb fbsrc fb {SOURCE_OHMS}",
                      "varm arm vss 0", "vclear clear vss 0", "vpreset preset vss 0",
                      "xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd",
                      "xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp",
                      "vmeter vctrl filt 0", f"c2 filt vss {c2:.6e}", f"r1 filt zero {r1:.6e}",
                      f"c1 zero vss {c1:.6e}",
                      f".ic v(filt)={v_lock:.6f} v(zero)={v_lock:.6f} v({PUMP_SENSE})={v_lock:.6f}"])
    control = list(deck.SOLVER)
    for trim in GAIN_TRIMS:
        control += trim_code(trim, vdd)
        control += [f"tran 1p {stop:.6e} 0 {PFD_STEP:g}", f"wrdata gain_trim{trim}.txt i(vmeter)", "destroy all"]
    ngspice.run("pump_gain", body, control, folder)
    ups, dns = [], []
    for trim in GAIN_TRIMS:
        table = ngspice.read_wrdata(Path(folder) / f"gain_trim{trim}.txt", ["i"])
        t, current = waves.rising_samples(table["time"], table["i"])
        charge = {index: cycle_charge(t, current, reference[index] - PERIOD / 4, PERIOD, 1)
                  for index in (late - 1, late, early - 1, early)}
        up, dn = pulse_gains(charge[late - 1], charge[late], charge[early - 1], charge[early],
                             GAIN_ERROR, i_up[trim], i_dn[trim])
        ups.append(up)
        dns.append(dn)
    return by_trim(GAIN_TRIMS, ups), by_trim(GAIN_TRIMS, dns)


# DIVIDERS AND START-UP

def release_times(frequency):
    """Releases that step by RELEASE_STEP cycles of the tank at FREQUENCY against each other."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("the releases need a finite positive frequency")
    cycles = 2 * round(RELEASE_SPACING * frequency / 2) + RELEASE_STEP
    return FIRST_RELEASE + cycles / frequency * np.arange(RELEASES)


def restart_pwl(vdd, frequency):
    points = [(0.0, vdd)]
    for release in release_times(frequency):
        points += [(release - EDGE / 2, vdd), (release + EDGE / 2, 0.0),
                   (release + RELEASE_HOLD - EDGE / 2, 0.0), (release + RELEASE_HOLD + EDGE / 2, vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def tank_harmonics(time, value, frequency, start, stop, harmonics=HARMONICS):
    """(mean, [cosine amplitudes], [sine amplitudes]) of harmonics 1 to HARMONICS at FREQUENCY, fitted by least
    squares over the whole periods from START before STOP, the phases counted from time zero."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or value.shape != time.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("one finite reading is needed for each time point")
    if not (np.isfinite(frequency) and frequency > 0 and harmonics >= 1):
        raise ValueError("the fit needs a finite positive frequency and one harmonic or more")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    inside = (time >= start) & (time <= start + periods / frequency)
    if periods < 4 or np.count_nonzero(inside) < 4 * harmonics * periods:
        raise ValueError("the fit needs four whole periods or more, sampled finely enough for its harmonics")
    phase = 2 * np.pi * frequency * time[inside]
    columns = [np.ones(phase.size)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.stack(columns, axis=1)
    found, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    amplitude = np.hypot(found[1::2], found[2::2]).sum()
    residual = np.sqrt(np.mean((basis @ found - value[inside]) ** 2))
    if not amplitude > 0 or residual > FIT_SHARE * amplitude:
        raise ValueError(f"the waveform leaves an rms residual of {residual * 1e3:.1f} mV beside its "
                         f"{amplitude * 1e3:.1f} mV fit: it is not periodic at {frequency / 1e9:.4f} GHz")
    return float(found[0]), [float(value) for value in found[1::2]], [float(value) for value in found[2::2]]


def harmonic_source(node, frequency, mean, cosines, sines):
    terms = [f"{mean:.6e}"]
    for order, (a, b) in enumerate(zip(cosines, sines), 1):
        omega = 2 * np.pi * order * frequency
        terms += [f"{a:+.6e}*cos({omega:.9e}*time)", f"{b:+.6e}*sin({omega:.9e}*time)"]
    return f"b{node} {node} vss v={''.join(terms)}"


def divider_and_startup(band, v_lock, vdd, folder):
    """(restart latencies, oscillator frequency, start-up time) at the lock point.

    The oscillator starts from rest with restart held. The divider's releases then run on its settled tank
    waveform, from sources that repeat it, since the tank's own loads set that waveform and nothing behind
    the CML divider reaches back to the tank.
    """
    enable = deck.level_pwl(ENABLE_AT, 0, vdd)
    tank = ("ip", "in", "qp", "qn")
    body = "\n".join([deck.supplies(vdd, enable), deck.tank_loads(), deck.code_sources("band", band, 5, vdd),
                      "xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco",
                      f"vctrl vctrl vss {v_lock}", f"vtrack vtrack vss {deck.track_reset_v(vdd)}",
                      f"vrestartsrc restartsrc vss {vdd}", f"rrestart restartsrc restart {SOURCE_OHMS}",
                      "xdiv16 op on restart fb vdd vss div16_tspc",
                      "xpfd vss fb vss vdd up upb dn dnb late hold vdd vss pfd"])
    # A stop on the step's 10 ps grid ended in a time step too small at the last point, so it lies off it.
    control = list(deck.SOLVER) + [f"tran 5p {SETTLED_STOP + 1e-9 + deck.MAX_STEP / 4:.6e} 0 {deck.MAX_STEP:g}",
                                   "wrdata startup.txt " + " ".join(f"v({node})" for node in tank)]
    ngspice.run("startup", body, control, folder, includes=[deck.COIL, deck.OSCILLATOR, deck.LOADS])
    table = ngspice.read_wrdata(Path(folder) / "startup.txt", list(tank))
    t, *nodes = waves.rising_samples(table["time"], *(table[node] for node in tank))
    i_diff = nodes[0] - nodes[1]

    enabled = ENABLE_AT + EDGE / 2
    settled = SETTLED_STOP - FINAL_WINDOW
    startup, _ = bands.startup_time(t, i_diff, enabled, settled)
    if startup > settled - enabled - 10e-9:
        raise ngspice.SimulationError(f"the start-up takes {startup * 1e9:.0f} ns, too close to the final window")
    osc.sustained(t, i_diff, settled, SETTLED_STOP, f"band {band}")
    fitted = SETTLED_STOP - FIT_WINDOW
    frequency = waves.frequency(t, i_diff, 0.0, start=fitted, stop=SETTLED_STOP)
    sources = [harmonic_source(node, frequency, *tank_harmonics(t, value, frequency, fitted, SETTLED_STOP))
               for node, value in zip(tank, nodes)]

    stop = release_times(frequency)[-1] + RELEASE_HOLD + 1e-9
    body = "\n".join([deck.supplies(vdd), *sources, "xdiv ip in qp qn op on ibias_div vdd vss div2_cml",
                      f"vrestartsrc restartsrc vss {restart_pwl(vdd, frequency)}", f"rrestart restartsrc restart {SOURCE_OHMS}",
                      "xdiv16 op on restart fb vdd vss div16_tspc",
                      "xpfd vss fb vss vdd up upb dn dnb late hold vdd vss pfd"])
    control = list(deck.SOLVER) + [f"tran 5p {stop:.6e} 0 {deck.MAX_STEP:g}", "wrdata divider.txt v(restart) v(fb)"]
    ngspice.run("divider", body, control, folder)
    table = ngspice.read_wrdata(Path(folder) / "divider.txt", ["restart", "fb"])
    t, restart, fb = waves.rising_samples(table["time"], table["restart"], table["fb"])
    latencies = restart_latencies(t, restart, fb, vdd / 2)
    if latencies.size != RELEASES:
        raise ngspice.SimulationError(f"{latencies.size} restart releases seen, not {RELEASES}")
    return latencies, frequency, startup


# CORNER

def characterise(folder, details=None, other_temperatures=True, plant=True):
    """Block parameters of the corner that signoff sets, as the plant reads them.

    DETAILS, a dict, receives the figures behind them that the plant does not read. With OTHER_TEMPERATURES
    false the oscillator curves and the pump are left out at -40 and 125 C, which the plant's temperature
    sweeps need but a run at the corner's temperature does not. With PLANT false the late window, the hold
    delay and the preset, which only the plant reads, are left out too.
    """
    corner = ngspice.corner()
    vdd, corner_temp = corner["vdd"], corner["temp"]
    folder = Path(folder)
    others = [temp for temp in TEMPERATURES if temp != corner_temp] if other_temperatures else []

    band, levels, curves, mid = band_curves(vdd, corner_temp, folder, other_temperatures)
    v_lock = vctrl_at(levels, curves[corner_temp][band])
    # The window's taps are taken at their nominal, vdd/3 and 2 vdd/3; deck vwin holds them within 40 mV.
    tracking = {"track": track_shifts(band, vdd, folder), "window_v": [vdd / 3, 2 * vdd / 3]} \
        if other_temperatures else {}
    if other_temperatures:
        currents, ranges = pump_by_temperature(v_lock, vdd, folder, [corner_temp, *others], swept=True)
    else:
        currents, ranges = {corner_temp: pump_currents(v_lock, vdd, folder)}, {}
    i_up, i_dn = currents[corner_temp]
    r1, c1, c2, feed_ohm, feed_f = deck.filter_values(v_lock, vdd, band, folder, feeds=True)
    c2 += feed_f
    overlap, leading, lagging, hold, charges, charge_shape, other_charges = pfd_figures(v_lock, vdd, folder, others,
                                                                                        plant)
    gain_up, gain_dn = pump_gains(r1, c1, c2, v_lock, vdd, i_up, i_dn, folder)
    latencies, frequency, startup = divider_and_startup(band, v_lock, vdd, folder)
    preset = {}
    if plant:
        preset_v, preset_ohm = preset_source(vdd, folder)
        preset = {"preset_v": preset_v, "preset_ohm": preset_ohm, "late_window_s": min(leading, lagging),
                  "hold_delay_s": hold}
    latency = random_phase_latency(latencies, 2 / frequency)

    # The loop's currents are the charge per second of error, the operating points scaled by the pulses' gain,
    # which is taken from the corner's temperature at the others.
    def loop_currents(up, dn):
        return ([float(value) for value in np.asarray(up) * gain_up],
                [float(value) for value in np.asarray(dn) * gain_dn])

    # The model puts the difference of those currents over the overlap itself, so only the rest of the
    # measured charge is kept, and the model's whole charge at zero error is the measured one.
    def kept_charge(measured, up, dn):
        trims = sorted(measured)
        return by_trim(trims, [measured[trim] - (dn[trim] - up[trim]) * overlap for trim in trims])

    up_loop, dn_loop = loop_currents(i_up, i_dn)
    trims = sorted(charges)
    pump = {}
    for temp in ([corner_temp, *others] if other_temperatures else []):
        up, dn = loop_currents(*currents[temp])
        measured = charges if temp == corner_temp else other_charges[temp]
        low, high = (by_trim(COMPLIANCE_TRIMS, [ranges[temp][trim][side] for trim in COMPLIANCE_TRIMS])
                     for side in (0, 1))
        pump[temperature_key(temp)] = {"icp_up_a": up, "icp_dn_a": dn,
                                       "zero_error_charge_c": kept_charge(measured, up, dn),
                                       "compliance_v": [[a, b] for a, b in zip(low, high)]}

    if details is not None:
        details |= {"vctrl_lock_v": v_lock, "late_window_leading_s": leading, "late_window_lagging_s": lagging,
                    "restart_latencies_s": [float(value) for value in latencies], "divider_test_hz": frequency,
                    "zero_error_charge_measured_c": {str(trim): charges[trim] for trim in trims},
                    "run_cpu_s": dict(ngspice.CPU_SECONDS)}
    return {
        "corner": corner["name"], "vdd": vdd, "temp_c": corner_temp,
        "lock_band": band,
        "curves": {temperature_key(temp): {str(code): {"vctrl_v": [float(v) for v in levels],
                                                       "freq_hz": [float(f) for f in frequencies]}
                                           for code, frequencies in sorted(codes.items())}
                   for temp, codes in curves.items()},
        "mid_rail_hz": {temperature_key(corner_temp): {str(code): float(value) for code, value in sorted(mid.items())}},
        "icp_up_a": up_loop, "icp_dn_a": dn_loop,
        "icp_up_op_a": [float(value) for value in i_up], "icp_dn_op_a": [float(value) for value in i_dn],
        "r1_ohm": r1, "c1_f": c1, "c2_f": c2, "feed_ohm": feed_ohm, "feed_f": feed_f,
        # The narrower side is the one the lock detector meets first.
        "overlap_s": overlap,
        "zero_error_charge_c": kept_charge(charges, up_loop, dn_loop),
        "zero_error_charge_table": charge_shape, "zero_error_charge_v": v_lock,
        "divider_delay_s": divider_delay(latency, frequency), "restart_latency_s": latency,
        "startup_s": startup,
        "source": f"schematic, benches.characterise on the signoff netlists at {corner['name']}",
    } | preset | tracking | ({"pump": pump} if pump else {})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block parameters of one corner for the loop's plant.")
    parser.add_argument("--json", type=Path, help="where to write the parameters (default: the run folder)")
    args = parser.parse_args(argv)
    folder = ngspice.workdir()
    started, children = time.process_time(), os.times()
    details = {}
    try:
        found = characterise(folder, details)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"characterise failed: {failure}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = time.process_time() - started + (after.children_user - children.children_user) + \
        (after.children_system - children.children_system)

    path = args.json or folder / f"{found['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
    path.with_name(f"{path.stem}_details.json").write_text(json.dumps(details | {"cpu_s": cpu}, indent=1) + "\n")
    mid = found["mid_rail_hz"][temperature_key(found["temp_c"])]
    shape = model.ChargeTable(**found["zero_error_charge_table"])
    figures = {
        "lock_band": found["lock_band"], "f_lock_mid_ghz": mid[str(found["lock_band"])] / 1e9,
        "vctrl_lock_v": details["vctrl_lock_v"],
        "late_leading_ps": details["late_window_leading_s"] * 1e12,
        "late_lagging_ps": details["late_window_lagging_s"] * 1e12,
        "icp_up_trim8_ua": 1e6 * found["icp_up_a"][8], "icp_dn_trim8_ua": 1e6 * found["icp_dn_a"][8],
        "pulse_gain_up_trim8": found["icp_up_a"][8] / found["icp_up_op_a"][8],
        "pulse_gain_dn_trim8": found["icp_dn_a"][8] / found["icp_dn_op_a"][8],
        "zero_error_charge_slope_fc_v": shape.slope(details["vctrl_lock_v"]) * 1e15,
        "zero_error_charge_low_end_fc": shape.charge_c[0] * 1e15,
        "zero_error_charge_high_end_fc": shape.charge_c[-1] * 1e15,
        "r1_kohm": found["r1_ohm"] / 1e3, "c1_pf": found["c1_f"] * 1e12, "c2_pf": found["c2_f"] * 1e12,
        "overlap_ps": found["overlap_s"] * 1e12, "late_window_ps": found["late_window_s"] * 1e12,
        "zero_error_charge_trim8_fc": found["zero_error_charge_c"][8] * 1e15,
        "hold_delay_ns": found["hold_delay_s"] * 1e9, "restart_latency_ns": found["restart_latency_s"] * 1e9,
        "divider_delay_ps": found["divider_delay_s"] * 1e12, "preset_v": found["preset_v"],
        "preset_kohm": found["preset_ohm"] / 1e3, "startup_ns": found["startup_s"] * 1e9, "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
