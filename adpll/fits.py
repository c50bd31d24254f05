"""Block fits of the transistor DCO, TDC and divider at one corner."""

import math

import numpy as np

from adpll import loop_measure, measure
from adpll.bench_env import BenchError
from adpll.deck import (COARSE, CODE_DRIVE_OHMS, F_OUT, FINE, POWER_RAMP_S, RATIO, ROOT, STEPS_PER_PERIOD, T_REF,
                        THERM, WARM_UP_S, block_levels, instance, power_up, ring_kick, run,
                        subckt_ports, warm_up, wrdata)

# FIT SETTINGS
GAIN = 0.042
COARSE_PROBES = (0, 10, 20, 31)
FINE_CODES = (0, 64, 128, 192, 255)
FIT_START = 1.5e-9
PROBE_CYCLES = 5
FIT_CYCLES = 12
DIV_CYCLES = 2


def fit_dco(bench, probes, cycles, settle=FIT_START):
    """Frequencies of the transistor high-band DCO at (coarse, fine) points, loaded by the mux."""

    def deck(rest):
        if rest:
            lines = [f"vcc vcc 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vcc}})", f"vdd vdd 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vdd}})"]
        else:
            lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
        lines.append(f"ren vdd en {CODE_DRIVE_OHMS}")
        for index, (coarse, fine) in enumerate(probes):
            bits = [(coarse >> bit) & 1 for bit in range(4, -1, -1)] + [(fine >> bit) & 1 for bit in range(7, -1, -1)]
            pins = []
            for pin, bit in zip(COARSE + FINE, bits):
                lines.append(f"r{pin}_{index} {'vdd' if bit else '0'} {pin}_{index} {CODE_DRIVE_OHMS}")
                pins.append(f"{pin}_{index}")
            group, unit = divmod(index, 4)
            if unit == 0:
                lines.append(f"xbias{group} vdd ibd{group}_0 ibd{group}_1 ibd{group}_2 ibd{group}_3 "
                             f"ibm{group}_0 ibm{group}_1 ibm{group}_2 ibm{group}_3 vcc 0 bias")
            lines += [
                f"xdco{index} en {' '.join(pins)} ibd{group}_{unit} hbp{index} hbn{index} vcc vdd 0 dco_hb",
                f"xmux{index} vcc vcc hbp{index} hbn{index} vdd ibm{group}_{unit} muxp{index} muxn{index} "
                "vcc vdd 0 dcomux",
                f"xwp{index} hbp{index} 0 cparasitic c=10f",
                f"xwn{index} hbn{index} 0 cparasitic c=10f",
                f"xwmp{index} muxp{index} 0 cparasitic c=15f",
                f"xwmn{index} muxn{index} 0 cparasitic c=15f",
            ]
        for index in range(len(probes), 4 * math.ceil(len(probes) / 4)):
            group, unit = divmod(index, 4)
            lines.append(f"rspare{index}d ibd{group}_{unit} vcc 1")
            lines.append(f"rspare{index}m ibm{group}_{unit} vcc 1")
        return "\n".join([bench.includes(), block_levels()] + lines) + "\n"

    name = f"dco_fit_{probes[0][0]}_{probes[0][1]}"
    state = power_up(bench, deck(rest=True), f"{name}_power_up")
    state += "".join(ring_kick(f"xdco{index}", index) for index in range(len(probes)))
    state = warm_up(bench, deck(rest=False), state, f"{name}_warm_up", WARM_UP_S)
    saves = [f"v({node}{index})" for index in range(len(probes)) for node in ("hbp", "hbn")]
    stop = settle + (cycles + 2) / 2.3e9
    step = 1 / (STEPS_PER_PERIOD * 5.5e9)
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {' '.join(saves)}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               f"wrdata {name}.dat {' '.join(saves)}", "quit", ".endc", ".end"]
    run(bench, f"dco fit at {bench.corner}\n{deck(rest=False)}{state}" + "\n".join(control) + "\n", name)
    data = wrdata(bench, f"{name}.dat")
    frequencies = {}
    for index, point in enumerate(probes):
        try:
            frequencies[point] = measure.frequency(data["time"], data[f"v(hbp{index})"] - data[f"v(hbn{index})"],
                                                   0.0, settle=settle)
        except ValueError as error:
            raise BenchError(f"dco at coarse {point[0]} fine {point[1]}: {error}") from None
    return frequencies


def fit_tdc(bench):
    """Stage delay of the TDC line from one divider edge, and the reference buffer's delay."""
    launch = 1e-9
    lines = [f"tdc fit at {bench.corner}", bench.includes(), block_levels(),
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vlow low 0 0",
             f"vref refsource 0 pwl(0 0 {launch:.4e} 0 {launch + 100e-12:.4e} {{vdd}})", "rref refsource ref 50",
             f"vdiv divsource 0 pwl(0 0 {launch:.4e} 0 {launch + 40e-12:.4e} {{vdd}})", "rdiv divsource div 50",
             "xref ref refi vdd 0 refbuf",
             tdc_instance(),
             "xwref refi 0 cparasitic c=20f", "xwdiv div 0 cparasitic c=15f", "xwckr ckr 0 cparasitic c=30f",
             "xwring ring 0 cparasitic c=10f"]
    lines += [f"xw{name} {name} 0 cparasitic c=30f" for name in THERM]
    taps = [f"v(xtdc.n{stage})" for stage in range(32)]
    saves = ["v(refsource)", "v(refi)", "v(div)", "v(ckr)"] + taps + [f"v({name})" for name in THERM]
    stop = launch + 2.5e-9
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {' '.join(saves)}", f"tran 2e-12 {stop:.4e} 0 2e-12",
               f"wrdata tdc_fit.dat {' '.join(saves)}", "quit", ".endc", ".end"]
    run(bench, "\n".join(lines) + "\n" + "\n".join(control) + "\n", "tdc_fit")
    data = wrdata(bench, "tdc_fit.dat")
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
    code = sum(int(data[f"v({name})"][-1] > half) for name in THERM)
    lead = buffered - launched
    # The behavioural TDC reads 16 + floor((lead + skew) / step); the skew puts the measured
    # code in the middle of its bin.
    skew = (code - 15.5) * step_s - lead
    return {"step": step_s, "refbuf_delay": float(buffered - reference), "ckr_delay": float(clocked - reference),
            "code": code, "lead": float(lead), "skew": float(skew)}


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
    stop = release + (DIV_CYCLES * RATIO + 4) * period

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

    state = power_up(bench, deck(rest=True), "divider_power_up")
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
    if rises.size < 2 or counted.size < RATIO:
        raise BenchError(f"divider gave {rises.size} edges after restart")
    delay = rises[0] - counted[RATIO - 1]
    first = rises[0] - (release + 20e-12)
    edge = _edge_time(time, data["v(div)"], bench.vdd, rises[0])
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("divider output never fell")
    counts = loop_measure.cycle_counts(inputs, rises)
    # The model's first edge comes RATIO input edges after restart, the circuit's after its own
    # count. Whole input periods of the difference go into the model's starting count and the
    # rest into its delay. Both wait for the next input edge, half a period on average.
    wait = counted[0] - (release + 20e-12)
    first_mean = first - wait + period / 2
    lead = first_mean - (RATIO - 0.5) * period - edge / 2
    skipped = max(0, math.ceil(-lead / period))
    return {"delay": delay, "first": first, "first_mean": first_mean, "model_delay": max(1e-12, lead + skipped * period),
            "count0": 1 + skipped,
            "high": int(np.clip(round((falls[0] - rises[0]) * frequency), 1, RATIO - 1)), "edge": edge,
            "counts": counts}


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


def fit_blocks(bench):
    probes = fit_dco(bench, [(coarse, 128) for coarse in COARSE_PROBES], PROBE_CYCLES)
    codes = np.array(COARSE_PROBES, dtype=float)
    periods = np.array([1 / probes[(coarse, 128)] for coarse in COARSE_PROBES])
    slope, offset = np.polyfit(codes, periods, 1)
    if slope <= 0:
        raise BenchError("the DCO period does not rise with the coarse code")
    coarse = int(np.clip(round((1 / F_OUT - offset) / slope), 0, 31))
    for _ in range(3):
        table = fit_dco(bench, [(coarse, fine) for fine in FINE_CODES], FIT_CYCLES)
        frequencies = np.array([table[(coarse, fine)] for fine in FINE_CODES])
        if np.any(np.diff(frequencies) <= 0):
            raise BenchError(f"fine DAC not monotonic at coarse {coarse}: {frequencies / 1e9}")
        lock_code = float(np.interp(F_OUT, frequencies, FINE_CODES, left=-1, right=256))
        if 16 <= lock_code <= 240:
            break
        step = 1 if lock_code < 16 else -1
        if not 0 <= coarse + step <= 31:
            raise BenchError(f"{F_OUT / 1e9} GHz lies outside the high band")
        coarse += step
    else:
        raise BenchError(f"no coarse code puts {F_OUT / 1e9} GHz inside the fine range")
    segment = min(int(np.searchsorted(FINE_CODES, lock_code)), len(FINE_CODES) - 1)
    segment = max(segment, 1)
    kdco = (frequencies[segment] - frequencies[segment - 1]) / (FINE_CODES[segment] - FINE_CODES[segment - 1])
    tdc = fit_tdc(bench)
    step_s = tdc["step"]
    divider = fit_divider(bench, F_OUT)
    if np.any(divider["counts"][1:] != RATIO):
        raise BenchError(f"the divider counts {divider['counts']} at N = {RATIO}")
    kp = int(np.clip(round(GAIN * 32 * F_OUT * step_s / (kdco * T_REF)), 1, 255))
    return {"coarse": coarse, "table": dict(zip(FINE_CODES, frequencies)), "lock_code": lock_code,
            "kdco": kdco, "cstep": slope / (offset + slope * coarse), "step": step_s,
            "tdc": tdc, "divider": divider, "kp": kp,
            "gain": 2 * kp / 64 * kdco * T_REF / (F_OUT * step_s)}


