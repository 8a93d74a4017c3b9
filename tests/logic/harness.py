import bisect
import copy
import json
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from laitra.cosim import Loop, Reference, read_register, write_register
from laitra.plant import Plant, PlantParameters
from search_rule import replay

CASES_DIR = Path(__file__).resolve().parent.parent / "cases"
REGISTERS_SV = Path(__file__).resolve().parents[2] / "rtl/registers.sv"
PERIOD_PS = 8000
PERIOD_S = 8e-9
POLL_PS = 5000  # polls 1 ns after the reference falls, where the monitors have sampled



def trim_reset():
    """The trim table's reset value, as rtl/registers.sv sets it."""
    found = re.search(r"TRIM_RESET\s*=\s*32'h([0-9A-Fa-f_]+)", REGISTERS_SV.read_text())
    if not found:
        raise ValueError("rtl/registers.sv sets no TRIM_RESET")
    return int(found.group(1).replace("_", ""), 16)


OUTPUTS = {"reg_rdata": 8, "osc_en": 1, "band": 5, "trim": 4, "dac": 7, "preset": 1, "clear": 1, "restart": 1,
           "arm": 1, "lock": 1, "cal_fail": 1, "ref_lost": 1}
RESET_VALUES = {"reg_rdata": 0x01, "osc_en": 0, "band": 0, "trim": trim_reset() & 0xF, "dac": 64, "preset": 0, "clear": 1,
                "restart": 1, "arm": 0, "lock": 0, "cal_fail": 0, "ref_lost": 0}
OFF_VALUES = {"osc_en": 0, "preset": 0, "clear": 1, "restart": 1, "arm": 0, "lock": 0}

# Registers
CONTROL, BAND, DAC, FOLLOW, TRIM0, STATUS, BAND_NOW, TRIM_NOW, DAC_NOW, COUNT_LO, COUNT_HI = (
    0, 1, 2, 3, 4, 8, 9, 10, 11, 12, 13)

# States
OFF, WAIT, SKIP, COUNT, DECIDE, RELEASE, ACQUIRE, LOCKED, DIRECT, FAIL = range(10)

# Limits in reference cycles
SEARCH_CYCLES = 1963   # 15.7 us, enable to release
COLD_LOCK_CYCLES = 2500  # 20 us, enable to lock
RELOCK_CYCLES = 250    # 2 us
OFF_CYCLES = 8         # en synchroniser and one state change
TEST_LIMIT_US = 400    # simulated time of one case, a guard behind the limits in cycles


class CaseTimeout(Exception):
    pass


# PARAMETER SETS

def set_data(name):
    """Parameters of set NAME: its base files merged in order, then the set's own keys."""
    sets = json.loads((CASES_DIR / "logic_sets.json").read_text())
    entry = copy.deepcopy(sets[name])
    bases = entry.pop("base")
    data = {}
    for base in [bases] if isinstance(bases, str) else bases:
        part = json.loads((CASES_DIR / base).read_text())
        part.pop("about", None)
        data |= part
    entry.pop("about", None)
    for key, value in entry.items():
        if isinstance(value, dict) and isinstance(data.get(key), dict):
            data[key] |= value
        else:
            data[key] = value
    return data


def load_set(name):
    return PlantParameters.from_dict(set_data(name))


# RESULTS

class Record:
    """Named checks of one case. A check records its verdict and goes on."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.checks = []
        self.figures = {}
        self.finished = True

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": str(detail)})
        (self.log.info if passed else self.log.error)(f"{'pass' if passed else 'FAIL'} {name}: {detail}")
        return passed

    def equal(self, name, found, wanted):
        return self.check(name, found == wanted, f"{found!r}, wanted {wanted!r}")

    def within(self, name, found, low, high, unit=""):
        ok = found is not None and low <= found <= high
        return self.check(name, ok, f"{found}{unit}, wanted {low} to {high}{unit}")

    def figure(self, name, value):
        self.figures[name] = value

    def timed_out(self, error):
        self.finished = False
        self.check("finished", False, str(error))

    def write(self, folder):
        path = Path(folder) / f"{self.name}.json"
        path.write_text(json.dumps({"case": self.name, "finished": self.finished, "checks": self.checks,
                                    "figures": self.figures}, indent=1) + "\n")


def results_folder():
    folder = os.environ.get("LOGIC_RESULTS")
    if not folder:
        raise RuntimeError("LOGIC_RESULTS is not set")
    return folder


def case(function, name):
    """A cocotb test that runs FUNCTION(bench) and writes its checks, with a time-out by cycles recorded."""

    async def run(dut):
        record = Record(name, dut._log)
        bench = Bench(dut, record)
        try:
            await function(bench)
        except CaseTimeout as error:
            record.timed_out(error)
        record.write(results_folder())

    run.__name__ = run.__qualname__ = name
    run.__module__ = function.__module__
    return cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")(run)


# BENCH

class Bench:
    """The logic in its loop: plant, reference, monitors and waits counted in reference cycles."""

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.loop = None
        self.loop_task = None
        self.plant = None
        self.params = None
        self.temperature = None
        self.states = []       # (time_ps, state, band) at each change
        self.searches = []     # windows of each search
        self.finals = []       # (time_ps, band, cal_fail) as each search releases
        self.window_times = []  # [rise_ps, fall_ps]
        self.fb_edges = []     # feedback rising edges, ps
        self.dacs = []         # (time_ps, dac, state) at each change of the DAC code
        self.trims = []        # (time_ps, trim, dac, state) at each change of the trim
        self.enabled_ps = None

    # Start

    def idle(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.win_low.value = 0
        dut.win_high.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

    async def start(self, set_name, vctrl=None, enable=True):
        """Reset, then the loop on parameter set SET_NAME from VCTRL (the preset voltage if None)."""
        self.idle()
        self.params = load_set(set_name)
        now_ps = get_sim_time("ps")
        first_s = (now_ps // PERIOD_PS + 2) * PERIOD_S
        reference = Reference(start_s=first_s)
        self.plant = Plant(self.params, vctrl=vctrl, time=reference.slot(0))
        self.loop = Loop(self.dut, self.plant, reference, temperature=self._temperature)
        self.loop_task = cocotb.start_soon(self.loop.run())
        await Timer(round(first_s * 1e12) + POLL_PS - now_ps, "ps")
        await self.periods(8)
        self.dut.rst_n.value = 1
        await self.periods(8)
        cocotb.start_soon(self._watch_states())
        cocotb.start_soon(self._watch_windows())
        cocotb.start_soon(self._watch_feedback())
        if enable:
            await self.enable()

    async def enable(self):
        self.dut.en.value = 1
        self.enabled_ps = get_sim_time("ps")

    def _temperature(self, time_s):
        return self.temperature(time_s) if callable(self.temperature) else self.temperature

    def set_window(self, low, high):
        """Move the window comparators' thresholds, from the plant's next step on."""
        self.plant.params = replace(self.plant.params, window_v=(low, high))

    # Waits, polled once a period and counted in reference periods

    async def periods(self, count):
        if count > 0:
            await Timer(count * PERIOD_PS, "ps")

    async def until(self, condition, limit, what):
        """Reference periods until CONDITION holds, polled once a period; CaseTimeout after LIMIT."""
        for waited in range(limit + 1):
            if condition():
                return waited
            await Timer(PERIOD_PS, "ps")
        raise CaseTimeout(f"{what}: not within {limit} reference cycles")

    async def until_state(self, states, limit, what):
        states = {states} if isinstance(states, int) else set(states)
        return await self.until(lambda: self.state in states, limit, what)

    async def until_lock(self, limit, what):
        return await self.until(lambda: self.level("lock") == 1, limit, what)

    async def read(self, address):
        return await read_register(self.dut, address)

    async def write(self, address, data):
        await write_register(self.dut, address, data)
        await Timer(POLL_PS - PERIOD_PS // 2, "ps")

    def level(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    @property
    def state(self):
        return self.level("state")

    def now_ps(self):
        return get_sim_time("ps")

    # Reference and oscillator

    def stop_reference(self, duration_s):
        """Remove the reference edges of the slots from the next but one for DURATION_S.

        Returns (time of the last edge before the stop, time of the first edge after it), in ps.
        """
        reference = self.loop.reference
        first = self.loop.slot + 1
        start = reference.start_s + first * reference.period_s
        self.loop.reference = replace(reference, stops=reference.stops + ((start, duration_s),))
        back = first + math.ceil(duration_s / reference.period_s - 1e-9)
        return round(reference.slot(first - 1) * 1e12), round(reference.slot(back) * 1e12)

    def step_reference(self, step_s):
        """Move every reference edge from the third slot on by -STEP_S (positive leads).

        The loop has already taken the end of the slot it waits for, so the step starts after that.
        """
        reference = self.loop.reference
        first = self.loop.slot + 2
        self.loop.reference = replace(reference, step_s=step_s,
                                      step_at_s=reference.start_s + (first - 0.5) * reference.period_s)
        return round(self.loop.reference.slot(first) * 1e12)

    # Monitors

    async def _watch_states(self):
        dut = self.dut
        last, band = None, None
        while True:
            await FallingEdge(dut.ref_clk)
            state, now = self.state, get_sim_time("ps")
            dac, trim = self.level("dac"), self.level("trim")
            if not self.dacs or dac != self.dacs[-1][1]:
                self.dacs.append((now, dac, state))
            if not self.trims or trim != self.trims[-1][1]:
                self.trims.append((now, trim, dac, state))
            if state != last:
                self.states.append((now, state, self.level("band")))
                if last == WAIT and state == SKIP:
                    self.searches.append([])
                if last == COUNT and self.searches:
                    kind = {FAIL: "timeout", OFF: "aborted"}.get(state, "result")
                    self.searches[-1].append({"band": band, "count": self.level("count_last"),
                                              "void": self.level("void_last"), "kind": kind, "end_ps": now})
                if last == DECIDE and state == RELEASE:
                    self.finals.append((now, self.level("band"), self.level("cal_fail")))
                last = state
            band = self.level("band")

    async def _watch_windows(self):
        while True:
            await RisingEdge(self.dut.window)
            self.window_times.append([get_sim_time("ps"), None])
            await FallingEdge(self.dut.window)
            self.window_times[-1][1] = get_sim_time("ps")

    async def _watch_feedback(self):
        while True:
            await RisingEdge(self.dut.fb_clk)
            self.fb_edges.append(get_sim_time("ps"))

    # Derived figures

    def entered(self, state, after_ps=0):
        """Time of the first entry into STATE after AFTER_PS, or None."""
        return next((time for time, found, _ in self.states if found == state and time > after_ps), None)

    def visited(self, states, after_ps=0, before_ps=math.inf):
        return [found for time, found, _ in self.states if after_ps < time < before_ps and found in states]

    def cycles_of_feedback(self, start_ps, stop_ps):
        """Feedback cycles between two times, from the edges seen, with the fractions at either end."""
        edges = self.fb_edges

        def phase(time):
            index = bisect.bisect_right(edges, time) - 1
            if index < 0 or index + 1 >= len(edges):
                return None
            return index + (time - edges[index]) / (edges[index + 1] - edges[index])

        start, stop = phase(start_ps), phase(stop_ps)
        return None if start is None or stop is None else stop - start

    # Common checks

    def check_search(self, label, search, expected=None):
        """Trial codes, counts, the chosen code and cal_fail of one search against the rule."""
        record = self.record
        results = [window for window in search if window["kind"] == "result"]
        trials, code, cal_fail = replay(results)
        record.equal(f"{label} trial codes", [window["band"] for window in results], trials)
        for index, window in enumerate(results):
            rise, fall = self._window_span(window["end_ps"])
            ideal = None if rise is None else self.cycles_of_feedback(rise, fall)
            if window["void"]:
                continue
            ok = ideal is not None and abs(window["count"] - ideal) < 1
            record.check(f"{label} window {index + 1} count within one edge", ok,
                         f"code {window['band']} counted {window['count']}, feedback cycles in the window "
                         f"{'unknown' if ideal is None else f'{ideal:.3f}'}")
        final = next((item for item in self.finals if item[0] >= search[-1]["end_ps"]), None) if search else None
        if code is None or final is None:
            record.check(f"{label} complete", False, f"{len(results)} windows, search not finished")
            return None
        record.equal(f"{label} chosen code by the rule", final[1], code)
        record.equal(f"{label} cal_fail by the rule", final[2], int(cal_fail))
        if expected is not None:
            record.check(f"{label} right code", final[1] in expected, f"code {final[1]}, wanted one of {sorted(expected)}")
        return final[1]

    def _window_span(self, end_ps):
        spans = [span for span in self.window_times if span[0] < end_ps and span[1] is not None]
        return spans[-1] if spans else (None, None)

    def check_plant_lock(self, label):
        locked, figures = self.plant.lock_state()
        self.record.check(f"{label} loop locked by the lock definition", locked,
                          {key: value for key, value in figures.items() if not isinstance(value, list)})

    def check_known(self):
        self.record.equal("no step with unknown controls", self.loop.unknown_steps, 0)
