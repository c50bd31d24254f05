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

from adpll import cosim, loop_analysis  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.blocks import fit_params  # noqa: E402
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
TONE_CYCLES = 8192
NODITHER_CYCLES = 4096
TONE_SETTLE = 600


# MODEL RUNS

def lock_cases(noise):
    return [lock_case(ratio, noise) for ratio in RATIOS]


def loop_cases(ratios, noise):
    tones = {"reference": [value * 1e6 for value in BW_GRID], "injection": [value * 1e6 for value in PM_GRID],
             "cycles": TONE_CYCLES, "settle": TONE_SETTLE}
    cases = [dict(lock_case(ratio, noise), name=name, response=tones) for name, ratio in ratios.items()]
    cases.append({"name": "nodither", "ratio": JITTER_RATIO, "lock_cycles": LOCK_CYCLES, "seed": SEED,
                  "lock_noise": noise, "dither": False,
                  "response": {"reference": [value * 1e6 for value in BW_GRID_NODITHER], "cycles": NODITHER_CYCLES,
                               "settle": TONE_SETTLE}})
    return cases


def measure(bench, started):
    figures = {}

    # BLOCK FITS AT THIS CORNER (transistors)
    params = fit_params(bench, log)
    log(f"block fits: {(time.time() - started) / 60:.1f} min")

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

    # BANDWIDTH AND PHASE MARGIN (model with the RTL, dither and noise on)
    locked = [result for result in probe if result["locked"]]
    if len(locked) < 2:
        raise BenchError("too few ratios locked to measure the loop")
    lowest = min(locked, key=lambda result: result["fine_mean"])
    highest = max(locked, key=lambda result: result["fine_mean"])
    ratios = {"n20": 20, "n32": 32}
    for name, result in (("low_code", lowest), ("high_code", highest)):
        if result["ratio"] not in ratios.values():
            ratios[name] = result["ratio"]
    log(f"extreme lock codes: fine {lowest['fine_mean']:.1f} at N = {lowest['ratio']}, "
        f"{highest['fine_mean']:.1f} at N = {highest['ratio']}")
    results = checked(cosim.simulate({"params": params, "cases": loop_cases(ratios, noise)}, work / "loop"))
    bandwidths, margins, speeds = {}, {}, [result["cycles_per_s"] for result in probe]
    for result in results:
        speeds.append(result["cycles_per_s"])
        if not result["locked"]:
            raise BenchError(f"case {result['name']} did not lock")
        if "bw_mhz" not in result and result["name"] == "nodither":
            log(f"nodither (N = {result['ratio']}): {result.get('bw_error')}, so bw_nodither_mhz is not printed")
            continue
        if "bw_mhz" not in result:
            raise BenchError(f"case {result['name']}: {result.get('bw_error')}")
        points = ", ".join(f"{frequency / 1e6:.2f} MHz {20 * math.log10(abs(value)):+.2f} dB"
                           for frequency, value in result["bandwidth"].items())
        log(f"{result['name']} (N = {result['ratio']}): -3 dB at {result['bw_mhz']:.3f} MHz; {points}")
        if result["name"] == "nodither":
            figures["bw_nodither_mhz"] = result["bw_mhz"]
            continue
        bandwidths[result["name"]] = result["bw_mhz"]
        if "pm_deg" not in result:
            raise BenchError(f"case {result['name']}: {result.get('pm_error')}")
        margins[result["name"]] = result["pm_deg"]
        log(f"{result['name']}: unity gain at {result['unity_mhz']:.3f} MHz, margin {result['pm_deg']:.1f} deg")
    _, figures["bw_mhz"] = loop_analysis.farthest(bandwidths, BW_TARGET_MHZ)
    _, figures["pm_deg"] = loop_analysis.least(margins)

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


if __name__ == "__main__":
    sys.exit(run_bench("model", measure))
