from cocotb.clock import Clock
from cocotb.triggers import Timer

from case_table import STOP_NS, STOP_PHASES
from harness import (trim_reset, ACQUIRE, BAND, BAND_NOW, COLD_LOCK_CYCLES, CONTROL, COUNT, COUNT_HI, COUNT_LO, DAC, DAC_NOW,
                     DECIDE, DIRECT, FAIL, FOLLOW, LOCKED, OFF, OFF_CYCLES, OFF_VALUES, OUTPUTS, PERIOD_PS, RELEASE,
                     RELOCK_CYCLES, RESET_VALUES, SEARCH_CYCLES, SKIP, STATUS, TRIM0, TRIM_NOW, WAIT, case)

LOCK_HOLD_CYCLES = 200   # in lock before a disturbance
TIMEOUT_LOGIC_CYCLES = 187
RELOCK_LOGIC_CYCLES = 313
HOLD_LIMIT_V = 0.025
LOSS_CYCLES = 100        # lock lost after an oscillator jump
STOP_LOCK_NS = 100       # lock cleared after the last reference edge
SEARCHING = (WAIT, SKIP, COUNT, DECIDE)
FOLLOW_RESET = 0x06      # trim follow on, 4 codes a step


# COMMON SEQUENCES

async def search_and_lock(bench, label, expected=None, lock=True, from_ps=None):
    """Wait for the search that is running to release, check it, then wait for lock."""
    record = bench.record
    start = bench.enabled_ps if from_ps is None else from_ps
    await bench.until_state((ACQUIRE, LOCKED, FAIL), SEARCH_CYCLES + 100, f"{label} search ends")
    released = bench.entered(RELEASE, start)
    if released is None:
        record.check(f"{label} released", False, "no release after the search")
        return None
    record.within(f"{label} search time", round((released - start) / PERIOD_PS), 0, SEARCH_CYCLES, " cycles")
    code = bench.check_search(label, bench.searches[-1], expected)
    if not lock:
        return code
    waited = await bench.until_lock(COLD_LOCK_CYCLES, f"{label} lock")
    record.within(f"{label} lock time from enable", round((bench.now_ps() - start) / PERIOD_PS), 0,
                  COLD_LOCK_CYCLES, " cycles")
    record.equal(f"{label} arm in lock", bench.level("arm"), 1)
    record.equal(f"{label} band kept in lock", bench.level("band"), code)
    bench.record.figure(f"{label.replace(' ', '_')}_lock_cycles", waited)
    return code


async def lock_then_settle(bench, label, expected):
    code = await search_and_lock(bench, label, expected)
    await bench.periods(LOCK_HOLD_CYCLES)
    bench.check_plant_lock(label)
    return code


def searches_between(bench, after_ps, before_ps=float("inf")):
    return bench.visited(SEARCHING, after_ps, before_ps)


# RESET

def survey(bench, label, expected):
    """Unknown bits of every output, and outputs against EXPECTED."""
    dut = bench.dut
    unknown, wrong = 0, {}
    for name, width in OUTPUTS.items():
        value = getattr(dut, name).value
        text = str(value)
        unknown += sum(bit not in "01" for bit in text)
        if name in expected and (not value.is_resolvable or int(value) != expected[name]):
            wrong[name] = text
    bench.record.equal(f"{label}: unknown output bits", unknown, 0)
    bench.record.equal(f"{label}: outputs off their reset values", wrong, {})
    return unknown


async def reset(bench):
    dut, record = bench.dut, bench.record
    bench.idle()
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    dut.late.value = 0
    unknown = 0

    def count(label, expected=RESET_VALUES):
        nonlocal unknown
        unknown += survey(bench, label, expected)
        record.figure("unknown_bits", unknown)

    await Timer(20, "ns")
    count("both clocks stopped")

    reference = Clock(dut.ref_clk, 8, unit="ns")
    reference.start()
    await Timer(200, "ns")
    count("reference running, feedback stopped")

    await Timer(3100, "ps")
    feedback = Clock(dut.fb_clk, 8, unit="ns")
    feedback.start()
    await Timer(200, "ns")
    count("both clocks running")

    reference.stop()
    dut.ref_clk.value = 0
    await Timer(200, "ns")
    count("reference stopped, feedback running")

    # Released with no reference: the logic domain stays in reset and the watchdog flags the loss.
    dut.rst_n.value = 1
    await Timer(400, "ns")
    count("released with the reference stopped", RESET_VALUES | {"ref_lost": 1})
    dut.rst_n.value = 0
    await Timer(20, "ns")
    count("reset again, reference stopped")

    feedback.stop()
    dut.fb_clk.value = 0
    await Timer(100, "ns")

    # Reset in lock with the loop running, then both clocks stopped in reset. Register mode
    # reaches lock without the search.
    await bench.start("plan", enable=False)
    await bench.write(BAND, 15)
    await bench.write(CONTROL, 0x03)
    await bench.enable()
    await bench.until_lock(RELOCK_CYCLES, "lock in register mode before the reset")
    await bench.periods(50)
    dut.reg_addr.value = CONTROL
    dut.rst_n.value = 0
    await Timer(1, "ns")
    count("reset in lock, clocks running")
    bench.loop_task.cancel()
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    await Timer(200, "ns")
    count("reset in lock, then both clocks stopped")


# CALIBRATION

async def cold_lock_edge(bench):
    record = bench.record
    await bench.start("band_edge", vctrl=0.0)
    code = await lock_then_settle(bench, "cold lock", {15, 16})
    record.equal("cal_fail after cold lock", bench.level("cal_fail"), 0)

    # Release (S3): one logic cycle with the pump released and the divider and PFD held, then both released
    released = bench.entered(RELEASE)
    acquired = bench.entered(ACQUIRE, released or 0)
    record.equal("release lasts one logic cycle", None if acquired is None else round((acquired - released) / PERIOD_PS), 2)

    status = await bench.read(STATUS)
    record.equal("STATUS in lock", status, 0x10 | LOCKED)
    record.equal("BAND_NOW in lock", await bench.read(BAND_NOW), code)
    last = bench.searches[-1][-1]
    high = await bench.read(COUNT_HI)
    count = await bench.read(COUNT_LO) | (high & 0x03) << 8
    record.equal("COUNT_HI and COUNT_LO hold the last window", (count, high >> 7), (last["count"], last["void"]))
    bench.check_known()


def count_of(bench, code, search=-1):
    return next((window["count"] for window in bench.searches[search] if window["band"] == code), None)


async def count_exact(bench):
    await bench.start("plan")
    await lock_then_settle(bench, "search", {15})
    bench.record.equal("code 15 counted", count_of(bench, 15), 256)
    bench.check_known()


async def count_above(bench):
    await bench.start("count_above")
    await lock_then_settle(bench, "search", {16})
    bench.record.equal("code 15 counted", count_of(bench, 15), 257)
    bench.record.equal("last trial code", bench.searches[-1][-1]["band"], 15)
    bench.check_known()


async def tie(bench, set_name):
    record = bench.record
    await bench.start(set_name)
    code = await lock_then_settle(bench, "search", {10})
    record.equal("counts of c and c + 1", (count_of(bench, 9), count_of(bench, 10)), (257, 255))
    record.equal("c + 1 chosen on the tie", code, 10)
    record.equal("cal_fail", bench.level("cal_fail"), 0)
    bench.check_known()


async def tie_nearer_c(bench):
    await tie(bench, "tie_nearer_c")


async def tie_nearer_next(bench):
    await tie(bench, "tie_nearer_next")


async def limit_case(bench, set_name, code, count, cal_fail):
    record = bench.record
    await bench.start(set_name)
    found = await search_and_lock(bench, "search", {code}, lock=False)
    windows = len(bench.searches[-1])
    record.equal("windows", windows, 6 if code == 0 else 5)
    if count is not None:
        record.equal(f"code {code} counted", count_of(bench, code), count)
    record.equal("cal_fail pin", bench.level("cal_fail"), cal_fail)
    record.equal("STATUS cal_fail", (await bench.read(STATUS) >> 5) & 1, cal_fail)
    record.check("released to acquire, not FAIL", FAIL not in bench.visited({FAIL}) and found == code,
                 f"states {[state for _, state, _ in bench.states][-4:]}")
    bench.check_known()


async def all_slow(bench):
    await limit_case(bench, "all_slow", 0, None, 1)


async def slow_limit(bench):
    await limit_case(bench, "slow_limit", 0, 255, 0)


async def slow_over(bench):
    await limit_case(bench, "slow_over", 0, 254, 1)


async def all_fast(bench):
    await limit_case(bench, "all_fast", 31, None, 1)


async def fast_limit(bench):
    await limit_case(bench, "fast_limit", 31, 257, 0)


async def fast_over(bench):
    await limit_case(bench, "fast_over", 31, 258, 1)


async def code0_lockable(bench):
    record = bench.record
    await bench.start("code0")
    code = await lock_then_settle(bench, "search", {0, 1})
    record.equal("windows", len(bench.searches[-1]), 6)
    record.equal("code 0 counted in the sixth window", bench.searches[-1][-1]["band"], 0)
    record.equal("cal_fail", bench.level("cal_fail"), 0)
    record.check("code", code in (0, 1), code)
    bench.check_known()


async def no_feedback(bench):
    record = bench.record
    await bench.start("dead")
    await bench.until(lambda: bench.window_times, SEARCH_CYCLES, "first window")
    await bench.until(lambda: bench.level("cal_fail") == 1, 2 * TIMEOUT_LOGIC_CYCLES + 10, "cal_fail")
    waited = int(bench.now_ps() - bench.window_times[0][0]) // PERIOD_PS
    record.figure("timeout_us", waited * PERIOD_PS * 1e-6)
    record.within("cal_fail after the window start", waited, 2 * TIMEOUT_LOGIC_CYCLES - 1, 2 * TIMEOUT_LOGIC_CYCLES,
                  " reference cycles")
    await bench.periods(4)
    record.equal("state", bench.state, FAIL)
    fail_values = {"osc_en": 1, "preset": 1, "clear": 1, "restart": 1, "arm": 0, "lock": 0}
    record.equal("outputs in FAIL", {name: bench.level(name) for name in fail_values}, fail_values)
    await bench.periods(1000)
    record.equal("still in FAIL", (bench.state, len(bench.window_times)), (FAIL, 1))

    bench.dut.en.value = 0
    await bench.periods(OFF_CYCLES)
    record.equal("cal_fail held while off", bench.level("cal_fail"), 1)
    await bench.enable()
    await bench.until(lambda: bench.state == WAIT, OFF_CYCLES, "wait after enable")
    await bench.periods(2)
    record.equal("cal_fail cleared on leaving OFF", bench.level("cal_fail"), 0)
    bench.check_known()


# LOCK

async def ref_step(bench, step_s):
    record = bench.record
    await bench.start("plan")
    await lock_then_settle(bench, "cold lock", {15})
    step_ps = bench.step_reference(step_s)
    dropped = []
    for _ in range(2000):
        await bench.periods(1)
        if bench.level("lock") != 1:
            dropped.append(bench.now_ps())
    record.equal("reference cycles without lock after the step", len(dropped), 0)
    record.equal("sequencer actions after the step", bench.visited(set(range(10)) - {LOCKED}, step_ps), [])
    bench.check_plant_lock("after the step")
    bench.check_known()


async def ref_step_lead(bench):
    await ref_step(bench, 0.5e-9)


async def ref_step_lag(bench):
    await ref_step(bench, -0.5e-9)


async def jump(bench, steps):
    """Oscillator moved up by STEPS band steps through the drift of the parameter set."""
    params = bench.params
    scale = 1 + steps * params.oscillator.step_hz / params.oscillator.lock_hz
    bench.temperature = params.temp_c + (scale - 1) / (1e-6 * params.oscillator.drift_ppm_c)
    return bench.now_ps()


async def lock_loss_relock(bench):
    record = bench.record
    await bench.start("drift")
    code = await lock_then_settle(bench, "cold lock", {15})
    locked_ps = bench.now_ps()

    await jump(bench, 3)
    lost = await bench.until(lambda: bench.level("lock") == 0, LOSS_CYCLES, "loss of lock after the jump")
    await bench.until(lambda: bench.entered(RELEASE, locked_ps), 10, "release after the loss")
    relocked = await bench.until_lock(2 * RELOCK_LOGIC_CYCLES, "relock during the jump")
    record.figure("loss_cycles", lost)
    record.within("relock during the jump", relocked, 0, 2 * RELOCK_LOGIC_CYCLES, " reference cycles")
    await bench.periods(500)
    bench.temperature = None
    back_ps = bench.now_ps()
    await bench.until(lambda: bench.entered(RELEASE, back_ps), LOSS_CYCLES, "release on the way back")
    relocked = await bench.until_lock(2 * RELOCK_LOGIC_CYCLES, "relock after the jump")
    record.within("relock after the jump", relocked, 0, 2 * RELOCK_LOGIC_CYCLES, " reference cycles")
    await bench.periods(LOCK_HOLD_CYCLES)

    record.equal("no new search", searches_between(bench, locked_ps), [])
    record.equal("bands after the first lock", sorted({band for time, _, band in bench.states if time > locked_ps}),
                 [code])
    record.equal("band", bench.level("band"), code)
    bench.check_plant_lock("after the jump")
    bench.check_known()


async def lock_loss_search(bench):
    record = bench.record
    await bench.start("drift")
    code = await lock_then_settle(bench, "cold lock", {15})
    locked_ps = bench.now_ps()

    await jump(bench, 6)
    await bench.until(lambda: bench.entered(ACQUIRE, locked_ps), LOSS_CYCLES, "relock after the loss")
    relock_ps = bench.entered(ACQUIRE, locked_ps)
    record.equal("code kept for the relock", bench.level("band"), code)
    await bench.until(lambda: bench.entered(WAIT, relock_ps), 2 * RELOCK_LOGIC_CYCLES + 20, "new search")
    waited = (bench.entered(WAIT, relock_ps) - relock_ps) / PERIOD_PS
    record.within("relock time before the new search", round(waited), 2 * RELOCK_LOGIC_CYCLES - 2,
                  2 * RELOCK_LOGIC_CYCLES + 2, " reference cycles")
    record.equal("states of the failed relock", sorted(set(bench.visited(set(range(10)), relock_ps - 1,
                                                                             bench.entered(WAIT, relock_ps)))),
                 [ACQUIRE])
    await search_and_lock(bench, "new search", {20, 21}, from_ps=bench.entered(WAIT, relock_ps))
    await bench.periods(LOCK_HOLD_CYCLES)
    bench.check_plant_lock("new search")
    bench.check_known()


# ENABLE

async def expect_off(bench, label):
    await bench.until(lambda: bench.state == OFF, OFF_CYCLES, f"{label}: OFF")
    await bench.periods(2)
    bench.record.equal(f"{label}: OFF outputs", {name: bench.level(name) for name in OFF_VALUES}, OFF_VALUES)


async def en_drop(bench):
    record = bench.record
    await bench.start("plan")
    await bench.until(lambda: len(bench.window_times) >= 3, SEARCH_CYCLES, "third window")
    await bench.periods(100)
    record.equal("state before en falls", bench.state, COUNT)
    bench.dut.en.value = 0
    await expect_off(bench, "en low")
    await bench.periods(100)
    await bench.enable()
    first = len(bench.searches)
    await lock_then_settle(bench, "after en", {15})
    record.equal("a new search after en", len(bench.searches), first + 1)
    record.equal("first trial of the new search", bench.searches[-1][0]["band"], 16)

    await bench.write(CONTROL, 0x00)
    await expect_off(bench, "CONTROL.enable low")
    await bench.periods(100)
    await bench.write(CONTROL, 0x01)
    bench.enabled_ps = bench.now_ps()
    await lock_then_settle(bench, "after CONTROL.enable", {15})
    record.equal("a new search after CONTROL.enable", len(bench.searches), first + 2)
    bench.check_known()


# REGISTERS

async def registers(bench):
    record = bench.record
    await bench.start("plan", enable=False)
    table = trim_reset()
    resets = {CONTROL: 0x01, BAND: 0x10, DAC: 0x40, FOLLOW: FOLLOW_RESET, STATUS: 0x00, BAND_NOW: 16,
              TRIM_NOW: table >> 16 & 0xF, DAC_NOW: 64, COUNT_LO: 0, COUNT_HI: 0, 0xE: 0, 0xF: 0}
    resets |= {TRIM0 + index: table >> 8 * index & 0xFF for index in range(4)}
    found = {address: await bench.read(address) for address in resets}
    record.equal("reads after reset", found, resets)

    # Writable registers, with reserved bits
    patterns = {CONTROL: [(0x07, 0x07), (0xFE, 0x06), (0x01, 0x01)], BAND: [(0x15, 0x15), (0xEA, 0x0A)],
                DAC: [(0x55, 0x55), (0xAA, 0x2A)], FOLLOW: [(0x05, 0x05), (0xFA, 0x02)], TRIM0: [(0x5A, 0x5A), (0xA5, 0xA5)],
                TRIM0 + 1: [(0x3C, 0x3C)], TRIM0 + 2: [(0xC3, 0xC3)], TRIM0 + 3: [(0x96, 0x96)]}
    for address, pairs in patterns.items():
        for written, wanted in pairs:
            await bench.write(address, written)
            record.equal(f"register 0x{address:X} after writing 0x{written:02X}", await bench.read(address), wanted)
    record.equal("dac and DAC_NOW follow DAC", (bench.level("dac"), await bench.read(DAC_NOW)), (0x2A, 0x2A))

    # Reserved and read-only addresses ignore writes
    before = {address: await bench.read(address) for address in range(16)}
    for address in (0x8, 0x9, 0xA, 0xB, 0xC, 0xD, 0xE, 0xF):
        await bench.write(address, 0xFF)
    after = {address: await bench.read(address) for address in range(16)}
    record.equal("writes to reserved and read-only addresses", after, before)
    record.equal("reserved addresses read 0", [after[address] for address in (0xE, 0xF)], [0, 0])

    # Trim by band[4:2]
    table = [0x3C, 0xA5, 0x71, 0xE6]
    for index, value in enumerate(table):
        await bench.write(TRIM0 + index, value)
    wrong = []
    for band in range(32):
        await bench.write(BAND, band)
        await bench.periods(4)
        group = band >> 2
        wanted = (table[group // 2] >> (4 * (group % 2))) & 0xF
        found = (bench.level("band"), bench.level("trim"), await bench.read(TRIM_NOW), await bench.read(BAND_NOW))
        if found != (band, wanted, wanted, band):
            wrong.append((band, found, wanted))
    record.equal("band, trim, TRIM_NOW and BAND_NOW by band code (off)", wrong, [])

    # CONTROL[7] clears ref_lost. The watchdog needs the feedback clock, so the logic is enabled.
    await bench.write(BAND, 16)
    await bench.enable()
    await bench.periods(200)
    last_ps, back_ps = bench.stop_reference(1e-6)
    await bench.periods(round((back_ps - bench.now_ps()) / PERIOD_PS) + 20)
    record.equal("ref_lost after a 1 us stop", bench.level("ref_lost"), 1)
    await bench.periods(200)
    record.equal("ref_lost held", (bench.level("ref_lost"), (await bench.read(STATUS) >> 6) & 1), (1, 1))
    await bench.write(CONTROL, 0x81)
    await bench.periods(8)
    record.equal("ref_lost after CONTROL[7]", (bench.level("ref_lost"), (await bench.read(STATUS) >> 6) & 1), (0, 0))
    record.equal("CONTROL after CONTROL[7]", await bench.read(CONTROL), 0x01)
    bench.check_known()


async def register_mode(bench):
    record = bench.record
    await bench.start("plan", enable=False)
    await bench.write(BAND, 15)
    await bench.write(DAC, 0x6B)
    await bench.write(TRIM0 + 1, 0xC5)   # group 3, band 15, is the high nibble
    await bench.write(CONTROL, 0x03)
    await bench.enable()
    await bench.until(lambda: bench.state == DIRECT, OFF_CYCLES, "DIRECT")
    await bench.periods(2)
    wanted = {"band": 15, "trim": 0xC, "dac": 0x6B, "osc_en": 1, "arm": 1, "preset": 0, "restart": 1, "clear": 1}
    record.equal("outputs in DIRECT", {name: bench.level(name) for name in wanted}, wanted)
    direct_ps = bench.entered(DIRECT)
    await bench.until(lambda: bench.state == ACQUIRE, 40, "ACQUIRE")
    record.equal("DIRECT length in reference cycles", round((bench.entered(ACQUIRE) - direct_ps) / PERIOD_PS), 16)
    await bench.periods(2)
    wanted = {"arm": 1, "preset": 0, "restart": 0, "clear": 0}
    record.equal("outputs in ACQUIRE", {name: bench.level(name) for name in wanted}, wanted)
    await bench.until_lock(RELOCK_CYCLES, "lock in register mode")
    await bench.periods(LOCK_HOLD_CYCLES)
    record.equal("no search in register mode", searches_between(bench, 0), [])
    record.equal("arm and band in lock", (bench.level("arm"), bench.level("band")), (1, 15))
    bench.check_plant_lock("register mode")

    # A reference loss in register mode relocks with the registers' code
    mark = bench.now_ps()
    last_ps, back_ps = bench.stop_reference(1e-6)
    await bench.periods(round((back_ps - bench.now_ps()) / PERIOD_PS))
    await bench.until_lock(RELOCK_CYCLES, "relock in register mode")
    record.equal("no search after the loss", searches_between(bench, mark), [])
    record.equal("band after the loss", bench.level("band"), 15)

    # band_override: the wait, then a release on BAND with no search
    bench.dut.en.value = 0
    await expect_off(bench, "en low")
    await bench.write(CONTROL, 0x05)
    await bench.write(BAND, 14)
    await bench.enable()
    mark = bench.now_ps()
    await bench.until(lambda: bench.entered(RELEASE, mark), 2 * 63 + 20, "release with band_override")
    record.equal("states with band_override", bench.visited(set(range(10)), mark, bench.entered(RELEASE, mark)),
                 [WAIT])
    await bench.periods(2)
    record.equal("band and arm with band_override", (bench.level("band"), bench.level("arm")), (14, 0))
    await bench.until_lock(COLD_LOCK_CYCLES, "lock with band_override")
    record.equal("band in lock with band_override", bench.level("band"), 14)
    bench.check_known()


# REFERENCE STOPS

async def ref_stop(bench, phase, stop_ns):
    record = bench.record
    duration = stop_ns * 1e-9
    await bench.start("plan")

    if phase.startswith("window"):
        number = int(phase[-1])
        await bench.until(lambda: len(bench.window_times) >= number, SEARCH_CYCLES, f"window {number}")
        await bench.periods(128)
        record.equal("stopped in a window", (bench.state, bench.level("window")), (COUNT, 1))
    elif phase == "between":
        await bench.until(lambda: len(bench.searches) and len(bench.searches[0]) >= 2, SEARCH_CYCLES, "window 2")
        await bench.periods(2)
        record.equal("stopped between windows", bench.state, SKIP)
    elif phase == "acquire":
        await bench.until(lambda: bench.entered(ACQUIRE), SEARCH_CYCLES + 100, "acquisition")
        await bench.periods(40)
        record.equal("stopped in acquisition", (bench.state, bench.level("lock")), (ACQUIRE, 0))
    else:
        await search_and_lock(bench, "cold lock", {15})
        await bench.periods(LOCK_HOLD_CYCLES)
        record.equal("stopped in lock", (bench.state, bench.level("lock")), (LOCKED, 1))

    searches = len(bench.searches)
    windows = len(bench.searches[-1]) if bench.searches else 0
    vctrl = bench.plant.vctrl
    code = bench.level("band")
    last_ps, back_ps = bench.stop_reference(duration)
    lock_low = None
    while bench.now_ps() < back_ps - PERIOD_PS:
        await bench.periods(1)
        if lock_low is None and bench.level("lock") != 1:
            lock_low = bench.now_ps()
    await bench.periods(round((back_ps - bench.now_ps()) / PERIOD_PS))
    record.equal("ref_lost at the reference's return", bench.level("ref_lost"), 1)
    record.figure("vctrl_shift_mv", 1e3 * (bench.plant.vctrl - vctrl))

    if phase.startswith("window"):
        await bench.until(lambda: len(bench.searches[0]) > windows, 2 * TIMEOUT_LOGIC_CYCLES, "window result")
        record.equal("COUNT_HI void flag of the cut window", await bench.read(COUNT_HI) >> 7, 1)

    if phase == "lock":
        late = None if lock_low is None else (lock_low - last_ps) / 1000
        record.check("lock cleared after the last reference edge", late is not None and late <= STOP_LOCK_NS,
                     f"{late} ns, wanted {STOP_LOCK_NS} ns at most")
        record.check("vctrl held by the PFD", abs(bench.plant.vctrl - vctrl) <= HOLD_LIMIT_V,
                     f"moved {1e3 * (bench.plant.vctrl - vctrl):.1f} mV, wanted {1e3 * HOLD_LIMIT_V:g} mV at most")
        waited = await bench.until_lock(RELOCK_CYCLES, "relock after the reference's return")
        record.figure("relock_cycles", waited)
        record.equal("no new search", searches_between(bench, last_ps), [])
        record.equal("code kept", bench.level("band"), code)
        record.check("relocked through RELEASE", bench.entered(RELEASE, last_ps) is not None, "")
        await bench.periods(LOCK_HOLD_CYCLES)
        bench.check_plant_lock("after the relock")
    elif phase == "acquire":
        await bench.until(lambda: bench.entered(WAIT, back_ps - PERIOD_PS), 10, "new search after the return")
        await search_and_lock(bench, "new search", {15}, from_ps=back_ps)
        record.equal("a new search after a loss before lock", len(bench.searches), searches + 1)
    else:
        await search_and_lock(bench, "search", {15}, from_ps=back_ps)
        results = [window for window in bench.searches[0] if window["kind"] == "result"]
        voids = [index + 1 for index, window in enumerate(results) if window["void"]]
        if phase == "between":
            record.equal("void windows", voids, [])
        else:
            record.equal("void windows", voids, [windows + 1])
            restart = results[windows + 1]["band"] if len(results) > windows + 1 else None
            record.equal("trial after the void window", restart, 16)
        record.equal("one search", len(bench.searches), 1)
        await bench.periods(LOCK_HOLD_CYCLES)
        bench.check_plant_lock("after the search")
    bench.check_known()


# TRACKING

STEP_CYCLES = 250             # reference cycles of a flag held for one DAC step (125 logic cycles)
SYNC_CYCLES = 6               # window move to a flag seen by the logic: plant step, output delay, synchroniser
WINDOW = (0.6, 1.2)
WINDOW_ABOVE = (1.51, 1.7)    # vctrl of a lock near mid-rail sits under it, so low is set
WINDOW_BELOW = (0.2, 0.4)     # and over this one, so high is set
SETTLED_CYCLES = 3 * STEP_CYCLES
RAMP_S = 100e-6
COLD_C, HOT_C = -40.0, 125.0


def dac_steps(bench, after_ps, before_ps=float("inf")):
    """(time_ps, code, state) of every change of the DAC code between two times. The first entry is the
    code when the monitor started, no change."""
    return [change for change in bench.dacs[1:] if after_ps < change[0] < before_ps]


def check_steps(bench, label, steps, start, direction, first_ps):
    """Codes one apart in DIRECTION from START, each STEP_CYCLES after the last, the first STEP_CYCLES
    (plus the flag's latency) after FIRST_PS, all while locked."""
    record = bench.record
    record.equal(f"{label}: codes", [code for _, code, _ in steps],
                 [start + direction * (index + 1) for index in range(len(steps))])
    record.equal(f"{label}: states at the steps", sorted({state for _, _, state in steps}), [LOCKED])
    if not steps:
        return
    first = round((steps[0][0] - first_ps) / PERIOD_PS)
    record.within(f"{label}: first step after the flag", first, STEP_CYCLES, STEP_CYCLES + SYNC_CYCLES, " cycles")
    spacing = sorted({round((later[0] - earlier[0]) / PERIOD_PS) for earlier, later in zip(steps, steps[1:])})
    record.equal(f"{label}: cycles between steps", spacing, [STEP_CYCLES] if len(steps) > 1 else [])


async def until_quiet(bench, label, limit):
    """Wait until the DAC code has not moved for SETTLED_CYCLES from now or its last change, and return the code."""
    start_ps = bench.now_ps()
    await bench.until(lambda: bench.now_ps() - max(bench.dacs[-1][0], start_ps) >= SETTLED_CYCLES * PERIOD_PS,
                      limit, f"{label}: DAC code settled")
    return bench.level("dac")


async def lock_tracked(bench, set_name, label="cold lock"):
    await bench.start(set_name)
    await lock_then_settle(bench, label, {15})
    bench.record.equal(f"{label}: DAC code in the window", bench.level("dac"), 64)


async def start_direct(bench, set_name, band, dac, window, writes=()):
    """Register mode on BAND and DAC with the window at WINDOW from the start, after the (address, data)
    WRITES; returns the time of LOCKED."""
    await bench.start(set_name, enable=False)
    bench.set_window(*window)
    await bench.write(BAND, band)
    await bench.write(DAC, dac)
    for address, data in writes:
        await bench.write(address, data)
    await bench.write(CONTROL, 0x03)
    await bench.enable()
    await bench.until_lock(RELOCK_CYCLES, "lock in register mode")
    return bench.entered(LOCKED)


async def track_step_down(bench):
    record = bench.record
    await lock_tracked(bench, "track")
    record.equal("no step with vctrl in the window", dac_steps(bench, bench.entered(LOCKED)), [])

    # vctrl at 0.9 V lies under the moved window until 34 steps of 18 mV have lifted it to 1.52 V.
    moved_ps = bench.now_ps()
    bench.set_window(*WINDOW_ABOVE)
    final = await until_quiet(bench, "window above vctrl", 45 * STEP_CYCLES)
    check_steps(bench, "low held", dac_steps(bench, moved_ps), 64, -1, moved_ps)
    record.equal("code where vctrl enters the window", final, 30)
    record.within("vctrl at the end", round(bench.plant.vctrl, 3), WINDOW_ABOVE[0], WINDOW_ABOVE[1], " V")
    record.equal("DAC_NOW and DAC", (await bench.read(DAC_NOW), await bench.read(DAC)), (30, 64))
    record.equal("lock held", (bench.state, bench.visited(set(range(10)) - {LOCKED}, moved_ps)), (LOCKED, []))
    bench.check_plant_lock("after tracking")
    bench.check_known()


async def track_step_up(bench):
    record = bench.record
    locked_ps = await start_direct(bench, "track", 15, 64, WINDOW_BELOW)
    record.equal("no step before lock with high set", dac_steps(bench, bench.enabled_ps, locked_ps), [])

    # vctrl at 0.9 V lies over the window until 28 steps have brought it to 0.39 V.
    final = await until_quiet(bench, "window below vctrl", 45 * STEP_CYCLES)
    check_steps(bench, "high held", dac_steps(bench, locked_ps), 64, 1, locked_ps)
    record.equal("code where vctrl enters the window", final, 92)
    record.equal("DAC_NOW and DAC", (await bench.read(DAC_NOW), await bench.read(DAC)), (92, 64))
    record.equal("lock held", bench.visited(set(range(10)) - {LOCKED}, locked_ps), [])
    bench.check_plant_lock("after tracking")
    bench.check_known()


async def flag_for(bench, window, cycles, gap=125):
    bench.set_window(*window)
    await bench.periods(cycles)
    bench.set_window(*WINDOW)
    await bench.periods(gap)


async def track_short_flag(bench):
    record = bench.record
    await lock_tracked(bench, "track")
    start_ps = bench.now_ps()
    await flag_for(bench, WINDOW_ABOVE, 240)
    await flag_for(bench, WINDOW_BELOW, 240)
    record.equal("no step after flags of 1.92 us", dac_steps(bench, start_ps), [])

    long_ps = bench.now_ps()
    await flag_for(bench, WINDOW_ABOVE, 260, gap=SETTLED_CYCLES)
    check_steps(bench, "one step after a flag of 2.08 us", dac_steps(bench, long_ps), 64, -1, long_ps)
    record.equal("DAC code", bench.level("dac"), 63)
    bench.check_known()


async def track_alternating(bench):
    record = bench.record
    await lock_tracked(bench, "track")
    start_ps = bench.now_ps()
    for _ in range(4):
        bench.set_window(*WINDOW_ABOVE)
        await bench.periods(188)
        bench.set_window(*WINDOW_BELOW)
        await bench.periods(188)
    bench.set_window(*WINDOW)
    await bench.periods(STEP_CYCLES)
    record.equal("no step with low and high taking turns every 1.5 us for 12 us", dac_steps(bench, start_ps), [])
    bench.check_known()


async def track_end(bench, band, dac, window, direction, end):
    record = bench.record
    locked_ps = await start_direct(bench, "track", band, dac, window)
    await bench.until(lambda: bench.level("dac") == dac + direction, STEP_CYCLES + 20, "first step")
    record.equal("STATUS[7] one code from the end", await bench.read(STATUS) >> 7, 0)
    await bench.until(lambda: bench.level("dac") == end, STEP_CYCLES + 20, "the end code")
    await bench.periods(4 * STEP_CYCLES)
    check_steps(bench, "steps to the end", dac_steps(bench, locked_ps), dac, direction, locked_ps)
    record.equal("DAC code held at the end", bench.level("dac"), end)
    record.equal("STATUS at the end", await bench.read(STATUS), 0x80 | 0x10 | LOCKED)
    record.equal("DAC_NOW at the end", await bench.read(DAC_NOW), end)

    bench.set_window(*WINDOW)
    await bench.periods(8)
    record.equal("STATUS[7] with vctrl back in the window", await bench.read(STATUS) >> 7, 0)
    record.equal("DAC code after", bench.level("dac"), end)
    record.equal("lock held", bench.visited(set(range(10)) - {LOCKED}, locked_ps), [])
    bench.check_known()


async def track_end_low(bench):
    # Band 19 is 112 MHz slow and code 2 puts 124 MHz back, so the loop locks near 1.01 V.
    await track_end(bench, 19, 2, WINDOW_ABOVE, -1, 0)


async def track_end_high(bench):
    # Band 11 is 112 MHz fast and code 125 takes 122 MHz off, so the loop locks near 0.81 V.
    await track_end(bench, 11, 125, WINDOW_BELOW, 1, 127)


async def track_only_locked(bench):
    record = bench.record
    await bench.start("track", enable=False)
    bench.set_window(1.0, 1.6)
    await bench.enable()
    await search_and_lock(bench, "cold lock", {15})
    locked_ps = bench.entered(LOCKED)
    record.equal("no step with low set through the search and acquisition", dac_steps(bench, 0, locked_ps), [])

    # 6 steps lift vctrl from 0.9 to 1.01 V, into the window.
    final = await until_quiet(bench, "after lock", 10 * STEP_CYCLES)
    check_steps(bench, "low held from lock", dac_steps(bench, locked_ps), 64, -1, locked_ps)
    record.equal("code where vctrl enters the window", final, 58)

    # A relock keeps the code and takes no step while acquiring.
    mark_ps = bench.now_ps()
    _, back_ps = bench.stop_reference(1e-6)
    await bench.periods(round((back_ps - bench.now_ps()) / PERIOD_PS))
    await bench.until_lock(RELOCK_CYCLES, "relock after the reference's return")
    await bench.periods(STEP_CYCLES)
    record.check("relocked through RELEASE", bench.entered(RELEASE, mark_ps) is not None, "")
    record.equal("code over the relock", (dac_steps(bench, mark_ps), bench.level("dac")), ([], 58))
    bench.check_known()


async def track_new_search(bench):
    record = bench.record
    await lock_tracked(bench, "track_drift")
    bench.set_window(1.0, 1.6)
    await until_quiet(bench, "window moved", 10 * STEP_CYCLES)
    record.equal("tracked code", bench.level("dac"), 58)
    await bench.write(DAC, 80)
    await bench.periods(4)
    record.equal("DAC written in lock: code in use, DAC, DAC_NOW",
                 (bench.level("dac"), await bench.read(DAC), await bench.read(DAC_NOW)), (58, 80, 58))

    # Six band steps fast: the relock runs with the tracked code and fails, and the new search starts from DAC.
    jump_ps = await jump(bench, 6)
    await bench.until(lambda: bench.entered(ACQUIRE, jump_ps), LOSS_CYCLES, "relock after the loss")
    relock_ps = bench.entered(ACQUIRE, jump_ps)
    await bench.until(lambda: bench.entered(WAIT, relock_ps), 2 * RELOCK_LOGIC_CYCLES + 20, "new search")
    search_ps = bench.entered(WAIT, relock_ps)
    record.equal("no step while the relock runs", dac_steps(bench, jump_ps, search_ps - 1), [])
    await bench.until_state((ACQUIRE, LOCKED, FAIL), SEARCH_CYCLES + 100, "new search ends")
    release_ps = bench.entered(RELEASE, search_ps)
    through = dac_steps(bench, search_ps - 1, release_ps)
    record.equal("code through the new search", [(code, state) for _, code, state in through], [(80, WAIT)])
    await bench.until_lock(COLD_LOCK_CYCLES, "lock after the new search")
    record.equal("code at the new lock", bench.level("dac"), 80)
    bench.check_known()


def ramp(start_s, first, second, ramp_s=RAMP_S):
    def temperature(time_s):
        share = min(max((time_s - start_s) / ramp_s, 0.0), 1.0)
        return first + share * (second - first)
    return temperature


async def temperature_ramp(bench, set_name):
    """Cold lock at -40 C, then 165 C in 100 us. Returns the temperature where lock was lost (None when it
    held), the band and the ramp's start."""
    record = bench.record
    bench.temperature = COLD_C
    await bench.start(set_name)
    band = await lock_then_settle(bench, "cold lock at -40 C", {17})
    start_ps = bench.now_ps()
    bench.temperature = ramp(start_ps * 1e-12, COLD_C, HOT_C)
    lost_c, lost_ps = None, float("inf")
    for _ in range(round(RAMP_S * 1e12 / PERIOD_PS) + 1250):
        await bench.periods(1)
        if lost_c is None and bench.level("lock") != 1:
            lost_ps = bench.now_ps()
            lost_c = bench.temperature(lost_ps * 1e-12)
    codes = [code for _, code, _ in dac_steps(bench, start_ps, lost_ps)]
    record.figure("dac_last", codes[-1] if codes else 64)
    if lost_c is not None:
        record.figure("lost_c", lost_c)
    record.check("DAC steps one code at a time, downward", all(later == earlier - 1 for earlier, later
                                                             in zip([64] + codes, codes)), codes)
    return lost_c, band, start_ps


async def ramp_tracked(bench):
    record = bench.record
    lost_c, band, start_ps = await temperature_ramp(bench, "ramp")
    record.check("lock held through the ramp", lost_c is None, f"lost at {lost_c} C")
    record.equal("sequencer actions in the ramp", bench.visited(set(range(10)) - {LOCKED}, start_ps), [])
    record.equal("band kept", bench.level("band"), band)

    # The tracker's 2 MHz every 2 us trails the ramp's 1.19 MHz/us, so the code is read once it stops moving.
    # At 125 C band 17 runs 126 MHz under 4.0 GHz at mid-rail. Code 17 is the first that brings vctrl back
    # over 0.6 V (to 0.61 V), and code 18 leaves it at 0.59 V.
    record.equal("DAC code at 125 C", await until_quiet(bench, "at 125 C", 10 * STEP_CYCLES), 17)
    bench.check_plant_lock("at 125 C")
    bench.check_known()


async def ramp_untracked(bench):
    record = bench.record
    lost_c, _, _ = await temperature_ramp(bench, "ramp_untracked")
    # Band 17 reaches 4.0 GHz with vctrl at the rail near 86 C.
    record.check("lock lost in the ramp", lost_c is not None and 80 < lost_c < 95, f"lost at {lost_c} C")
    bench.check_known()


# TRIM FOLLOWING THE DAC

FOLLOW_BAND = 15     # group 3, the high nibble of TRIM1
TRIM_LAG_PS = 2 * PERIOD_PS  # the trim register, one logic cycle behind the code


def followed(entry, start, code, codes_a_step):
    """Trim at a DAC code: ENTRY moved one step every CODES_A_STEP codes from START, towards the entry, within 0 to 15."""
    steps = abs(code - start) // codes_a_step
    return min(max(entry + (steps if code > start else -steps), 0), 15)


def first_code_at(bench, wanted):
    """DAC code at the first change to trim WANTED in lock."""
    return next((dac for time, trim, dac, _ in bench.trims if time > bench.entered(LOCKED) and trim == wanted), None)


async def trim_follow(bench, entry, dac, window, follow=FOLLOW_RESET):
    """Register mode on band 15 with ENTRY in its group and FOLLOW written, tracked from DAC until vctrl
    enters WINDOW. Checks the trim at each DAC step by the rule and returns (final code, TRIM_NOW)."""
    record = bench.record
    direction = 1 if window == WINDOW_BELOW else -1
    codes_a_step, on = 1 << (follow & 3), bool(follow & 4)
    writes = [(TRIM0 + 1, entry << 4 | 0x5), (FOLLOW, follow)]
    locked_ps = await start_direct(bench, "track", FOLLOW_BAND, dac, window, writes)
    record.equal("trim at lock", bench.level("trim"), entry)
    code = await until_quiet(bench, "tracked code", 45 * STEP_CYCLES)

    steps = dac_steps(bench, locked_ps)
    check_steps(bench, "tracking", steps, dac, direction, locked_ps)
    first_ps = steps[0][0] if steps else bench.now_ps()
    record.equal("trim changes from enable to the first DAC step",
                 [change for change in bench.trims if bench.enabled_ps < change[0] < first_ps], [])

    # The monitor samples the trim and the code at the same edges, so each trim change in lock comes exactly
    # one logic cycle after a DAC step.
    found = [(step, next(trim for time, trim, _, _ in reversed(bench.trims) if time <= step_ps + TRIM_LAG_PS))
             for step_ps, step, _ in steps]
    wanted = [(step, followed(entry, dac, step, codes_a_step) if on else entry) for _, step, _ in steps]
    record.equal("trim one logic cycle after each DAC step", found, wanted)
    step_times = {time + TRIM_LAG_PS for time, _, _ in steps}
    record.equal("trim changes in lock not one logic cycle after a DAC step",
                 [change for change in bench.trims if change[0] > locked_ps and change[0] not in step_times], [])
    moves = [later[1] - earlier[1] for earlier, later in zip(bench.trims, bench.trims[1:]) if later[0] > locked_ps]
    record.equal("trim moves in lock", sorted(set(moves)), [direction] if on and moves else [])

    trim = await bench.read(TRIM_NOW)
    record.equal("TRIM_NOW and trim", trim, bench.level("trim"))
    record.equal("lock held", bench.visited(set(range(10)) - {LOCKED}, locked_ps), [])
    bench.check_plant_lock("after tracking")
    bench.check_known()
    return code, trim


async def trim_follow_down(bench):
    # 34 codes down from 64, 4 codes a step: 12 - 8
    code, trim = await trim_follow(bench, 12, 64, WINDOW_ABOVE)
    bench.record.equal("code and trim at the end", (code, trim), (30, 4))


async def trim_follow_up(bench):
    # 28 codes up from 64: 3 + 7
    code, trim = await trim_follow(bench, 3, 64, WINDOW_BELOW)
    bench.record.equal("code and trim at the end", (code, trim), (92, 10))


async def trim_clamp_low(bench):
    # 5 - 8 held at 0, reached at code 44
    code, trim = await trim_follow(bench, 5, 64, WINDOW_ABOVE)
    bench.record.equal("code and trim at the end", (code, trim), (30, 0))
    bench.record.equal("first code at trim 0", first_code_at(bench, 0), 44)


async def trim_clamp_high(bench):
    # From code 70 at 2 codes a step: 9 + 6 at code 82, then held at 15
    code, trim = await trim_follow(bench, 9, 70, WINDOW_BELOW, follow=0x05)
    bench.record.check("code at the end past 82", code > 82, f"code {code}")
    bench.record.equal("trim at the end", trim, 15)
    bench.record.equal("first code at trim 15", first_code_at(bench, 15), 82)


async def trim_follow_off(bench):
    record = bench.record
    code, trim = await trim_follow(bench, 12, 64, WINDOW_ABOVE, follow=0x02)
    record.equal("code and trim at the end", (code, trim), (30, 12))

    # FOLLOW is taken with the DAC code, so a write in lock leaves the trim alone until the next load.
    await bench.write(FOLLOW, FOLLOW_RESET)
    await bench.periods(8)
    record.equal("FOLLOW and trim after a write in lock", (await bench.read(FOLLOW), bench.level("trim")),
                 (FOLLOW_RESET, 12))
    bench.check_known()


# TESTS

def _stop_case(phase, stop_ns):
    async def run(bench):
        await ref_stop(bench, phase, stop_ns)
    return run


CASE_FUNCTIONS = {name: function for name, function in list(globals().items())
                  if name in {"reset", "cold_lock_edge", "count_exact", "count_above", "tie_nearer_c",
                              "tie_nearer_next", "all_slow", "slow_limit", "slow_over", "all_fast", "fast_limit",
                              "fast_over", "code0_lockable", "no_feedback", "ref_step_lead", "ref_step_lag",
                              "lock_loss_relock", "lock_loss_search", "en_drop", "registers", "register_mode",
                              "track_step_down", "track_step_up", "track_short_flag", "track_alternating",
                              "track_end_low", "track_end_high", "track_only_locked", "track_new_search",
                              "ramp_tracked", "ramp_untracked", "trim_follow_down", "trim_follow_up",
                              "trim_clamp_low", "trim_clamp_high", "trim_follow_off"}}
for _phase in STOP_PHASES:
    for _stop in STOP_NS:
        CASE_FUNCTIONS[f"ref_stop_{_phase}_{_stop}ns"] = _stop_case(_phase, _stop)

for _name, _function in CASE_FUNCTIONS.items():
    globals()[f"case_{_name}"] = case(_function, _name)
