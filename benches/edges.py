"""Top and bottom of the oscillator's range, code 0 at the low end of vctrl and code 31 at the high end."""

import sys

from benches import core, osc
from laitra import ngspice

HOLD = osc.FIRST_HOLD
LOW_VCTRL = 0.4
HIGH_MARGIN = 0.4            # below vdd


def points(vdd):
    """(code, vctrl) of the range's top and bottom, as bench osc reads its table."""
    return [(0, LOW_VCTRL), (osc.CODES - 1, vdd - HIGH_MARGIN)]


def control(vdd):
    lines = ["option method=trap"]
    for code, vctrl in points(vdd):
        lines += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"alter vctrl dc={vctrl:.6g}", f"tran 5p {HOLD:g} 0 {osc.MAX_STEP:g}",
                  f"wrdata edges_{code}.txt v(ip,in) v(qp,qn)", "destroy all"]
    return lines + ["rusage time"]


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = ngspice.workdir()
    body = osc.deck(vdd, None, f"{LOW_VCTRL:g}", 0) + "\n" + osc.kick()
    try:
        text = ngspice.run("edges", body, control(vdd), folder, includes=core.includes())
        found = []
        for code, _ in points(vdd):
            time, i_value, _ = core.read_tanks(folder / f"edges_{code}.txt")
            found.append(osc.settled_frequency(time, i_value, HOLD - osc.WINDOW, HOLD, f"code {code}"))
        cpu = ngspice.cpu_seconds(text)
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"edges bench failed at {corner['name']}: {failure}", file=sys.stderr)
        return 1

    figures = {"f_high_ghz": found[0] / 1e9, "f_low_ghz": found[1] / 1e9, "cpu_s": cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
