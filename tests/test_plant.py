import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from laitra import measure, model
from laitra.plant import DIVIDE, RESTART_CYCLES, Controls, Plant, PlantParameters

PERIOD = 8e-9
PLAN_FILE = Path(__file__).parent / "cases" / "plan.json"
PLAN_DATA = json.loads(PLAN_FILE.read_text())
PLAN = PlantParameters.from_dict(PLAN_DATA)
LOCKED = Controls(band=15, trim=8)


def run(plant, controls, cycles, step_s=0.0, step_cycle=None, missing=()):
    """Step the plant one reference period at a time on the grid, from its present time.

    Reference edges from STEP_CYCLE on come STEP_S early, and the edges of cycles in MISSING are left
    out. Returns the feedback edges and the changes of late.
    """
    start = round(plant.time / PERIOD)
    cycles_ = np.arange(start, start + cycles + 2)
    edges = cycles_ * PERIOD - np.where(cycles_ >= (step_cycle or math.inf), step_s, 0.0)
    edges = edges[~np.isin(cycles_, list(missing))]
    fb_edges, changes = [], []
    for cycle in range(start, start + cycles):
        stop = (cycle + 1) * PERIOD
        inside = edges[(edges > plant.time) & (edges <= stop)]
        found = plant.step(plant.time, stop, controls, inside.tolist())
        fb_edges += found.fb_edges
        changes += found.late_changes
    return fb_edges, changes


def released(params=PLAN, vctrl=0.9, controls=LOCKED):
    """A plant with its oscillator running, released from restart and clear on the edge at 80 ns."""
    plant = Plant(params, vctrl=vctrl)
    run(plant, Controls(controls.band, controls.trim, clear=1, restart=1), 10)
    return plant


def locked(controls=LOCKED, cycles=600):
    plant = released(controls=controls)
    run(plant, controls, cycles)
    assert plant.lock_state()[0]
    return plant


# LOCK AND STEP RESPONSE

@pytest.mark.parametrize("arm", [0, 1])
def test_plant_locks_at_the_plan(arm):
    controls = Controls(15, 8, arm=arm)
    plant = released(vctrl=0.7, controls=controls)
    run(plant, controls, 1500)
    is_locked, figures = plant.lock_state()
    assert is_locked
    assert abs(figures["worst_error_s"]) < 1e-15
    assert plant.frequency == pytest.approx(4e9, rel=1e-9)
    assert plant.vctrl == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("arm", [0, 1])
def test_step_response_agrees_with_the_model(sign, arm):
    controls = Controls(15, 8, arm=arm)
    plant = locked(controls)
    step_cycle = round(plant.time / PERIOD) + 20
    fb_edges, _ = run(plant, controls, 200, step_s=sign * 0.5e-9, step_cycle=step_cycle)
    ref_edges = np.arange(step_cycle - 20, step_cycle + 181)[1:] * PERIOD
    ref_edges[ref_edges >= step_cycle * PERIOD - 1e-12] -= sign * 0.5e-9
    times, errors = measure.phase_errors(ref_edges, fb_edges)

    params = PLAN.loop_parameters(15, 8)
    response = model.step_response(params, step_s=sign * 0.5e-9, cycles=200, step_cycle=20)
    step_time = step_cycle * PERIOD - sign * 0.5e-9
    plant_figures = (measure.settle_us(times, errors, step_time, sign * 0.5e-9),
                     measure.peak_ps(times, errors, step_time))
    model_figures = (measure.settle_us(response.time_s, response.error_s, response.step_time_s, sign * 0.5e-9),
                     measure.peak_ps(response.time_s, response.error_s, response.step_time_s))
    assert plant_figures == pytest.approx(model_figures, rel=0.03)
    after = errors[times > step_time - PERIOD / 2][:150]
    assert after == pytest.approx(response.error_s[response.time_s > response.step_time_s - PERIOD / 2][:150],
                                  abs=0.1e-12)


@pytest.mark.parametrize("charge", [30e-15, -30e-15])
def test_detector_charge_sets_the_static_offset(charge):
    data = copy.deepcopy(PLAN_DATA) | {"zero_error_charge_c": [0.0] * 8 + [charge] + [0.0] * 7}
    params = PlantParameters.from_dict(data)
    plant = released(params)
    run(plant, LOCKED, 900)
    assert np.mean(plant.errors[-16:]) == pytest.approx(charge / params.icp_up_a[8], rel=0.01)
    assert params.loop_parameters(15, 8).zero_error_charge_c == charge
    assert params.loop_parameters(15, 7).zero_error_charge_c == 0.0


@pytest.mark.parametrize("slope", [200e-15, -200e-15])
def test_detector_charge_follows_vctrl(slope):
    v_lock = PLAN.loop_parameters(15, 8).v0
    table = {"vctrl_v": [0.4, v_lock - 0.1, 1.4], "charge_c": [(0.5 - v_lock) * slope, 0.0, (1.5 - v_lock) * slope]}
    data = copy.deepcopy(PLAN_DATA) | {"zero_error_charge_table": table, "zero_error_charge_v": v_lock - 0.1}
    params = PlantParameters.from_dict(data)
    plant = released(params)
    run(plant, LOCKED, 900)
    assert np.mean(plant.errors[-16:]) == pytest.approx(0.1 * slope / params.icp_up_a[8], rel=0.03)
    # pytest.approx would pass any charge within its default 1e-12, so the charges are compared in fC
    assert params.loop_parameters(15, 8).zero_error_charge(v_lock) * 1e15 == pytest.approx(0.1 * slope * 1e15)
    assert params.loop_parameters(15, 8).zero_error_charge_slope_f * 1e15 == pytest.approx(slope * 1e15)


def test_detector_charge_table_moves_every_trim_alike():
    # The trim's own charge at the centre, plus the table's change from the centre; flat beyond the table
    data = copy.deepcopy(PLAN_DATA) | {"zero_error_charge_c": [1e-15 * trim for trim in range(16)],
                                       "zero_error_charge_table": {"vctrl_v": [0.4, 0.9, 1.4],
                                                                   "charge_c": [-30e-15, 10e-15, 60e-15]},
                                       "zero_error_charge_v": 0.9}
    params = PlantParameters.from_dict(data)
    assert params.loop_parameters(15, 3).zero_error_charge(1.2) * 1e15 == pytest.approx(33)
    assert params.loop_parameters(15, 12).zero_error_charge(0.65) * 1e15 == pytest.approx(-8)
    assert params.loop_parameters(15, 12).zero_error_charge(1.7) * 1e15 == pytest.approx(62)


CHARGE_TABLE = {"vctrl_v": [0.4, 0.9, 1.4], "charge_c": [-30e-15, 0.0, 20e-15]}


@pytest.mark.parametrize("change", [
    {"zero_error_charge_table": CHARGE_TABLE},
    {"zero_error_charge_v": 0.9},
    {"zero_error_charge_slope_f": 1e-13, "zero_error_charge_v": 0.9},
    {"zero_error_charge_table": CHARGE_TABLE, "zero_error_charge_v": 1.5},
    {"zero_error_charge_table": CHARGE_TABLE | {"charge_c": [0.0, 1e-15]}, "zero_error_charge_v": 0.9},
    {"zero_error_charge_table": CHARGE_TABLE | {"vctrl_v": [0.4, 1.4, 0.9]}, "zero_error_charge_v": 0.9},
    {"zero_error_charge_table": CHARGE_TABLE | {"vctrl_v": [-0.1, 0.9, 1.4]}, "zero_error_charge_v": 0.9},
    {"zero_error_charge_table": {"vctrl_v": [0.4, 0.9, 1.4]}, "zero_error_charge_v": 0.9},
    {"zero_error_charge_table": [[0.4, 0.0], [1.4, 0.0]], "zero_error_charge_v": 0.9},
])
def test_detector_charge_table_needs_its_centre_and_sound_points(change):
    with pytest.raises(ValueError):
        PlantParameters.from_dict(copy.deepcopy(PLAN_DATA) | change)


def test_missing_charge_table_reads_as_none():
    assert "zero_error_charge_c" not in PLAN_DATA
    assert PLAN.zero_error_charge_c == (0.0,) * 16


def test_first_error_after_release_matches_the_model_start():
    plant = released(vctrl=0.95)
    fb_edges, _ = run(plant, LOCKED, 300)
    times, errors = measure.phase_errors((np.arange(11, 311)) * PERIOD, fb_edges)
    # Restart falls on the reference edge, so the first error is the latency less a period at 4.0 GHz less 5.5 MHz
    assert errors[0] == pytest.approx(28 / (4e9 - 5.5e6) + PLAN.restart_extra_s - PERIOD, abs=1e-15)

    params = PLAN.loop_parameters(15, 8)
    response = model.step_response(params, step_s=0.0, cycles=300, start_error_s=errors[0], start_vctrl_v=0.95)
    assert errors == pytest.approx(response.error_s, abs=0.05e-12)


# PRESET, RESTART, START-UP

@pytest.mark.parametrize("band", [12, 19])
def test_preset_holds_the_feedback_at_the_preset_frequency(band):
    plant = Plant(PLAN, vctrl=0.3)
    controls = Controls(band, 8, preset=1, clear=1)
    fb_edges, _ = run(plant, controls, 600)
    expected = PLAN.curve(band).frequency(PLAN.preset_v) / DIVIDE
    assert plant.vctrl == pytest.approx(PLAN.preset_v, abs=1e-3)
    assert (len(fb_edges[-101:]) - 1) / (fb_edges[-1] - fb_edges[-101]) == pytest.approx(expected, rel=1e-3)
    assert PLAN.curve(12).frequency(0.9) - PLAN.curve(19).frequency(0.9) == pytest.approx(7 * 28e6)


@pytest.mark.parametrize("cycles", [1, 60])
def test_preset_pulls_vctrl_through_its_resistance(cycles):
    plant = Plant(PLAN, vctrl=0.3)
    run(plant, Controls(15, 8, preset=1, clear=1), cycles)

    # C1 dv1/dt = (v2 - v1) / R1, C2 dv2/dt = (vp - v2) / Rp - (v2 - v1) / R1, with vp held as a state
    a, b, c = 1 / (PLAN.r1_ohm * PLAN.c1_f), 1 / (PLAN.r1_ohm * PLAN.c2_f), 1 / (PLAN.preset_ohm * PLAN.c2_f)
    matrix = np.array([[-a, a, 0], [b, -b - c, c], [0, 0, 0]])
    expected = expm(matrix * cycles * PERIOD) @ np.array([0.3, 0.3, PLAN.preset_v])
    assert (plant.vc1, plant.vctrl) == pytest.approx(tuple(expected[:2]), abs=1e-9)


@pytest.mark.parametrize("band, vctrl", [(10, 0.9), (20, 0.5)])
def test_restart_latency(band, vctrl):
    plant = Plant(PLAN, vctrl=vctrl)
    controls = Controls(band, 8, clear=1, restart=1)
    run(plant, controls, 20)
    release = plant.time + 2.3e-9
    plant.step(plant.time, release, controls)
    found = plant.step(release, release + 20e-9, Controls(band, 8, clear=1))
    frequency = PLAN.curve(band).frequency(vctrl)
    assert found.fb_edges[0] - release == pytest.approx(RESTART_CYCLES / frequency + PLAN.restart_extra_s, abs=1e-15)
    assert found.fb_edges[1] - found.fb_edges[0] == pytest.approx(DIVIDE / frequency, abs=1e-15)


def test_oscillator_starts_after_its_delay():
    plant = Plant(PLAN, vctrl=0.9)
    found = plant.step(0.0, 100e-9, Controls(15, 8, clear=1))
    assert found.fb_edges[0] == pytest.approx(PLAN.startup_s + 7e-9 + PLAN.restart_extra_s, abs=1e-15)
    stopped = plant.step(100e-9, 200e-9, Controls(15, 8, osc_en=0, clear=1))
    assert stopped.fb_edges == [] and plant.frequency == 0.0


# HOLD AND LATE

@pytest.mark.parametrize("arm", [1, 0])
def test_hold_stops_the_pump_after_dn_alone(arm):
    controls = Controls(15, 8, arm=arm)
    plant = locked(controls)
    before = PLAN.c1_f * plant.vc1 + PLAN.c2_f * plant.vctrl
    gap = round(plant.time / PERIOD) + 1
    run(plant, controls, 3, missing=(gap, gap + 1, gap + 2))
    pumped = (PLAN.c1_f * plant.vc1 + PLAN.c2_f * plant.vctrl - before) / PLAN.icp_dn_a[8]
    if arm:
        assert pumped == pytest.approx(PLAN.hold_delay_s, abs=0.02e-9)
        assert plant.hold
    else:
        # dn runs vctrl into the rail
        assert plant.vctrl == PLAN.vdd
        assert not plant.hold


def test_hold_clears_at_the_next_reference_edge():
    plant = locked(Controls(15, 8, arm=1))
    gap = round(plant.time / PERIOD) + 1
    run(plant, Controls(15, 8, arm=1), 3, missing=(gap,))
    assert not plant.hold
    assert plant.late


@pytest.mark.parametrize("step_s, late", [(0.4e-9, True), (-0.4e-9, True), (0.1e-9, False), (-0.1e-9, False)])
def test_late_follows_the_window(step_s, late):
    plant = locked()
    step_cycle = round(plant.time / PERIOD) + 2
    _, changes = run(plant, LOCKED, 3, step_s=step_s, step_cycle=step_cycle)
    t_ref, t_fb = plant.comparisons[-1]
    assert abs(t_fb - t_ref) == pytest.approx(abs(step_s), rel=0.05)
    if late:
        assert changes[0] == (max(t_ref, t_fb) + PLAN.overlap_s, True)
    else:
        assert changes == []


def test_clear_drops_late_and_holds_the_detector():
    plant = locked()
    step_cycle = round(plant.time / PERIOD) + 1
    run(plant, LOCKED, 1, step_s=0.4e-9, step_cycle=step_cycle)
    run(plant, LOCKED, 1)
    assert plant.late
    start = plant.time
    charge = PLAN.c1_f * plant.vc1 + PLAN.c2_f * plant.vctrl
    comparisons = list(plant.comparisons)
    _, changes = run(plant, Controls(15, 8, clear=1), 5, step_s=2e-9, step_cycle=step_cycle)
    assert changes == [(start, False)]
    assert list(plant.comparisons) == comparisons
    assert PLAN.c1_f * plant.vc1 + PLAN.c2_f * plant.vctrl == pytest.approx(charge, rel=1e-12)


# PARAMETERS

def measured_data():
    """A corner in the characterisation's format, with a bent gain and a drift of -1 MHz/C."""
    grid = [0.4, 0.65, 0.9, 1.15, 1.4]
    shape = np.array([70e6, 37e6, 0.0, -40e6, -90e6])
    curves = {}
    for temperature in (-40.0, 27.0, 125.0):
        drift = -1e6 * (temperature - 27.0)
        curves[f"{temperature:.1f}"] = {str(code): {"vctrl_v": grid, "freq_hz": list(4e9 + 28e6 * (15 - code) + drift + shape)}
                                        for code in (14, 15, 16)}
    data = copy.deepcopy(PLAN_DATA)
    del data["oscillator"]
    data["curves"] = curves
    data["mid_rail_hz"] = {"27.0": {"0": 4.45e9, "31": 3.6e9}}
    return data


def test_measured_curves_and_the_codes_between():
    params = PlantParameters.from_dict(measured_data())
    assert params.curve(15).frequency(0.65) == pytest.approx(4.037e9)
    assert params.curve(14, 125.0).frequency(1.4) == pytest.approx(4.028e9 - 98e6 - 90e6)
    assert params.curve(16, 76.0).frequency(0.9) == pytest.approx(3.972e9 - 49e6)

    # 1/f^2 linear in the code between 16 and 31, shape borrowed from 16
    share = (20 - 16) / (31 - 16)
    mid = ((1 - share) * 3.972e9 ** -2 + share * 3.6e9 ** -2) ** -0.5
    assert params.curve(20).frequency(0.9) == pytest.approx(mid)
    assert params.curve(20).frequency(0.4) == pytest.approx(mid * (3.972e9 + 70e6) / 3.972e9)
    assert params.curve(3, -40.0).frequency(0.9) / params.curve(3).frequency(0.9) == pytest.approx(
        (4.028e9 + 67e6) / 4.028e9)

    loop = params.loop_parameters(15, 8)
    assert loop.v0 == pytest.approx(0.9)
    assert loop.gain_hz_v == pytest.approx(-160e6)


def test_linear_oscillator_has_the_plan_step_and_gain():
    assert PLAN.curve(15).frequency(0.9) == pytest.approx(4e9)
    assert PLAN.curve(14).frequency(0.9) - PLAN.curve(15).frequency(0.9) == pytest.approx(28e6)
    assert PLAN.curve(15).line(0.9)[1] == pytest.approx(-110e6)
    assert PLAN.loop_parameters(15, 8).icp_a == pytest.approx(400e-6)


def test_temperature_outside_the_curves_raises():
    params = PlantParameters.from_dict(measured_data())
    with pytest.raises(ValueError):
        params.curve(15, 126.0)


def _garbled(change):
    data = measured_data()
    change(data)
    return data


GARBLED = {
    "no lock band": lambda data: data.pop("lock_band"),
    "lock band 32": lambda data: data.update(lock_band=32),
    "no code 31": lambda data: data["mid_rail_hz"]["27.0"].pop("31"),
    "no corner table": lambda data: data["mid_rail_hz"].update({"28.0": data["mid_rail_hz"].pop("27.0")}),
    "code only when hot": lambda data: data["curves"]["125.0"].update({"20": data["curves"]["125.0"]["16"]}),
    "no code at every temperature": lambda data: [data["curves"][key].pop(code) for key, code in
                                                  (("-40.0", "14"), ("-40.0", "15"), ("125.0", "16"))],
    "negative c1": lambda data: data.update(c1_f=-16e-12),
    "nan r1": lambda data: data.update(r1_ohm=math.nan),
    "short trim table": lambda data: data.update(icp_up_a=data["icp_up_a"][:15]),
    "nan current": lambda data: data["icp_dn_a"].__setitem__(3, math.nan),
    "bent curve": lambda data: data["curves"]["27.0"]["15"]["freq_hz"].__setitem__(4, 5e9),
    "curve and line": lambda data: data.update(oscillator=PLAN_DATA["oscillator"]),
    "latency under 28 cycles": lambda data: data.update(restart_latency_s=6.9e-9),
    "missing window": lambda data: data.pop("late_window_s"),
    "text for a number": lambda data: data.update(c2_f="1.9p"),
    "nan charge": lambda data: data.update(zero_error_charge_c=[0.0] * 7 + [math.nan] + [0.0] * 8),
    "short charge table": lambda data: data.update(zero_error_charge_c=[1e-15] * 15),
    "text for a charge table": lambda data: data.update(zero_error_charge_c="20f"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameters_raise(name):
    data = _garbled(GARBLED[name])
    with pytest.raises(ValueError):
        PlantParameters.from_dict(data)


@pytest.mark.parametrize("controls", [{"band": 32, "trim": 0}, {"band": 3, "trim": 16}, {"band": 3, "trim": 1, "arm": 2}])
def test_bad_controls_raise(controls):
    with pytest.raises(ValueError):
        Controls.of(controls)


def test_steps_must_follow_on():
    plant = Plant(PLAN)
    plant.step(0.0, 8e-9, LOCKED, [8e-9])
    with pytest.raises(ValueError):
        plant.step(9e-9, 16e-9, LOCKED, [16e-9])
    with pytest.raises(ValueError):
        plant.step(8e-9, 16e-9, LOCKED, [17e-9])


# TRACKING DAC AND WINDOW COMPARATORS

TRACK_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
WINDOW = [0.6, 1.2]


def track_table(step_hz=4e6, hot_step_hz=None):
    """Shift of -STEP_HZ a code about code 64, at 27 C and below, and -HOT_STEP_HZ a code at 125 C."""
    hot = step_hz if hot_step_hz is None else hot_step_hz
    return {"codes": list(TRACK_CODES), "vtrack_v": [0.27 + 1.26 * code / 127 for code in TRACK_CODES],
            "reset_code": 64,
            "shift_hz": {"-40.0": [-step_hz * (code - 64) for code in TRACK_CODES],
                         "27.0": [-step_hz * (code - 64) for code in TRACK_CODES],
                         "125.0": [-hot * (code - 64) for code in TRACK_CODES]}}


def tracked(**extra):
    return PlantParameters.from_dict(copy.deepcopy(PLAN_DATA) | {"track": track_table(), "window_v": WINDOW} | extra)


@pytest.mark.parametrize("code, vctrl", [(56, 0.9 + 32e6 / 110e6), (72, 0.9 - 32e6 / 110e6), (64, 0.9)])
def test_tracking_shift_moves_the_lock_point_by_shift_over_kvco(code, vctrl):
    controls = Controls(15, 8, dac=code)
    plant = released(tracked(), controls=controls)
    run(plant, controls, 1500)
    assert plant.lock_state()[0]
    assert plant.vctrl == pytest.approx(vctrl, abs=1e-4)
    assert plant.frequency == pytest.approx(4e9, rel=1e-9)


def test_tracking_shift_is_linear_in_code_and_temperature():
    params = PlantParameters.from_dict(copy.deepcopy(PLAN_DATA) | {"track": track_table(4e6, 6e6)})
    assert params.track.shift(68, 27.0) == pytest.approx(-16e6)
    assert params.track.shift(92, 27.0) == pytest.approx(-112e6)
    # 76 C is halfway from 27 to 125 C: 5 MHz a code
    assert params.track.shift(52, 76.0) == pytest.approx(60e6)
    assert params.curve(15, 76.0, 52).frequency(0.9) - params.curve(15, 76.0).frequency(0.9) == pytest.approx(60e6)
    assert params.curve(3, 125.0, 32).frequency(1.2) - params.curve(3, 125.0).frequency(1.2) == pytest.approx(192e6)
    assert params.loop_parameters(15, 8, code=56).v0 == pytest.approx(0.9 + 32e6 / 110e6)


def test_without_track_the_dac_does_nothing():
    assert PLAN.curve(15, code=0) == PLAN.curve(15, code=127) == PLAN.curve(15)
    plant = released()
    run(plant, Controls(15, 8, dac=0), 1500)
    assert plant.vctrl == pytest.approx(0.9, abs=1e-6)


def window_run(params, vctrl, controls, edges):
    """Low and high changes of a plant held at VCTRL (off, so nothing moves it), one step an edge."""
    plant = Plant(params, vctrl=vctrl)
    lows, highs = [], []
    for edge in edges:
        found = plant.step(plant.time, edge, controls, [edge])
        lows += found.low_changes
        highs += found.high_changes
    return plant, lows, highs


OFF_CONTROLS = Controls(15, 8, osc_en=0, clear=1, restart=1)


@pytest.mark.parametrize("vctrl, low, high", [(0.59, True, False), (1.21, False, True), (0.61, False, False),
                                               (1.19, False, False)])
def test_window_comparators_decide_on_the_reference_edge(vctrl, low, high):
    params = tracked()
    plant = Plant(params, vctrl=vctrl)
    before = plant.step(0.0, 7.999e-9, OFF_CONTROLS)
    assert (before.low_changes, before.high_changes, plant.low, plant.high) == ([], [], False, False)
    at = plant.step(7.999e-9, 8e-9, OFF_CONTROLS, [8e-9])
    assert at.low_changes == ([(8e-9, True)] if low else [])
    assert at.high_changes == ([(8e-9, True)] if high else [])
    assert (plant.low, plant.high) == (low, high)


def test_window_comparators_hold_between_edges():
    # Preset pulls vctrl from 0.5 V toward 0.9 V through 30 periods with no edge, and low clears only at the
    # next edge.
    params = tracked()
    plant, lows, _ = window_run(params, 0.5, OFF_CONTROLS, [8e-9])
    assert lows == [(8e-9, True)]
    plant.step(8e-9, 248e-9, Controls(15, 8, osc_en=0, preset=1, clear=1, restart=1))
    assert plant.vctrl > 0.6 and plant.low
    found = plant.step(248e-9, 256e-9, OFF_CONTROLS, [256e-9])
    assert found.low_changes == [(256e-9, False)] and not plant.low


def test_without_window_the_comparators_never_set():
    params = PlantParameters.from_dict(copy.deepcopy(PLAN_DATA) | {"track": track_table()})
    for vctrl in (0.0, 1.8):
        plant, lows, highs = window_run(params, vctrl, OFF_CONTROLS, [8e-9, 16e-9])
        assert (lows, highs, plant.low, plant.high) == ([], [], False, False)


def test_dac_code_out_of_range_raises():
    with pytest.raises(ValueError):
        Controls(15, 8, dac=128)
    with pytest.raises(ValueError):
        tracked().track.shift(-1, 27.0)


def _track_garbled(change):
    data = copy.deepcopy(PLAN_DATA) | {"track": track_table(), "window_v": list(WINDOW)}
    change(data)
    return data


TRACK_GARBLED = {
    "track not a mapping": lambda data: data.update(track=[1, 2]),
    "no shift table": lambda data: data["track"].pop("shift_hz"),
    "no reset code": lambda data: data["track"].pop("reset_code"),
    "codes stop short of 127": lambda data: data["track"].update(codes=TRACK_CODES[:-1] + [126]),
    "codes out of order": lambda data: data["track"].update(codes=[0, 32, 16, 48, 64, 80, 96, 112, 127]),
    "text code": lambda data: data["track"]["codes"].__setitem__(2, "16"),
    "short vtrack": lambda data: data["track"].update(vtrack_v=[0.9] * 8),
    "reset code unmeasured": lambda data: data["track"].update(reset_code=65),
    "shift rising with code": lambda data: data["track"]["shift_hz"].update(
        {"27.0": [4e6 * (code - 64) for code in TRACK_CODES]}),
    "shift not relative to the reset code": lambda data: data["track"]["shift_hz"].update(
        {"27.0": [-4e6 * (code - 63) for code in TRACK_CODES]}),
    "nan shift": lambda data: data["track"]["shift_hz"]["-40.0"].__setitem__(3, math.nan),
    "text temperature": lambda data: data["track"]["shift_hz"].update({"hot": [0.0] * 9}),
    "no shift at the corner temperature": lambda data: data["track"]["shift_hz"].pop("27.0")
    and data["track"]["shift_hz"].pop("-40.0"),
    "window reversed": lambda data: data.update(window_v=[1.2, 0.6]),
    "window past vdd": lambda data: data.update(window_v=[0.6, 1.9]),
    "window of one": lambda data: data.update(window_v=[0.6]),
    "window text": lambda data: data.update(window_v="0.6 1.2"),
}


@pytest.mark.parametrize("name", sorted(TRACK_GARBLED))
def test_garbled_tracking_raises(name):
    with pytest.raises(ValueError):
        PlantParameters.from_dict(_track_garbled(TRACK_GARBLED[name]))


def test_shift_table_must_span_the_measured_temperatures():
    data = measured_data() | {"track": track_table()}
    PlantParameters.from_dict(data)
    del data["track"]["shift_hz"]["125.0"]
    with pytest.raises(ValueError, match="125"):
        PlantParameters.from_dict(data)


# PUMP BY TEMPERATURE

def pumped(data, cold=1.0, hot=1.0, cold_range=(0.3, 1.5), hot_range=(0.3, 1.5)):
    """DATA with its pump at -40, 27 and 125 C, the currents and charges times COLD and HOT at the ends."""
    data = copy.deepcopy(data)
    charge = [1e-15 * trim for trim in range(16)]
    data["zero_error_charge_c"] = charge
    pump = {}
    for key, scale, (low, high) in (("-40.0", cold, cold_range), ("27.0", 1.0, (0.3, 1.5)), ("125.0", hot, hot_range)):
        pump[key] = {"icp_up_a": [scale * value for value in data["icp_up_a"]],
                     "icp_dn_a": [scale * value for value in data["icp_dn_a"]],
                     "zero_error_charge_c": [scale * value for value in charge],
                     "compliance_v": [[low, high]] * 16}
    return data | {"pump": pump}


@pytest.mark.parametrize("cold, hot", [(0.5, 2.0), (2.0, 0.5)])
def test_pump_is_linear_in_temperature(cold, hot):
    params = PlantParameters.from_dict(pumped(PLAN_DATA, cold, hot, (0.2, 1.6), (0.4, 1.4)))
    up, dn, charge = params.currents(8, 76.0)
    middle = (1 + hot) / 2
    assert (up, dn, charge) == pytest.approx((middle * 400e-6, middle * 400e-6, middle * 8e-15), abs=1e-20)
    assert params.currents(8, -6.5)[0] == pytest.approx((1 + cold) / 2 * 400e-6)
    assert params.currents(8)[0] == pytest.approx(400e-6)
    assert params.compliance(8, 76.0) == pytest.approx((0.35, 1.45))
    assert params.compliance(3, -6.5) == pytest.approx((0.25, 1.55))
    with pytest.raises(ValueError):
        params.currents(8, 126.0)


@pytest.mark.parametrize("temperature, scale", [(27.0, 1.0), (125.0, 2.0), (-40.0, 0.5)])
def test_plant_pumps_the_current_of_its_temperature(temperature, scale):
    params = PlantParameters.from_dict(pumped(PLAN_DATA, 0.5, 2.0))
    plant = Plant(params, vctrl=0.9)
    # up alone from the reference edge to the end, with the divider held in restart
    plant.step(0.0, 8e-9, Controls(15, 8, restart=1), [7.9e-9], temperature)
    vc1, vctrl, _ = model.pump(params.r1_ohm, params.c1_f, params.c2_f, 0.9, 0.9, -scale * 400e-6, 0.1e-9)
    assert plant.vctrl == pytest.approx(vctrl, abs=1e-9)


def test_plant_counts_steps_off_the_curve():
    data = copy.deepcopy(measured_data())
    params = PlantParameters.from_dict(data)
    plant = Plant(params, vctrl=0.45)
    run(plant, Controls(15, 8, clear=1, restart=1), 10)
    assert plant.running and plant.off_curve_steps == 0
    plant.step(plant.time, plant.time + PERIOD, Controls(15, 8, restart=1), [plant.time + PERIOD])
    plant.step(plant.time, plant.time + PERIOD, Controls(15, 8, restart=1), [])
    # up pulls vctrl below the curve's 0.4 V within the second step
    assert plant.vctrl < 0.4 and plant.off_curve_steps == 1
    assert plant.first_off_curve[0] == pytest.approx(11 * PERIOD) and plant.first_off_curve[1] < 0.4


def test_code_measured_only_at_the_corner_takes_the_drift_of_the_lock_band():
    data = measured_data()
    for key in ("-40.0", "125.0"):
        for code in ("14", "16"):
            data["curves"][key].pop(code)
    # Code 14 runs 6 MHz above its shape at 27 C, so its curve there is its own, and at 125 C it moves by
    # code 15's share.
    data["curves"]["27.0"]["14"]["freq_hz"] = [value + 6e6 for value in data["curves"]["27.0"]["14"]["freq_hz"]]
    params = PlantParameters.from_dict(data)
    assert params.curve(14).frequency(0.9) == pytest.approx(4.034e9)
    share = (4.0e9 - 98e6) / 4.0e9
    assert params.curve(14, 125.0).frequency(0.9) == pytest.approx(4.034e9 * share)
    assert params.curve(15, 125.0).frequency(0.9) == pytest.approx(4.0e9 - 98e6)
    assert params.measured_range(14) == (0.4, 1.4)


PUMP_GARBLED = {
    "no compliance": lambda data: data["pump"]["125.0"].pop("compliance_v"),
    "compliance upside down": lambda data: data["pump"]["125.0"].update(compliance_v=[[1.5, 0.3]] * 16),
    "compliance beyond the rail": lambda data: data["pump"]["125.0"].update(compliance_v=[[0.3, 1.9]] * 16),
    "short compliance": lambda data: data["pump"]["125.0"].update(compliance_v=[[0.3, 1.5]] * 15),
    "text compliance": lambda data: data["pump"]["125.0"].update(compliance_v=[["low", "high"]] * 16),
    "short currents": lambda data: data["pump"]["-40.0"].update(icp_up_a=[4e-4] * 15),
    "nan charge": lambda data: data["pump"]["-40.0"]["zero_error_charge_c"].__setitem__(2, math.nan),
    "no corner table": lambda data: data["pump"].pop("27.0"),
    "corner table disagrees": lambda data: data["pump"]["27.0"]["icp_up_a"].__setitem__(8, 401e-6),
    "temperature text": lambda data: data["pump"].update({"hot": data["pump"].pop("125.0")}),
    "empty": lambda data: data.update(pump={}),
}


@pytest.mark.parametrize("name", sorted(PUMP_GARBLED))
def test_garbled_pump_raises(name):
    data = pumped(PLAN_DATA)
    PUMP_GARBLED[name](data)
    with pytest.raises(ValueError):
        PlantParameters.from_dict(data)
