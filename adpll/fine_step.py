from dataclasses import dataclass

import numpy as np

from adpll import fine_bus

BITS = 8
T_REF = 10e-9

# STEP RUN
# One DCO runs from a warm state at the first code and then steps through the others. Each step
# is judged against an instant step at the middle of its bit edges: lines through the settled edges
# before and after give the lag that the step's transient left behind. The bit drives have the
# loop deck's 40 ps edges and all change together, as the RTL's outputs do.
# A fitted window holds at least five cycles of the slowest low band.
FIRST_HOLD_S = 4.5e-9
HOLD_S = 6.5e-9
FIRST_SETTLE_S = 0.5e-9
SETTLE_S = 2.5e-9               # the glitch of a low bit is over by then, the rest of the hold is fitted
LONG_HOLD_S = 12e-9             # the two top bits move the DAC's mirrors for longer
LONG_SETTLE_S = 8e-9
EDGE_S = 40e-12
DRIVE_OHMS = 200
MIN_FIT_EDGES = 5
FIT_SCATTER_S = 0.05e-12        # largest rms distance of a fitted edge from its line


KINDS = ("cell", "f3", "f2", "f1", "f0")    # a unary cell of the thermometer, then the binary cells
FIT_CODES = (104, 128, 152)
FIT_SPAN = 12                   # farthest a fitted step may lie from its fit code
CELL_HOLD_S = 4.5e-9            # a lone cell settles sooner than a boundary step
CELL_SETTLE_S = 1.5e-9


def kind_of(line):
    return "cell" if line.startswith("ft") else line


@dataclass
class FineSteps:
    """Excess phase of each kind of DAC cell's switching, s of output advance beyond an instant step.

    Each kind has its rise and fall at a few fine codes (a row each, codes rising), and a step
    takes the figures of the cells that it moves at the code halfway between its two codes, linear
    between fitted codes and held beyond the ends.
    """

    rise_codes: np.ndarray
    rise: np.ndarray
    fall_codes: np.ndarray
    fall: np.ndarray

    def __post_init__(self):
        for name in ("rise_codes", "rise", "fall_codes", "fall"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        for codes, values, way in ((self.rise_codes, self.rise, "rise"), (self.fall_codes, self.fall, "fall")):
            if codes.ndim != 2 or codes.shape[0] != len(KINDS) or codes.shape[1] < 1 or values.shape != codes.shape:
                raise ValueError(f"fine steps need one {way} row of codes and one of figures for each of "
                                 f"{len(KINDS)} kinds of cell, got {codes.shape} and {values.shape}")
            if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
                raise ValueError("fine step figures and their codes must be finite")
            if np.any(codes < 0) or np.any(codes > (1 << BITS) - 1) or np.any(np.diff(codes, axis=1) <= 0):
                raise ValueError(f"the {way} codes of each kind must rise within the fine range")
        self._excess = {}

    def figure(self, kind, rising, code):
        """Excess of one cell of the kind switching at the code."""
        row = KINDS.index(kind)
        codes, values = (self.rise_codes, self.rise) if rising else (self.fall_codes, self.fall)
        return float(np.interp(code, codes[row], values[row]))

    def excess(self, old, new):
        """Advance of a code change, as the sum over the cells that it moves."""
        key = (int(old), int(new))
        if key not in self._excess:
            code = (key[0] + key[1]) / 2
            self._excess[key] = float(sum(self.figure(kind_of(line), level, code)
                                          for line, level in fine_bus.changed(*key).items()))
        return self._excess[key]

    def record(self):
        """The figures by kind, as plain lists for TOML and JSON."""
        return {kind: {"rise_codes": self.rise_codes[row].tolist(), "rise_s": self.rise[row].tolist(),
                       "fall_codes": self.fall_codes[row].tolist(), "fall_s": self.fall[row].tolist()}
                for row, kind in enumerate(KINDS)}

    @classmethod
    def from_record(cls, record):
        names = ("rise_codes", "rise_s", "fall_codes", "fall_s")
        if not isinstance(record, dict) or set(record) != set(KINDS):
            raise ValueError(f"fine steps need the kinds {', '.join(KINDS)}")
        if any(not isinstance(record[kind], dict) or set(record[kind]) != set(names) for kind in KINDS):
            raise ValueError(f"each kind of fine step needs {', '.join(names)}")
        rows = {name: [record[kind][name] for kind in KINDS] for name in names}
        return cls(rows["rise_codes"], rows["rise_s"], rows["fall_codes"], rows["fall_s"])


@dataclass
class BitSteps:
    """Excess phase of each bit of the binary fine DAC, which the records made on that DAC hold."""

    rise: np.ndarray
    fall: np.ndarray

    def __post_init__(self):
        self.rise = np.asarray(self.rise, dtype=float)
        self.fall = np.asarray(self.fall, dtype=float)
        if self.rise.shape != (BITS,) or self.fall.shape != (BITS,):
            raise ValueError(f"bit steps need {BITS} rise and {BITS} fall figures")
        if not (np.all(np.isfinite(self.rise)) and np.all(np.isfinite(self.fall))):
            raise ValueError("fine step figures must be finite")

    def excess(self, old, new):
        return float(sum((self.rise if (new >> bit) & 1 else self.fall)[bit]
                         for bit in range(BITS) if ((old ^ new) >> bit) & 1))

    def record(self):
        return {"rise_s": self.rise.tolist(), "fall_s": self.fall.tolist()}


def steps_from_record(record):
    """FineSteps from its record, or BitSteps from a record of the binary DAC (rise_s and fall_s by bit)."""
    if isinstance(record, dict) and "rise_s" in record:
        if set(record) != {"rise_s", "fall_s"}:
            raise ValueError("bit steps need rise_s and fall_s alone")
        return BitSteps(record["rise_s"], record["fall_s"])
    return FineSteps.from_record(record)


# CELL FIT
# One run a band walks the fine code so that each kind of cell rises and falls alone near each fit
# code, and it takes the boundaries that dco_step judges on the way. A step that moves one line
# feeds its kind's figure near the nearest fit code, and the judged boundaries stay out of the fit
# so that the model's sums can be checked against them.
BOUNDARIES = ((63, 64), (111, 112), (124, 125), (127, 128), (143, 144))
JUDGED = {pair for low, high in BOUNDARIES for pair in ((low, high), (high, low))}
WALK = (
    63, 64, 63,
    104, 105, 104, 106, 104, 108, 104, 96, 112, 111, 112, 96, 104,
    128, 127, 125, 124, 125, 127, 128,
    129, 128, 132, 128, 136, 128, 144, 128,
    152, 153, 152, 154, 152, 156, 152, 144, 143, 144, 160, 144, 152,
)


def walk_holds(codes, hold=CELL_HOLD_S, settle=CELL_SETTLE_S):
    """Holds and settling times of a walk.

    The judged steps keep dco_step's hold, a step that moves more than one unary cell gets a long
    one, and the other steps take hold and settle.
    """
    holds, settles = [FIRST_HOLD_S], []
    for old, new in zip(codes, codes[1:]):
        cells = sum(kind_of(line) == "cell" for line in fine_bus.changed(old, new))
        if (old, new) in JUDGED:
            holds.append(HOLD_S)
            settles.append(SETTLE_S)
        elif cells > 1:
            holds.append(MOVE_HOLD_S)
            settles.append(MOVE_SETTLE_S)
        else:
            holds.append(hold)
            settles.append(settle)
    return holds, settles


def cell_steps(steps, fit_codes=FIT_CODES, judged=frozenset(JUDGED)):
    """FineSteps from the measured steps of a walk.

    Every step that moves exactly one line, and is not a judged boundary, joins the kind, way and
    nearest fit code within FIT_SPAN, and each of these groups gives the mean of its codes and
    figures. A group left empty fails the fit.
    """
    groups = {}
    for step in steps:
        old, new = int(step["from"]), int(step["to"])
        moved = fine_bus.changed(old, new)
        if (old, new) in judged or len(moved) != 1:
            continue
        (line, level), = moved.items()
        middle = (old + new) / 2
        index = int(np.argmin([abs(middle - code) for code in fit_codes]))
        if abs(middle - fit_codes[index]) <= FIT_SPAN:
            groups.setdefault((kind_of(line), level, index), []).append((middle, float(step["excess_s"])))
    rows = {}
    for kind in KINDS:
        for level in (1, 0):
            for index, code in enumerate(fit_codes):
                found = groups.get((kind, level, index))
                if not found:
                    raise ValueError(f"no lone {kind} {'rise' if level else 'fall'} within {FIT_SPAN} codes of {code}")
                rows.setdefault(level, []).append(np.mean(found, axis=0))
    shape = (len(KINDS), len(fit_codes), 2)
    rise, fall = np.reshape(rows[1], shape), np.reshape(rows[0], shape)
    return FineSteps(rise[..., 0], rise[..., 1], fall[..., 0], fall[..., 1])


def boundary_rows(model, steps, limit_pct=20.0):
    """The model's excess at each judged boundary against the measured one, as shares of the step.

    Returns a line for each boundary, the largest difference in percent of the step, and how many
    boundaries lie beyond the limit.
    """
    lines, worst, misses = [], 0.0, 0
    for step in steps:
        old, new = int(step["from"]), int(step["to"])
        if (old, new) not in JUDGED:
            continue
        static = float(step["static_s"])
        if static == 0 or not np.isfinite(static):
            raise ValueError(f"the step {old} to {new} has no static share to compare with")
        predicted = model.excess(old, new)
        measured = float(step["excess_s"])
        difference = 100 * (predicted - measured) / abs(static)
        worst = max(worst, abs(difference))
        verdict = "within" if abs(difference) <= limit_pct else "beyond"
        misses += verdict == "beyond"
        lines.append(f"fine {old} to {new}: model {predicted * 1e12:+.2f} ps ({100 * predicted / static:+.0f} %), "
                     f"measured {measured * 1e12:+.2f} ps ({100 * measured / static:+.0f} %) of excess against "
                     f"{static * 1e12:+.2f} ps of static share, {difference:+.1f} % of the step apart, {verdict} "
                     f"{limit_pct:.0f} %")
    if not lines:
        raise ValueError("no judged boundary among the steps")
    return lines, worst, misses


# EDGE FITS

def switch_times(holds, start=0.0):
    """Middle of the bit edges of each step after the first code's hold."""
    return start + np.cumsum(holds)[:-1] + EDGE_S / 2


def _line(edges, start, end):
    window = edges[(edges >= start) & (edges <= end)]
    if window.size < MIN_FIT_EDGES:
        raise ValueError(f"{window.size} edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns, "
                         f"{MIN_FIT_EDGES} needed")
    index = np.searchsorted(edges, window[0]) + np.arange(window.size)
    slope, intercept = np.polyfit(index, window, 1)
    scatter = float(np.sqrt(np.mean((window - (intercept + slope * index)) ** 2)))
    if scatter > FIT_SCATTER_S:
        raise ValueError(f"edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns lie {scatter * 1e12:.3f} ps rms "
                         "off a line, so the period still moves")
    return intercept, slope


def step_phases(edges, codes, holds, settles=None):
    """Excess phase and static share of each code step of one run, from the DCO's rising edges.

    holds[k] is how long codes[k] is held, from time zero on, and the edges of step k are fitted
    from settles[k - 1] after it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    if len(codes) != len(holds) or len(codes) < 2:
        raise ValueError("one hold per code, and at least two codes")
    settles = [SETTLE_S] * (len(codes) - 1) if settles is None else list(settles)
    if len(settles) != len(codes) - 1 or any(not 0 < settle < hold for settle, hold in zip(settles, holds[1:])):
        raise ValueError("one settling time per step, each within its hold")
    ends = np.cumsum(holds)
    switches = switch_times(holds)
    steps = []
    for index, switch in enumerate(switches):
        first = ends[index - 1] + settles[index - 1] if index else FIRST_SETTLE_S
        before = _line(edges, first, switch)
        after = _line(edges, switch + settles[index], ends[index + 1])
        crossing = (switch - before[0]) / before[1]
        lag = after[0] + after[1] * crossing - switch
        static = T_REF * (1 - after[1] / before[1])
        steps.append({"from": codes[index], "to": codes[index + 1], "excess_s": -lag, "static_s": static,
                      "period_before_s": before[1], "period_after_s": after[1]})
    return steps


# TRANSISTOR RUN
# Both DCOs sit on one code bus with their mux, as in the top deck, and the other band is disabled.
# Every fine line leaves its source through 200 ohm into 30 fF of route, as the logic drives it.
LINE_LOAD = "30f"
MOVE_HOLD_S = 8e-9              # a move between judged pairs switches several cells at once
MOVE_SETTLE_S = 4e-9
BIAS_OUTPUTS = ("ib_lb", "ib_hb", "ib_mux")


def line_drives(holds, codes, vdd="{vdd}"):
    """Source and drive resistor of every fine line, following the codes with 40 ps edges."""
    switches = switch_times(holds)
    lines = []
    for line in fine_bus.LINES:
        level = fine_bus.levels(codes[0])[line]
        points = [f"0 {vdd if level else '0'}"]
        for switch, code in zip(switches, codes[1:]):
            new = fine_bus.levels(code)[line]
            if new != level:
                start = switch - EDGE_S / 2
                points += [f"{start:.4e} {vdd if level else '0'}", f"{start + EDGE_S:.4e} {vdd if new else '0'}"]
                level = new
        lines += [f"v{line} s{line} 0 pwl({' '.join(points)})", f"r{line} s{line} {line} {DRIVE_OHMS}"]
    return lines


def bus_deck(bench, band, coarse, holds, codes, rest=False, bias=None):
    """Both DCOs and their mux on one code bus, the band's DCO enabled and the fine lines following the codes.

    bias, a BiasEquivalent, feeds the DCOs and the mux from Norton equivalents instead of the bias cell.
    """
    from adpll.deck import block_levels

    if rest:
        lines = ["vcc vcc 0 pwl(0 0 20n {vcc})", "vdd vdd 0 pwl(0 0 20n {vdd})"]
    else:
        lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
    for other in ("lb", "hb"):
        lines.append(f"ren_{other} {'vdd' if other == band else '0'} en_{other} {DRIVE_OHMS}")
    lines.append(f"rsel {'vdd' if band == 'hb' else '0'} sel {DRIVE_OHMS}")

    # BIAS
    if bias is None:
        lines.append("xbias vdd ib_lb ib_hb ib_mux ib3 ib4 ib5 ib6 ib7 vcc 0 bias")
        lines += [f"rspare{unit} ib{unit} vcc 1" for unit in range(3, 8)]
    else:
        for node in BIAS_OUTPUTS:
            lines += bias.lines(node, "mux" if node == "ib_mux" else "dco", node)

    # CODE BUS
    for bit in range(4, -1, -1):
        lines.append(f"rc{bit} {'vdd' if (coarse >> bit) & 1 else '0'} c{bit} {DRIVE_OHMS}")
    lines += line_drives(holds, codes)
    lines += [f"xw_{line} {line} 0 cparasitic c={LINE_LOAD}" for line in [f"c{bit}" for bit in range(5)] + fine_bus.LINES]

    # OSCILLATORS
    pins = " ".join([f"c{bit}" for bit in range(4, -1, -1)] + fine_bus.LINES)
    for other in ("lb", "hb"):
        lines += [f"xdco_{other} en_{other} {pins} ib_{other} {other}p {other}n vcc vdd 0 dco_{other}",
                  f"xw_{other}p {other}p 0 cparasitic c=10f", f"xw_{other}n {other}n 0 cparasitic c=10f"]
    lines += ["xmux lbp lbn hbp hbn sel ib_mux muxp muxn vcc vdd 0 dcomux",
              "xw_muxp muxp 0 cparasitic c=15f", "xw_muxn muxn 0 cparasitic c=15f"]
    return "\n".join([bench.includes(), block_levels()] + lines) + "\n"


def step_deck(text, holds, codes):
    """A bus deck whose fine lines follow the codes instead of the ones it was made with."""
    lines = text.splitlines()
    drives = {f"{kind}{line}" for line in fine_bus.LINES for kind in ("v", "r")}
    kept = [line for line in lines if line.split(" ", 1)[0] not in drives]
    if len(lines) - len(kept) != len(drives):
        raise ValueError(f"the bus deck holds {len(lines) - len(kept)} fine drives, not {len(drives)}")
    return "\n".join(kept + line_drives(holds, codes)) + "\n"


def warm_state(bench, band, coarse, fine, name, bias=None):
    """Node voltages of the bus deck at a code after the band's DCO has started, as .ic lines."""
    from adpll import dco_table
    from adpll.deck import power_up, ring_kick, warm_up

    state = power_up(bench, bus_deck(bench, band, coarse, [FIRST_HOLD_S], [fine], rest=True), f"{name}_power_up")
    if bias is not None:
        state = without_bias_cell(state)
    state += ring_kick(f"xdco_{band}", band)
    body = bus_deck(bench, band, coarse, [FIRST_HOLD_S], [fine], bias=bias)
    return warm_up(bench, body, state, f"{name}_warm_up", dco_table.WARM_UP_S)


def without_bias_cell(state):
    """.ic lines of the bus deck less the bias cell's own nodes."""
    kept = []
    for line in state.splitlines():
        node = line[len(".ic v("):].split(")", 1)[0] if line.startswith(".ic v(") else ""
        if node.startswith("xbias") or node in {f"ib{unit}" for unit in range(3, 8)}:
            continue
        kept.append(line)
    return "".join(line + "\n" for line in kept)


def measure_steps(bench, band, coarse, codes, name, holds=None, settles=None, state=None, bias=None):
    """Excess phase of each step of the band's DCO through the codes, from a warm state.

    state, .ic lines of warm_state at (coarse, codes[0]) of the same band, spares the run its own warm-up.
    """
    from adpll import dco_table, measure
    from adpll.bench_env import BenchError
    from adpll.deck import run, wrdata

    codes = [int(code) for code in codes]
    if any(not 0 <= code < 1 << BITS for code in codes):
        raise BenchError(f"fine codes {codes} out of range")
    holds = list(holds) if holds is not None else [FIRST_HOLD_S] + [HOLD_S] * (len(codes) - 1)
    if state is None:
        state = warm_state(bench, band, coarse, codes[0], f"{name}_warm", bias)
    fastest, _ = dco_table.band_limits(bench.corner, band)
    step = 1 / (dco_table.STEPS_PER_PERIOD * fastest)
    stop = float(np.sum(holds))
    body = bus_deck(bench, band, coarse, holds, codes, bias=bias)
    plus, minus = f"{band}p", f"{band}n"
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save v({plus}) v({minus})", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               f"wrdata {name}.dat v({plus}) v({minus})", "quit", ".endc", ".end"]
    run(bench, f"fine steps of {band} at {bench.corner}\n{body}{state}" + "\n".join(control) + "\n", name)
    data = wrdata(bench, f"{name}.dat")
    try:
        edges = measure.crossings(data["time"], data[f"v({plus})"] - data[f"v({minus})"], 0.0, "rise")
        return step_phases(edges, codes, holds, settles)
    except ValueError as error:
        raise BenchError(f"dco_{band} fine steps at coarse {coarse}: {error}") from None


def fit_cells(bench, band, coarse, log=print, state=None, bias=None, holds=None, settles=None):
    """FineSteps of one band at a coarse code from one walk, and the walk's judged boundary steps."""
    if holds is None:
        holds, settles = walk_holds(WALK)
    steps = measure_steps(bench, band, coarse, WALK, f"fine_cells_{band}", holds, settles, state, bias)
    try:
        result = cell_steps(steps)
    except ValueError as error:
        from adpll.bench_env import BenchError
        raise BenchError(f"dco_{band} cell fit at coarse {coarse}: {error}") from None
    for row, kind in enumerate(KINDS):
        log(f"dco_{band}: {kind} at coarse {coarse}, rise " + ", ".join(
            f"{value * 1e12:+.3f} ps at {code:g}" for code, value in zip(result.rise_codes[row], result.rise[row]))
            + ", fall " + ", ".join(f"{value * 1e12:+.3f} ps at {code:g}"
                                    for code, value in zip(result.fall_codes[row], result.fall[row])))
    return result, [step for step in steps if (step["from"], step["to"]) in JUDGED]
