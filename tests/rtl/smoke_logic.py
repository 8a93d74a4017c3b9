import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

OUTPUTS = ("reg_rdata", "osc_en", "band", "trim", "dac", "preset", "clear", "restart", "arm",
           "lock", "cal_fail", "ref_lost")

CONTROL, BAND, DAC, FOLLOW, TRIM0, STATUS, BAND_NOW, TRIM_NOW, COUNT_LO, COUNT_HI = 0, 1, 2, 3, 4, 8, 9, 10, 12, 13
OFF, ACQUIRE, LOCKED, FAIL = 0, 6, 7, 9

REF_PERIOD_NS = 8
STEP_HZ = 28e6  # oscillator step a band code


def trim_reset():
    text = (Path(__file__).resolve().parents[2] / "rtl/registers.sv").read_text()
    return int(re.search(r"TRIM_RESET\s*=\s*32'h([0-9A-Fa-f_]+)", text).group(1).replace("_", ""), 16)


def idle_inputs(dut):
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    dut.late.value = 0
    dut.win_low.value = 0
    dut.win_high.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


def assert_known(dut):
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown outputs: {unknown}"


async def start(dut):
    idle_inputs(dut)
    await Timer(20, "ns")
    Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns").start()
    await Timer(3, "ns")
    dut.rst_n.value = 1
    await Timer(100, "ns")


async def write(dut, address, data):
    # Held for two reference periods from a falling edge, so exactly one logic clock edge sees it.
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def feedback(dut, lock_band):
    """Divided oscillator: 4.0 GHz at lock_band, falling by STEP_HZ a code, stopped in restart."""
    await Timer(1300, "ps")
    level = 0
    while True:
        frequency = 4.0e9 + (lock_band - int(dut.band.value)) * STEP_HZ
        await Timer(round(16e12 / frequency), "ps")
        running = dut.osc_en.value == 1 and dut.restart.value == 0
        level = level ^ 1 if running else 0
        dut.fb_clk.value = level


async def wait_for_state(dut, wanted, limit_us):
    for _ in range(limit_us):
        state = await read(dut, STATUS) & 0x0F
        if state in wanted:
            return state
        await Timer(1, "us")
    raise AssertionError(f"state {state} after {limit_us} us, wanted {wanted}")


@cocotb.test()
async def smoke_reset_with_clocks_stopped(dut):
    idle_inputs(dut)
    await Timer(50, "ns")
    assert_known(dut)
    assert (int(dut.osc_en.value), int(dut.clear.value), int(dut.restart.value)) == (0, 1, 1)
    assert (int(dut.preset.value), int(dut.arm.value), int(dut.lock.value)) == (0, 0, 0)
    assert (int(dut.cal_fail.value), int(dut.ref_lost.value)) == (0, 0)
    assert int(dut.dac.value) == 64 and int(dut.trim.value) == trim_reset() & 0xF
    assert int(dut.reg_rdata.value) == 0x01

    # reference running, feedback stopped, then enabled with no feedback at all
    Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns").start()
    await Timer(3, "ns")
    dut.rst_n.value = 1
    await Timer(1, "us")
    assert_known(dut)
    assert await read(dut, STATUS) & 0x0F == OFF
    assert int(dut.band.value) == 16

    dut.en.value = 1
    await wait_for_state(dut, {FAIL}, 8)
    assert_known(dut)
    assert int(dut.cal_fail.value) == 1 and int(dut.lock.value) == 0


@cocotb.test()
async def smoke_registers(dut):
    await start(dut)
    assert await read(dut, CONTROL) == 0x01
    assert await read(dut, BAND) == 16
    assert await read(dut, DAC) == 64
    for index in range(4):
        assert await read(dut, TRIM0 + index) == trim_reset() >> 8 * index & 0xFF

    await write(dut, BAND, 0x0B)
    await write(dut, DAC, 0x55)
    for index, value in enumerate((0x21, 0x5A, 0xC3, 0x7E)):
        await write(dut, TRIM0 + index, value)
    assert await read(dut, BAND) == 0x0B
    assert await read(dut, DAC) == 0x55
    assert [await read(dut, TRIM0 + index) for index in range(4)] == [0x21, 0x5A, 0xC3, 0x7E]
    assert int(dut.dac.value) == 0x55

    # band 11 is group 2, the low nibble of TRIM1, and band 15 is group 3, its high nibble
    assert int(dut.band.value) == 11 and int(dut.trim.value) == 0xA
    assert await read(dut, TRIM_NOW) == 0xA
    # while off, the band in use follows BAND one logic cycle later, and the trim one more
    await write(dut, BAND, 0x0F)
    await Timer(2 * REF_PERIOD_NS, "ns")
    assert await read(dut, BAND_NOW) == 15
    await Timer(2 * REF_PERIOD_NS, "ns")
    assert int(dut.trim.value) == 0x5
    assert await read(dut, FOLLOW) == 0x06 and await read(dut, 0xF) == 0


async def search(dut, lock_band):
    await start(dut)
    cocotb.start_soon(feedback(dut, lock_band))
    dut.en.value = 1
    await wait_for_state(dut, {ACQUIRE, LOCKED, FAIL}, 30)
    await wait_for_state(dut, {LOCKED, FAIL}, 5)
    assert int(dut.band.value) == lock_band
    assert int(dut.cal_fail.value) == 0
    assert int(dut.lock.value) == 1 and int(dut.arm.value) == 1
    count = await read(dut, COUNT_LO) + 256 * (await read(dut, COUNT_HI) & 0x03)
    assert 250 <= count <= 262


@cocotb.test()
async def smoke_search_band_15(dut):
    await search(dut, 15)


@cocotb.test()
async def smoke_search_band_9(dut):
    await search(dut, 9)


@cocotb.test()
async def smoke_search_band_0(dut):
    # every trial clears, so code 0 is counted in a sixth window
    await search(dut, 0)
