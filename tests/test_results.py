import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "scripts/results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

ROWS = {
    "band_low": {"figure": "osc.band_low_ghz", "max": 3.9, "unit": "GHz"},
    "bandwidth": {"figure": "model.bandwidth_mhz", "min": 2.4, "unit": "MHz"},
    "agree_peak": {"figure": "loop.agree_peak_pct", "max": 20, "unit": "%"},
}
REPORT = {"checks": {"spec": {"items": [{"name": "band_low", "status": "pass"},
                                        {"name": "bandwidth", "status": "fail"}]}}}


def value(row, where, number, netlist):
    return {"row": row, "where": where, "value": str(number), "netlist": netlist}


def lines(values):
    text = results.table(REPORT, values, ROWS, {}, "run x")
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines()[2:]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_bound_in_either_order(order):
    values = [value("band_low", "tt", 3.7, "extracted"), value("band_low", "ss", 3.85, "extracted"),
              value("bandwidth", "tt", 2.9, "schematic"), value("bandwidth", "ff", 2.5, "schematic")][::order]
    table = lines(values)
    assert "3.85 GHz" in table["band_low"] and "at ss" in table["band_low"]
    assert "2.5 MHz" in table["bandwidth"] and "at ff" in table["bandwidth"]


def test_source_from_the_runs_netlist():
    table = lines([value("band_low", "tt", 3.7, "extracted"), value("bandwidth", "tt", 2.9, "extracted"),
                   value("agree_peak", "tt", 12, "schematic")])
    assert "| extracted layout |" in table["band_low"]
    assert "| model on the extracted layout |" in table["bandwidth"]
    assert "| model and schematic |" in table["agree_peak"]


def test_status_from_the_report():
    table = lines([value("band_low", "tt", 3.7, "schematic"), value("bandwidth", "tt", 2.3, "schematic")])
    assert table["band_low"].endswith("| met |")
    assert table["bandwidth"].endswith("| pending |")
    assert "not measured" in table["agree_peak"] and "| unknown |" in table["agree_peak"]


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        lines([value("band_low", "tt", "three", "schematic")])
