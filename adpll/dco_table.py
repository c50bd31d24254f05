"""Frequency of one DCO at every coarse and fine code, from a few simulated points."""

import math
import re
from dataclasses import dataclass

import numpy as np

from adpll import dco_sweep
from adpll.dco_measure import check_points

COARSE_BITS = 5
CODES = 1 << COARSE_BITS
FINE_CODES = 256
MID_FINE = 128

# SAMPLED POINTS
# Each coarse bit switches one bank capacitor, so the period at fine 128 is taken as a smooth function
# of the sum of one weight per bit, p0 + S + a S^2. The single-bit codes and code 31 fix the weights
# and a exactly. The fine curve, as a ratio to fine 128, is simulated at both ends of the bank and
# interpolated in period between them.
COARSE_SAMPLES = (0, 1, 2, 4, 8, 16, 31)
CURVE_COARSE = (0, 31)
CURVE_FINE = (0, 64, 127, MID_FINE, 192, 255)


def sample_points(fine_curve=True):
    """Every (coarse, fine) point that a band's fit needs.

    Without the fine curve only fine 128 and the fine-0 ends of the bank are left, and the ends
    still set how long the other runs last.
    """
    points = {(coarse, MID_FINE) for coarse in COARSE_SAMPLES}
    points |= {(coarse, fine) for coarse in CURVE_COARSE for fine in (CURVE_FINE if fine_curve else (0,))}
    return sorted(points)


def _bits(coarse):
    return [(coarse >> bit) & 1 for bit in range(COARSE_BITS)]


def bank_periods(periods, iterations=200):
    """Period at every coarse code from codes 0, the single bits and 31, as p0 + S + a S^2.

    Gives the 32 periods and the share of a S^2 in the period at code 31.
    """
    base = periods[0]
    steps = np.array([periods[1 << bit] - base for bit in range(COARSE_BITS)])
    top = periods[CODES - 1] - base
    if np.any(steps <= 0) or top <= 0:
        raise ValueError("the DCO period does not rise with every coarse bit")

    def weights(curve):
        if curve == 0:
            return steps
        return (np.sqrt(1 + 4 * curve * steps) - 1) / (2 * curve)

    def miss(curve):
        total = weights(curve).sum()
        return total + curve * total ** 2 - top

    # The miss falls as the curvature rises; bisect between the bounds that keep the weights real.
    low, high = -0.99 / (4 * steps.max()), 10 / top
    if miss(low) * miss(high) > 0:
        raise ValueError("the coarse bank is too far from a sum of bit weights to fit")
    for _ in range(iterations):
        centre = (low + high) / 2
        if miss(low) * miss(centre) <= 0:
            high = centre
        else:
            low = centre
    curve = (low + high) / 2
    sums = np.array([[bit for bit in _bits(coarse)] for coarse in range(CODES)]) @ weights(curve)
    return base + sums + curve * sums ** 2, float(curve * sums[-1] ** 2 / periods[CODES - 1])


class DcoTable:
    """A band's frequency over coarse 0..31 and fine 0..255, in Hz."""

    def __init__(self, table):
        table = np.asarray(table, dtype=float)
        if table.shape != (CODES, FINE_CODES):
            raise ValueError(f"a DCO table is {CODES} x {FINE_CODES}, not {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("a DCO table holds a frequency that is not positive")
        self.table = table
        self.rows = table.tolist()
        self.curvature = 0.0

    def frequency(self, coarse, fine):
        return self.rows[coarse][fine]

    @property
    def low(self):
        return float(self.table.min())

    @property
    def high(self):
        return float(self.table.max())

    def kdco(self, coarse, fine, span=64):
        """Mean fine gain in Hz per LSB over fine +- span, clamped to the DAC's range."""
        low, high = max(0, fine - span), min(FINE_CODES - 1, fine + span)
        return (self.rows[coarse][high] - self.rows[coarse][low]) / (high - low)

    @classmethod
    def from_points(cls, points):
        """Fit the whole table from the points of sample_points(), {(coarse, fine): Hz}."""
        middle, curvature = bank_fit(points, sample_points())

        # FINE CURVE AS A RATIO TO FINE 128
        fine_codes = np.arange(FINE_CODES)
        ratios = []
        for coarse in CURVE_COARSE:
            values = np.array([points[(coarse, fine)] for fine in CURVE_FINE]) / points[(coarse, MID_FINE)]
            ratios.append(np.interp(fine_codes, CURVE_FINE, values))
        ends = np.array([1 / points[(coarse, MID_FINE)] for coarse in CURVE_COARSE])
        position = np.clip((middle - ends[0]) / (ends[1] - ends[0]), 0, 1)
        ratio = ratios[0][None, :] + position[:, None] * (ratios[1] - ratios[0])[None, :]
        result = cls(ratio / middle[:, None])
        result.curvature = curvature
        return result

    @classmethod
    def linear(cls, f_low, f_high, fine_range=0.08):
        """A smooth band for tests: period linear in coarse code, frequency linear in fine code."""
        codes = np.arange(CODES)
        periods = 1 / f_high + (1 / f_low - 1 / f_high) * (codes / (CODES - 1))
        centre = 1 / periods
        fine = (np.arange(FINE_CODES) - 127.5) / 255 * fine_range
        return cls(np.outer(centre, 1 + fine))


def bank_fit(points, needed):
    """Periods at fine 128 of every coarse code, and the bank's curvature, from checked points."""
    check_points(points, needed, "the DCO fit")
    return bank_periods({coarse: 1 / points[(coarse, MID_FINE)] for coarse in COARSE_SAMPLES})


class BankTable:
    """A band fitted at fine 128 only, for a loop that never moves its fine code off 128."""

    def __init__(self, frequencies, curvature=0.0):
        self.column = [float(value) for value in frequencies]
        self.curvature = curvature
        self.low, self.high = min(self.column), max(self.column)

    def frequency(self, coarse, fine):
        if fine != MID_FINE:
            raise ValueError(f"this band was fitted at fine {MID_FINE} only, and fine {fine} was asked for")
        return self.column[coarse]

    @classmethod
    def from_points(cls, points):
        """The column at fine 128 from the points of sample_points(fine_curve=False), as DcoTable makes it."""
        middle, curvature = bank_fit(points, sample_points(fine_curve=False))
        return cls(1 / middle, curvature)


# TRANSISTOR FIT

STEPS_PER_PERIOD = 50
DRIVE_OHMS = 200
PINS = dco_sweep.PINS
# One DCO a run. Under mismatch every instance draws its own devices, so points on separate DCOs of
# one deck mix several DCOs' mismatch into one table: the 127 to 128 carry took the difference of two
# DCOs, tens of MHz. Runs of one DCO have the same netlist but for the code pins, so with the header's
# seed each draws the same devices, and the table is that of one DCO.
# Expected extremes of each band by corner, with margin, which set the time step and the run length
# of the bank's fine-0 ends. A point outside them fails rather than being measured with too few steps
# or cycles.
FASTEST = {"slow": {"lb": 2.6e9, "hb": 4.2e9}, "tt": {"lb": 3.3e9, "hb": 5.4e9}, "fast": {"lb": 4.2e9, "hb": 6.8e9}}
SLOWEST = {"slow": {"lb": 0.95e9, "hb": 1.6e9}, "tt": {"lb": 1.2e9, "hb": 2.1e9}, "fast": {"lb": 1.5e9, "hb": 2.6e9}}

# SWEEPS
# Each run starts from the warm state nearest the fine code of its first point and steps through the
# rest. The warm-ups run through the period's growth of 0.6 % from 3 to 25 ns after the kick (hb,
# coarse 19, fine 127, tt). Fine 0 and 255 starve one side of the DAC, whose node then settles over
# tens of ns (0.4 % over 10 ns from fine 128 to 0, 0.05 % still left 9 ns after a step to 255), so
# both ends get warm states of their own.
WARM_CODES = ((16, 0), (16, MID_FINE), (16, FINE_CODES - 1))
WARM_UP_S = 24e-9
# A coarse bit that turns off leaves its bank plates floating below their resting level, and the
# codes after it read slow (0.05 % for bit 0, 0.16 % for bit 1, at tt), so after the first step of
# a run the coarse bits only turn on. That first step turns off bit 4 of the warm code for every
# point below coarse 16 alike. A run takes the least time step of its points, and the trapezoidal
# rule reads the period about 0.1 % long at 58 steps a period (tt), so points share a run only where
# their own steps differ by less than about 3 %.
RUNS = (
    ((0, 0), (31, 0)),
    ((0, MID_FINE), (0, 127), (0, 64), (0, 192), (1, MID_FINE)),
    ((31, MID_FINE), (31, 127), (31, 64), (31, 192)),
    ((2, MID_FINE),),
    ((4, MID_FINE),),
    ((8, MID_FINE),),
    ((16, MID_FINE),),
    ((0, 255),),
    ((31, 255),),
)
SKIPPED_EDGES = 2               # the third cycle after a coarse step is within 0.01 %
FINE_SETTLE_S = 1e-9            # after a fine step, before the skipped edges
RETRY_SETTLE_S = 6e-9           # after every step of a run whose period still moved
WINDOW_CYCLES = 3
HOLD_MARGIN = 1.05
SETTLED = 5e-4                  # largest change of the period from one window to the next
RUN_MARGIN = 0.08
FINE_SPAN = 0.15                # largest fine range expected, as a share of the frequency at fine 0


def band_limits(corner, band):
    """Fastest and slowest expected frequency of a band; a corner of another name gets the widest."""
    if corner in FASTEST:
        return FASTEST[corner][band], SLOWEST[corner][band]
    return max(values[band] for values in FASTEST.values()), min(values[band] for values in SLOWEST.values())


class Unsettled(ValueError):
    """The period still moves between the last two windows."""


def settled_period(edges, start, cycles=WINDOW_CYCLES, limit=SETTLED):
    """Mean period of the last window of cycles after start, once it agrees with the window before.

    Raises ValueError when fewer than two whole windows follow start, and Unsettled when the two
    differ by more than limit, as a fraction of the period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    edges = edges[edges >= start]
    if edges.size < 2 * cycles + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} cycles after {start * 1e9:.2f} ns, {2 * cycles} needed")
    last = (edges[-1] - edges[-1 - cycles]) / cycles
    before = (edges[-1 - cycles] - edges[-1 - 2 * cycles]) / cycles
    change = last / before - 1
    if abs(change) > limit:
        raise Unsettled(f"the period still moves by {change * 100:+.3f} % over {cycles} cycles")
    return float(last)


# BIAS EQUIVALENT
# The bias cell takes about half of each time step of a one-DCO deck and only sets two DC currents,
# so the warm-ups and runs of the fits feed the DCO and its mux from each output's Norton equivalent:
# the current at the pin voltage of a powered-up deck, the output conductance (to vcc, as the
# mirror's drain is) and the output capacitance. The power-ups keep the cell (warm_state). The
# current source scales with vcc, so the deck also stays sane on a supply ramp.
BIAS_CODE = (16, MID_FINE)
BIAS_LOADS = {"dco": 0, "mux": 4}       # bias outputs of the first DCO and its mux
PROBE_LOW_HZ = 1e3
PROBE_HIGH_HZ = 1e8


@dataclass(frozen=True)
class BiasOutput:
    current: float          # A into the pin at voltage
    voltage: float
    conductance: float
    capacitance: float


@dataclass(frozen=True)
class BiasEquivalent:
    vcc: float
    outputs: dict           # load name to BiasOutput

    def lines(self, node, load, tag):
        """Current source, conductance and capacitance of one output, as deck lines."""
        output = self.outputs[load]
        scale = (output.current - output.conductance * (self.vcc - output.voltage)) / self.vcc
        return [f"gbias{tag} vcc {node} vcc 0 {scale:.6e}",
                f"rbias{tag} vcc {node} {1 / output.conductance:.6e}",
                f"cbias{tag} {node} 0 {output.capacitance:.6e}"]

    def figures(self):
        return {load: vars(output) for load, output in self.outputs.items()}

    def __str__(self):
        return ", ".join(f"{load} {output.current * 1e6:.3f} uA at {output.voltage:.3f} V, "
                         f"{output.conductance * 1e9:.1f} nS, {output.capacitance * 1e15:.2f} fF"
                         for load, output in self.outputs.items())


def bias_equivalent(bench, band):
    """Norton equivalent of the bias outputs that feed one DCO of the band and its mux.

    The pin voltages come from a power-up of the one-DCO deck with the bias cell, and the cell
    alone, its outputs held at those voltages, gives each current by an operating point and each
    conductance and capacitance by a small-signal run.
    """
    from adpll.bench_env import BenchError
    from adpll.deck import power_up, run

    state = power_up(bench, band_deck(bench, band, [BIAS_CODE], rest=True), f"dco_{band}_bias_power_up")
    voltages = {}
    for load, unit in BIAS_LOADS.items():
        match = re.search(rf"^\.ic v\(ib0_{unit}\)=(\S+)$", state, re.MULTILINE)
        if not match:
            raise BenchError(f"dco_{band} bias power-up: no voltage at bias output {unit}")
        voltages[load] = float(match.group(1))

    outputs = " ".join(f"ib{unit}" for unit in range(8))
    lines = [f"bias outputs of dco_{band} at {bench.corner}", bench.includes(), "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             f"xbias vdd {outputs} vcc 0 bias"]
    for unit in range(8):
        load = next((name for name, used in BIAS_LOADS.items() if used == unit), None)
        if load is None:
            lines.append(f"rspare{unit} ib{unit} vcc 1")
        else:
            lines.append(f"vload{unit} ib{unit} 0 dc {voltages[load]:.6f} ac 0")
    control = [".control", "set num_threads=1", "op"]
    for unit in BIAS_LOADS.values():
        control += [f"let current = i(vload{unit})", f"echo bias_current {unit} $&current"]
    for unit in BIAS_LOADS.values():
        control += [f"alter @vload{other}[acmag]={int(other == unit)}" for other in BIAS_LOADS.values()]
        control += [f"ac lin 1 {PROBE_LOW_HZ:g} {PROBE_LOW_HZ:g}", f"let conductance = -real(i(vload{unit}))",
                    f"echo bias_conductance {unit} $&conductance",
                    f"ac lin 1 {PROBE_HIGH_HZ:g} {PROBE_HIGH_HZ:g}", f"let susceptance = -imag(i(vload{unit}))",
                    f"echo bias_capacitance {unit} $&susceptance"]
    control += ["quit", ".endc", ".end"]
    name = f"dco_{band}_bias_equivalent"
    log, _ = run(bench, "\n".join(lines + control) + "\n", name)
    text = log.read_text()

    def figure(kind, unit):
        found = re.findall(rf"^bias_{kind} {unit} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} figures of the {kind} of output {unit}, 1 expected")
        try:
            return float(found[0])
        except ValueError:
            raise BenchError(f"{name}: the {kind} of output {unit} reads {found[0]!r}") from None

    result = {}
    for load, unit in BIAS_LOADS.items():
        output = BiasOutput(figure("current", unit), voltages[load], figure("conductance", unit),
                            figure("capacitance", unit) / (2 * math.pi * PROBE_HIGH_HZ))
        if not (output.current > 0 and output.conductance > 0 and output.capacitance > 0):
            raise BenchError(f"{name}: output {unit} gives {output}, which is no current source")
        result[load] = output
    return BiasEquivalent(bench.vcc, result)


def band_deck(bench, band, points, rest, steps=None, bias=None, enable=None):
    """DCOs of one band at the given codes, each loaded by a dcomux and fed by the bias cell.

    steps, from dco_sweep.pin_steps, makes the code pins of the first DCO follow its level points.
    bias, a BiasEquivalent, feeds each DCO and mux from its own Norton equivalent instead of a
    bias cell output. With enable the DCOs' enable rises at that time instead of with the supplies.
    """
    from adpll.deck import block_levels

    if rest:
        lines = ["vcc vcc 0 pwl(0 0 20n {vcc})", "vdd vdd 0 pwl(0 0 20n {vdd})"]
    else:
        lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
    if enable is None:
        lines.append(f"ren vdd en {DRIVE_OHMS}")
    else:
        lines += [f"ven ensource 0 pwl(0 0 {enable:.4e} 0 {enable + 0.1e-9:.4e} {{vdd}})",
                  f"ren ensource en {DRIVE_OHMS}"]
    lines += [f"rsel {'vdd' if band == 'hb' else '0'} sel {DRIVE_OHMS}"]
    for index, (coarse, fine) in enumerate(points):
        pins = []
        levels = dco_sweep.code_levels(coarse, fine)
        for name in PINS:
            pin = f"{name}_{index}"
            if steps and index == 0:
                waveform = " ".join(f"{time:.5e} {bench.vdd * level:g}" for time, level in steps[name])
                lines += [f"v{pin} s{pin} 0 pwl({waveform})", f"r{pin} s{pin} {pin} {DRIVE_OHMS}"]
            else:
                lines.append(f"r{pin} {'vdd' if levels[name] else '0'} {pin} {DRIVE_OHMS}")
            pins.append(pin)
        group, unit = divmod(index, 4)
        if bias is not None:
            lines += bias.lines(f"ib{group}_{unit}", "dco", f"{index}d")
            lines += bias.lines(f"ib{group}_{unit + 4}", "mux", f"{index}m")
        elif unit == 0:
            outputs = " ".join(f"ib{group}_{slot}" for slot in range(8))
            lines.append(f"xbias{group} vdd {outputs} vcc 0 bias")
        mux = f"p{index} n{index} vcc vcc" if band == "lb" else f"vcc vcc p{index} n{index}"
        lines += [
            f"xdco{index} en {' '.join(pins)} ib{group}_{unit} p{index} n{index} vcc vdd 0 dco_{band}",
            f"xmux{index} {mux} sel ib{group}_{unit + 4} mp{index} mn{index} vcc vdd 0 dcomux",
            f"xwp{index} p{index} 0 cparasitic c=10f",
            f"xwn{index} n{index} 0 cparasitic c=10f",
            f"xwmp{index} mp{index} 0 cparasitic c=15f",
            f"xwmn{index} mn{index} 0 cparasitic c=15f",
        ]
    if bias is None:
        for index in range(len(points), 4 * math.ceil(len(points) / 4)):
            group, unit = divmod(index, 4)
            lines.append(f"rspare{index}d ib{group}_{unit} vcc 1")
            lines.append(f"rspare{index}m ib{group}_{unit + 4} vcc 1")
    return "\n".join([bench.includes(), block_levels()] + lines) + "\n"


def warm_state(bench, band, code, name, bias=None):
    """Node voltages of one DCO of the band at a code after its start-up, as .ic lines.

    The power-up always runs on the bias cell and only the warm-up takes bias. The DAC's vbn
    filter charges over microseconds from the cell's slow start, and it was 7 mV apart at the end
    of a power-up on the equivalent (lb, tt), which moved the ends of the bank by 2 %.
    """
    from adpll.deck import power_up, ring_kick, warm_up

    state = power_up(bench, band_deck(bench, band, [code], rest=True), f"{name}_power_up")
    if bias is not None:
        state = without_bias_cell(state)
    state += ring_kick("xdco0", 0)
    return warm_up(bench, band_deck(bench, band, [code], rest=False, bias=bias), state, f"{name}_warm_up", WARM_UP_S)


def without_bias_cell(state):
    """.ic lines of a one-DCO deck less the nodes that its bias equivalent does not hold."""
    kept = {f"ib0_{unit}" for unit in BIAS_LOADS.values()}
    lines = []
    for line in state.splitlines():
        match = re.match(r"\.ic v\(([^)]+)\)=", line)
        node = match.group(1) if match else ""
        if node.startswith("xbias") or (re.fullmatch(r"ib\d+_\d+", node) and node not in kept):
            continue
        lines.append(line)
    return "".join(line + "\n" for line in lines)


def nearest_warm(point):
    """The warm code nearest the point's fine code, ties going to the one nearer mid-scale."""
    return min(WARM_CODES, key=lambda code: (abs(code[1] - point[1]), abs(code[1] - MID_FINE)))


def band_runs(fine_curve=True):
    """The runs of RUNS cut down to the points of sample_points(fine_curve)."""
    needed = set(sample_points(fine_curve))
    runs = [tuple(point for point in run if point in needed) for run in RUNS]
    return [run for run in runs if run]


def bank_runs():
    """The runs of RUNS that hold a point of sample_points(fine_curve=False), each whole.

    A run's points depend on the run they share, so the points at fine 128 of these runs are those
    of the whole table's fit bit for bit, and the table can be finished later with the other runs
    alone. The cut runs of band_runs(False) measure some of them in other transients.
    """
    needed = set(sample_points(fine_curve=False))
    return [run for run in RUNS if needed & set(run)]


def settle_times(warm, codes, retry=False):
    """Time left to settle after each step of a run, before its skipped edges."""
    if retry:
        return [RETRY_SETTLE_S] * len(codes)
    return [FINE_SETTLE_S if new[1] != old[1] else 0.0 for old, new in zip([warm] + list(codes), codes)]


def sweep_holds(periods, settles):
    """Hold of each code: its settling time, SKIPPED_EDGES and two windows at the longest expected period."""
    cycles = dco_sweep.hold_times(periods, [SKIPPED_EDGES] * len(periods), 2 * WINDOW_CYCLES, HOLD_MARGIN)
    return [settle + time for settle, time in zip(settles, cycles)]


def sweep_frequencies(edges, codes, hold_times, settles, fastest):
    """Frequency at each code of a run, from the last two windows of its hold.

    The edges of a hold count from its settling time on, less SKIPPED_EDGES. A code whose period
    still moves between the windows raises Unsettled, and one above fastest, which set the time
    step, raises ValueError.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")

    def read(index, start, end):
        inside = edges[(edges > start + settles[index]) & (edges <= end)][SKIPPED_EDGES:]
        frequency = 1 / settled_period(inside, -math.inf, WINDOW_CYCLES)
        if frequency > fastest:
            raise ValueError(f"{frequency / 1e9:.3f} GHz is above the {fastest / 1e9} GHz that sets the time step")
        return frequency

    return dco_sweep.read_holds(codes, hold_times, read)


def fit_run(bench, band, codes, name, state, warm, limits, bias=None):
    """Settled frequency of one band's DCO at each code of a run, started from the warm state.

    limits gives the slowest and fastest expected frequency at each code. The least period sets the
    time step and each code's own longest period its hold. A run whose period still moves at some
    code runs again with RETRY_SETTLE_S after every step.
    """
    from adpll import measure
    from adpll.bench_env import BenchError
    from adpll.deck import run, wrdata

    fastest = max(limit[1] for limit in limits)
    step = 1 / (STEPS_PER_PERIOD * fastest)
    periods = [1 / limit[0] for limit in limits]
    for retry in (False, True):
        label = f"{name}_again" if retry else name
        settles = settle_times(warm, codes, retry)
        hold_times = sweep_holds(periods, settles)
        steps = dco_sweep.pin_steps(codes, hold_times, PINS, dco_sweep.code_levels)
        text = f"dco table of {band} at {bench.corner}\n{band_deck(bench, band, [codes[0]], False, steps, bias)}{state}"
        control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "save v(p0) v(n0)", f"tran {step:.4e} {sum(hold_times):.4e} 0 {step:.4e}",
                   f"wrdata {label}.dat v(p0) v(n0)", "quit", ".endc", ".end"]
        run(bench, text + "\n".join(control) + "\n", label)
        data = wrdata(bench, f"{label}.dat")
        try:
            edges = measure.crossings(data["time"], data["v(p0)"] - data["v(n0)"], 0.0, "rise")
            return sweep_frequencies(edges, codes, hold_times, settles, fastest)
        except Unsettled as error:
            if retry:
                raise BenchError(f"dco_{band}: {error}") from None
            print(f"{label}: {error}, again with {RETRY_SETTLE_S * 1e9:.1f} ns to settle after every step", flush=True)
        except ValueError as error:
            raise BenchError(f"dco_{band}: {error}") from None


def run_limits(slow_ends, coarse):
    """Slowest and fastest expected frequency at a coarse code from the measured fine-0 ends of the bank.

    The period at fine 0, the slowest fine code, is taken as straight in the coarse code between the
    ends, with RUN_MARGIN either way for the bank's curvature, and the fine DAC adds FINE_SPAN.
    """
    low, high = (1 / slow_ends[end] for end in CURVE_COARSE)
    period = low + (high - low) * (coarse - CURVE_COARSE[0]) / (CURVE_COARSE[1] - CURVE_COARSE[0])
    return 1 / (period * (1 + RUN_MARGIN)), (1 + RUN_MARGIN) * (1 + FINE_SPAN) / period


def fit_band(bench, band, log=print, fine_curve=True, states=None, runs=None, done=None, bias=None):
    """The band's table from sample_points(fine_curve), one DCO a run, each run from a warm state.

    runs, band_runs(fine_curve) unless given, start with the run of the fine-0 ends of the bank,
    timed for the band's expected extremes, and the ends set the time step and holds of the other
    runs. Without the fine curve the band gets a BankTable. states, {code: .ic lines}, and done,
    {run: {(coarse, fine): Hz}}, carry the warm states and the runs made at this band of this bench
    from one call to the next when they are given: a warm state or run found there is not made
    again, and those made here are added.
    """
    runs = band_runs(fine_curve) if runs is None else [tuple(run) for run in runs]
    states = {} if states is None else states
    done = {} if done is None else done
    made = [run for run in runs if run not in done]
    for code in sorted({nearest_warm(run[0]) for run in made} - set(states)):
        states[code] = warm_state(bench, band, code, f"dco_{band}_warm_{code[1]}", bias)
    fastest, slowest = band_limits(bench.corner, band)
    ends, *others = runs
    if ends not in done:
        warm = nearest_warm(ends[0])
        done[ends] = fit_run(bench, band, ends, f"dco_{band}_ends", states[warm], warm,
                             [(slowest, fastest)] * len(ends), bias)
    slow_ends = {coarse: done[ends][(coarse, 0)] for coarse in CURVE_COARSE}
    for codes in others:
        if codes in done:
            continue
        warm = nearest_warm(codes[0])
        name = f"dco_{band}_{codes[0][0]}_{codes[0][1]}" + ("_sweep" if len(codes) > 1 else "")
        done[codes] = fit_run(bench, band, codes, name, states[warm], warm,
                              [run_limits(slow_ends, coarse) for coarse, _ in codes], bias)
    measured = {}
    for codes in runs:
        measured |= done[codes]
    table = (DcoTable if fine_curve else BankTable).from_points(measured)
    earlier = f", {len(runs) - len(made)} of them made before" if len(made) < len(runs) else ""
    log(f"dco_{band}: {len(measured)} points in {len(runs)} runs{earlier}, bank curvature "
        f"{table.curvature * 100:+.2f} % of the period at code 31, "
        f"{table.low / 1e9:.3f} to {table.high / 1e9:.3f} GHz{'' if fine_curve else ' at fine 128 only'}")
    return table, measured
