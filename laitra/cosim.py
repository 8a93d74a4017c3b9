import heapq
import math
from collections import deque
from dataclasses import dataclass

from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from laitra.plant import OFF, Controls

PERIOD_S = 8e-9
CONTROLS = ("band", "trim", "osc_en", "preset", "clear", "restart", "arm", "dac")
WINDOW_DELAY_S = 1e-9  # comparator decision to output, inside the 2 ns that vwin is allowed


def picoseconds(time_s):
    return int(round(time_s * 1e12))


# REFERENCE

@dataclass(frozen=True)
class Reference:
    """The reference clock as a list of slots, one a period from START_S.

    From STEP_AT_S on, slots come STEP_S earlier (a positive step makes the reference lead). A slot
    whose nominal time falls within a stop, given as (start, duration), has no edge, and the slots go
    on through the stop so that the loop keeps stepping.
    """

    period_s: float = PERIOD_S
    start_s: float = PERIOD_S
    step_s: float = 0.0
    step_at_s: float = math.inf
    stops: tuple = ()

    def __post_init__(self):
        if not (self.period_s > 0 and math.isfinite(self.start_s) and math.isfinite(self.step_s)):
            raise ValueError("the reference needs a positive period and a finite start and step")
        if not abs(self.step_s) < self.period_s / 2:
            raise ValueError("a phase step must be under half a period")
        for start, duration in self.stops:
            if not (math.isfinite(start) and duration > 0):
                raise ValueError(f"stop ({start}, {duration}) needs a finite start and a positive duration")

    def slot(self, index):
        """Time of slot INDEX, edge or not."""
        nominal = self.start_s + index * self.period_s
        return nominal - (self.step_s if nominal >= self.step_at_s else 0.0)

    def has_edge(self, index):
        nominal = self.start_s + index * self.period_s
        return not any(start <= nominal < start + duration for start, duration in self.stops)

    def edges(self, first, last):
        """Rising edge times of slots FIRST to LAST inclusive."""
        return [self.slot(index) for index in range(first, last + 1) if self.has_edge(index)]


# LOOP AROUND THE LOGIC

def _level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


class Loop:
    """Drives dut.ref_clk, dut.fb_clk, dut.late, dut.win_low and dut.win_high from a Reference and a Plant,
    one slot at a time.

    Just after each slot's edge the logic's outputs are read, the plant steps to the next slot, and
    its feedback edges and changes of `late` are scheduled with Timers, one await a distinct time.
    The window comparators' outputs follow the plant's decisions by WINDOW_DELAY_S.
    The feedback stays high for half a reference period or until 1 ps before its next rising edge.
    TEMPERATURE is None (the corner's), a number in C, or a function of time in seconds.

    Outputs that are not 0 or 1 count in `unknown_steps`, and the plant then sees the logic off.
    """

    def __init__(self, dut, plant, reference, temperature=None, record=False):
        if abs(plant.time - reference.slot(0)) > 1e-15:
            raise ValueError("the plant must start at the reference's first slot")
        self.dut = dut
        self.plant = plant
        self.reference = reference
        self.temperature = temperature
        self.slot = 0
        self.unknown_steps = 0
        self.trace = [] if record else None  # (time, vctrl, band, trim) after each step
        self._events = []
        self._order = 0
        self._falls = deque()  # feedback falling edges, in ps
        self._now_ps = 0

    def _push(self, time_ps, name, value):
        self._order += 1
        heapq.heappush(self._events, (time_ps, self._order, name, value))

    def _temperature(self, time_s):
        if callable(self.temperature):
            return self.temperature(time_s)
        return self.temperature

    def controls(self):
        """The logic's outputs now, or the plant's off state where any is unknown."""
        levels = {name: _level(getattr(self.dut, name)) for name in CONTROLS}
        if None in levels.values():
            self.unknown_steps += 1
            before = self.plant.controls
            return Controls(before.band, before.trim, dac=before.dac, **OFF)
        return Controls(**levels)

    async def _advance(self, time_ps):
        if time_ps > self._now_ps:
            await Timer(time_ps - self._now_ps, "ps")
            self._now_ps = time_ps

    def _apply(self, time_ps):
        """Drive every event due at TIME_PS."""
        while self._falls and self._falls[0] <= time_ps:
            self.dut.fb_clk.value = 0
            self._falls.popleft()
        while self._events and self._events[0][0] <= time_ps:
            _, _, name, value = heapq.heappop(self._events)
            getattr(self.dut, name).value = value

    async def _run_until(self, time_ps):
        while True:
            following = min(self._events[0][0] if self._events else math.inf,
                            self._falls[0] if self._falls else math.inf)
            if following >= time_ps:
                break
            await self._advance(following)
            self._apply(following)
        await self._advance(time_ps)

    def _schedule(self, start_ps, result, edge_now):
        half_ps = picoseconds(self.reference.period_s / 2)
        if edge_now:
            self._push(start_ps + half_ps, "ref_clk", 0)
        for edge in result.fb_edges:
            rise = max(picoseconds(edge), start_ps + 1)
            if self._falls and self._falls[-1] >= rise:
                self._falls[-1] = rise - 1
            self._push(rise, "fb_clk", 1)
            self._falls.append(rise + half_ps)
        for time_s, value in result.late_changes:
            self._push(max(picoseconds(time_s), start_ps + 1), "late", int(value))
        for name, changes in (("win_low", result.low_changes), ("win_high", result.high_changes)):
            for time_s, value in changes:
                self._push(max(picoseconds(time_s + WINDOW_DELAY_S), start_ps + 1), name, int(value))

    async def run(self, slots=None):
        """Drive the loop for SLOTS slots, or for ever; start it with cocotb.start_soon."""
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.late.value = 0
        dut.win_low.value = int(self.plant.low)
        dut.win_high.value = int(self.plant.high)
        self._now_ps = get_sim_time("ps")
        last = math.inf if slots is None else self.slot + slots
        while self.slot < last:
            start_s = self.reference.slot(self.slot)
            stop_s = self.reference.slot(self.slot + 1)
            start_ps = picoseconds(start_s)
            await self._run_until(start_ps)
            edge_now = self.reference.has_edge(self.slot)
            if edge_now:
                dut.ref_clk.value = 1
            self._apply(start_ps)

            await ReadOnly()
            controls = self.controls()
            edges = [stop_s] if self.reference.has_edge(self.slot + 1) else []
            result = self.plant.step(start_s, stop_s, controls, edges, self._temperature(start_s))
            self._schedule(start_ps, result, edge_now)
            if self.trace is not None:
                self.trace.append((stop_s, self.plant.vctrl, controls.band, controls.trim))
            self.slot += 1


# REGISTERS AND LOCK

async def write_register(dut, address, data):
    """Write one register. Held for two reference periods from a falling edge, so exactly one logic
    clock edge samples it."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def wait_for_lock(dut, cycles):
    """Reference cycles until `lock` is seen high, raising TimeoutError after CYCLES of them.

    `lock` is read at falling edges, half a period clear of the logic's updates.
    """
    for count in range(1, cycles + 1):
        await FallingEdge(dut.ref_clk)
        if dut.lock.value.is_resolvable and int(dut.lock.value) == 1:
            return count
    raise TimeoutError(f"no lock within {cycles} reference cycles")


async def wait_cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ref_clk)
