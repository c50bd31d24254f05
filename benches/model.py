#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, cosim, deck, loop_analysis  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.blocks import fit_params  # noqa: E402
from adpll.model import T_REF, Noise  # noqa: E402

# MODEL SETTINGS
RATIOS = range(20, 33)
JITTER_RATIO = 32
LOCK_CYCLES = 4000
BW_TARGET_MHZ = 1.0
# The grids reach well past the target, so that a loop at two or three times its gain still
# gives a figure and fails its row rather than the bench.
BW_GRID = (0.5, 0.7, 0.85, 0.95, 1.05, 1.15, 1.3, 1.6, 2.2, 3.0, 4.5)
BW_GRID_NODITHER = (0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.4, 4.0, 5.0, 6.5)
PM_GRID = (0.3, 0.4, 0.5, 0.6, 0.68, 0.78, 0.9, 1.2, 1.6, 2.2, 3.0)
TONE_CYCLES = 8192
NODITHER_CYCLES = 4096
TONE_SETTLE = 600
JITTER_CYCLES = 100_000
PART_CYCLES = 66_000
JITTER_SETTLE = 1000
SEED = 1


# NOISE ESTIMATES

def noise_estimates(bench, band, coarse, fine, log):
    """Noise of the blocks from simulated sensitivities and device noise, or None until that exists."""
    try:
        from adpll import noise
        dco_noise, block_jitter = noise.dco_noise, noise.block_jitter
    except (ImportError, AttributeError):
        log("noise: no device-noise estimates yet, so no jitter figure")
        return None
    try:
        estimate = Noise.from_estimates(dco_noise(bench, band, coarse, fine), block_jitter(bench))
    except ValueError as error:
        raise BenchError(str(error)) from None
    log(f"noise (estimate): DCO L(1 MHz) {estimate.dco_white_dbc:.1f} dBc/Hz white FM at "
        f"{estimate.carrier_hz / 1e9:.2f} GHz, 1/f^3 corner {estimate.dco_flicker_corner_hz / 1e3:.0f} kHz, "
        f"TDC line, CKR path and refdtc {estimate.tdc_rms_s * 1e15:.0f} fs, refbuf "
        f"{estimate.reference_rms_s * 1e15:.0f} fs, divider {estimate.divider_rms_s * 1e15:.0f} fs rms per edge")
    return estimate


# MODEL RUNS

def lock_cases(noise):
    return [{"name": f"n{ratio}", "ratio": ratio, "lock_cycles": LOCK_CYCLES, "seed": SEED + ratio,
             "lock_noise": noise} for ratio in RATIOS]


def loop_cases(ratios, noise):
    tones = {"reference": [value * 1e6 for value in BW_GRID], "injection": [value * 1e6 for value in PM_GRID],
             "cycles": TONE_CYCLES, "settle": TONE_SETTLE}
    cases = [{"name": name, "ratio": ratio, "lock_cycles": LOCK_CYCLES, "seed": SEED + ratio, "lock_noise": noise,
              "response": tones} for name, ratio in ratios.items()]
    cases.append({"name": "nodither", "ratio": JITTER_RATIO, "lock_cycles": LOCK_CYCLES, "seed": SEED,
                  "lock_noise": noise, "dither": False,
                  "response": {"reference": [value * 1e6 for value in BW_GRID_NODITHER], "cycles": NODITHER_CYCLES,
                               "settle": TONE_SETTLE}})
    return cases


def jitter_case(noise):
    runs = {"all": noise, "none": Noise(),
            "dco": Noise(dco_white_dbc=noise.dco_white_dbc, dco_flicker_corner_hz=noise.dco_flicker_corner_hz,
                         carrier_hz=noise.carrier_hz),
            "tdc": Noise(tdc_rms_s=noise.tdc_rms_s), "refbuf": Noise(reference_rms_s=noise.reference_rms_s),
            "divider": Noise(divider_rms_s=noise.divider_rms_s)}
    return {"name": "jitter", "ratio": JITTER_RATIO, "lock_cycles": LOCK_CYCLES, "seed": SEED, "lock_noise": noise,
            "jitter": {"runs": runs, "cycles": JITTER_CYCLES, "part_cycles": PART_CYCLES, "settle": JITTER_SETTLE}}


def checked(results):
    for result in results:
        if "error" in result:
            raise BenchError(f"model case {result['name']}: {result['error']}\n{result.get('trace', '')}")
    return results


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--workdir")
    parser.add_argument("--standalone", action="store_true", help="typical corner and cells of signoff/parts")
    args = parser.parse_args()
    started = time.time()

    def log(text):
        print(text, flush=True)

    try:
        if args.standalone:
            if not args.workdir:
                raise BenchError("--standalone needs --workdir")
            args.header, args.netlist = deck.standalone(args.workdir)
        bench = bench_env.from_environment("model", args.header, args.netlist, args.workdir)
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
                log(f"N = {result['ratio']}: lock {result['lock_us']:.2f} us, {result['band']} coarse "
                    f"{result['coarse']} fine {result['fine_mean']:.1f} (preset {result['lock_code']}), "
                    f"Kp {result['kp']} Ki {result['ki']}, count errors lb {result['cal_lb']['error']} "
                    f"hb {result['cal_hb']['error']}, rings {result['ring_count']['long_ring']} "
                    f"{result['ring_count']['short_ring']}, fine counts {result['fine_count']['low']} "
                    f"{result['fine_count']['high']}")
            else:
                locks[result["ratio"]] = LOCK_CYCLES * T_REF * 1e6
                log(f"N = {result['ratio']}: no lock within {LOCK_CYCLES} cycles, state {result['state']}; "
                    f"its lock time is printed as that limit, a lower bound")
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
            result = checked(cosim.simulate({"params": params, "cases": [jitter_case(noise)]}, work / "jitter"))[0]
            if not result["locked"]:
                raise BenchError("the jitter case did not lock")
            speeds.append(result["cycles_per_s"])
            parts = result["jitter"]
            figures["jitter_ps"] = parts["all"] * 1e12
            figures["jitter_quantisation_ps"] = parts["none"] * 1e12
            # Each source runs alone with the quantisers, which are always there, so its own share
            # is the root-sum-square difference from the run with no noise. A source smaller than the
            # scatter of that floor from run to run gives no share, and none is printed for it.
            for name in ("dco", "tdc", "refbuf", "divider"):
                excess = parts[name] ** 2 - parts["none"] ** 2
                if excess > 0:
                    figures[f"jitter_{name}_ps"] = math.sqrt(excess) * 1e12
                else:
                    log(f"jitter share of the {name} not resolved: {parts[name] * 1e12:.3f} ps with it alone, "
                        f"{parts['none'] * 1e12:.3f} ps with no noise")
            log(f"jitter at {JITTER_RATIO / T_REF / 1e9:.1f} GHz (estimate from simulated device noise): "
                f"{JITTER_CYCLES} cycles with every source, {PART_CYCLES} for each source alone")
        figures["model_cycles_per_s"] = float(np.mean(speeds))
        report(figures)
        log(f"model bench: {(time.time() - started) / 60:.1f} min, "
            f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f} CPU min in subprocesses")
        if noise_error:
            raise BenchError(noise_error)
    except (BenchError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
