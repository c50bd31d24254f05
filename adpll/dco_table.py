"""Frequency of one DCO at every coarse and fine code, from a few simulated points."""

import math

import numpy as np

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


def sample_points():
    """Every (coarse, fine) point that a band's fit needs."""
    points = {(coarse, MID_FINE) for coarse in COARSE_SAMPLES}
    points |= {(coarse, fine) for coarse in CURVE_COARSE for fine in CURVE_FINE}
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
        missing = [point for point in sample_points() if point not in points]
        if missing:
            raise ValueError(f"the DCO fit lacks {len(missing)} points, first {missing[0]}")
        for point, value in points.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"the DCO point {point} holds {value!r}, not a frequency")

        # COARSE BANK AT FINE 128
        codes = np.arange(CODES)
        middle, curvature = bank_periods({coarse: 1 / points[(coarse, MID_FINE)] for coarse in COARSE_SAMPLES})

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


# TRANSISTOR FIT

RUN_START = 1.2e-9
RUN_CYCLES = 4
STEPS_PER_PERIOD = 50
DRIVE_OHMS = 200
# One DCO a run. Under mismatch every instance draws its own devices, so points on separate DCOs of
# one deck mix several DCOs' mismatch into one table: the 127 to 128 carry took the difference of two
# DCOs, tens of MHz. Runs of one DCO have the same netlist but for the code pins, so with the header's
# seed each draws the same devices, and the table is that of one DCO.
PER_DECK = 1
# Expected extremes of each band by corner, with margin, which set the time step and the run length.
# A point outside them fails rather than being measured with too few steps or cycles.
FASTEST = {"slow": {"lb": 2.6e9, "hb": 4.2e9}, "tt": {"lb": 3.3e9, "hb": 5.4e9}, "fast": {"lb": 4.2e9, "hb": 6.8e9}}
SLOWEST = {"slow": {"lb": 0.95e9, "hb": 1.6e9}, "tt": {"lb": 1.2e9, "hb": 2.1e9}, "fast": {"lb": 1.5e9, "hb": 2.6e9}}


def band_limits(corner, band):
    """Fastest and slowest expected frequency of a band; a corner of another name gets the widest."""
    if corner in FASTEST:
        return FASTEST[corner][band], SLOWEST[corner][band]
    return max(values[band] for values in FASTEST.values()), min(values[band] for values in SLOWEST.values())


def band_deck(bench, band, points, rest):
    """DCOs of one band at the given codes, each fed from a bias cell output and loaded by a dcomux."""
    from adpll.deck import block_levels

    if rest:
        lines = ["vcc vcc 0 pwl(0 0 20n {vcc})", "vdd vdd 0 pwl(0 0 20n {vdd})"]
    else:
        lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
    lines += [f"ren vdd en {DRIVE_OHMS}", f"rsel {'vdd' if band == 'hb' else '0'} sel {DRIVE_OHMS}"]
    for index, (coarse, fine) in enumerate(points):
        pins = []
        for name, bits, width in (("c", coarse, 5), ("f", fine, 8)):
            for bit in range(width - 1, -1, -1):
                pin = f"{name}{bit}_{index}"
                lines.append(f"r{pin} {'vdd' if (bits >> bit) & 1 else '0'} {pin} {DRIVE_OHMS}")
                pins.append(pin)
        group, unit = divmod(index, 4)
        if unit == 0:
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
    for index in range(len(points), 4 * math.ceil(len(points) / 4)):
        group, unit = divmod(index, 4)
        lines.append(f"rspare{index}d ib{group}_{unit} vcc 1")
        lines.append(f"rspare{index}m ib{group}_{unit + 4} vcc 1")
    return "\n".join([bench.includes(), block_levels()] + lines) + "\n"


def fit_points(bench, band, points, name):
    """Settled frequencies of one band's DCO at up to PER_DECK (coarse, fine) points, one ngspice run."""
    from adpll import measure
    from adpll.bench_env import BenchError
    from adpll.deck import power_up, ring_kick, run, wrdata

    state = power_up(bench, band_deck(bench, band, points, rest=True), f"{name}_power_up")
    state += "".join(ring_kick(f"xdco{index}", index) for index in range(len(points)))
    saves = [f"v({node}{index})" for index in range(len(points)) for node in ("p", "n")]
    fastest, slowest = band_limits(bench.corner, band)
    step = 1 / (STEPS_PER_PERIOD * fastest)
    stop = RUN_START + (RUN_CYCLES + 1) / slowest
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {' '.join(saves)}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               f"wrdata {name}.dat {' '.join(saves)}", "quit", ".endc", ".end"]
    text = f"dco table of {band} at {bench.corner}\n{band_deck(bench, band, points, rest=False)}{state}"
    run(bench, text + "\n".join(control) + "\n", name)
    data = wrdata(bench, f"{name}.dat")
    frequencies = {}
    for index, point in enumerate(points):
        try:
            edges = measure.crossings(data["time"], data[f"v(p{index})"] - data[f"v(n{index})"], 0.0, "rise")
            edges = edges[edges >= RUN_START]
            if edges.size < RUN_CYCLES + 1:
                raise ValueError(f"{edges.size - 1} cycles after {RUN_START * 1e9} ns, {RUN_CYCLES} needed")
            frequency = (edges.size - 1) / (edges[-1] - edges[0])
            if frequency > fastest:
                raise ValueError(f"{frequency / 1e9:.3f} GHz is above the {fastest / 1e9} GHz that sets the time step")
        except ValueError as error:
            raise BenchError(f"dco_{band} at coarse {point[0]} fine {point[1]}: {error}") from None
        frequencies[point] = frequency
    return frequencies


def fit_band(bench, band, log=print):
    """The band's whole table from sample_points(), in runs of PER_DECK DCOs."""
    points = sample_points()
    measured = {}
    for start in range(0, len(points), PER_DECK):
        group = points[start:start + PER_DECK]
        measured.update(fit_points(bench, band, group, f"dco_{band}_{start // PER_DECK}"))
    table = DcoTable.from_points(measured)
    log(f"dco_{band}: {len(measured)} points simulated, bank curvature {table.curvature * 100:+.2f} % of the period "
        f"at code 31, "
        f"{table.low / 1e9:.3f} to {table.high / 1e9:.3f} GHz")
    return table, measured
