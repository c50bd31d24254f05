#!/usr/bin/env python3
"""DCO table points and fine cell steps of both bands at one corner, with the bias cell or its equivalent."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from adpll import bench_env, blocks, dco_table, deck, fine_step  # noqa: E402

POINT_LIMIT = 1e-3
STEP_LIMIT_PS = 0.1
STEP_LIMIT_SHARE = 0.05


def header_text(deck):
    """The corner's lines of a deck that signoff sim wrote, up to its cells."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        if line.startswith(".include") and line.split()[-1] == "cells.spice":
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise SystemExit(f"{deck} holds no .include of cells.spice, so no corner header was read")


def compare(folder, corner):
    """Each table point and cell step on the equivalent against the bias cell, and the CPU of each."""
    cell, equivalent = (json.loads((folder / f"{corner}_{source}" / "figures.json").read_text())
                        for source in ("cell", "equivalent"))
    misses = 0
    for band in ("lb", "hb"):
        old, new = cell["bands"][band], equivalent["bands"][band]
        print(f"{corner} {band}: table {old['table_cpu_s']:.1f} s CPU on the cell, {new['table_cpu_s']:.1f} s on the "
              f"equivalent, steps {old['steps_cpu_s']:.1f} and {new['steps_cpu_s']:.1f} s")
        for point in sorted(old["points"], key=lambda text: tuple(int(part) for part in text.split(","))):
            error = new["points"][point] / old["points"][point] - 1
            missed = abs(error) > POINT_LIMIT
            misses += missed
            print(f"  point {point:>7}: {old['points'][point] / 1e9:.5f} GHz, {error * 100:+.4f} %"
                  f"{'  MISS' if missed else ''}")
        for kind in fine_step.KINDS:
            for way in ("rise", "fall"):
                figures = zip(old["fine_steps"][kind][f"{way}_codes"], old["fine_steps"][kind][f"{way}_s"],
                              new["fine_steps"][kind][f"{way}_s"])
                for code, before, after in figures:
                    before, after = before * 1e12, after * 1e12
                    limit = max(STEP_LIMIT_PS, STEP_LIMIT_SHARE * abs(before))
                    missed = abs(after - before) > limit
                    misses += missed
                    print(f"  {kind} {way} at {code:g}: {before:+.3f} ps, {after - before:+.3f} ps"
                          f"{'  MISS' if missed else ''}")
    print(f"{corner}: {misses} misses")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=("tt", "slow", "fast"))
    parser.add_argument("source", choices=("cell", "equivalent", "compare"))
    parser.add_argument("--out", default="build/bias_check")
    # for example the run.sp of signoff sim signoff/adpll.toml bias --corner CORNER
    parser.add_argument("--header", help="a deck that signoff sim wrote at the corner")
    args = parser.parse_args()
    if args.source == "compare":
        sys.exit(1 if compare(ROOT / args.out, args.corner) else 0)

    workdir = (ROOT / args.out / f"{args.corner}_{args.source}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _, netlist = deck.standalone(workdir / "cells")
    header = workdir / "header.spice"
    if not args.header:
        parser.error("--header is needed to run the fits")
    header.write_text(header_text(args.header))
    environ = {"SIGNOFF_CORNER": args.corner}
    bench = bench_env.from_environment("bias_check", header, netlist, workdir, environ)

    figures = {"corner": args.corner, "source": args.source, "bands": {}}
    for band in ("lb", "hb"):
        bias = None
        if args.source == "equivalent":
            bias = blocks.timed(print, f"bias equivalent {band}", lambda: dco_table.bias_equivalent(bench, band))
            print(f"{band}: {bias}", flush=True)
        before = bench_env.cpu_seconds()
        table, points = dco_table.fit_band(bench, band, bias=bias)
        table_cpu = bench_env.cpu_seconds() - before
        before = bench_env.cpu_seconds()
        coarse = blocks.step_coarse(table)
        steps, _ = fine_step.fit_cells(bench, band, coarse, bias=bias)
        steps_cpu = bench_env.cpu_seconds() - before
        figures["bands"][band] = {
            "points": {f"{coarse},{fine}": value for (coarse, fine), value in points.items()},
            "fine_steps": steps.record(),
            "table_cpu_s": table_cpu, "steps_cpu_s": steps_cpu,
            "bias": None if bias is None else bias.figures(),
        }
        print(f"{band}: table {table_cpu:.1f} s CPU, steps {steps_cpu:.1f} s CPU", flush=True)
    (workdir / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")


if __name__ == "__main__":
    main()
