import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from adpll.cosim import ApbMaster, quiet_inputs

PERIOD_NS = 10
SETTLE_NS = 1   # inputs change this long after the rising edge
MID_THERM = (1 << 16) - 1

# REGISTER OFFSETS
CONTROL = 0x00
RATIO = 0x04
STATUS = 0x08
CAL_LB = 0x0C
CAL_HB = 0x10
CAL_COUNT = 0x14
RING_COUNT = 0x18
FINE_COUNT = 0x1C
GAINS = 0x20
MANUAL = 0x24
GAIN_OVERRIDE = 0x28
TIMING = 0x2C
LIMITS = 0x30
TRIM_CODES = 0x34

ENABLE = 1 << 0
AUTO_RELOCK = 1 << 1
DITHER_STOP = 1 << 2
MANUAL_MODE = 1 << 3
GAIN_OVERRIDE_ON = 1 << 4

STATES = ["OFF", "BIAS_UP", "CAL_LB", "CAL_HB", "SELECT", "TDC_CAL", "TRIM",
          "ACQUIRE", "LOCKED", "LOST", "CAL_FAIL"]

OUTPUTS = ["bias_en", "en_lb", "en_hb", "sel", "coarse", "fine_therm", "fine_bin", "pm1", "s",
           "restart", "ring_en", "ring_half", "fc_sel", "fc_gate", "fc_clear", "dither", "lock",
           "prdata", "pready", "pslverr"]


def field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


def state_name(dut):
    return STATES[int(dut.control.state.value)]


def unknown_bits(dut, names=OUTPUTS):
    """Number of output bits that are x or z."""
    total = 0
    for name in names:
        text = str(getattr(dut, name).value).lower()
        total += sum(1 for bit in text if bit not in "01")
    return total


async def start_clock(dut):
    cocotb.start_soon(Clock(dut.ckr, PERIOD_NS, unit="ns").start())


async def after_edge(dut, cycles=1):
    for _ in range(cycles):
        await RisingEdge(dut.ckr)
    await Timer(SETTLE_NS, unit="ns")


async def reset(dut):
    dut.rst_n.value = 0
    quiet_inputs(dut, MID_THERM)
    await after_edge(dut, 3)
    dut.rst_n.value = 1
    await after_edge(dut, 3)


class Apb(ApbMaster):
    """APB3 master on the free-running clock, so a world model keeps stepping.

    Bus changes are made 1 ns after a rising edge and the response is read on the falling edge.
    """

    async def bus_cycle(self, action, first=False):
        if not first:
            await after_edge(self.dut)
        await action()

    async def settle(self):
        await FallingEdge(self.dut.ckr)

    async def write(self, address, data):
        _, error = await self.transfer(address, data)
        return error

    async def read(self, address):
        value, _ = await self.transfer(address)
        return value
