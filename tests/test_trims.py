import json
import math
import sys
from pathlib import Path

import pytest

from laitra import trims
from laitra.plant import PlantParameters

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_table  # noqa: E402

PLAN = ROOT / "tests" / "cases" / "plan.json"
TT_TRACK = ROOT / "tests" / "cases" / "tt_track.json"


def plan(lock_hz=4.0e9):
    data = json.loads(PLAN.read_text())
    data["oscillator"]["lock_hz"] = lock_hz
    return PlantParameters.from_dict(data)


# TABLE AND FOLLOW

def test_entry_by_group_without_interpolation():
    logic = trims.TrimLogic((1, 2, 3, 4, 5, 6, 7, 8), interpolate=False)
    assert [logic.entry(band) for band in (0, 3, 4, 7, 13, 31)] == [1, 1, 2, 2, 4, 8]


@pytest.mark.parametrize("table, wanted", [((2, 10), [2, 4, 6, 8, 10]), ((10, 2), [10, 8, 6, 4, 2]),
                                           ((3, 4), [3, 3, 4, 4, 4]), ((4, 3), [4, 4, 4, 3, 3])])
def test_entry_interpolates_between_groups_in_either_order(table, wanted):
    logic = trims.TrimLogic(table + (0,) * 6)
    assert [logic.entry(band) for band in range(5)] == wanted


def test_last_group_holds_its_own_entry():
    logic = trims.TrimLogic((0,) * 7 + (9,))
    assert [logic.entry(band) for band in (27, 28, 31)] == [7, 9, 9]


def test_follow_moves_a_step_every_four_codes_within_the_range():
    logic = trims.TrimLogic((9,) * 8, interpolate=False)
    assert logic.trim(0, dac=61) == 9
    assert logic.trim(0, dac=56) == 7 and logic.trim(0, dac=75) == 11
    assert logic.trim(0, dac=0) == 0 and logic.trim(0, dac=127) == 15
    assert trims.TrimLogic((9,) * 8, follow=False).trim(0, dac=0) == 9
    assert trims.TrimLogic((9,) * 8, codes_a_step=2).trim(0, dac=70) == 12


def test_registers_round_trip_and_the_reset_value():
    logic = trims.TrimLogic.from_registers([0x32, 0xF9, 0xFF, 0xFF], 0x06)
    assert logic.table == (2, 3, 9, 15, 15, 15, 15, 15)
    assert (logic.interpolate, logic.follow, logic.codes_a_step) == (False, True, 4)
    assert logic.words() == [0x32, 0xF9, 0xFF, 0xFF]
    assert logic.reset_value() == 0xFFFFF932


def test_table_read_from_the_register_block(tmp_path):
    path = tmp_path / "registers.sv"
    path.write_text("localparam logic [31:0] TRIM_RESET    = 32'h1234_5678;\n"
                    "localparam logic [3:0]  FOLLOW_RESET  = 4'b1101;\n")
    logic = trims.TrimLogic.from_rtl(path)
    assert logic.table == (8, 7, 6, 5, 4, 3, 2, 1)
    assert (logic.interpolate, logic.follow, logic.codes_a_step) == (True, True, 2)


def test_garbled_tables_raise(tmp_path):
    with pytest.raises(ValueError):
        trims.TrimLogic((1,) * 7)
    with pytest.raises(ValueError):
        trims.TrimLogic((16,) + (1,) * 7)
    with pytest.raises(ValueError):
        trims.TrimLogic.from_registers([1, 2, 3], 0)
    path = tmp_path / "registers.sv"
    path.write_text("localparam logic [31:0] TRIM_RESET = 32'hFFFF_F932;\n")
    with pytest.raises(ValueError):
        trims.TrimLogic.from_rtl(path)
    with pytest.raises(ValueError):
        trims.TrimLogic((1,) * 8).entry(32)


# SEARCH

@pytest.mark.parametrize("lock_hz, band", [(4.0e9, 15), (4.024e9, 16), (4.005e9, 15),
                                           # 257 and 255 counts on either side: the tie goes to c + 1
                                           (4.014e9, 16)])
def test_search_picks_the_band_nearest_256(lock_hz, band):
    assert trims.search_band(plan(lock_hz), 27.0) == band


def test_search_follows_the_temperature():
    params = PlantParameters.from_json(TT_TRACK)
    bands = [trims.search_band(params, temperature) for temperature in (-40.0, 27.0, 125.0)]
    assert bands[0] > bands[1] > bands[2]
    assert bands[1] == params.lock_band


def test_lock_off_the_rails_raises():
    params = plan()
    with pytest.raises(ValueError):
        trims.lock_vctrl(params, 0, 27.0)


# LOCKS, SWEEPS AND SPARE

def test_trim_spare_is_the_current_either_side():
    down, up = trims.trim_spare(plan(), 4)
    assert down == pytest.approx(300 / 200 - 1) and up == pytest.approx(575 / 300 - 1)


def test_lock_bandwidth_grows_with_the_trim():
    params = plan()
    low = trims.lock_at(params, trims.TrimLogic((4,) * 8), 27.0)
    high = trims.lock_at(params, trims.TrimLogic((12,) * 8), 27.0)
    assert (low["band"], low["trim"], high["trim"]) == (15, 4, 12)
    assert low["icp_ua"] == pytest.approx(300) and high["icp_ua"] == pytest.approx(500)
    # Bandwidth nearly in proportion to the current, well short of its square
    assert 1.3 < high["bandwidth_mhz"] / low["bandwidth_mhz"] < 2.0


def test_sweep_from_cold_steps_the_code_down_and_back():
    params = PlantParameters.from_json(TT_TRACK)
    points = trims.tracked_sweep(params, trims.TrimLogic((8,) * 8, interpolate=False), -40.0, 125.0)
    assert [points[label]["temp_c"] for label in ("start", "turn", "end")] == [-40.0, 125.0, -40.0]
    assert points["start"]["dac"] == 64 and points["turn"]["dac"] < 64
    assert points["turn"]["trim"] < 8 and points["end"]["dac"] > points["turn"]["dac"]


def test_sweep_needs_the_tracking_path():
    with pytest.raises(ValueError):
        trims.tracked_sweep(plan(), trims.TrimLogic((8,) * 8), -40.0, 125.0)


@pytest.mark.parametrize("given", [(2.5, 3.5), (3.5, 2.5)])
def test_centring_takes_the_worst_bandwidth_each_way(given):
    params = plan()
    found = trims.centring(params, trims.TrimLogic((8,) * 8), 8, given)
    lock = found["lock_27c_bandwidth_mhz"]
    assert 2.5 < lock < 3.5
    assert found["bandwidth_margin_low_mhz"] == pytest.approx(-0.1)
    assert found["bandwidth_margin_high_mhz"] == pytest.approx(-0.1)
    assert found["lock_m40c_band"] == found["lock_125c_band"] == 15
    assert found["trim_spare_down_pct"] == pytest.approx(100 * (400 / 200 - 1))
    assert found["trim_spare_margin_pct"] == pytest.approx(100 * (575 / 400 - 1) - 15)


# CHOOSER

def test_scaled_filter_keeps_the_zero_and_the_feeds():
    data = {"r1_ohm": 12e3, "c1_f": 28e-12, "c2_f": 1.8e-12, "feed_f": 1.2e-12}
    found = trim_table.scaled(data, 1.25)
    assert found["r1_ohm"] == pytest.approx(15e3)
    assert found["r1_ohm"] * found["c1_f"] == pytest.approx(12e3 * 28e-12)
    assert found["c2_f"] == pytest.approx(1.2e-12 + 0.6e-12 / 1.25)


def test_shortfall_is_negative_inside_the_aim():
    assert trim_table.shortfall(3.0) == pytest.approx(-0.4)
    assert trim_table.shortfall(2.5) == pytest.approx(0.1) and trim_table.shortfall(3.5) == pytest.approx(0.1)


def linear_case(band, corner_lock=False, corner="tt"):
    return trim_table.Case(corner, "lock", band, 64, [2.0 + 0.1 * trim for trim in range(16)], [60.0] * 16,
                           corner_lock)


def test_best_table_centres_and_keeps_the_spare():
    free, _ = trim_table.best_table([linear_case(1)], {"tt": (2, 11)}, False, 4)
    # 3.0 MHz at trim 10 lies nearest the aim's centre, 2.97 MHz
    assert free == (10,) * 8
    held, found = trim_table.best_table([linear_case(1, corner_lock=True)], {"tt": (2, 8)}, False, 4)
    assert held == (8,) * 8 and found[0] == 0


def test_best_table_reports_a_case_that_no_table_meets():
    case = trim_table.Case("ss", "lock", 1, 64, [1.0 + 0.05 * trim for trim in range(16)], [60.0] * 16)
    table, found = trim_table.best_table([case], {"ss": (2, 11)}, False, 4)
    assert table[0] == 15 and found[1] == pytest.approx(2.6 - 1.75)
    assert math.isfinite(found[2])
