#!/usr/bin/env python3
"""Cell fit of the fine DAC and the model's boundary rows for one or both bands at one corner, outside signoff."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll import bench_env, blocks, cold_start, dco_table, deck, fine_step  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bands", nargs="*", default=["lb", "hb"], choices=("lb", "hb"))
    parser.add_argument("--coarse", type=int, help="coarse code of the fit; the default comes from the "
                        "committed tt table through blocks.step_coarse")
    parser.add_argument("--cell", action="store_true", help="feed the DCO from the bias cell, not its equivalent")
    parser.add_argument("--hold", type=float, default=fine_step.CELL_HOLD_S, help="hold of a lone cell's step, s")
    parser.add_argument("--settle", type=float, default=fine_step.CELL_SETTLE_S, help="settling time within it, s")
    parser.add_argument("--corner", default="tt")
    # for example the header.spice of signoff sim signoff/adpll.toml bias --corner CORNER
    parser.add_argument("--header", help="the corner's header that signoff sim wrote, needed for a corner other than tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "cell_fit"))
    args = parser.parse_args()
    if args.corner != "tt" and not args.header:
        parser.error("--header is needed at a corner other than tt")

    workdir = Path(args.workdir).resolve()
    environ = {"SIGNOFF_CORNER": args.corner}
    try:
        header, netlist = deck.standalone(workdir / "cells")
        if args.header:
            header = Path(args.header).resolve()
        tables = cold_start.read_parameters().dco
        results = {}
        for band in args.bands:
            bench = bench_env.from_environment("cell_fit", header, netlist, workdir / band, environ)
            coarse = blocks.step_coarse(tables[band]) if args.coarse is None else args.coarse
            bias = None if args.cell else dco_table.bias_equivalent(bench, band)
            before = bench_env.cpu_seconds()
            holds, settles = fine_step.walk_holds(fine_step.WALK, args.hold, args.settle)
            steps, judged = fine_step.fit_cells(bench, band, coarse, bias=bias, holds=holds, settles=settles)
            cpu = bench_env.cpu_seconds() - before
            lines, worst, misses = fine_step.boundary_rows(steps, judged)
            for line in lines:
                print(f"dco_{band} {line}")
            print(f"dco_{band}: coarse {coarse}, worst {worst:.1f} % of the step apart, {misses} beyond 20 %, "
                  f"{cpu:.1f} s CPU for the walk", flush=True)
            results[band] = {"coarse": coarse, "hold_s": args.hold, "settle_s": args.settle, "fine_steps": steps.record(), "boundaries": judged, "cpu_s": cpu}
    except (BenchError, ValueError) as error:
        print(f"cell fit: {error}", file=sys.stderr)
        return 1
    (workdir / "cell_fit.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
