# A deliberate test input: the module imports a name that the environment lacks, so no case can run.
import cocotb

from sequence_environment import no_such_helper


@cocotb.test()
async def never_runs_tt(dut):
    await no_such_helper(dut)
