"""Run b on transistors against the model's World driving the loop deck's RTL from run b's own state."""

import json
import math
import os
import shutil
import tempfile
from pathlib import Path

import numpy as np

import cocotb

from adpll.dco_table import DcoTable
from adpll import fine_bus
from adpll.deck import LOGIC_SOURCES, RATIO
from adpll.model import Codes, Params, World

ROOT = Path(__file__).resolve().parents[1]
TOP = "loop_filter_cosim"
SOURCES = tuple(ROOT / "rtl" / name for name in LOGIC_SOURCES)
HALF_NS = 5
FINE_CODES = 256
COARSE_CODES = 32
LFSR_BITS = 15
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


# DITHER LFSR

def lfsr_at_load(codes):
    """The loop filter's LFSR state at the load, from the dither codes put out after it.

    The filter steps x^15 + x^14 + 1 four times a cycle and puts out the low four bits, so four
    codes fix the state. Codes that no state or more than one state gives raise ValueError.
    """
    codes = [_integer(code, f"dither code {index}", 0, 15) for index, code in enumerate(codes)]
    if len(codes) < 4:
        raise ValueError(f"{len(codes)} dither codes, at least 4 are needed to fix the LFSR state")
    mask = (1 << LFSR_BITS) - 1
    start = np.arange(1, 1 << LFSR_BITS, dtype=np.int64)
    state = start.copy()
    kept = np.ones(start.size, dtype=bool)
    for code in codes:
        for _ in range(4):
            state = ((state << 1) | (((state >> 14) ^ (state >> 13)) & 1)) & mask
        kept &= (state & 0xF) == code
    found = start[kept]
    if found.size != 1:
        raise ValueError(f"{found.size} LFSR states give the dither codes {codes}")
    return int(found[0])


# STEP RESPONSE OF THE FINE DAC

class ExcessTable:
    """Advance of each code change near run b's preset, as the fit's excess() gave it."""

    def __init__(self, low, table):
        self.low = low
        self.table = np.asarray(table, dtype=float)

    def excess(self, old, new):
        first, second = old - self.low, new - self.low
        size = self.table.shape[0]
        if not (0 <= first < size and 0 <= second < size):
            raise ValueError(f"the code change {old} to {new} lies outside the fine steps that run b recorded "
                             f"({self.low} to {self.low + size - 1})")
        return float(self.table[first, second])


# RUN B'S START

def read_world(world, preset):
    """The World's fits from run b's start, checked."""
    label = "start world"
    bins = _series(_field(world, "tdc_bins_s", label), f"{label} tdc_bins_s", 32)
    refdtc = _series(_field(world, "refdtc_s", label), f"{label} refdtc_s", 16)
    curve = _series(_field(world, "fine_curve_hz", label), f"{label} fine_curve_hz", FINE_CODES)
    if bins.size != 32 or refdtc.size != 16 or curve.size != FINE_CODES:
        raise ValueError(f"{label} needs 32 TDC bins, 16 refdtc delays and {FINE_CODES} fine frequencies")
    if np.any(curve <= 0):
        raise ValueError(f"{label} fine_curve_hz holds a frequency that is not positive")
    excess = _field(world, "fine_excess", label)
    low = _integer(_field(excess, "low", f"{label} fine_excess"), f"{label} fine_excess low", 0, FINE_CODES - 1)
    rows = _field(excess, "excess_s", f"{label} fine_excess")
    if not isinstance(rows, list) or not rows:
        raise ValueError(f"{label} fine_excess excess_s is not a table")
    table = np.array([_series(row, f"{label} fine_excess row {index}", len(rows)) for index, row in enumerate(rows)])
    if table.shape != (len(rows), len(rows)) or low + len(rows) > FINE_CODES or not low <= preset < low + len(rows):
        raise ValueError(f"{label} fine_excess must be a square table of codes around the preset {preset}")
    numbers = {key: _number(_field(world, key, label), f"{label} {key}")
               for key in ("tdc_offset_s", "ckr_delay_s", "divider_delay_s", "div_high_s", "ring32_hz", "ring16_hz")}
    if numbers["divider_delay_s"] < 0 or numbers["div_high_s"] <= 0 or numbers["ckr_delay_s"] <= 0:
        raise ValueError(f"{label} has a divider delay, divider high time or CKR delay that cannot be used")
    return {"tdc_bins": bins.tolist(), "refdtc": refdtc.tolist(), "curve": curve.tolist(),
            "excess_low": low, "excess": table.tolist(),
            "restart_edges": _integer(_field(world, "restart_edges", label), f"{label} restart_edges", 0, 8),
            **numbers}


def read_start(start):
    """The state of run b before its first code change, checked and turned into the model's start.

    The DCO period is taken over the last two divider edges before the change, because the mean
    from restart holds the ring's own start-up. The registers must be those of the filter's load,
    since the model replays the RTL from that load.
    """
    references = _series(_field(start, "reference_edges_s", "start"), "start reference_edges_s", 3, rising=True)
    edges = _series(_field(start, "divider_edges_s", "start"), "start divider_edges_s", 1, rising=True)
    phases = _series(_field(start, "divider_phase_s", "start"), "start divider_phase_s", 1)
    target = _number(_field(start, "lock_target_s", "start"), "start lock_target_s")
    change = _number(_field(start, "first_code_change_s", "start"), "start first_code_change_s")
    mean_period = _number(_field(start, "dco_period_s", "start"), "start dco_period_s")
    step = _number(_field(start, "tdc_step_s", "start"), "start tdc_step_s")
    restart = _number(_field(start, "restart_fall_s", "start"), "start restart_fall_s")
    band = _field(start, "band", "start")
    if band not in ("lb", "hb"):
        raise ValueError(f"start band {band!r} is not lb or hb")
    coarse = _integer(_field(start, "coarse", "start"), "start coarse", 0, COARSE_CODES - 1)
    pm1 = _integer(_field(start, "pm1", "start"), "start pm1", 0, 7)
    s = _integer(_field(start, "s", "start"), "start s", 0, 3)
    if 4 * (pm1 + 1) + s != RATIO:
        raise ValueError(f"start pm1 {pm1} and s {s} do not divide by {RATIO}")

    registers = _field(start, "registers", "start")
    preset = _integer(_field(registers, "fine", "registers"), "registers fine", 0, FINE_CODES - 1)
    for name in LOAD_REGISTERS:
        if _field(registers, name, "registers") != preset:
            raise ValueError(f"registers {name} is not the preset {preset}, so the start is not the filter's load")
    for name in ("fraction", "residue", "dither"):
        if _field(registers, name, "registers") != 0:
            raise ValueError(f"registers {name} must be 0 at the filter's load")
    kp = _integer(_field(registers, "kp", "registers"), "registers kp", 0, 1023)
    ki = _integer(_field(registers, "ki", "registers"), "registers ki", 0, 1023)
    lfsr = _integer(_field(registers, "lfsr", "registers"), "registers lfsr", 1, (1 << LFSR_BITS) - 1)
    world = read_world(_field(start, "world", "start"), preset)

    if step <= 0 or mean_period <= 0:
        raise ValueError(f"start has a TDC step {step} or DCO period {mean_period} that cannot be used")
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
    first_edge_lead = edges[0] - world["divider_delay_s"] - (references[0] + world["ckr_delay_s"] + world["refdtc"][0])
    if first_edge_lead <= 0:
        raise ValueError("the first divider edge comes before the release edge's CKR")
    return {"references": references.tolist(), "divider_edges": edges.tolist(), "lock_target": target,
            "period": period, "tdc_step": step, "preset": preset, "kp": kp, "ki": ki, "lfsr": lfsr,
            "ratio": RATIO, "band": band, "coarse": coarse, "pm1": pm1, "s": s, "world": world}


def read_record(record, state):
    """Divider phases, fine codes and dither codes of run b, checked against its start."""
    phases = _series(_field(record, "divider_phase_s", "record"), "record divider_phase_s", 2)
    codes, dither = (_field(record, key, "record") for key in ("cycle_codes", "dither_codes"))
    for key, values in (("cycle_codes", codes), ("dither_codes", dither)):
        if not isinstance(values, (list, tuple)) or len(values) != phases.size:
            raise ValueError(f"record {key} must hold one code per divider phase")
    codes = [_integer(code, f"record cycle_codes[{index}]", 0, FINE_CODES - 1) for index, code in enumerate(codes)]
    dither = [_integer(code, f"record dither_codes[{index}]", 0, 15) for index, code in enumerate(dither)]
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
    # Records of the loop bench before it wrote the TDC's ones have none.
    ones = record.get("tdc_ones")
    if ones is not None:
        if not isinstance(ones, (list, tuple)) or len(ones) != phases.size:
            raise ValueError("record tdc_ones must hold one count per divider phase")
        ones = np.array([_integer(count, f"record tdc_ones[{index}]", 0, 32) for index, count in enumerate(ones)])
    return {"phases": phases, "codes": np.array(codes), "dither": np.array(dither), "references": references,
            "ones": ones}


# THE MODEL'S WORLD FROM RUN B'S START

def world_params(state):
    """The model's parameters for run b's band and coarse code.

    The fine curve is scaled so that the DCO runs at run b's measured period at the preset, since
    the whole deck's DCO runs faster than the lone DCO of the fits, and its gain scales with it.
    """
    world = state["world"]
    curve = np.array(world["curve"])
    curve *= 1 / (state["period"] * curve[state["preset"]])
    table = DcoTable(np.tile(curve, (COARSE_CODES, 1)))
    steps = ExcessTable(world["excess_low"], world["excess"])
    return Params(dco={"lb": table, "hb": table}, tdc_bins=np.array(world["tdc_bins"]),
                  tdc_offset_s=world["tdc_offset_s"], ring32_hz=world["ring32_hz"], ring16_hz=world["ring16_hz"],
                  refdtc_s=np.array(world["refdtc"]), divider_delay_s=world["divider_delay_s"],
                  ckr_delay_s=world["ckr_delay_s"], div_high_s=world["div_high_s"],
                  restart_edges=world["restart_edges"], fine_steps={state["band"]: steps})


def codes_at(state, fine, dither):
    high = int(state["band"] == "hb")
    return Codes(bias_en=1, en_lb=1 - high, en_hb=high, sel=high, coarse=state["coarse"], fine=fine,
                 pm1=state["pm1"], s=state["s"], restart=0, dither=dither)


def start_world(state):
    """The World at the rising CKR edge of run b's release, with its divider edge where run b's first was.

    Its reference edges are run b's, given to the World as the reference phase modulation of each
    cycle, so the phase step is the same one.
    """
    params = world_params(state)
    references = state["references"]

    def modulation(cycle):
        if cycle >= len(references):
            raise ValueError(f"reference edge {cycle} lies past the end of run b")
        return references[cycle] - cycle * params.t_ref

    world = World(params, reference=modulation)
    release = references[0] + params.ckr_delay_s + params.refdtc_s[0]
    counted = state["divider_edges"][0] - params.divider_delay_s
    world.start_closed(release, 1, codes_at(state, state["preset"], 0), (counted - release) / state["period"])
    world.record()
    return world


async def _level(dut, therm, ckr, rst_n):
    from cocotb.triggers import Timer

    dut.din.value = (rst_n << 33) | (ckr << 32) | therm
    await Timer(HALF_NS, "ns")


def bus_code(vector):
    """Fine code from the wrapper's output vector, whose low bits hold the bus with ft14 on top."""
    return fine_bus.code_of_words(vector >> fine_bus.BINARY_BITS, vector)


@cocotb.test()
async def world_replay(dut):
    """The World and the wrapper's RTL from reset through the filter's load and run b's cycles."""
    from cocotb.triggers import Timer

    job = json.loads(Path(os.environ["AGREEMENT_JOB"]).read_text())
    state, cycles = job["state"], job["cycles"]
    result = {}
    try:
        world = start_world(state)

        # RESET AND LOAD
        # The reference starts high, so CKR falls once with restart high and the filter loads.
        await _level(dut, 0, 1, 0)
        await _level(dut, 0, 1, 1)
        await _level(dut, 0, 0, 1)
        lfsr = dut.core.lfsr.value.to_unsigned()
        if lfsr != state["lfsr"]:
            raise ValueError(f"the RTL's LFSR holds 0x{lfsr:04x} at the load, run b's 0x{state['lfsr']:04x}")

        # REFERENCE CYCLES
        fine, dither = [], []
        for cycle in range(cycles + 1):
            word = world.to_rising() if cycle else 0
            dut.din.value = (1 << 33) | (1 << 32) | word
            await Timer(1, "ns")
            value = dut.dout.value
            if not value.is_resolvable:
                raise ValueError(f"cycle {cycle}: the filter's output is unknown ({value})")
            value = value.to_unsigned()
            fine.append(bus_code(value))
            dither.append((value >> 33) & 0xF)
            world.apply(codes_at(state, fine[-1], dither[-1]))
            world.to_falling()
            await Timer(HALF_NS - 1, "ns")
            await _level(dut, word, 0, 1)
        edges = world.records["edges"]
        if len(edges) < cycles:
            raise ValueError(f"the World gave {len(edges)} divider edges in {cycles} cycles")
        result = {"phases": [edges[index] - state["references"][index + 1] - state["lock_target"]
                             for index in range(cycles)],
                  "codes": fine[:cycles], "dither": dither[:cycles], "ones": world.records["ones"][:cycles]}
    except ValueError as error:
        result = {"error": str(error)}
    Path(os.environ["AGREEMENT_RESULT"]).write_text(json.dumps(result))


def run_model(state, cycles, workdir=None):
    """The World stepped with the loop deck's RTL in Icarus, cycle by cycle.

    Gives the divider phases, the fine and dither codes in effect in each cycle, and the ones of
    the TDC word of each cycle's reference edge.
    """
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
        defines = {"PRESET_FINE": state["preset"], "KP": state["kp"], "KI": state["ki"], "LOAD_CYCLES": 1,
                   "DITHER_SEED": state["lfsr"]}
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
    if "error" in values:
        raise ValueError(f"the model of run b: {values['error']}")
    return {key: np.array(values[key]) for key in ("phases", "codes", "dither", "ones")}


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
    """The World from run b's start against run b, cycle by cycle."""
    state = read_start(start)
    run_b = read_record(record, state)
    cycles = run_b["phases"].size
    model = run_model(state, cycles, workdir)
    if not np.array_equal(model["dither"], run_b["dither"]):
        raise ValueError(f"the model's dither codes {model['dither'].tolist()} are not run b's "
                         f"{run_b['dither'].tolist()}, so it does not start from run b's LFSR state")
    free = free_phases(state, cycles)
    result = difference_pct(model["phases"], run_b["phases"], free, MIN_CORRECTION_STEPS * state["tdc_step"])
    result.update(model_phase_s=model["phases"], model_codes=model["codes"], model_ones=model["ones"],
                  run_b_phase_s=run_b["phases"], run_b_codes=run_b["codes"], run_b_ones=run_b["ones"],
                  free_phase_s=free)
    return result


def step_error_pct(start, record, workdir=None):
    """Largest divider phase difference between the model and run b, in % of run b's own correction.

    start is run b's state before its first code change (run_b_start.json) and record its
    divider phase, fine and dither codes and DCO period in every reference cycle
    (run_b_record.json), with the reference edges of the start, the release edge first. Missing
    or garbled input raises ValueError.
    """
    return compare(start, record, workdir)["step_error_pct"]
