"""Codes, step and linearity of the delay-line TDC from simulated sweeps."""

import numpy as np

from adpll import measure

TAPS = 32


def ones_at(t, taps, times, level):
    """Ones count of the tap outputs at each sampling time, as the logic counts them.

    taps holds one row per tap (t0 first) on the time axis t.
    """
    t = np.asarray(t, dtype=float)
    taps = np.atleast_2d(np.asarray(taps, dtype=float))
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if taps.shape[1] != t.size:
        raise ValueError("every tap needs one value per time point")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(t)) and np.all(np.isfinite(times))):
        raise ValueError("taps or times hold a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    if times.size == 0:
        raise ValueError("no sampling time")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sampling time lies outside the waveform")
    values = np.array([np.interp(times, t, row) for row in taps])
    return np.count_nonzero(values > level, axis=0)


def offsets(t, ref, div, level, count):
    """Div-minus-ref time of the first count rising ref edges, each paired with its nearest div edge."""
    ref_edges = measure.crossings(t, ref, level, "rise")
    div_edges = measure.crossings(t, div, level, "rise")
    if ref_edges.size < count or div_edges.size == 0:
        raise ValueError(f"{ref_edges.size} ref and {div_edges.size} div edges, {count} needed")
    ref_edges = ref_edges[:count]
    nearest = np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    if np.unique(nearest).size != count:
        raise ValueError("two ref edges pair with one div edge")
    return div_edges[nearest] - ref_edges, ref_edges


def _sweep(offset, code):
    offset = np.asarray(offset, dtype=float)
    code = np.asarray(code, dtype=float)
    if offset.ndim != 1 or offset.shape != code.shape:
        raise ValueError("offsets and codes must be 1-D arrays of one length")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(code))):
        raise ValueError("sweep holds a value that is not finite")
    if np.any((code < 0) | (code > TAPS)):
        raise ValueError(f"a code lies outside 0 to {TAPS}")
    order = np.argsort(offset)
    return offset[order], code[order]


def step(offset, code):
    """Mean delay per code step from a line fit over the codes that are not saturated.

    The code falls as div comes later, so the step is minus the inverse slope.
    """
    offset, code = _sweep(offset, code)
    inside = (code > 0) & (code < TAPS)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 unsaturated codes")
    slope = np.polyfit(offset[inside], code[inside], 1)[0]
    if slope >= 0:
        raise ValueError("code does not fall as div comes later")
    return -1.0 / slope


def code_at_zero(offset, code):
    """Code at the sweep point nearest to zero offset."""
    offset = np.asarray(offset, dtype=float)
    code = np.asarray(code)
    _sweep(offset, code)
    return int(code[np.abs(offset).argmin()])


def monotonic_errors(offset, code):
    """Number of code decreases as div moves earlier."""
    offset, code = _sweep(offset, code)
    earlier = code[::-1]
    return int(np.count_nonzero(np.diff(earlier) < 0))


def transitions(offset, code):
    """Offset at which the code falls below each level c + 0.5, midway between the sweep points around it.

    Returns a dict from c to the offset, for every level that the sweep crosses once.
    """
    offset, code = _sweep(offset, code)
    result = {}
    for level in range(TAPS):
        above = code > level
        changes = np.nonzero(above[:-1] != above[1:])[0]
        if changes.size == 1 and above[changes[0]] and not above[changes[0] + 1]:
            index = changes[0]
            result[level] = 0.5 * (offset[index] + offset[index + 1])
    return result


def dnl(offset, code, lsb):
    """DNL in LSB of each code whose two edges lie inside the sweep.

    Returns a dict from code to DNL. Its resolution is the sweep step divided by the LSB.
    """
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError("the LSB must be positive")
    edges = transitions(offset, code)
    widths = {}
    for level in range(1, TAPS):
        if level in edges and level - 1 in edges:
            # code c spans from its upper transition (c) to its lower one (c - 1)
            widths[level] = edges[level - 1] - edges[level]
    if not widths:
        raise ValueError("no code has both edges inside the sweep")
    return {level: width / lsb - 1.0 for level, width in widths.items()}


def brackets(offset, code):
    """Pair of sweep offsets around the point where the code falls below each level c + 0.5.

    Returns a dict from c to (earlier, later) for every level that the sweep crosses once.
    """
    offset, code = _sweep(offset, code)
    result = {}
    for level in range(TAPS):
        above = code > level
        changes = np.nonzero(above[:-1] != above[1:])[0]
        if changes.size == 1 and above[changes[0]] and not above[changes[0] + 1]:
            index = changes[0]
            result[level] = (offset[index], offset[index + 1])
    return result


def bin_widths(offset, code):
    """Width of each code whose two edges lie inside the sweep, and the uncertainty of that width.

    Returns a dict from code to (width, uncertainty). Each edge is known to within half the gap
    between the sweep points around it.
    """
    edges = brackets(offset, code)
    widths = {}
    for level in range(1, TAPS):
        if level in edges and level - 1 in edges:
            upper, lower = edges[level], edges[level - 1]
            width = 0.5 * (lower[0] + lower[1]) - 0.5 * (upper[0] + upper[1])
            widths[level] = (width, 0.5 * ((lower[1] - lower[0]) + (upper[1] - upper[0])))
    return widths


def fine_offsets(offset, code, levels, resolution):
    """Offsets that split the bracket of each level into gaps no wider than resolution."""
    if not np.isfinite(resolution) or resolution <= 0:
        raise ValueError("the resolution must be positive")
    edges = brackets(offset, code)
    missing = [level for level in levels if level not in edges]
    if missing:
        raise ValueError(f"the sweep crosses levels {missing} more than once or never")
    points = []
    for level in levels:
        earlier, later = edges[level]
        parts = int(np.ceil((later - earlier) / resolution))
        points += list(np.linspace(earlier, later, parts + 1)[1:-1])
    return np.array(points)


def dither_figures(delays, lsb):
    """Step figures of the reference dither from its 16 delays relative to d = 0.

    The error is the worst |step - lsb/8| in % of lsb/8, and the span is 16 mean steps in lsb,
    the range over which the dither spreads the reference phase.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (16,):
        raise ValueError(f"{delays.size} dither delays, 16 expected")
    if not np.all(np.isfinite(delays)) or delays[0] != 0.0:
        raise ValueError("dither delays must be finite and start at 0")
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError("the LSB must be positive")
    steps = np.diff(delays)
    target = lsb / 8
    mean = delays[-1] / 15
    return {
        "step_ps": mean * 1e12,
        "step_lsb": mean / lsb,
        "step_error_pct": float(np.max(np.abs(steps - target)) / target * 100),
        "monotonic_errors": int(np.count_nonzero(steps <= 0)),
        "span_steps": 16 * mean / lsb,
    }
