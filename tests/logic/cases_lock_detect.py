import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer


async def setup(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.active.value = 0
    dut.err_fine.value = 0
    dut.fine.value = 128
    await Timer(25, unit="ns")
    dut.rst_n.value = 1


async def hold(dut, error, cycles, fine=128):
    dut.err_fine.value = error
    dut.fine.value = fine
    for _ in range(cycles):
        await RisingEdge(dut.clk)
    await Timer(1, unit="ns")


@cocotb.test()
async def lock_after_64_cycles(dut):
    await setup(dut)
    dut.active.value = 1
    for error in (12, -12):
        await hold(dut, 13, 1)
        await hold(dut, error, 63)
        assert int(dut.locked.value) == 0
        await hold(dut, error, 1)
        assert int(dut.locked.value) == 1
    # |e| = 3.25 breaks the run
    await hold(dut, -13, 1)
    assert int(dut.locked.value) == 0


@cocotb.test()
async def lost_after_4_wide_cycles(dut):
    await setup(dut)
    dut.active.value = 1
    for error in (60, -60, 124):
        await hold(dut, 0, 2)
        await hold(dut, error, 3)
        assert int(dut.lost.value) == 0
        await hold(dut, error, 1)
        assert int(dut.lost.value) == 1
    await hold(dut, 59, 10)
    assert int(dut.lost.value) == 0


@cocotb.test()
async def lost_after_16_cycles_at_a_rail(dut):
    await setup(dut)
    dut.active.value = 1
    for rail in (0, 255):
        await hold(dut, 0, 2)
        await hold(dut, 0, 15, fine=rail)
        assert int(dut.lost.value) == 0
        await hold(dut, 0, 1, fine=rail)
        assert int(dut.lost.value) == 1
    await hold(dut, 0, 20, fine=254)
    assert int(dut.lost.value) == 0


@cocotb.test()
async def open_loop_clears(dut):
    await setup(dut)
    await hold(dut, 0, 100)
    assert int(dut.locked.value) == 0
    dut.active.value = 1
    await hold(dut, 0, 64)
    assert int(dut.locked.value) == 1
    dut.active.value = 0
    await hold(dut, 0, 1)
    assert int(dut.locked.value) == 0
