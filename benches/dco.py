#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, dco_measure, ngspice  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from adpll.dco_sweep import PINS, code_levels  # noqa: E402

# BAND SETTINGS
# First guesses of the coarse-0 period: the shortest at the fast corner sets the first time step, the
# longest at the slow corner the first run length. Later runs take both from the period just measured.
BANDS = {
    "lb": {"shortest": 250e-12, "longest": 550e-12},
    "hb": {"shortest": 170e-12, "longest": 350e-12},
}
START = 0.3e-9
RUN_PERIODS = 20
STEPS_PER_PERIOD = 40
SKIPPED_EDGES = 2
CYCLES = 10
SETTLED_CHANGE = 5e-4  # of the period, first to last of CYCLES periods
CODE_DRIVE_OHMS = 200
CODE_NAMES = PINS
MID_CODE = (15, 128)

# START-UP RUN
# Codes near 3.2 GHz (high band) and 2.0 GHz (low band) at tt, about 60 steps a period there
START_CODES = {"lb": (16, 128), "hb": (20, 128)}
START_STEP = {"lb": 8e-12, "hb": 5e-12}
ENABLE_TIME = 1e-9
START_STOP = 380e-9
DRIFT_DELAY = 20e-9  # the release's own step is in the ten-cycle change
DRIFT_SPAN = 100e-9


def run_order():
    """Points in an order where each run is a little slower than the one before or at a known code."""
    order = [(coarse, 0) for coarse in dco_measure.COARSE_CODES]
    order += [(coarse, 255) for coarse in dco_measure.COARSE_CODES]
    order += [(coarse, fine) for coarse in dco_measure.FINE_COARSE
              for fine in dco_measure.FINE_SAMPLES if fine not in dco_measure.FINE_ENDS]
    return order


def dut(band):
    return f"xdco en c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 ibias outp outn vccdco vdd 0 dco_{band}"


def supplies_and_load(bench, band):
    lines = [
        bench.includes().rstrip(),
        (ROOT / "spice" / f"dco_{band}.sp").read_text(),
        "* SUPPLIES AND BIAS",
        "vccdco vccdco 0 {vcc}",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "xbias vdd ibias vcc vcc vcc vcc vcc vcc vcc vcc 0 bias",
        "",
        "* DCOMUX INPUT PAIR AS LOAD",
        "xroutep outp 0 cparasitic C=10f",
        "xrouten outn 0 cparasitic C=10f",
        "xqloadp muxn outp muxtail 0 npn13G2 Nx=1",
        "xqloadn muxp outn muxtail 0 npn13G2 Nx=1",
        "xrloadp vcc muxp 0 rppd w=2u l=4u b=0 m=1",
        "xrloadn vcc muxn 0 rppd w=2u l=4u b=0 m=1",
        "imuxref vcc muxbias 20u",
        "xmmuxref muxbias muxbias 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1",
        "xmmuxtail muxtail muxbias 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=50",
        "",
    ]
    return lines


def circuit(band, bench, title):
    """Deck lines up to .control, with every code pin driven by a dc source that the control lines set."""
    lines = [title] + supplies_and_load(bench, band) + ["* CODES"]
    for name in ["en"] + CODE_NAMES:
        lines.append(f"v{name} {name}_drive 0 dc 0")
        lines.append(f"r{name} {name}_drive {name} {CODE_DRIVE_OHMS}")
    lines += [
        "",
        "* DEVICE UNDER TEST",
        dut(band),
        "",
        # A noiseless ring rests at its balanced point, so a short current pulse starts it. An .ic
        # imbalance instead stops the operating point with the bias cell in the deck.
        "ikick 0 xdco.ring1p pulse(0 50u 20p 10p 10p 30p 1)",
        # Without a first guess on the tail gates, the operating point fails at slow for some coarse codes.
        ".nodeset v(ibias)=0.45 v(xdco.vbn)=0.45",
    ]
    return lines


def control_start(bench):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        # The off bank switches leave their bottom plates floating, and under some mismatch samples the
        # operating point then fails to converge. 1 Tohm from every node to ground cures it at 1 pA/V.
        "option rshunt=1e12",
        f"alter ven dc={bench.vdd}",
    ]


def deck(band, bench, points):
    """One run for each point, each sized from the period of the run before, after a first run at coarse 0."""
    settings = BANDS[band]
    lines = circuit(band, bench, f"dco bench, {band}") + control_start(bench) + [
        f"set step = {settings['shortest'] / STEPS_PER_PERIOD:.4e}",
        f"set stop = {START + RUN_PERIODS * settings['longest']:.4e}",
    ]
    # A first run at coarse 0 only measures the period, so the stored first point gets the same step
    # rule as the rest.
    state = {}
    for coarse, fine in [(0, 0)] + list(points):
        for name, level in code_levels(coarse, fine).items():
            if state.get(name) != level:
                lines.append(f"alter v{name} dc={bench.vdd * level}")
                state[name] = level
        if fine != 0:
            # fine codes above 0 run faster than the period stored at this coarse code
            lines.append(f"let next = $period{coarse}")
            lines.append(f"let step = next/{STEPS_PER_PERIOD}")
            lines.append(f"let stop = {START} + {RUN_PERIODS}*next")
            lines.append("set step = $&step")
            lines.append("set stop = $&stop")
        lines += [
            "tran $step $stop 0 $step",
            f"wrdata {result_name(band, coarse, fine)} v(outp) v(outn) i(vccdco)",
            "meas tran edge1 when v(outp)=v(outn) rise=4",
            "meas tran edge2 when v(outp)=v(outn) rise=9",
            "let period = (edge2-edge1)/5",
            f"let step = period/{STEPS_PER_PERIOD}",
            f"let stop = {START} + {RUN_PERIODS}*period",
            "set step = $&step",
            "set stop = $&stop",
        ]
        if fine == 0:
            lines.append(f"set period{coarse} = $&period")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def result_name(band, coarse, fine):
    return f"dco_{band}_c{coarse:02d}_f{fine:03d}.txt"


def measure_point(path):
    data = ngspice.read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path.name} holds {data.shape[1]} columns, 4 expected")
    return dco_measure.oscillation(data[:, 0], data[:, 1], data[:, 2], data[:, 3], START,
                                   SKIPPED_EDGES, CYCLES, 0.8 * STEPS_PER_PERIOD, SETTLED_CHANGE)


def start_deck(band, bench):
    vdd = bench.vdd
    lines = [f"dco start-up, {band}"] + supplies_and_load(bench, band) + ["* CODES AND ENABLE"]
    lines += [f"r{name} {'vdd' if level else '0'} {name} {CODE_DRIVE_OHMS}"
              for name, level in code_levels(*START_CODES[band]).items()]
    lines += [
        f"ven en_drive 0 pwl(0 0 {ENABLE_TIME:.3e} 0 {ENABLE_TIME + 0.1e-9:.3e} {vdd})",
        f"ren en_drive en {CODE_DRIVE_OHMS}",
        "",
        "* DEVICE UNDER TEST",
        dut(band),
        # A noiseless ring rests at its balanced point, so a short current pulse starts it.
        f"ikick 0 xdco.ring1p pulse(0 50u {ENABLE_TIME + 1e-9:.3e} 10p 10p 40p 1)",
        "",
        ".options method=trap rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {START_STEP[band]:.3e} {START_STOP:.3e} 0 {START_STEP[band]:.3e}",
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


def table_figures(bench):
    points = dco_measure.required_points()
    tables, swings, currents = {}, {}, {}
    for band in dco_measure.BANDS:
        try:
            ngspice.run(deck(band, bench, run_order()), bench.workdir, f"dco_{band}")
        except RuntimeError as error:
            raise BenchError(f"dco bench: {error}") from None
        tables[band] = {}
        swings[band] = []
        for coarse, fine in points:
            path = bench.workdir / result_name(band, coarse, fine)
            try:
                frequency, swing, current = measure_point(path)
            except (OSError, ValueError) as error:
                raise BenchError(f"dco bench: {band} coarse {coarse} fine {fine}: {error}") from None
            tables[band][(coarse, fine)] = frequency
            swings[band].append(swing)
            if (coarse, fine) == MID_CODE:
                currents[band] = current
        write_table(bench.workdir / f"dco_{band}_table.csv", tables[band])

    try:
        figures = dco_measure.summarize(tables)
    except ValueError as error:
        raise BenchError(f"dco bench: {error}") from None
    figures["i_lb_ma"] = currents["lb"] * 1e3
    figures["i_hb_ma"] = currents["hb"] * 1e3
    figures["swing_min_mv"] = min(min(swings["lb"]), min(swings["hb"])) * 1e3
    figures["swing_max_mv"] = max(max(swings["lb"]), max(swings["hb"])) * 1e3
    return figures


def write_table(path, table):
    path.write_text("coarse,fine,f_ghz\n" + "".join(
        f"{coarse},{fine},{table[(coarse, fine)] / 1e9:.5f}\n" for coarse, fine in sorted(table)))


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
