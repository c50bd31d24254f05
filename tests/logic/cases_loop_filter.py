import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

SEED = 0x0001


def lfsr_codes(count, state=SEED):
    """x^15 + x^14 + 1, four shifts a cycle, low nibble out."""
    codes = []
    for _ in range(count):
        for _ in range(4):
            state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
        codes.append(state & 0xF)
    return codes


def therm(ones):
    return (1 << ones) - 1


async def edge(dut):
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")


async def setup(dut, stop=0, kp=0, ki=0):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.therm.value = therm(16)
    dut.kp.value = kp
    dut.ki.value = ki
    dut.load.value = 1
    dut.preset_fine.value = 128
    dut.dither_stop.value = stop
    await Timer(25, unit="ns")
    dut.rst_n.value = 1


@cocotb.test()
async def lfsr_sequence(dut):
    await setup(dut)
    seen = [int(dut.dither.value)]
    for _ in range(600):
        await edge(dut)
        seen.append(int(dut.dither.value))
    expected = lfsr_codes(600)
    starts = [start for start in range(4) if seen[start:start + 500] == expected[:500]]
    assert starts, (seen[:20], expected[:20])
    assert set(seen) == set(range(16)), sorted(set(seen))

    # the reference sequence has the full period
    state, period = SEED, 0
    while True:
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
        period += 1
        if state == SEED:
            break
    assert period == 32767


@cocotb.test()
async def dither_stop_holds_zero(dut):
    await setup(dut)
    for _ in range(20):
        await edge(dut)
    dut.dither_stop.value = 1
    await edge(dut)
    for _ in range(50):
        await edge(dut)
        assert int(dut.dither.value) == 0


@cocotb.test()
async def error_less_quarter_dither(dut):
    """The sample of reference edge k was delayed by the code put out at edge k - 1.

    The thermometer word of edge k arrives 1 ns after edge k, and err_fine holds
    4 (2 ones - 31) - d(k - 1) after edge k + 2. One cycle either way, or a sign or
    scale slip, breaks the comparison because d changes every cycle.
    """
    await setup(dut, ki=1)
    dut.load.value = 0
    ones, dither, integral = {}, {}, {}
    for k in range(200):
        await edge(dut)
        ones[k] = (k * 7 + 3) % 33
        dut.therm.value = therm(ones[k])
        dither[k] = int(dut.dither.value)
        integral[k] = int(dut.integral.value)
        if k >= 4:
            expected = 4 * (2 * ones[k - 2] - 31) - dither[k - 3]
            got = dut.err_fine.value.to_signed()
            assert got == expected, (k, got, expected)
            # ki = 1 is 2^-18 fine LSB per quarter of e
            assert integral[k] - integral[k - 1] == -expected, (k, integral[k] - integral[k - 1])
    assert len({dither[k] for k in dither}) == 16
