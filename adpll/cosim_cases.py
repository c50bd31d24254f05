"""cocotb test of the model bench: lock, bandwidth, phase margin and jitter cases on the RTL."""

import functools
import importlib
import math
import os
import pickle
import time
import traceback
from pathlib import Path

import numpy as np

import cocotb

from adpll import cosim, loop_analysis
from adpll.model import World

POLL_READS = 400
TONE_BLOCK = 1024


def world_for(jobs, case):
    kind = World
    if case.get("world"):
        module, name = case["world"].split(":")
        kind = getattr(importlib.import_module(module), name)
    return kind(jobs["params"], seed=case.get("seed", 1), **case.get("world_args", {}))


def tone_sum(tones, amplitude, start, t_ref, block=TONE_BLOCK):
    """Cycle index to the sum of (frequency, phase) tones of one amplitude, from cycle start.

    The sums are made for a block of cycles at a time, with the same operations in the same order
    as for one cycle alone, so that each is the same to the bit.
    """
    frequencies = np.array([frequency for frequency, _ in tones])
    phases = np.array([phase for _, phase in tones])
    made = {"first": None, "sums": None}

    def value(cycle):
        first = made["first"]
        if first is None or not first <= cycle < first + block:
            first = made["first"] = cycle
            offsets = np.arange(cycle, cycle + block) - start
            made["sums"] = np.sin(2 * math.pi * frequencies * offsets[:, None] * t_ref + phases).sum(axis=1)
        return amplitude * float(made["sums"][cycle - first])
    return value


async def start_and_lock(driver, case, result):
    """Reset, program the ratio and start; run until lock or the cycle limit."""
    await driver.reset()
    for register, fields in case.get("writes", []):
        await driver.write(register, **fields)
    await driver.write("ratio", n=case["ratio"])
    await driver.write("control", enable=1, auto_relock=1, dither_stop=int(not case.get("dither", True)))

    # A read shows the state after the rising edge on which its setup is sampled, one after the
    # read begins. Calibration is taken to start on the edge after that of the last read below
    # CAL_LB, the earliest it can, so the lock time is never short.
    before = driver.cycle
    for _ in range(POLL_READS):
        begun = driver.cycle
        state = await driver.state()
        if state >= 2:
            break
        before = begun + 2
    else:
        raise RuntimeError(f"the sequencer stayed in {cosim.STATES[state]}")
    result["start_cycle"] = before
    result["states"] = [cosim.STATES[state]]

    def locked(drv):
        return drv.outputs["lock"] == 1

    await driver.run(case.get("lock_cycles", 4000), until=locked)
    result["locked"] = bool(driver.outputs["lock"])
    if result["locked"]:
        result["lock_cycle"] = driver.cycle - 1
        result["lock_us"] = (result["lock_cycle"] - before) * driver.world.params.t_ref * 1e6
    state = await driver.state()
    result["state"] = cosim.STATES[state] if state < len(cosim.STATES) else state


async def codes_at_lock(driver, result, cycles=64):
    fines = []
    for _ in range(cycles):
        await driver.step()
        fines.append(driver.outputs["fine"])
    outputs = driver.outputs
    result.update(band="hb" if outputs["sel"] else "lb", coarse=outputs["coarse"], fine_mean=float(np.mean(fines)),
                  ratio_out=4 * (outputs["pm1"] + 1) + outputs["s"], lock_held=bool(outputs["lock"]))
    for register in ("gains", "trim_codes", "cal_lb", "cal_hb", "cal_count", "ring_count", "fine_count"):
        result[register] = await driver.read(register)
    result.update(kp=result["gains"]["kp"], ki=result["gains"]["ki"], lock_code=result["trim_codes"]["lock_code"])


def checked_records(records, t_ref, label):
    """Records of one tone run, refused when a reference cycle missed its divider edge or slipped."""
    div = records["div"]
    if div.size == 0 or not np.all(np.isfinite(div)):
        raise RuntimeError(f"{label}: a reference cycle came before the first divider edge")
    missed = int(np.count_nonzero(np.abs(div - np.median(div)) > t_ref / 4))
    if missed:
        raise RuntimeError(f"{label}: {missed} of {div.size} reference cycles did not see their own divider edge")
    if not np.all(np.abs(np.diff(records["out"])) < t_ref / 4):
        raise RuntimeError(f"{label}: the loop slipped a cycle")
    return records


async def tone_runs(driver, settings, plan):
    """Records of each record of plan, each after its own settling time, and the state of the
    model's random generator at the end of each record."""
    world = driver.world
    t_ref = world.params.t_ref
    amplitude = settings.get("amplitude_steps", 0.2) * world.params.t_res
    runs, draws = [], []
    for record in plan:
        for kind in ("reference", "injection"):
            tones = [(frequency, phase) for tone_kind, frequency, phase in record if tone_kind == kind]
            setattr(world, kind, tone_sum(tones, amplitude, world.cycle, t_ref) if tones else None)
        await driver.run(settings.get("settle", 1000))
        world.record()
        await driver.run(settings.get("cycles", 4096))
        world.record(False)
        label = ", ".join(f"{kind} {frequency / 1e6:.3f} MHz" for kind, frequency, _ in record) or "no tone"
        runs.append(checked_records(world.arrays(), t_ref, label))
        draws.append(world.rng.bit_generator.state["state"])
    world.reference = world.injection = None
    return runs, draws


def record_tones(kind, frequencies, cycles, t_ref):
    """(kind, frequency, phase) of tones near frequencies, on whole periods of the record and clear
    of each other's harmonics and low-order products, with phases that keep their sum's peak low."""
    return list(_record_tones(kind, tuple(frequencies), cycles, t_ref))


@functools.lru_cache(maxsize=32)
def _record_tones(kind, frequencies, cycles, t_ref):
    # Kept because every ratio's case of a bench plans the same records.
    bins = loop_analysis.clear_bins(tuple(frequency * cycles * t_ref for frequency in frequencies), cycles)
    phases, _ = loop_analysis.crest_phases(bins, cycles)
    return tuple((kind, value / (cycles * t_ref), float(phase)) for value, phase in zip(bins, phases))


def response_plan(settings, t_ref):
    """Records of tones: the reference tones share one record and the injected tones another.

    The two sets together are too dense to keep every tone off the others' third-order products
    in one record. With shared set false each tone has a record of its own.
    """
    cycles = settings.get("cycles", 4096)
    plan = []
    for kind in ("reference", "injection"):
        frequencies = settings.get(kind, [])
        if not frequencies:
            continue
        if settings.get("shared", True):
            plan.append(record_tones(kind, frequencies, cycles, t_ref))
        else:
            plan.extend([tone] for frequency in frequencies
                        for tone in record_tones(kind, [frequency], cycles, t_ref))
    return plan


def stimulus_peak(record, cycles, t_ref):
    """Peak of the sum of a record's tones at unit amplitude, over one period of the record."""
    if not record:
        return 0.0
    cycle = np.arange(cycles)
    total = sum(np.sin(2 * math.pi * frequency * cycle * t_ref + phase) for _, frequency, phase in record)
    return float(np.max(np.abs(total)))


def response(t_ref, plan, runs, quiet_runs, result):
    """Reference-to-output response and loop gain from the tone runs.

    Every tone of a record is a whole number of periods, and all of a record's tones are fitted
    together. The quiet runs repeat the case without tones and are subtracted, so the tones are
    fitted against the loop's quantisation only and not against its own noise.
    """
    closed, loop = {}, {}
    for record, records, quiet in zip(plan, runs, quiet_runs or [None] * len(runs)):
        if quiet is not None:
            records = dict(records, out=records["out"] - quiet["out"], div=records["div"] - quiet["div"])
        on_reference = [frequency for kind, frequency, _ in record if kind == "reference"]
        injected = [frequency for kind, frequency, _ in record if kind == "injection"]
        if on_reference:
            closed.update(loop_analysis.transfers(records["ref"], records["out"], on_reference, t_ref))
        if injected:
            detector = records["ref"] + records["inj"] - records["div"]
            loop.update(loop_analysis.transfers(detector, records["div"], injected, t_ref))
    if closed:
        closed = dict(sorted(closed.items()))
        result["bandwidth"] = closed
        try:
            result["bw_mhz"] = loop_analysis.minus_3db(list(closed), list(closed.values())) / 1e6
        except ValueError as error:
            result["bw_error"] = str(error)
    if loop:
        loop = dict(sorted(loop.items()))
        result["margin"] = loop
        try:
            unity, degrees = loop_analysis.phase_margin(list(loop), list(loop.values()))
            result.update(unity_mhz=unity / 1e6, pm_deg=degrees)
        except ValueError as error:
            result["pm_error"] = str(error)


def error_peaks(runs):
    """Largest detector error from its mean in each record, s."""
    peaks = []
    for records in runs:
        error = records["ref"] + records["inj"] - records["div"]
        peaks.append(float(np.max(np.abs(error - np.mean(error)))))
    return peaks


async def jitter(driver, settings, result):
    world = driver.world
    result["jitter"] = {}
    for name, noise in settings["runs"].items():
        world.set_noise(noise)
        await driver.run(settings.get("settle", 2000))
        world.record()
        await driver.run(settings["cycles"] if name == "all" else settings.get("part_cycles", settings["cycles"]))
        world.record(False)
        records = world.arrays()
        if not np.all(np.abs(np.diff(records["out"])) < world.params.t_ref / 4):
            raise RuntimeError(f"jitter run {name}: the loop slipped a cycle")
        result["jitter"][name] = loop_analysis.integrated_jitter(records["out"], world.params.t_ref)


async def locked_driver(dut, jobs, case, registers, result):
    world = world_for(jobs, case)
    if case.get("lock_noise") is not None:
        world.set_noise(case["lock_noise"])
    driver = cosim.Driver(dut, world, registers)
    await start_and_lock(driver, case, result)
    if result["locked"]:
        await codes_at_lock(driver, result)
    return driver


async def quiet_twin(dut, jobs, case, registers, plan, locked, draws):
    """The case again from reset with the same seed, and the tone runs of plan without their tones.

    Both runs carry the same noise only if the model drew the same numbers in each, so the state
    of its generator after every record must match that of the case.
    """
    twin = {}
    driver = await locked_driver(dut, jobs, case, registers, twin)
    if not twin["locked"] or twin["lock_cycle"] != locked["lock_cycle"]:
        raise RuntimeError(f"the quiet run locked on cycle {twin.get('lock_cycle')}, the case on "
                           f"{locked['lock_cycle']}, so the two do not carry the same noise")
    runs, twin_draws = await tone_runs(driver, case["response"], [[] for _ in plan])
    if twin_draws != draws:
        raise RuntimeError("the quiet run drew other random numbers than the case, so its noise differs")
    return runs, driver.cycle


async def run_case(dut, jobs, case, registers):
    result = {"name": case["name"], "ratio": case["ratio"]}
    started = time.process_time()
    driver = await locked_driver(dut, jobs, case, registers, result)
    cycles = 0
    if result["locked"]:
        if case.get("response"):
            settings = case["response"]
            t_ref = driver.world.params.t_ref
            plan = response_plan(settings, t_ref)
            runs, draws = await tone_runs(driver, settings, plan)
            quiet_runs = None
            if settings.get("quiet_twin", True):
                quiet_runs, cycles = await quiet_twin(dut, jobs, case, registers, plan, result, draws)
            response(t_ref, plan, runs, quiet_runs, result)
            cycles_per_record = settings.get("cycles", 4096)
            result["tones"] = plan
            result["stimulus_peak_steps"] = [settings.get("amplitude_steps", 0.2) *
                                             stimulus_peak(record, cycles_per_record, t_ref) for record in plan]
            result["error_peak_s"] = error_peaks(runs)
            if quiet_runs:
                result["quiet_error_peak_s"] = error_peaks(quiet_runs)
            result["t_res"] = driver.world.params.t_res
            result["record_cycles"] = cycles_per_record
        if case.get("jitter"):
            await jitter(driver, case["jitter"], result)
    result["cycles"] = cycles + driver.cycle
    result["cpu_s"] = time.process_time() - started
    result["cycles_per_s"] = result["cycles"] / max(result["cpu_s"], 1e-9)
    return result


async def run_jobs(dut, run):
    """Each case of the job file through run(dut, jobs, case, registers), and the results written."""
    jobs = pickle.loads(Path(os.environ["MODEL_JOBS"]).read_bytes())
    registers = cosim.RegisterMap()
    results = []
    for case in jobs["cases"]:
        try:
            results.append(await run(dut, jobs, case, registers))
        except Exception as error:  # one case's failure is reported with its name and the rest still run
            results.append({"name": case["name"], "ratio": case["ratio"], "error": f"{type(error).__name__}: {error}",
                            "trace": traceback.format_exc()})
    Path(os.environ["MODEL_RESULTS"]).write_bytes(pickle.dumps(results))


@cocotb.test()
async def model_cases(dut):
    await run_jobs(dut, run_case)
