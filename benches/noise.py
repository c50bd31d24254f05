#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, noise  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402

# CODES AT EACH CORNER
# Nearest 3.2 GHz (high band) and 2.0 GHz (low band) at fine code 128, scaled from the typical codes
# by the corner cards' -19% and +25%. At fast the high band cannot reach down to 3.2 GHz, so its
# slowest code is taken.
CODES = {
    "tt": {"hb": (20, 128), "lb": (16, 128)},
    "slow": {"hb": (4, 128), "lb": (4, 128)},
    "fast": {"hb": (31, 128), "lb": (28, 128)},
}
GUESS = {"hb": 1 / 3.2e9, "lb": 1 / 2.0e9}


def corner_codes(corner, band, override):
    if override:
        coarse, fine = (int(value) for value in override.split(","))
        return coarse, fine
    name = corner.split("_")[0]
    if name not in CODES:
        raise BenchError(f"no codes for corner {corner}, give --{band}")
    return CODES[name][band]


def main():
    parser = argparse.ArgumentParser(description="device-noise estimates at one corner")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--workdir")
    parser.add_argument("--hb", help="coarse,fine of the high band")
    parser.add_argument("--lb", help="coarse,fine of the low band")
    parser.add_argument("--bands", default="hb,lb", help="bands to estimate, comma separated, or none")
    parser.add_argument("--no-blocks", action="store_true", help="leave out the CMOS edges")
    args = parser.parse_args()
    bands = [] if args.bands == "none" else args.bands.split(",")
    if any(band not in ("hb", "lb") for band in bands) or (not bands and args.no_blocks):
        print(f"noise bench: nothing to estimate with bands {args.bands!r}", file=sys.stderr)
        return 1

    try:
        bench = bench_env.from_environment("noise", args.header, args.netlist, args.workdir)
        figures = {}
        for band in bands:
            coarse, fine = corner_codes(bench.corner, band, getattr(args, band))
            result = noise.dco_noise(bench, band, coarse, fine, GUESS[band])
            static = result["static_hz_per_a"]
            shapes = ", ".join(f"{node} {rms * 1e-12:.1f}/{dc * 1e-12:.2f}"
                               for node, (rms, dc) in result["isf_rms_dc"].items())
            print(f"{band}: coarse {coarse}, fine {fine}, tail sensitivities {static['tail'] * 1e-9:.1f} and "
                  f"{static['ltail'] * 1e-9:.1f} MHz/mA (main, latch), ISF rms/mean in rad/pC {shapes}", flush=True)
            for kind in ("white", "flicker"):
                classes = sorted(result[f"classes_{kind}_dbc"].items(), key=lambda item: -item[1])
                print(f"{band}: {kind} FM at 1 MHz by device class, " +
                      ", ".join(f"{name} {value:.1f}" for name, value in classes), flush=True)
            figures[f"{band}_freq_ghz"] = result["frequency"] / 1e9
            figures[f"{band}_pn_1mhz_dbc_est"] = result["l_1mhz_dbc"]
            figures[f"{band}_pn_1mhz_white_dbc_est"] = result["white_1mhz_dbc"]
            figures[f"{band}_pn_1mhz_flicker_dbc_est"] = result["flicker_1mhz_dbc"]
            figures[f"{band}_flicker_corner_khz_est"] = result["corner_hz"] / 1e3
            figures[f"{band}_flicker_slope"] = result["flicker_slope"]
            for group, value in result["parts_dbc"].items():
                figures[f"{band}_pn_1mhz_{group}_dbc_est"] = value
            figures[f"{band}_period_jitter_fs_est"] = result["white_period_jitter_s"] * 1e15
            figures[f"{band}_flicker_fm_h_minus1_est"] = result["h_minus1"]
        if args.no_blocks:
            return report(bench, figures)
        jitter = noise.block_jitter(bench)
        figures["tdc_stage_jitter_fs_est"] = jitter["tdc_stage_s"] * 1e15
        figures["tdc_replica_jitter_fs_est"] = jitter["tdc_replica_s"] * 1e15
        figures["refbuf_jitter_fs_est"] = jitter["refbuf_s"] * 1e15
        figures["refdtc_jitter_fs_est"] = jitter["refdtc_s"] * 1e15
        figures["divider_jitter_fs_est"] = jitter["divider_s"] * 1e15
    except BenchError as error:
        message = str(error)
        print(message if message.startswith("noise bench") else f"noise bench: {message}", file=sys.stderr)
        return 1

    return report(bench, figures)


def report(bench, figures):
    print(f"estimates from simulated sensitivities and device noise, corner {bench.corner}")
    figures["cpu_s"] = bench_env.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
