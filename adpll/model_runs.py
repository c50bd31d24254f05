import argparse
import math
import sys
import time

from adpll import bench_env, cosim, deck
from adpll.bench_env import BenchError
from adpll.blocks import timed
from adpll.model import T_REF, Noise
from adpll.noise import block_jitter, dco_noise

# CASE SETTINGS
JITTER_RATIO = 32
LOCK_CYCLES = 4000
JITTER_CYCLES = 100_000
PART_CYCLES = 66_000
JITTER_SETTLE = 1000
SEED = 1
SOURCES = ("dco", "tdc", "refbuf", "divider")


# BENCH

def log(text):
    print(text, flush=True)


def command_bench(name):
    """The bench from signoff's variables, or at the typical corner with the cells of signoff/parts."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--workdir")
    parser.add_argument("--standalone", action="store_true", help="typical corner and cells of signoff/parts")
    args = parser.parse_args()
    if args.standalone:
        if not args.workdir:
            raise BenchError("--standalone needs --workdir")
        args.header, args.netlist = deck.standalone(args.workdir)
    return bench_env.from_environment(name, args.header, args.netlist, args.workdir)


def run_bench(name, measure):
    """Exit status of a command bench whose measure(bench, started) prints its figures."""
    started = time.time()
    try:
        measure(command_bench(name), started)
    except (BenchError, RuntimeError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 1
    return 0


# NOISE ESTIMATES

def noise_estimates(bench, band, coarse, fine, log):
    """Noise of the blocks at the locked codes, from simulated sensitivities and device noise."""
    try:
        dco = timed(log, f"dco_{band} noise estimate", lambda: dco_noise(bench, band, coarse, fine))
        blocks = timed(log, "block jitter estimate", lambda: block_jitter(bench))
        estimate = Noise.from_estimates(dco, blocks)
    except ValueError as error:
        raise BenchError(str(error)) from None
    log(f"noise (estimate from simulated sensitivities and device noise): DCO L(1 MHz) "
        f"{estimate.dco_white_dbc:.1f} dBc/Hz white FM at {estimate.carrier_hz / 1e9:.2f} GHz, 1/f^3 corner "
        f"{estimate.dco_flicker_corner_hz / 1e3:.0f} kHz, TDC line, CKR path and refdtc "
        f"{estimate.tdc_rms_s * 1e15:.0f} fs, refbuf {estimate.reference_rms_s * 1e15:.0f} fs, divider "
        f"{estimate.divider_rms_s * 1e15:.0f} fs rms per edge")
    return estimate


# MODEL CASES

def lock_case(ratio, noise=None):
    return {"name": f"n{ratio}", "ratio": ratio, "lock_cycles": LOCK_CYCLES, "seed": SEED + ratio,
            "lock_noise": noise}


def jitter_case(noise, by_source=True):
    """The 1 ms case at 3.2 GHz with every source, and with each source alone where by_source is set."""
    runs = {"all": noise}
    if by_source:
        runs.update({"none": Noise(),
                     "dco": Noise(dco_white_dbc=noise.dco_white_dbc, dco_flicker_corner_hz=noise.dco_flicker_corner_hz,
                                  carrier_hz=noise.carrier_hz),
                     "tdc": Noise(tdc_rms_s=noise.tdc_rms_s), "refbuf": Noise(reference_rms_s=noise.reference_rms_s),
                     "divider": Noise(divider_rms_s=noise.divider_rms_s)})
    return {"name": "jitter", "ratio": JITTER_RATIO, "lock_cycles": LOCK_CYCLES, "seed": SEED, "lock_noise": noise,
            "jitter": {"runs": runs, "cycles": JITTER_CYCLES, "part_cycles": PART_CYCLES, "settle": JITTER_SETTLE}}


def checked(results):
    for result in results:
        if "error" in result:
            raise BenchError(f"model case {result['name']}: {result['error']}\n{result.get('trace', '')}")
    return results


def lock_summary(result):
    if not result["locked"]:
        return f"N = {result['ratio']}: no lock within {LOCK_CYCLES} cycles, state {result['state']}"
    return (f"N = {result['ratio']}: lock {result['lock_us']:.2f} us, {result['band']} coarse {result['coarse']} "
            f"fine {result['fine_mean']:.1f} (preset {result['lock_code']}), Kp {result['kp']} Ki {result['ki']}, "
            f"count errors lb {result['cal_lb']['error']} hb {result['cal_hb']['error']}, rings "
            f"{result['ring_count']['long_ring']} {result['ring_count']['short_ring']}, fine counts "
            f"{result['fine_count']['low']} {result['fine_count']['high']}")


# JITTER AT 3.2 GHZ

def source_shares(parts, log):
    """Figures in ps from the integrated jitter of each run of the jitter case, in s.

    Each source runs alone with the quantisers, which are always there, so its own share is the
    root-sum-square difference from the run with no noise. A source smaller than the scatter of
    that floor from run to run gives no share, and none is printed for it.
    """
    missing = [name for name in ("all", "none", *SOURCES) if name not in parts]
    if missing:
        raise BenchError(f"the jitter case has no run with {', '.join(missing)}")
    values = {name: float(value) for name, value in parts.items()}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise BenchError(f"the jitter case gave {values}")
    figures = {"jitter_ps": values["all"] * 1e12, "jitter_quantisation_ps": values["none"] * 1e12}
    for name in SOURCES:
        excess = values[name] ** 2 - values["none"] ** 2
        if excess > 0:
            figures[f"jitter_{name}_ps"] = math.sqrt(excess) * 1e12
        else:
            log(f"jitter share of the {name} not resolved: {values[name] * 1e12:.3f} ps with it alone, "
                f"{values['none'] * 1e12:.3f} ps with no noise")
    return figures


def jitter_figures(params, noise, workdir, log, by_source=True):
    """Jitter figures of the locked loop at 3.2 GHz with the estimated noise, and the model's cycles a second."""
    result = checked(cosim.simulate({"params": params, "cases": [jitter_case(noise, by_source)]}, workdir))[0]
    if not result["locked"]:
        raise BenchError("the jitter case did not lock")
    if by_source:
        figures = source_shares(result["jitter"], log)
    else:
        figures = {"jitter_ps": total_jitter(result["jitter"]) * 1e12}
    log(f"jitter at {JITTER_RATIO / T_REF / 1e9:.1f} GHz (estimate from simulated sensitivities and device noise): "
        f"{JITTER_CYCLES} cycles with every source" + (f", {PART_CYCLES} for each source alone" if by_source else ""))
    return figures, result["cycles_per_s"]


def total_jitter(parts):
    """Integrated jitter of the run with every source, in s."""
    value = float(parts.get("all", math.nan))
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"the jitter case gave {parts}")
    return value


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
