"""Range, coarse-step and fine-DAC figures of the two banded DCOs."""

import math

import numpy as np

from adpll import measure

COARSE_CODES = range(32)
FINE_ENDS = (0, 255)
FINE_SAMPLES = (0, 64, 127, 128, 192, 255)
FINE_COARSE = (0, 15, 31)
BANDS = ("lb", "hb")


def oscillation(time, outp, outn, supply, start, skipped_edges, cycles, least_steps, settled_change):
    """Frequency, least single-ended swing and mean supply current of one settled run.

    The window is the first run of cycles periods, from start or the rising edge after skipped_edges,
    whichever is later, whose first and last periods differ by less than settled_change of their
    mean. It must hold least_steps time points a period on average.
    """
    differential = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    rising = measure.crossings(time, differential, 0.0, "rise")
    if rising.size <= skipped_edges:
        raise ValueError(f"only {rising.size} rising crossings")
    edges = rising[rising >= max(start, rising[skipped_edges])]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size - 1} cycles after the skipped edges, {cycles} needed")
    periods = np.diff(edges)
    changes = [abs(periods[first + cycles - 1] - periods[first]) / np.mean(periods[first:first + cycles])
               for first in range(periods.size - cycles + 1)]
    settled = [first for first, change in enumerate(changes) if change < settled_change]
    if not settled:
        raise ValueError(f"not settled: the least change over {cycles} cycles is {100 * min(changes):.3f}%")
    window = edges[settled[0]:settled[0] + cycles + 1]
    time = np.asarray(time, dtype=float)
    late = (time >= window[0]) & (time <= window[-1])
    steps = np.count_nonzero(late) / cycles
    if steps < least_steps:
        raise ValueError(f"only {steps:.0f} time steps a cycle, {least_steps} needed")
    frequency = cycles / (window[-1] - window[0])
    swing = min(np.ptp(np.asarray(outp)[late]), np.ptp(np.asarray(outn)[late]))
    current = -float(np.mean(np.asarray(supply)[late]))
    return frequency, swing, current


def start_up(time, outp, outn, short, enable_time, threshold, cycles, delay, span):
    """Release of the vbn short and the ring's period drift after it, from a run that starts at enable.

    Returns the release delay after enable (s), the largest change between periods cycles apart
    from the last cycles before the release on, as a fraction of the period, and the slope of a line
    fitted to the periods from delay to delay + span after the release (s/s).
    """
    time = np.asarray(time, dtype=float)
    falls = measure.crossings(time, short, threshold, "fall")
    falls = falls[falls > enable_time]
    if falls.size == 0:
        raise ValueError("the vbn short is never released")
    release = float(falls[0])
    differential = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    rising = measure.crossings(time, differential, 0.0, "rise")
    first = int(np.searchsorted(rising, release))
    if first < cycles + 1:
        raise ValueError(f"only {first} cycles before the release, {cycles + 1} needed")
    edges = rising[first - cycles - 1:]
    if edges[-1] < release + delay + span:
        raise ValueError(f"the run ends {1e9 * (time[-1] - release):.1f} ns after the release, "
                         f"{1e9 * (delay + span):.0f} ns needed")
    periods = np.diff(edges)
    change = float(np.max(np.abs(periods[cycles:] - periods[:-cycles]) / periods[cycles:]))
    inside = (edges[:-1] >= release + delay) & (edges[1:] <= release + delay + span)
    slope = float(np.polyfit(edges[1:][inside], periods[inside], 1)[0])
    return release - enable_time, change, slope


def check_points(table, needed, label):
    """Raise ValueError unless table holds every needed point and each value is a frequency."""
    missing = [point for point in needed if point not in table]
    if missing:
        raise ValueError(f"{label} lacks {len(missing)} points, first {missing[0]}")
    for point, value in table.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} at {point} holds {value!r}, not a frequency")


def range_points():
    """Both fine ends at every coarse code, which the range figures need."""
    return sorted((coarse, fine) for coarse in COARSE_CODES for fine in FINE_ENDS)


def required_points():
    """Every (coarse, fine) point that a band's table must hold."""
    points = set(range_points())
    points |= {(coarse, fine) for coarse in FINE_COARSE for fine in FINE_SAMPLES}
    return sorted(points)


def _check(tables, points):
    for band in BANDS:
        if band not in tables:
            raise ValueError(f"no table for band {band}")
        check_points(tables[band], points, f"band {band}")


def coarse_step_pct(table):
    """Largest fall between neighbouring coarse codes at equal fine code, in % of the lower one."""
    return max(100.0 * (table[(coarse, fine)] - table[(coarse + 1, fine)]) / table[(coarse + 1, fine)]
               for coarse in range(31) for fine in FINE_ENDS)


def step_overlap_hz(table):
    """Least overlap of neighbouring coarse codes, negative where a hole opens."""
    return min(table[(coarse + 1, 255)] - table[(coarse, 0)] for coarse in range(31))


def fine_range_pct(table):
    """Least fine range over the coarse codes, in % of the frequency at fine code 0."""
    return min(100.0 * (table[(coarse, 255)] - table[(coarse, 0)]) / table[(coarse, 0)]
               for coarse in COARSE_CODES)


def fine_min_step_hz(table):
    """Least rise between consecutive sampled fine codes, negative where the DAC is not monotonic."""
    return min(table[(coarse, upper)] - table[(coarse, lower)]
               for coarse in FINE_COARSE
               for lower, upper in zip(FINE_SAMPLES, FINE_SAMPLES[1:]))


def fine_gain_ratio(table):
    """Gain per code from 192 to 255 over the mean gain from 64 to 192, furthest from 1."""
    ratios = []
    for coarse in FINE_COARSE:
        mean_gain = (table[(coarse, 192)] - table[(coarse, 64)]) / 128
        if mean_gain <= 0:
            raise ValueError(f"fine gain from 64 to 192 at coarse {coarse} is not positive")
        ratios.append((table[(coarse, 255)] - table[(coarse, 192)]) / 63 / mean_gain)
    return max(ratios, key=lambda ratio: abs(ratio - 1.0))


def range_figures(tables):
    """Ends and overlaps of both bands from tables that hold at least range_points(), in GHz and MHz."""
    _check(tables, range_points())
    low, high = tables["lb"], tables["hb"]
    return {
        "f_low_ghz": min(low.values()) / 1e9,
        "f_high_ghz": max(high.values()) / 1e9,
        "overlap_mhz": (max(low.values()) - min(high.values())) / 1e6,
        "step_overlap_mhz": min(step_overlap_hz(low), step_overlap_hz(high)) / 1e6,
    }


def summarize(tables):
    """Figures of the dco bench from the frequency tables of both bands, in GHz, MHz and %."""
    _check(tables, required_points())
    low, high = tables["lb"], tables["hb"]
    return range_figures(tables) | {
        "lb_min_ghz": min(low.values()) / 1e9,
        "lb_max_ghz": max(low.values()) / 1e9,
        "hb_min_ghz": min(high.values()) / 1e9,
        "hb_max_ghz": max(high.values()) / 1e9,
        "coarse_step_max_pct": max(coarse_step_pct(low), coarse_step_pct(high)),
        "fine_range_min_pct": min(fine_range_pct(low), fine_range_pct(high)),
        "fine_min_step_mhz": min(fine_min_step_hz(low), fine_min_step_hz(high)) / 1e6,
        "fine_gain_ratio": max((fine_gain_ratio(low), fine_gain_ratio(high)), key=lambda r: abs(r - 1.0)),
    }
