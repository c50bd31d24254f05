#!/usr/bin/env python3
import sys

import dco
from adpll import dco_bench, dco_measure
from adpll.bench_env import BenchError

# SWEEP
# Each run steps its coarse code after a hold of a few cycles (dco_bench.bank_runs). The cycle after
# a code step still moves by up to 3 %, and a step that toggles three bits or more moves the next
# cycle as well, by up to 0.15 %. Two cycles are read, which the fixed step leaves up to 0.06 % apart
# at fine 255.
SWEEP = dco_bench.Sweep(first_edges=6, settle_edges=1, carry_bits=3, cycles=2, settled=1e-3,
                        least_steps=0.75 * dco_bench.STEPS_PER_PERIOD)
# Newton's first try from the deck's guesses overflows the bias cell's self-heated HBTs, and in
# mismatch sample 4 the high band's gmin and source stepping then failed as well, so the operating
# point goes to gmin stepping at once.
OPTIONS = ("noopiter",)


def title(band):
    return f"dco range bench, {band}"


def sweep_runs(band, ends):
    """Runs of both fine ends from the fine-0 periods at coarse 0 and 31."""
    period = dco_bench.straight(ends)
    return [run for fine in dco_measure.FINE_ENDS for run in dco_bench.bank_runs(band, fine, period, SWEEP)]


def range_figures(bench):
    tables = {}
    for band in dco_measure.BANDS:
        ends = dco_bench.scout(bench, band, title(band), OPTIONS)
        readings = dco_bench.run_sweeps(bench, band, f"dco_{band}", title(band), sweep_runs(band, ends), SWEEP,
                                        OPTIONS)
        tables[band] = {code: reading[0] for code, reading in readings.items()}
        dco_bench.write_table(bench.workdir / f"dco_{band}_table.csv", tables[band])
    try:
        return dco_measure.range_figures(tables)
    except ValueError as error:
        raise BenchError(f"dco_range bench: {error}") from None


if __name__ == "__main__":
    sys.exit(dco.run_bench("dco_range", range_figures))
