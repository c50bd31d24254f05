import importlib
import os
import pickle
import traceback
from pathlib import Path

import numpy as np

import cocotb

from adpll import cosim

import model_world

STATES = ("OFF", "BIAS_UP", "CAL_LB", "CAL_HB", "SELECT", "TDC_CAL", "TRIM", "ACQUIRE", "LOCKED", "LOST",
          "CAL_FAIL")
LOCK_LIMIT = 4000            # cycles from enable
LOCK_US = 20.0               # from calibration start
KP_TOLERANCE = 0.04          # count quantisation of the trim and rounding of Kp
OPEN_CYCLES = 300


class CaseError(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseError(message)


class Watch(cosim.Driver):
    """The driver of the model bench, keeping the sequencer's state of every cycle."""

    def __init__(self, dut, world):
        super().__init__(dut, world)
        self.states = []

    async def step(self, before_rise=None):
        await super().step(before_rise)
        self.states.append(int(self.dut.ctrl.control.state.value))

    @property
    def state(self):
        return STATES[self.states[-1]] if self.states else "OFF"

    async def wait(self, names, limit):
        """Cycles until the state is one of names."""
        for cycle in range(limit):
            if self.state in names:
                return cycle
            await self.step()
        raise CaseError(f"still in {self.state} after {limit} cycles, waiting for {names}")

    async def hold(self, name, cycles):
        for _ in range(cycles):
            await self.step()
            check(self.state == name, f"left {name} for {self.state}")


# STEPS
async def bring_up(driver, ratio, auto_relock=1):
    await driver.reset()
    await driver.write("ratio", n=ratio)
    await driver.write("control", enable=1, auto_relock=auto_relock)


async def wait_lock(driver):
    await driver.wait(["LOCKED", "CAL_FAIL"], LOCK_LIMIT)
    check(driver.state == "LOCKED", f"ended in {driver.state}")


def entries(states, state):
    """Cycles at which the sequencer entered state."""
    return [index for index, value in enumerate(states)
            if value == STATES.index(state) and (index == 0 or states[index - 1] != value)]


def calibration_to_lock(states):
    """Cycles from the last entry to CAL_LB to the first LOCKED after it."""
    start = entries(states, "CAL_LB")[-1]
    return states.index(STATES.index("LOCKED"), start) - start


async def calibration(driver):
    lb, hb = await driver.read("cal_lb"), await driver.read("cal_hb")
    status, counts = await driver.read("status"), await driver.read("cal_count")
    gains, codes = await driver.read("gains"), await driver.read("trim_codes")
    return {
        "code_lb": lb["code"], "dead_lb": lb["dead"], "error_lb": lb["error"],
        "code_hb": hb["code"], "dead_hb": hb["dead"], "error_hb": hb["error"],
        "state": STATES[status["state"]], "lock": status["lock"], "lost": status["lost"],
        "band": "hb" if status["band"] else "lb", "cause": status["cause"],
        "count": counts["count"], "target": counts["target"], "kp": gains["kp"], "ki": gains["ki"],
        "predicted": codes["predicted"], "lock_code": codes["lock_code"],
    }


async def mean_fine(driver, cycles=256):
    codes = []
    for _ in range(cycles):
        await driver.step()
        check(driver.state == "LOCKED", f"lock dropped to {driver.state}")
        codes.append(driver.outputs["fine"])
    return float(np.mean(codes))


async def check_lock(driver, ratio, band=None):
    """Lock at ratio: divider, band, trim and the loop's own fine code."""
    if driver.state != "LOCKED":
        await wait_lock(driver)
    cycles = calibration_to_lock(driver.states)
    params, scale = driver.world.params, getattr(driver.world, "scale", 1.0)
    result = await calibration(driver)
    outputs = driver.outputs
    check(4 * (outputs["pm1"] + 1) + outputs["s"] == ratio, f"divider loaded {outputs['pm1']}, {outputs['s']}")
    check(result["target"] == 16 * ratio, f"target {result['target']}")
    if band:
        check(result["band"] == band, f"band {result['band']}")
    coarse = outputs["coarse"]
    table = params.dco[result["band"]]
    true_code = model_world.lock_code(table, coarse, ratio, scale)
    kp = model_world.ideal_kp(params, result["band"], coarse, ratio, scale)
    fine = await mean_fine(driver)

    # The prediction uses 5 codes a count, clamped so both counts stay in range.
    guess = 128 + round(5 * (16 * ratio - result["count"]))
    check(result["predicted"] == min(191, max(64, guess)), f"predicted {result['predicted']}, expected {guess}")
    check(abs(result["lock_code"] - true_code) <= 2, f"lock code {result['lock_code']} against {true_code:.1f}")
    check(abs(fine - true_code) <= 1.5, f"mean fine code {fine:.2f} against {true_code:.1f}")
    check(abs(result["kp"] / kp - 1) <= KP_TOLERANCE, f"Kp {result['kp']} against {kp:.1f}")
    check(result["ki"] == result["kp"], f"Ki {result['ki']} with Kp {result['kp']}")
    lock_us = cycles * params.t_ref * 1e6
    check(lock_us <= LOCK_US, f"lock {lock_us:.2f} us after calibration start")
    return {"lock_us": lock_us, "band": result["band"], "coarse": coarse, "fine_mean": fine,
            "true_code": true_code, "lock_code": result["lock_code"], "predicted": result["predicted"],
            "kp": result["kp"], "ideal_kp": kp}


async def check_fail(driver, cause):
    await driver.wait(["CAL_FAIL"], 1500)
    for _ in range(OPEN_CYCLES):
        await driver.step()
        check(driver.state == "CAL_FAIL", f"left CAL_FAIL for {driver.state}")
        check(driver.outputs["lock"] == 0 and driver.outputs["restart"] == 1, "loop closed in CAL_FAIL")
    result = await calibration(driver)
    check(result["cause"] == cause and result["lock"] == 0, f"cause {result['cause']}, expected {cause}")
    return result


# CASES
async def lock(driver, case):
    await bring_up(driver, case["ratio"])
    return await check_lock(driver, case["ratio"], case.get("band"))


async def fail(driver, case):
    await bring_up(driver, case["ratio"])
    result = await check_fail(driver, case["cause"])
    return {key: result[key] for key in ("code_lb", "error_lb", "dead_lb", "code_hb", "error_hb", "dead_hb")}


async def dead_one(driver, case):
    """One DCO dead and the other locks, whatever error the dead one seemed to give."""
    await bring_up(driver, case["ratio"])
    figures = await check_lock(driver, case["ratio"], case["band"])
    result = await calibration(driver)
    dead = "lb" if case["band"] == "hb" else "hb"
    check(result[f"dead_{dead}"] == 1 and result[f"dead_{case['band']}"] == 0,
          f"dead flags {result['dead_lb']}, {result['dead_hb']}")
    return figures


async def tie(driver, case):
    await bring_up(driver, case["ratio"])
    await driver.wait(["SELECT", "CAL_FAIL"], 800)
    result = await calibration(driver)
    check((result["code_lb"], result["error_lb"]) == case["lb"], f"low band {result['code_lb']}, {result['error_lb']}")
    check((result["code_hb"], result["error_hb"]) == case["hb"], f"high band {result['code_hb']}, {result['error_hb']}")
    check(result["band"] == "lb", "a tie went to the high band")
    await driver.step()
    outputs = driver.outputs
    check((outputs["en_lb"], outputs["en_hb"], outputs["sel"]) == (1, 0, 0), "high band powered after a tie")
    cycles = await driver.wait(["LOCKED", "CAL_FAIL"], LOCK_LIMIT)
    check(driver.state == "LOCKED", f"ended in {driver.state}")
    return {"cycles_after_select": cycles}


async def ratio_write(driver, case):
    """A valid ratio written in one state: only BIAS_UP and OFF keep their course."""
    world, state, old, new = driver.world, case["state"], case["ratio"], case["new"]
    auto_relock = int(state != "LOST")
    await driver.reset()
    await driver.write("ratio", n=old)
    if state == "OFF":
        await driver.write("ratio", n=new)
        await driver.hold("OFF", 20)
        await driver.write("control", enable=1, auto_relock=auto_relock)
    else:
        await driver.write("control", enable=1, auto_relock=auto_relock)
        if state == "LOST":
            await wait_lock(driver)
            world.scale = case["jump"]
        await driver.wait([state], 2500)
        written = len(driver.states)
        await driver.write("ratio", n=new)
        await driver.run(3)
        after = [STATES[index] for index in driver.states[written:]]
        if state == "BIAS_UP":
            check("CAL_LB" not in after, f"calibration started by a write in BIAS_UP: {after}")
        else:
            check(after[-1] == "CAL_LB", f"no restart at CAL_LB after a write in {state}: {after}")
            check((await calibration(driver))["target"] == 16 * new, "target not latched from the write")
        if state == "CAL_LB":
            # the search starts over, so all six counts follow the write
            await driver.wait(["CAL_HB"], 400)
            check(len(driver.states) - written >= 6 * 38, "the low-band search did not start over")
    if state == "CAL_FAIL":
        result = await check_fail(driver, case["cause"])
        check(result["target"] == 16 * new, f"target {result['target']} after the write")
        return {}
    figures = await check_lock(driver, new)
    starts = len(entries(driver.states, "CAL_LB"))
    check(starts == (1 if state in ("OFF", "BIAS_UP", "CAL_LB") else 2), f"{starts} calibrations")
    return figures


async def refused(driver, case):
    await bring_up(driver, case["ratio"])
    await wait_lock(driver)
    for value in case["values"]:
        await driver.write("ratio", n=value)
        readback = await driver.read("ratio")
        check((readback["n"], readback["error"]) == (case["ratio"], 1), f"ratio reads {readback} after {value}")
        check(driver.state == "LOCKED" and driver.outputs["lock"] == 1, f"{driver.state} after writing {value}")
    await driver.hold("LOCKED", 50)
    await driver.write("ratio", n=case["ratio"])
    check((await driver.read("ratio"))["error"] == 0, "a valid write left the error bit set")
    return {}


async def relock(driver, case):
    """Lost by a jump of the DCO, recalibrated with auto-relock, held in LOST without it."""
    world, ratio = driver.world, case["ratio"]
    await bring_up(driver, ratio)
    await wait_lock(driver)
    await driver.hold("LOCKED", 50)

    world.scale = case["jump"]
    await driver.wait(["LOST"], 200)
    check(driver.outputs["lock"] == 0, "lock held in LOST")
    await driver.wait(["CAL_LB"], 5)
    figures = await check_lock(driver, ratio)
    check((await driver.read("status"))["lost"] == 1, "lost flag not set")
    await driver.write("status", lost=1)
    check((await driver.read("status"))["lost"] == 0, "lost flag not cleared")

    await driver.write("control", enable=1)
    world.scale *= case["jump_out"]
    await driver.wait(["LOST"], 200)
    await driver.hold("LOST", OPEN_CYCLES)
    check(driver.outputs["lock"] == 0, "lock asserted in LOST")

    await driver.write("control", enable=1, auto_relock=1)
    await driver.wait(["CAL_LB"], 5)
    await check_lock(driver, ratio)
    return figures


async def reset_midway(driver, case):
    """Reset in a calibration state returns the outputs and registers to their reset values."""
    await bring_up(driver, case["ratio"])
    await driver.wait([case["state"]], 2000)
    await driver.run(case.get("into", 10))
    await driver.reset()
    outputs = driver.outputs
    check(driver.state == "OFF", f"{driver.state} after reset")
    quiet = {"bias_en": 0, "en_lb": 0, "en_hb": 0, "restart": 1, "fc_gate": 0, "ring_en": 0, "lock": 0,
             "dither": 0}
    for name, value in quiet.items():
        check(outputs[name] == value, f"{name} = {outputs[name]} after reset")
    ratio, control = await driver.read("ratio"), await driver.read("control")
    check((ratio["n"], ratio["error"]) == (32, 0), f"ratio {ratio} after reset")
    check(control["enable"] == 0 and control["auto_relock"] == 1, f"control {control} after reset")
    await driver.hold("OFF", 20)
    await driver.write("ratio", n=case["ratio"])
    await driver.write("control", enable=1, auto_relock=1)
    return await check_lock(driver, case["ratio"])


async def slipped_start(driver, case, ones, reading):
    """The first divider edge lands in the band where the sample reads the wrong way."""
    world = driver.world
    await bring_up(driver, case["ratio"])
    await driver.wait(["ACQUIRE"], 2500)
    world.record()
    await driver.wait(["LOCKED", "LOST"], 3000)
    world.record(False)
    check(world.first_offset_s is not None, "the start never reached the band")
    records = world.arrays()
    first = int(np.flatnonzero(np.isfinite(records["div"]))[0])
    check(records["ones"][first] == ones, f"the first edge read {records['ones'][first]:.0f} ones, not {reading}")
    figures = await check_lock(driver, case["ratio"])
    figures.update(first_offset_ns=world.first_offset_s * 1e9, slipped=world.slipped,
                   first_phase_ns=records["div"][first] * 1e9)
    return figures


async def late_start(driver, case):
    return await slipped_start(driver, case, 32, "early")


async def early_start(driver, case):
    return await slipped_start(driver, case, 0, "late")


KINDS = {"lock": lock, "fail": fail, "dead_one": dead_one, "tie": tie, "ratio_write": ratio_write,
         "refused": refused, "relock": relock, "reset_midway": reset_midway, "late_start": late_start,
         "early_start": early_start}


def world_for(case):
    module, name = case.get("world", "model_world:World").split(":")
    kind = getattr(importlib.import_module(module), name)
    return kind(case["params"], seed=case.get("seed", 1), **case.get("world_args", {}))


@cocotb.test()
async def model_cases(dut):
    jobs = pickle.loads(Path(os.environ["MODEL_JOBS"]).read_bytes())
    results = []
    for case in jobs["cases"]:
        result = {"name": case["name"], "passed": False}
        try:
            driver = Watch(dut, world_for(case))
            result.update(await KINDS[case["kind"]](driver, case) or {})
            result["passed"] = True
        except CaseError as error:
            result["detail"] = str(error)
        except Exception as error:  # the case fails with its cause, and the rest still run
            result["detail"] = f"{type(error).__name__}: {error}"
            result["trace"] = traceback.format_exc()
        results.append(result)
    Path(os.environ["MODEL_RESULTS"]).write_bytes(pickle.dumps(results))
