#!/usr/bin/env python3
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import cosim, fine_step, loop_analysis  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.blocks import fit_blocks  # noqa: E402
from adpll.model import T_REF  # noqa: E402
from adpll.model_runs import (JITTER_RATIO, LOCK_CYCLES, SEED, checked, jitter_figures, lock_case,  # noqa: E402
                              lock_summary, log, noise_estimates, report, run_bench)

# MODEL SETTINGS
RATIOS = range(20, 33)
BW_TARGET_MHZ = 1.0
# The grids reach well past the target, so that a loop at two or three times its gain still
# gives a figure and fails its row rather than the bench.
BW_GRID = (0.5, 0.7, 0.85, 0.95, 1.05, 1.15, 1.3, 1.6, 2.2, 3.0, 4.5)
BW_GRID_NODITHER = (0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.4, 4.0, 5.0, 6.5)
PM_GRID = (0.3, 0.4, 0.5, 0.6, 0.68, 0.78, 0.9, 1.2, 1.6, 2.2, 3.0)
TONE_STEPS = 0.2
HALF_STEP_RATIO = 32
TONE_CYCLES = 8192
NODITHER_CYCLES = 4096
TONE_SETTLE = 600


# MODEL RUNS

def lock_cases(noise):
    return [lock_case(ratio, noise) for ratio in RATIOS]


def loop_cases(ratios, noise):
    # Without the dither the TDC is a bang-bang detector whose gain falls with the signal, so the
    # dither-off tones keep a record each: ten tones in one record would dither it themselves.
    tones = {"reference": [value * 1e6 for value in BW_GRID], "injection": [value * 1e6 for value in PM_GRID],
             "cycles": TONE_CYCLES, "settle": TONE_SETTLE, "amplitude_steps": TONE_STEPS}
    cases = [dict(lock_case(ratio, noise), response=tones) for ratio in ratios]
    cases.append(dict(lock_case(HALF_STEP_RATIO, noise), name=f"n{HALF_STEP_RATIO}_half",
                      response=dict(tones, amplitude_steps=0.5)))
    cases.append({"name": "nodither", "ratio": JITTER_RATIO, "lock_cycles": LOCK_CYCLES, "seed": SEED,
                  "lock_noise": noise, "dither": False,
                  "response": {"reference": [value * 1e6 for value in BW_GRID_NODITHER], "cycles": NODITHER_CYCLES,
                               "settle": TONE_SETTLE, "amplitude_steps": TONE_STEPS, "shared": False}})
    return cases


def decibels(responses):
    return " ".join(f"{20 * math.log10(abs(value)):+.2f}" for value in responses.values())


def tone_lines(result):
    """Each record's tones and the peak of their sum, in steps."""
    lines = []
    for record, peak in zip(result["tones"], result["stimulus_peak_steps"]):
        frequencies = ", ".join(f"{frequency / 1e6:.3f}" for _, frequency, _ in record)
        lines.append(f"{record[0][0]} tones ({len(record)} in one record of {result['record_cycles']} cycles): "
                     f"{frequencies} MHz, sum peaking at {peak:.2f} steps")
    return lines


def error_peaks(result):
    """Peak detector error of each record with its tones and in the quiet twin, in steps."""
    steps = result["t_res"]
    quiet = result.get("quiet_error_peak_s", [math.nan] * len(result["error_peak_s"]))
    return ", ".join(f"{error / steps:.2f} ({still / steps:.2f} quiet)"
                     for error, still in zip(result["error_peak_s"], quiet))


def measure(bench, started):
    figures = {}

    # BLOCK FITS AT THIS CORNER (transistors)
    blocks = fit_blocks(bench, log, rise_bands=("lb", "hb"))
    params = blocks.params
    log(f"block fits: {(time.time() - started) / 60:.1f} min")

    # FREQUENCY AFTER ENABLE (transistors, first read to last)
    for band, reads in blocks.reads.items():
        figures[f"rise_{band}_pct"] = (reads[-1] / reads[0] - 1) * 100
    figures["rise_pct"] = max(abs(figures[f"rise_{band}_pct"]) for band in blocks.reads)

    # MODEL STEPS AT THE JUDGED BOUNDARIES (against the steps of the cell fits' own runs)
    for band, judged in blocks.boundaries.items():
        try:
            lines, worst, misses = fine_step.boundary_rows(params.fine_steps[band], judged)
        except ValueError as error:
            raise BenchError(f"dco_{band} boundaries: {error}") from None
        for line in lines:
            log(f"dco_{band} {line}")
        figures[f"fine_model_{band}_pct"] = worst
        figures[f"fine_model_{band}_misses"] = misses

    # LOCK AT EVERY RATIO (model with the RTL, noiseless)
    work = Path(bench.workdir) / "cosim"
    probe = cosim.simulate({"params": params, "cases": lock_cases(None)}, work / "lock")
    locks = {}
    for result in checked(probe):
        if result["locked"]:
            locks[result["ratio"]] = result["lock_us"]
            log(lock_summary(result))
        else:
            locks[result["ratio"]] = LOCK_CYCLES * T_REF * 1e6
            log(f"{lock_summary(result)}; its lock time is printed as that limit, a lower bound")
    worst, figures["lock_us"] = loop_analysis.most({f"N = {ratio}": value for ratio, value in locks.items()})
    figures["unlocked_ratios"] = sum(1 for result in probe if not result["locked"])
    log(f"lock time worst at {worst}")

    # NOISE AT 3.2 GHZ (estimate from simulated sensitivities and device noise)
    # A failed estimate leaves the loop runs noiseless and the bench failing at its end, so the
    # figures that do not need noise are still printed.
    at_top = next(result for result in probe if result["ratio"] == JITTER_RATIO)
    noise, noise_error = None, None
    if at_top["locked"]:
        try:
            noise = noise_estimates(bench, at_top["band"], at_top["coarse"], int(round(at_top["fine_mean"])), log)
        except BenchError as error:
            noise_error = f"noise estimate failed: {error}"
            log(f"{noise_error}; the loop runs below are noiseless")

    # BANDWIDTH AND PHASE MARGIN AT EVERY RATIO (model with the RTL, dither and noise on)
    locked = sorted(result["ratio"] for result in probe if result["locked"])
    if not locked:
        raise BenchError("no ratio locked, so the loop cannot be measured")
    tones_started = time.time()
    results = checked(cosim.simulate({"params": params, "cases": loop_cases(locked, noise)}, work / "loop"))
    log(f"tone runs: {(time.time() - tones_started) / 60:.1f} min, "
        f"{sum(result['cycles'] for result in results)} cycles in {len(results)} cases")
    bandwidths, margins, speeds = {}, {}, [result["cycles_per_s"] for result in probe]
    missing = [f"N = {ratio} did not lock" for ratio in RATIOS if ratio not in locked]
    unmeasured = []
    shown = set()
    for result in results:
        speeds.append(result["cycles_per_s"])
        label = f"{result['name']} (N = {result['ratio']})"
        if not result["locked"]:
            missing.append(f"{label} did not lock")
            continue
        for line in tone_lines(result):
            if line not in shown:
                log(line)
                shown.add(line)
        if "bw_mhz" not in result:
            if result["name"] == "nodither":
                log(f"{label}: {result.get('bw_error')}, so bw_nodither_mhz is not printed")
                continue
            # A response that never crosses -3 dB gives the grid's end as a bound, which lies
            # outside the row's range, as an unlocked ratio gives the lock limit.
            try:
                bound, sense = loop_analysis.bandwidth_bound(list(result["bandwidth"]),
                                                             list(result["bandwidth"].values()))
            except (KeyError, ValueError):
                missing.append(f"{label}: {result.get('bw_error')}")
                continue
            bandwidths[label] = bound / 1e6
            log(f"{label}: {result.get('bw_error')}, so its bandwidth is {sense} {bound / 1e6:.3f} MHz, printed "
                f"as that bound; closed loop {decibels(result['bandwidth'])} dB; loop gain "
                f"{decibels(result.get('margin', {}))} dB")
            if "pm_deg" in result:
                margins[label] = result["pm_deg"]
            else:
                unmeasured.append(f"{label}: {result.get('pm_error')}")
            continue
        points = decibels(result["bandwidth"])
        if result["name"] == "nodither":
            log(f"{label}: -3 dB at {result['bw_mhz']:.3f} MHz; error peak {error_peaks(result)} steps; "
                f"closed loop {points} dB")
            figures["bw_nodither_mhz"] = result["bw_mhz"]
            continue
        bandwidths[label] = result["bw_mhz"]
        if "pm_deg" not in result:
            unmeasured.append(f"{label}: {result.get('pm_error')}")
            log(f"{label}: -3 dB at {result['bw_mhz']:.3f} MHz, no margin; closed loop {points} dB")
            continue
        margins[label] = result["pm_deg"]
        log(f"{label}: -3 dB at {result['bw_mhz']:.3f} MHz, unity gain at {result['unity_mhz']:.3f} MHz, "
            f"margin {result['pm_deg']:.1f} deg; error peak {error_peaks(result)} steps; "
            f"closed loop {points} dB; loop gain {decibels(result['margin'])} dB")
    if bandwidths:
        worst, figures["bw_mhz"] = loop_analysis.farthest(bandwidths, BW_TARGET_MHZ)
        log(f"bandwidth farthest from {BW_TARGET_MHZ} MHz at {worst}")
    # The least margin of the ratios that give one would judge fewer cases than the row asks, so
    # pm_deg is left out when a ratio gives none, and the row fails as not measured.
    for text in unmeasured:
        log(f"margin not measured: {text}")
    if margins and not unmeasured:
        worst, figures["pm_deg"] = loop_analysis.least(margins)
        log(f"phase margin least at {worst}")
    elif margins:
        worst, least = loop_analysis.least(margins)
        log(f"pm_deg is not printed; the least margin of the other cases is {least:.1f} deg at {worst}")
    for text in missing:
        log(f"bandwidth or margin not measured: {text}")

    # JITTER AT 3.2 GHZ (model with the RTL, estimated device noise)
    if noise is not None:
        jitter, speed = jitter_figures(params, noise, work / "jitter", log)
        figures.update(jitter)
        speeds.append(speed)
    figures["model_cycles_per_s"] = float(np.mean(speeds))
    report(figures)
    log(f"model bench: {(time.time() - started) / 60:.1f} min, "
        f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f} CPU min in subprocesses")
    if noise_error:
        raise BenchError(noise_error)
    if missing:
        raise BenchError(f"bandwidth and margin not measured at every ratio: {'; '.join(missing)}")


if __name__ == "__main__":
    sys.exit(run_bench("model", measure))
