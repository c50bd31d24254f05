#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from adpll import bench_env, fine_step  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402

# One-LSB steps up and down at a code the sigma-delta dithers around, at the segment boundaries
# nearest the three codes that each cell kind is fitted at, and at 63/64, near run b's start code
# at slow. The steps between the pairs only move the DCO there.
COARSE = 16
CODES = [124, 125, 124, 127, 128, 127, 143, 144, 143, 111, 112, 111, 63, 64, 63]
JUDGED = {(124, 125), (125, 124), (127, 128), (128, 127), (143, 144), (144, 143), (111, 112), (112, 111),
          (63, 64), (64, 63)}


def holds_and_settles(codes):
    """Ordinary holds for the judged steps, longer ones for the moves between them."""
    holds, settles = [fine_step.FIRST_HOLD_S], []
    for old, new in zip(codes, codes[1:]):
        judged = (old, new) in JUDGED
        holds.append(fine_step.HOLD_S if judged else fine_step.MOVE_HOLD_S)
        settles.append(fine_step.SETTLE_S if judged else fine_step.MOVE_SETTLE_S)
    return holds, settles


def band_figures(bench, band):
    holds, settles = holds_and_settles(CODES)
    steps = fine_step.measure_steps(bench, band, COARSE, CODES, f"dco_step_{band}", holds, settles)
    worst = 0.0
    for step in steps:
        pair = (step["from"], step["to"])
        if pair not in JUDGED:
            continue
        if abs(step["static_s"]) <= 0 or (step["static_s"] > 0) != (step["to"] > step["from"]):
            raise BenchError(f"dco_{band}: the step {pair[0]} to {pair[1]} moves the period the wrong way "
                             f"({step['static_s'] * 1e12:+.3f} ps over a reference cycle)")
        share = 100 * step["excess_s"] / step["static_s"]
        worst = max(worst, abs(share))
        print(f"{band} coarse {COARSE} fine {pair[0]} to {pair[1]}: excess {step['excess_s'] * 1e12:+.2f} ps against "
              f"{step['static_s'] * 1e12:+.2f} ps over a reference cycle ({share:+.0f} %)", flush=True)
    return worst


def main():
    try:
        bench = bench_env.from_environment("dco_step")
        figures = {f"excess_{band}_pct": band_figures(bench, band) for band in ("lb", "hb")}
    except BenchError as error:
        print(f"dco_step bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {bench_env.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
