import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer


class Counts:
    """Answers fcount by what trim selects: ring length or fine code."""

    def __init__(self, dut, long_ring, short_ring, low, high):
        self.dut = dut
        self.table = {("ring", 0): long_ring, ("ring", 1): short_ring, ("fine", 64): low,
                      ("fine", 192): high}
        self.gates = []
        self.done_at = None
        self.last_read = None

    async def run(self):
        dut = self.dut
        key, gating, length, cycle = None, False, 0, 0
        while True:
            await RisingEdge(dut.clk)
            await Timer(1, unit="ns")
            cycle += 1
            if int(dut.fc_gate.value):
                if int(dut.ring_en.value):
                    assert not int(dut.counting.value)
                    key = ("ring", int(dut.ring_half.value))
                else:
                    assert int(dut.counting.value)
                    key = ("fine", int(dut.fine_code.value))
                length += 1
                gating = True
                assert not int(dut.fc_clear.value)
            elif gating:
                self.gates.append((key, length))
                gating, length = False, 0
                self.last_read = cycle
            if int(dut.done.value):
                self.done_at = cycle
            dut.count.value = self.table.get(key, 0)


async def trim_run(dut, n, long_ring, short_ring, low, high, kdco_expect=26):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.run.value = 1
    dut.start_ring.value = 0
    dut.start_fine.value = 0
    dut.n.value = n
    dut.count.value = 0
    dut.kdco_expect.value = kdco_expect
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    counts = Counts(dut, long_ring, short_ring, low, high)
    cocotb.start_soon(counts.run())
    for start in (dut.start_ring, dut.start_fine):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        start.value = 1
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        start.value = 0
        for _ in range(500):
            await RisingEdge(dut.clk)
            if int(dut.done.value):
                break
        else:
            raise AssertionError("trim never finished")
    await Timer(2, unit="ns")
    assert counts.gates == [(("ring", 0), 32), (("ring", 1), 32), (("fine", 64), 192),
                            (("fine", 192), 192)], counts.gates
    compute = counts.done_at - counts.last_read
    assert compute <= 24, f"gain computation took {compute} cycles"
    return {"kp": int(dut.kp.value), "lock_code": int(dut.lock_code.value),
            "fail_kdco": int(dut.fail_kdco.value), "fail_ring": int(dut.fail_ring.value)}


@cocotb.test()
async def kp_worked_example(dut):
    """N = 32, rings 447 and 896, fine counts 3035 and 3109.

    KDCO = 2 x 74 / (192 x 10 ns x 128) = 0.602 MHz/LSB, t_res = 1.12 x 2 x 449 x 10 ns
    / (896 x 447) = 25.1 ps, f = 3.2 GHz, so Kp = 32 x 0.042 x 32 x 25.1 ps /
    (0.602 MHz x (10 ns)^2) = 17.9, rounded to 18. The target 96 x 32 = 3072 lies
    37 counts above the low count, 64 codes above code 64, so the lock code is 128.
    """
    result = await trim_run(dut, 32, 447, 896, 3035, 3109)
    assert result == {"kp": 18, "lock_code": 128, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kp_halves_with_twice_the_kdco(dut):
    """Twice the count difference (148) gives Kp 9.0 and the lock code 64 + 32 = 96."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3183)
    assert result == {"kp": 9, "lock_code": 96, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kp_follows_ratio_and_step(dut):
    """N = 20 and rings 300 and 580 (t_res 37.1 ps): Kp = 289.3 x 20 x 128 x 280 /
    (580 x 300 x 74) = 16.1, so 16. The low count 2000 lies 80 above the target 1920,
    so the lock code is 64 - 80 x 128 / 74 = -74, clamped to 0."""
    result = await trim_run(dut, 20, 300, 580, 2000, 2074)
    assert result == {"kp": 16, "lock_code": 0, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kdco_floor(dut):
    """At N = 32 the floor is a quarter of 96 x 32 x 26 / 1024 = 78, so 19 counts fail."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3054)
    assert result["fail_kdco"] == 1, result


@cocotb.test()
async def kdco_floor_met(dut):
    """20 counts (80 against 78) pass."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3055)
    assert result["fail_kdco"] == 0, result


@cocotb.test()
async def ring_counts_swapped(dut):
    """A short ring that counts less than the long one can't give t_res."""
    result = await trim_run(dut, 32, 896, 447, 3035, 3109)
    assert result["fail_ring"] == 1, result


@cocotb.test()
async def kp_saturates(dut):
    """With the floor off, a difference of one count asks for Kp 1329, held at 255, and the
    lock code runs off the top."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3036, kdco_expect=0)
    assert result == {"kp": 255, "lock_code": 255, "fail_kdco": 0, "fail_ring": 0}, result
