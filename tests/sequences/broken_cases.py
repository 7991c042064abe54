import cocotb

from sequence_cases import cold_start, manual
from sequence_environment import run_case


@cocotb.test()
async def cold_start_pump_reversed(dut):
    await run_case(dut, "cold_start_pump_reversed", "tt", cold_start, pump_scale=-1.0)


@cocotb.test()
async def manual_pump_dead(dut):
    await run_case(dut, "manual_pump_dead", "tt", manual, pump_scale=0.0)
