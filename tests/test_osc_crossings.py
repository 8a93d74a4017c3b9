import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

MET = """hold ss temp=-40.0 vdd=1.71: dvctrl_max_mv=22.843, dvctrl_max15_mv=17.163, hold_set=1
row hold_shift, met on the schematic: 22.8435 mV (at most 25) at ss temp=-40.0 vdd=1.71
row hold_sets, met on the schematic: 1 (at least 0.5) at ss temp=-40.0 vdd=1.71
Not a sign-off. Schematic of bias, pfd, cp, lpf; runs in build/crossings/slow_cold/hold/spec
"""


def test_parse_reads_figures_and_rows():
    figures, rows = crossings.parse("hold", MET)
    assert figures.startswith("dvctrl_max_mv=22.843")
    assert rows == (("hold_shift", "met", "22.8435 mV (at most 25) at ss temp=-40.0 vdd=1.71"),
                    ("hold_sets", "met", "1 (at least 0.5) at ss temp=-40.0 vdd=1.71"))
    result = crossings.Result("slow_cold", "hold", "", figures, rows)
    assert result.verdict == "met"


def test_one_missed_row_misses_the_bench():
    text = MET.replace("row hold_sets, met on the schematic: 1", "row hold_sets, missed on the schematic: 0")
    result = crossings.Result("slow_cold", "hold", "", *crossings.parse("hold", text))
    assert result.verdict == "missed"


def test_a_stated_row_neither_meets_nor_misses():
    stated = "row supply_pushing, measured on the schematic: -164.8 MHz/V (no limit) at tt\n"
    met = crossings.Result("tt", "osc", "", *crossings.parse("hold", MET + stated))
    missed = MET.replace("row hold_sets, met on the schematic: 1", "row hold_sets, missed on the schematic: 0")
    missed = crossings.Result("tt", "osc", "", *crossings.parse("hold", missed + stated))
    alone = crossings.Result("tt", "osc", "", "pushing_mhz_v=-164.8", (("supply_pushing", "measured", ""),))
    assert (met.verdict, missed.verdict, alone.verdict) == ("met", "missed", "no row")


@pytest.mark.parametrize("text", [
    "",
    MET.replace("hold ss", "pfd ss"),
    "osc ss temp=-40.0: the command of bench osc exited with 1: osc bench failed\n",
    MET.replace("row hold_sets, met on the schematic: 1 (at least 0.5)", "row hold_sets, not measured: no value"),
    MET + MET.splitlines()[0] + "\n",
])
def test_parse_refuses_a_run_without_its_figures(text):
    with pytest.raises(ValueError):
        crossings.parse("hold", text)


def test_a_run_that_failed_is_not_met():
    assert crossings.Result("slow_cold", "osc", "", fault="no figures").verdict == "failed to run"


def test_passive_corners_swap_only_the_passives():
    text = crossings.passive_config()
    assert 'include = "signoff/laitra.toml"' in text
    slow, fast = crossings.PASSIVE_CORNERS["ss_rc_low"], crossings.PASSIVE_CORNERS["ff_rc_high"]
    assert (slow["process"], slow["res"], slow["cap"]) == ("ss", "low", "low")
    assert (fast["process"], fast["res"], fast["cap"]) == ("ff", "high", "high")


def test_command_names_the_crossing():
    slow = crossings.CROSSINGS[0]
    assert crossings.command("signoff/laitra.toml", slow, "osc", None) == [
        "signoff", "sim", "signoff/laitra.toml", "osc", "--corner", "ss", "--at", "temp=-40", "--at", "vdd=1.71"]


def test_passive_crossings_give_their_own_temperature_and_supply():
    words = {crossing.name: crossings.command("c.toml", crossing, "divider_bias", None)
             for crossing in crossings.CROSSINGS}
    assert words["ss_passives_low"][-6:] == ["--corner", "ss_rc_low", "--at", "temp=125", "--at", "vdd=1.71"]
    assert words["ff_passives_high"][-6:] == ["--corner", "ff_rc_high", "--at", "temp=-40", "--at", "vdd=1.89"]
