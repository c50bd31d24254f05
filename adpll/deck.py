"""Netlist text, logic and runs of the loop decks."""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

from adpll import fine_bus, ngspice
from adpll.bench_env import BenchError

ROOT = Path(__file__).resolve().parents[1]

# LOOP SETTINGS
RATIO = 32
F_REF = 100e6
T_REF = 1 / F_REF
F_OUT = RATIO * F_REF
RESET_S = 0.2e-9
REF_FALL_S = 0.3e-9
REF_EDGE_S = REF_FALL_S + T_REF / 2
REF_SLEW_S = 100e-12
POWER_RAMP_S = 20e-9
POWER_UP_S = 500e-9
POWER_UP_STEPS = ((1e-9, 1e-9), (0.2e-9, 1e-9), (0.2e-9, 50e-12))  # first and longest step of each try
POWER_SPLIT_S = 60e-9
POWER_HOLD_STEP_S = 1e-9
# The vbn short opens on slow edges, and vbn then takes several hundred ns to come back to ibias, so
# the whole deck holds its supplies this much longer before the ring is kicked. Run b started 0.5 us
# after enable saw the period move by -1.1 ps/us and drifted about 3 ps from the model in its lock
# cycles (loop bench at tt).
VBN_SETTLE_S = 1.5e-6
HOLD_FINE_STEP_S = 50e-12
HOLD_FINE_BEFORE_S = 5e-9
HOLD_FINE_AFTER_S = 15e-9
HOLD_TRIES = 6
OP_BY_SOURCES = "gminsteps=0"
# At slow the prescaler's output toggled during the supply hold with both mux outputs at one level,
# and a run with long steps stalls on such edges. This resistor holds the mux outputs about 25 mV
# apart through the hold, so the prescaler's input is never left balanced. With it in the ramp as
# well, the hold stalled again. The warm-up and the loop runs go without it.
POWER_UP_TILT = "rtilt xtop.muxn 0 20k\n"
WARM_UP_S = 6e-9
STEPS_PER_PERIOD = 50
CODE_DRIVE_OHMS = 200

# PORT NAMES
THERM = [f"t{bit}" for bit in range(31, -1, -1)]
FINE = list(fine_bus.LINES)  # thermometer ft14 to ft0, then binary f3 to f0
COARSE = [f"c{bit}" for bit in range(4, -1, -1)]
COUNTS = [f"a{bit}" for bit in range(11, -1, -1)] + [f"b{bit}" for bit in range(11, -1, -1)]
DITHER = [f"d{bit}" for bit in range(3, -1, -1)]
LOGIC_OUT = DITHER + ["restart", "s1", "s0", "pm1_2", "pm1_1", "pm1_0", "en_hb", "en_lb", "sel"] + COARSE + FINE
DYNAMIC = ["restart"] + DITHER + FINE
TOP_PORTS = set(["ref", "outp", "outn", "ckr", "sel", "en_lb", "en_hb", "pm1_2", "pm1_1", "pm1_0", "s1", "s0",
                 "restart", "bias_en", "ring_en", "ring_half", "fc_sel", "fc_gate", "fc_clear", "vcc", "vdd", "vss"]
                + THERM + FINE + COARSE + COUNTS + DITHER)

# The ivlng shim moves at most 32 bits through one port, so the 34-bit din and the 37-bit dout
# of the wrapper are each split into two ports here.
LOGIC_SOURCES = ("loop_filter_cosim.sv", "loop_filter.sv", "fine_decode.sv")
ADAPTER = """`timescale 1ps/1ps
module loop_cosim_icarus(input [1:0] control, input [31:0] therm, output [3:0] dither, output [13:0] codes,
                         output [18:0] fine);
  loop_filter_cosim filter(.din({control, therm}), .dout({dither, codes, fine}));
endmodule
"""

TYPICAL_HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.param vcc=1.5
"""


# CORNER OUTSIDE SIGNOFF

def standalone(workdir):
    """A typical-corner header and the leaf cells of signoff/parts, for runs outside signoff."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = workdir / "header.spice"
    header.write_text(TYPICAL_HEADER.format(models=models))
    cells = []
    for part in sorted((ROOT / "signoff" / "parts").glob("*.toml")):
        for cell in tomllib.loads(part.read_text()).get("cell", []):
            cells.append(ROOT / cell["schematic"])
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise BenchError(f"no netlist {missing[0]}, run make netlists")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    return header, netlist


# NETLIST TEXT

def block_levels():
    """Transistor block levels above the leaf cells, every spice/*.sp but the top."""
    files = sorted(path for path in (ROOT / "spice").glob("*.sp")
                   if path.name != "adpll_top.sp" and not path.name.startswith("zz_"))
    return "".join(path.read_text() + "\n" for path in files)


def behavioural(names):
    files = ["dco.sp"] if any(name.startswith("dco_") for name in names) else []
    files += [f"{name}.sp" for name in names]
    return "".join((ROOT / "spice" / "behav" / name).read_text() + "\n" for name in files)


def default_params():
    values = {}
    for line in (ROOT / "spice" / "behav" / "params.sp").read_text().splitlines():
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
    return values


def params_text(values):
    return "".join(f".param {key}={value}\n" for key, value in values.items())


def subckt_ports(text, name):
    """Port names of one .subckt, continuation lines included, parameters left out."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            words = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            ports = []
            for word in words:
                if "=" in word or word.lower() in ("params:", "param:"):
                    break
                ports.append(word)
            if not ports:
                raise BenchError(f"subcircuit {name} has no ports")
            return ports
    raise BenchError(f"no .subckt {name}")


def top(behavioural_blocks=(), name="adpll_top"):
    """The analog top with the listed blocks replaced by their behavioural models."""
    text = (ROOT / "spice" / "adpll_top.sp").read_text()
    lines, pending = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("+") and pending:
            pending.append(line)
            continue
        if pending:
            *body, last = pending
            words = last.split()
            if words and words[-1] in behavioural_blocks and pending[0].lower().startswith("x"):
                last = last[:last.rstrip().rfind(words[-1])] + "behav_" + words[-1]
            lines += body + [last]
            pending = []
        pending = [line]
    return "\n".join(lines).replace(".subckt adpll_top", f".subckt {name}", 1) + "\n"


def settle_top(band="hb"):
    """The settling run's top, with the behavioural oscillator enabled by the chosen band's enable."""
    text = (ROOT / "spice" / "behav" / "settle_top.sp").read_text()
    if band not in ("lb", "hb"):
        raise BenchError(f"no band {band!r}")
    if "xosc en_hb " not in text:
        raise BenchError("the settling top has no oscillator on en_hb")
    return text.replace("xosc en_hb ", f"xosc en_{band} ", 1)


def band_of(macros):
    return "hb" if macros["PRESET_SEL"] else "lb"


def dco_outputs(macros):
    """Output nodes of the DCO that the preset selects, in the transistor deck."""
    band = band_of(macros)
    return f"xtop.{band}p", f"xtop.{band}n"


def device_count(text, top_name):
    """MOS and HBT instances under one subcircuit, through the hierarchy."""
    subckts, current = {}, None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            model = next((word.lower() for word in reversed(words) if "=" not in word), "")
            subckts[current].append(model)
    cache = {}

    def count(name):
        if name not in cache:
            mos = hbt = 0
            for model in subckts.get(name, []):
                if model.startswith("sg13_lv_") or model.startswith("sg13_hv_"):
                    mos += 1
                elif model.startswith("npn13g2"):
                    hbt += 1
                elif model in subckts:
                    inner = count(model)
                    mos, hbt = mos + inner[0], hbt + inner[1]
            cache[name] = (mos, hbt)
        return cache[name]

    return count(top_name.lower())


def wrap(words, first, width=100):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    lines.append(line)
    return "\n".join(lines)


def instance(name, subckt, ports, nodes, ground="0"):
    """An instance line mapped by port name, and resistors that hold undriven dither ports low.

    A port the caller does not map is an error unless it is a dither bit (d0 to d3), which the
    loop decks hold at zero because the wrapper keeps the dither stopped.
    """
    mapped, ties = [], []
    for port in ports:
        if port in nodes:
            mapped.append(nodes[port])
        elif re.fullmatch(r"d[0-9]+", port):
            node = f"{name}_{port}"
            mapped.append(node)
            ties.append(f"r{node} {node} {ground} {CODE_DRIVE_OHMS}")
        else:
            raise BenchError(f"{subckt} has a port {port} that the bench does not drive")
    return "\n".join(ties + [wrap(mapped + [subckt], name)])


def top_instance(text, top_name):
    ports = subckt_ports(text, top_name)
    unknown = [port for port in ports if port not in TOP_PORTS]
    if unknown:
        raise BenchError(f"{top_name} has ports {' '.join(unknown)} that the bench does not drive")
    nodes = {port: port for port in ports}
    nodes["vss"] = "0"
    return instance("xtop", top_name, ports, nodes)


# LOGIC

def compile_logic(workdir, name, macros):
    adapter = Path(workdir) / "loop_cosim_icarus.sv"
    adapter.write_text(ADAPTER)
    output = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-D{key}={value}" for key, value in macros.items()]
    command += [str(adapter)] + [str(ROOT / "rtl" / name) for name in LOGIC_SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def logic_text(vvp, restart_delay=0.0):
    inputs = ["rst_n", "ckr"] + THERM
    outputs = " ".join(f"l_{name}" for name in LOGIC_OUT)
    lines = [
        "* LOGIC",
        f"alogicin [{' '.join(inputs)}] [{' '.join('l_' + name for name in inputs)}] logicin",
        ".model logicin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        f"afilter [{' '.join('l_' + name for name in inputs)}] [{outputs}] filter",
        f'.model filter d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
    ]
    driven = [f"l_{name}" for name in DYNAMIC]
    if restart_delay > 0:
        # Run a delays restart so that the first divider edge lands at a chosen phase.
        lines += ["arestart l_restart l_restart_late restartdelay",
                  f".model restartdelay d_buffer rise_delay=1e-12 fall_delay={restart_delay:.4e}"]
        driven[0] = "l_restart_late"
    lines += [
        f"alogicout [{' '.join(driven)}] [{' '.join('o_' + name for name in DYNAMIC)}] logicout",
        ".model logicout dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p",
    ]
    lines += [f"rdrive_{name} o_{name} {name} {CODE_DRIVE_OHMS}" for name in DYNAMIC]
    return "\n".join(lines) + "\n"


def static_codes(macros, power_up):
    """Logic outputs that hold still during a run, driven like the logic drives them.

    The wrapper's codes other than fine, dither and restart are constants, and the bridges would
    give them a step from zero just after time zero, which the DCO enable in particular does not
    forgive (its bias node charges for tens of ns). At rest, fine, dither and restart hold their
    values from the start of the run as well.
    """
    values = {"sel": macros["PRESET_SEL"], "en_hb": macros["PRESET_SEL"], "en_lb": 1 - macros["PRESET_SEL"]}
    values.update({f"c{bit}": (macros["PRESET_COARSE"] >> bit) & 1 for bit in range(5)})
    values.update({f"pm1_{bit}": (macros["PRESET_PM1"] >> bit) & 1 for bit in range(3)})
    values.update({f"s{bit}": (macros["PRESET_S"] >> bit) & 1 for bit in range(2)})
    if power_up:
        values["restart"] = 1
        values.update(fine_bus.levels(macros["PRESET_FINE"]))
        values.update({name: 0 for name in DITHER})
    return "".join(f"rcode_{name} {name} {'vdd' if level else '0'} {CODE_DRIVE_OHMS}\n"
                   for name, level in values.items())


def reference_pulse():
    # The reference starts high, so CKR falls once while restart is high and the filter loads
    # its preset before the loop closes on the next rising edge.
    width = T_REF / 2 - REF_SLEW_S
    return f"pulse({{vdd}} 0 {REF_FALL_S:.4e} {REF_SLEW_S:.0e} {REF_SLEW_S:.0e} {width:.4e} {T_REF:.4e})"


def reference_pwl(rises, stop, repeat=True):
    """A reference that falls at REF_FALL_S and rises at the given times (start of each ramp).

    The first high phase lasts half a reference period and every later one half the period that
    follows it. The last period repeats up to stop unless repeat is off.
    """
    rises = list(rises)
    if not rises or rises[0] <= REF_FALL_S + 2 * REF_SLEW_S or any(b - a <= T_REF / 2 + 2 * REF_SLEW_S
                                                                   for a, b in zip(rises, rises[1:])):
        raise BenchError(f"reference edges {rises} leave no room for the ramps")
    period = rises[-1] - rises[-2] if len(rises) > 1 else T_REF
    while repeat and rises[-1] + period < stop:
        rises.append(rises[-1] + period)
    points = [(0.0, "{vdd}"), (REF_FALL_S, "{vdd}"), (REF_FALL_S + REF_SLEW_S, "0")]
    for index, rise in enumerate(rises):
        following = rises[index + 1] if index + 1 < len(rises) else rise + period
        fall = rise + (T_REF if index == 0 else following - rise) / 2
        points += [(rise, "0"), (rise + REF_SLEW_S, "{vdd}"), (fall, "{vdd}"), (fall + REF_SLEW_S, "0")]
    return "pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"


def stimulus_text(top_text, top_name, macros, outputs_loaded=True, power_up=False, reference=None, ramp=True):
    lines = ["* STATIC CODES", static_codes(macros, power_up)]
    if power_up:
        if ramp:
            lines += ["* SUPPLIES",
                      f"vcc vcc 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vcc}})",
                      f"vdd vdd 0 pwl(0 0 {POWER_RAMP_S:.4e} {{vdd}})"]
        else:
            lines += ["* SUPPLIES", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
        lines += [
            "",
            "* REFERENCE, RESET AND LOGIC AT REST",
            "vref refsource 0 {vdd}",
            "rref refsource ref 50",
            "vreset rst_n 0 0",
        ]
    else:
        lines += [
            "* SUPPLIES",
            "vcc vcc 0 {vcc}",
            "vdd vdd 0 {vdd}",
            "",
            "* REFERENCE AND RESET",
            f"vref refsource 0 {reference or reference_pulse()}",
            "rref refsource ref 50",
            f"vreset rst_n 0 pwl(0 0 {RESET_S:.4e} 0 {RESET_S + 100e-12:.4e} {{vdd}})",
        ]
    lines += [
        "",
        "* STATIC CONTROLS",
        f"rbias_en bias_en vdd {CODE_DRIVE_OHMS}",
        f"rfc_clear fc_clear vdd {CODE_DRIVE_OHMS}",
    ]
    lines += [f"r{name} {name} 0 {CODE_DRIVE_OHMS}" for name in ("ring_en", "ring_half", "fc_sel", "fc_gate")]
    if outputs_loaded:
        lines += ["", "* OUTPUT LOAD",
                  "xloadp outp 0 cap_cmim w=8.1u l=8.1u",
                  "xloadn outn 0 cap_cmim w=8.1u l=8.1u"]
    lines += ["", "* ANALOG TOP", top_instance(top_text, top_name)]
    return "\n".join(lines) + "\n"


def ring_kick(path, tag):
    """A short current pulse into the first ring node after the DCO is enabled.

    A noiseless ring sits at its balanced point, and the enable rises after time zero, so an
    initial condition alone does not start it.
    """
    return f"ikick_{tag} 0 {path}.ring1p pulse(0 50u 200p 10p 10p 50p 1)\n"


def control_text(name, stop, max_step, saves, vcd_nodes, extra=""):
    lines = [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {max_step:.4e} {stop:.4e} 0 {max_step:.4e}",
        "rusage all",
        f"eprvcd {' '.join(vcd_nodes)} > {name}.vcd",
    ]
    return "\n".join(lines) + "\n" + extra + "quit\n.endc\n.end\n"


# RUNS

def run(bench, text, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        log = ngspice.run(text, bench.workdir, name)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"run {name}: {cpu:.1f} s CPU", flush=True)
    return log, cpu


def run_by_sources(bench, make, name):
    """A run whose operating point goes to source stepping at once, and on the default path if that fails.

    make takes the extra .options words and returns the deck. The TDC's operating point fails dynamic
    and true gmin stepping at every corner (about 25 s of the tdc_fit and rings runs at tt) before
    source stepping passes, and gives the same point when it starts there.
    """
    try:
        return run(bench, make(OP_BY_SOURCES), name)
    except BenchError:
        print(f"{name}: no operating point by source stepping alone, again on the default path", flush=True)
        return run(bench, make(""), name)


def wrdata(bench, name):
    try:
        return ngspice.read_columns(Path(bench.workdir) / name)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None


class Usage:
    def __init__(self, log):
        text = Path(log).read_text()
        self.timepoints = _figure(text, "Transient timepoints")
        self.seconds = _figure(text, "Transient analysis time")


def _figure(text, label):
    match = re.search(rf"^{label}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the log has no '{label}'")
    return float(match.group(1))


def power_up(bench, body, name, override=None, stop=POWER_UP_S, steps=POWER_UP_STEPS):
    """Node voltages after a supply ramp with the logic at rest, as .ic lines.

    The operating point of the whole deck fails by gmin and source stepping (the bias core,
    the DCO stages and the TDC each give trouble), so a slow ramp of the supplies finds it,
    bias start-up included, and the loop run starts from it.
    """
    for attempt, (step, longest) in enumerate(steps):
        control = [".options method=gear", ".control", "set num_threads=1", "set filetype=ascii",
                   f"tran {step:.1e} {stop:.4e} {stop - 2e-9:.4e} {longest:.1e}", f"write {name}.raw", "rusage all",
                   "quit", ".endc", ".end"]
        try:
            run(bench, f"{name}\n{body}\n" + "\n".join(control) + "\n", name)
            break
        except BenchError:
            # A ramp that stalls on a too-small time step is run again with a finer first step, which
            # moves the breakpoints that the stall sits on, and then with 50 ps steps throughout. In
            # two mismatch samples the divider fit's ramp stalled with 1 ns steps in an HBT whose model
            # met a NaN (the prescaler bias at 14 ns, the mux at 54 ns), and 50 ps steps went through.
            log = Path(bench.workdir) / f"{name}.log"
            stalled = log.is_file() and "Timestep too small" in log.read_text()
            if not stalled or attempt == len(steps) - 1:
                raise
            step, longest = steps[attempt + 1]
            print(f"{name}: time step too small, again with steps of {step:.1e} s first and {longest:.1e} s "
                  "at most", flush=True)
    return initial_conditions(Path(bench.workdir) / f"{name}.raw", name, override)


def warm_up(bench, body, state, name, stop, override=None, method="trap", step=1 / F_OUT / STEPS_PER_PERIOD):
    """Node voltages at the end of a run with the supplies up and the logic at rest, as .ic lines."""
    control = [f".options method={method}", ".control", "set num_threads=1", "set filetype=ascii",
               f"tran {step:.4e} {stop:.4e} {stop - 20 * step:.4e} {step:.4e}", f"write {name}.raw", "rusage all",
               "quit", ".endc", ".end"]
    run(bench, f"{name}\n{body}\n{state}" + "\n".join(control) + "\n", name)
    return initial_conditions(Path(bench.workdir) / f"{name}.raw", name, override)


def initial_conditions(path, name, override=None):
    """.ic lines from the last point of an ASCII raw file."""
    if not Path(path).is_file():
        raise BenchError(f"{name}: no raw file")
    lines = Path(path).read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except ValueError:
        raise BenchError(f"{name}: raw file not understood") from None
    try:
        names = [line.split()[1] for line in lines[first:values]]
        numbers = [line.split()[-1] for line in lines[values + 1:] if line.strip()]
        if len(numbers) < len(names) or not names:
            raise BenchError(f"{name}: raw file holds no point")
        last = [float(number) for number in numbers[-len(names):]]
    except (IndexError, ValueError):
        raise BenchError(f"{name}: raw file not understood") from None
    state = {node: value for node, value in zip(names, last) if node.startswith("v(") and "#" not in node}
    for node, value in (override or {}).items():
        if node not in state or (isinstance(value, str) and value not in state):
            raise BenchError(f"{name}: no node {node if node not in state else value} to set")
        state[node] = state[value] if isinstance(value, str) else value
    return "".join(f".ic {node}={value:.6g}\n" for node, value in state.items())


def stall_time(log):
    """Time at which a transient stalled on a time step too small, from its log, or None."""
    log = Path(log)
    if not log.is_file():
        return None
    match = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log.read_text())
    return float(match.group(1)) if match else None


def hold_supplies(bench, body, state, name, length):
    """Node voltages after the supplies have been held up for length, with gear and long steps.

    A hold that stalls on a time step too small goes on in parts: long steps up to
    HOLD_FINE_BEFORE_S ahead of the stall, fine steps to HOLD_FINE_AFTER_S past it, and long steps
    again, at most HOLD_TRIES times. At slow the hold stalled where the prescaler's converter
    output switched as its bias came up (36 ns in), in a different HBT with every method, step
    and tolerance tried, and 50 ps steps went through that edge.
    """
    held = 0.0
    for attempt in range(HOLD_TRIES):
        label = name if attempt == 0 else f"{name}_{attempt}"
        rest = length - held
        try:
            return warm_up(bench, body, state, label, rest, method="gear", step=min(POWER_HOLD_STEP_S, rest / 25))
        except BenchError:
            stall = stall_time(Path(bench.workdir) / f"{label}.log")
            if stall is None or not 0 < stall < rest or attempt == HOLD_TRIES - 1:
                raise
        print(f"{label}: time step too small at {stall * 1e9:.2f} ns, on with {HOLD_FINE_STEP_S * 1e12:.0f} ps "
              "steps around it", flush=True)
        lead = stall - HOLD_FINE_BEFORE_S
        if lead > 21 * POWER_HOLD_STEP_S:
            state = warm_up(bench, body, state, f"{label}_lead", lead, method="gear", step=POWER_HOLD_STEP_S)
        else:
            lead = 0.0
        fine = min(stall + HOLD_FINE_AFTER_S, rest) - lead
        state = warm_up(bench, body, state, f"{label}_fine", fine, method="gear", step=HOLD_FINE_STEP_S)
        held += lead + fine
        if held >= length:
            return state


def transistor_state(bench, name, macros):
    """Initial conditions of the whole transistor deck at the preset codes with the ring running.

    The supplies ramp with gear and long steps, then the ring is kicked and runs with the logic at
    rest until its start-up has passed, and the run takes the last point.
    """
    top_text = top()
    common = [bench.includes(), block_levels(), top_text]
    ramp = "\n".join(common + [stimulus_text(top_text, "adpll_top", macros, power_up=True)])
    steady = "\n".join(common + [stimulus_text(top_text, "adpll_top", macros, power_up=True, ramp=False)])
    state = power_up(bench, ramp, f"{name}_power_up", stop=POWER_SPLIT_S)
    state = hold_supplies(bench, steady + POWER_UP_TILT, state, f"{name}_power_hold",
                          POWER_UP_S - POWER_SPLIT_S + VBN_SETTLE_S)
    state += ring_kick(f"xtop.xdco_{band_of(macros)}", band_of(macros))
    return warm_up(bench, steady, state, f"{name}_warm_up", WARM_UP_S)


def transistor_deck(bench, title, name, macros, vvp, stop, saves, vcd_nodes, extra="",
                    restart_delay=0.0, reference=None, state=None):
    """The whole transistor deck with the logic, started from a power-up at the preset codes.

    Run b and the full run both take their deck from here.
    """
    top_text = top()
    includes = [bench.includes(), block_levels(), top_text]
    if state is None:
        state = transistor_state(bench, name, macros)
    return "\n".join([
        f"{title} at {bench.corner}",
        *includes,
        stimulus_text(top_text, "adpll_top", macros, reference=reference),
        logic_text(vvp, restart_delay=restart_delay),
        state,
        control_text(name, stop, 1 / F_OUT / STEPS_PER_PERIOD, saves, vcd_nodes, extra=extra),
    ])
