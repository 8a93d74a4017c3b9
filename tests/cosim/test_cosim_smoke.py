import time
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from laitra.cosim import Loop, Reference, read_register, wait_cycles, wait_for_lock
from laitra.plant import Plant, PlantParameters

CASES = Path(__file__).resolve().parent.parent / "cases"
STATUS, BAND_NOW = 0x8, 0x9
LOCKED_STATE = 7


def idle_inputs(dut):
    dut.rst_n.value = 0
    dut.en.value = 0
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
