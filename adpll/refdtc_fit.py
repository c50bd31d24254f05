"""Delays of the reference dither cell at one corner, from its transistor netlist."""

from pathlib import Path

import numpy as np

from adpll import bench_env, measure, ngspice

LEVELS = 16
PERIOD = 2e-9
EDGE = 50e-12
SOURCE_OHMS = 50
TIME_STEP = "1p"
MAX_STEP = "2p"


def code_at_edge(edge):
    """Dither code at each reference edge. Edge 0 is a settling edge at d = 0."""
    return max(edge - 1, 0)


def pwl(points):
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def deck(bench):
    vdd = bench.vdd
    edges = LEVELS + 1
    reference = [(0.0, 0.0)]
    for edge in range(edges):
        start = (edge + 1) * PERIOD
        reference += [(start, 0.0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0.0)]

    # d changes while ref is low, a quarter period ahead of the next edge
    dither = []
    for bit in range(4):
        points = [(0.0, 0.0)]
        for edge in range(edges):
            change = (edge + 1) * PERIOD + 0.75 * PERIOD
            now = vdd * ((code_at_edge(edge) >> bit) & 1)
            then = vdd * ((code_at_edge(edge + 1) >> bit) & 1)
            points += [(change, now), (change + EDGE, then)]
        dither.append(f"vd{bit} d{bit} 0 pwl({pwl(points)})")
    stop = (edges + 1) * PERIOD

    lines = [
        f"refdtc delays at {bench.corner}",
        bench.includes().rstrip(),
        "",
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "",
        "* STIMULI",
        f"vref ref_source 0 pwl({pwl(reference)})",
        f"rref ref_source ref_pad {SOURCE_OHMS}",
        "xrefbuf ref_pad ref vdd 0 refbuf",
        "xwref ref 0 cparasitic C=10f",
    ] + dither + [
        "",
        "* DEVICE UNDER TEST AND THE REPLICA INPUT",
        "xdtc ref d3 d2 d1 d0 ref_d vdd 0 refdtc",
        "xrmux ref_d vdd 0 vdd r_in r_gate vdd 0 tdc_mux",
        "xrline0 r_in r0 vdd 0 tdc_inv",
        "xrload0 r0 vdd 0 tdc_load",
        "xrline1 r0 r1 vdd 0 tdc_inv",
        "xrload1 r1 vdd 0 tdc_load",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save v(ref) v(r_in)",
        f"tran {TIME_STEP} {stop:.5e} 0 {MAX_STEP}",
        "wrdata refdtc_fit.txt v(ref) v(r_in)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def delays(t, reference, replica, level):
    """Delays for d = 0 to 15 relative to d = 0, from the ref input and the replica's mux output.

    refdtc inverts, so the replica input falls on each rising ref edge.
    """
    starts = measure.crossings(t, reference, level, "rise")
    ends = measure.crossings(t, replica, level, "fall")
    if starts.size != LEVELS + 1:
        raise ValueError(f"{starts.size} rising ref edges, {LEVELS + 1} expected")
    result = []
    for start in starts:
        after = ends[(ends > start) & (ends < start + PERIOD / 2)]
        if after.size != 1:
            raise ValueError(f"{after.size} replica edges within half a period of the ref edge at {start:.4e} s")
        result.append(after[0] - start)
    result = np.array(result[1:])
    return result - result[0]


def fit(bench, workdir=None):
    """Simulate refdtc at the bench's corner and return its 16 delays relative to d = 0, in seconds."""
    workdir = Path(bench.workdir if workdir is None else workdir)
    bench_env.write_spiceinit(workdir)
    ngspice.run(deck(bench), workdir, "refdtc_fit")
    data = ngspice.read_wrdata(workdir / "refdtc_fit.txt")
    return delays(data[:, 0], data[:, 1], data[:, 2], bench.vdd / 2)
