import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PLAN = json.loads((HERE / "plan.json").read_text())

VDD = 1.71
TEMP_C = 125.0
CODE_C = 9
STEP_HZ = 28.5e6
HALF_PULL_HZ = 22.5e6  # 45 MHz of pull across the rails
KVCO_HZ_V = -110e6     # at mid-rail
COUNT_HZ = 15.625e6    # one count of the band counter

# COUNTS AT CODES C AND C + 1
SETS = {
    "ss_tie_c": 256.90,     # 0.90 above 256 against 0.92 below at c + 1
    "ss_tie_next": 256.95,  # 0.95 above 256 against 0.87 below at c + 1
}


def curve(mid_hz):
    points = sorted({round(0.05 * index, 2) for index in range(35) if 0.05 * index < VDD} | {VDD / 2, VDD})
    freq = [mid_hz + HALF_PULL_HZ * math.tanh(KVCO_HZ_V * (v - VDD / 2) / HALF_PULL_HZ) for v in points]
    return {"vctrl_v": points, "freq_hz": freq}


def parameters(count_c):
    mid_c = count_c * COUNT_HZ
    mids = {str(code): mid_c - STEP_HZ * (code - CODE_C) for code in range(32)}
    data = {key: PLAN[key] for key in ("icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f", "overlap_s",
                                       "late_window_s", "hold_delay_s", "divider_delay_s",
                                       "restart_latency_s", "preset_ohm", "startup_s")}
    data |= {
        "corner": "ss-like", "vdd": VDD, "temp_c": TEMP_C, "lock_band": CODE_C, "preset_v": VDD / 2,
        "curves": {str(TEMP_C): {str(code): curve(mids[str(code)]) for code in (CODE_C, CODE_C + 1)}},
        "mid_rail_hz": {str(TEMP_C): mids},
        "source": f"ss-like oscillator: step {STEP_HZ / 1e6:g} MHz, pull {2 * HALF_PULL_HZ / 1e6:g} MHz, "
                  f"Kvco {KVCO_HZ_V / 1e6:g} MHz/V at mid-rail; loop as in the plan",
        "generated_by": "python tests/cases/ss_sets.py",
    }
    return data


if __name__ == "__main__":
    for name, count in SETS.items():
        (HERE / f"{name}.json").write_text(json.dumps(parameters(count), indent=1) + "\n")
