"""The band and coarse code that the RTL's calibration chooses in the model, before its trim."""

import cocotb

from adpll import cosim
from adpll.cosim_cases import run_jobs, start_and_lock, world_for

SELECT = cosim.STATES.index("SELECT")
TRIM = cosim.STATES.index("TRIM")
CAL_FAIL = cosim.STATES.index("CAL_FAIL")
POLL_READS = 2000


async def choice_case(dut, jobs, case, registers):
    """Band and coarse code of one lock case, read from the registers once the sequencer has left CAL_HB.

    The case starts as in adpll.cosim_cases and stops before TRIM, the first state to move the fine
    code, so neither band needs more than its column at fine 128.
    """
    result = {"name": case["name"], "ratio": case["ratio"]}
    world = world_for(jobs, case)
    if case.get("lock_noise") is not None:
        world.set_noise(case["lock_noise"])
    driver = cosim.Driver(dut, world, registers)
    # No cycle of the lock run: the start leaves the sequencer in calibration.
    await start_and_lock(driver, dict(case, lock_cycles=0), result)
    for _ in range(POLL_READS):
        state = await driver.state()
        if state >= SELECT:
            break
    else:
        raise RuntimeError(f"the sequencer was still in {cosim.STATES[state]} after {POLL_READS} reads")
    chosen = driver.outputs
    status = await driver.read("status")
    result.update(state=cosim.STATES[state], cycles=driver.cycle, cal_lb=await driver.read("cal_lb"),
                  cal_hb=await driver.read("cal_hb"), cause=status["cause"])
    if state == CAL_FAIL:
        return result
    if state >= TRIM:
        raise RuntimeError(f"the sequencer was in {cosim.STATES[state]} when read, past the choice")
    band = "hb" if status["band"] else "lb"
    coarse = result[f"cal_{band}"]["code"]
    if (chosen["sel"], chosen["coarse"]) != (status["band"], coarse):
        raise RuntimeError(f"the codes put out (sel {chosen['sel']}, coarse {chosen['coarse']}) are not those "
                           f"of the registers (band {status['band']}, coarse {coarse})")
    result.update(band=band, coarse=coarse)
    return result


@cocotb.test()
async def afc_choices(dut):
    await run_jobs(dut, choice_case)


def choose(params, case, workdir):
    """The band and coarse code that the RTL's calibration chooses for a lock case of adpll.cosim_cases.

    Raises RuntimeError when the case fails or the calibration ends in CAL_FAIL.
    """
    result = cosim.simulate({"params": params, "cases": [case]}, workdir, test_module="adpll.afc_choice")[0]
    if "error" in result:
        raise RuntimeError(f"{result['error']}\n{result.get('trace', '')}")
    if "band" not in result:
        raise RuntimeError(f"calibration ended in {result['state']} (cause {result['cause']}), low band "
                           f"{result['cal_lb']}, high band {result['cal_hb']}")
    return result
