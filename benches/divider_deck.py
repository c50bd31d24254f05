import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from adpll import measure, ngspice  # noqa: E402
from adpll.bench_env import BenchError, from_environment  # noqa: E402

# STIMULUS
SWING = 0.25          # single-ended CML swing, the least the dcomux gives
SOURCE_OHMS = 50
LOGIC_OHMS = 200
LOGIC_EDGE = 50e-12
# Steps above about 15 ps let a power-up of the converter followers diverge (VBIC self-heating
# gets a NaN). The fine runs start settled, but still cap their step.
MAX_STEP = 15e-12

# POWER-UP
# The operating point of the latches, the TSPC counters and the bias core does not converge from
# scratch, and the bias cell takes about 300 ns to start. Three ways reach the powered state, and
# the last point of any of them starts every fine run as .ic lines:
# - ramp: the whole deck ramps its supplies and runs 500 ns in 1 ns steps (gear). At slow a latch
#   regenerates while its tail current creeps up, and VBIC self-heating gets a NaN at 103 ns.
# - held bias: the bias cell settles alone into a copy of the prescaler's tail reference, and the
#   whole deck finds its operating point with the bias nodes held there and settles in fine steps.
#   With the counters in the deck this converges at slow only.
# - from rest: the settled bias cell sits on its own steady supplies while the rest of the deck
#   ramps up from zero, so no operating point of the latches is needed and a prescaler that runs
#   free still starts.
POWER_RAMP = 20e-9
BIAS_UP = 500e-9
BIAS_STEP = 1e-9
SETTLE_UP = 12e-9
SETTLE_STEP = 8e-12
REST_RAMP = 5e-9
REST_SETTLE = 25e-9
REST_SUPPLIES = ("vcc_bias", "vdd_bias")

def environment(bench):
    try:
        return from_environment(bench)
    except BenchError as error:
        sys.exit(str(error))


def bias_cell(node="ibias", vcc="vcc", vdd="vdd"):
    """The bias cell at the corner, one unit into node, the other outputs parked on vcc."""
    return f"xbias {vdd} {node} {vcc} {vcc} {vcc} {vcc} {vcc} {vcc} {vcc} {vcc} 0 bias"


def cml_clock(frequency, start=0.0):
    """Differential trapezoid clock at CML levels through the source resistance."""
    period = 1.0 / frequency
    edge = period / 4
    high = period / 2 - edge
    return "\n".join([
        f"vclkp clkp 0 pulse({{vcc-{SWING}}} {{vcc}} {start:.5e} {edge:.5e} {edge:.5e} {high:.5e} {period:.5e})",
        f"vclkn clkn 0 pulse({{vcc}} {{vcc-{SWING}}} {start:.5e} {edge:.5e} {edge:.5e} {high:.5e} {period:.5e})",
        f"rclkp clkp inp {SOURCE_OHMS}",
        f"rclkn clkn inn {SOURCE_OHMS}",
    ])


def cml_clock_smooth(frequency, start=0.0):
    """The same trapezoid as cml_clock from B sources, which set no breakpoints.

    A PULSE source sets a breakpoint at each of its four corners a period, and the solver restarts
    from a tenth of its step after each one, which costs about a quarter of a fine run's points.
    """
    phase = f"((time-{start:.5e})*{frequency:.6e})"
    shape = f"min(1,max(0,min(4*({phase}-floor({phase})),3-4*({phase}-floor({phase})))))"
    return "\n".join([
        f"bclkp clkp 0 v={{vcc-{SWING}}}+{SWING}*{shape}",
        f"bclkn clkn 0 v={{vcc}}-{SWING}*{shape}",
        f"rclkp clkp inp {SOURCE_OHMS}",
        f"rclkn clkn inn {SOURCE_OHMS}",
    ])


def cml_static():
    """Both inputs at the common mode, so the coupled clock gates already sit at the running clock's mean."""
    return "\n".join([
        f"vclkp clkp 0 {{vcc-{SWING / 2}}}",
        f"vclkn clkn 0 {{vcc-{SWING / 2}}}",
        f"rclkp clkp inp {SOURCE_OHMS}",
        f"rclkn clkn inn {SOURCE_OHMS}",
    ])


def logic_level(name, node, high):
    level = "{vdd}" if high else "0"
    return f"v{name} {node}_src 0 {level}\nr{name} {node}_src {node} {LOGIC_OHMS}"


def _supplies(ramp, ramp_time=POWER_RAMP):
    if ramp:
        return [f"vcc vcc 0 pwl(0 0 {ramp_time:.3e} {{vcc}})",
                f"vdd vdd 0 pwl(0 0 {ramp_time:.3e} {{vdd}})",
                f"vload vload 0 pwl(0 0 {ramp_time:.3e} {{vdd}})"]
    return ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vload vload 0 {vdd}"]


def _top(title, bench, blocks, body, ramp):
    includes = [f".include {ROOT / 'spice' / block}.sp" for block in blocks]
    return [title, bench.includes().rstrip(), *includes, "", "* SUPPLIES AND BIAS", *_supplies(ramp),
            bias_cell(), "", body, ""]


def _run_to_state(lines, bench, name):
    raw = bench.workdir / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    ngspice.run("\n".join(lines), bench.workdir, name)
    return last_point(raw)


def _ic_lines(state):
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items()))


def _gear_control(name, stop, step):
    return [".options method=gear", ".control", "set num_threads=1", "set filetype=ascii",
            f"tran {step:.3e} {stop:.4e} {stop - 2 * step:.4e} {step:.3e}", f"write {name}.raw", "quit", ".endc", ".end", ""]


def ramp_state(bench, blocks, body, name):
    lines = _top(f"{name}, power-up", bench, blocks, body, ramp=True)
    return _run_to_state(lines + _gear_control(name, BIAS_UP, BIAS_STEP), bench, name)


def held_bias_state(bench, blocks, body, name, from_rest=False):
    bias_lines = [f"{name}, bias start-up", bench.includes().rstrip(), f".include {ROOT / 'spice' / 'prescaler'}.sp",
                  "", "* SUPPLIES AND BIAS", *_supplies(ramp=True), bias_cell(), "",
                  "* LOAD", f"vcm cm 0 {{vcc-{SWING / 2}}}", "xload cm cm ibias nb ckp ckn vref vcc 0 div_bias", ""]
    first = _run_to_state(bias_lines + _gear_control(f"{name}_bias", BIAS_UP, BIAS_STEP), bench, f"{name}_bias")
    bias = {node: value for node, value in first.items() if node == "ibias" or node.startswith("xbias.")}
    if "ibias" not in bias:
        raise BenchError(f"{name}: the bias start-up gave no ibias")
    if from_rest:
        return _rest_state(bench, blocks, body, name, bias)
    lines = _top(f"{name}, settle from the bias", bench, blocks, body, ramp=False)
    lines += [_ic_lines(bias), ".options method=trap", ".control", "set num_threads=1", "set filetype=ascii",
              f"tran {SETTLE_STEP:.3e} {SETTLE_UP:.4e} {SETTLE_UP - 4 * SETTLE_STEP:.4e} {SETTLE_STEP:.3e}",
              f"write {name}.raw", "quit", ".endc", ".end", ""]
    return _run_to_state(lines, bench, name)


def _rest_state(bench, blocks, body, name, bias):
    vcc_bias, vdd_bias = REST_SUPPLIES
    includes = [f".include {ROOT / 'spice' / block}.sp" for block in blocks]
    lines = [f"{name}, power-up from rest with the bias settled", bench.includes().rstrip(), *includes, "",
             "* SUPPLIES AND BIAS", *_supplies(ramp=True, ramp_time=REST_RAMP),
             f"v{vcc_bias} {vcc_bias} 0 {{vcc}}", f"v{vdd_bias} {vdd_bias} 0 {{vdd}}",
             bias_cell(vcc=vcc_bias, vdd=vdd_bias), "", body, "",
             _ic_lines(bias), ".options method=trap", ".control", "set num_threads=1", "set filetype=ascii",
             f"tran {SETTLE_STEP:.3e} {REST_SETTLE:.4e} {REST_SETTLE - 4 * SETTLE_STEP:.4e} {SETTLE_STEP:.3e}",
             f"write {name}.raw", "quit", ".endc", ".end", ""]
    state = _run_to_state(lines, bench, name)
    return {node: value for node, value in state.items() if node not in REST_SUPPLIES}


def power_up(bench, blocks, body, name, keep, ramp_first=False, from_rest=False):
    """Node voltages of the powered and settled deck, as .ic lines for the nodes that keep accepts."""
    if ramp_first:
        try:
            state = ramp_state(bench, blocks, body, name)
        except (BenchError, RuntimeError) as error:
            print(f"power-up ramp failed ({error}), the held-bias start is used")
            try:
                state = held_bias_state(bench, blocks, body, f"{name}_held")
            except (BenchError, RuntimeError) as error:
                print(f"held-bias start failed ({error}), the start from rest is used")
                state = held_bias_state(bench, blocks, body, f"{name}_rest", from_rest=True)
    else:
        state = held_bias_state(bench, blocks, body, name, from_rest)
    kept = {node: value for node, value in state.items() if keep(node)}
    if not kept:
        raise BenchError(f"{name}: the power-up kept no node")
    return _ic_lines(kept)


def last_point(path):
    """Node voltages of the last point of an ASCII raw file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except ValueError:
        raise BenchError(f"{path}: raw file not understood") from None
    names = [line.split()[1] for line in lines[first:values]]
    numbers = [line.split()[-1] for line in lines[values + 1:] if line.strip()]
    if not names or len(numbers) < len(names):
        raise BenchError(f"{path}: raw file holds no point")
    last = [float(number) for number in numbers[-len(names):]]
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def deck(title, bench, blocks, body, state, step, stop, vectors, data, save_only=False, run=("run",)):
    lines = _top(title, bench, blocks, body, ramp=False)
    if save_only:
        # Only the written vectors are kept, which takes about a tenth off a divider run and leaves
        # its points unchanged. They must then be plain node voltages and branch currents.
        lines.append(f".save {' '.join(vectors)}")
    lines += [state, ".options method=trap",
              f".tran {min(step, MAX_STEP):.4e} {stop:.4e}",
              ".control", "set num_threads=1", *run, "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, workdir, name):
    """Run one deck and return its columns by vector name."""
    data = workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    ngspice.run(text, workdir, name)
    return ngspice.read_columns(data)


def input_rises(columns):
    return measure.crossings(columns["time"], columns["v(inp)"] - columns["v(inn)"], 0.0, "rise")
