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

from adpll import bench_env, cosim, dco_table, deck, loop_analysis, measure  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.model import T_REF, Noise, Params, tdc_line, tdc_offset  # noqa: E402

# MODEL SETTINGS
RATIOS = range(20, 33)
JITTER_RATIO = 32
LOCK_CYCLES = 4000
BW_TARGET_MHZ = 1.0
BW_GRID = (0.5, 0.7, 0.85, 0.95, 1.05, 1.15, 1.3, 1.6, 2.2)
BW_GRID_NODITHER = (0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.4, 4.0, 5.0, 6.5)
PM_GRID = (0.3, 0.4, 0.5, 0.6, 0.68, 0.78, 0.9, 1.2)
TONE_CYCLES = 8192
NODITHER_CYCLES = 4096
TONE_SETTLE = 600
JITTER_CYCLES = 100_000
PART_CYCLES = 66_000
JITTER_SETTLE = 1000
SEED = 1

# RING FIT
# One TDC runs its ring with 32 stages and then with 16, and each length is timed over whole periods
# after it has settled. The slowest 32-stage ring by corner, with margin, sets when the length changes.
RING_ENABLE = 0.5e-9
RING_SETTLE = 1.2e-9
RING_PERIODS = 1
RING_SLOWEST = {"slow": 220e6, "tt": 300e6, "fast": 380e6}
RING_STEP = 10e-12


def fit_rings(bench):
    """Frequencies of the TDC ring with 32 and 16 stages."""
    slowest = RING_SLOWEST.get(bench.corner, min(RING_SLOWEST.values()))
    switch = RING_ENABLE + RING_SETTLE + (RING_PERIODS + 1) / slowest
    stop = switch + RING_SETTLE + (RING_PERIODS + 1) / (1.5 * slowest)
    ports = deck.subckt_ports((ROOT / "spice" / "tdc.sp").read_text(), "tdc")
    nodes = {"ref": "low", "div": "low", "ring_en": "en", "ring_half": "half", "ckr": "ckr", "ring_out": "ring",
             "vdd": "vdd", "vss": "0"}
    nodes.update({f"t{stage}": f"t{stage}" for stage in range(32)})
    lines = [f"tdc rings at {bench.corner}", bench.includes(), deck.block_levels(), "vdd vdd 0 {vdd}", "vlow low 0 0",
             f"ven ensource 0 pwl(0 0 {RING_ENABLE:.4e} 0 {RING_ENABLE + 50e-12:.4e} {{vdd}})", "ren ensource en 200",
             f"vhalf halfsource 0 pwl(0 0 {switch:.4e} 0 {switch + 50e-12:.4e} {{vdd}})", "rhalf halfsource half 200",
             deck.instance("xtdc", "tdc", ports, nodes),
             "xwring ring 0 cparasitic c=10f", "xwckr ckr 0 cparasitic c=50f"]
    lines += [f"xwt{stage} t{stage} 0 cparasitic c=5f" for stage in range(32)]
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(ring)", f"tran {RING_STEP:.4e} {stop:.4e} 0 {RING_STEP:.4e}", "wrdata rings.dat v(ring)",
               "quit", ".endc", ".end"]
    deck.run(bench, "\n".join(lines + control) + "\n", "rings")
    data = deck.wrdata(bench, "rings.dat")
    try:
        rises = measure.crossings(data["time"], data["v(ring)"], bench.vdd / 2, "rise")
    except ValueError as error:
        raise BenchError(f"tdc ring: {error}") from None
    frequencies = {}
    for name, start, end in (("long", RING_ENABLE + RING_SETTLE, switch), ("short", switch + RING_SETTLE, stop)):
        edges = rises[(rises >= start) & (rises <= end)]
        if edges.size < RING_PERIODS + 1:
            raise BenchError(f"tdc ring ({name}): {edges.size} rising edges between {start * 1e9:.2f} and "
                             f"{end * 1e9:.2f} ns, {RING_PERIODS + 1} needed")
        frequencies[name] = (edges.size - 1) / (edges[-1] - edges[0])
    return frequencies


def refdtc_steps(bench, t_res, log):
    try:
        from adpll import refdtc_fit
    except ImportError:
        log(f"refdtc: no fit of the circuit yet, steps taken as t_res/8 = {t_res / 8 * 1e12:.2f} ps")
        return np.arange(16) * t_res / 8
    try:
        delays = np.asarray(refdtc_fit.fit(bench), dtype=float)
    except (RuntimeError, ValueError, OSError) as error:
        raise BenchError(f"refdtc fit: {error}") from None
    if delays.shape != (16,) or not np.all(np.isfinite(delays)):
        raise BenchError(f"refdtc fit gave {delays!r}, not 16 delays")
    log(f"refdtc: steps from the circuit, {np.round(np.diff(delays) * 1e12, 2).tolist()} ps")
    return delays - delays[0]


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


def fit_params(bench, log):
    from adpll import fits

    tables = {}
    for band in ("lb", "hb"):
        tables[band], _ = dco_table.fit_band(bench, band, log)
    tdc = fits.fit_tdc(bench)
    t_res = tdc["step"]
    divider = fits.fit_divider(bench, JITTER_RATIO / T_REF)
    rings = fit_rings(bench)
    if "arrivals" in tdc:
        bins, offset = tdc_line(tdc["arrivals"], t_res, tdc["code"], tdc["lead"], tdc["refbuf_delay"])
        shape = f"bins {np.round(bins * 1e12, 1).tolist()} ps"
    else:
        bins, offset = np.full(32, t_res), tdc_offset(t_res, tdc["refbuf_delay"], tdc["skew"])
        shape = "uniform bins, the fit gives no tap arrivals"
    log(f"tdc: step {t_res * 1e12:.2f} ps, {shape}, CKR "
        f"{tdc['ckr_delay'] * 1e9:.3f} ns after the reference, rings {rings['long'] / 1e6:.1f} and "
        f"{rings['short'] / 1e6:.1f} MHz")
    log(f"divider: {divider['delay'] * 1e12:.1f} ps from the counted DCO edge, high for {divider['high']} DCO cycles")
    log("fine DAC: the excess phase of a one-LSB step is not measured here and is taken as zero")
    return Params(dco=tables, tdc_bins=bins, tdc_offset_s=offset, ring32_hz=rings["long"],
                  ring16_hz=rings["short"], refdtc_s=refdtc_steps(bench, t_res, log),
                  divider_delay_s=divider["delay"], ckr_delay_s=tdc["ckr_delay"],
                  div_high_s=divider["high"] / (JITTER_RATIO / T_REF))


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
            # is the root-sum-square difference from the run with no noise.
            for name in ("dco", "tdc", "refbuf", "divider"):
                figures[f"jitter_{name}_ps"] = math.sqrt(max(parts[name] ** 2 - parts["none"] ** 2, 0.0)) * 1e12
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
