#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, dco_bench, dco_measure, ngspice  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.dco_sweep import code_levels  # noqa: E402

# SWEEPS
# The bank's codes at fine 0 and 255 come from runs that step the coarse code after a hold
# (adpll/dco_bench.py). A scout run sizes the fine-0 runs, and their periods the fine-255 ones, each
# with the time step that one run a point takes at its codes. A period is taken only once it has
# settled, from the first CYCLES periods whose first and last differ by less than SETTLED_CHANGE.
STEPS_PER_PERIOD = dco_bench.STEPS_PER_PERIOD
SKIPPED_EDGES = 2
CYCLES = 10
SETTLED_CHANGE = 5e-4  # of the period, first to last of CYCLES periods
SWEEP = dco_bench.Sweep(first_edges=SKIPPED_EDGES, settle_edges=1, carry_bits=3, cycles=CYCLES,
                        settled=SETTLED_CHANGE, least_steps=0.8 * STEPS_PER_PERIOD, spare=2, first_spare=6)

# FINE CURVES
# Every point of the fine curves at FINE_COARSE is a run of its own. Stepped inside one transient
# from fine 255 down, the period still moved by 0.2 % ten cycles after a fine step, and the later
# codes read a warmer ring than the first, which moved fine_gain_ratio by 6 % and the 127 to 128
# step by 12 % (tt).
FINE_POINTS = [(coarse, fine) for coarse in dco_measure.FINE_COARSE for fine in dco_measure.FINE_SAMPLES]
MID_CODE = (15, 128)

# START-UP RUN
# Codes near 3.2 GHz (high band) and 2.0 GHz (low band) at tt. At tt and slow the time step gives
# 51 steps a period at the corner's settled period there (runs of 5e3bb83). Near a whole number of
# steps a period the crossings are sampled at nearly the same phase every cycle. At 63 and 80 steps
# the periods after the release scattered by 12 to 18 fs rms from the step alone, at 51 by 3 to 5 fs
# (tt). Fast keeps 8 and 5 ps, which leaves its high band 49.1 steps a period, because at 51 steps
# the high band's ten-cycle change read 0.0280 % against 0.0409 %. A corner of another name gets
# the least step of each band.
START_CODES = {"lb": (16, 128), "hb": (20, 128)}
START_STEPS = 51
START_STEP = {
    "tt": {"lb": 506.6e-12 / START_STEPS, "hb": 315.5e-12 / START_STEPS},
    "slow": {"lb": 628.1e-12 / START_STEPS, "hb": 396.8e-12 / START_STEPS},
    "fast": {"lb": 8e-12, "hb": 5e-12},
}
ENABLE_TIME = 1e-9
START_STOP = 380e-9
DRIFT_DELAY = 20e-9  # the release's own step is in the ten-cycle change
DRIFT_SPAN = 100e-9


def start_step(corner, band):
    if corner in START_STEP:
        return START_STEP[corner][band]
    return min(steps[band] for steps in START_STEP.values())


def start_deck(band, bench):
    vdd = bench.vdd
    step = start_step(bench.corner, band)
    lines = [f"dco start-up, {band}"] + dco_bench.supplies_and_load(bench, band) + ["* CODES AND ENABLE"]
    lines += [f"r{name} {'vdd' if level else '0'} {name} {dco_bench.CODE_DRIVE_OHMS}"
              for name, level in code_levels(*START_CODES[band]).items()]
    lines += [
        f"ven en_drive 0 pwl(0 0 {ENABLE_TIME:.3e} 0 {ENABLE_TIME + 0.1e-9:.3e} {vdd})",
        f"ren en_drive en {dco_bench.CODE_DRIVE_OHMS}",
        "",
        "* DEVICE UNDER TEST",
        dco_bench.dut(band),
        # A noiseless ring rests at its balanced point, so a short current pulse starts it.
        f"ikick 0 xdco.ring1p pulse(0 50u {ENABLE_TIME + 1e-9:.3e} 10p 10p 40p 1)",
        "",
        ".options method=trap rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn) v(xdco.xdac.short)",
        f"tran {step:.4e} {START_STOP:.3e} 0 {step:.4e}",
        f"wrdata dco_{band}_start.txt v(outp) v(outn) v(xdco.xdac.short)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def start_figures(bench):
    figures = {}
    for band in dco_measure.BANDS:
        name = f"dco_{band}_start"
        try:
            ngspice.run(start_deck(band, bench), bench.workdir, name)
            data = ngspice.read_wrdata(bench.workdir / f"{name}.txt")
            if data.shape[1] != 4:
                raise ValueError(f"{name}.txt holds {data.shape[1]} columns, 4 expected")
            release, change, slope = dco_measure.start_up(data[:, 0], data[:, 1], data[:, 2], data[:, 3],
                                                          ENABLE_TIME, bench.vdd / 2, CYCLES, DRIFT_DELAY,
                                                          DRIFT_SPAN)
        except (RuntimeError, OSError, ValueError) as error:
            raise BenchError(f"dco bench: {band} start-up: {error}") from None
        figures[f"{band}_release_ns"] = release * 1e9
        figures[f"{band}_start_change_pct"] = change * 100
        figures[f"{band}_drift_ps_per_us"] = slope * 1e6
    figures["release_ns"] = max(figures[f"{band}_release_ns"] for band in dco_measure.BANDS)
    figures["start_change_pct"] = max(figures[f"{band}_start_change_pct"] for band in dco_measure.BANDS)
    figures["drift_ps_per_us"] = max(abs(figures[f"{band}_drift_ps_per_us"]) for band in dco_measure.BANDS)
    return figures


def title(band):
    return f"dco bench, {band}"


def band_readings(bench, band):
    """{code: (frequency, swing, current)} at every required point of one band."""
    scout = dco_bench.scout(bench, band, title(band))
    readings = dco_bench.run_sweeps(bench, band, f"dco_{band}_f000", title(band),
                                    dco_bench.bank_runs(band, 0, dco_bench.straight(scout), SWEEP,
                                                        skip=dco_measure.FINE_COARSE), SWEEP)

    def period(coarse):
        return 1 / readings[(coarse, 0)][0]

    runs = dco_bench.bank_runs(band, 255, period, SWEEP, skip=dco_measure.FINE_COARSE)
    readings |= dco_bench.run_sweeps(bench, band, f"dco_{band}_f255", title(band), runs, SWEEP)
    sizes = {(coarse, 0): period(coarse - 1) if coarse else scout[0] for coarse in dco_measure.FINE_COARSE}
    return readings | dco_bench.run_points(bench, band, f"dco_{band}_fine", title(band), FINE_POINTS, SWEEP, sizes)


def table_figures(bench):
    tables, swings, currents = {}, {}, {}
    for band in dco_measure.BANDS:
        readings = band_readings(bench, band)
        tables[band] = {code: reading[0] for code, reading in readings.items()}
        swings[band] = [reading[1] for reading in readings.values()]
        currents[band] = readings[MID_CODE][2]
        dco_bench.write_table(bench.workdir / f"dco_{band}_table.csv", tables[band])

    try:
        figures = dco_measure.summarize(tables)
    except ValueError as error:
        raise BenchError(f"dco bench: {error}") from None
    figures["i_lb_ma"] = currents["lb"] * 1e3
    figures["i_hb_ma"] = currents["hb"] * 1e3
    figures["swing_min_mv"] = min(min(swings["lb"]), min(swings["hb"])) * 1e3
    figures["swing_max_mv"] = max(max(swings["lb"]), max(swings["hb"])) * 1e3
    return figures


def run_bench(name, figures_of):
    """Print the figures that figures_of(bench) gives and the run's CPU time, and return the exit status."""
    try:
        bench = bench_env.from_environment(name)
        figures = figures_of(bench)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    figures["cpu_s"] = bench_env.cpu_seconds()
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="DCO range, coarse and fine figures, or the start-up")
    parser.add_argument("--start", action="store_true", help="run each band from its enable instead")
    args = parser.parse_args()
    return run_bench("dco", start_figures if args.start else table_figures)


if __name__ == "__main__":
    sys.exit(main())
