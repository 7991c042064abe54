# A deliberate test input: its case reads a pin that pll_ctrl does not have, so the bench must stop with an error.
import cocotb

from sequence_environment import run_case


async def missing_pin(bench):
    await bench.cycles(10)
    bench.level(bench.dut.no_such_pin)


@cocotb.test()
async def missing_pin_tt(dut):
    await run_case(dut, "missing_pin", "tt", missing_pin)
