import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from benches import model_runs
from benches.model_settings import CASE_VARIABLE, COLD_C, HOT_C, SAMPLE_KEYS
from laitra.cosim import PERIOD_S, Loop, picoseconds, write_register
from laitra.plant import Plant, PlantParameters

CONTROL, BAND, STATUS = 0x0, 0x1, 0x8
BAND_OVERRIDE = 0x05          # CONTROL: enabled, search skipped, BAND used

RESET_SLOTS = 8
COLD_LIMIT_SLOTS = 12500      # 100 us from enable
SETTLE_SLOTS = 250            # 2 us in lock before a stop or a sweep
STOP_SLOTS = 125              # 1 us without reference
# The tracker steps the DAC after 2 us in lock with vctrl outside its window, which would move a lock
# point at a range end towards mid-rail. Each stop there therefore comes 1.5 us after the logic's own
# lock, which still leaves every relock within 2 us of the return to be seen.
END_SETTLE_SLOTS = 190
RELOCK_LIMIT_SLOTS = 1250     # 10 us, past the 5 us relock time-out
SWEEP_TAIL_SLOTS = 125
RAMP_S = 100e-6               # the least; the case file may give a longer one


# STIMULUS

class GatedReference:
    """Reference slots one period apart, with stops that may leave the clock at another phase.

    A stop is (first slot, slot count, shift): its slots have no edge, and every later slot comes
    SHIFT earlier, so that the reference returns off its old grid. Stops can be added while the loop
    runs, for slots two or more ahead of it.
    """

    def __init__(self, start_s, period_s=PERIOD_S):
        self.start_s = start_s
        self.period_s = period_s
        self.stops = []

    def add_stop(self, first, count, shift_s):
        if not abs(shift_s) < self.period_s / 2 or count < 1:
            raise ValueError("a stop needs one slot or more and a shift under half a period")
        self.stops.append((first, count, shift_s))

    def slot(self, index):
        shift = sum(step for first, count, step in self.stops if first + count <= index)
        return self.start_s + index * self.period_s - shift

    def has_edge(self, index):
        return not any(first <= index < first + count for first, count, _ in self.stops)

    def edges(self, first, last):
        return [self.slot(index) for index in range(first, last + 1) if self.has_edge(index)]


class Sweep:
    """Temperature from FIRST to SECOND and back, RAMP_S each way, from START_S on."""

    def __init__(self, start_s, first, second, ramp_s=RAMP_S):
        self.start_s, self.first, self.second, self.ramp_s = start_s, first, second, ramp_s

    def __call__(self, time_s):
        share = (time_s - self.start_s) / self.ramp_s
        share = min(max(share if share <= 1 else 2 - share, 0.0), 1.0)
        # Clamped, because the plant refuses a temperature a rounding error past the measured ones.
        low, high = sorted((self.first, self.second))
        return min(max(self.first + share * (self.second - self.first), low), high)


# RECORDING

def _level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else -1


class RecordingPlant(Plant):
    """Plant that logs the logic's lock, state, codes and track_end at every slot, and every detector comparison."""

    def __init__(self, params, dut, **options):
        super().__init__(params, **options)
        self.dut = dut
        self.samples = []  # (time, lock, state, band, trim, vctrl, temperature, dac, track_end)
        self.extremes = []  # (least, greatest) vctrl within each slot
        self.history = []  # (t_ref, t_fb)

    def step(self, t_start, t_stop, controls, ref_edges=(), temperature=None):
        status = _level(self.dut.reg_rdata)
        state, track_end = (status & 0xF, status >> 7) if status >= 0 else (-1, -1)
        temperature = self.params.temp_c if temperature is None else float(temperature)
        self.samples.append((t_start, _level(self.dut.lock), state, controls.band, controls.trim, self.vctrl,
                             temperature, controls.dac, track_end))
        result = super().step(t_start, t_stop, controls, ref_edges, temperature)
        self.extremes.append((self.vctrl_low, self.vctrl_high))
        return result

    def _reset(self, changes):
        self.history.append((self.up_at, self.dn_at))
        super()._reset(changes)


class Bench:
    def __init__(self, dut, params, temperature=None, period_s=PERIOD_S):
        now = get_sim_time("ps") * 1e-12
        self.dut = dut
        self.reference = GatedReference(period_s * (math.floor(now / period_s) + 2), period_s)
        self.plant = RecordingPlant(params, dut, vctrl=0.0, time=self.reference.slot(0))
        self.loop = Loop(dut, self.plant, self.reference, temperature)
        self.failure = None
        self.events = {}

    async def _drive(self):
        try:
            await self.loop.run()
        except Exception as error:  # raised again by the case once its trace is saved
            self.failure = error

    async def slots(self, count):
        target = self.loop.slot + count
        while self.loop.slot < target:
            if self.failure is not None:
                raise self.failure
            await Timer(picoseconds(self.reference.period_s), "ps")

    def locked(self, logic_only=False):
        """The logic's lock, and unless LOGIC_ONLY the model's lock definition too."""
        samples = self.plant.samples
        return bool(samples) and samples[-1][1] == 1 and (logic_only or self.plant.lock_state()[0])

    async def wait_lock(self, limit, logic_only=False):
        for _ in range(limit):
            if self.locked(logic_only):
                return True
            await self.slots(1)
        return self.locked(logic_only)

    async def start(self, registers=()):
        """Reset, then REGISTERS as (address, data) written in turn, then `en`."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

        # The loop waits for its first slot itself, and polls fall half a period after the slots.
        cocotb.start_soon(self._drive())
        first_ps = picoseconds(self.reference.slot(0) + self.reference.period_s / 2)
        await Timer(first_ps - get_sim_time("ps"), "ps")
        await self.slots(RESET_SLOTS)
        dut.rst_n.value = 1
        await self.slots(RESET_SLOTS)
        for address, data in registers:
            await write_register(dut, address, data)
        dut.reg_addr.value = STATUS
        dut.en.value = 1
        self.events["enable_s"] = get_sim_time("ps") * 1e-12

    async def relocks(self, count, settle, stops, logic_only=False):
        """COUNT reference stops from lock, each followed by a relock and SETTLE slots, logged in STOPS.

        Each stop begins on the other logic clock phase from the last, and returns at a new phase.
        """
        for index, shift in enumerate(phases(count, self.reference.period_s)):
            first = self.loop.slot + 2 + index % 2
            self.reference.add_stop(first, STOP_SLOTS, shift)
            stops.append({"first_s": self.reference.slot(first),
                          "return_s": self.reference.slot(first + STOP_SLOTS), "shift_s": shift})
            await self.slots(first + STOP_SLOTS - self.loop.slot)
            relocked = await self.wait_lock(RELOCK_LIMIT_SLOTS, logic_only)
            await self.slots(settle)
            if not relocked:
                break

    def save(self, name, **extra):
        samples = list(zip(*self.plant.samples)) or [()] * len(SAMPLE_KEYS)
        # A step that raised leaves its sample without extremes.
        extremes = list(zip(*self.plant.extremes[:len(self.plant.samples)])) or [(), ()]
        if len(extremes[0]) < len(self.plant.samples):
            extremes = [list(column) + [math.nan] * (len(self.plant.samples) - len(column)) for column in extremes]
        history = list(zip(*self.plant.history)) or [(), ()]
        trace = {
            "samples": dict(zip(SAMPLE_KEYS, (list(column) for column in samples)))
            | {"vctrl_low_v": list(extremes[0]), "vctrl_high_v": list(extremes[1])},
            "comparisons": {"ref_s": list(history[0]), "fb_s": list(history[1])},
            "slots": self.loop.slot, "unknown_steps": self.loop.unknown_steps,
            "off_curve_steps": self.plant.off_curve_steps,
            "failure": None if self.failure is None else repr(self.failure),
        } | self.events | extra
        folder = Path(case()["output"])
        (folder / f"trace_{name}.json").write_text(json.dumps(trace))


def case():
    with open(os.environ[CASE_VARIABLE]) as stream:
        return json.load(stream)


def phases(count, period_s=PERIOD_S):
    """COUNT return phases spread evenly over one period, all under half a period."""
    return [((index + 0.5) / count - 0.5) * period_s for index in range(count)]


# CASES

@cocotb.test()
async def lock_and_relock(dut):
    settings = case()
    bench = Bench(dut, PlantParameters.from_dict(settings["params"]))
    stops = []
    try:
        await bench.start()
        if not await bench.wait_lock(COLD_LIMIT_SLOTS):
            return
        await bench.slots(SETTLE_SLOTS)
        bench.events["settled_s"] = bench.plant.time
        await bench.relocks(settings["phases"], SETTLE_SLOTS, stops)
    finally:
        bench.save("lock_and_relock", stops=stops)
    if bench.failure is not None:
        raise bench.failure


async def sweep_from(dut, name, first, second):
    settings = case()
    ramp = max(RAMP_S, float(settings.get("ramp_s", RAMP_S)))
    bench = Bench(dut, PlantParameters.from_dict(settings["params"]), temperature=first)
    try:
        await bench.start()
        if not await bench.wait_lock(COLD_LIMIT_SLOTS):
            return
        await bench.slots(SETTLE_SLOTS)
        start = bench.reference.slot(bench.loop.slot + 2)
        bench.loop.temperature = Sweep(start, first, second, ramp)
        bench.events["sweep"] = {"start_s": start, "ramp_s": ramp, "first_c": first, "second_c": second}
        await bench.slots(round(2 * ramp / PERIOD_S) + SWEEP_TAIL_SLOTS)
    finally:
        bench.save(name)
    if bench.failure is not None:
        raise bench.failure


@cocotb.test()
async def sweep_from_cold(dut):
    await sweep_from(dut, "sweep_from_cold", COLD_C, HOT_C)


@cocotb.test()
async def sweep_from_hot(dut):
    await sweep_from(dut, "sweep_from_hot", HOT_C, COLD_C)


async def relock_at_end(dut, name):
    """Relocks on the band that the logic picked in lock_and_relock, with the reference's period set so that
    the lock point lies at one end of the control range."""
    settings = case()
    params = PlantParameters.from_dict(settings["params"])
    natural = json.loads((Path(settings["output"]) / "trace_lock_and_relock.json").read_text())
    band = model_runs.lock_point(natural, params, model_runs.cold_lock(natural)[0])[0]
    end = model_runs.end_references(params, band)[name]
    bench = Bench(dut, params, period_s=end["period_s"])
    stops = []
    try:
        await bench.start(registers=((BAND, band), (CONTROL, BAND_OVERRIDE)))
        if not await bench.wait_lock(COLD_LIMIT_SLOTS, logic_only=True):
            return
        await bench.slots(END_SETTLE_SLOTS)
        bench.events["settled_s"] = bench.plant.time
        await bench.relocks(settings["phases"], END_SETTLE_SLOTS, stops, logic_only=True)
    finally:
        bench.save(f"relock_at_{name}_end", stops=stops, end=end)
    if bench.failure is not None:
        raise bench.failure


@cocotb.test()
async def relock_at_low_end(dut):
    await relock_at_end(dut, "low")


@cocotb.test()
async def relock_at_high_end(dut):
    await relock_at_end(dut, "high")
