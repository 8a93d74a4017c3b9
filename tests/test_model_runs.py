import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import model_runs
from benches.cocotb_model.model_cases import GatedReference, Sweep, phases
from laitra import model
from laitra.plant import PlantParameters

ROOT = Path(__file__).resolve().parent.parent
PLAN = ROOT / "tests" / "cases" / "plan.json"
TT_TRACK = ROOT / "tests" / "cases" / "tt_track.json"
PERIOD = 8e-9
LOCKED, WAIT = 7, 1


def comparisons(count, settled_from, error=200e-12, start=0.0):
    """Reference edges a period apart with ERROR on the feedback until index SETTLED_FROM, 1 ps after it."""
    ref = start + PERIOD * (1 + np.arange(count))
    return ref, ref + np.where(np.arange(count) < settled_from, error, 1e-12)


def lock_samples(count, rise_s):
    time_s = PERIOD * (0.5 + np.arange(count))
    return time_s, (time_s >= rise_s).astype(int)


def trace(count, rise_s, settled_from, enable_s=0.0, **extra):
    time_s, lock = lock_samples(count, rise_s)
    ref, fb = comparisons(count, settled_from)
    samples = {"time_s": time_s, "lock": lock, "state": np.where(lock == 1, LOCKED, 6), "band": np.full(count, 15),
               "trim": np.full(count, 8), "vctrl_v": np.full(count, 0.9), "temp_c": np.full(count, 27.0),
               "dac": np.full(count, 64), "track_end": np.zeros(count, int)}
    return {"samples": {key: value.tolist() for key, value in samples.items()},
            "comparisons": {"ref_s": ref.tolist(), "fb_s": fb.tolist()}, "enable_s": enable_s,
            "unknown_steps": 0} | extra


# LOCK TIME

def test_lock_time_is_the_later_of_the_logic_and_the_model():
    # The model's definition first holds over comparisons 40 to 72, which ends at 73 periods and 1 ps.
    ref, fb = comparisons(200, 40)
    time_s, lock = lock_samples(200, 702e-9)
    assert model_runs.lock_time(time_s, lock, ref, fb, 0.0) == pytest.approx(708e-9, abs=1e-15)

    time_s, lock = lock_samples(200, 400e-9)
    assert model_runs.lock_time(time_s, lock, ref, fb, 0.0) == pytest.approx(73 * PERIOD + 1e-12, abs=1e-15)


def test_lock_time_counts_only_comparisons_after_the_start():
    ref, fb = comparisons(200, 0)
    time_s, lock = lock_samples(200, 0.0)
    # The first comparison at or after 300 ns is number 37, at 304 ns, so 33 of them end at 70 periods.
    assert model_runs.lock_time(time_s, lock, ref, fb, 300e-9) == pytest.approx(70 * PERIOD + 1e-12, abs=1e-15)


def test_lock_time_needs_both_definitions():
    ref, fb = comparisons(200, 1000)
    time_s, lock = lock_samples(200, 100e-9)
    assert model_runs.lock_time(time_s, lock, ref, fb, 0.0) is None

    ref, fb = comparisons(200, 0)
    time_s, lock = lock_samples(200, 1.0)
    assert model_runs.lock_time(time_s, lock, ref, fb, 0.0) is None


def test_lock_time_takes_an_error_just_inside_the_window():
    ref, fb = comparisons(100, 0)
    time_s, lock = lock_samples(100, 0.0)
    assert model_runs.lock_time(time_s, lock, ref, ref + 49e-12, 0.0) is not None
    assert model_runs.lock_time(time_s, lock, ref, ref - 51e-12, 0.0) is None


def test_cold_lock_without_lock_gives_the_run_length():
    locked, taken = model_runs.cold_lock(trace(1000, 1.0, 10_000, enable_s=100e-9))
    assert not locked
    assert taken == pytest.approx(1e6 * (999.5 * PERIOD - 100e-9))

    locked, taken = model_runs.cold_lock(trace(1000, 2e-6, 40, enable_s=100e-9))
    assert locked
    assert taken == pytest.approx(1e6 * (2.004e-6 - 100e-9))


@pytest.mark.parametrize("change", [
    lambda t: t["samples"]["time_s"].reverse(),
    lambda t: t["samples"]["lock"].__setitem__(5, 2),
    lambda t: t["samples"]["vctrl_v"].__setitem__(5, math.nan),
    lambda t: t["samples"]["band"].pop(),
    lambda t: t["samples"]["dac"].__setitem__(5, 128),
    lambda t: t["samples"]["track_end"].__setitem__(5, 2),
    lambda t: t["samples"].pop("dac"),
    lambda t: t["comparisons"]["fb_s"].pop(),
    lambda t: t["comparisons"].pop("ref_s"),
    lambda t: t.pop("samples"),
])
def test_garbled_trace_raises(change):
    garbled = trace(200, 400e-9, 40)
    change(garbled)
    with pytest.raises(ValueError):
        model_runs.cold_lock(garbled)


# RELOCK

def relock_trial(taken, relocked=True, shift=0.02):
    return {"relocked": relocked, "relock_us": taken, "searched": not relocked, "lock_dropped": True,
            "vctrl_shift_v": shift}


@pytest.mark.parametrize("order", [1, -1])
def test_relock_takes_the_worst_stop(order):
    trials = [relock_trial(0.6, shift=0.01), relock_trial(1.4, shift=-0.03)][::order]
    found = model_runs.relock_figures(trials)
    assert found["relock_us"] == 1.4 and found["relock_best_us"] == 0.6 and found["relocked"] == 2
    assert found["relock_vctrl_shift_mv"] == pytest.approx(-30.0)


def test_relock_with_a_search_or_none_fails():
    found = model_runs.relock_figures([relock_trial(0.6), relock_trial(0.7, relocked=False)])
    assert found["relock_us"] >= model_runs.RELOCK_LIMIT_US and found["relocked"] == 1
    assert model_runs.relock_figures([])["relock_us"] >= model_runs.RELOCK_LIMIT_US


def test_relock_sees_a_new_search():
    stopped = trace(600, 0.0, 0, stops=[{"first_s": 1e-6, "return_s": 2.002e-6, "shift_s": 0.0}])
    samples = stopped["samples"]
    for index in range(600):
        if 1e-6 <= samples["time_s"][index] < 2.51e-6:
            samples["lock"][index] = 0
    # The logic's lock returns at 2516 ns, after the model's definition at 2264 ns.
    [clean] = model_runs.relocks(stopped, 15)
    assert clean["relocked"] and not clean["searched"] and clean["lock_dropped"]
    assert clean["relock_us"] == pytest.approx(0.514, abs=1e-9)

    samples["state"][300] = WAIT
    [searched] = model_runs.relocks(stopped, 15)
    assert searched["searched"] and not searched["relocked"]


# TEMPERATURE

def sweep_trace(lost_at=None, vctrl_peak=0.9, dac_swing=0):
    """A sweep of 10 us each way; the DAC code moves from 64 by DAC_SWING at the turn and back."""
    ramp = 10e-6
    sweep = Sweep(0.0, -40.0, 125.0, ramp)
    time_s = PERIOD * np.arange(round(2 * ramp / PERIOD) + 10)
    lock = np.ones(time_s.size, int)
    if lost_at is not None:
        lock[time_s >= lost_at] = 0
    temp = [sweep(moment) for moment in time_s]
    rise = np.sin(np.pi * time_s / (2 * ramp)).clip(0)
    vctrl = 0.9 + (vctrl_peak - 0.9) * rise
    dac = np.rint(64 + dac_swing * rise).astype(int)
    samples = {"time_s": time_s.tolist(), "lock": lock.tolist(), "state": np.where(lock, LOCKED, 5).tolist(),
               "band": [15] * time_s.size, "trim": [8] * time_s.size, "vctrl_v": vctrl.tolist(), "temp_c": temp,
               "dac": dac.tolist(), "track_end": (np.abs(dac - 64) >= 63).astype(int).tolist()}
    return {"samples": samples, "sweep": {"start_s": 0.0, "ramp_s": ramp, "first_c": -40.0, "second_c": 125.0}}


def with_pump(data, low=0.0, high=1.8, hot_scale=1.0, hot_low=None):
    """DATA with its corner's pump at -40, 27 and 125 C, one compliance from LOW to HIGH at every trim, and at
    125 C the currents times HOT_SCALE and the compliance from HOT_LOW (LOW when not given)."""
    data = json.loads(json.dumps(data))
    table = {key: data[key] for key in ("icp_up_a", "icp_dn_a")} | {"zero_error_charge_c": [0.0] * 16}
    pump = {}
    for temperature in ("-40.0", "27.0", "125.0"):
        hot = temperature == "125.0"
        scale = hot_scale if hot else 1.0
        floor = hot_low if hot and hot_low is not None else low
        pump[temperature] = {"icp_up_a": [scale * value for value in table["icp_up_a"]],
                             "icp_dn_a": [scale * value for value in table["icp_dn_a"]],
                             "zero_error_charge_c": table["zero_error_charge_c"],
                             "compliance_v": [[floor, high]] * 16}
    return data | {"pump": pump}


def plan_with_pump(**options):
    return PlantParameters.from_dict(with_pump(json.loads(PLAN.read_text()), **options))


def test_sweep_temperature_runs_there_and_back():
    sweep = Sweep(10e-6, -40.0, 125.0)
    assert [sweep(moment) for moment in (0.0, 60e-6, 110e-6, 160e-6, 300e-6)] == pytest.approx(
        [-40.0, 42.5, 125.0, 42.5, -40.0])
    assert Sweep(0.0, 125.0, -40.0)(25e-6) == pytest.approx(83.75)


def test_hold_reports_where_lock_went():
    params = plan_with_pump()
    held = model_runs.hold(sweep_trace(), params)
    assert held["held"] and not held["off_curve"] and "lost_c" not in held

    # 5 us into a 10 us ramp from -40 C is 42.5 C.
    lost = model_runs.hold(sweep_trace(lost_at=5e-6), params)
    assert not lost["held"]
    assert lost["lost_c"] == pytest.approx(42.5, abs=0.2) and lost["lost_us"] == pytest.approx(5.0, abs=0.01)

    lost_back = model_runs.hold(sweep_trace(lost_at=15e-6), params)
    assert lost_back["lost_c"] == pytest.approx(42.5, abs=0.2) and lost_back["lost_us"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("swing, low, high", [(-20, 44, 64), (25, 64, 89)])
def test_hold_gives_the_dac_codes_used(swing, low, high):
    held = model_runs.hold(sweep_trace(dac_swing=swing), plan_with_pump())
    assert (held["dac_min"], held["dac_max"], held["track_end"]) == (low, high, False)
    assert model_runs.hold(sweep_trace(dac_swing=-64), plan_with_pump())["track_end"]


def test_hold_gives_the_dac_codes_until_the_loss():
    # At 5 us the code has moved sin(pi/4) of 20 down, to 50, and the codes after the loss do not count.
    lost = model_runs.hold(sweep_trace(lost_at=5e-6, vctrl_peak=0.5, dac_swing=-20), plan_with_pump())
    assert (lost["dac_min"], lost["dac_max"], lost["lost_dac"]) == (50, 64, 50)
    assert lost["lost_vctrl_v"] == pytest.approx(0.9 - 0.4 * math.sin(math.pi / 4), abs=2e-3)


def measured_params(as_dict=False):
    """The plan's loop with a measured oscillator at 27 C, curves from 0.3 to 1.5 V."""
    params = json.loads(PLAN.read_text())
    del params["oscillator"]
    levels = [0.3, 0.9, 1.5]
    curve = {code: [4.0e9 - 28e6 * (code - 15) - 110e6 * (v - 0.9) for v in levels] for code in (14, 15, 16)}
    params["curves"] = {"27.0": {str(code): {"vctrl_v": levels, "freq_hz": freq} for code, freq in curve.items()}}
    params["mid_rail_hz"] = {"27.0": {"0": 4.45e9, "31": 3.6e9}}
    return params if as_dict else PlantParameters.from_dict(params)


def test_hold_ends_where_vctrl_leaves_the_curve():
    params = PlantParameters.from_dict(with_pump(measured_params(as_dict=True)))
    inside = model_runs.hold(sweep_trace(vctrl_peak=1.45), params)
    assert inside["held"] and not inside["off_curve"]
    off = model_runs.hold(sweep_trace(vctrl_peak=1.55), params)
    assert off["off_curve"] and not off["held"] and off["lost_by_curve"] == 1 and off["lost_by_lock"] == 0
    assert off["sweep_vctrl_max_v"] == pytest.approx(1.55, abs=1e-3)
    # vctrl passes 1.5 V at 0.9 + 0.65 sin(pi t / 2 ramp), 5.6 us into the 10 us ramp
    assert off["lost_us"] == pytest.approx(2e1 / math.pi * math.asin(0.6 / 0.65), abs=0.02)
    assert off["vctrl_max_v"] < 1.5


@pytest.mark.parametrize("peak", [1.45, 0.45])
def test_hold_ends_where_vctrl_leaves_the_compliance(peak):
    params = plan_with_pump(low=0.5, high=1.4)
    lost = model_runs.hold(sweep_trace(vctrl_peak=peak), params)
    assert not lost["held"] and not lost["off_curve"] and lost["outside_compliance"]
    assert lost["lost_by_compliance"] == 1 and lost["lost_by_curve"] == 0
    assert model_runs.hold(sweep_trace(vctrl_peak=1.35), params)["held"]


def test_hold_takes_the_compliance_at_each_temperature():
    # The floor rises from 0.3 V at 27 C to 0.7 V at 125 C, so 0.55 V holds only below 88.25 C.
    params = plan_with_pump(low=0.3, hot_low=0.7)
    assert params.compliance(8, 76.0) == pytest.approx((0.5, 1.8))
    assert params.compliance(8, -40.0) == pytest.approx((0.3, 1.8))
    trace = sweep_trace()
    samples = trace["samples"]
    samples["vctrl_v"] = [0.55] * len(samples["vctrl_v"])
    lost = model_runs.hold(trace, params)
    assert lost["lost_by_compliance"] == 1 and lost["lost_c"] == pytest.approx(88.25, abs=0.2)


def test_hold_reads_the_plants_extremes_within_each_slot():
    params = plan_with_pump(low=0.3, high=1.5)
    trace = sweep_trace()
    count = len(trace["samples"]["time_s"])
    trace["samples"] |= {"vctrl_low_v": [0.9] * count, "vctrl_high_v": [0.9] * count}
    assert model_runs.hold(trace, params)["held"]
    trace["samples"]["vctrl_high_v"][700] = 1.52
    lost = model_runs.hold(trace, params)
    assert not lost["held"] and lost["lost_us"] == pytest.approx(700 * PERIOD * 1e6)
    assert lost["sweep_vctrl_max_v"] == pytest.approx(1.52)
    trace["samples"]["vctrl_high_v"] = trace["samples"]["vctrl_high_v"][:-1]
    with pytest.raises(ValueError):
        model_runs.hold(trace, params)


def test_hold_needs_the_pumps_compliance():
    with pytest.raises(ValueError, match="compliance"):
        model_runs.hold(sweep_trace(), PlantParameters.from_json(PLAN))


def test_hold_needs_the_whole_sweep():
    short = sweep_trace()
    for column in short["samples"].values():
        del column[1000:]
    with pytest.raises(ValueError):
        model_runs.hold(short, plan_with_pump())


# STIMULUS

def test_gated_reference_stops_and_shifts():
    reference = GatedReference(PERIOD)
    reference.add_stop(2, 3, 1e-9)
    slots = [round(reference.slot(index) * 1e12) for index in range(7)]
    assert slots == [8000, 16000, 24000, 32000, 40000, 47000, 55000]
    assert [round(edge * 1e12) for edge in reference.edges(0, 6)] == [8000, 16000, 47000, 55000]
    with pytest.raises(ValueError):
        reference.add_stop(10, 1, 4e-9)


def test_return_phases_span_one_period():
    found = phases(8)
    assert len(found) == 8 and max(found) - min(found) == pytest.approx(7 / 8 * PERIOD)
    assert all(abs(shift) < PERIOD / 2 for shift in found)


# LOOP MARGINS

def test_margin_uses_the_trim_and_the_lock_point():
    params = PlantParameters.from_json(PLAN)
    loop, found = model_runs.margin(params, 15, 8, 0.9)
    assert loop.icp_a == pytest.approx(400e-6) and loop.gain_hz_v == pytest.approx(-110e6)
    assert found == pytest.approx(model.sampled_margin(params.loop_parameters(15, 8)))
    _, higher = model_runs.margin(params, 15, 15, 0.9)
    assert higher["bandwidth_mhz"] > 1.3 * found["bandwidth_mhz"]


def test_margin_takes_the_pump_at_the_temperature():
    # The pump runs at twice its current at 125 C, so the loop there is the corner's with twice the current.
    params = plan_with_pump(hot_scale=2.0)
    doubled = json.loads(PLAN.read_text())
    doubled |= {key: [2 * value for value in doubled[key]] for key in ("icp_up_a", "icp_dn_a")}
    _, hot = model_runs.margin(params, 15, 8, 0.9, 125.0, 32)
    _, corner = model_runs.margin(params, 15, 8, 0.9)
    assert hot == pytest.approx(model_runs.margin(PlantParameters.from_dict(doubled), 15, 8, 0.9)[1])
    assert hot["bandwidth_mhz"] > 1.6 * corner["bandwidth_mhz"]
    _, warm = model_runs.margin(params, 15, 8, 0.9, 76.0, 32)
    assert corner["bandwidth_mhz"] < warm["bandwidth_mhz"] < hot["bandwidth_mhz"]


def tracked(step_below_hz, step_above_hz, drift_hz):
    """The plan's loop drifting by DRIFT_HZ from -40 to 125 C, with a tracking shift of STEP_BELOW_HZ a code
    under the reset code and STEP_ABOVE_HZ over it."""
    data = with_pump(json.loads(PLAN.read_text()))
    data["oscillator"]["drift_ppm_c"] = -drift_hz / 4e9 / 165 * 1e6
    codes = [0, 64, 127]
    shifts = [64 * step_below_hz, 0.0, -63 * step_above_hz]
    data["track"] = {"codes": codes, "vtrack_v": [0.27, 0.9, 1.53], "reset_code": 64,
                     "shift_hz": {key: shifts for key in ("-40.0", "27.0", "125.0")}}
    return PlantParameters.from_dict(data)


@pytest.mark.parametrize("below, above, drift, ramp_us, steps", [
    (10e6, 10e6, 200e6, 100, 20),      # 80 us of steps, so the least ramp
    (10e6, 10e6, 300e6, 120, 30),
    (10e6, 4e6, 300e6, 252, 63),       # the codes above fall short, so all 63 of them
    (4e6, 10e6, 300e6, 256, 64),       # and below, all 64
    (2.4e6, 2.4e6, 270e6, 256, 64),
])
def test_sweep_ramp_gives_each_needed_step_4_us(below, above, drift, ramp_us, steps):
    ramp, needed = model_runs.sweep_ramp(tracked(below, above, drift))
    assert (ramp * 1e6, needed) == (pytest.approx(ramp_us), steps)


def test_sweep_ramp_without_tracking_is_the_least():
    assert model_runs.sweep_ramp(PlantParameters.from_json(PLAN)) == (pytest.approx(100e-6), 0)


def test_sweep_ends_read_the_start_the_turn_and_the_end():
    params = plan_with_pump(hot_scale=2.0)
    ends = model_runs.sweep_ends(sweep_trace(), params)
    assert [ends[label]["temp_c"] for label in ("start", "turn", "end")] == pytest.approx([-40, 125, -40], abs=0.2)
    assert ends["turn"]["icp_ua"] == pytest.approx(2 * ends["start"]["icp_ua"], rel=1e-3)
    assert ends["turn"]["bandwidth_mhz"] > 1.6 * ends["start"]["bandwidth_mhz"]


def test_figures_give_the_sweeps_bandwidth_and_vctrl_range():
    params = plan_with_pump(hot_scale=2.0)
    corner = trace(2000, 4e-6, 400, settled_s=6e-6)
    swept = {"lock_and_relock": corner, "sweep_from_cold": sweep_trace(vctrl_peak=1.2) | {"unknown_steps": 0},
             "sweep_from_hot": sweep_trace(vctrl_peak=0.7) | {"unknown_steps": 0}}
    found = model_runs.figures(params, swept)
    assert found["temp_hold"] == 1
    assert (found["sweep_vctrl_min_v"], found["sweep_vctrl_max_v"]) == (pytest.approx(0.7, abs=1e-3),
                                                                        pytest.approx(1.2, abs=1e-3))
    assert found["sweep_bandwidth_max_mhz"] == pytest.approx(found["bandwidth_from_cold_at_turn_mhz"])
    assert found["sweep_bandwidth_min_mhz"] == pytest.approx(found["bandwidth_from_hot_at_start_mhz"])
    assert found["sweep_bandwidth_max_mhz"] > 1.6 * found["sweep_bandwidth_min_mhz"]
    assert found["sweep_phase_margin_min_deg"] == min(value for key, value in found.items()
                                                      if key.startswith("phase_margin_from_"))


# RANGE ENDS

@pytest.mark.parametrize("band, low_ps, high_ps", [(15, 7891, 8112), (16, 7946, 8170)])
def test_end_references_place_the_target_on_the_band(band, low_ps, high_ps):
    # The plan's band 15 runs at 4.0 GHz at 0.9 V and falls 110 MHz/V, so 4.055 GHz at 0.4 V and 3.945 GHz at
    # 1.4 V, and band 16 runs 28 MHz lower.
    params = PlantParameters.from_json(PLAN)
    ends = model_runs.end_references(params, band)
    assert round(ends["low"]["period_s"] * 1e12, 6) == low_ps and round(ends["high"]["period_s"] * 1e12, 6) == high_ps
    for name, vctrl in (("low", 0.4), ("high", 1.4)):
        assert ends[name]["band"] == band and ends[name]["vctrl_v"] == pytest.approx(vctrl)
        assert ends[name]["target_hz"] == pytest.approx(32 / ends[name]["period_s"])
        assert params.curve(band).voltage(ends[name]["target_hz"]) == pytest.approx(vctrl, abs=3e-3)


@pytest.mark.parametrize("band", [True, 15.0, "15", 32, -1])
def test_end_references_need_a_band_code(band):
    with pytest.raises(ValueError):
        model_runs.end_references(PlantParameters.from_json(PLAN), band)


def test_end_references_need_a_range_between_the_ends():
    params = json.loads(PLAN.read_text()) | {"vdd": 0.8, "preset_v": 0.4}
    with pytest.raises(ValueError, match="no control range"):
        model_runs.end_references(PlantParameters.from_dict(params), 15)


def bent_params():
    """Band 15 falling 80 MHz/V up to 0.9 V and 140 MHz/V above it, at 27 C only."""
    params = measured_params(as_dict=True)
    levels = [0.3, 0.9, 1.5]
    for code in (14, 15, 16):
        mid = 4.0e9 - 28e6 * (code - 15)
        params["curves"]["27.0"][str(code)] = {"vctrl_v": levels, "freq_hz": [mid + 48e6, mid, mid - 84e6]}
    return PlantParameters.from_dict(params)


def end_trace(name, back_s, vctrl, offset_s=1e-12, period_s=8e-9, band=15):
    """One stop from 1 us, back at 2.002 us, with the logic's lock back at the first sample after BACK_S and
    every comparison OFFSET_S late."""
    stopped = trace(600, 0.0, 0, stops=[{"first_s": 1e-6, "return_s": 2.002e-6, "shift_s": 0.0}],
                    end={"band": band, "vctrl_v": vctrl, "target_hz": 32 / period_s, "period_s": period_s})
    samples, ref = stopped["samples"], stopped["comparisons"]["ref_s"]
    samples["vctrl_v"] = [vctrl] * 600
    stopped["comparisons"]["fb_s"] = [edge + offset_s for edge in ref]
    for index in range(600):
        if 1e-6 <= samples["time_s"][index] < back_s:
            samples["lock"][index] = 0
    return {f"relock_at_{name}_end": stopped}


def end_traces(low_back_s=2.51e-6, high_back_s=2.51e-6, low_offset_s=20e-12, high_offset_s=-30e-12):
    return end_trace("low", low_back_s, 0.4, low_offset_s) | end_trace("high", high_back_s, 1.4, high_offset_s)


@pytest.mark.parametrize("low_back_s, high_back_s, low_us, high_us", [(2.51e-6, 2.895e-6, 0.514, 0.898),
                                                                       (2.895e-6, 2.51e-6, 0.898, 0.514)])
def test_end_figures_take_the_worse_end(low_back_s, high_back_s, low_us, high_us):
    # The logic's lock returns at the sample of 2516 ns or of 2900 ns, after the reference at 2002 ns.
    found = model_runs.end_figures(bent_params(), end_traces(low_back_s, high_back_s))
    assert found["relock_ends_us"] == pytest.approx(0.898, abs=1e-9)
    assert found["relock_ends_logic_us"] == pytest.approx(0.898, abs=1e-9)
    assert found["relock_low_end_us"] == pytest.approx(low_us, abs=1e-9)
    assert found["relock_high_end_us"] == pytest.approx(high_us, abs=1e-9)
    assert found["relocked_low_end"] == 1 and found["relocked_high_end"] == 1


def test_end_figures_give_the_lock_point_its_gain_and_offset():
    found = model_runs.end_figures(bent_params(), end_traces())
    assert found["vctrl_low_end_v"] == pytest.approx(0.4) and found["vctrl_high_end_v"] == pytest.approx(1.4)
    assert found["kvco_low_end_mhz_v"] == pytest.approx(-80.0) and found["kvco_high_end_mhz_v"] == pytest.approx(-140.0)
    assert found["offset_low_end_ps"] == pytest.approx(20.0) and found["offset_high_end_ps"] == pytest.approx(-30.0)
    assert found["dac_steps_at_ends"] == 0


def test_end_offset_beyond_the_lock_window_never_relocks():
    # The logic relocks, but every error of 56 ps lies outside the lock definition's 50 ps.
    found = model_runs.end_figures(bent_params(), end_traces(low_offset_s=56e-12))
    assert found["relocked_low_end"] == 0 and found["relock_ends_us"] >= model_runs.RELOCK_LIMIT_US
    assert found["relock_ends_logic_us"] == pytest.approx(0.514, abs=1e-9)
    assert found["offset_low_end_ps"] == pytest.approx(56.0) and found["relocked_high_end"] == 1


@pytest.mark.parametrize("first, second", [(10e-12, -40e-12), (-40e-12, 10e-12)])
def test_offset_takes_the_larger_of_the_stops(first, second):
    traces = end_traces()
    low = traces["relock_at_low_end"]
    low["stops"].append({"first_s": 4e-6, "return_s": 4.4e-6, "shift_s": 0.0})
    low["comparisons"]["fb_s"] = [edge + (first if edge < 3e-6 else second) for edge in low["comparisons"]["ref_s"]]
    assert model_runs.end_figures(bent_params(), traces)["offset_low_end_ps"] == pytest.approx(-40.0)


def test_offset_before_needs_a_whole_lock_window():
    # 33 comparisons begin before 272 ns, and the last 32 of them are 1 to 32 ps late.
    ref = PERIOD * (1 + np.arange(40))
    assert 1e12 * model_runs.offset_before(ref, ref - 7e-12, 34 * PERIOD) == pytest.approx(-7.0)
    assert 1e12 * model_runs.offset_before(ref, ref + np.arange(40) * 1e-12, 34 * PERIOD) == pytest.approx(16.5)
    with pytest.raises(ValueError):
        model_runs.offset_before(ref, ref, 32 * PERIOD)


def test_end_figures_count_the_dac_steps():
    traces = end_traces()
    traces["relock_at_high_end"]["samples"]["dac"][400:] = [65] * 200
    assert model_runs.end_figures(bent_params(), traces)["dac_steps_at_ends"] == 1


def test_end_without_a_relock_fails():
    traces = end_traces()
    traces["relock_at_low_end"]["samples"]["state"][300] = WAIT
    found = model_runs.end_figures(bent_params(), traces)
    assert found["relock_ends_us"] >= model_runs.RELOCK_LIMIT_US and found["relocked_low_end"] == 0

    # An end that never locked has no stops, and its lock point is where the band meets its target.
    traces = end_traces()
    traces["relock_at_high_end"]["stops"] = []
    found = model_runs.end_figures(bent_params(), traces)
    assert found["relock_high_end_us"] >= model_runs.RELOCK_LIMIT_US and found["relocked_high_end"] == 0
    assert found["relock_ends_logic_us"] >= model_runs.RELOCK_LIMIT_US
    assert found["vctrl_high_end_v"] == pytest.approx(0.9, abs=1e-6) and "offset_high_end_ps" not in found


@pytest.mark.parametrize("change", [
    lambda t: t.pop("relock_at_high_end"),
    lambda t: t["relock_at_low_end"].pop("end"),
    lambda t: t["relock_at_low_end"].pop("stops"),
    lambda t: t["relock_at_low_end"].__setitem__("stops", "none"),
    lambda t: t["relock_at_high_end"]["end"].pop("period_s"),
    lambda t: t["relock_at_high_end"]["end"].__setitem__("period_s", math.nan),
    lambda t: t["relock_at_high_end"]["end"].__setitem__("period_s", "8 ns"),
    lambda t: t["relock_at_high_end"]["end"].__setitem__("period_s", -8e-9),
    lambda t: t["relock_at_high_end"]["end"].__setitem__("band", True),
    lambda t: t["relock_at_high_end"]["end"].__setitem__("band", 40),
    lambda t: t["relock_at_low_end"]["samples"]["vctrl_v"].__setitem__(5, math.nan),
    lambda t: t["relock_at_low_end"]["samples"]["dac"].__setitem__(5, 128),
    lambda t: t["relock_at_low_end"]["comparisons"]["fb_s"].pop(),
    lambda t: t["relock_at_low_end"]["stops"][0].__setitem__("first_s", 0.1e-6),
])
def test_garbled_end_trace_raises(change):
    traces = end_traces()
    change(traces)
    with pytest.raises(ValueError):
        model_runs.end_figures(bent_params(), traces)


# WHOLE RUN

def test_run_on_the_plan(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    params = json.loads(PLAN.read_text())
    found = model_runs.run(params, tmp_path, phases=2, sweeps=False)
    assert found["cold_locked"] == 1 and 5 < found["cold_lock_us"] < 20
    assert found["band_picked"] == 15
    assert found["icp_lock_ua"] == pytest.approx(1e6 * params["icp_up_a"][found["trim_picked"]])
    assert found["relocked"] == 2 and found["relock_us"] < 2
    assert found["bandwidth_mhz"] > 0
    assert "temp_hold" not in found

    # The plan's oscillator is linear, so both ends lock at its -110 MHz/V.
    assert found["relocked_low_end"] == 2 and found["relocked_high_end"] == 2 and found["relock_ends_us"] < 2
    assert found["vctrl_low_end_v"] == pytest.approx(0.4, abs=0.01)
    assert found["vctrl_high_end_v"] == pytest.approx(1.4, abs=0.01)
    assert found["kvco_low_end_mhz_v"] == pytest.approx(-110.0) and found["dac_steps_at_ends"] == 0


def test_ends_take_the_band_that_the_logic_picked(tmp_path):
    # With band 14 as the characterised lock band at 4.028 GHz, band 15 runs at 4.0 GHz at mid-rail and the
    # search picks it. Band 14 would put the ends' lock points 0.25 V lower.
    params = json.loads(PLAN.read_text()) | {"lock_band": 14}
    params["oscillator"]["lock_hz"] = 4.028e9
    found = model_runs.run(params, tmp_path, phases=1, sweeps=False)
    assert found["band_picked"] == 15
    assert json.loads((tmp_path / "trace_relock_at_high_end.json").read_text())["end"]["band"] == 15
    assert found["vctrl_low_end_v"] == pytest.approx(0.4, abs=0.01)
    assert found["vctrl_high_end_v"] == pytest.approx(1.4, abs=0.01)


def test_run_leaves_out_the_ends(tmp_path):
    found = model_runs.run(json.loads(PLAN.read_text()), tmp_path, phases=1, sweeps=False, ends=False)
    assert found["relocked"] == 1 and not any("end" in key for key in found)


def test_run_refuses_garbled_parameters(tmp_path):
    params = json.loads(PLAN.read_text())
    del params["r1_ohm"]
    with pytest.raises(ValueError):
        model_runs.run(params, tmp_path)


def test_sweeps_hold_lock_with_the_tracking_path(tmp_path, capsys):
    # The tt corner of the model bench with a hand-made tracking path of 2.4 MHz a code (tests/cases/tt_track.py).
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    params = json.loads(TT_TRACK.read_text())
    found = model_runs.run(params, tmp_path, phases=2)
    assert found["tracking_path"] == 1
    assert found["temp_hold"] == 1, {key: value for key, value in found.items() if "from" in key}
    # Heating from a cold lock needs the frequency raised, so the code falls, and cooling from hot raises it.
    assert found["dac_min_from_cold"] < 40 and found["dac_max_from_cold"] == 64
    assert found["dac_max_from_hot"] > 88 and found["dac_min_from_hot"] == 64
    assert "model_runs" not in capsys.readouterr().err

    # The window comparators are live, and each lock at an end is held for less than the tracker's 2 us.
    assert found["dac_steps_at_ends"] == 0 and found["relocked_low_end"] == 2 and found["relocked_high_end"] == 2
    assert found["vctrl_low_end_v"] == pytest.approx(0.4, abs=0.01)
    assert found["vctrl_high_end_v"] == pytest.approx(1.4, abs=0.01)


def test_sweep_refuses_curves_at_one_temperature(tmp_path):
    with pytest.raises(ValueError, match="-40 to 125 C"):
        model_runs.run(measured_params(as_dict=True), tmp_path)
