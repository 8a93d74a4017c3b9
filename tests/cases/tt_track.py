import argparse
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent

CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
RESET_CODE = 64
STEP_HZ = 2.4e6        # frequency change a DAC code, 305 MHz over the 127 steps
TEMPERATURES = ("-40.0", "27.0", "125.0")
WINDOW_V = [0.6, 1.2]  # vdd/3 and 2 vdd/3 at 1.8 V
COMPLIANCE_V = [0.3, 1.5]  # the old curves' levels, so that either limit can end a hold


def tracking(vdd):
    """A tracking path as the plan states it: the DAC's output at vdd (0.15 + 0.70 code / 127), the same
    shift a code at every temperature, falling as the code rises."""
    return {"codes": CODES, "vtrack_v": [round(vdd * (0.15 + 0.70 * code / 127), 4) for code in CODES],
            "reset_code": RESET_CODE,
            "shift_hz": {temperature: [-STEP_HZ * (code - RESET_CODE) for code in CODES]
                         for temperature in TEMPERATURES}}


def pump(data):
    """The corner's pump at every temperature, with the same compliance at every trim."""
    table = {key: data[key] for key in ("icp_up_a", "icp_dn_a", "zero_error_charge_c")}
    return {temperature: table | {"compliance_v": [COMPLIANCE_V] * len(data["icp_up_a"])}
            for temperature in TEMPERATURES}


def main():
    parser = argparse.ArgumentParser(description="A model corner with a hand-made tracking path added.")
    parser.add_argument("corner", type=Path, help="corner parameters written by the model bench (JSON)")
    parser.add_argument("--output", type=Path, default=HERE / "tt_track.json")
    args = parser.parse_args()
    data = json.loads(args.corner.read_text())
    data |= {"track": tracking(data["vdd"]), "window_v": WINDOW_V, "pump": pump(data),
             "source": f"{data.get('source', '')}; tracking path hand-made, {STEP_HZ / 1e6:g} MHz a DAC code "
                       f"at every temperature, window at {WINDOW_V[0]:g} and {WINDOW_V[1]:g} V, the corner's pump at every "
                       f"temperature with its compliance taken as {COMPLIANCE_V[0]:g} to {COMPLIANCE_V[1]:g} V",
             "generated_by": f"python tests/cases/tt_track.py CORNER.json, from the {data.get('corner', '')} "
                             f"corner of the model bench"}
    args.output.write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    main()
