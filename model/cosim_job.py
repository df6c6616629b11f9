import cocotb

from model.cosim import execute


@cocotb.test()
async def job(dut):
    await execute(dut)
