import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from laitra import trims  # noqa: E402
from laitra.plant import DAC_RESET, TRIMS, PlantParameters  # noqa: E402

LOCK_TEMPERATURES = trims.LOCK_TEMPERATURES
COLD_C, HOT_C = -40.0, 125.0
CENTRE = trims.BANDWIDTH_AIM_MHZ
SPARE = trims.SPARE_LEAST
MARGIN_DEG = 55.0
RATIO_LEAST = 12.0          # C1 over C2 with the varactor feeds
PENALTY = 100.0             # MHz of cost for each degree of margin or trim of spare missing


# FILTER

def with_filter(data, r1_ohm=None, c1_f=None, c2_own_f=None):
    """Corner parameters with R1, C1 and the filter's own C2 (all as seen from vctrl) replaced. The varactor
    feeds (feed_f) stay in C2."""
    data = dict(data)
    feed = float(data.get("feed_f", 0.0))
    if r1_ohm is not None:
        data["r1_ohm"] = float(r1_ohm)
    if c1_f is not None:
        data["c1_f"] = float(c1_f)
    if c2_own_f is not None:
        data["c2_f"] = float(c2_own_f) + feed
    return data


def scaled(data, scale):
    """R1 times SCALE with C1 and the filter's own C2 divided by it, so the zero and the pole stay put."""
    feed = float(data.get("feed_f", 0.0))
    return with_filter(data, data["r1_ohm"] * scale, data["c1_f"] / scale, (data["c2_f"] - feed) / scale)


# CASES

@dataclass
class Case:
    corner: str
    label: str
    band: int
    dac: int
    bandwidth: list         # MHz at trims 0 to 15
    margin: list            # deg at trims 0 to 15
    corner_lock: bool = False


def cases_of(params, step_c):
    """Every lock and sweep point of one corner, with its band, DAC code and loop at each trim."""
    found = []

    def add(label, band, vctrl, temperature, code, corner_lock=False):
        row = [trims.loop_margin(params, band, trim, vctrl, temperature, code)[1] for trim in range(TRIMS)]
        found.append(Case(params.corner, label, band, code, [item["bandwidth_mhz"] for item in row],
                          [item["phase_margin_deg"] for item in row], corner_lock))

    for temperature in sorted(set(LOCK_TEMPERATURES) | {params.temp_c}):
        band = trims.search_band(params, temperature)
        add(f"lock {temperature:g} C", band, trims.lock_vctrl(params, band, temperature), temperature, DAC_RESET,
            temperature == params.temp_c)

    # The tracker's path does not depend on the trim, so any table finds the sweeps' codes.
    flat = trims.TrimLogic((0,) * trims.GROUPS, follow=False)
    # The tracker steps only after vctrl has sat outside the window for 2 us, so each point is also taken one
    # code behind, where the code came from.
    for first, second, name in ((COLD_C, HOT_C, "cold"), (HOT_C, COLD_C, "hot")):
        points = trims.tracked_sweep(params, flat, first, second, step_c)
        for label, before in (("turn", points["start"]), ("end", points["turn"])):
            point = points[label]
            codes = [point["dac"]]
            if point["dac"] != before["dac"]:
                codes.append(point["dac"] + (1 if before["dac"] > point["dac"] else -1))
            for code in codes:
                vctrl = trims.lock_vctrl(params, point["band"], point["temp_c"], code)
                behind = ", a code behind" if code != point["dac"] else ""
                add(f"sweep from {name}, {label}{behind}", point["band"], vctrl, point["temp_c"], code)
    return found


def spare_range(params):
    """(least, greatest) trim that keeps SPARE of current each way at the corner."""
    allowed = [trim for trim in range(TRIMS)
               if min(trims.trim_spare(params, trim)) >= SPARE - 1e-12]
    if not allowed:
        raise ValueError(f"no trim keeps {SPARE:.0%} of current each way at {params.corner}")
    return allowed[0], allowed[-1]


def case_trim(logic, case):
    return logic.trim(case.band, case.dac)


# SCORING

def shortfall(bandwidth):
    """MHz by which a bandwidth lies outside CENTRE, negative (the margin) inside it."""
    return max(CENTRE[0] - bandwidth, bandwidth - CENTRE[1])


def score(logic, cases, ranges):
    """(shortfall of the corners' spare in trims and of the phase margin in degrees, worst bandwidth shortfall,
    sum of squared log errors from the centre) of a table, compared in that order."""
    violation, worst, spread = 0.0, -math.inf, 0.0
    centre = math.sqrt(CENTRE[0] * CENTRE[1])
    for case in cases:
        trim = case_trim(logic, case)
        if case.corner_lock:
            least, greatest = ranges[case.corner]
            violation += max(least - trim, trim - greatest, 0)
        violation += max(MARGIN_DEG - case.margin[trim], 0.0)
        worst = max(worst, shortfall(case.bandwidth[trim]))
        spread += math.log(case.bandwidth[trim] / centre) ** 2
    return violation, worst, spread


def case_cost(case, trim, ranges):
    """A case's cost at TRIM: its bandwidth shortfall, with the corner's spare and the phase margin far ahead."""
    cost = shortfall(case.bandwidth[trim]) + PENALTY * max(MARGIN_DEG - case.margin[trim], 0.0)
    if case.corner_lock:
        least, greatest = ranges[case.corner]
        cost += PENALTY * max(least - trim, trim - greatest, 0)
    return cost


def best_table(cases, ranges, interpolate, codes_a_step):
    """The table with the least worst case cost, found exactly by dynamic programming along the groups, since a
    case reads at most its own group's entry and the next. Among tables within a hair of that, the one nearest
    the centre in the sum of squared log errors is kept, with neighbouring entries as close as that allows."""
    centre = math.sqrt(CENTRE[0] * CENTRE[1])
    groups = range(trims.GROUPS)
    by_group = {group: [case for case in cases if case.band // trims.GROUP_CODES == group] for group in groups}

    def pair(group, own, following):
        table = [0] * trims.GROUPS
        table[group] = own
        if group + 1 < trims.GROUPS:
            table[group + 1] = following
        logic = trims.TrimLogic(tuple(table), interpolate=interpolate, codes_a_step=codes_a_step)
        costs = [(case_cost(case, case_trim(logic, case), ranges),
                  math.log(case.bandwidth[case_trim(logic, case)] / centre) ** 2) for case in by_group[group]]
        return max((cost for cost, _ in costs), default=-math.inf), sum(error for _, error in costs)

    values = range(TRIMS)
    last = trims.GROUPS - 1
    costs = {(group, own, following): pair(group, own, following)
             for group in groups for own in values for following in (values if group < last else (0,))}

    # Least worst cost
    worst = {own: -math.inf for own in values}
    for group in range(last):
        worst = {following: min(max(worst[own], costs[group, own, following][0]) for own in values)
                 for following in values}
    bound = min(max(worst[own], costs[last, own, 0][0]) for own in values) + 1e-9

    # Least spread within it, then the smoothest
    total = {own: (0.0, []) for own in values}
    for group in range(last):
        following_total = {}
        for following in values:
            options = []
            for own in values:
                cost, spread = costs[group, own, following]
                if cost <= bound and total[own][0] < math.inf:
                    options.append((total[own][0] + spread + 1e-6 * abs(following - own), total[own][1] + [own]))
            following_total[following] = min(options) if options else (math.inf, [])
        total = following_total
    final = min((total[own][0] + costs[last, own, 0][1], total[own][1] + [own]) for own in values
                if costs[last, own, 0][0] <= bound)
    table = tuple(final[1])
    return table, score(trims.TrimLogic(table, interpolate=interpolate, codes_a_step=codes_a_step), cases, ranges)


# REPORT

def report(logic, corners, cases, ranges, feeds):
    print(f"table {','.join(str(entry) for entry in logic.table)} (TRIM_RESET 32'h{logic.reset_value():08X}), "
          f"interpolate {int(logic.interpolate)}, one trim step every {logic.codes_a_step} DAC codes")
    for params in corners:
        own = [case for case in cases if case.corner == params.corner]
        lock = next(case for case in own if case.corner_lock)
        trim = case_trim(logic, lock)
        down, up = trims.trim_spare(params, trim)
        own_c2 = params.c2_f - feeds[params.corner]
        print(f"\n{params.corner}: R1 {params.r1_ohm / 1e3:.3f} kOhm, C1 {params.c1_f * 1e12:.2f} pF, "
              f"C2 {params.c2_f * 1e12:.3f} pF with the feeds (own {own_c2 * 1e12:.3f} pF), "
              f"C1/C2 {params.c1_f / params.c2_f:.2f}")
        print(f"  corner lock: band {lock.band}, trim {trim}, spare {100 * down:.1f} % down and {100 * up:.1f} % up "
              f"(trims {ranges[params.corner][0]} to {ranges[params.corner][1]} keep {SPARE:.0%})")
        for case in own:
            trim = case_trim(logic, case)
            print(f"  {case.label:<36} band {case.band:2d}  DAC {case.dac:3d}  trim {trim:2d}  "
                  f"{case.bandwidth[trim]:.3f} MHz  {case.margin[trim]:.1f} deg")
        values = [case.bandwidth[case_trim(logic, case)] for case in own]
        print(f"  bandwidth {min(values):.3f} to {max(values):.3f} MHz, margins {min(values) - CENTRE[0]:+.3f} and "
              f"{CENTRE[1] - max(values):+.3f} MHz to {CENTRE[0]} and {CENTRE[1]} MHz, least phase margin "
              f"{min(case.margin[case_trim(logic, case)] for case in own):.1f} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Bandwidth, phase margin and trim spare of a trim table and filter at every corner, from the "
                    "parameter files that bench model writes (one a corner), with the search, the lock and the "
                    "tracked sweeps emulated on the sampled model.")
    parser.add_argument("corners", nargs="+", type=Path, help="corner parameters (CORNER.json of bench model)")
    parser.add_argument("--table", help="eight trims by band[4:2], group 0 first (default: the best found)")
    parser.add_argument("--r1", type=float, help="R1 as seen from vctrl, kOhm (default: as characterised)")
    parser.add_argument("--c1", type=float, help="C1 as seen, pF")
    parser.add_argument("--c2", type=float, help="the filter's own C2 as seen, without the varactor feeds, pF")
    parser.add_argument("--scale-r1", type=float, help="R1 times this, C1 and the own C2 divided by it")
    parser.add_argument("--scale-c1", type=float, default=1.0, help="C1 times this, after --scale-r1")
    parser.add_argument("--scale-c2", type=float, default=1.0, help="the own C2 times this, after --scale-r1")
    parser.add_argument("--groups", action="store_true", help="a step between groups, no interpolation")
    parser.add_argument("--codes-a-step", type=int, default=4, choices=range(1, 9),
                        help="DAC codes a trim step of the follow")
    parser.add_argument("--step", type=float, default=0.5, help="temperature step of the tracked sweeps, C")
    parser.add_argument("--json", type=Path, help="also write every case to this file")
    args = parser.parse_args(argv)

    corners, cases, ranges, feeds = [], [], {}, {}
    for path in args.corners:
        data = json.loads(path.read_text())
        if args.scale_r1:
            data = scaled(data, args.scale_r1)
        data = with_filter(data, c1_f=data["c1_f"] * args.scale_c1,
                           c2_own_f=(data["c2_f"] - data.get("feed_f", 0.0)) * args.scale_c2)
        data = with_filter(data, args.r1 and args.r1 * 1e3, args.c1 and args.c1 * 1e-12,
                           args.c2 and args.c2 * 1e-12)
        params = PlantParameters.from_dict(data)
        feeds[params.corner] = float(data.get("feed_f", 0.0))
        if params.c1_f / params.c2_f < RATIO_LEAST:
            print(f"{params.corner}: C1/C2 is {params.c1_f / params.c2_f:.2f} with the feeds, under {RATIO_LEAST:g}",
                  file=sys.stderr)
        corners.append(params)
        cases += cases_of(params, args.step)
        ranges[params.corner] = spare_range(params)

    interpolate, codes_a_step = not args.groups, args.codes_a_step
    if args.table:
        table = tuple(int(entry) for entry in args.table.split(","))
    else:
        table, found = best_table(cases, ranges, interpolate, codes_a_step)
        if found[0] > 0:
            print("no table keeps every corner's spare and phase margin", file=sys.stderr)
    logic = trims.TrimLogic(table, interpolate=interpolate, codes_a_step=codes_a_step)
    report(logic, corners, cases, ranges, feeds)
    if args.json:
        args.json.write_text(json.dumps([vars(case) | {"trim": case_trim(logic, case)} for case in cases], indent=1))
    violation, worst, _ = score(logic, cases, ranges)
    return 0 if violation == 0 and worst <= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
