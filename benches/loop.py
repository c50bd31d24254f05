#!/usr/bin/env python3
import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import afc_choice, agreement, bench_env, blocks, cosim, deck, fits, loop_measure, measure  # noqa: E402
from adpll import fine_bus  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.deck import DITHER, F_OUT, FINE, RATIO, REF_EDGE_S, REF_SLEW_S, T_REF, THERM  # noqa: E402

# LOOP SETTINGS
OFFSET_HZ = 3e6
LOAD_CYCLES = 1
SETTLE_CYCLES = 250
SETTLE_LAG_STEPS = 6
LOCK_LIMIT = 3
LOCK_WINDOW = 64
BUDGET_MIN = 25
CALIBRATION_CYCLES = 4000

# RUN B
XTOR_CYCLES = 10
XTOR_LOCK_CYCLES = 3            # reference cycles at the fitted lock phase before the step
XTOR_RELEASE_S = 0.9e-9         # start of the reference ramp that releases restart
XTOR_AIM_S = 16e-9              # aim run length after that ramp
XTOR_STEP_STEPS = 8             # then the reference edge moves this many TDC steps early
# The LFSR's reset state gives three zero dither codes first, so the deck's filter starts from the
# state that 1,000 cycles of dither reach, and the cycles in lock see codes 1 and 10.
DITHER_SEED = 0x7B0F
XTOR_SETTLE_S = T_REF / 4       # DCO edges left out after each code change
# The fine bus holds the filter's reset code (128) for about 1.7 ns before the preset, and the DAC
# takes over 10 ns to recover from that step, so the aim run's period is taken at its end.
AIM_WINDOW_S = 4e-9
GAIN_TOLERANCE = 2.0
PHASE_SHRINK = 0.1
STEP_SHOWN_STEPS = 2
FINE_WINDOW = 16                # codes either side of run b's preset whose steps the model carries

BLOCKS = ("bias", "dco_lb", "dco_hb", "dcomux", "outbuf", "divider", "refbuf", "tdc", "fcount")


# RUN PLANNING

def restart_delay(fit, ckr_delay, target):
    """Delay of restart that puts the first divider edge (50 %) at target after a reference edge."""
    reference = REF_EDGE_S + REF_SLEW_S / 2
    released = reference + ckr_delay + 21e-12
    first = released + fit["divider"]["first_mean"]
    return (reference + target - first) % T_REF, released


def lock_target(fit):
    """Divider edge time after the reference edge where the fitted TDC reads between 15 and 16."""
    return fit["tdc"]["refbuf_delay"] + fit["tdc"]["skew"]


def aim_run(bench, macros, vvp, state, name):
    """First divider edge after restart and the DCO edges, from the start of run b alone.

    Restart reaches the counters through flops on the prescaler output, so the first divider
    edge can move by a prescaler period with the ring's phase at release. A short run of the
    same deck, with no reference edge between release and that edge, finds it, and run b then
    places its next reference edge from it.
    """
    stop = XTOR_RELEASE_S + XTOR_AIM_S
    positive, negative = deck.dco_outputs(macros)
    saves = ["v(xtop.div)", f"v({positive})", f"v({negative})"]
    text = deck.transistor_deck(bench, "loop transistor run b aim", name, macros, vvp, stop, saves,
                                ["l_ckr", "l_restart"], extra=f"wrdata {name}.dat {' '.join(saves)}\n",
                                reference=deck.reference_pwl([XTOR_RELEASE_S], stop, repeat=False), state=state)
    log, cpu = deck.run(bench, text, name)
    closed = restart_fall(read_vcd(bench, name))
    data = deck.wrdata(bench, f"{name}.dat")
    try:
        edges = measure.crossings(data["time"], data["v(xtop.div)"], bench.vdd / 2, "rise")
        dco_edges = measure.crossings(data["time"], data[f"v({positive})"] - data[f"v({negative})"], 0.0, "rise")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    edges = edges[edges > closed]
    if edges.size == 0:
        raise BenchError(f"{name}: no divider edge within {XTOR_AIM_S * 1e9:.1f} ns of release")
    return {"first_edge": float(edges[0]), "closed": closed, "dco_edges": dco_edges, "end": stop, "cpu": cpu}


def deck_preset(fit, preset, aim):
    """Fine code at which the deck's DCO runs at F_OUT, from the end of the aim run.

    Run b must start within about one LSB (0.04 %) of the deck's own lock code to show its phase
    error shrink in ten cycles. The deck's DCO runs faster than the table of a lone DCO by far more
    than that (0.35 % at tt and 1.4 % at fast with the first-cut DCO), so the lock code is taken
    from the deck itself: the aim run's period at the model's code, with the table's fine curve
    scaled to it. That costs no run of its own.
    """
    try:
        code, period = loop_measure.lock_code_at(aim["dco_edges"], aim["end"] - AIM_WINDOW_S, preset,
                                                 fit["curve"], F_OUT)
    except ValueError as error:
        raise BenchError(f"aim run: {error}") from None
    chosen = int(round(code))
    if not 0 <= chosen <= 255:
        raise BenchError(f"the deck's DCO needs fine code {code:.1f} for {F_OUT / 1e9:.1f} GHz")

    # The first divider edge comes N DCO periods after release, which the new code scales.
    scale = fit["curve"][preset] / fit["curve"][chosen]
    first_edge = aim["closed"] + (aim["first_edge"] - aim["closed"]) * scale
    print(f"aim run: DCO period {period * 1e12:.3f} ps at fine {preset}, so run b starts at fine {chosen} "
          f"({code:.2f}) with its first divider edge at {first_edge * 1e9:.4f} ns", flush=True)
    return chosen, first_edge, period


def step_reference(first_edge, target, step):
    """Reference ramps of run b: restart is released on the first, and the first divider edge meets the second.

    The divider runs at the lock target for XTOR_LOCK_CYCLES reference cycles, and then every
    reference edge comes XTOR_STEP_STEPS TDC steps early, so the divider is that much late. A late
    divider asks for a higher code, and a rising step is the one that the DAC's carries lag.
    """
    following = first_edge - target - REF_SLEW_S / 2
    if not 0.5 * T_REF + 2 * REF_SLEW_S < following - XTOR_RELEASE_S <= 2 * T_REF:
        raise BenchError(f"run b: a first reference period of {(following - XTOR_RELEASE_S) * 1e9:.3f} ns")
    shift = XTOR_STEP_STEPS * step
    return [XTOR_RELEASE_S] + [following + index * T_REF - (shift if index >= XTOR_LOCK_CYCLES else 0.0)
                               for index in range(XTOR_CYCLES)]


# LOGIC VIEW

def loop_judgement(signals, latency_start):
    """Per-cycle errors and fine codes from the logic's view, after the loop closes."""
    falls = loop_measure.edges(signals["l_ckr"], "fall")
    falls = falls[falls > latency_start]
    if falls.size == 0:
        raise BenchError("no CKR cycle after restart")
    try:
        errors = 2 * loop_measure.ones(signals, ["l_" + name for name in THERM], falls) - 31
        codes = fine_codes(signals, falls)
    except (KeyError, ValueError) as error:
        raise BenchError(f"logic record: {error}") from None
    return falls, errors, codes


def fine_codes(signals, times):
    return loop_measure.bus_codes(signals, ["l_" + name for name in fine_bus.THERMOMETER],
                                  ["l_" + name for name in fine_bus.BINARY], times)


def restart_fall(signals):
    falls = loop_measure.edges(signals["l_restart"], "fall")
    if falls.size == 0:
        raise BenchError("restart never fell")
    return float(falls[0])


def read_vcd(bench, name):
    try:
        return loop_measure.read_vcd(Path(bench.workdir) / f"{name}.vcd")
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None


# RUNS

def settle_run(bench, fit, macros):
    """Run a: fitted oscillator, divider and TDC with the transistor reference buffer and the logic.

    The behavioural oscillator takes the chosen band's fine curve at the chosen coarse code (its
    parameters keep the hb_ names for either band). The transistor TDC costs about 20 s of CPU a
    reference cycle at tt, so a settling run of a few hundred cycles on it does not fit a corner's
    budget, and the TDC is fitted here too.
    """
    values = deck.default_params()
    values.update({f"hb_f{code}": f"{fit['table'][code]:.6e}" for code in fits.FINE_CODES})
    values.update({"hb_cref": fit["coarse"], "hb_cstep": f"{fit['cstep']:.5f}", "div_ratio": RATIO,
                   "div_delay": f"{fit['divider']['model_delay']:.4e}", "div_high": fit["divider"]["high"],
                   "div_count0": fit["divider"]["count0"],
                   "div_edge": f"{fit['divider']['edge']:.4e}", "tdc_step": f"{fit['step']:.4e}",
                   "tdc_ref_delay": f"{max(fit['tdc']['skew'], 0):.4e}",
                   "tdc_div_delay": f"{max(-fit['tdc']['skew'], 0):.4e}"})
    # Run a's behavioural TDC carries no refdtc, so its logic keeps the dither stopped.
    vvp = deck.compile_logic(bench.workdir, "logic_settle", dict(macros, DITHER_STOP=1))
    ckr = fit["tdc"]["refbuf_delay"] + max(fit["tdc"]["skew"], 0) + 16 * fit["step"]
    delay, released = restart_delay(fit, ckr, lock_target(fit) + SETTLE_LAG_STEPS * fit["step"])
    stop = released + delay + (SETTLE_CYCLES + 1) * T_REF
    top_text = deck.settle_top(fit["band"])
    text = "\n".join([
        f"loop settling run a at {bench.corner}",
        bench.includes(), deck.block_levels(), deck.params_text(values),
        deck.behavioural(["oscdiv", "tdc"]), top_text,
        deck.stimulus_text(top_text, "behav_settle_top", macros, outputs_loaded=False),
        deck.logic_text(vvp, restart_delay=delay),
        deck.control_text("settle", stop, 50e-12, ["v(ckr)"],
                          ["l_ckr", "l_restart"] + ["l_" + name for name in THERM + FINE] + ["xtop.xosc.divd"]),
    ])
    log, cpu = deck.run(bench, text, "settle")
    signals = read_vcd(bench, "settle")
    closed = restart_fall(signals) + delay
    falls, errors, codes = loop_judgement(signals, closed)
    settled, when = loop_measure.settling(falls, errors, LOCK_LIMIT, LOCK_WINDOW)
    divider_edges = loop_measure.edges(signals["xtop.xosc.divd"], "rise")
    divider_edges = divider_edges[divider_edges > closed]
    if divider_edges.size < LOCK_WINDOW:
        raise BenchError(f"run a: {divider_edges.size} divider edges")
    phases = (divider_edges[-LOCK_WINDOW:] + fit["divider"]["edge"] / 2 - REF_EDGE_S - REF_SLEW_S / 2) % T_REF
    phases[phases > T_REF / 2] -= T_REF
    return {"settled": settled, "settle_s": (when - closed) if settled else None, "cpu": cpu,
            "code": float(np.mean(codes[-LOCK_WINDOW:])), "closed": closed, "lock_phase": float(np.mean(phases)),
            "errors": errors, "codes": codes, "delay": delay}


def step_run(bench, fit, macros, name="xtor"):
    """Run b: the whole transistor deck for ten reference cycles, in lock at the deck's lock code, then a phase step."""
    model_preset = int(round(fit["lock_code"]))
    aim_macros = dict(macros, PRESET_FINE=model_preset)
    state = deck.transistor_state(bench, name, aim_macros)
    aim = aim_run(bench, aim_macros, deck.compile_logic(bench.workdir, f"logic_{name}_aim", aim_macros), state,
                  f"{name}_aim")
    preset, first_edge, aim_period = deck_preset(fit, model_preset, aim)
    local = dict(macros, PRESET_FINE=preset)
    vvp = deck.compile_logic(bench.workdir, f"logic_{name}", local)
    rises = step_reference(first_edge, lock_target(fit), fit["step"])
    references = np.array(rises) + REF_SLEW_S / 2
    stop = references[-1] + T_REF / 2 + fit["tdc"]["ckr_delay"] + 0.2e-9
    positive, negative = deck.dco_outputs(local)
    saves = [f"v({positive})", f"v({negative})", "v(xtop.div)", "i(vcc)", "i(vdd)", "v(ckr)"]
    text = deck.transistor_deck(
        bench, "loop transistor run b", name, local, vvp, stop, saves,
        ["l_ckr", "l_restart"] + ["l_" + item for item in THERM + FINE + DITHER],
        extra=f"wrdata {name}.dat {' '.join(saves[:5])}\n", reference=deck.reference_pwl(rises, stop), state=state)
    log, cpu = deck.run(bench, text, name)
    usage = deck.Usage(log)
    signals = read_vcd(bench, name)
    data = deck.wrdata(bench, f"{name}.dat")
    time = data["time"]
    try:
        dco_edges = measure.crossings(time, data[f"v({positive})"] - data[f"v({negative})"], 0.0, "rise")
        div_edges = measure.crossings(time, data["v(xtop.div)"], bench.vdd / 2, "rise")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    closed = restart_fall(signals)
    div_edges = div_edges[div_edges > closed]
    if div_edges.size < 3:
        raise BenchError(f"{name}: {div_edges.size} divider edges after restart")
    try:
        counts = loop_measure.cycle_counts(dco_edges, div_edges)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    falls, errors, codes = loop_judgement(signals, div_edges[0])

    # CORRECTION ON THE TRANSISTOR EDGES
    boundaries = loop_measure.edges(signals["l_ckr"], "rise")
    boundaries = boundaries[boundaries >= closed - 10e-12]
    # The ring starts at the kick just before release, and its period settles over the first
    # reference period, so the gain is taken from the cycles after the first divider edge.
    judged = boundaries[boundaries > rises[1]]
    result = {"cpu": cpu, "aim_cpu": aim["cpu"], "aimed_edge": first_edge, "timepoints": usage.timepoints,
              "simulated": stop, "counts": counts, "model_preset": model_preset, "aim_period": aim_period,
              "count_errors": int(np.count_nonzero(counts != RATIO)), "errors": errors,
              "codes": codes, "preset": preset, "first_period": rises[1] - rises[0]}
    try:
        middles = (boundaries[:-1] + boundaries[1:]) / 2
        cycle_codes = fine_codes(signals, middles)
        periods = loop_measure.cycle_periods(dco_edges, boundaries, settle=XTOR_SETTLE_S)
        phases = loop_measure.phase_errors(div_edges, references, lock_target(fit))
        result.update(cycle_codes=cycle_codes, periods=periods, phases=phases)
        judged_codes = fine_codes(signals, (judged[:-1] + judged[1:]) / 2)
        judged_periods = loop_measure.cycle_periods(dco_edges, judged, settle=XTOR_SETTLE_S)
        result["gain_ratio"], result["drift"] = loop_measure.period_gain(
            judged_periods, judged_codes, fit["kdco"], F_OUT, (judged[:-1] + judged[1:]) / 2)
        result["correction_ok"] = loop_measure.correction_ok(
            result["gain_ratio"], phases[XTOR_LOCK_CYCLES:], GAIN_TOLERANCE, PHASE_SHRINK,
            STEP_SHOWN_STEPS * fit["step"])
    except (KeyError, ValueError) as error:
        print(f"{name}: no correction shown, {error}")
        result.setdefault("gain_ratio", None)
        result.setdefault("drift", None)
        result["correction_ok"] = False
    changed = np.nonzero(result.get("cycle_codes", np.array([])) != preset)[0]
    change = float(boundaries[changed[0]]) if changed.size else float(div_edges[-1])
    result["record"] = run_record(bench, fit, signals, closed, dco_edges, div_edges, references)
    result["start"] = start_state(bench, fit, local, closed, change, dco_edges, div_edges, references,
                                  result["record"])

    window = (time > div_edges[-1] - 5 * T_REF) & (time <= div_edges[-1])
    result["power_w"] = -(bench.vcc * data["i(vcc)"][window].mean() + bench.vdd * data["i(vdd)"][window].mean())
    if div_edges.size <= XTOR_LOCK_CYCLES:
        raise BenchError(f"{name}: {div_edges.size} divider edges, fewer than the cycles in lock")
    spur_edges = dco_edges[(dco_edges > div_edges[0]) & (dco_edges <= div_edges[XTOR_LOCK_CYCLES])]
    try:
        result["spur"] = loop_measure.spur_dbc(spur_edges, RATIO, F_OUT)
    except ValueError as error:
        print(f"{name}: no spur figure, {error}")
        result["spur"] = None
    return result


def world_record(fit, preset):
    """What the model's World needs of the corner's fits: the TDC, refdtc, divider and the chosen DCO.

    The fine DAC's step response goes in as the advance of every code change within FINE_WINDOW
    codes of the preset, taken from the fit's own excess(), so the record does not depend on how
    the fit describes the DAC.
    """
    params, steps = fit["params"], fit.get("fine_steps")
    if steps is None:
        raise BenchError(f"no fine DAC step response for band {fit['band']}")
    low, high = max(0, preset - FINE_WINDOW), min(255, preset + FINE_WINDOW)
    excess = [[float(steps.excess(old, new)) for new in range(low, high + 1)] for old in range(low, high + 1)]
    return {"tdc_bins_s": [float(value) for value in params.tdc_bins], "tdc_offset_s": float(params.tdc_offset_s),
            "refdtc_s": [float(value) for value in params.refdtc_s], "ckr_delay_s": float(params.ckr_delay_s),
            "divider_delay_s": float(params.divider_delay_s), "div_high_s": float(params.div_high_s),
            "ring32_hz": float(params.ring32_hz), "ring16_hz": float(params.ring16_hz),
            "restart_edges": int(params.restart_edges), "fine_curve_hz": [float(value) for value in fit["curve"]],
            "fine_excess": {"low": low, "excess_s": excess}}


def start_state(bench, fit, macros, closed, change, dco_edges, div_edges, references, record):
    """What run b holds before its first code change, for the model's World started from the same state.

    The registers follow from the filter's load: integral and value hold the preset with a zero
    fraction, the sigma-delta residue and the dither are zero, and the LFSR holds the state whose
    steps give the dither codes that run b put out.
    """
    preset = macros["PRESET_FINE"]
    before = dco_edges[(dco_edges > closed) & (dco_edges < change)]
    period = float((before[-1] - before[0]) / (before.size - 1)) if before.size > 2 else None
    first = div_edges[div_edges < change]
    phases = loop_measure.phase_errors(first, references, lock_target(fit)) if first.size else np.array([])
    try:
        lfsr = agreement.lfsr_at_load(record["dither_codes"][1:])
    except ValueError as error:
        raise BenchError(f"run b dither: {error}") from None
    state = {
        "corner": bench.corner,
        "band": fit["band"],
        "coarse": fit["coarse"],
        "pm1": macros["PRESET_PM1"],
        "s": macros["PRESET_S"],
        "restart_fall_s": closed,
        "first_code_change_s": change,
        "dco_period_s": period,
        "divider_edges_s": [float(value) for value in first],
        "divider_phase_s": [float(value) for value in phases],
        "lock_target_s": lock_target(fit),
        "reference_edges_s": [float(value) for value in references],
        "tdc_step_s": fit["step"],
        "kdco_hz": fit["kdco"],
        "world": world_record(fit, preset),
        "registers": {"fine": preset, "integral_code": preset, "value_code": preset, "fraction": 0, "residue": 0,
                      "kp": macros["KP"], "ki": macros["KI"], "dither": 0, "lfsr": lfsr},
    }
    path = Path(bench.workdir) / "run_b_start.json"
    path.write_text(json.dumps(state, indent=1) + "\n")
    print(f"run b start: DCO period {period * 1e12 if period else float('nan'):.3f} ps, divider phase "
          f"{listed(phases, 1e12, 1)} ps, fine and integral {preset}, LFSR 0x{lfsr:04x}, "
          f"first code change {change * 1e9:.3f} ns ({path.name})")
    return state


def run_record(bench, fit, signals, closed, dco_edges, div_edges, references):
    """Run b cycle by cycle, for the comparison with the model.

    Cycle k ends on the k-th divider edge after restart and pairs with the reference edge after
    the release edge. Its codes are the fine and dither codes in the middle of the cycle, its
    period the mean DCO period between the divider edges around it, and its TDC ones those of the
    word that the logic registers on the falling CKR edge after that reference edge.
    """
    count = min(div_edges.size, references.size - 1)
    if count < 2:
        raise BenchError(f"run b: {count} divider edges pair with a reference edge")
    edges = div_edges[:count]
    try:
        codes = fine_codes(signals, edges - T_REF / 2)
        dither = loop_measure.word(signals, ["l_" + item for item in DITHER], edges - T_REF / 2)
        periods = loop_measure.cycle_periods(dco_edges, np.concatenate([[closed], edges]))
        falls = loop_measure.edges(signals["l_ckr"], "fall")
        falls = falls[falls > edges[0]][:count]
        if falls.size != count:
            raise ValueError(f"{falls.size} falling CKR edges after the first divider edge for {count} cycles")
        ones = loop_measure.ones(signals, ["l_" + item for item in THERM], falls)
    except (KeyError, ValueError) as error:
        raise BenchError(f"run b record: {error}") from None
    record = {
        "divider_phase_s": [float(value) for value in edges - references[1:count + 1] - lock_target(fit)],
        "cycle_codes": [int(value) for value in codes],
        "dither_codes": [int(value) for value in dither],
        "dco_periods_s": [float(value) for value in periods],
        "reference_edges_s": [float(value) for value in references[:count + 1]],
        "tdc_ones": [int(value) for value in ones],
    }
    (Path(bench.workdir) / "run_b_record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def full_run(bench, fit, macros, name="full"):
    """The whole transistor deck from the preset code until settled."""
    vvp = deck.compile_logic(bench.workdir, f"logic_{name}", macros)
    delay, released = restart_delay(fit, fit["tdc"]["ckr_delay"], lock_target(fit) + SETTLE_LAG_STEPS * fit["step"])
    stop = released + delay + (SETTLE_CYCLES + 1) * T_REF
    text = deck.transistor_deck(bench, "loop full transistor run", name, macros, vvp, stop, ["v(ckr)"],
                                ["l_ckr", "l_restart"] + ["l_" + item for item in THERM + FINE],
                                restart_delay=delay)
    log, cpu = deck.run(bench, text, name)
    usage = deck.Usage(log)
    signals = read_vcd(bench, name)
    closed = restart_fall(signals) + delay
    falls, errors, codes = loop_judgement(signals, closed)
    settled, when = loop_measure.settling(falls, errors, LOCK_LIMIT, LOCK_WINDOW)
    return {"cpu": cpu, "timepoints": usage.timepoints, "simulated": stop, "settled": settled,
            "settle_s": (when - closed) if settled else None, "errors": errors, "codes": codes}


def block_ready(block):
    if block in ("bias", "dcomux", "outbuf", "refbuf"):
        return (ROOT / "build" / "xschem" / f"{block}.spice").is_file()
    return (ROOT / "spice" / f"{block}.sp").is_file()


def logic_macros(fit, preset):
    return {"PRESET_FINE": preset, "PRESET_COARSE": fit["coarse"], "PRESET_SEL": fit["sel"],
            "PRESET_PM1": RATIO // 4 - 1, "PRESET_S": RATIO % 4, "KP": fit["kp"], "KI": fit["ki"],
            "DITHER_SEED": DITHER_SEED,
            "LOAD_CYCLES": LOAD_CYCLES}


def calibration_case(bench):
    return {"name": "calibration", "ratio": RATIO, "lock_cycles": CALIBRATION_CYCLES, "seed": bench.seed,
            "lock_noise": None}


def fit_chosen(bench, log):
    """Block fits with the fine curve and fine steps of the band that the RTL's calibration chooses only.

    Both bands are fitted at fine 128 from the runs of their whole tables, the RTL's calibration in
    the model chooses the band and coarse code at N = 32 from those, and the chosen band's table is
    then finished with its other runs and fine steps, so it is the table of a whole fit.
    """
    measured = blocks.fit_blocks(bench, log, fine_bands=(), whole_runs=True)
    try:
        choice = afc_choice.choose(measured.params, calibration_case(bench), Path(bench.workdir) / "cosim_choice")
    except RuntimeError as error:
        raise BenchError(f"band choice in the model: {error}") from None
    print(f"band choice in the model: {choice['band']} coarse {choice['coarse']}, count errors lb "
          f"{choice['cal_lb']['error']} hb {choice['cal_hb']['error']}", flush=True)
    return blocks.finish_band(bench, measured, choice["band"], log, choice["coarse"]), choice


def calibrate(bench, params):
    """The RTL's calibration and lock in the model at N = 32, noiseless, from the corner's block fits."""
    case = calibration_case(bench)
    try:
        result = cosim.simulate({"params": params, "cases": [case]}, Path(bench.workdir) / "cosim")[0]
    except (RuntimeError, IndexError) as error:
        raise BenchError(f"calibration in the model: {error}") from None
    if "error" in result:
        raise BenchError(f"calibration in the model: {result['error']}\n{result.get('trace', '')}")
    if not result["locked"]:
        raise BenchError(f"the model did not lock at N = {RATIO} within {CALIBRATION_CYCLES} cycles, "
                         f"state {result['state']}")
    print(f"calibration in the model: {result['band']} coarse {result['coarse']} fine {result['fine_mean']:.1f} "
          f"(predicted {result['lock_code']}), kp {result['kp']} ki {result['ki']}, "
          f"lock in {result['lock_us']:.2f} us, count errors lb {result['cal_lb']['error']} "
          f"hb {result['cal_hb']['error']}", flush=True)
    return result


def estimate(result):
    step_s = result["cpu"] / result["timepoints"]
    steps = result["timepoints"] / result["simulated"]
    full = deck.RESET_S + (LOAD_CYCLES + SETTLE_CYCLES + 2) * T_REF
    return step_s, step_s * steps * full / 60


def report(figures):
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def listed(values, scale=1, digits=0):
    return [round(float(value) * scale, digits) if digits else int(round(float(value) * scale)) for value in values]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="run the whole transistor deck until settled")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--workdir")
    parser.add_argument("--standalone", action="store_true", help="typical corner and cells of signoff/parts")
    args = parser.parse_args()
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    def log(text):
        print(text, flush=True)

    try:
        if args.standalone:
            if not args.workdir:
                raise BenchError("--standalone needs --workdir")
            args.header, args.netlist = deck.standalone(args.workdir)
        bench = bench_env.from_environment("loop", args.header, args.netlist, args.workdir)
        missing = [block for block in BLOCKS if not block_ready(block)]
        if missing:
            raise BenchError(f"no transistor netlist for {', '.join(missing)}")
        measured, choice = fit_chosen(bench, log)
        lock = calibrate(bench, measured.params)
        if (lock["band"], lock["coarse"]) != (choice["band"], choice["coarse"]):
            raise BenchError(f"calibration chose {lock['band']} coarse {lock['coarse']} on the finished table, "
                             f"{choice['band']} coarse {choice['coarse']} before")
        fit = fits.loop_fit(measured, lock)
        print(f"{fit['band']} coarse {fit['coarse']}, lock code {fit['lock_code']:.1f} in the model, KDCO "
              f"{fit['kdco'] / 1e6:.3f} MHz/LSB, TDC step {fit['step'] * 1e12:.2f} ps, kp {fit['kp']} ki {fit['ki']} "
              f"(2^-10 and 2^-16 fine LSB), G {fit['gain']:.4f}", flush=True)
        preset = int(round(fit["lock_code"] + OFFSET_HZ / fit["kdco"]))
        macros = logic_macros(fit, preset)
        mos, hbt = deck.device_count(deck.block_levels() + deck.top() + bench.netlist.read_text(), "adpll_top")
        print(f"transistor deck: {mos} MOS and {hbt} HBT")

        # BLOCK FITS AND CALIBRATION AT THIS CORNER (transistors, then the model)
        figures = {
            "band_high": fit["sel"],
            "coarse_code": fit["coarse"],
            "model_fine": fit["lock_code"],
            "kdco_mhz": fit["kdco"] / 1e6,
            "tdc_step_ps": fit["step"] * 1e12,
            "div_delay_ps": fit["divider"]["delay"] * 1e12,
            "kp": fit["kp"],
            "ki": fit["ki"],
            "loop_gain": fit["gain"],
        }

        if args.full:
            # FULL DECK (transistors, form 1)
            full = full_run(bench, fit, macros)
            step_s, full_minutes = estimate(full)
            figures.update({
                "locked": int(full["settled"]),
                "settle_us": full["settle_s"] * 1e6 if full["settled"] else None,
                "step_ms": step_s * 1e3,
                "full_deck_min_est": full_minutes,
                "run_form": 1,
            })
            report(figures)
            return 0

        # RUN A (fitted behavioural oscillator, divider and TDC, transistor reference buffer)
        settle = settle_run(bench, fit, macros)

        # RUN B (whole transistor deck, ten reference cycles from the deck's lock code and a phase step)
        xtor = step_run(bench, fit, macros)
        agreement_error, ones_differ = None, None
        try:
            comparison = agreement.compare(xtor["start"], xtor["record"], bench.workdir)
            step_error = comparison["step_error_pct"]
            print(f"model from run b's start: phase errors {listed(comparison['model_phase_s'], 1e12, 1)} ps, "
                  f"codes {listed(comparison['model_codes'])}, against run b's "
                  f"{listed(comparison['run_b_phase_s'], 1e12, 1)} ps and {listed(comparison['run_b_codes'])}; "
                  f"run b corrects {comparison['correction_s'] * 1e12:.1f} ps, worst in cycle "
                  f"{comparison['worst_cycle'] + 1}; TDC ones {listed(comparison['model_ones'])} against run b's "
                  f"{listed(comparison['run_b_ones'] if comparison['run_b_ones'] is not None else [])}", flush=True)
            if comparison["run_b_ones"] is None:
                raise ValueError("run b's record holds no TDC ones")
            ones_differ = int(np.count_nonzero(comparison["model_ones"] != comparison["run_b_ones"]))
        except (RuntimeError, ValueError) as error:
            step_error, agreement_error = None, f"no model comparison with run b: {error}"
        step_s, full_minutes = estimate(xtor)
        spent = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60
        locked = settle["settled"] and xtor["count_errors"] == 0 and xtor["correction_ok"]
        form = 2
        if full_minutes <= min(BUDGET_MIN, 29 - spent):
            # FULL DECK (transistors, form 1) when it fits the budget
            full = full_run(bench, fit, macros)
            locked = full["settled"]
            settle = dict(settle, settle_s=full["settle_s"])
            form = 1
        figures.update({
            "locked": int(bool(locked)),
            "settle_us": settle["settle_s"] * 1e6 if settle["settle_s"] is not None else None,  # run a, or form 1
            "lock_code": settle["code"],  # run a
            "step_ms": step_s * 1e3,  # run b
            "full_deck_min_est": full_minutes,  # run b step time and rate
            "run_form": form,
            "run_a_cpu_s": settle["cpu"],
            "run_b_cpu_s": xtor["cpu"],
            "run_b_cycles": XTOR_CYCLES,  # reference cycles after release, XTOR_LOCK_CYCLES of them in lock
            "run_b_steps": int(xtor["timepoints"]),
            "run_b_ns": xtor["simulated"] * 1e9,
            "run_b_aim_cpu_s": xtor["aim_cpu"],
            "preset_fine": xtor["preset"],  # run b, from the aim run
            "aim_period_ps": xtor["aim_period"] * 1e12,  # aim run, last 4 ns at the model's fine code
            "xtor_count_errors": xtor["count_errors"],  # run b
            "xtor_gain_ratio": xtor["gain_ratio"],  # run b, DCO period slope against the fitted KDCO
            "xtor_drift_ps_per_us": xtor["drift"] * 1e6 if xtor["drift"] is not None else None,  # run b, period drift
            "xtor_correction_ok": int(xtor["correction_ok"]),  # run b, transistor edges
            "power_mw": xtor["power_w"] * 1e3,  # run b, last five reference cycles
            "spur_dbc": xtor["spur"],  # run b, noiseless, folded DCO edges of the cycles in lock
            "step_error_pct": step_error,  # model from run b's start against run b
            "model_tdc_ones_differ": ones_differ,  # cycles in which the model's TDC word is not run b's
        })
        print(f"run a: errors {listed(settle['errors'])}")
        print(f"run b: errors {listed(xtor['errors'])}, codes {listed(xtor['codes'])}, preset {xtor['preset']}, "
              f"first divider edge {xtor['aimed_edge'] * 1e9:.4f} ns in the aim run, "
              f"first reference period {xtor['first_period'] * 1e9:.3f} ns, counts {listed(xtor['counts'])}")
        if "phases" in xtor:
            print(f"run b: phase errors {listed(xtor['phases'], 1e12, 1)} ps, cycle codes {listed(xtor['cycle_codes'])}, "
                  f"DCO periods {listed(xtor['periods'], 1e12, 3)} ps")
        report(figures)
        print(f"loop bench: {(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60:.1f} CPU min "
              "in subprocesses")
        if agreement_error:
            raise BenchError(agreement_error)
    except BenchError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
