import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer


class Counts:
    """Answers fcount by what trim selects: ring length or fine code."""

    def __init__(self, dut, long_ring, short_ring, low, high, codes):
        self.dut = dut
        self.table = {("ring", 0): long_ring, ("ring", 1): short_ring, ("fine", codes[0]): low,
                      ("fine", codes[1]): high}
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


async def trim_run(dut, n, long_ring, short_ring, low, high, kdco_expect=26, cal_count=None,
                   codes=(64, 192), manual=None):
    """cal_count defaults to the target 16 N, which predicts the lock code 128."""
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.run.value = 1
    dut.start_ring.value = 0
    dut.start_fine.value = 0
    dut.n.value = n
    dut.count.value = 0
    dut.cal_count.value = 16 * n if cal_count is None else cal_count
    dut.manual.value = manual is not None
    dut.manual_fine.value = manual or 0
    dut.kdco_expect.value = kdco_expect
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    counts = Counts(dut, long_ring, short_ring, low, high, codes)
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
    assert counts.gates == [(("ring", 0), 32), (("ring", 1), 32), (("fine", codes[0]), 192),
                            (("fine", codes[1]), 192)], counts.gates
    assert int(dut.predicted.value) == (codes[0] + codes[1]) // 2
    compute = counts.done_at - counts.last_read
    assert compute <= 24, f"gain computation took {compute} cycles"
    return {"kp": int(dut.kp.value), "lock_code": int(dut.lock_code.value),
            "fail_kdco": int(dut.fail_kdco.value), "fail_ring": int(dut.fail_ring.value)}


@cocotb.test()
async def kp_worked_example(dut):
    """N = 32, rings 447 and 896, fine counts 3035 and 3109.

    KDCO = 2 x 74 / (192 x 10 ns x 128) = 0.602 MHz/LSB, t_res = 1.12 x 2 x 449 x 10 ns
    / (896 x 447) = 25.1 ps, f = 3.2 GHz, so Kp = 512 x 0.042 x 32 x 25.1 ps /
    (0.602 MHz x (10 ns)^2) = 287.3 in 2^-10, rounded to 287. The target 96 x 32 = 3072
    lies 37 counts above the low count, 64 codes above code 64, so the lock code is 128.
    """
    result = await trim_run(dut, 32, 447, 896, 3035, 3109)
    assert result == {"kp": 287, "lock_code": 128, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kp_halves_with_twice_the_kdco(dut):
    """Twice the count difference (148) gives Kp 143.6, so 144, and the lock code 64 + 32 = 96."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3183)
    assert result == {"kp": 144, "lock_code": 96, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kp_follows_ratio_and_step(dut):
    """N = 20 and rings 300 and 580 (t_res 37.1 ps): Kp = 16 x 289.3 x 20 x 128 x 280 /
    (580 x 300 x 74) = 257.7, so 258. The low count 2000 lies 80 above the target 1920,
    so the lock code is 64 - 80 x 128 / 74 = -74, clamped to 0."""
    result = await trim_run(dut, 20, 300, 580, 2000, 2074)
    assert result == {"kp": 258, "lock_code": 0, "fail_kdco": 0, "fail_ring": 0}, result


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
    """With the floor off, a difference of one count asks for Kp 21258, held at 1023, and the
    lock code runs off the top."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3036, kdco_expect=0)
    assert result == {"kp": 1023, "lock_code": 255, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def counts_around_predicted_code(dut):
    """The chosen code read 509 against the target 512, 3 counts slow, which at 5 codes a count
    predicts 143. The counts are taken at 79 and 207, and the target lies 37 of 74 counts
    above the lower one, so the lock code is 79 + 64 = 143. Kp is as in the worked example."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3109, cal_count=509, codes=(79, 207))
    assert result == {"kp": 287, "lock_code": 143, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def prediction_clamped_low(dut):
    """20 counts fast predicts 128 - 100 = 28, clamped to 64, so the counts run at 0 and 128.
    The target lies 10 counts above the lower one, 10 x 128 / 74 = 17.3 codes, so 17."""
    result = await trim_run(dut, 32, 447, 896, 3062, 3136, cal_count=532, codes=(0, 128))
    assert result == {"kp": 287, "lock_code": 17, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def prediction_clamped_high(dut):
    """20 counts slow predicts 228, clamped to 191, so the counts run at 127 and 255. The target
    lies 70 counts above the lower one, 121.1 codes, so the lock code is 127 + 121 = 248."""
    result = await trim_run(dut, 32, 447, 896, 3002, 3076, cal_count=492, codes=(127, 255))
    assert result == {"kp": 287, "lock_code": 248, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def manual_code_centres_counts(dut):
    """With manual codes the count of the search is stale (0 here), and the counts are taken
    around the manual fine code 100, at 36 and 164. The target lies 37 of 74 counts above the
    lower one, so the lock code is 100."""
    result = await trim_run(dut, 32, 447, 896, 3035, 3109, cal_count=0, codes=(36, 164), manual=100)
    assert result == {"kp": 287, "lock_code": 100, "fail_kdco": 0, "fail_ring": 0}, result


@cocotb.test()
async def kp_smallest_gain(dut):
    """The smallest gain of the plan's range: N = 20, rings 416 and 777 (t_res 25.0 ps) and
    160 counts over 128 codes (KDCO 1.30 MHz/LSB) give Kp = 16 x 289.3 x 20 x 128 x 361 /
    (777 x 416 x 160) = 82.73, so 83, 0.3% off. The target 1920 lies 20 counts above the
    low count, so the lock code is 64 + 16 = 80."""
    result = await trim_run(dut, 20, 416, 777, 1900, 2060)
    assert result == {"kp": 83, "lock_code": 80, "fail_kdco": 0, "fail_ring": 0}, result
