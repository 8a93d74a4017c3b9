import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches.model_settings import CASE_VARIABLE, COLD_C, HOT_C, SAMPLE_KEYS
from laitra import measure, model, trims
from laitra.ngspice import SimulationError
from laitra.plant import DIVIDE, TARGET_HZ, PlantParameters

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASE_MODULE = "benches.cocotb_model.model_cases"
TESTS = ("lock_and_relock", "sweep_from_cold", "sweep_from_hot")
END_TESTS = ("relock_at_low_end", "relock_at_high_end")
PHASES = 8
END_MARGIN_V = 0.4                # lock point from the rail at either end of the control range

LOCKED = 7
SEARCH_STATES = (1, 2, 3, 4, 9)  # WAIT, SKIP, COUNT, DECIDE, FAIL
RELOCK_LIMIT_US = 10.0            # least figure when a stop did not relock
DAC_CODES = 128
SWEEP_LEAST_S = 100e-6            # each way
SWEEP_STEP_S = 4e-6               # each way, for each DAC step that the drift needs; the tracker's 2 us twice


# TRACES

def _series(name, values, rising=False):
    values = np.asarray(values, float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if rising and np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return values


def samples_of(trace):
    """The per-slot columns of a trace as arrays, checked for shape and values."""
    try:
        columns = {key: _series(key, trace["samples"][key], rising=key == "time_s") for key in SAMPLE_KEYS}
    except (KeyError, TypeError) as error:
        raise ValueError(f"trace samples lack {error}") from None
    if len({column.size for column in columns.values()}) != 1:
        raise ValueError("trace sample columns differ in length")
    if columns["time_s"].size == 0:
        raise ValueError("the trace has no samples")
    for key in ("lock", "track_end"):
        if not np.all(np.isin(columns[key], (-1, 0, 1))):
            raise ValueError(f"{key} samples must be 0, 1 or -1 (unknown)")
    if not np.all(np.isin(columns["dac"], np.arange(DAC_CODES))):
        raise ValueError(f"DAC samples must be codes 0 to {DAC_CODES - 1}")
    return columns


def comparisons_of(trace):
    try:
        ref = _series("reference edges", trace["comparisons"]["ref_s"], rising=True)
        fb = _series("feedback edges", trace["comparisons"]["fb_s"], rising=True)
    except (KeyError, TypeError) as error:
        raise ValueError(f"trace comparisons lack {error}") from None
    if ref.size != fb.size:
        raise ValueError(f"{ref.size} reference edges for {fb.size} feedback edges")
    return ref, fb


def _window(samples, start, stop):
    keep = (samples["time_s"] >= start) & (samples["time_s"] < stop)
    return {key: column[keep] for key, column in samples.items()}


# LOCK TIME

def lock_time(time_s, lock, ref_s, fb_s, start_s):
    """First time at or after START_S with the logic's lock high and the loop locked by the model's definition.

    TIME_S and LOCK are the logic's lock output sampled once a slot, held between samples. REF_S and
    FB_S are the detector's comparisons. The model's definition is met once the last LOCK_CYCLES + 1
    comparisons that began after START_S pass measure.lock_state. Returns None when the two never hold together.
    """
    time_s = _series("sample times", time_s, rising=True)
    lock = _series("lock samples", lock)
    ref, fb = _series("reference edges", ref_s, rising=True), _series("feedback edges", fb_s, rising=True)
    if lock.size != time_s.size or ref.size != fb.size:
        raise ValueError("each sample needs a lock level and each reference edge a feedback edge")
    if not np.all(np.isin(lock, (-1, 0, 1))):
        raise ValueError("lock samples must be 0, 1 or -1 (unknown)")
    if not math.isfinite(start_s):
        raise ValueError("the start must be finite")

    keep = ref >= start_s
    ref, fb = ref[keep], fb[keep]
    done = np.maximum.accumulate(np.maximum(ref, fb)) if ref.size else ref
    model_locked = np.zeros(ref.size, bool)
    span = measure.LOCK_CYCLES
    for index in range(span, ref.size):
        try:
            model_locked[index] = measure.lock_state(ref[index - span:index + 1], fb[index - span:index + 1])[0]
        except ValueError:
            pass  # a missing edge or a slip within the window: not locked there

    high = lock == 1
    rises = time_s[high & ~np.concatenate(([False], high[:-1]))]
    after = time_s[time_s >= start_s]
    candidates = np.concatenate((done[model_locked], rises, after[:1]))
    for moment in np.sort(candidates[candidates >= start_s]):
        sample = np.searchsorted(time_s, moment, "right") - 1
        comparison = np.searchsorted(done, moment, "right") - 1
        if sample >= 0 and high[sample] and comparison >= 0 and model_locked[comparison]:
            return float(moment)
    return None


def searched(states, bands, band):
    """Whether a band search ran or the band moved within the samples."""
    return bool(np.any(np.isin(states, SEARCH_STATES)) or np.any(bands != band))


# FIGURES

def cold_lock(trace):
    """(locked, microseconds from enable to lock, or to the end of the run when it never locked)."""
    samples = samples_of(trace)
    ref, fb = comparisons_of(trace)
    enable = float(trace["enable_s"])
    found = lock_time(samples["time_s"], samples["lock"], ref, fb, enable)
    end = found if found is not None else samples["time_s"][-1]
    return found is not None, 1e6 * (end - enable)


def relocks(trace, band):
    """One dict a stop: relocked with the code kept, microseconds from the return to lock and to the logic's
    own lock, vctrl as the stop began and its shift over the stop."""
    samples = samples_of(trace)
    ref, fb = comparisons_of(trace)
    stops = trace.get("stops", [])
    trials = []
    for index, stop in enumerate(stops):
        first, back = float(stop["first_s"]), float(stop["return_s"])
        if not first < back:
            raise ValueError(f"stop {index} returns before it starts")
        following = float(stops[index + 1]["first_s"]) if index + 1 < len(stops) else math.inf
        window = _window(samples, first, following)
        if window["time_s"].size == 0:
            raise ValueError(f"stop {index} has no samples")
        inside = ref < following
        found = lock_time(window["time_s"], window["lock"], ref[inside], fb[inside], back)
        end = found if found is not None else window["time_s"][-1]
        before = window["time_s"] <= end
        outage = window["time_s"] <= back
        search = searched(window["state"][before], window["band"][before], band)
        logic = window["time_s"][(window["time_s"] >= back) & (window["lock"] == 1)]
        trials.append({
            "relocked": found is not None and not search,
            "relock_us": 1e6 * (end - back),
            "searched": search,
            "lock_dropped": bool(np.any(window["lock"][outage] != 1)),
            "logic_relock_us": 1e6 * (logic[0] - back) if logic.size else RELOCK_LIMIT_US,
            "vctrl_v": float(window["vctrl_v"][0]),
            "vctrl_shift_v": float(window["vctrl_v"][outage][-1] - window["vctrl_v"][0]),
        })
    return trials


def relock_figures(trials):
    """The worst relock over the stops, and how many relocked with the code kept."""
    if not trials:
        return {"relock_us": RELOCK_LIMIT_US, "relocked": 0, "relock_trials": 0}
    worst = max(trial["relock_us"] for trial in trials)
    if not all(trial["relocked"] for trial in trials):
        worst = max(worst, RELOCK_LIMIT_US)
    return {"relock_us": worst, "relock_best_us": min(trial["relock_us"] for trial in trials),
            "relocked": sum(trial["relocked"] for trial in trials), "relock_trials": len(trials),
            "relock_searches": sum(trial["searched"] for trial in trials),
            "relock_lock_dropped": sum(trial["lock_dropped"] for trial in trials),
            "relock_vctrl_shift_mv": 1e3 * max((trial["vctrl_shift_v"] for trial in trials), key=abs)}


def lock_point(trace, params, locked):
    """(band, trim, vctrl) that the loop settled on, or where the band in use reaches 4.0 GHz when unlocked."""
    samples = samples_of(trace)
    if locked:
        index = np.searchsorted(samples["time_s"], float(trace["settled_s"]), "right") - 1
        return int(samples["band"][index]), int(samples["trim"][index]), float(samples["vctrl_v"][index])
    band, trim = int(samples["band"][-1]), int(samples["trim"][-1])
    return band, trim, params.curve(band).voltage(TARGET_HZ)


def margin(params, band, trim, vctrl, temperature=None, code=None):
    """model.sampled_margin with the pump current of TRIM and the gain of BAND's curve at VCTRL, at a
    temperature and DAC code (the corner's and none when not given)."""
    up, dn, _ = params.currents(trim, temperature)
    loop = model.LoopParameters(curve=params.curve(band, temperature, code), icp_a=up, mismatch=dn / up - 1,
                                r1_ohm=params.r1_ohm,
                                c1_f=params.c1_f, c2_f=params.c2_f, n=DIVIDE, f_ref_hz=TARGET_HZ / DIVIDE,
                                v0=vctrl, overlap_s=params.overlap_s, divider_delay_s=params.divider_delay_s)
    return loop, model.sampled_margin(loop)


def sweep_ramp(params):
    """(ramp each way in seconds, DAC steps that the drift needs) of a temperature sweep.

    The drift is the lock band's at mid-rail from COLD_C to HOT_C. Heating from a cold lock needs the codes
    below the reset code and cooling from a hot lock those above it; each needs the codes until the smaller
    shift over the temperatures covers the drift, or every code on that side if none does.
    """
    if params.track is None:
        return SWEEP_LEAST_S, 0
    band, middle = params.lock_band, params.vdd / 2
    drift = abs(params.curve(band, COLD_C).frequency(middle) - params.curve(band, HOT_C).frequency(middle))
    temperatures = [COLD_C, params.temp_c, HOT_C]
    reset = params.track.reset_code
    steps = 0
    for codes, sign in ((range(reset - 1, -1, -1), 1), (range(reset + 1, DAC_CODES), -1)):
        needed = len(codes)
        for count, code in enumerate(codes, 1):
            if min(sign * params.track.shift(code, temp) for temp in temperatures) >= drift:
                needed = count
                break
        steps = max(steps, needed)
    return max(SWEEP_LEAST_S, SWEEP_STEP_S * steps), steps


def _extremes(samples, trace, window):
    """(least, greatest) vctrl of each slot in the window, from the plant's own extremes where the trace has them."""
    low, high = window["vctrl_v"], window["vctrl_v"]
    extra = trace.get("samples", {})
    if "vctrl_low_v" in extra or "vctrl_high_v" in extra:
        keep = (samples["time_s"] >= window["time_s"][0]) & (samples["time_s"] <= window["time_s"][-1])
        low = _series("vctrl_low_v", extra.get("vctrl_low_v", []))
        high = _series("vctrl_high_v", extra.get("vctrl_high_v", []))
        if low.shape != samples["time_s"].shape or high.shape != low.shape:
            raise ValueError("the vctrl extremes need one value a sample")
        low, high = low[keep], high[keep]
    return low, high


def measured_limits(params, band, trims, temperatures):
    """(low, high) vctrl at each sample: the band's measured curve and the pump's compliance at the trim and
    temperature, whichever is narrower."""
    curve_low, curve_high = params.measured_range(band)
    ranges = np.array([params.compliance(int(trim), float(temp)) for trim, temp in zip(trims, temperatures)])
    return np.maximum(ranges[:, 0], curve_low), np.minimum(ranges[:, 1], curve_high), (curve_low, curve_high)


def hold(trace, params):
    """Figures of one temperature sweep: lock held with no new search and vctrl inside the band's measured
    curve and the pump's compliance, the DAC codes and vctrl used while it held, and where it was first lost."""
    if "sweep" not in trace:
        return {"locked": False, "held": False}
    sweep = trace["sweep"]
    start, ramp = float(sweep["start_s"]), float(sweep["ramp_s"])
    samples = samples_of(trace)
    window = _window(samples, start, start + 2 * ramp)
    if window["time_s"].size == 0 or window["time_s"][-1] < start + 2 * ramp - 2 * DIVIDE / TARGET_HZ:
        raise ValueError("the trace ends before the sweep does")
    band = int(window["band"][0])
    low, high = _extremes(samples, trace, window)
    floor, ceiling, (curve_low, curve_high) = measured_limits(params, band, window["trim"], window["temp_c"])
    off_curve = (low < curve_low) | (high > curve_high)
    outside = (low < floor) | (high > ceiling)
    unlocked = (window["lock"] != 1) | (window["state"] != LOCKED) | (window["band"] != band)
    bad = unlocked | outside
    last = int(np.argmax(bad)) if bad.any() else window["time_s"].size
    held = slice(0, max(last, 1))
    vctrl, dac = window["vctrl_v"][held], window["dac"][held]
    found = {"locked": True, "held": not bad.any(),
             "off_curve": bool(off_curve.any()), "outside_compliance": bool((outside & ~off_curve).any()),
             "vctrl_min_v": float(low[held].min()), "vctrl_max_v": float(high[held].max()),
             "sweep_vctrl_min_v": float(low.min()), "sweep_vctrl_max_v": float(high.max()),
             "dac_min": int(dac.min()), "dac_max": int(dac.max()),
             "track_end": bool(np.any(window["track_end"][held] == 1)),
             "new_search": searched(window["state"], window["band"], band)}
    if bad.any():
        found |= {"lost_c": float(window["temp_c"][last]), "lost_us": 1e6 * (window["time_s"][last] - start),
                  "lost_dac": int(window["dac"][last]), "lost_vctrl_v": float(window["vctrl_v"][last]),
                  "lost_by_lock": int(unlocked[last]), "lost_by_curve": int(off_curve[last] and not unlocked[last]),
                  "lost_by_compliance": int(outside[last] and not off_curve[last] and not unlocked[last])}
    return found


def sweep_ends(trace, params):
    """Bandwidth and sampled phase margin at the start of a sweep, at its turn and at its end, each at the
    band, trim, DAC code, vctrl and temperature of the slot there, with the pump at that temperature."""
    sweep = trace["sweep"]
    start, ramp = float(sweep["start_s"]), float(sweep["ramp_s"])
    samples = samples_of(trace)
    found = {}
    for label, moment in (("start", start), ("turn", start + ramp), ("end", start + 2 * ramp)):
        index = min(max(int(np.searchsorted(samples["time_s"], moment, "right")) - 1, 0), samples["time_s"].size - 1)
        band, trim, dac = (int(samples[key][index]) for key in ("band", "trim", "dac"))
        vctrl, temperature = float(samples["vctrl_v"][index]), float(samples["temp_c"][index])
        try:
            loop, margins = margin(params, band, trim, vctrl, temperature, dac)
        except ValueError as error:
            print(f"model_runs: no loop margins at the sweep's {label} ({temperature:g} C, band {band}, trim {trim}, "
                  f"{vctrl:.3f} V): {error}", file=sys.stderr)
            continue
        found[label] = margins | {"temp_c": temperature, "icp_ua": loop.icp_a * 1e6,
                                  "kvco_mhz_v": loop.gain_hz_v / 1e6}
    return found


def figures(params, traces):
    """Bench figures from the traces of the cocotb cases, keyed by case name."""
    if isinstance(params, dict):
        params = PlantParameters.from_dict(params)
    corner = traces["lock_and_relock"]
    locked, cold_us = cold_lock(corner)
    found = {"cold_lock_us": cold_us, "cold_locked": int(locked)}

    # RELOCK
    band, trim, vctrl = lock_point(corner, params, locked)
    found |= relock_figures(relocks(corner, band) if locked else [])

    # LOOP AT THE LOCK POINT
    found |= {"trim_picked": trim, "band_picked": band, "vctrl_lock_v": vctrl, "margin_at_lock": int(locked)}
    for temperature in sorted(params.pump or {}):
        label = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
        low, high = params.compliance(trim, temperature)
        found |= {f"compliance_low_{label}c_v": low, f"compliance_high_{label}c_v": high}
    try:
        loop, margins = margin(params, band, trim, vctrl)
    except ValueError as error:
        # A loop with no crossover has no bandwidth or margin to print, and its rows then fail as missing.
        print(f"model_runs: no loop margins at band {band}, trim {trim}, {vctrl:.3f} V: {error}", file=sys.stderr)
    else:
        found |= margins | {"kvco_lock_mhz_v": loop.gain_hz_v / 1e6, "icp_lock_ua": loop.icp_a * 1e6}

    # TEMPERATURE
    sweeps = {name: hold(traces[f"sweep_from_{name}"], params) for name in ("cold", "hot")
              if f"sweep_from_{name}" in traces}
    if sweeps:
        found["temp_hold"] = int(len(sweeps) == 2 and all(sweep["held"] for sweep in sweeps.values()))
    ends = []
    for name, sweep in sweeps.items():
        found[f"locked_at_{name}"] = int(sweep["locked"])
        if not sweep["locked"]:
            continue
        found |= {f"held_from_{name}": int(sweep["held"]), f"new_search_from_{name}": int(sweep["new_search"]),
                  f"vctrl_off_curve_from_{name}": int(sweep["off_curve"]),
                  f"vctrl_outside_compliance_from_{name}": int(sweep["outside_compliance"]),
                  f"vctrl_min_from_{name}_v": sweep["vctrl_min_v"], f"vctrl_max_from_{name}_v": sweep["vctrl_max_v"],
                  f"dac_min_from_{name}": sweep["dac_min"], f"dac_max_from_{name}": sweep["dac_max"],
                  f"track_end_from_{name}": int(sweep["track_end"])}
        if "lost_c" in sweep:
            found |= {f"lost_from_{name}_{key}": sweep[f"lost_{key}"]
                      for key in ("c", "us", "dac", "vctrl_v", "by_lock", "by_curve", "by_compliance")}
        for label, figures_there in sweep_ends(traces[f"sweep_from_{name}"], params).items():
            found |= {f"bandwidth_from_{name}_at_{label}_mhz": figures_there["bandwidth_mhz"],
                      f"phase_margin_from_{name}_at_{label}_deg": figures_there["phase_margin_deg"],
                      f"icp_from_{name}_at_{label}_ua": figures_there["icp_ua"]}
            ends.append(figures_there)
    locked_sweeps = [sweep for sweep in sweeps.values() if sweep["locked"]]
    if locked_sweeps:
        found |= {"sweep_vctrl_min_v": min(sweep["sweep_vctrl_min_v"] for sweep in locked_sweeps),
                  "sweep_vctrl_max_v": max(sweep["sweep_vctrl_max_v"] for sweep in locked_sweeps)}
    if ends:
        found |= {"sweep_bandwidth_min_mhz": min(end["bandwidth_mhz"] for end in ends),
                  "sweep_bandwidth_max_mhz": max(end["bandwidth_mhz"] for end in ends),
                  "sweep_phase_margin_min_deg": min(end["phase_margin_deg"] for end in ends)}

    # LOCKS OVER TEMPERATURE
    if "trim_picked" in found and "bandwidth_mhz" in found and ends:
        logic = trims.TrimLogic.from_rtl()
        given = [found["bandwidth_mhz"]] + [end["bandwidth_mhz"] for end in ends]
        found |= trims.centring(params, logic, found["trim_picked"], given)
    found["unknown_steps"] = sum(trace["unknown_steps"] for trace in traces.values())
    found["off_curve_steps"] = sum(trace.get("off_curve_steps", 0) for trace in traces.values())
    return found


# RANGE ENDS

def end_references(params, band):
    """For each end of the control range, the reference that puts BAND's lock point END_MARGIN_V from
    the rail on the corner's curve: band, nominal vctrl, target frequency and the reference period,
    rounded to the picosecond of the cocotb clock."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)):
        raise ValueError(f"the band must be a code, not {band!r}")
    if not params.vdd > 2 * END_MARGIN_V:
        raise ValueError(f"a supply of {params.vdd:g} V leaves no control range between the ends")
    curve = params.curve(int(band))
    ends = {}
    for name, vctrl in (("low", END_MARGIN_V), ("high", params.vdd - END_MARGIN_V)):
        period = round(1e12 * DIVIDE / curve.frequency(vctrl)) * 1e-12
        ends[name] = {"band": int(band), "vctrl_v": vctrl, "target_hz": DIVIDE / period, "period_s": period}
    return ends


def offset_before(ref_s, fb_s, time_s, cycles=measure.LOCK_CYCLES):
    """Mean phase error of the last CYCLES comparisons that began before TIME_S."""
    ref, fb = np.asarray(ref_s, float), np.asarray(fb_s, float)
    keep = ref < time_s
    if np.count_nonzero(keep) < cycles:
        raise ValueError(f"{np.count_nonzero(keep)} comparisons before {time_s:.6g} s, not {cycles}")
    return float(np.mean(fb[keep][-cycles:] - ref[keep][-cycles:]))


def end_figures(params, traces):
    """Relock at each end of the control range and the worse of the two, with the lock point, its Kvco, the
    static phase offset there and the tracking DAC's steps, which would have moved the lock point."""
    found, logic, steps = {}, [], 0
    for name in ("low", "high"):
        if f"relock_at_{name}_end" not in traces:
            raise ValueError(f"no trace of the relock at the {name} end")
        trace = traces[f"relock_at_{name}_end"]
        try:
            stops, band, period = trace["stops"], trace["end"]["band"], float(trace["end"]["period_s"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"the {name} end's trace lacks {error}") from None
        if not isinstance(stops, list):
            raise ValueError(f"the {name} end's stops must be a list")
        if isinstance(band, bool) or not isinstance(band, int) or not math.isfinite(period) or period <= 0:
            raise ValueError(f"the {name} end needs a band code and a positive period")
        curve = params.curve(band)
        trials = relocks(trace, band)
        ref, fb = comparisons_of(trace)

        # With no stop the logic never locked there, and the lock point is where the band meets the target.
        vctrl = (float(np.mean([trial["vctrl_v"] for trial in trials])) if trials
                 else curve.voltage(DIVIDE / period))
        found |= {f"relock_{name}_end_us": relock_figures(trials)["relock_us"],
                  f"relocked_{name}_end": sum(trial["relocked"] for trial in trials),
                  f"vctrl_{name}_end_v": vctrl, f"kvco_{name}_end_mhz_v": curve.line(vctrl)[1] / 1e6}
        if trials:
            offsets = [offset_before(ref, fb, float(stop["first_s"])) for stop in stops]
            found[f"offset_{name}_end_ps"] = 1e12 * max(offsets, key=abs)
        logic += [trial["logic_relock_us"] for trial in trials] or [RELOCK_LIMIT_US]
        steps += int(np.count_nonzero(np.diff(samples_of(trace)["dac"])))
    worst = max(found["relock_low_end_us"], found["relock_high_end_us"])
    return {"relock_ends_us": worst} | found | {"relock_ends_logic_us": max(logic), "dac_steps_at_ends": steps}


# RUN

def run(params, folder, phases=PHASES, sweeps=True, ends=True):
    """Figures of the logic around the plant at one corner, from the cocotb cases run in FOLDER."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    plant_params = PlantParameters.from_dict(params)
    temperatures = plant_params.temperatures
    if sweeps and plant_params.oscillator is None and not temperatures[0] <= COLD_C < HOT_C <= temperatures[-1]:
        raise ValueError(f"the sweep needs curves from {COLD_C:g} to {HOT_C:g} C, these span "
                         f"{temperatures[0]:g} to {temperatures[-1]:g} C")
    if sweeps and plant_params.pump is None:
        raise ValueError("the sweep needs the pump's currents and compliance by temperature")
    if sweeps and not sorted(plant_params.pump)[0] <= COLD_C < HOT_C <= sorted(plant_params.pump)[-1]:
        raise ValueError(f"the sweep needs the pump from {COLD_C:g} to {HOT_C:g} C")
    tracked = plant_params.track is not None and plant_params.window_v is not None
    if sweeps and not tracked:
        print("model_runs: the corner parameters lack track or window_v, so the sweeps run with no tracking path",
              file=sys.stderr)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tests = (TESTS if sweeps else TESTS[:1]) + (END_TESTS if ends else ())
    for name in TESTS + END_TESTS:
        (folder / f"trace_{name}.json").unlink(missing_ok=True)
    case = folder / "model_case.json"
    ramp, steps = sweep_ramp(plant_params)
    case.write_text(json.dumps({"params": params, "phases": phases, "output": str(folder), "ramp_s": ramp}))

    started, children = time.process_time(), os.times()
    runner = get_runner("icarus")
    build = folder / "sim_build"
    # The runner hands the simulator this process's sys.path, which need not hold the project's root.
    added = str(ROOT) not in sys.path
    if added:
        sys.path.insert(0, str(ROOT))
    try:
        runner.build(sources=RTL, hdl_toplevel="laitra_logic", build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
        results = runner.test(test_module=CASE_MODULE, hdl_toplevel="laitra_logic", build_dir=build,
                              test_dir=folder, testcase=list(tests), extra_env={CASE_VARIABLE: str(case)},
                              results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "sim.log")
    except RuntimeError as error:
        raise SimulationError(f"the cocotb run failed ({error}), see {folder / 'sim.log'}") from None
    finally:
        if added:
            sys.path.remove(str(ROOT))
    count, failed = get_results(results)
    if count != len(tests) or failed:
        raise SimulationError(f"{failed} of {count} cocotb cases failed, see {folder / 'sim.log'}")

    traces = {}
    for name in tests:
        path = folder / f"trace_{name}.json"
        if not path.exists():
            raise SimulationError(f"case {name} left no trace")
        traces[name] = json.loads(path.read_text())
    found = figures(plant_params, traces)
    if ends:
        found |= end_figures(plant_params, traces)
    if sweeps:
        found |= {"tracking_path": int(tracked), "sweep_ramp_us": 1e6 * ramp, "sweep_dac_steps": steps}
    after = os.times()
    found["cocotb_cpu_s"] = (time.process_time() - started + after.children_user - children.children_user
                             + after.children_system - children.children_system)
    return found


def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cold lock, relock, loop margins and temperature hold of the "
                                                 "logic around the plant, from a corner's parameters.")
    parser.add_argument("params", type=Path, help="corner parameters (JSON)")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/model_runs/CORNER)")
    parser.add_argument("--no-sweeps", action="store_true", help="leave out the temperature sweeps")
    parser.add_argument("--no-ends", action="store_true", help="leave out the relocks at the range ends")
    args = parser.parse_args(argv)
    params = json.loads(args.params.read_text())
    folder = args.folder or ROOT / "build" / "model_runs" / str(params.get("corner", args.params.stem))
    try:
        report(run(params, folder, sweeps=not args.no_sweeps, ends=not args.no_ends))
    except (SimulationError, ValueError) as error:
        sys.exit(f"model_runs: {error}")


if __name__ == "__main__":
    main()
