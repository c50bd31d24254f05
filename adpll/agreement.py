import json
import math
import os
import shutil
import tempfile
from pathlib import Path

import numpy as np

import cocotb

from adpll import fine_bus
from adpll.deck import LOGIC_SOURCES, RATIO
from adpll.fine_step import steps_from_record

ROOT = Path(__file__).resolve().parents[1]
TOP = "loop_filter_cosim"
SOURCES = tuple(ROOT / "rtl" / name for name in LOGIC_SOURCES)
STAGES = 32
HALF_NS = 5
MATCH_S = 1e-12                 # agreement of figures that run b writes twice
PERIOD_SPREAD = 0.02            # start period from the divider against the mean DCO period
MIN_CORRECTION_STEPS = 1.0      # smallest correction of run b that can be judged, in TDC steps
LOAD_REGISTERS = ("integral_code", "value_code")


# INPUT CHECKS

def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite: {value!r}")
    return number


def _integer(value, label, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{label} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def _series(values, label, minimum, rising=False):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError(f"{label} is not a list")
    array = np.array([_number(value, f"{label}[{index}]") for index, value in enumerate(values)])
    if array.size < minimum:
        raise ValueError(f"{label} holds {array.size} values, at least {minimum} are needed")
    if rising and np.any(np.diff(array) <= 0):
        raise ValueError(f"{label} does not rise")
    return array


def _field(mapping, key, label):
    if not isinstance(mapping, dict):
        raise ValueError(f"{label} is not a mapping")
    if key not in mapping:
        raise ValueError(f"{label} has no {key}")
    return mapping[key]


def fine_steps_of(record):
    """The DAC's step model of a start: cells of the segmented DAC, or bits of the binary one."""
    try:
        return steps_from_record(record)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"start fine_steps: {error}") from None


def read_start(start):
    """The state of run b before its first code change, checked and turned into the model's start.

    The DCO period is taken over the last two divider edges before the change, because the mean
    from restart holds the ring's own start-up. The registers must be those of the filter's load,
    since the model replays the RTL from that load through the same samples.
    """
    references = _series(_field(start, "reference_edges_s", "start"), "start reference_edges_s", 3, rising=True)
    edges = _series(_field(start, "divider_edges_s", "start"), "start divider_edges_s", 1, rising=True)
    phases = _series(_field(start, "divider_phase_s", "start"), "start divider_phase_s", 1)
    target = _number(_field(start, "lock_target_s", "start"), "start lock_target_s")
    change = _number(_field(start, "first_code_change_s", "start"), "start first_code_change_s")
    mean_period = _number(_field(start, "dco_period_s", "start"), "start dco_period_s")
    step = _number(_field(start, "tdc_step_s", "start"), "start tdc_step_s")
    kdco = _number(_field(start, "kdco_hz", "start"), "start kdco_hz")
    delay = _number(_field(start, "divider_delay_s", "start"), "start divider_delay_s")
    restart = _number(_field(start, "restart_fall_s", "start"), "start restart_fall_s")
    registers = _field(start, "registers", "start")
    steps = _field(start, "fine_steps", "start")
    fine_steps_of(steps)

    preset = _integer(_field(registers, "fine", "registers"), "registers fine", 0, 255)
    for name in LOAD_REGISTERS:
        if _field(registers, name, "registers") != preset:
            raise ValueError(f"registers {name} is not the preset {preset}, so the start is not the filter's load")
    for name, wanted in (("fraction", 0), ("residue", 0), ("dither", 0), ("dither_stop", 1)):
        if _field(registers, name, "registers") != wanted:
            raise ValueError(f"registers {name} must be {wanted} at the filter's load")
    kp = _integer(_field(registers, "kp", "registers"), "registers kp", 0, 63)
    ki = _integer(_field(registers, "ki", "registers"), "registers ki", 0, 63)

    if step <= 0 or mean_period <= 0 or delay < 0 or kdco == 0:
        raise ValueError(f"start has a TDC step {step}, DCO period {mean_period}, divider delay {delay} "
                         f"or KDCO {kdco} that cannot be used")
    if not references[0] < restart < references[1]:
        raise ValueError("restart does not fall between the release edge and the next reference edge")
    if phases.size != edges.size or edges.size > references.size - 1:
        raise ValueError("start divider_edges_s and divider_phase_s do not pair with the reference edges")
    paired = edges - references[1:edges.size + 1] - target
    if np.any(np.abs(paired - phases) > MATCH_S):
        raise ValueError("start divider_phase_s does not follow from its divider and reference edges")
    before = references[references < change]
    if edges[-1] >= change or before.size < 2:
        raise ValueError("the first code change does not follow the divider edges and a reference edge")
    ckr_delay = change - before[-1]
    spacing = np.diff(references[1:])
    if spacing.size and not 0 < ckr_delay < np.min(spacing) / 2:
        raise ValueError(f"the code changes {ckr_delay * 1e9:.3f} ns after its reference edge")

    period = mean_period
    if edges.size >= 2:
        period = (edges[-1] - edges[-2]) / RATIO
        if abs(period / mean_period - 1) > PERIOD_SPREAD:
            raise ValueError(f"divider edges give a DCO period of {period * 1e12:.3f} ps against the mean "
                             f"{mean_period * 1e12:.3f} ps, not N = {RATIO}")
    return {"references": references.tolist(), "divider_edges": edges.tolist(), "lock_target": target,
            "ckr_delay": ckr_delay, "period": period, "tdc_step": step, "kdco": kdco, "divider_delay": delay,
            "preset": preset, "kp": kp, "ki": ki, "ratio": RATIO, "fine_steps": steps}


def read_record(record, state):
    """Divider phases and codes of run b, checked against its start."""
    phases = _series(_field(record, "divider_phase_s", "record"), "record divider_phase_s", 2)
    codes = _field(record, "cycle_codes", "record")
    if not isinstance(codes, (list, tuple)) or len(codes) != phases.size:
        raise ValueError("record cycle_codes must hold one code per divider phase")
    codes = [_integer(code, f"record cycle_codes[{index}]", 0, 255) for index, code in enumerate(codes)]
    periods = _series(_field(record, "dco_periods_s", "record"), "record dco_periods_s", phases.size)
    if periods.size != phases.size or np.any(periods <= 0):
        raise ValueError("record dco_periods_s must hold one positive period per divider phase")
    references = _series(_field(record, "reference_edges_s", "record"), "record reference_edges_s",
                         phases.size + 1, rising=True)
    start_references = np.array(state["references"])
    if references.size != phases.size + 1 or references.size > start_references.size:
        raise ValueError(f"record reference_edges_s holds {references.size} edges for {phases.size} phases, "
                         "the release edge and one edge a phase are needed")
    if np.any(np.abs(references - start_references[:references.size]) > MATCH_S):
        raise ValueError("record and start disagree on the reference edges")
    measured = np.array(state["divider_edges"]) - start_references[1:len(state["divider_edges"]) + 1] \
        - state["lock_target"]
    if measured.size > phases.size or np.any(np.abs(phases[:measured.size] - measured) > MATCH_S):
        raise ValueError("record and start disagree on the divider phase before the first code change")
    if any(code != state["preset"] for code in codes[:measured.size]):
        raise ValueError("record cycle codes change before the start's first code change")
    return {"phases": phases, "codes": np.array(codes), "references": references}


# MODEL AROUND THE RTL

class StepWorld:
    """DCO, divider and TDC of run b around the loop deck's filter, from run b's own start.

    Divider edges up to the first code change are run b's. Later edges come N DCO cycles after
    the counted edge of the one before, with the DCO at the start period moved by KDCO for every
    code away from the preset. Codes act from the rising CKR edge on which they are put out, and
    each change adds the fine DAC's measured excess phase of the bits that it toggles.
    """

    def __init__(self, state, cycles):
        self.state = state
        self.cycles = cycles
        references = list(state["references"][:cycles + 1])
        while len(references) < cycles + 3:
            references.append(2 * references[-1] - references[-2])
        self.references = np.array(references)
        self.rises = self.references + state["ckr_delay"]
        self.edges = list(state["divider_edges"])
        self.steps = fine_steps_of(state["fine_steps"])
        self.codes = []

    def frequency(self, code):
        state = self.state
        frequency = 1 / state["period"] + state["kdco"] * (code - state["preset"])
        if frequency <= 0:
            raise ValueError(f"code {code} stops the DCO")
        return frequency

    def code_at(self, segment):
        if segment < 0:
            return self.state["preset"]
        if segment >= len(self.codes):
            raise ValueError(f"divider edge {len(self.edges) + 1} needs the code of CKR cycle {segment}, "
                             "which is not out yet")
        return self.codes[segment]

    def divider_edge(self, index):
        """Time of the divider edge of reference index (1 is the first after release)."""
        while len(self.edges) < index:
            delay = self.state["divider_delay"]
            time = self.edges[-1] - delay
            remaining = float(self.state["ratio"])
            segment = int(np.searchsorted(self.rises, time, side="right")) - 1
            while True:
                frequency = self.frequency(self.code_at(segment))
                end = self.rises[segment + 1]
                if time + remaining / frequency <= end:
                    time += remaining / frequency
                    break
                remaining -= frequency * (end - time)
                time = end
                segment += 1
                old, new = self.code_at(segment - 1), self.code_at(segment)
                if new != old:
                    remaining -= self.frequency(new) * self.steps.excess(old, new)
                    if remaining <= 0:
                        time += remaining / self.frequency(new)
                        break
            self.edges.append(time + delay)
        return self.edges[index - 1]

    def phase(self, index):
        return self.divider_edge(index) - self.references[index] - self.state["lock_target"]

    def word(self, index):
        """TDC word of reference index, with the fitted step and lock target (15 and 16 meet at 0)."""
        if index == 0:
            return 0
        ones = 16 + math.floor(-self.phase(index) / self.state["tdc_step"])
        return (1 << min(STAGES, max(0, ones))) - 1


async def _clock(dut, therm, ckr, rst_n):
    from cocotb.triggers import Timer

    dut.din.value = (rst_n << 33) | (ckr << 32) | therm
    await Timer(HALF_NS, "ns")


def bus_code(vector):
    """Fine code from the wrapper's output vector, whose low bits hold the bus with ft14 on top."""
    width = len(fine_bus.LINES)
    return fine_bus.code_of({name: (vector >> (width - 1 - index)) & 1 for index, name in enumerate(fine_bus.LINES)})


@cocotb.test()
async def step_replay(dut):
    from cocotb.triggers import ReadOnly, Timer

    job = json.loads(Path(os.environ["AGREEMENT_JOB"]).read_text())
    world = StepWorld(job["state"], job["cycles"])

    # RESET AND LOAD
    await _clock(dut, 0, 0, 0)
    await _clock(dut, 0, 1, 0)
    await _clock(dut, 0, 1, 1)
    await _clock(dut, 0, 0, 1)

    # REFERENCE CYCLES
    for index in range(job["cycles"] + 1):
        word = world.word(index)
        dut.din.value = (1 << 33) | (1 << 32) | word
        await ReadOnly()
        await Timer(1, "ns")
        value = dut.dout.value
        if not value.is_resolvable:
            raise RuntimeError(f"cycle {index}: the filter's output is unknown ({value})")
        world.codes.append(bus_code(value.to_unsigned()))
        await Timer(HALF_NS - 1, "ns")
        await _clock(dut, word, 0, 1)

    phases = [world.phase(index) for index in range(1, job["cycles"] + 1)]
    Path(os.environ["AGREEMENT_RESULT"]).write_text(json.dumps({"phases": phases,
                                                                "codes": world.codes[:job["cycles"]]}))


def run_model(state, cycles, workdir=None):
    """Divider phases and codes of the model stepped with the loop deck's RTL in Icarus."""
    from cocotb_tools.runner import get_results, get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="agreement_") as scratch:
        work = Path(workdir or scratch).resolve() / "agreement"
        work.mkdir(parents=True, exist_ok=True)
        job, result = work / "job.json", work / "result.json"
        job.write_text(json.dumps({"state": state, "cycles": cycles}))
        result.unlink(missing_ok=True)
        runner = get_runner("icarus")
        build = work / "sim_build"
        defines = {"PRESET_FINE": state["preset"], "KP": state["kp"], "KI": state["ki"], "LOAD_CYCLES": 1}
        runner.build(sources=list(SOURCES), hdl_toplevel=TOP, build_dir=build, always=True, defines=defines,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), log_file=work / "build.log")
        environment = {"AGREEMENT_JOB": str(job), "AGREEMENT_RESULT": str(result),
                       "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
        xml = work / "results.xml"
        try:
            runner.test(test_module="adpll.agreement", hdl_toplevel=TOP, build_dir=build, test_dir=work,
                        extra_env=environment, seed=1, results_xml=str(xml), log_file=work / "test.log")
        except SystemExit:
            if not xml.is_file():
                raise
        tests, failed = get_results(xml)
        if tests != 1 or failed or not result.is_file():
            raise RuntimeError(f"the model of run b did not run to the end, see {work / 'test.log'}")
        values = json.loads(result.read_text())
    return np.array(values["phases"]), np.array(values["codes"])


# COMPARISON

def free_phases(state, count):
    """Divider phases of run b's start with the code held at the preset."""
    references = np.array(state["references"])
    edges = np.array(state["divider_edges"])
    if references.size < count + 1:
        raise ValueError(f"{references.size} reference edges for {count} cycles")
    last = edges.size
    free = edges[-1] + (np.arange(1, count + 1) - last) * state["ratio"] * state["period"]
    return free - references[1:count + 1] - state["lock_target"]


def difference_pct(model, measured, free, minimum):
    """Largest divider phase difference in % of run b's correction at its last cycle.

    The correction is how far run b's last phase has moved from the phase that the start would
    reach with its code held. For a pure phase step that is the step less the last error.
    """
    model, measured, free = (np.asarray(values, dtype=float) for values in (model, measured, free))
    if not (model.shape == measured.shape == free.shape) or model.ndim != 1 or model.size < 2:
        raise ValueError("model, run b and free-running phases must be 1-D and of one length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured)) and np.all(np.isfinite(free))):
        raise ValueError("phases must be finite")
    correction = free[-1] - measured[-1]
    if abs(correction) < minimum:
        raise ValueError(f"run b corrects {correction * 1e12:.2f} ps, below the {minimum * 1e12:.2f} ps "
                         "that can be judged")
    difference = np.abs(model - measured)
    worst = int(np.argmax(difference))
    return {"step_error_pct": float(100 * difference[worst] / abs(correction)), "worst_cycle": worst,
            "correction_s": float(correction), "difference_s": difference}


def compare(start, record, workdir=None):
    """The model from run b's start against run b, cycle by cycle."""
    state = read_start(start)
    run_b = read_record(record, state)
    cycles = run_b["phases"].size
    model, codes = run_model(state, cycles, workdir)
    free = free_phases(state, cycles)
    result = difference_pct(model, run_b["phases"], free, MIN_CORRECTION_STEPS * state["tdc_step"])
    result.update(model_phase_s=model, model_codes=codes, run_b_phase_s=run_b["phases"],
                  run_b_codes=run_b["codes"], free_phase_s=free)
    return result


def step_error_pct(start, record, workdir=None):
    """Largest divider phase difference between the model and run b, in % of run b's own correction.

    start is run b's state before its first code change (run_b_start.json) and record its
    divider phase, code and DCO period in every reference cycle (run_b_record.json), with the
    reference edges of the start, the release edge first. Missing or garbled input raises
    ValueError.
    """
    return compare(start, record, workdir)["step_error_pct"]
