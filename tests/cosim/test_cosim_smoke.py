import json
import time
from pathlib import Path

import cocotb
import pytest
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from laitra.cosim import Loop, Reference, read_register, wait_cycles, wait_for_lock, write_register
from laitra.plant import Plant, PlantParameters

CASES = Path(__file__).resolve().parent.parent / "cases"
CONTROL, BAND, STATUS, BAND_NOW = 0x0, 0x1, 0x8, 0x9
LOCKED_STATE = 7
STEP_CYCLES = 250  # reference cycles of a window flag for one DAC step


def idle_inputs(dut):
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.win_low.value = 0
    dut.win_high.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


@cocotb.test()
async def cold_lock_at_the_plan(dut):
    started = time.process_time()
    params = PlantParameters.from_json(CASES / "plan.json")
    reference = Reference()
    plant = Plant(params, vctrl=0.0, time=reference.slot(0))
    loop = Loop(dut, plant, reference)
    idle_inputs(dut)
    await Timer(round(reference.slot(0) * 1e12), "ps")
    cocotb.start_soon(loop.run())

    await wait_cycles(dut, 8)
    dut.rst_n.value = 1
    await wait_cycles(dut, 8)
    dut.en.value = 1
    taken = await wait_for_lock(dut, 3000)
    dut._log.info(f"lock after {taken} reference cycles, vctrl {plant.vctrl:.4f} V")

    assert int(dut.band.value) == params.lock_band
    assert int(dut.cal_fail.value) == 0 and int(dut.arm.value) == 1
    assert await read_register(dut, STATUS) & 0x1F == 0x10 | LOCKED_STATE
    assert await read_register(dut, BAND_NOW) == params.lock_band

    # Lock by the loop's own definition, a little after the logic declared it
    await wait_cycles(dut, 64)
    locked, figures = plant.lock_state()
    assert locked, figures
    assert abs(figures["worst_error_s"]) < 5e-12
    assert abs(plant.vctrl - 0.9) < 0.05
    assert loop.unknown_steps <= 16, f"{loop.unknown_steps} steps with unknown outputs"
    dut._log.info(f"{loop.slot} slots in {time.process_time() - started:.1f} CPU-s")


@cocotb.test()
async def tracking_moves_the_plant(dut):
    # Register mode on band 15 with the window under vctrl, so high stays set and the DAC steps up.
    # One step of 2 MHz moves the lock point 18 mV down (Kvco -110 MHz/V).
    data = json.loads((CASES / "plan.json").read_text()) | json.loads((CASES / "track.json").read_text())
    params = PlantParameters.from_dict(data | {"window_v": [0.2, 0.4]})
    now_ps = get_sim_time("ps")
    reference = Reference(start_s=(now_ps // 8000 + 2) * 8e-9)
    plant = Plant(params, time=reference.slot(0))
    loop = Loop(dut, plant, reference)
    idle_inputs(dut)
    await Timer(round(reference.slot(0) * 1e12) - now_ps, "ps")
    cocotb.start_soon(loop.run())

    await wait_cycles(dut, 8)
    dut.rst_n.value = 1
    await wait_cycles(dut, 8)
    await write_register(dut, BAND, 15)
    await write_register(dut, CONTROL, 0x03)
    dut.en.value = 1
    await wait_for_lock(dut, 500)
    assert int(dut.dac.value) == 64

    # The first step comes 2 us after lock, and the loop settles well before the next.
    for _ in range(STEP_CYCLES + 10):
        await FallingEdge(dut.ref_clk)
        if int(dut.dac.value) != 64:
            break
    assert int(dut.dac.value) == 65 and plant.controls.dac == 65
    await wait_cycles(dut, STEP_CYCLES - 20)
    assert int(dut.dac.value) == 65
    assert plant.vctrl == pytest.approx(0.9 - 2e6 / 110e6, abs=3e-3)
    assert int(dut.win_high.value) == 1 and int(dut.win_low.value) == 0
    assert loop.unknown_steps == 0
