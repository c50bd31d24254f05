"""Lock, count, sign and spur figures of the closed-loop runs."""

import math
from pathlib import Path

import numpy as np

LEVELS = {"0": 0, "1": 1, "x": -1, "X": -1, "z": -1, "Z": -1, "u": -1, "U": -1}
TIMESCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Read the one-bit signals of a VCD file written by ngspice eprvcd.

    Returns a dict of name to (times, levels), where a level is 0, 1 or -1 for
    an unknown or floating bit.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no VCD file {path}")
    codes, signals = {}, {}
    scale = None
    time = 0.0
    in_header = True
    lines = path.read_text().splitlines()
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                fields = line.replace("$timescale", "").replace("$end", "").split()
                text = "".join(fields)
                digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
                unit = text[len(digits):]
                if unit not in TIMESCALES or not digits:
                    raise ValueError(f"{path}:{number}: timescale {text!r} not understood")
                scale = float(digits) * TIMESCALES[unit]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[2] != "1":
                    raise ValueError(f"{path}:{number}: only one-bit variables are read")
                codes[fields[3]] = fields[4]
                signals[fields[4]] = ([], [])
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            if scale is None:
                raise ValueError(f"{path}: no timescale before the first time")
            try:
                time = int(line[1:]) * scale
            except ValueError:
                raise ValueError(f"{path}:{number}: bad time {line!r}") from None
            continue
        level, code = line[0], line[1:]
        if level not in LEVELS or code not in codes:
            raise ValueError(f"{path}:{number}: bad value change {line!r}")
        times, levels = signals[codes[code]]
        times.append(time)
        levels.append(LEVELS[level])
    if in_header or not signals:
        raise ValueError(f"{path} holds no signals")
    return {name: (np.array(times), np.array(levels, dtype=int))
            for name, (times, levels) in signals.items()}


def level_at(signal, times):
    """Level of one signal just after each of the given times."""
    event_times, levels = signal
    if event_times.size == 0:
        raise ValueError("signal has no value")
    index = np.searchsorted(event_times, np.asarray(times, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise ValueError("a time lies before the signal's first value")
    return levels[index]


def edges(signal, edge="rise"):
    """Times of the 0 to 1 (or 1 to 0) changes of one signal."""
    event_times, levels = signal
    target = 1 if edge == "rise" else 0
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    changed = np.nonzero((levels[1:] == target) & (levels[:-1] == 1 - target))[0] + 1
    return event_times[changed]


def word(signals, names, times):
    """Unsigned words read from bits named MSB first, at each time."""
    value = np.zeros(np.size(times), dtype=int)
    for name in names:
        if name not in signals:
            raise KeyError(f"no signal {name}")
        bits = level_at(signals[name], times)
        if np.any(bits < 0):
            raise ValueError(f"{name} is unknown at a sampling time")
        value = 2 * value + bits
    return value


def ones(signals, names, times):
    """Number of ones among the named bits at each time."""
    count = np.zeros(np.size(times), dtype=int)
    for name in names:
        bits = level_at(signals[name], times)
        if np.any(bits < 0):
            raise ValueError(f"{name} is unknown at a sampling time")
        count += bits
    return count


def bus_codes(signals, thermometer, binary, times):
    """Codes of a thermometer bus over binary bits, each named MSB first, at each time."""
    cells = ones(signals, thermometer, times)
    if np.any(word(signals, thermometer, times) != (1 << cells) - 1):
        raise ValueError(f"{thermometer[0]} to {thermometer[-1]} hold no thermometer code at a sampling time")
    return (cells << len(binary)) + word(signals, binary, times)


def settling(times, errors, limit=3, window=64):
    """Lock judgement on the per-cycle errors.

    The loop is settled when the last run of cycles with |e| <= limit reaches
    the end of the record and is at least window cycles long. Returns
    (settled, time of the first cycle of that run); the time is None when not
    settled.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors)
    if times.shape != errors.shape or times.size == 0:
        raise ValueError("times and errors must be non-empty and of one length")
    inside = np.abs(errors) <= limit
    if not inside[-1]:
        return False, None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first < window:
        return False, None
    return True, float(times[first])


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2:
        raise ValueError("at least two divider edges are needed")
    if np.any(np.diff(fast_edges) <= 0) or np.any(np.diff(slow_edges) <= 0):
        raise ValueError("edge times must rise")
    placed = np.searchsorted(fast_edges, slow_edges)
    return np.diff(placed)


def periodic_deviation(edge_times, per_cycle):
    """Peak periodic time deviation of each harmonic of the reference.

    edge_times are consecutive DCO rising edges covering whole reference
    cycles of per_cycle edges each. The mean period is taken between edges at
    the same place in the first and last cycles, so a periodic deviation does
    not bias it. The residue is folded on the reference cycle and averaged,
    and the peak amplitude of every harmonic of the folded pattern is returned
    (index 0 is the first).
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if per_cycle < 2:
        raise ValueError("a reference cycle needs at least two edges")
    cycles = edge_times.size // per_cycle
    if cycles < 2:
        raise ValueError("at least two whole reference cycles are needed")
    if not np.all(np.isfinite(edge_times)) or np.any(np.diff(edge_times) <= 0):
        raise ValueError("edge times must be finite and rising")
    folded = edge_times[:cycles * per_cycle].reshape(cycles, per_cycle)
    period = np.mean(folded[-1] - folded[0]) / ((cycles - 1) * per_cycle)
    residue = folded - period * np.arange(cycles * per_cycle).reshape(cycles, per_cycle)
    pattern = residue.mean(axis=0)
    spectrum = np.fft.rfft(pattern) / per_cycle
    return 2.0 * np.abs(spectrum[1:per_cycle // 2 + 1])


def spur_dbc(edge_times, per_cycle, frequency):
    """Largest reference spur in dBc from the periodic edge deviation.

    A sinusoidal time deviation of peak a at carrier f is a phase modulation
    of index 2 pi f a, whose first sidebands lie at 20 log10(pi f a).
    """
    amplitudes = periodic_deviation(edge_times, per_cycle)
    worst = float(np.max(amplitudes))
    if worst <= 0:
        return -math.inf
    return 20.0 * math.log10(math.pi * frequency * worst)


# CORRECTION ON THE TRANSISTOR EDGES

def _rising_times(values, label, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{label}: at least {minimum} edges are needed, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{label} must be finite and rising")
    return values


def cycle_periods(dco_edges, boundaries, settle=0.0):
    """Mean DCO period inside each interval between consecutive boundaries.

    Edges closer than settle after the start of an interval are left out, so the
    oscillator has time to follow a code that changed on the boundary.
    """
    dco_edges = _rising_times(dco_edges, "DCO edges", 3)
    boundaries = _rising_times(boundaries, "code boundaries", 2)
    periods = []
    for start, end in zip(boundaries[:-1], boundaries[1:]):
        inside = dco_edges[(dco_edges >= start + settle) & (dco_edges < end)]
        if inside.size < 3:
            raise ValueError(f"only {inside.size} DCO edges between {start:.4e} and {end:.4e} s")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def period_gain(periods, codes, kdco, frequency, times=None):
    """Measured slope of the DCO period against the fine code, over the fitted one, and the drift.

    The fitted slope is -kdco / frequency^2, so a DCO that follows its code with
    the fitted gain gives 1 and a reversed or swapped bus gives a value far from
    it, often negative. With times, a straight drift of the period in time is
    fitted beside the code and returned in s/s, otherwise the drift is 0. Raises
    ValueError when the codes take fewer than two values (or three with times),
    because the gain is then not shown.
    """
    periods = np.asarray(periods, dtype=float)
    codes = np.asarray(codes, dtype=float)
    columns = [codes, np.ones_like(codes)]
    if times is not None:
        times = np.asarray(times, dtype=float)
        if times.shape != codes.shape or not np.all(np.isfinite(times)):
            raise ValueError("times must be finite and of the length of the codes")
        columns.insert(1, times - times.mean())
    if periods.shape != codes.shape or periods.ndim != 1:
        raise ValueError("periods and codes must be 1-D and of one length")
    if not (np.all(np.isfinite(periods)) and np.all(np.isfinite(codes))) or np.any(periods <= 0):
        raise ValueError("periods and codes must be finite and periods positive")
    if not (math.isfinite(kdco) and kdco != 0 and frequency > 0):
        raise ValueError(f"fitted KDCO {kdco} or frequency {frequency} unusable")
    if np.unique(codes).size < 2 or codes.size < len(columns) + 1:
        raise ValueError("the fine code takes too few values, the gain is not shown")
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise ValueError("the code follows time exactly, the gain is not shown")
    solution = np.linalg.lstsq(matrix, periods, rcond=None)[0]
    drift = float(solution[1]) if times is not None else 0.0
    return float(solution[0] / (-kdco / frequency ** 2)), drift


def phase_errors(divider_edges, reference_edges, target):
    """Divider edge time less its reference edge and the lock target, one per divider edge.

    Each divider edge is paired with the reference edge nearest to it less target.
    """
    divider_edges = _rising_times(divider_edges, "divider edges", 1)
    reference_edges = _rising_times(reference_edges, "reference edges", 1)
    wanted = divider_edges - target
    index = np.clip(np.searchsorted(reference_edges, wanted), 1, max(reference_edges.size - 1, 1))
    if reference_edges.size == 1:
        index = np.zeros_like(index)
    else:
        before = reference_edges[index - 1]
        after = reference_edges[index]
        index = np.where(np.abs(wanted - before) <= np.abs(wanted - after), index - 1, index)
    return divider_edges - reference_edges[index] - target


def correction_ok(gain_ratio, errors, tolerance=2.0, shrink=0.1, minimum=0.0):
    """True when the DCO follows its code with the fitted gain and the phase error shrinks.

    gain_ratio must lie within a factor tolerance of 1, and the last phase error
    must be smaller in size than the first by at least the fraction shrink.
    Raises ValueError when the first error is below minimum (the step is not
    shown) or the record is too short.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("at least two finite phase errors are needed")
    if not math.isfinite(gain_ratio) or tolerance <= 1:
        raise ValueError(f"gain ratio {gain_ratio} or tolerance {tolerance} unusable")
    if abs(errors[0]) < minimum:
        raise ValueError(f"first phase error {errors[0]:.3e} s is below {minimum:.3e} s, the step is not shown")
    gain_ok = 1 / tolerance <= gain_ratio <= tolerance
    return bool(gain_ok and abs(errors[-1]) <= (1 - shrink) * abs(errors[0]))


def lock_code_at(dco_edges, start, code, curve, frequency):
    """Fine code at which the DCO runs at frequency, from its edges at one code after start.

    curve holds the fitted frequency at every fine code. The DCO is taken to follow it scaled by
    the ratio measured at code, so the fitted gain scales with it. Gives the code and the mean
    period of the edges after start.
    """
    edges = _rising_times(dco_edges, "DCO edges", 3)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} DCO edges after {start:.3e} s, at least 3 are needed")
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or curve.size < 2 or not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
        raise ValueError("the fitted fine curve must be finite and rising")
    if not 0 <= code < curve.size or not frequency > 0:
        raise ValueError(f"code {code} or frequency {frequency} unusable")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    wanted = frequency * curve[code] * period
    if not curve[0] <= wanted <= curve[-1]:
        raise ValueError(f"{frequency / 1e9:.4f} GHz lies outside the fine range of a DCO running "
                         f"{1 / period / 1e9:.4f} GHz at fine {code}")
    return float(np.interp(wanted, curve, np.arange(curve.size))), float(period)
