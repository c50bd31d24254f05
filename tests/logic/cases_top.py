import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import harness
from harness import (AUTO_RELOCK, CAL_COUNT, CAL_HB, CAL_LB, CONTROL, DITHER_STOP, ENABLE,
                     GAIN_OVERRIDE, GAIN_OVERRIDE_ON, GAINS, MANUAL, MANUAL_MODE, RATIO, STATUS,
                     TIMING, TRIM_CODES, Apb, after_edge, field, state_name)
from world import COUNT_HZ, Record, World, linear_table, start

# Worked by hand in the docstring of afc_hand_worked.
WORLD_A_LOW = linear_table(424, 6)
WORLD_A_HIGH = linear_table(656, 8)


def world_a(**changes):
    return World(low=list(WORLD_A_LOW), high=list(WORLD_A_HIGH), **changes)


def stuck(count):
    return [count * COUNT_HZ] * 32


DEAD = [0.0] * 32


async def bring_up(dut, world, ratio, control=ENABLE | AUTO_RELOCK, before=()):
    await harness.start_clock(dut)
    await harness.reset(dut)
    record = Record()
    driver = start(dut, world, record)
    apb = Apb(dut)
    assert await apb.write(RATIO, ratio) == 0
    for address, value in before:
        await apb.write(address, value)
    await apb.write(CONTROL, control)
    return apb, record, driver


async def wait_state(dut, names, limit):
    for cycle in range(limit):
        if state_name(dut) in names:
            return cycle
        await after_edge(dut)
    raise AssertionError(f"state {state_name(dut)} after {limit} cycles, waiting for {names}")


async def calibration(apb):
    lb = await apb.read(CAL_LB)
    hb = await apb.read(CAL_HB)
    status = await apb.read(STATUS)
    return {
        "code_lb": field(lb, 0, 5), "dead_lb": field(lb, 7, 1), "error_lb": field(lb, 16, 13),
        "code_hb": field(hb, 0, 5), "dead_hb": field(hb, 7, 1), "error_hb": field(hb, 16, 13),
        "band": field(status, 6, 1), "cause": field(status, 8, 3), "state": field(status, 0, 4),
        "lock": field(status, 4, 1), "lost": field(status, 5, 1),
    }


def dco_gates(record):
    return [(source, cycles, total) for source, cycles, total in record.gates if source[0] == "dco"]


def check_no_faults(record):
    assert not record.faults, record.faults[:5]


async def lock_from_calibration(dut, limit=3000):
    """Cycles from the start of CAL_LB to LOCKED."""
    await wait_state(dut, ["CAL_LB"], 400)
    return await wait_state(dut, ["LOCKED"], limit)


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Unknown inputs during reset, then a full calibration and lock, every output known.

    This case runs first, so no earlier case has left a value in a flop that reset
    misses."""
    await harness.start_clock(dut)
    dut.rst_n.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "therm", "fc_a", "fc_b"):
        getattr(dut, name).value = "x" * len(getattr(dut, name))
    await Timer(1, unit="ns")
    unknown = harness.unknown_bits(dut)
    await after_edge(dut, 4)
    unknown += harness.unknown_bits(dut)

    harness.quiet_inputs(dut, harness.MID_THERM)
    dut.rst_n.value = 1
    record = Record()
    start(dut, world_a(), record)
    apb = Apb(dut)
    await apb.write(RATIO, 25)
    await apb.write(CONTROL, ENABLE | AUTO_RELOCK)
    for _ in range(2500):
        await after_edge(dut)
        unknown += harness.unknown_bits(dut)

    report = os.environ.get("LOGIC_UNKNOWN_REPORT")
    if report:
        Path(report).write_text(f"{unknown}\n")
    assert unknown == 0, f"{unknown} unknown output bits"
    assert state_name(dut) == "LOCKED", state_name(dut)
    check_no_faults(record)


@cocotb.test()
async def afc_hand_worked(dut):
    """Low band 424 - 6c counts, high band 656 - 8c, N = 25, target 400.

    Low band: code 16 reads 328 (slow, clear bit 4), 8 reads 376 (slow), 4 reads 400
    (not fast, clear bit 2), 2 reads 412 (fast, keep bit 1), 3 reads 406 (fast, keep
    bit 0), and the sixth count at 3 reads 406. The least error is 0 at code 4, not
    the last code. High band: 16, 24, 28, 30, 31 read 528, 464, 432, 416, 408 and the
    sixth count at 31 reads 408, so the least error is 8 at code 31. The low band is
    chosen.
    """
    apb, record, _ = await bring_up(dut, world_a(), 25)
    await wait_state(dut, ["SELECT", "CAL_FAIL"], 800)
    result = await calibration(apb)
    assert (result["code_lb"], result["error_lb"], result["dead_lb"]) == (4, 0, 0), result
    assert (result["code_hb"], result["error_hb"], result["dead_hb"]) == (31, 8, 0), result
    assert result["band"] == 0 and result["cause"] == 0, result

    gates = dco_gates(record)
    sums = [total for _, _, total in gates]
    assert sums == [328, 376, 400, 412, 406, 406, 528, 464, 432, 416, 408, 408], sums
    assert all(cycles == 32 for _, cycles, _ in gates), gates
    assert [source[1] for source, _, _ in gates] == [0] * 6 + [1] * 6

    cycles = await wait_state(dut, ["LOCKED", "CAL_FAIL"], 3000)
    assert state_name(dut) == "LOCKED"
    assert record.closing_n == [25], record.closing_n
    start = record.states.index(2)
    total = len(record.states) - start
    assert total <= 2000, f"lock {total} cycles after calibration start"
    assert int(dut.lock.value) == 1

    # G = 0.042 with KDCO 0.5 MHz, t_res 25 ps and N = 25 needs Kp = 268.8 in 2^-10. The
    # counts of the world are whole, so the trim gets within 2%.
    gains = await apb.read(GAINS)
    kp, ki = field(gains, 0, 10), field(gains, 16, 10)
    assert abs(kp - 268.8) <= 0.02 * 268.8 and ki == kp, (kp, ki)
    codes = await apb.read(TRIM_CODES)
    predicted, lock_code = field(codes, 0, 8), field(codes, 8, 8)
    assert predicted == 128 and abs(lock_code - 128) <= 1, (predicted, lock_code)
    dut._log.info("kp %d, lock code %d, locked %d cycles after SELECT, %d after CAL_LB",
                  kp, lock_code, cycles, total)
    dut._log.info("errors after closing: %s", record.errors[:80])
    check_no_faults(record)


@cocotb.test()
async def ratio_31_counts_in_divide_by_4(dut):
    """N = 31 (S = 3): every gate runs with restart high and s = 0.

    The low band tops out at 424 counts against 496, so the high band wins at code
    20 (656 - 160 = 496, error 0), visited third of six. The loop then closes with
    P - 1 = 6 and S = 3.
    """
    apb, record, _ = await bring_up(dut, world_a(), 31, ENABLE | AUTO_RELOCK | DITHER_STOP)
    cycles = await lock_from_calibration(dut)
    result = await calibration(apb)
    assert (result["code_hb"], result["error_hb"]) == (20, 0), result
    assert (result["code_lb"], result["error_lb"]) == (0, 72), result
    assert result["band"] == 1, result
    assert record.closing_n == [31], record.closing_n
    assert int(dut.pm1.value) == 6 and int(dut.s.value) == 3
    dut._log.info("locked %d cycles after calibration start", cycles)
    check_no_faults(record)


@cocotb.test()
async def lock_at_every_ratio(dut):
    """Each ratio from 20 to 32 is written in lock, recalibrated and locked again.

    World A covers 20 to 26 with the low band and 26 to 32 with the high band. Every
    gate is checked for restart high and s = 0, and every closing restart for N.
    """
    apb, record, _ = await bring_up(dut, world_a(), 20)
    await wait_state(dut, ["LOCKED"], 3000)
    worst = 0
    for ratio in range(21, 33):
        await apb.write(RATIO, ratio)
        await wait_state(dut, ["CAL_LB"], 5)
        cycles = await wait_state(dut, ["LOCKED", "CAL_FAIL"], 3000)
        assert state_name(dut) == "LOCKED", (ratio, state_name(dut))
        worst = max(worst, cycles)
    assert record.closing_n == list(range(20, 33)), record.closing_n
    dut._log.info("slowest lock %d cycles after calibration start", worst)
    check_no_faults(record)


@cocotb.test()
async def start_in_wrong_sign_band(dut):
    """The first divider edge comes 0.6 of a reference period early, so div has already
    fallen when the reference samples it and the TDC reads late, the wrong sign. The
    loop must slip one cycle and lock within the acquisition time."""
    apb, record, driver = await bring_up(dut, world_a(), 25)
    driver.offset_cycles = -0.6 * 25
    await wait_state(dut, ["ACQUIRE"], 2000)
    await wait_state(dut, ["LOCKED", "LOST"], 2100)
    assert state_name(dut) == "LOCKED", state_name(dut)
    assert record.errors[0] == -31, record.errors[:5]
    check_no_faults(record)


@cocotb.test()
async def tie_goes_to_low_band(dut):
    """Low band 580 - 6c, high band 642 - 8c, N = 30, target 480.

    Low band: 16, 24, 20, 18, 17 read 484, 436, 460, 472, 478, sixth at 16 (484),
    least error 2 at code 17. High band: 16, 24, 20, 22, 21 read 514, 450, 482, 466,
    474, sixth at 20 (482), least error 2 at code 20. Equal errors choose the low band.
    """
    world = World(low=linear_table(580, 6), high=linear_table(642, 8))
    apb, record, _ = await bring_up(dut, world, 30)
    await wait_state(dut, ["SELECT", "CAL_FAIL"], 800)
    result = await calibration(apb)
    assert (result["code_lb"], result["error_lb"]) == (17, 2), result
    assert (result["code_hb"], result["error_hb"]) == (20, 2), result
    assert result["band"] == 0, result
    await after_edge(dut, 2)
    assert int(dut.en_lb.value) == 1 and int(dut.en_hb.value) == 0 and int(dut.sel.value) == 0
    assert int(dut.coarse.value) == 17
    check_no_faults(record)


@cocotb.test()
async def dead_by_zero_count(dut):
    """A low band that never oscillates reads zero and is dead; the high band wins at 31."""
    world = World(low=list(DEAD), high=list(WORLD_A_HIGH))
    apb, record, _ = await bring_up(dut, world, 25)
    await wait_state(dut, ["SELECT", "CAL_FAIL"], 800)
    result = await calibration(apb)
    assert result["dead_lb"] == 1 and result["dead_hb"] == 0, result
    assert result["band"] == 1 and result["code_hb"] == 31 and result["error_hb"] == 8, result
    check_no_faults(record)


@cocotb.test()
async def dead_by_constant_count(dut):
    """A high band stuck at the target count (400) moves less than the floor and is dead.

    Were it live, its error of 0 would beat the low band (427 - 6c), whose least
    error is 3 at code 4.
    """
    world = World(low=linear_table(427, 6), high=stuck(400))
    apb, record, _ = await bring_up(dut, world, 25)
    await wait_state(dut, ["SELECT", "CAL_FAIL"], 800)
    result = await calibration(apb)
    assert result["dead_hb"] == 1 and result["dead_lb"] == 0, result
    assert result["band"] == 0 and (result["code_lb"], result["error_lb"]) == (4, 3), result
    check_no_faults(record)


@cocotb.test()
async def both_dead(dut):
    """No live DCO ends in CAL_FAIL with cause 2, the loop open and no lock."""
    world = World(low=list(DEAD), high=stuck(400))
    apb, record, _ = await bring_up(dut, world, 25)
    await wait_state(dut, ["CAL_FAIL"], 800)
    await check_stays_open(dut, 300)
    result = await calibration(apb)
    assert result["cause"] == 2 and result["lock"] == 0, result
    check_no_faults(record)


async def check_stays_open(dut, cycles):
    for _ in range(cycles):
        await after_edge(dut)
        assert state_name(dut) == "CAL_FAIL"
        assert int(dut.lock.value) == 0 and int(dut.restart.value) == 1


@cocotb.test()
async def target_outside_both_bands(dut):
    """N = 20 (320 counts) below both bands: least errors 156 and 232, over the limit of 7."""
    world = World(low=linear_table(600, 4), high=linear_table(800, 8))
    apb, record, _ = await bring_up(dut, world, 20)
    await wait_state(dut, ["CAL_FAIL"], 800)
    await check_stays_open(dut, 300)
    result = await calibration(apb)
    assert (result["code_lb"], result["error_lb"]) == (31, 156), result
    assert result["cause"] == 1 and result["lock"] == 0, result
    check_no_faults(record)


@cocotb.test()
async def kdco_too_small(dut):
    """A fine gain of 20 kHz per LSB gives about 2 counts over 128 codes, under 15."""
    world = world_a(kdco_low=0.02e6)
    apb, record, _ = await bring_up(dut, world, 25)
    await wait_state(dut, ["CAL_FAIL", "ACQUIRE"], 2000)
    await check_stays_open(dut, 100)
    result = await calibration(apb)
    assert result["cause"] == 3, result
    check_no_faults(record)


@cocotb.test()
async def ratio_writes(dut):
    """Refused ratios keep the old one; a valid write restarts calibration."""
    await harness.start_clock(dut)
    await harness.reset(dut)
    record = Record()
    start(dut, world_a(), record)
    apb = Apb(dut)

    for refused in (0, 19, 33, 63):
        await apb.write(RATIO, refused)
        value = await apb.read(RATIO)
        assert field(value, 0, 6) == 32 and field(value, 8, 1) == 1, (refused, hex(value))
    await apb.write(RATIO, 25)
    value = await apb.read(RATIO)
    assert field(value, 0, 6) == 25 and field(value, 8, 1) == 0, hex(value)

    # in BIAS_UP a write changes only the ratio
    await apb.write(TIMING, (await apb.read(TIMING) & ~0xFF) | 200)
    await apb.write(CONTROL, ENABLE | AUTO_RELOCK)
    await wait_state(dut, ["BIAS_UP"], 10)
    await apb.write(RATIO, 24)
    assert state_name(dut) == "BIAS_UP"
    await wait_state(dut, ["CAL_LB"], 250)
    await after_edge(dut, 2)
    assert field(await apb.read(CAL_COUNT), 16, 10) == 16 * 24

    # during calibration a write starts over at CAL_LB with the new target
    await wait_state(dut, ["CAL_HB"], 400)
    await apb.write(RATIO, 25)
    await after_edge(dut)
    assert state_name(dut) == "CAL_LB", state_name(dut)
    assert field(await apb.read(CAL_COUNT), 16, 10) == 16 * 25

    # and during the trim counts, which stop at once
    await wait_state(dut, ["TRIM"], 1000)
    await after_edge(dut, 50)
    await apb.write(RATIO, 25)
    await after_edge(dut)
    assert state_name(dut) == "CAL_LB", state_name(dut)

    # in lock a refused write changes nothing, a valid one recalibrates
    await wait_state(dut, ["LOCKED"], 3000)
    await apb.write(RATIO, 40)
    await after_edge(dut, 5)
    assert state_name(dut) == "LOCKED"
    assert field(await apb.read(RATIO), 0, 9) == (1 << 8) | 25
    await apb.write(RATIO, 26)
    await after_edge(dut)
    assert state_name(dut) == "CAL_LB", state_name(dut)
    await wait_state(dut, ["LOCKED"], 3000)
    assert record.closing_n[-1] == 26, record.closing_n
    check_no_faults(record)


@cocotb.test()
async def disable_midway(dut):
    """Clearing enable in CAL_HB or TRIM stops every count and powers down; enable restarts."""
    apb, record, _ = await bring_up(dut, world_a(), 25)
    for state in ("CAL_HB", "TRIM"):
        await wait_state(dut, [state], 2000)
        await after_edge(dut, 30)
        await apb.write(CONTROL, 0)
        await after_edge(dut, 2)
        for _ in range(250):
            assert state_name(dut) == "OFF"
            assert (int(dut.fc_gate.value), int(dut.ring_en.value), int(dut.bias_en.value)) == (0, 0, 0)
            assert (int(dut.en_lb.value), int(dut.en_hb.value), int(dut.restart.value)) == (0, 0, 1)
            await after_edge(dut)
        await apb.write(CONTROL, ENABLE | AUTO_RELOCK)
    await wait_state(dut, ["LOCKED"], 3000)
    assert record.closing_n == [25], record.closing_n
    check_no_faults(record)


@cocotb.test()
async def lock_loss_and_relock(dut):
    """A 2% jump of the DCO in lock is lost, flagged and recalibrated."""
    world = world_a()
    apb, record, _ = await bring_up(dut, world, 25)
    await wait_state(dut, ["LOCKED"], 4000)
    await after_edge(dut, 20)
    assert int(dut.lock.value) == 1

    world.low = [value * 1.02 for value in world.low]
    await wait_state(dut, ["LOST"], 400)
    assert int(dut.lock.value) == 0
    await wait_state(dut, ["CAL_LB"], 5)
    await wait_state(dut, ["LOCKED"], 4000)
    status = await apb.read(STATUS)
    assert field(status, 5, 1) == 1, hex(status)
    await apb.write(STATUS, 1 << 5)
    assert field(await apb.read(STATUS), 5, 1) == 0

    # without auto-relock the sequencer waits in LOST
    await apb.write(CONTROL, ENABLE)
    world.low = [value * 1.02 for value in world.low]
    await wait_state(dut, ["LOST"], 400)
    for _ in range(200):
        await after_edge(dut)
        assert state_name(dut) == "LOST" and int(dut.lock.value) == 0
    check_no_faults(record)


@cocotb.test()
async def manual_codes_and_gain_override(dut):
    """Manual band 1, coarse 20 and preset 128 at N = 31 skip the search; Kp 192, Ki 80 are used."""
    manual = 1 | (20 << 8) | (128 << 16)
    apb, record, _ = await bring_up(
        dut, world_a(), 31, ENABLE | MANUAL_MODE | GAIN_OVERRIDE_ON,
        before=[(MANUAL, manual), (GAIN_OVERRIDE, 192 | (80 << 16))])
    await wait_state(dut, ["SELECT"], 200)
    await wait_state(dut, ["LOCKED", "CAL_FAIL"], 3000)
    assert state_name(dut) == "LOCKED"
    gains = await apb.read(GAINS)
    assert (field(gains, 0, 10), field(gains, 16, 10)) == (192, 80), hex(gains)
    assert int(dut.coarse.value) == 20 and int(dut.sel.value) == 1 and int(dut.en_hb.value) == 1
    gates = dco_gates(record)
    assert [cycles for _, cycles, _ in gates] == [192, 192], gates
    assert [source[5] for source, _, _ in gates] == [64, 192], gates
    assert record.closing_n == [31]
    check_no_faults(record)


async def relock(dut, limit=3000):
    """Cycles until lock falls, and then until LOCKED again."""
    await wait_state(dut, ["SELECT", "CAL_LB", "LOST"], 50)
    return await wait_state(dut, ["LOCKED", "CAL_FAIL"], limit)


def manual_word(coarse, fine=128, band=0):
    return band | (coarse << 8) | (fine << 16)


@cocotb.test()
async def manual_coarse_written_in_lock(dut):
    """Manual codes lock the low band at coarse 4, N = 25, and then coarse 5 is written.

    Coarse 5 runs 37.5 MHz (1.5%) slow at fine 128 and on target at fine 203, which is written
    with it as the preset. The new codes must reach the DCO on the edge on which lock falls and
    the loop starts over from SELECT, and the loop must lock again at coarse 5. The same codes
    written again change nothing.
    """
    apb, record, _ = await bring_up(dut, world_a(), 25, ENABLE | AUTO_RELOCK | MANUAL_MODE,
                                    before=[(MANUAL, manual_word(4))])
    await wait_state(dut, ["LOCKED", "CAL_FAIL"], 3000)
    assert state_name(dut) == "LOCKED" and int(dut.coarse.value) == 4
    await after_edge(dut, 20)

    await apb.write(MANUAL, manual_word(5, 203))
    await relock(dut)
    assert state_name(dut) == "LOCKED", state_name(dut)
    assert int(dut.coarse.value) == 5 and int(dut.sel.value) == 0

    # the same codes written again change nothing
    await apb.write(MANUAL, manual_word(5, 203))
    for _ in range(40):
        await after_edge(dut)
        assert state_name(dut) == "LOCKED"
    assert record.closing_n == [25, 25], record.closing_n
    check_no_faults(record)
    assert record.lock_offset < 0.005, record.lock_offset


@cocotb.test()
async def manual_bit_set_in_lock(dut):
    """Calibration locks the low band at coarse 4, N = 25, and then manual coarse 5 is turned on,
    with the preset of fine 203 on which coarse 5 is on target.

    Manual codes written while the manual bit is clear change nothing. Setting the bit must
    move the coarse code only with the restart from SELECT, and clearing it again
    recalibrates from CAL_LB back to coarse 4.
    """
    apb, record, _ = await bring_up(dut, world_a(), 25)
    await wait_state(dut, ["LOCKED", "CAL_FAIL"], 3000)
    assert state_name(dut) == "LOCKED" and int(dut.coarse.value) == 4
    await apb.write(MANUAL, manual_word(5, 203))
    for _ in range(40):
        await after_edge(dut)
        assert state_name(dut) == "LOCKED" and int(dut.coarse.value) == 4

    await apb.write(CONTROL, ENABLE | AUTO_RELOCK | MANUAL_MODE)
    await relock(dut)
    assert state_name(dut) == "LOCKED", state_name(dut)
    assert int(dut.coarse.value) == 5, int(dut.coarse.value)

    await apb.write(CONTROL, ENABLE | AUTO_RELOCK)
    await relock(dut)
    assert state_name(dut) == "LOCKED", state_name(dut)
    assert int(dut.coarse.value) == 4, int(dut.coarse.value)
    assert record.closing_n == [25, 25, 25], record.closing_n
    check_no_faults(record)
    assert record.lock_offset < 0.005, record.lock_offset
