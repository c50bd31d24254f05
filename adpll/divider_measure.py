"""Cycle counts and delays of the feedback divider."""

import numpy as np

from adpll.measure import crossings


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array of edge times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a time that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def cycle_counts(input_edges, output_edges):
    """Input edges in each half-open interval (out[k], out[k+1]] of two output edges."""
    input_edges = _times(input_edges, "input_edges")
    output_edges = _times(output_edges, "output_edges")
    if output_edges.size < 2:
        raise ValueError(f"{output_edges.size} output edges, at least 2 are needed")
    if input_edges.size == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise ValueError("the input edges do not span the output edges")
    positions = np.searchsorted(input_edges, output_edges, side="right")
    return np.diff(positions)


def count_errors(counts, expected):
    """Number of counts that differ from expected; an empty list is an error."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no counts to judge")
    return int(np.count_nonzero(counts != expected))


def launch_delays(input_edges, launch_edges, output_edges):
    """For each output edge, its time after the input edge that launched it.

    The launching input edge is the last input edge before the last launch edge
    (a prescaler state change) that precedes the output edge.
    """
    input_edges = _times(input_edges, "input_edges")
    launch_edges = _times(launch_edges, "launch_edges")
    output_edges = _times(output_edges, "output_edges")
    if output_edges.size == 0:
        raise ValueError("no output edges")
    delays = []
    for edge in output_edges:
        launch = np.searchsorted(launch_edges, edge, side="left") - 1
        if launch < 0:
            raise ValueError(f"no launch edge before the output edge at {edge:.4e} s")
        source = np.searchsorted(input_edges, launch_edges[launch], side="left") - 1
        if source < 0:
            raise ValueError(f"no input edge before the launch edge at {launch_edges[launch]:.4e} s")
        delays.append(edge - input_edges[source])
    return np.array(delays)


def transitions(t, v, level, start=0.0):
    """Number of crossings of level, either way, after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least 2 long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    if t[-1] <= start:
        raise ValueError(f"the waveform ends at {t[-1]:.4e} s, before {start:.4e} s")
    keep = t >= start
    above = v[keep] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def differential_transitions(t, v, band, start=0.0):
    """Moves of a differential signal from above +band to below -band or back, after start.

    A signal that stays inside the band, or rings inside it, makes none.
    """
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    transitions(t, v, 0.0, start)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)[t >= start]
    side = np.where(v > band, 1, np.where(v < -band, -1, 0))
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))


def program(ratio):
    """Program and swallow words of a ratio, P - 1 in 3 bits and S in 2 bits."""
    p, s = divmod(int(ratio), 4)
    if not 20 <= ratio <= 32:
        raise ValueError(f"ratio {ratio} is outside 20 to 32")
    return p - 1, s


def restart_cycles(ratio):
    """Input cycles from the prescaler edge that samples the fall of restart to the one that launches div.

    The two retiming flops hold the load for one more edge, and while restart is high the
    counters keep mc at (S not zero), so the prescaler divides by 5 for the two periods
    after the sampling edge when S is not zero.
    """
    _, s = program(ratio)
    return int(ratio) + (2 if s else 0)


def restart_count(input_edges, prescaler_edges, release, div_edge, ratio):
    """Slip and count of the first div edge after restart falls at release.

    The launching prescaler edge is the last one before div_edge. The edge that sampled the
    release is P edges before it, and the slip is its index less that of the first edge
    after release (0 or 1 when the setup window is met either way). The count is the input
    cycles between the sampling and launching edges.
    """
    input_edges = _times(input_edges, "input_edges")
    prescaler_edges = _times(prescaler_edges, "prescaler_edges")
    p = program(ratio)[0] + 1
    first = int(np.searchsorted(prescaler_edges, release, side="right"))
    launch = int(np.searchsorted(prescaler_edges, div_edge, side="left")) - 1
    if first >= prescaler_edges.size:
        raise ValueError(f"no prescaler edge after the release at {release:.4e} s")
    if launch < 0 or launch < first:
        raise ValueError(f"no prescaler edge between the release and the div edge at {div_edge:.4e} s")
    sample = launch - p
    if sample < 0:
        raise ValueError("the div edge comes fewer than P prescaler edges after the first edge")
    cycles = cycle_counts(input_edges, prescaler_edges[[sample, launch]])[0]
    return sample - first, int(cycles)


def restart_error(slip, cycles, ratio):
    """True when the first div edge is not P prescaler edges and the designed count after the sampling edge."""
    return slip not in (0, 1) or cycles != restart_cycles(ratio)


def high_times(t, v, level):
    """Durations from each rising crossing of level to the next falling one."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    durations = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            durations.append(later[0] - rise)
    return np.array(durations)
