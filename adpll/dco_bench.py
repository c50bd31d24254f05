"""Deck of the lone DCO with the bias cell and a dcomux load, run a point at a time or stepped through codes."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from adpll import dco_measure, dco_sweep, ngspice
from adpll.bench_env import BenchError

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])

# BAND SETTINGS
# First guesses of the coarse-0 period: the shortest at the fast corner sets the first time step, the
# longest at the slow corner the first run length.
BANDS = {
    "lb": {"shortest": 250e-12, "longest": 550e-12},
    "hb": {"shortest": 170e-12, "longest": 350e-12},
}
START = 0.3e-9
STEPS_PER_PERIOD = 40
RUN_PERIODS = 20  # of a run of one point
CODE_DRIVE_OHMS = 200
CODE_NAMES = dco_sweep.PINS

# BANK SWEEPS
# Each run holds one fine end and a quarter of the bank. A carry into bit 4 inside a run left the
# next four codes up to 0.06 % slow while the bank plates it let float recovered, so the carries into
# bits 3 and 4 start runs of their own. The trapezoidal rule's period error at 40 steps a cycle
# (about 0.1 % at tt) is as large as the agreement sought, so a run's step lies between those that
# one run a point would take at its codes (see bank_runs).
RUN_COARSE = tuple(range(first, first + 8) for first in range(0, 32, 8))

# SCOUT RUN
# Coarse 0 and 31 at fine 0, with a coarse time step, give the periods that size the sweeps. The
# period is close to straight in the coarse code, and the coarse step reads it a little long.
SCOUT_STEPS_PER_PERIOD = 10
SCOUT_SPAN = 1.9  # longest expected ratio of the coarse-31 period to the coarse-0 one
SCOUT_MARGIN = 1.2  # on the slow corner's coarse-0 period


@dataclass(frozen=True)
class Sweep:
    """How a run holds each of its codes and reads the frequency there.

    The first code is read from START or the rising edge after first_edges, whichever is later, and
    each later code from the rising edge after settle_edges from its step, one more where the step
    toggles carry_bits bits or more. The frequency is that of the first run of cycles periods whose
    first and last periods differ by less than settled, and a hold lasts for the skipped edges,
    cycles and spare cycles (first_spare at the first code) in which that run may start later, and
    the part of a cycle in which the code steps, all times margin.
    """
    first_edges: int
    settle_edges: int
    carry_bits: int
    cycles: int
    settled: float
    least_steps: float
    spare: int = 0
    first_spare: int = 0
    margin: float = 1.05

    def skipped_edges(self, codes):
        """Rising edges left out at the start of a run and after each code step."""
        return [self.first_edges] + [self.settle_edges + (dco_sweep.toggled_bits(old, new) >= self.carry_bits)
                                     for old, new in zip(codes, codes[1:])]

    def holds(self, codes, periods):
        """Time at each code, from the longest period expected there."""
        spares = [self.first_spare] + [self.spare] * (len(codes) - 1)
        edges = [skipped + spare for skipped, spare in zip(self.skipped_edges(codes), spares)]
        return dco_sweep.hold_times(periods, edges, self.cycles, self.margin, START)

    def read(self, path, codes, hold_times):
        """{code: (frequency, least swing, mean supply current)} of one run, from its wrdata file."""
        data = ngspice.read_wrdata(path)
        if data.shape[1] != 4:
            raise ValueError(f"{path.name} holds {data.shape[1]} columns, 4 expected")
        time = data[:, 0]
        skipped = self.skipped_edges(codes)

        def read(index, start, end):
            inside = (time >= start) & (time <= end)
            return dco_measure.oscillation(time[inside], data[inside, 1], data[inside, 2], data[inside, 3],
                                           start if index else START, skipped[index], self.cycles,
                                           self.least_steps, self.settled)

        return dco_sweep.read_holds(codes, hold_times, read)

    def read_point(self, path):
        """(frequency, least swing, mean supply current) of a run of one point, read as a first code."""
        data = ngspice.read_wrdata(path)
        if data.shape[1] != 4:
            raise ValueError(f"{path.name} holds {data.shape[1]} columns, 4 expected")
        return dco_measure.oscillation(data[:, 0], data[:, 1], data[:, 2], data[:, 3], START, self.first_edges,
                                       self.cycles, self.least_steps, self.settled)


SCOUT = Sweep(first_edges=2, settle_edges=1, carry_bits=3, cycles=2, settled=0.01,
              least_steps=SCOUT_STEPS_PER_PERIOD / 2)


# DECK

def dut(band):
    return f"xdco en {' '.join(CODE_NAMES)} ibias outp outn vccdco vdd 0 dco_{band}"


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
    """Deck lines up to .control, with every code pin driven by a source that the control lines set."""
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


def point_deck(band, bench, title, points, sizes=None):
    """One run for each point, from its own operating point.

    A point in sizes runs for RUN_PERIODS of the period given there, at STEPS_PER_PERIOD. Any other
    point at fine 0 is sized from the period of the run before, and one at another fine code from
    that of its coarse code's fine-0 run, which must come earlier. Without a size for the first
    point, a first run at coarse 0 only measures the period.
    """
    sizes = sizes or {}
    settings = BANDS[band]
    lines = circuit(band, bench, title) + control_start(bench) + [
        f"set step = {settings['shortest'] / STEPS_PER_PERIOD:.4e}",
        f"set stop = {START + RUN_PERIODS * settings['longest']:.4e}",
    ]
    state = {}
    for coarse, fine in ([] if points[0] in sizes else [(0, 0)]) + list(points):
        for name, level in dco_sweep.code_levels(coarse, fine).items():
            if state.get(name) != level:
                lines.append(f"alter v{name} dc={bench.vdd * level}")
                state[name] = level
        if (coarse, fine) in sizes:
            period = sizes[(coarse, fine)]
            lines.append(f"set step = {period / STEPS_PER_PERIOD:.4e}")
            lines.append(f"set stop = {START + RUN_PERIODS * period:.4e}")
        elif fine != 0:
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


def run_points(bench, band, name, title, points, sweep, sizes=None):
    """{point: (frequency, swing, current)} of one run a point, all in one ngspice deck."""
    try:
        ngspice.run(point_deck(band, bench, title, points, sizes), bench.workdir, name)
    except RuntimeError as error:
        raise BenchError(f"{bench.name} bench: {error}") from None
    readings = {}
    for coarse, fine in points:
        try:
            readings[(coarse, fine)] = sweep.read_point(bench.workdir / result_name(band, coarse, fine))
        except (OSError, ValueError) as error:
            raise BenchError(f"{bench.name} bench: {band} coarse {coarse} fine {fine}: {error}") from None
    return readings


def code_drives(codes, hold_times, vdd):
    """Lines that make every code drive step through the codes, each after its hold."""
    lines = []
    for name, points in dco_sweep.pin_steps(codes, hold_times, CODE_NAMES, dco_sweep.code_levels).items():
        values = " ".join(f"{time:.5e} {vdd * level:g}" for time, level in points)
        lines.append(f"alter @v{name}[pwl] = [ {values} ]")
    return lines


def deck(band, bench, title, runs, options=()):
    """One transient for each run of (name, codes, holds, step), each from its own operating point."""
    lines = circuit(band, bench, title) + control_start(bench) + [f"option {option}" for option in options]
    for name, codes, hold_times, step in runs:
        lines += code_drives(codes, hold_times, bench.vdd)
        lines += [
            f"tran {step:.4e} {sum(hold_times):.4e} 0 {step:.4e}",
            f"wrdata {name}.txt v(outp) v(outn) i(vccdco)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_sweeps(bench, band, name, title, runs, sweep, options=()):
    """{code: (frequency, swing, current)} over the runs of one band, all in one ngspice deck."""
    try:
        ngspice.run(deck(band, bench, title, runs, options), bench.workdir, name)
        readings = {}
        for run, codes, hold_times, _ in runs:
            readings |= sweep.read(bench.workdir / f"{run}.txt", codes, hold_times)
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"{bench.name} bench: {band}: {error}") from None
    return readings


# SCHEDULE

def scout(bench, band, title, options=()):
    """Fine-0 periods at coarse 0 and 31."""
    guess = BANDS[band]
    codes = [(0, 0), (31, 0)]
    longest = SCOUT_MARGIN * guess["longest"]
    hold_times = SCOUT.holds(codes, [longest, SCOUT_SPAN * longest])
    run = (f"dco_{band}_scout", codes, hold_times, guess["shortest"] / SCOUT_STEPS_PER_PERIOD)
    readings = run_sweeps(bench, band, f"dco_{band}_scout", title, [run], SCOUT, options)
    return [1 / readings[code][0] for code in codes]


def straight(ends):
    """Fine-0 period at each coarse code, straight between those at coarse 0 and 31."""
    top = max(dco_measure.COARSE_CODES)
    return lambda coarse: ends[0] + (ends[1] - ends[0]) * coarse / top


def mean_step(steps):
    """The mean of the least and largest step in inverse square, which shares the rule's error evenly."""
    return math.sqrt(2 / (min(steps) ** -2 + max(steps) ** -2))


def bank_runs(band, fine, period, sweep, skip=()):
    """Runs of RUN_COARSE at one fine end, but for the coarse codes in skip.

    period(coarse) is the fine-0 period there, which sizes each hold. One run a point takes its step
    at fine 0 from the period of the coarse code below and at fine 255 from the fine-0 period of its
    own code, and a run's step is the mean_step of those at its codes.
    """
    runs = []
    for coarse_codes in RUN_COARSE:
        coarse_codes = [coarse for coarse in coarse_codes if coarse not in skip]
        if not coarse_codes:
            continue
        steps = [period(max(coarse - 1, 0) if fine == 0 else coarse) / STEPS_PER_PERIOD for coarse in coarse_codes]
        codes = [(coarse, fine) for coarse in coarse_codes]
        hold_times = sweep.holds(codes, [period(coarse) for coarse in coarse_codes])
        runs.append((f"dco_{band}_f{fine:03d}_c{coarse_codes[0]:02d}", codes, hold_times, mean_step(steps)))
    return runs


def write_table(path, table):
    path.write_text("coarse,fine,f_ghz\n" + "".join(
        f"{coarse},{fine},{table[(coarse, fine)] / 1e9:.5f}\n" for coarse, fine in sorted(table)))
