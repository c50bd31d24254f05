"""Noise estimates of the DCOs and the CMOS edges from simulated sensitivities and device noise."""

import math
import re
from pathlib import Path

import numpy as np

from adpll import dco_sweep, measure, ngspice
from adpll.bench_env import BenchError

ROOT = Path(__file__).resolve().parents[1]

# DCO SETTINGS
# The middle stage is kicked: it drives and is driven by a stage like itself, while the last stage
# also drives the mux. Its outputs, main tail and latch tail carry every device noise of one stage.
KICK_NODES = ("outp", "outn", "tail", "ltail")
KICKS_PER_NODE = 12
# Kicks stay near 2% of a ring node's charge swing (about 40 fC). A tail node holds less charge,
# so it gets a quarter of that to stay linear.
KICK_CHARGE = {"outp": 1e-15, "outn": 1e-15, "tail": 0.25e-15, "ltail": 0.25e-15}
KICK_WIDTH = 0.05  # of a period
KICK_GAP = 1.6  # least periods between kicks
KICK_SETTLE = 1.0  # periods after a kick before its phase is read
KICK_SEED = 1
SETTLE_PERIODS = 6  # before the first kick
STEPS_PER_PERIOD = 40
PERIOD_RUN = 14  # periods of the first run, which finds the period and places the kicks
PERIOD_READ = 5  # periods read at the end of that run
GUESS_TOLERANCE = 0.03  # a period further from its guess is run again at its own time step
STATIC_CURRENT = 20e-6  # into a tail node, for the slow sensitivity
PERIOD_STEPS = 30  # of the static runs
STATIC_RUN = 20  # periods of each static run
STATIC_READ = 12  # periods read at the end of each static run
BIAS_POINTS = 8
# points a decade, start, stop: the figures read 10 kHz, 100 kHz, 1 MHz and 1 GHz, and every decade
# point of a finer sweep gives the same figures
NOISE_SWEEP = (1, 1e4, 1e9)
WHITE_HZ = 1e9
SLOW_NODES = ("tail", "ltail")
WEIGHT_SCALE = 1e13  # rad/C, keeps the weighted sum near the size of a current
OFFSET_HZ = 1e6
CODE_DRIVE_OHMS = 200
# Free bias nodes of the frozen deck, checked against the running DCO at the first bias point.
BIAS_NODES = ("ib0", "xr.lbias", "xr.mbias")
BIAS_TOLERANCE = 0.03  # V, vbn carries a few mV of ripple at twice the ring frequency
# The off bank switches leave their plates floating, so every node gets 1 Tohm to ground.
DECK_OPTIONS = "rshunt=1e12"
# Bias and DAC devices drive the three stages' tails together, so their share adds coherently.
STAGE_WEIGHT = {"ring": 3, "tail": 3, "bias": 9}
# Reporting classes, first match by instance path
DEVICE_CLASSES = (
    (r"\.xstage\d+\.xq[12]\.", "main pair"),
    (r"\.xstage\d+\.xq[34]\.", "latch pair"),
    (r"\.xstage\d+\.xr[12]\.", "loads"),
    (r"\.xstage\d+\.xm[tm]\.", "main tail"),
    (r"\.xstage\d+\.xml", "latch tail"),
    (r"\.xstage\d+\.", "bank"),
    (r"\.xdac\.xmd\.", "vbn diode"),
    (r"\.xdac\.", "DAC"),
    (r"\.xbias\.", "bias cell"),
)

# JITTER SETTINGS
JITTER_BAND = (10e3, 50e6)  # slow noise, counted in the loop's band


# PHASE NOISE FROM THE ISF
# Hajimiri and Lee, A general theory of phase noise in electrical oscillators, IEEE Journal of
# Solid-State Circuits, 1998, sections on the impulse sensitivity function and on cyclostationary
# noise. A source of one-sided density S (A^2/Hz) into a node of charge swing q_max, with ISF Gamma
# (the noise modulation folded in), gives
#   white:  L(df) = mean(Gamma^2 S) / (8 pi^2 q_max^2 df^2)
#   slow:   L(df) = mean(Gamma sqrt(S(df)))^2 / (8 pi^2 q_max^2 df^2)
# and a 1/f source of corner f_1/f a 1/f^3 corner at f_1/f (Gamma_dc / Gamma_rms)^2.

def _samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must hold at least two samples over the cycle")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def white_phase_noise(isf, q_max, density, offset):
    """L(offset) as a power ratio from white noise, ISF and density sampled evenly over one cycle."""
    isf = _samples(isf, "isf")
    density = np.broadcast_to(np.asarray(density, dtype=float), isf.shape)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    q_max, offset = _positive(q_max, "q_max"), _positive(offset, "offset")
    return float(np.mean(isf**2 * density)) / (8 * math.pi**2 * q_max**2 * offset**2)


def slow_phase_noise(isf, q_max, density, offset):
    """L(offset) as a power ratio from a source slow against the cycle, its density taken at offset."""
    isf = _samples(isf, "isf")
    density = np.broadcast_to(np.asarray(density, dtype=float), isf.shape)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    q_max, offset = _positive(q_max, "q_max"), _positive(offset, "offset")
    return float(np.mean(isf * np.sqrt(density)))**2 / (8 * math.pi**2 * q_max**2 * offset**2)


def flicker_corner(isf, flicker_corner_hz):
    """1/f^3 corner of the phase noise from a 1/f source of corner f_1/f."""
    isf = _samples(isf, "isf")
    rms = math.sqrt(float(np.mean(isf**2)))
    if rms == 0:
        raise ValueError("isf is zero everywhere")
    return _positive(flicker_corner_hz, "flicker_corner_hz") * (float(np.mean(isf)) / rms)**2


def dbc(ratio):
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"phase noise {ratio!r} is not a positive ratio")
    return 10 * math.log10(ratio)


# FM COEFFICIENTS FOR THE MODEL
# With L(df) = b_w / df^2 (1 + f_c / df) and the fractional frequency y of one-sided density
# S_y(f) = h0 + h_1 / f:
#   L(df) = f0^2 S_y(df) / (2 df^2), so h0 = 2 b_w / f0^2 and h_1 = 2 b_w f_c / f0^2.
# White FM makes every period independent: T_k = T (1 + y_k), with the rms deviation of one period
#   sigma_T = sqrt(h0 T / 2) = df sqrt(L_white(df) / f0^3).
# Flicker FM gives the period sequence a one-sided density T^2 h_1 / f (s^2/Hz).

def fm_coefficients(l_offset_dbc, corner_hz, f0, offset=OFFSET_HZ):
    """Per-cycle timing noise of white and flicker FM from L at offset, the 1/f^3 corner and f0."""
    if not isinstance(l_offset_dbc, (int, float)) or not math.isfinite(l_offset_dbc):
        raise ValueError(f"L(offset) {l_offset_dbc!r} is not a number in dBc/Hz")
    if not isinstance(corner_hz, (int, float)) or not math.isfinite(corner_hz) or corner_hz < 0:
        raise ValueError(f"corner {corner_hz!r} is not a frequency")
    f0, offset = _positive(f0, "f0"), _positive(offset, "offset")
    total = 10 ** (l_offset_dbc / 10)
    white = total / (1 + corner_hz / offset)
    b_white = white * offset**2
    period = 1 / f0
    h0 = 2 * b_white / f0**2
    h_minus1 = h0 * corner_hz
    return {
        "h0": h0,
        "h_minus1": h_minus1,
        "white_period_jitter_s": math.sqrt(h0 * period / 2),
        "flicker_period_psd_s2": period**2 * h_minus1,
    }


# KICK PHASE
def pair_crossings(kicked, reference, period):
    """Crossing-time differences, kicked less reference, paired to the nearest reference crossing."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if kicked.size < 2 or reference.size < 2:
        raise ValueError("too few crossings to pair")
    # a phase step can move one crossing past either end of the reference's run
    kicked = kicked[(kicked > reference[0] - period / 2) & (kicked < reference[-1] + period / 2)]
    index = np.clip(np.searchsorted(reference, kicked), 1, reference.size - 1)
    nearer = np.where(np.abs(kicked - reference[index - 1]) < np.abs(kicked - reference[index]), index - 1, index)
    difference = kicked - reference[nearer]
    if np.any(np.abs(difference) > 0.25 * period):
        raise ValueError("a kicked crossing lies more than a quarter period from the reference")
    return reference[nearer], difference


def kick_phase_shifts(series, kick_times, period, settle=KICK_SETTLE, least=3):
    """Phase shift in radians that each kick leaves, from paired crossing series.

    series holds (kicked crossings, reference crossings) pairs. A kick that moves the later crossings
    earlier advances the phase and reads positive. Crossings within settle periods after a kick are
    left out, and each step is the change of the mean difference between the windows either side.
    """
    period = _positive(period, "period")
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be a rising list")
    times, differences = [], []
    for kicked, reference in series:
        at, difference = pair_crossings(kicked, reference, period)
        times.append(at)
        differences.append(difference)
    times = np.concatenate(times)
    differences = np.concatenate(differences)
    edges = np.concatenate([[kicks[0] - (kicks[1] - kicks[0] if kicks.size > 1 else 2 * period)], kicks, [np.inf]])
    levels = []
    for window in range(kicks.size + 1):
        start = edges[window] + (settle * period if window > 0 else 0.0)
        inside = (times >= start) & (times < edges[window + 1])
        if np.count_nonzero(inside) < least:
            raise ValueError(f"only {np.count_nonzero(inside)} crossings to read kick {window}")
        levels.append(float(np.mean(differences[inside])))
    # each step is scaled by the reference's own period around its kick
    reference = np.asarray(series[0][1], dtype=float)
    local = []
    for at in kicks:
        near = reference[np.abs(reference - at) < 3 * period]
        if near.size < 3:
            raise ValueError(f"too few reference crossings around the kick at {at:.4e} s")
        local.append(float(np.median(np.diff(near))))
    return -2 * math.pi * np.diff(levels) / np.array(local)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at phases in radians."""
    phases = _samples(phases, "phases")
    values = _samples(values, "values")
    if phases.shape != values.shape or values.size < 2 * harmonics + 1:
        raise ValueError("too few samples for the harmonics asked")
    basis = _basis(phases, harmonics)
    if np.linalg.cond(basis) > 1e3:
        raise ValueError("the phases do not cover the cycle")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


# DCO DECKS
def ring_stages(band):
    """Stage instances of the band's ring, in order, each with its output nodes."""
    path = ROOT / "spice" / f"dco_{band}.sp"
    if not path.is_file():
        raise BenchError(f"no DCO netlist {path}")
    stages = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xstage"):
            stages.append((fields[0].lower(), fields[3].lower(), fields[4].lower()))
    if len(stages) != 3:
        raise BenchError(f"dco_{band} holds {len(stages)} stage instances, 3 expected")
    return stages


def _code_lines(coarse, fine):
    if not (0 <= coarse < 32 and 0 <= fine < 256):
        raise BenchError(f"code {coarse}, {fine} out of range")
    levels = dco_sweep.code_levels(coarse, fine)
    levels["en"] = 1
    return [f"r{name} {'vdd' if level else '0'} {name} {CODE_DRIVE_OHMS}" for name, level in levels.items()]


def _dco_lines(band, copy, ibias_dco, ibias_mux):
    pins = " ".join(["en"] + dco_sweep.PINS)
    inputs = f"{copy}p {copy}n vcc vcc 0" if band == "lb" else f"vcc vcc {copy}p {copy}n vdd"
    return [
        f"x{copy} {pins} {ibias_dco} {copy}p {copy}n vcc vdd 0 dco_{band}",
        f"xmux{copy} {inputs} {ibias_mux} {copy}mp {copy}mn vcc vdd 0 dcomux",
        f"xw{copy}p {copy}p 0 cparasitic c=10f",
        f"xw{copy}n {copy}n 0 cparasitic c=10f",
        f"xw{copy}mp {copy}mp 0 cparasitic c=15f",
        f"xw{copy}mn {copy}mn 0 cparasitic c=15f",
    ]


def _start(copy, stages):
    # A noiseless ring rests at its balanced point, and an .ic on two copies fails the operating
    # point, so the same short pulse starts every copy.
    return f"istart_{copy} 0 x{copy}.{stages[0][1]} pulse(0 50u 20p 10p 10p 30p 1)"


def _common(bench, band, coarse, fine, copies, nodesets=""):
    lines = [bench.includes().rstrip(), (ROOT / "spice" / f"dco_{band}.sp").read_text(),
             "* SUPPLIES, BIAS AND CODES", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
             "xbias vdd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias"]
    lines += _code_lines(coarse, fine)
    for index, copy in enumerate(copies):
        lines += _dco_lines(band, copy, f"ib{2 * index}", f"ib{2 * index + 1}")
    lines += [f"rspare{unit} ib{unit} vcc 1" for unit in range(2 * len(copies), 8)]
    if nodesets:
        lines += ["* STARTING POINT", nodesets.rstrip()]
    return lines


def nodesets_from_raw(path):
    """.nodeset lines for the node voltages of the last point of an ASCII raw file.

    Internal nodes of the compiled models (their names hold '#') are left out.
    """
    names, table = _raw_columns(path)
    nodes = [(name, table[-1, index]) for index, name in enumerate(names)
             if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise ValueError(f"{path} holds no node voltage")
    return "".join(f".nodeset {name}={value:.6g}\n" for name, value in nodes)


def without_nodes(nodesets, nodes):
    """nodesets less the lines of the given nodes."""
    held = {f"v({node})" for node in nodes}
    return "".join(line + "\n" for line in nodesets.splitlines() if line.split()[1].split("=")[0] not in held)


def starting_point(bench, band, coarse, fine):
    """.nodeset lines for the single-copy decks, from an operating point with vbn tied to ibias.

    vbn reaches ibias only through the DAC's filter resistor (about 3 Mohm), so gmin stepping holds
    it near ground, with the tails off, until its last steps, where the whole ring turns on at once.
    In two mismatch samples the operating point failed there with every fallback. Tied to ibias
    (the start-up short closed), vbn moves by under a millivolt and the point is found. The decks
    keep the filter and only start from these voltages. Where this point fails too, the decks run
    without them.
    """
    name = f"noise_{band}_start"
    lines = [f"dco starting point for noise, {band}"] + _common(bench, band, coarse, fine, ["r"])
    lines += ["rtie_r xr.vbn ib0 1", f".options {DECK_OPTIONS}", ".control", "set num_threads=1",
              "set filetype=ascii", "op", f"write {name}.raw", "quit", ".endc", ".end"]
    try:
        ngspice.run("\n".join(lines) + "\n", bench.workdir, name)
        return nodesets_from_raw(Path(bench.workdir) / f"{name}.raw")
    except (RuntimeError, OSError, ValueError) as error:
        print(f"{name}: no starting point ({error}), the decks find their own", flush=True)
        return ""


def _crossing_nodes(copy, stages):
    return [(f"x{copy}.{p}", f"x{copy}.{n}") for _, p, n in stages[:2]] + [(f"{copy}p", f"{copy}n")]


def _stage_nodes(copy, stages):
    nodes = []
    for instance, p, n in stages:
        nodes += [f"x{copy}.{p}" if instance != stages[-1][0] else f"{copy}p",
                  f"x{copy}.{n}" if instance != stages[-1][0] else f"{copy}n",
                  f"x{copy}.{instance}.tail", f"x{copy}.{instance}.ltail"]
    return nodes


def _kicked_node(copy, stages, name):
    instance, p, n = stages[1]
    return {"outp": f"x{copy}.{p}", "outn": f"x{copy}.{n}", "tail": f"x{copy}.{instance}.tail",
            "ltail": f"x{copy}.{instance}.ltail"}[name]


def _tran_control(name, period, stop, saves, steps=STEPS_PER_PERIOD):
    step = period / steps
    return [f".options method=trap {DECK_OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", f"save {' '.join(saves)}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {name}.dat {' '.join(saves)}", "quit", ".endc", ".end"]


def _rising(time, data, pair, edge="rise"):
    return fine_crossings(time, data[f"v({pair[0]})"] - data[f"v({pair[1]})"], edge)


def fine_crossings(time, value, edge="rise"):
    """Zero crossings refined on the cubic through the two points either side.

    A kick moves a crossing by a few hundred fs at a time step of a few ps, and linear interpolation
    would add errors of the size of the smaller kicks' shifts.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    coarse = measure.crossings(time, value, 0.0, edge)
    index = np.searchsorted(time, coarse) - 1
    refined = []
    for at, left in zip(coarse, index):
        if left < 1 or left + 2 >= time.size:
            refined.append(at)
            continue
        window = slice(left - 1, left + 3)
        origin, scale = time[left], time[left + 1] - time[left]
        cubic = np.polyfit((time[window] - origin) / scale, value[window], 3)
        roots = np.roots(cubic)
        real = roots[np.isreal(roots)].real
        real = real[(real >= -0.01) & (real <= 1.01)]
        refined.append(origin + scale * real[np.argmin(np.abs(real - (at - origin) / scale))] if real.size else at)
    return np.array(refined)


def _run(bench, text, name):
    try:
        ngspice.run(text, bench.workdir, name)
        return ngspice.read_columns(Path(bench.workdir) / f"{name}.dat")
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None


def dco_crossings(bench, band, coarse, fine, guess, inject=None, current=STATIC_CURRENT, periods=PERIOD_RUN,
                  nodesets="", steps=PERIOD_STEPS):
    """Rising output crossings of one run of a single copy, periods times guess long at steps a guess.

    inject names a kicked node of the middle stage that takes current in DC.
    """
    stages = ring_stages(band)
    name = f"noise_{band}_period" + (f"_{inject}_{'up' if current > 0 else 'down'}" if inject else "")
    lines = [f"dco period for noise, {band}"] + _common(bench, band, coarse, fine, ["r"], nodesets)
    lines.append(_start("r", stages))
    if inject:
        lines.append(f"istatic 0 {_kicked_node('r', stages, inject)} dc {current:.4e}")
    output = _crossing_nodes("r", stages)[-1]
    saves = [f"v({node})" for node in output]
    control = _tran_control(name, guess, periods * guess, saves, steps)
    data = _run(bench, "\n".join(lines + control) + "\n", name)
    return _rising(data["time"], data, output)


def late_period(rises, read=PERIOD_READ):
    """Mean period over the last read periods of a run's rising crossings."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < read + 4:
        raise ValueError(f"only {rises.size} rising crossings")
    late = rises[-read - 1:]
    return float((late[-1] - late[0]) / read)


def dco_period(bench, band, coarse, fine, guess, inject=None, current=STATIC_CURRENT, periods=PERIOD_RUN,
               nodesets="", read=PERIOD_READ, steps=PERIOD_STEPS):
    """Period of the band at a code over the last read periods of one run of a single copy."""
    rises = dco_crossings(bench, band, coarse, fine, guess, inject, current, periods, nodesets, steps)
    try:
        return late_period(rises, read)
    except ValueError as error:
        raise BenchError(f"dco_{band} at {coarse}, {fine}: {error}") from None


def placing_run(bench, band, coarse, fine, guess, nodesets=""):
    """Period and rising crossings of the first run, at the kick runs' time step.

    The kicks are placed by these crossings, carried on at the late period to the end of the kick
    runs, so the run steps as the kick runs do. Trap's period grows with the step (0.1% from 40 to
    30 steps a period at tt, a tenth of a cycle over the kick runs), so a run whose period lies
    more than GUESS_TOLERANCE from its guess (the low band's guess of 500 ps at 3.2 GHz) is made
    again at the period it found. Within it the last kicks land within about 2% of a cycle of
    their places (1.6% at tt).
    """
    for _ in range(2):
        rises = dco_crossings(bench, band, coarse, fine, guess, periods=PERIOD_RUN, nodesets=nodesets,
                              steps=STEPS_PER_PERIOD)
        try:
            period = late_period(rises)
        except ValueError as error:
            raise BenchError(f"dco_{band} at {coarse}, {fine}: {error}") from None
        if abs(period / guess - 1) <= GUESS_TOLERANCE:
            break
        guess = period
    return period, rises


def carried_crossings(rises, period, count):
    """count rising crossings: those of a run, then on at period after its last."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        raise ValueError("no crossing to carry on")
    _positive(period, "period")
    if rises.size >= count:
        return rises[:count]
    return np.concatenate([rises, rises[-1] + period * np.arange(1, count - rises.size + 1)])


def kick_run_periods(period):
    """Length of the kick runs in periods."""
    return kick_schedule(period)[-1][0] / period + KICK_GAP + 1


def static_sensitivity(bench, band, coarse, fine, period, nodesets="", periods=STATIC_RUN, read=STATIC_READ):
    """Angular frequency change per ampere of DC into each tail node (rad/s/A), for slow noise.

    Each node takes +STATIC_CURRENT and -STATIC_CURRENT in two runs of periods periods, and the
    period is read over the last read of them, at the same instant in all four runs. With vbn
    filtered the ring drifts by about 0.02% over the kick runs and the central difference moves
    by under 0.5% from a read at the kick runs' end (110 periods) to one over periods 8 to 20.
    """
    sensitivity = {}
    for node in SLOW_NODES:
        up, down = (dco_period(bench, band, coarse, fine, period, node, sign * STATIC_CURRENT, periods, nodesets,
                               read) for sign in (1, -1))
        sensitivity[node] = 2 * math.pi * (1 / up - 1 / down) / (2 * STATIC_CURRENT)
    return sensitivity


def kick_schedule(period, seed=KICK_SEED, crossings=None):
    """Kick times, node names and charges, the nodes in turn.

    Each node's kicks fall one in each of its shuffled strata of the cycle, and every kick waits
    KICK_GAP periods and then for its phase. Phase zero is a rising output crossing of a run without
    kicks (crossings), or t = 0 and the period where none is given. The ring drifts by about 1% over
    its first 15 ns, so kicks placed by a fixed period bunched in phase (one node's twelve samples
    left a gap of a third of the cycle).
    """
    generator = np.random.default_rng(seed)
    order = {node: generator.permutation(KICKS_PER_NODE) for node in KICK_NODES}
    schedule = []
    at = SETTLE_PERIODS - KICK_GAP
    for index in range(KICKS_PER_NODE * len(KICK_NODES)):
        node = KICK_NODES[index % len(KICK_NODES)]
        stratum = order[node][index // len(KICK_NODES)]
        phase = (stratum + generator.uniform(0.1, 0.9)) / KICKS_PER_NODE
        at += KICK_GAP + (phase - (at + KICK_GAP)) % 1.0
        schedule.append((_cycle_time(at, period, crossings), node, KICK_CHARGE[node]))
    return schedule


def _cycle_time(at, period, crossings):
    if crossings is None:
        return at * period
    cycle = int(math.floor(at))
    if cycle + 1 >= len(crossings):
        raise ValueError(f"the run without kicks holds {len(crossings)} crossings, {cycle + 2} needed")
    return float(crossings[cycle] + (at - cycle) * (crossings[cycle + 1] - crossings[cycle]))


def _pulse(schedule, node, period, scale=1.0):
    width = KICK_WIDTH * period
    points = ["0 0"]
    for time, name, charge in schedule:
        if name == node:
            peak = 2 * charge / width * scale
            points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    return " ".join(points)


def dco_isf(bench, band, coarse, fine, period, nodesets="", rises=()):
    """Phase sensitivity (rad/C) of the middle stage's nodes at their kick phases, and the frozen bias.

    The kicks are placed by the rising output crossings of the first run (rises, from t = 0 at the
    kick runs' time step), carried on at the period: with vbn filtered the ring drifts by about
    0.02% over the kick runs, so the last kicks land within about 2% of a cycle of their places,
    and each kick's phase is read from the reference run anyway. Two transients of the same
    single copy then differ only in the kicks: the reference run carries the kick sources at zero
    charge, so both runs break their time steps at the same instants. Each kick's phase shift is
    read from the crossings of all three stages against the reference run, so the drift of the tail
    bias after start-up cancels. A mismatch sample draws every copy of a deck apart (two copies in
    one deck ran 2% apart in period), and a deck of one copy draws the same devices as the period
    and frozen decks.
    """
    stages = ring_stages(band)
    try:
        count = int(math.ceil(kick_run_periods(period))) + 3
        schedule = kick_schedule(period, crossings=carried_crossings(rises, period, count))
    except ValueError as error:
        raise BenchError(f"dco_{band} kicks: {error}") from None
    stop = schedule[-1][0] + (KICK_GAP + 1) * period
    saves = sorted({f"v({node})" for pair in _crossing_nodes("r", stages) for node in pair}
                   | {f"v({node})" for node in _stage_nodes("r", stages) + list(BIAS_NODES)})
    runs = {}
    for run, scale in (("reference", 0.0), ("kicked", 1.0)):
        name = f"noise_{band}_isf_{run}"
        lines = [f"dco kicks for noise, {band}, {run}"] + _common(bench, band, coarse, fine, ["r"], nodesets)
        lines += ["* KICKS"]
        for node in KICK_NODES:
            lines.append(f"ikick_{node} 0 {_kicked_node('r', stages, node)} pwl({_pulse(schedule, node, period, scale)})")
        lines.append(_start("r", stages))
        runs[run] = _run(bench, "\n".join(lines + _tran_control(name, period, stop, saves)) + "\n", name)
    kicked, data = runs["kicked"], runs["reference"]
    time = data["time"]

    series = []
    for pair in _crossing_nodes("r", stages):
        for edge in ("rise", "fall"):
            series.append((_rising(kicked["time"], kicked, pair, edge=edge), _rising(time, data, pair, edge=edge)))
    kick_times = [entry[0] + KICK_WIDTH * period / 2 for entry in schedule]
    try:
        shifts = kick_phase_shifts(series, kick_times, period)
    except ValueError as error:
        raise BenchError(f"dco_{band} kicks: {error}") from None

    # phase zero at the reference run's rising output crossing
    anchors = _rising(time, data, _crossing_nodes("r", stages)[-1])
    local = []
    for at in kick_times:
        before = anchors[anchors <= at]
        if before.size < 2:
            raise BenchError(f"dco_{band}: no rising crossing before the kick at {at:.3e} s")
        local.append(2 * math.pi * ((at - before[-1]) / (before[-1] - before[-2]) % 1.0))
    sensitivity = {}
    for node in KICK_NODES:
        picks = [index for index, entry in enumerate(schedule) if entry[1] == node]
        sensitivity[node] = (np.array([local[index] for index in picks]),
                             np.array([shifts[index] / schedule[index][2] for index in picks]))

    # The bias points are the time steps nearest to evenly spaced instants of the last cycle, so the
    # held voltages are one solution of the circuit. Interpolated voltages put the pair junctions a
    # few mV off, and the operating point then fails or takes minutes.
    last = anchors[-3], anchors[-2]
    cycle = last[1] - last[0]
    instants = last[0] + cycle * np.arange(BIAS_POINTS) / BIAS_POINTS
    steps = [int(np.argmin(np.abs(time - instant))) for instant in instants]
    frozen = [{node: float(data[f"v({node})"][step]) for node in _stage_nodes("r", stages)} for step in steps]
    bias = {node: float(data[f"v({node})"][steps[0]]) for node in BIAS_NODES}
    phases = 2 * math.pi * (time[steps] - last[0]) / cycle
    swing = float(np.ptp(data[f"v({_crossing_nodes('r', stages)[-1][0]})"][time > last[0]]))
    return {"sensitivity": sensitivity, "phases": phases, "frozen": frozen, "frequency": 1 / cycle,
            "swing": swing, "stages": stages, "shifts": shifts, "bias": bias, "stop": stop}


# FROZEN BIAS NOISE
def read_ascii_raw(path):
    """Vectors of the one plot in an ASCII raw file, real values only."""
    names, table = _raw_columns(path)
    return {name: table[:, index] for index, name in enumerate(names)}


def _raw_columns(path):
    """Names and columns of an ASCII raw file, names repeated as ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
        names = [line.split()[1] for line in lines[first:first + count]]
        table = np.array([float(token) for token in " ".join(lines[values:]).split()])
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII raw file") from None
    if len(names) != count or table.size != points * (count + 1):
        raise ValueError(f"{path} holds {table.size} numbers, {points * (count + 1)} expected")
    table = table.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return names, table


def is_flicker(frequency, power):
    """A noise part is flicker where its power falls by more than sqrt(10) over the sweep's first decade.

    The kit's resistor model names its flicker and thermal parts alike (two body parts), so the part
    is judged by its shape rather than by its name.
    """
    frequency = np.asarray(frequency, dtype=float)
    decade = int(np.argmin(np.abs(np.log10(frequency / (10 * frequency[0])))))
    if decade == 0 or abs(frequency[decade] / frequency[0] - 10) > 1:
        raise ValueError("the sweep does not span a decade from its first point")
    return bool(power[0] > math.sqrt(10) * power[decade])


def noise_parts(path):
    """Frequency and, for each device, its total power density and the flicker share of it (V^2/Hz)."""
    names, table = _raw_columns(path)
    if "frequency" not in names:
        raise ValueError(f"{path} holds no frequency")
    frequency = table[:, names.index("frequency")]
    totals = set(device_totals({name: None for name in names}))
    devices = {}
    for device in totals:
        total = table[:, names.index(f"onoise_{device}")]**2
        prefix = f"onoise_{device}_"
        parts = [table[:, index]**2 for index, name in enumerate(names) if name.startswith(prefix)]
        if not parts:
            parts = [total]
        summed = np.sum(parts, axis=0)
        if np.any(np.abs(summed - total) > 0.01 * total + 1e-60):
            raise ValueError(f"{path}: the parts of {device} do not add up to its total")
        flicker = np.sum([part for part in parts if is_flicker(frequency, part)] or [np.zeros_like(total)], axis=0)
        devices[device] = (total, flicker)
    return frequency, devices


def _frozen_options(bench, lines, name):
    """Options of the frozen deck, from one operating point at the first bias point.

    Where gmin stepping fails there (at fast, every point then fails it before source stepping
    passes), the deck goes to source stepping at once, which is three times faster. Where plain
    Newton fails and gmin stepping passes (slow, whose every point then does the same), the deck
    goes to gmin stepping at once (noopiter): the hundred iterations of plain Newton cost about
    0.8 s a point. Where plain Newton passes (tt), source stepping alone can take minutes a point,
    so the default path stays.
    """
    control = [f".options {DECK_OPTIONS}", ".control", "set num_threads=1", "op"]
    control += [f"print v({node})" for node in BIAS_NODES] + ["quit", ".endc", ".end"]
    log = ngspice.run("\n".join(lines + control) + "\n", bench.workdir, f"{name}_probe").read_text()
    held = {}
    for node in BIAS_NODES:
        match = re.search(rf"^v\({re.escape(node)}\) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: the probe prints no v({node})")
        held[node] = float(match.group(1))
    if re.search(r"gmin stepping failed", log, re.IGNORECASE):
        options = f"{DECK_OPTIONS} gminsteps=0"
    elif re.search(r"starting dynamic gmin stepping", log, re.IGNORECASE):
        options = f"{DECK_OPTIONS} noopiter"
    else:
        options = DECK_OPTIONS
    return options, held


def check_bias(held, running, name, tolerance=BIAS_TOLERANCE):
    """The frozen operating point must keep the bias where the running DCO has it."""
    for node, value in running.items():
        if node not in held:
            raise BenchError(f"{name}: no operating point of {node}")
        if abs(held[node] - value) > tolerance:
            raise BenchError(f"{name}: {node} is {held[node]:.4f} V at the frozen point against {value:.4f} V "
                             "in the running DCO")


def run_frozen(bench, lines, control, options, name):
    """Run the frozen deck with options, and once more with the default path where noopiter fails it.

    Going to gmin stepping at once lost operating points that plain Newton and then gmin stepping
    found (two of 77 in the dco bench at slow), so such a deck is not lost.
    """
    try:
        return ngspice.run("\n".join(lines + [f".options {options}"] + control) + "\n", bench.workdir, name)
    except RuntimeError as error:
        if "noopiter" not in options.split():
            raise
        print(f"{name}: {error}; again without noopiter", flush=True)
        plain = " ".join(option for option in options.split() if option != "noopiter")
        return ngspice.run("\n".join(lines + [f".options {plain}"] + control) + "\n", bench.workdir, name)


def frozen_noise(bench, band, coarse, fine, isf, weights, static, nodesets=""):
    """Noise densities at the frozen bias points, each device's share listed.

    The six ring outputs and the main and latch tail of every stage are held by DC sources at their
    voltages at one instant of the reference copy's last cycle. Every other node finds its own
    operating point. At each point two outputs are read: the sum of the middle stage's held-node
    currents weighted by their ISF there (weights[point], rad/C), and the sum of its two tail
    currents weighted by their static sensitivities (static, rad/s/A). Each keeps the correlation
    of a device that feeds two nodes. The free nodes start from nodesets, the held ones go without.
    """
    stages = ring_stages(band)
    nodes = _stage_nodes("r", stages)
    measured = {name: nodes.index(_kicked_node("r", stages, name)) for name in KICK_NODES}
    free = without_nodes(nodesets, nodes)
    lines = [f"dco frozen noise, {band}"] + _common(bench, band, coarse, fine, ["r"], free)
    lines += ["* HELD NODES"]
    first = isf["frozen"][0]
    for index, node in enumerate(nodes):
        lines.append(f"vhold{index} {node} 0 dc {first[node]:.6f}")
    chain = "0"
    for name, index in measured.items():
        lines.append(f"hweight_{name} weight_{name} {chain} vhold{index} 1")
        chain = f"weight_{name}"
    slow_chain = "0"
    for name in SLOW_NODES:
        gain = static[name] / WEIGHT_SCALE
        lines.append(f"hslow_{name} slow_{name} {slow_chain} vhold{measured[name]} {gain:.6e}")
        slow_chain = f"slow_{name}"
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1g"]
    points, start, stop = NOISE_SWEEP
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    outputs = {"isf": chain, "slow": slow_chain}
    plot = 0
    for point, frozen in enumerate(isf["frozen"]):
        control += [f"alter vhold{index} dc={frozen[node]:.6f}" for index, node in enumerate(nodes)]
        control += [f"alter hweight_{name} gain={weights[point][name] / WEIGHT_SCALE:.6e}" for name in KICK_NODES]
        for output, node in outputs.items():
            plot += 2
            control += [f"noise v({node}) vnoise_in dec {points} {start:.3e} {stop:.3e} 1",
                        f"setplot noise{plot - 1}", f"write noise_{band}_{point:02d}_{output}.raw"]
    control += ["quit", ".endc", ".end"]
    name = f"noise_{band}_frozen"
    try:
        options, held = _frozen_options(bench, lines, name)
        check_bias(held, isf["bias"], name)
        run_frozen(bench, lines, control, options, name)
    except RuntimeError as error:
        raise BenchError(f"{name}: {error}") from None
    spectra = {}
    for point in range(len(isf["frozen"])):
        for output in outputs:
            try:
                frequency, devices = noise_parts(Path(bench.workdir) / f"noise_{band}_{point:02d}_{output}.raw")
                spectra[(point, output)] = {"frequency": frequency, "devices": devices}
            except ValueError as error:
                raise BenchError(f"{name}: {error}") from None
    return spectra


# DCO ESTIMATE
def tail_devices(netlist_text, band):
    """Instances of the stage cell whose drain is a tail node (main or latch)."""
    match = re.search(rf"^\.subckt\s+dco_stage_{band}\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the cells hold no dco_stage_{band}")
    devices = set()
    for line in match.group(1).splitlines():
        fields = line.lower().split()
        if len(fields) > 4 and fields[0].startswith("xm") and fields[1] in ("tail", "ltail"):
            devices.add(fields[0])
    if not devices:
        raise BenchError(f"dco_stage_{band} holds no MOS on its tail nodes")
    return devices


def device_totals(spectrum):
    """Each device's own density from a .noise plot, leaving out its per-source parts."""
    names = {name for name in spectrum if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if any(name[:index] in names for index in cuts):
            continue
        totals[name[len("onoise_"):]] = spectrum[name]
    return totals


def source_group(device, tails, copy="xr"):
    """ring, tail or bias for a device of the DCO or the bias cell, None for the bench's own parts."""
    path = device.split(".", 1)[1] if "." in device else ""
    parts = path.split(".")
    if parts[0] == "xbias":
        return "bias"
    if parts[0] != copy or len(parts) < 3:
        return None
    if parts[1].startswith("xstage"):
        return "tail" if parts[2] in tails else "ring"
    return "bias"


def _fit_isf(phases, values, node):
    harmonics = min(3, (len(values) - 1) // 2)
    try:
        return fourier_fit(phases, values, harmonics)
    except ValueError as error:
        raise BenchError(f"ISF of {node}: {error}") from None


def isf_at(isf, phases):
    """Each kicked node's ISF (rad/C) from its Fourier fit, at the given phases."""
    gammas = {}
    for node in KICK_NODES:
        sample_phases, values = isf["sensitivity"][node]
        gammas[node] = fourier_eval(_fit_isf(sample_phases, values, node), phases)
    return gammas


def _powers(spectra, output, points, size):
    """Total and flicker power of each device at each bias point, arrays of points by frequency."""
    powers = {}
    for point in range(points):
        for device, (total, flicker) in spectra[(point, output)]["devices"].items():
            entry = powers.setdefault(device, (np.zeros((points, size)), np.zeros((points, size))))
            entry[0][point] = total
            entry[1][point] = flicker
    return powers


def _excess(power, white_index):
    return np.sqrt(np.clip(power - power[:, [white_index]], 0, None))


def combine(isf, spectra, tails, classes=None):
    """White, slow thermal and flicker terms of each device in rad^2/s^2/Hz, so that L(df) is their sum
    over 8 pi^2 df^2.

    White: the mean over the bias points of the ISF-weighted density at WHITE_HZ. Slow: the excess
    over that density at each frequency, split into its flicker and thermal parts. Where the device
    reaches a tail node the excess is read from the tails' static-weighted output, which assumes that
    its transfer keeps one sign over the cycle. Any other device takes the mean of its ISF-weighted
    magnitude, which bounds it from above. Thermal noise of the bias path below its poles is slow
    against the cycle and counts as white FM at the offsets read.
    """
    points = len(isf["phases"])
    frequency = spectra[(0, "isf")]["frequency"]
    white_index = int(np.argmin(np.abs(np.log(frequency / WHITE_HZ))))
    weighted = _powers(spectra, "isf", points, frequency.size)
    through_tails = _powers(spectra, "slow", points, frequency.size)
    terms = {}
    for device, (total, flicker) in weighted.items():
        group = source_group(device, tails)
        if group is None:
            continue
        weight = STAGE_WEIGHT[group] * WEIGHT_SCALE**2
        white = weight * float(np.mean(total[:, white_index]))
        slow_total, slow_flicker = through_tails.get(device, (np.zeros_like(total), np.zeros_like(total)))
        if not _excess(slow_total, white_index).any():
            slow_total, slow_flicker = total, flicker
        thermal = weight * np.mean(_excess(slow_total - slow_flicker, white_index), axis=0)**2
        flicker_term = weight * np.mean(_excess(slow_flicker, white_index), axis=0)**2
        terms[device] = {"group": group, "class": device_class(device, classes), "white": white,
                         "thermal": thermal, "flicker": flicker_term}
    return terms, frequency


def device_class(device, classes=None):
    """Reporting class of a DCO or bias device, from the first pattern that its path contains."""
    for pattern, name in (classes or DEVICE_CLASSES):
        if re.search(pattern, device):
            return name
    return "other"


def phase_noise_terms(terms, frequency, offset=OFFSET_HZ):
    """L(offset), its white FM level and its flicker FM share, and the 1/f^3 corner.

    The corner is the offset times the flicker share over the white one at that offset, so that
    b (1 + f_c / df) / df^2 gives L back at the offset.
    """
    offset = _positive(offset, "offset")
    if not terms:
        raise ValueError("no device of the DCO or its bias is in the noise output")
    frequency = _samples(frequency, "frequency")
    if not frequency[0] <= offset <= frequency[-1]:
        raise ValueError(f"the offset {offset:.3g} Hz lies outside the swept range")

    def at(values):
        return float(np.interp(np.log(offset), np.log(frequency), np.asarray(values, dtype=float)))

    white = sum(term["white"] + at(term["thermal"]) for term in terms.values())
    flicker = sum(at(term["flicker"]) for term in terms.values())
    if not math.isfinite(white) or white <= 0 or not math.isfinite(flicker) or flicker < 0:
        raise ValueError(f"white term {white!r} and flicker term {flicker!r} are not usable")
    scale = 8 * math.pi**2 * offset**2
    low = int(np.argmin(np.abs(np.log(frequency / (offset / 10)))))
    high = int(np.argmin(np.abs(np.log(frequency / offset))))
    summed = np.sum([term["flicker"] for term in terms.values()], axis=0)
    slope = (math.log(summed[high] / summed[low]) / math.log(frequency[high] / frequency[low])
             if summed[low] > 0 and summed[high] > 0 and high > low else math.nan)
    return {"l_dbc": dbc((white + flicker) / scale), "white_dbc": dbc(white / scale),
            "flicker_dbc": dbc(flicker / scale) if flicker > 0 else -math.inf,
            "corner_hz": offset * flicker / white, "flicker_slope": slope}


def _class_table(terms, frequency, kind, offset=OFFSET_HZ):
    """L(offset) in dBc/Hz of each device class, white FM (white and thermal terms) or flicker FM."""
    position = np.log(offset)
    table = {}
    for term in terms.values():
        if kind == "white":
            value = term["white"] + float(np.interp(position, np.log(frequency), term["thermal"]))
        else:
            value = float(np.interp(position, np.log(frequency), term["flicker"]))
        table[term["class"]] = table.get(term["class"], 0.0) + value
    scale = 8 * math.pi**2 * offset**2
    return {name: dbc(value / scale) if value > 0 else -math.inf for name, value in table.items()}


def dco_noise(bench, band, coarse, fine, period_guess=None):
    """Estimated phase noise of one DCO at a code: L(1 MHz), 1/f^3 corner, frequency and parts.

    Figures are estimates from simulated sensitivities and device noise.
    """
    if band not in ("lb", "hb"):
        raise BenchError(f"no band {band!r}")
    guess = period_guess or (1 / 3.2e9 if band == "hb" else 1 / 2.0e9)
    nodesets = starting_point(bench, band, coarse, fine)
    period, rises = placing_run(bench, band, coarse, fine, guess, nodesets)
    isf = dco_isf(bench, band, coarse, fine, period, nodesets, rises)
    static = static_sensitivity(bench, band, coarse, fine, period, nodesets)
    gammas = isf_at(isf, isf["phases"])
    weights = [{node: float(gammas[node][point]) for node in KICK_NODES} for point in range(len(isf["phases"]))]
    spectra = frozen_noise(bench, band, coarse, fine, isf, weights, static, nodesets)
    tails = tail_devices(Path(bench.netlist).read_text(), band)
    terms, frequency = combine(isf, spectra, tails)
    try:
        summary = phase_noise_terms(terms, frequency)
    except ValueError as error:
        raise BenchError(f"dco_{band}: {error}") from None
    parts = {}
    for group in STAGE_WEIGHT:
        chosen = {device: term for device, term in terms.items() if term["group"] == group}
        parts[group] = phase_noise_terms(chosen, frequency)["l_dbc"] if chosen else -math.inf
    fine_phases = np.linspace(0, 2 * math.pi, 96, endpoint=False)
    shapes = isf_at(isf, fine_phases)
    result = {
        "frequency": isf["frequency"],
        "l_1mhz_dbc": summary["l_dbc"],
        "white_1mhz_dbc": summary["white_dbc"],
        "flicker_1mhz_dbc": summary["flicker_dbc"],
        "corner_hz": summary["corner_hz"],
        "flicker_slope": summary["flicker_slope"],
        "parts_dbc": parts,
        "classes_white_dbc": _class_table(terms, frequency, "white"),
        "classes_flicker_dbc": _class_table(terms, frequency, "flicker"),
        "swing": isf["swing"],
        "static_hz_per_a": {node: value / (2 * math.pi) for node, value in static.items()},
        "isf_rms_dc": {node: (math.sqrt(float(np.mean(shape**2))), float(np.mean(shape)))
                       for node, shape in shapes.items()},
        "bias_check_v": isf.get("bias_check_v", {}),
    }
    result.update(fm_coefficients(result["l_1mhz_dbc"], result["corner_hz"], result["frequency"]))
    return result


# BLOCK JITTER
# A stage's edge is frozen at the instant its output crosses vdd/2: its input and output are held at
# their voltages of that instant, and .noise gives the current noise S_i into the held output. The
# noise charge gathered while the output swings to the crossing, over the switching current I (the
# held output's current there), is the time error:
#   sigma_t^2 = (1 / I^2) int S_i(f) (sin(pi f t_e) / (pi f))^2 df,   t_e = (vdd / 2) / slope,
# which is the output noise voltage over the slope at the switching point. A stage with a slow input
# adds its threshold noise over the input slope, S_i / g^2 over slope_in^2 up to 1 / (2 t_in), where
# g is the output current's change with the held input.
EDGE = 50e-12
SOURCE_OHMS = 50
CHAIN_STEP = 2e-12
CHAIN_STOP = 2.2e-9
CHAIN_EDGES = (0.3e-9, 1.2e-9)
FIRST_EDGE_STOP = 0.8e-9
REFERENCE_STOP = 4.5e-9  # the sine starts at its trough and rises through vdd/2 at 2.5 ns
JITTER_SWEEP = (3, 1e4, 1e11)
CKR_FLOPS = 32


def _square(node, vdd):
    rise, fall = CHAIN_EDGES
    return [f"vsource {node}_source 0 pwl(0 0 {rise:.4e} 0 {rise + EDGE:.4e} {vdd:.4f} {fall:.4e} {vdd:.4f} "
            f"{fall + EDGE:.4e} 0)", f"rsource {node}_source {node} {SOURCE_OHMS}"]


def jitter_chains(vdd):
    """Stage chains with their loads: deck lines, the measured stages and the source's edges."""
    line = ["xpre a n0 vdd 0 tdc_inv", "xdut n0 n1 vdd 0 tdc_inv", "xnext n1 n2 vdd 0 tdc_inv",
            "xend n2 n3 vdd 0 tdc_inv"]
    line += [f"xflop{tap} n{tap} 0 q{tap} qb{tap} vdd 0 tdc_saff" for tap in range(4)]
    replica = ["xpre a r_in vdd 0 tdc_inv", "xrline0 r_in r0 vdd 0 tdc_inv", "xrload0 r0 vdd 0 tdc_load",
               "xrline1 r0 r1 vdd 0 tdc_inv", "xrload1 r1 vdd 0 tdc_load", "xckdrv r1 ckr vdd 0 tdc_ckdrv",
               "xwckr ckr 0 cparasitic c=30f"]
    replica += [f"xflop{tap} 0 ckr q{tap} qb{tap} vdd 0 tdc_saff" for tap in range(CKR_FLOPS)]
    reference = ["vsource a_source 0 sin({vdd/2} 0.5 100meg 0 0 -90)", f"rsource a_source a {SOURCE_OHMS}",
                 "xrefbuf a out vdd 0 refbuf", "xmux out vdd 0 vdd mux_y mux_b vdd 0 tdc_mux",
                 "xclock out 0 cparasitic c=50f"]
    # every dither bit set, so the middle inverter carries its whole switched load
    dither = ["xdtc a vdd vdd vdd vdd ref_d vdd 0 refdtc", "xrmux ref_d vdd 0 vdd r_in r_gate vdd 0 tdc_mux",
              "xrline0 r_in r0 vdd 0 tdc_inv", "xrload0 r0 vdd 0 tdc_load"]
    divider = ["xdq a dq vdd 0 div_inv", "xdb dq db vdd 0 div_inv", "xdiv db div vdd 0 div_inv4",
               "xcwdb db 0 cparasitic c=1f", "xcwdiv div 0 cparasitic c=4f", "xwdiv div 0 cparasitic c=15f",
               "xmux div 0 0 vdd mux_y mux_b vdd 0 tdc_mux"]
    return {
        "tdc_line": (_square("a", vdd) + line, [("stage", "n0", "n1", "both")], CHAIN_STOP),
        "tdc_replica": (_square("a", vdd) + replica,
                        [("line", "r0", "r1", "first"), ("driver1", "r1", "xckdrv.m1", "first"),
                         ("driver2", "xckdrv.m1", "xckdrv.m2", "first"), ("driver3", "xckdrv.m2", "ckr", "first")],
                        FIRST_EDGE_STOP),
        "refbuf": (reference,
                   [("input", "a", "xrefbuf.x", "rise_in"), ("inverter1", "xrefbuf.x", "xrefbuf.m1", "rise_in"),
                    ("inverter2", "xrefbuf.m1", "xrefbuf.m2", "rise_in"),
                    ("inverter3", "xrefbuf.m2", "xrefbuf.m3", "rise_in"),
                    ("inverter4", "xrefbuf.m3", "xrefbuf.m4", "rise_in"),
                    ("output", "xrefbuf.m4", "out", "rise_in")], REFERENCE_STOP),
        "refdtc": (_square("a", vdd) + dither,
                   [("inverter1", "a", "xdtc.a", "both"), ("inverter2", "xdtc.a", "xdtc.x", "both"),
                    ("inverter3", "xdtc.x", "ref_d", "both")], CHAIN_STOP),
        "divider": (_square("a", vdd) + divider, [("inverter", "dq", "db", "both"), ("output", "db", "div", "both")],
                    CHAIN_STOP),
    }


def _edge_instants(time, values, vdd, which):
    """(time, direction) of the output crossings a stage is judged at."""
    half = vdd / 2
    rises = measure.crossings(time, values, half, "rise")
    falls = measure.crossings(time, values, half, "fall")
    rises, falls = rises[rises > 0.2e-9], falls[falls > 0.2e-9]
    if which == "both":
        if rises.size == 0 or falls.size == 0:
            raise ValueError("the output does not both rise and fall")
        return [(rises[0], "rise"), (falls[0], "fall")]
    both = sorted([(at, "rise") for at in rises] + [(at, "fall") for at in falls])
    if not both:
        raise ValueError("the output never crosses half the supply")
    return both[:1]


def window_integral(frequency, density, duration):
    """int S(f) (sin(pi f t) / (pi f))^2 df over the swept frequencies, trapezoidal in f."""
    frequency = _samples(frequency, "frequency")
    density = _samples(density, "density")
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequency must rise and density must not be negative")
    duration = _positive(duration, "duration")
    window = (np.sin(math.pi * frequency * duration) / (math.pi * frequency))**2
    values = density * window
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)


def band_integral(frequency, density, low, high):
    frequency = _samples(frequency, "frequency")
    density = _samples(density, "density")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        return 0.0
    values, band = density[inside], frequency[inside]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(band)) / 2)


def _chain_run(bench, name, lines, stop, saves):
    text = "\n".join([f"{name} jitter chain", bench.includes().rstrip(), "vdd vdd 0 {vdd}"] + lines + [
        ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(saves)}", f"tran {CHAIN_STEP:.1e} {stop:.4e} 0 {CHAIN_STEP:.1e}",
        f"wrdata {name}.dat {' '.join(saves)}", "quit", ".endc", ".end"]) + "\n"
    return _run(bench, text, name)


HOLD_OPEN = 1e12  # ohm, a hold of another edge of the same deck
HOLD_SHUT = 1e-3  # ohm, the held edge's holds: 1 mA moves the held node by 1 uV


def frozen_edges_deck(name, head, lines, edges):
    """One deck that freezes every edge of a chain in turn: head (includes and supply), the chain's lines.

    edges holds (name, source value, input node, input value, output node, output value). Each edge
    has its own hold sources on its input and output, each behind a noiseless resistor that is
    HOLD_OPEN except while its edge is read, so the chain's netlist is read once for all its edges.
    At each edge .noise gives the current noise into the held output, and two operating points give
    the held output's current and its change with the held input (1 mV).
    """
    fixed = [line for line in lines if not line.startswith("vsource")]
    fixed.append(f"vsource a_source 0 dc {edges[0][1]:.6f}")
    for index, (_, _, node_in, value_in, node_out, value_out) in enumerate(edges):
        fixed += [f"vhold_in{index} hold_in{index} 0 dc {value_in:.6f}",
                  f"rhold_in{index} hold_in{index} {node_in} {HOLD_OPEN:.0e} noisy=0",
                  f"vhold_out{index} hold_out{index} 0 dc {value_out:.6f}",
                  f"rhold_out{index} hold_out{index} {node_out} {HOLD_OPEN:.0e} noisy=0",
                  f"hsense{index} sense{index} 0 vhold_out{index} 1"]
    fixed += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1g"]
    points, start, stop = JITTER_SWEEP
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, (edge, source_value, _, value_in, _, _) in enumerate(edges):
        control += [f"alter vsource dc={source_value:.6f}", f"alter rhold_in{index} = {HOLD_SHUT:.0e}",
                    f"alter rhold_out{index} = {HOLD_SHUT:.0e}",
                    f"noise v(sense{index}) vnoise_in dec {points} {start:.3e} {stop:.3e}",
                    f"setplot noise{2 * index + 1}", f"write {edge}.raw onoise_spectrum",
                    "op", f"print i(vhold_out{index})", f"alter vhold_in{index} dc={value_in + 1e-3:.6f}",
                    "op", f"print i(vhold_out{index})", f"alter vhold_in{index} dc={value_in:.6f}",
                    f"alter rhold_in{index} = {HOLD_OPEN:.0e}", f"alter rhold_out{index} = {HOLD_OPEN:.0e}"]
    control += ["quit", ".endc", ".end"]
    return "\n".join([f"{name} frozen edges", *head] + fixed + control) + "\n"


def held_currents(log, count):
    """The two held output currents of each edge, from the deck's log."""
    currents = []
    for index in range(count):
        values = [float(value) for value in
                  re.findall(rf"^i\(vhold_out{index}\) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)]
        if len(values) != 2:
            raise ValueError(f"the log holds {len(values)} held currents of edge {index}, 2 expected")
        currents.append((values[0], values[1]))
    return currents


def _frozen_edges(bench, name, lines, edges):
    """Switching current, input transconductance and output current noise of each frozen edge."""
    text = frozen_edges_deck(name, [bench.includes().rstrip(), "vdd vdd 0 {vdd}"], lines, edges)
    try:
        log = ngspice.run(text, bench.workdir, name).read_text()
        currents = held_currents(log, len(edges))
        results = []
        for (edge, *_), (first, second) in zip(edges, currents):
            spectrum = read_ascii_raw(Path(bench.workdir) / f"{edge}.raw")
            results.append((first, (second - first) / 1e-3, spectrum["frequency"], spectrum["onoise_spectrum"]**2))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    return results


def edge_jitter(current, gain, frequency, density, slope_out, vdd, slope_in=None):
    """rms time error of one frozen edge (s), from the terms described above."""
    current = abs(current)
    if current <= 0 or not math.isfinite(current):
        raise ValueError(f"switching current {current!r} is not positive")
    variance = window_integral(frequency, density, (vdd / 2) / _positive(abs(slope_out), "slope_out")) / current**2
    if slope_in is not None:
        slope_in = _positive(abs(slope_in), "slope_in")
        if gain == 0 or not math.isfinite(gain):
            raise ValueError(f"input transconductance {gain!r} is not usable")
        top = slope_in / vdd
        variance += band_integral(frequency, np.asarray(density) / gain**2, JITTER_BAND[0], top) / slope_in**2
    return math.sqrt(variance)


def replica_stages():
    """Line stages of the TDC's reference replica, counted in its netlist."""
    path = ROOT / "spice" / "tdc.sp"
    count = sum(1 for line in path.read_text().splitlines() if line.lower().startswith("xrline"))
    if count == 0:
        raise BenchError(f"{path} holds no replica line stage (xrline)")
    return count


def block_jitter(bench):
    """Estimated rms jitter per edge (s) of the TDC stage and replica path, refbuf and divider output.

    Figures are estimates from simulated sensitivities and device noise. Each chain takes one
    transient and one deck that freezes all its edges.
    """
    vdd = bench.vdd
    results = {}
    for chain, (lines, stages, stop) in jitter_chains(vdd).items():
        nodes = sorted({node for _, node_in, node_out, _ in stages for node in (node_in, node_out)} | {"a"})
        saves = [f"v({node})" for node in nodes]
        data = _chain_run(bench, f"jitter_{chain}", lines, stop, saves)
        time = data["time"]
        edges, reads = [], []
        for label, node_in, node_out, which in stages:
            output, source = data[f"v({node_out})"], data["v(a)"]
            try:
                if which == "rise_in":
                    rising = measure.crossings(time, source, vdd / 2, "rise")
                    after = _edge_instants(time[time > rising[0]], output[time > rising[0]], vdd, "first")
                    instants = after[:1]
                else:
                    instants = _edge_instants(time, output, vdd, which)
            except (ValueError, IndexError) as error:
                raise BenchError(f"jitter {chain} {label}: {error}") from None
            for at, direction in instants:
                slope_out = float(np.interp(at, time[1:], np.diff(output) / np.diff(time)))
                slope_in = float(np.interp(at, time[1:], np.diff(data[f"v({node_in})"]) / np.diff(time)))
                frozen = {node: float(np.interp(at, time, data[f"v({node})"])) for node in (node_in, node_out, "a")}
                name = f"jitter_{chain}_{label}_{direction}"
                edges.append((name, frozen["a"], node_in, frozen[node_in], node_out, frozen[node_out]))
                reads.append((label, name, slope_out, slope_in if label == "input" and chain == "refbuf" else None))
        variances = {}
        for (label, name, slope_out, slope_in), (current, gain, frequency, density) in zip(
                reads, _frozen_edges(bench, f"jitter_{chain}_frozen", lines, edges)):
            try:
                sigma = edge_jitter(current, gain, frequency, density, slope_out, vdd, slope_in)
            except ValueError as error:
                raise BenchError(f"{name}: {error}") from None
            variances.setdefault(label, []).append(sigma**2)
        for label, values in variances.items():
            results[(chain, label)] = math.sqrt(float(np.mean(values)))
    stage = results[("tdc_line", "stage")]
    refbuf, refdtc, divider = (sum(value**2 for (chain, _), value in results.items() if chain == name)
                               for name in ("refbuf", "refdtc", "divider"))
    # the replica's mux is taken as a line stage
    replica = stage**2 + refdtc + replica_stages() * results[("tdc_replica", "line")]**2
    replica += sum(results[("tdc_replica", label)]**2 for label in ("driver1", "driver2", "driver3"))
    return {"tdc_stage_s": stage, "tdc_replica_s": math.sqrt(replica), "refbuf_s": math.sqrt(refbuf),
            "refdtc_s": math.sqrt(refdtc), "divider_s": math.sqrt(divider), "stages": results}
