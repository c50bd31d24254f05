#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import bench_env, deck, measure, ngspice, refdtc_fit, tdc_measure  # noqa: E402

# SWEEP SETTINGS
# ref stays high for 2.5 ns and div for 2.2 ns, longer than the line at slow, as at a 5 ns cycle.
# The 4.4 ns cycle only shortens the rest after the falling div edge has left the line, and still
# leaves every tap 2.2 ns at rest before the next rising edge. Shorter cycles moved the codes of
# points that the flops resolve late.
PERIOD = 4.4e-9
REF_HIGH = 2.5e-9
DIV_HIGH = 2.2e-9
FIRST_EDGE = 5e-9
LAST_SETTLE = 7.5e-9
EDGE = 50e-12
OFFSETS = np.arange(400e-12, -400e-12 - 1e-15, -16e-12)
# div is launched this much after ref at the sources, so that the refbuf delay is roughly taken out
REFBUF_DELAY = 200e-12
SWEEP_STEP = "20p"
COARSE_MAX_STEP = "20p"
FINE_MAX_STEP = "20p"
REFERENCE_PERIOD = 10e-9
QUIET = 1e-9

# LOCK WINDOW
# With the dither on the loop sits on codes 15 to 18. The edges of codes 14 to 18 are refined
# to a tenth of a step.
LOCK_LEVELS = range(13, 19)
FINE_FRACTION = 0.1

# RING SETTINGS
# Both rings hold their period from the first cycle after enable. The stops leave three rising
# edges of ring_out after the settle at slow, where the 32-stage ring runs near 3.9 ns a cycle.
RING_ENABLE = 1e-9
RING_SETTLE = 2e-9
RING32_STOP = 14e-9
RING16_STOP = 10e-9
RING_STEP = "10p"

CONTROL_OHMS = 200
SOURCE_OHMS = 50
TAP_LOAD = "5f"
CKR_LOAD = "50f"
RING_LOAD = "10f"

TAPS = " ".join(f"t{k}" for k in range(31, -1, -1))


def pwl(edges, vdd):
    """Square wave from (rise, fall) time pairs with EDGE-long ramps."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}", f"{fall:.5e} {vdd}", f"{fall + EDGE:.5e} 0"]
    return " ".join(points)


def common(title, bench, ring_en, ring_half):
    return [
        title,
        bench.includes().rstrip(),
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vtdc vtdc 0 {vdd}",
        "",
        "* CONTROLS",
        f"vring_en ring_en_drive 0 {ring_en}",
        f"rring_en ring_en_drive ring_en {CONTROL_OHMS}",
        f"vring_half ring_half_drive 0 {ring_half}",
        f"rring_half ring_half_drive ring_half {CONTROL_OHMS}",
        "vdither dither_drive 0 dc 0",
    ] + [f"rd{bit} dither_drive d{bit} {CONTROL_OHMS}" for bit in range(4)] + [
        "",
        "* DEVICE UNDER TEST",
        f"xtdc ref div ring_en ring_half d3 d2 d1 d0 ckr ring_out {TAPS} vtdc 0 tdc",
        "",
        "* LOADS",
        f"xckr_load ckr 0 cparasitic C={CKR_LOAD}",
        f"xring_load ring_out 0 cparasitic C={RING_LOAD}",
    ] + [f"xt{k}_load t{k} 0 cparasitic C={TAP_LOAD}" for k in range(32)]


def sweep_deck(bench, offsets, name, max_step, options=""):
    vdd = bench.vdd
    ref_edges, div_edges = [], []
    for index, offset in enumerate(offsets):
        start = FIRST_EDGE + index * PERIOD
        ref_edges.append((start, start + REF_HIGH))
        launch = start + offset + REFBUF_DELAY
        div_edges.append((launch, launch + DIV_HIGH))
    stop = FIRST_EDGE + (len(offsets) - 1) * PERIOD + LAST_SETTLE + QUIET
    lines = common(f"tdc bench, {name}", bench, "dc 0", "dc 0")
    lines += [
        "",
        "* STIMULI",
        f"vref ref_source 0 pwl({pwl(ref_edges, vdd)})",
        f"rref ref_source ref_pad {SOURCE_OHMS}",
        "xrefbuf ref_pad ref vdd 0 refbuf",
        f"vdiv div_source 0 pwl({pwl(div_edges, vdd)})",
        f"rdiv div_source div {SOURCE_OHMS}",
        "",
        f".options method=trap {options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div) v(ckr) " + " ".join(f"v(t{k})" for k in range(32)) + " i(vtdc)",
        f"tran {SWEEP_STEP} {stop:.5e} 0 {max_step}",
        f"wrdata {name}.txt v(ref) v(div) v(ckr) " + " ".join(f"v(t{k})" for k in range(32)) + " i(vtdc)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_deck(bench, half, name, options=""):
    vdd = bench.vdd
    enable = f"pwl(0 0 {RING_ENABLE:.4e} 0 {RING_ENABLE + EDGE:.4e} {vdd})"
    lines = common(f"tdc bench, ring of {16 if half else 32}", bench, enable, f"dc {vdd * half}")
    lines += [
        "",
        "* STIMULI",
        "vref ref 0 dc 0",
        "vdiv div 0 dc 0",
        "",
        f".options method=trap {options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ring_out)",
        f"tran {RING_STEP} {RING16_STOP if half else RING32_STOP:.4e}",
        f"wrdata {name}.txt v(ring_out)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(path, vdd, count):
    """Offsets at the block pins, codes read on the falling CKR edge, and the supply current at 100 MHz.

    The charge of one cycle comes from the sweep and the static current from the idle tail, so the
    current is the one the block draws at the reference rate, not at the sweep's.
    """
    data = ngspice.read_wrdata(path)
    t = data[:, 0]
    ref, div, ckr = data[:, 1], data[:, 2], data[:, 3]
    taps = data[:, 4:36].T
    supply = data[:, 36]
    level = vdd / 2
    offset, ref_edges = tdc_measure.offsets(t, ref, div, level, count)
    rising = measure.crossings(t, ckr, level, "rise")
    falling = measure.crossings(t, ckr, level, "fall")
    samples = []
    for edge in ref_edges:
        after = rising[rising > edge]
        if after.size == 0 or after[0] - edge > PERIOD / 2:
            raise ValueError(f"no CKR edge within half a period of the ref edge at {edge:.4e} s")
        sample = falling[falling > after[0]]
        if sample.size == 0:
            raise ValueError(f"no falling CKR edge after {after[0]:.4e} s")
        samples.append(sample[0])
    code = tdc_measure.ones_at(t, taps, samples, level)
    window = (t >= ref_edges[0]) & (t <= ref_edges[-1])
    idle = t >= t[-1] - QUIET / 2
    if np.count_nonzero(window) < 2 or np.count_nonzero(idle) < 2:
        raise ValueError("too few points in the sweep window or the idle tail")
    charge = -np.trapezoid(supply[window], t[window]) / (count - 1)
    static = -np.trapezoid(supply[idle], t[idle]) / (t[idle][-1] - t[idle][0])
    current = (charge - static * PERIOD) / REFERENCE_PERIOD + static
    return offset, code, current


def sweep(bench, offsets, name, max_step):
    deck.run_by_sources(bench, lambda options: sweep_deck(bench, offsets, name, max_step, options), name)
    return read_sweep(bench.workdir / f"{name}.txt", bench.vdd, len(offsets))


def main():
    started = time.monotonic()
    try:
        bench = bench_env.from_environment("tdc")
    except bench_env.BenchError as error:
        sys.exit(str(error))
    workdir = bench.workdir

    # COARSE SWEEP
    try:
        offset, code, current = sweep(bench, OFFSETS, "tdc_sweep", COARSE_MAX_STEP)
        lsb = tdc_measure.step(offset, code)
        zero = tdc_measure.code_at_zero(offset, code)
    except (OSError, RuntimeError, ValueError, bench_env.BenchError) as error:
        sys.exit(f"tdc bench: sweep: {error}")

    # LOCK WINDOW
    # Source offsets follow the pin offsets with the skew of the coarse sweep.
    try:
        wanted = tdc_measure.fine_offsets(offset, code, LOCK_LEVELS, FINE_FRACTION * lsb)
        skew = float(np.mean(OFFSETS - offset))
        fine_offset, fine_code, _ = sweep(bench, wanted + skew, "tdc_fine", FINE_MAX_STEP)
    except (OSError, RuntimeError, ValueError, bench_env.BenchError) as error:
        sys.exit(f"tdc bench: lock window: {error}")
    every_offset = np.concatenate([offset, fine_offset])
    every_code = np.concatenate([code, fine_code])
    (workdir / "tdc_codes.csv").write_text(
        "offset_ps,code\n" + "".join(f"{o * 1e12:.2f},{c}\n" for o, c in sorted(zip(every_offset, every_code))))
    try:
        errors = tdc_measure.monotonic_errors(every_offset, every_code)
        widths = tdc_measure.bin_widths(every_offset, every_code)
        linearity = tdc_measure.dnl(offset, code, lsb)
    except ValueError as error:
        sys.exit(f"tdc bench: sweep: {error}")
    window = [level for level in range(LOCK_LEVELS[0] + 1, LOCK_LEVELS[-1] + 1)]
    missing = [level for level in window if level not in widths]
    if missing:
        sys.exit(f"tdc bench: lock window: codes {missing} have no measured width")
    lock_dnl = max(abs(widths[level][0] / lsb - 1) for level in window)
    lock_resolution = max(widths[level][1] for level in window) / lsb
    print("bin widths (code, width ps, +- ps, DNL lsb):")
    for level, (width, uncertainty) in sorted(widths.items()):
        print(f"  {level:2d} {width * 1e12:7.2f} {uncertainty * 1e12:5.2f} {width / lsb - 1:+.3f}")
    (workdir / "tdc_bins.csv").write_text(
        "code,width_ps,uncertainty_ps,dnl_lsb\n"
        + "".join(f"{level},{width * 1e12:.3f},{uncertainty * 1e12:.3f},{width / lsb - 1:.4f}\n"
                  for level, (width, uncertainty) in sorted(widths.items())))

    # REFERENCE DITHER
    try:
        delays = refdtc_fit.fit(bench)
        dither = tdc_measure.dither_figures(delays, lsb)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"tdc bench: refdtc: {error}")
    print("refdtc delays (d, ps): " + " ".join(f"{d}:{value * 1e12:.2f}" for d, value in enumerate(delays)))

    # RING MODE
    rings = {}
    for half, name in ((0, "ring32"), (1, "ring16")):
        try:
            deck.run_by_sources(bench, lambda options: ring_deck(bench, half, name, options), name)
            data = ngspice.read_wrdata(workdir / f"{name}.txt")
            rings[name] = measure.frequency(data[:, 0], data[:, 1], bench.vdd / 2, settle=RING_SETTLE)
        except (OSError, RuntimeError, ValueError, bench_env.BenchError) as error:
            sys.exit(f"tdc bench: {name}: {error}")

    print(f"step_ps = {lsb * 1e12:.4g}")
    print(f"code_at_zero = {zero}")
    print(f"dnl_max_lsb = {max(abs(v) for v in linearity.values()):.4g}")
    print(f"dnl_lock_max_lsb = {lock_dnl:.4g}")
    print(f"dnl_lock_resolution_lsb = {lock_resolution:.3g}")
    print(f"monotonic_errors = {errors}")
    print(f"tdc_current_ma = {current * 1e3:.4g}")
    print(f"ring32_mhz = {rings['ring32'] / 1e6:.5g}")
    print(f"ring16_mhz = {rings['ring16'] / 1e6:.5g}")
    print(f"dtc_step_ps = {dither['step_ps']:.4g}")
    print(f"dtc_step_lsb = {dither['step_lsb']:.4g}")
    print(f"dtc_step_error_pct = {dither['step_error_pct']:.3g}")
    print(f"dtc_monotonic_errors = {dither['monotonic_errors']}")
    print(f"dtc_span_steps = {dither['span_steps']:.4g}")
    print(f"cpu_s = {bench_env.cpu_seconds():.1f}")
    print(f"bench time: {(time.monotonic() - started) / 60:.3g} minutes")


if __name__ == "__main__":
    main()
