from dataclasses import dataclass, field, replace

import numpy as np

from adpll import dco_rise, dco_table, deck, fine_step, fits, measure
from adpll.bench_env import BenchError, cpu_seconds
from adpll.model import T_REF, Params, tdc_line

DIVIDER_RATIO = 32

# FINE DAC STEPS
# Each band's cells are fitted at one coarse code, the one that calibration would pick for the middle
# of the ratios that the band reaches at fine 128, or at the lock code's where the bench knows it.
STEP_RATIOS = range(20, 33)

# RING FIT
# One TDC runs its ring with 32 stages and then with 16, and each length is timed over whole periods.
# The first 32-stage period already matches the later ones within 0.01 %, so it is timed from the
# enable on, and the 16-stage ring after a settling time past the switch. The slowest 32-stage ring
# by corner, with margin, sets when the length changes.
RING_ENABLE = 0.1e-9
RING_SETTLE = 1.2e-9
RING_PERIODS = 1
RING_SLOWEST = {"slow": 220e6, "tt": 300e6, "fast": 380e6}
RING_STEP = 10e-12


@dataclass
class Blocks:
    params: Params
    tdc: dict                               # fits.fit_tdc at this corner
    divider: dict                           # fits.fit_divider at 3.2 GHz
    bands: dict = field(default_factory=dict)  # band to the warm states and runs of its table fit so far
    boundaries: dict = field(default_factory=dict)  # band to the judged steps of its cell fit
    reads: dict = field(default_factory=dict)  # band to its frequencies at dco_rise.READS_S after enable


def fit_rings(bench):
    """Frequencies of the TDC ring with 32 and 16 stages."""
    slowest = RING_SLOWEST.get(bench.corner, min(RING_SLOWEST.values()))
    switch = RING_ENABLE + (RING_PERIODS + 1) / slowest
    stop = switch + RING_SETTLE + (RING_PERIODS + 1) / (1.5 * slowest)
    ports = deck.subckt_ports((deck.ROOT / "spice" / "tdc.sp").read_text(), "tdc")
    nodes = {"ref": "low", "div": "low", "ring_en": "en", "ring_half": "half", "ckr": "ckr", "ring_out": "ring",
             "vdd": "vdd", "vss": "0"}
    nodes.update({f"t{stage}": f"t{stage}" for stage in range(32)})
    lines = [f"tdc rings at {bench.corner}", bench.includes(), deck.block_levels(), "vdd vdd 0 {vdd}", "vlow low 0 0",
             f"ven ensource 0 pwl(0 0 {RING_ENABLE:.4e} 0 {RING_ENABLE + 50e-12:.4e} {{vdd}})", "ren ensource en 200",
             f"vhalf halfsource 0 pwl(0 0 {switch:.4e} 0 {switch + 50e-12:.4e} {{vdd}})", "rhalf halfsource half 200",
             deck.instance("xtdc", "tdc", ports, nodes),
             "xwring ring 0 cparasitic c=10f", "xwckr ckr 0 cparasitic c=50f"]
    lines += [f"xwt{stage} t{stage} 0 cparasitic c=5f" for stage in range(32)]

    def text(options):
        control = [f".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
                   "set wr_vecnames", "save v(ring)", f"tran {RING_STEP:.4e} {stop:.4e} 0 {RING_STEP:.4e}",
                   "wrdata rings.dat v(ring)", "quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    deck.run_by_sources(bench, text, "rings")
    data = deck.wrdata(bench, "rings.dat")
    try:
        rises = measure.crossings(data["time"], data["v(ring)"], bench.vdd / 2, "rise")
    except ValueError as error:
        raise BenchError(f"tdc ring: {error}") from None
    frequencies = {}
    for name, start, end in (("long", RING_ENABLE, switch), ("short", switch + RING_SETTLE, stop)):
        edges = rises[(rises >= start) & (rises <= end)]
        if edges.size < RING_PERIODS + 1:
            raise BenchError(f"tdc ring ({name}): {edges.size} rising edges between {start * 1e9:.2f} and "
                             f"{end * 1e9:.2f} ns, {RING_PERIODS + 1} needed")
        frequencies[name] = (edges.size - 1) / (edges[-1] - edges[0])
    return frequencies


def refdtc_steps(bench, t_res, log):
    try:
        from adpll import refdtc_fit
    except ImportError:
        log(f"refdtc: no fit of the circuit yet, steps taken as t_res/8 = {t_res / 8 * 1e12:.2f} ps")
        return np.arange(16) * t_res / 8
    try:
        delays = np.asarray(refdtc_fit.fit(bench), dtype=float)
    except (RuntimeError, ValueError, OSError) as error:
        raise BenchError(f"refdtc fit: {error}") from None
    if delays.shape != (16,) or not np.all(np.isfinite(delays)):
        raise BenchError(f"refdtc fit gave {delays!r}, not 16 delays")
    log(f"refdtc: steps from the circuit, {np.round(np.diff(delays) * 1e12, 2).tolist()} ps")
    return delays - delays[0]


def tdc_shape(tdc):
    """Tap spacings and first-tap lead of the fitted line, from its tap arrivals and lock taps."""
    try:
        return tdc_line(tdc["arrivals"], tdc["step"], tdc["thresholds"], tdc["refbuf_delay"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"tdc fit: {error!r}") from None


def timed(log, label, work):
    before = cpu_seconds()
    value = work()
    log(f"{label}: {cpu_seconds() - before:.1f} s CPU")
    return value


def step_coarse(table, ratios=STEP_RATIOS):
    """Coarse code whose fine 128 lies nearest the middle of the ratios that the band reaches there."""
    column = np.array([table.frequency(coarse, dco_table.MID_FINE) for coarse in range(dco_table.CODES)])
    targets = sorted(ratio / T_REF for ratio in ratios)
    reached = [target for target in targets if column.min() <= target <= column.max()]
    if not reached:
        reached = [min(targets, key=lambda target: max(column.min() - target, target - column.max()))]
    return int(np.argmin(np.abs(column - np.median(reached))))


def fit_steps(bench, band, log, bias, coarse):
    """The band's cell fit at the coarse code, warmed up in its own deck."""
    return timed(log, f"fit dco_{band} fine cells", lambda: fine_step.fit_cells(bench, band, coarse, log, bias=bias))


def fit_bias(bench, band, log):
    """Norton equivalent of the bias outputs that the band's table and step decks take."""
    bias = timed(log, f"fit dco_{band} bias equivalent", lambda: dco_table.bias_equivalent(bench, band))
    log(f"dco_{band}: bias equivalent, {bias}")
    return bias


def fit_rise(bench, band, table, log):
    """The band's frequency after enable at its step_coarse code and fine 128, on the bias cell."""
    code = (step_coarse(table), dco_table.MID_FINE)
    return timed(log, f"fit dco_{band} rise after enable",
                 lambda: dco_rise.measure_rise(bench, band, code, table.frequency(*code), log))


def fit_blocks(bench, log, fine_bands=("lb", "hb"), whole_runs=False, equivalent=True, rise_bands=()):
    """Every block fit at the bench's corner, and the model's parameters made from them.

    With equivalent the DCO fits take the bias cell's Norton equivalent (dco_table.bias_equivalent),
    and without it the bias cell itself.

    A band in rise_bands gets its frequency after enable (fit_rise), and the others are taken as
    settled from their enable on.

    A band left out of fine_bands is fitted at fine 128 only and gets no fine steps, for a model
    run that never moves its fine code. With whole_runs its points at fine 128 come from the runs
    of the whole table's fit (dco_table.bank_runs), so they are those of the whole fit bit for bit
    and finish_band can add the fine curve and steps later.
    """
    tables, steps, bands, boundaries, rises, reads = {}, {}, {}, {}, {}, {}
    for band in ("lb", "hb"):
        moving = band in fine_bands
        states, done = {}, {}
        bias = fit_bias(bench, band, log) if equivalent else None
        runs = dco_table.bank_runs() if whole_runs and not moving else None
        tables[band] = timed(log, f"fit dco_{band} table", lambda: dco_table.fit_band(
            bench, band, log, fine_curve=moving, states=states, runs=runs, done=done, bias=bias)[0])
        bands[band] = {"states": states, "done": done, "bias": bias}
        if moving:
            steps[band], boundaries[band] = fit_steps(bench, band, log, bias, step_coarse(tables[band]))
        if band in rise_bands:
            rises[band], reads[band] = fit_rise(bench, band, tables[band], log)
    tdc = timed(log, "fit tdc", lambda: fits.fit_tdc(bench))
    t_res = tdc["step"]
    divider = timed(log, "fit divider", lambda: fits.fit_divider(bench, DIVIDER_RATIO / T_REF))
    rings = timed(log, "fit tdc rings", lambda: fit_rings(bench))
    refdtc = timed(log, "fit refdtc", lambda: refdtc_steps(bench, t_res, log))
    bins, offset = tdc_shape(tdc)
    log(f"tdc: step {t_res * 1e12:.2f} ps, bins {np.round(bins * 1e12, 1).tolist()} ps, CKR "
        f"{tdc['ckr_delay'] * 1e9:.3f} ns after the reference, rings {rings['long'] / 1e6:.1f} and "
        f"{rings['short'] / 1e6:.1f} MHz")
    log(f"divider: {divider['delay'] * 1e12:.1f} ps from the counted DCO edge ({divider['steady_delay'] * 1e12:.1f} ps "
        f"within one prescaler cycle, which the model takes), high for {divider['high']} DCO cycles")
    params = Params(dco=tables, tdc_bins=bins, tdc_offset_s=offset, ring32_hz=rings["long"],
                    ring16_hz=rings["short"], refdtc_s=refdtc,
                    divider_delay_s=divider["steady_delay"], ckr_delay_s=tdc["ckr_delay"],
                    div_high_s=divider["high"] / (DIVIDER_RATIO / T_REF), fine_steps=steps, dco_rise=rises)
    return Blocks(params, tdc, divider, bands, boundaries, reads)


def finish_band(bench, blocks, band, log, coarse=None):
    """The blocks with the band's whole table and its fine steps, from the runs its fit has not made yet.

    The band's table so far must come from fit_blocks with whole_runs, so the whole table is the one
    that fit_blocks would fit in full: the same runs, from the same warm states. The cells are fitted
    at the coarse code given, which is the lock code's, or else at step_coarse of the whole table.
    """
    table = blocks.params.dco[band]
    if isinstance(table, dco_table.DcoTable) and band in blocks.params.fine_steps:
        return blocks
    work = blocks.bands.get(band)
    if work is None or not set(dco_table.bank_runs()) <= set(work["done"]):
        raise BenchError(f"the dco_{band} table was not fitted from whole runs, so it cannot be finished")
    table = timed(log, f"fit dco_{band} table, the rest", lambda: dco_table.fit_band(
        bench, band, log, states=work["states"], done=work["done"], bias=work["bias"])[0])
    coarse = step_coarse(table) if coarse is None else coarse
    steps, judged = fit_steps(bench, band, log, work["bias"], coarse)
    params = replace(blocks.params, dco=dict(blocks.params.dco, **{band: table}),
                     fine_steps=dict(blocks.params.fine_steps, **{band: steps}))
    return replace(blocks, params=params, boundaries=dict(blocks.boundaries, **{band: judged}))


def fit_params(bench, log, fine_bands=("lb", "hb"), equivalent=True):
    """The model's parameters from the block fits at the bench's corner."""
    return fit_blocks(bench, log, fine_bands, equivalent=equivalent).params
