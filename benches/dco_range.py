#!/usr/bin/env python3
import math
import sys

import dco
from adpll import dco_measure, dco_sweep, ngspice
from adpll.bench_env import BenchError

# SWEEP
# Each run holds one fine end and a quarter of the bank, and steps its coarse code after a hold of a
# few cycles. Its time step lies between those of the dco bench's runs at the same codes, because the
# trapezoidal rule's period error at 40 steps a cycle (about 0.1 % at tt) is as large as the agreement
# sought. A carry into bit 4 inside a run left the next four codes up to 0.06 % slow while the bank
# plates it let float recovered, so the carries into bits 3 and 4 start runs of their own.
RUN_COARSE = tuple(range(first, first + 8) for first in range(0, 32, 8))
FIRST_EDGES = 6  # settling of the kick at the start of a run
SETTLE_EDGES = 1  # the cycle after a code step still moves by up to 3 %
CARRY_BITS = 3  # a step that toggles this many bits moves the next cycle as well, by up to 0.15 %
CYCLES = 2
SETTLED = 1e-3  # between the two cycles, which the fixed step leaves up to 0.06 % apart at fine 255
HOLD_MARGIN = 1.05
LEAST_STEPS = 0.75 * dco.STEPS_PER_PERIOD

# SCOUT RUN
# Coarse 0 and 31 at fine 0, with a coarse time step, give the periods that size the sweep. The
# period is close to straight in the coarse code, and the coarse step reads it a little long.
SCOUT_STEPS_PER_PERIOD = 10
SCOUT_SETTLED = 0.01
SCOUT_SPAN = 1.9  # longest expected ratio of the coarse-31 period to the coarse-0 one
SCOUT_MARGIN = 1.2  # on the slow corner's coarse-0 period
SCOUT_EDGES = 2


def skipped_edges(codes, first_edges):
    """Rising edges left out at the start of a run and after each code step."""
    return [first_edges] + [SETTLE_EDGES + (dco_sweep.toggled_bits(old, new) >= CARRY_BITS)
                            for old, new in zip(codes, codes[1:])]


def holds(codes, periods, first_edges):
    """Time at each code: its skipped edges, CYCLES and the part of a cycle in which the code steps."""
    return dco_sweep.hold_times(periods, skipped_edges(codes, first_edges), CYCLES, HOLD_MARGIN, dco.START)


def code_drives(codes, hold_times, vdd):
    """Lines that make every code drive step through the codes, each after its hold."""
    lines = []
    for name, points in dco_sweep.pin_steps(codes, hold_times, dco.CODE_NAMES, dco_sweep.code_levels).items():
        values = " ".join(f"{time:.5e} {vdd * level:g}" for time, level in points)
        lines.append(f"alter @v{name}[pwl] = [ {values} ]")
    return lines


def deck(band, bench, runs):
    """One transient for each run of (name, codes, holds, step), each from its own operating point."""
    lines = dco.circuit(band, bench, f"dco range bench, {band}") + dco.control_start(bench)
    # Newton's first try from the deck's guesses overflows the bias cell's self-heated HBTs, and in
    # mismatch sample 4 the high band's gmin and source stepping then failed as well, so the operating
    # point goes to gmin stepping at once.
    lines.append("option noopiter")
    for name, codes, hold_times, step in runs:
        lines += code_drives(codes, hold_times, bench.vdd)
        lines += [
            f"tran {step:.4e} {sum(hold_times):.4e} 0 {step:.4e}",
            f"wrdata {name}.txt v(outp) v(outn) i(vccdco)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(path, codes, hold_times, first_edges, least_steps, settled):
    """Frequency at each code of one run, from the cycles at the end of its hold."""
    data = ngspice.read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path.name} holds {data.shape[1]} columns, 4 expected")
    time = data[:, 0]
    skipped = skipped_edges(codes, first_edges)

    def read(index, start, end):
        inside = (time >= start) & (time <= end)
        frequency, _, _ = dco_measure.oscillation(time[inside], data[inside, 1], data[inside, 2], data[inside, 3],
                                                  start if index else dco.START, skipped[index], CYCLES,
                                                  least_steps, settled)
        return frequency

    return dco_sweep.read_holds(codes, hold_times, read)


def run_band(bench, band, name, runs, first_edges, least_steps, settled):
    try:
        ngspice.run(deck(band, bench, runs), bench.workdir, name)
        table = {}
        for run, codes, hold_times, _ in runs:
            table |= frequencies(bench.workdir / f"{run}.txt", codes, hold_times, first_edges, least_steps, settled)
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"dco_range bench: {band}: {error}") from None
    return table


def scout(bench, band):
    """Fine-0 periods at coarse 0 and 31."""
    guess = dco.BANDS[band]
    codes = [(0, 0), (31, 0)]
    longest = SCOUT_MARGIN * guess["longest"]
    hold_times = holds(codes, [longest, SCOUT_SPAN * longest], SCOUT_EDGES)
    run = (f"dco_{band}_scout", codes, hold_times, guess["shortest"] / SCOUT_STEPS_PER_PERIOD)
    table = run_band(bench, band, f"dco_{band}_scout", [run], SCOUT_EDGES, SCOUT_STEPS_PER_PERIOD / 2, SCOUT_SETTLED)
    return [1 / table[code] for code in codes]


def sweep_runs(band, ends):
    """Runs of the sweep from the fine-0 periods at coarse 0 and 31.

    The dco bench sizes a fine-0 run from the period of the coarse code below and a fine-255 run from
    the fine-0 period of its own code. A run's step is the mean of the least and largest of those in
    inverse square, so the error of the rule is shared evenly between the ends.
    """
    top = max(dco_measure.COARSE_CODES)

    def period(coarse):
        return ends[0] + (ends[1] - ends[0]) * coarse / top

    runs = []
    for fine in dco_measure.FINE_ENDS:
        for coarse_codes in RUN_COARSE:
            steps = [period(max(coarse - 1, 0) if fine == 0 else coarse) / dco.STEPS_PER_PERIOD
                     for coarse in coarse_codes]
            step = math.sqrt(2 / (min(steps) ** -2 + max(steps) ** -2))
            codes = [(coarse, fine) for coarse in coarse_codes]
            hold_times = holds(codes, [period(coarse) for coarse in coarse_codes], FIRST_EDGES)
            runs.append((f"dco_{band}_f{fine:03d}_c{coarse_codes[0]:02d}", codes, hold_times, step))
    return runs


def range_figures(bench):
    tables = {}
    for band in dco_measure.BANDS:
        tables[band] = run_band(bench, band, f"dco_{band}", sweep_runs(band, scout(bench, band)), FIRST_EDGES,
                                LEAST_STEPS, SETTLED)
        dco.write_table(bench.workdir / f"dco_{band}_table.csv", tables[band])
    try:
        return dco_measure.range_figures(tables)
    except ValueError as error:
        raise BenchError(f"dco_range bench: {error}") from None


if __name__ == "__main__":
    sys.exit(dco.run_bench("dco_range", range_figures))
