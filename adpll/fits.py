"""Transistor TDC and divider fits at one corner, and the loop decks' figures from the block fits."""

import math

import numpy as np

from adpll import measure
from adpll.bench_env import BenchError
from adpll.deck import (CODE_DRIVE_OHMS, F_OUT, POWER_RAMP_S, POWER_UP_STEPS, RATIO, ROOT, STEPS_PER_PERIOD, T_REF,
                        THERM, block_levels, instance, power_up, run, run_by_sources, subckt_ports, wrdata)

# FIT SETTINGS
FINE_CODES = (0, 64, 128, 192, 255)     # points of run a's behavioural fine curve
KDCO_SPAN = 16
TDC_LAUNCH = 0.2e-9
TDC_RUN = 2.5e-9                        # after the launch, for the slowest line and flop at slow
THRESHOLD_ONES = (16, 17)               # the word's taps about the lock code, one of each parity
THRESHOLD_RESOLUTION_S = 0.5e-12        # a tenth of the refdtc step that dithers the lock phase
THRESHOLD_SEARCH = 4                    # steps that a first guess may miss by
DIV_PERIODS = 60                        # input periods after restart, past the first divider edge's fall
DIV_POWER_UP_STEPS = POWER_UP_STEPS[1:]


def fit_tdc(bench):
    """Stage delays of the TDC line from one divider edge, the reference buffer's delay, and the
    leads at which the lock taps are taken.

    The arrivals of the taps give the line, but a flop takes a rising tap later than a falling one,
    so the thresholds of the word alternate in width beyond what the arrivals show (17.5 and 32.5 ps
    at fast against 27.2 and 22.7 ps of arrivals). The leads at which the word gains its 16th and
    17th one, an odd and an even tap, are found by bisection on the divider edge, and set the
    sampling offset of each tap of their parity.
    """
    launch = TDC_LAUNCH
    lines = [f"tdc fit at {bench.corner}", bench.includes(), block_levels(),
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vlow low 0 0",
             f"vref refsource 0 pwl(0 0 {launch:.4e} 0 {launch + 100e-12:.4e} {{vdd}})", "rref refsource ref 50",
             "rdiv divsource div 50",
             "xref ref refi vdd 0 refbuf",
             tdc_instance(),
             "xwref refi 0 cparasitic c=20f", "xwdiv div 0 cparasitic c=15f", "xwckr ckr 0 cparasitic c=30f",
             "xwring ring 0 cparasitic c=10f"]
    lines += [f"xw{name} {name} 0 cparasitic c=30f" for name in THERM]
    source_line = lines.index("rdiv divsource div 50")
    taps = [f"v(xtdc.n{stage})" for stage in range(32)]
    words = [f"v({name})" for name in THERM]
    stop = launch + TDC_RUN

    def deck(name, later, saves):
        start = launch + later
        source = f"vdiv divsource 0 pwl(0 0 {start:.6e} 0 {start + 40e-12:.6e} {{vdd}})"
        body = "\n".join(lines[:source_line] + [source] + lines[source_line:])

        def make(options):
            control = [f".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
                       "set wr_vecnames", f"save {' '.join(saves)}", f"tran 2e-12 {stop:.4e} 0 2e-12",
                       f"wrdata {name}.dat {' '.join(saves)}", "quit", ".endc", ".end"]
            return body + "\n" + "\n".join(control) + "\n"
        run_by_sources(bench, make, name)
        return wrdata(bench, f"{name}.dat")

    data = deck("tdc_fit", 0.0, ["v(refsource)", "v(refi)", "v(div)", "v(ckr)"] + taps + words)
    time = data["time"]
    half = bench.vdd / 2
    try:
        arrivals = []
        for tap in taps:
            both = np.concatenate([measure.crossings(time, data[tap], half, "rise"),
                                   measure.crossings(time, data[tap], half, "fall")])
            both = both[both > launch]
            if both.size == 0:
                raise ValueError(f"{tap} never switched")
            arrivals.append(both.min())
        reference = measure.crossings(time, data["v(refsource)"], half, "rise")[0]
        buffered = measure.crossings(time, data["v(refi)"], half, "rise")
        buffered = buffered[buffered > reference][0]
        launched = measure.crossings(time, data["v(div)"], half, "rise")[0]
        clocked = measure.crossings(time, data["v(ckr)"], half, "rise")[0]
    except (ValueError, IndexError) as error:
        raise BenchError(f"tdc fit: {error}") from None
    step_s = float(np.polyfit(np.arange(32), arrivals, 1)[0])
    if not 5e-12 < step_s < 100e-12:
        raise BenchError(f"tdc step of {step_s * 1e12:.1f} ps")
    code = thermometer_code({name: data[f"v({name})"][-1] for name in THERM}, bench.vdd)
    lead = buffered - launched
    # The behavioural TDC reads 16 + floor((lead + skew) / step); the skew puts the measured
    # code in the middle of its bin.
    skew = (code - 15.5) * step_s - lead

    # LOCK TAPS
    # A later divider edge is a smaller lead. The first guess of each threshold takes the code read
    # in the middle of its bin and the arrivals' spacing.
    reached = np.asarray(arrivals) - arrivals[0] + step_s
    read = {0.0: {item: data[f"v({item})"][-1] for item in THERM}}

    def reaches(later, ones):
        """Whether the word holds ones ones with the divider edge later by later: its tap ones - 1 is
        high. None while that tap's flop is still deciding at the end of the run."""
        later = round(later, 15)
        if later not in read:
            run = deck(f"tdc_threshold_{len(read)}", later, words)
            read[later] = {item: run[f"v({item})"][-1] for item in THERM}
        level = read[later][f"t{ones - 1}"]
        if 0.1 * bench.vdd < level < 0.9 * bench.vdd:
            return None
        return bool(level > bench.vdd / 2)

    thresholds = {}
    for ones in THRESHOLD_ONES:
        guess = (reached[code - 1] + reached[code]) / 2 - reached[ones - 1]
        early, late = guess - step_s / 2, guess + step_s / 2
        for _ in range(THRESHOLD_SEARCH):
            if reaches(early, ones) is not False:
                break
            early -= step_s
        for _ in range(THRESHOLD_SEARCH):
            if reaches(late, ones) is not True:
                break
            late += step_s
        if reaches(early, ones) is False or reaches(late, ones) is True:
            raise BenchError(f"tdc fit: no divider edge within {THRESHOLD_SEARCH} steps reads {ones} ones")
        early = max(value for value in read if value <= late and reaches(value, ones) is True) \
            if reaches(early, ones) is True else early
        late = min(value for value in read if value >= early and reaches(value, ones) is False) \
            if reaches(late, ones) is False else late
        # A flop still deciding at the end is taken at its threshold; else bisect.
        while late - early > THRESHOLD_RESOLUTION_S:
            if reaches(early, ones) is None:
                late = early
            elif reaches(late, ones) is None:
                early = late
            else:
                middle = (early + late) / 2
                if reaches(middle, ones) is not False:
                    early = middle
                else:
                    late = middle
        thresholds[ones] = float(lead - (early + late) / 2)
    return {"step": step_s, "refbuf_delay": float(buffered - reference), "ckr_delay": float(clocked - reference),
            "code": code, "lead": float(lead), "skew": float(skew), "arrivals": [float(value) for value in arrivals],
            "thresholds": thresholds, "threshold_runs": len(read) - 1}


def thermometer_code(levels, vdd):
    """Ones among the TDC outputs at the end of the run, each of which must have resolved."""
    open_outputs = [name for name, level in levels.items() if 0.1 * vdd < level < 0.9 * vdd]
    if open_outputs:
        raise BenchError(f"tdc fit: {', '.join(open_outputs)} not resolved at the end of the run")
    return sum(int(level > vdd / 2) for level in levels.values())


def tdc_instance():
    nodes = {"ref": "refi", "div": "div", "ring_en": "low", "ring_half": "low", "ckr": "ckr", "ring_out": "ring",
             "vdd": "vdd", "vss": "0"}
    nodes.update({name: name for name in THERM})
    ports = subckt_ports((ROOT / "spice" / "tdc.sp").read_text(), "tdc")
    return instance("xtdc", "tdc", ports, nodes)


def fit_divider(bench, frequency):
    """Delay from the mux input edge that completes the count to the divider edge, and the pulse width."""
    period = 1 / frequency
    release = 10 * period + 0.3 * period
    stop = release + DIV_PERIODS * period

    def deck(rest):
        if rest:
            sources = [f"vcc vcc 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vcc}})",
                       f"vdd vdd 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vdd}})",
                       "vinp sp 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vcc-0.3}})".format(POWER_RAMP_S=POWER_RAMP_S),
                       "vinn sn 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vcc}})".format(POWER_RAMP_S=POWER_RAMP_S),
                       "vrestart restartsource 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vdd}})".format(POWER_RAMP_S=POWER_RAMP_S)]
        else:
            sources = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
                       f"vinp sp 0 pulse({{vcc-0.3}} {{vcc}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
                       f"vinn sn 0 pulse({{vcc}} {{vcc-0.3}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})",
                       f"vrestart restartsource 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 40e-12:.4e} 0)"]
        return "\n".join([bench.includes(), block_levels()] + sources + [
            "rinp sp hbp 50", "rinn sn hbn 50",
            f"rrestart restartsource restart {CODE_DRIVE_OHMS}",
            f"rpm2 vdd pm1_2 {CODE_DRIVE_OHMS}", f"rpm1 vdd pm1_1 {CODE_DRIVE_OHMS}", f"rpm0 vdd pm1_0 {CODE_DRIVE_OHMS}",
            f"rs1 s1 0 {CODE_DRIVE_OHMS}", f"rs0 s0 0 {CODE_DRIVE_OHMS}",
            "xbias vdd ibm ibd vcc vcc vcc vcc vcc vcc vcc 0 bias",
            "xmux vcc vcc hbp hbn vdd ibm muxp muxn vcc vdd 0 dcomux",
            "xdiv muxp muxn pm1_2 pm1_1 pm1_0 s1 s0 restart ibd div pout vcc vdd 0 divider",
            "xwmp muxp 0 cparasitic c=15f", "xwmn muxn 0 cparasitic c=15f",
            "xwd div 0 cparasitic c=15f", "xwp pout 0 cparasitic c=15f",
            "xtdcload div 0 cparasitic c=10f"]) + "\n"

    # The ramp with 1 ns first steps stalled at slow, so the divider's starts with the finer ones.
    state = power_up(bench, deck(rest=True), "divider_power_up", steps=DIV_POWER_UP_STEPS)
    lines = [f"divider fit at {bench.corner}", deck(rest=False), state]
    step = period / STEPS_PER_PERIOD
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(hbp) v(hbn) v(div)", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               "wrdata divider_fit.dat v(hbp) v(hbn) v(div)", "quit", ".endc", ".end"]
    run(bench, "\n".join(lines) + "\n" + "\n".join(control) + "\n", "divider_fit")
    data = wrdata(bench, "divider_fit.dat")
    time = data["time"]
    try:
        inputs = measure.crossings(time, data["v(hbp)"] - data["v(hbn)"], 0.0, "rise")
        rises = measure.crossings(time, data["v(div)"], bench.vdd / 2, "rise")
        falls = measure.crossings(time, data["v(div)"], bench.vdd / 2, "fall")
    except ValueError as error:
        raise BenchError(f"divider: {error}") from None
    rises = rises[rises > release]
    counted = inputs[inputs > release]
    if rises.size < 1 or counted.size < RATIO:
        raise BenchError(f"divider gave {rises.size} edges after restart")
    delay = rises[0] - counted[RATIO - 1]
    first = rises[0] - (release + 20e-12)
    edge = _edge_time(time, data["v(div)"], bench.vdd, rises[0])
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("divider output never fell")
    # The model's first edge comes RATIO input edges after restart, the circuit's after its own
    # count. Whole input periods of the difference go into the model's starting count and the
    # rest into its delay. Both wait for the next input edge, half a period on average.
    wait = counted[0] - (release + 20e-12)
    first_mean = first - wait + period / 2
    lead = first_mean - (RATIO - 0.5) * period - edge / 2
    skipped = max(0, math.ceil(-lead / period))
    # Counting from the release can take in a prescaler cycle that began before it (at fast the first
    # edge came 442 ps before the 32nd input edge), so the delay between steady edges is also given
    # inside one prescaler cycle.
    return {"delay": delay, "steady_delay": delay % (4 * period), "first": first, "first_mean": first_mean,
            "model_delay": max(1e-12, lead + skipped * period),
            "count0": 1 + skipped,
            "high": int(np.clip(round((falls[0] - rises[0]) * frequency), 1, RATIO - 1)), "edge": edge}


def _edge_time(time, value, vdd, near):
    window = (time > near - 200e-12) & (time < near + 200e-12)
    try:
        low = measure.crossings(time[window], value[window], 0.1 * vdd, "rise")
        high = measure.crossings(time[window], value[window], 0.9 * vdd, "rise")
    except ValueError:
        return 40e-12
    if low.size == 0 or high.size == 0:
        return 40e-12
    return max(10e-12, (high[0] - low[0]) / 0.8)


def loop_fit(blocks, lock):
    """Figures of the loop decks from the block fits and the RTL's calibration in the model.

    lock is a lock result of adpll.cosim_cases. Its gains are the trim's, in the filter's 2^-10 and
    2^-16 fine LSB, and the deck's filter takes them as they are.
    """
    try:
        band, coarse, fine = lock["band"], int(lock["coarse"]), float(lock["fine_mean"])
        kp, ki = int(lock["kp"]), int(lock["ki"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"calibration result not understood: {error!r}") from None
    if band not in ("lb", "hb") or band not in blocks.params.dco:
        raise BenchError(f"calibration chose band {band!r}, which has no DCO table")
    if not 0 <= coarse <= 31 or not 0 <= fine <= 255 or not math.isfinite(fine):
        raise BenchError(f"calibration gave coarse {coarse} and fine {fine}")
    if not (1 <= kp <= 1023 and 1 <= ki <= 1023):
        raise BenchError(f"the trim's gains kp {kp} and ki {ki} fall outside the loop deck's filter")
    table = blocks.params.dco[band]
    curve = [table.frequency(coarse, code) for code in range(256)]
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"fine DAC not monotonic at {band} coarse {coarse}")
    neighbour = coarse + 1 if coarse < 31 else coarse - 1
    ratio = table.frequency(neighbour, 128) / table.frequency(coarse, 128)
    kdco = table.kdco(coarse, int(round(fine)), span=KDCO_SPAN)
    step = blocks.tdc["step"]
    return {"band": band, "sel": int(band == "hb"), "coarse": coarse,
            "table": {code: curve[code] for code in FINE_CODES}, "curve": curve, "lock_code": fine,
            "kdco": kdco, "cstep": 1 - ratio ** (1 / (neighbour - coarse)), "step": step,
            "tdc": blocks.tdc, "divider": blocks.divider, "fine_steps": blocks.params.fine_steps.get(band),
            "params": blocks.params,
            "kp": kp, "ki": ki,
            "gain": 2 * kp / 1024 * kdco * T_REF / (F_OUT * step)}
