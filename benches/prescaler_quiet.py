#!/usr/bin/env python3
import sys

import numpy as np

from divider_deck import SOURCE_OHMS, SWING, deck, environment, logic_level, power_up, simulate
from adpll import bench_env, divider_measure
from adpll.bench_env import BenchError

# RUN SETTINGS
# The fine run starts from the power-up's last point, so it settles in a few ns.
SETTLE = 2e-9
WINDOW = 50e-9
STEP = 8e-12
# A free-running latch ring can run faster than the CML-to-CMOS converter follows (about 3.3 GHz
# at fast with the clock gate offset lost), so the core output q2 is counted as well as out and outb.
CORE_BAND = 0.05
STIMULUS_NODES = {"cm", "inp", "inn", "mc", "mc_src", "vcc", "vdd", "vload"}


def body(modulus_control):
    return "\n".join([
        "* STIMULI",
        "* Both inputs sit at the CML common mode, as from a stopped DCO.",
        f"vcm cm 0 {{vcc-{SWING / 2}}}",
        f"rinp cm inp {SOURCE_OHMS}",
        f"rinn cm inn {SOURCE_OHMS}",
        logic_level("mc", "mc", modulus_control),
        "",
        "* DUT",
        "xdut inp inn mc ibias out outb vcc vdd 0 prescaler",
        "",
        "* LOADS",
        "xfc1 0 out fc1q vload 0 div_tspc",
        "xfc2 vload outb fc2q vload 0 div_tspc",
    ])


def keep(node):
    return node not in STIMULUS_NODES


def main():
    bench = environment("prescaler_quiet")
    vdd = bench.vdd
    vectors = ["v(out)", "v(outb)", "v(xdut.ckp)", "v(xdut.ckn)", "v(xdut.q2)", "v(xdut.q2b)"]
    toggles = 0
    core_toggles = 0
    swings = []
    offsets = []
    for modulus_control in (0, 1):
        name = f"prescaler_quiet_mc{modulus_control}"
        try:
            state = power_up(bench, ["prescaler"], body(modulus_control), f"{name}_power_up", keep, from_rest=True)
        except (BenchError, RuntimeError) as error:
            sys.exit(f"prescaler_quiet bench: {error}")
        text = deck(f"prescaler with no input, mc {modulus_control}", bench, ["prescaler"],
                    body(modulus_control), state, STEP, SETTLE + WINDOW, vectors, f"{name}.txt")
        columns = simulate(text, bench.workdir, name)
        time = columns["time"]
        window = time >= SETTLE
        for output in ("v(out)", "v(outb)"):
            count = divider_measure.transitions(time, columns[output], 0.5 * vdd, start=SETTLE)
            toggles += count
            swings.append(np.ptp(columns[output][window]))
            print(f"mc {modulus_control}: {output} makes {count} transitions after {SETTLE * 1e9:.0f} ns")
        core = columns["v(xdut.q2)"] - columns["v(xdut.q2b)"]
        count = divider_measure.differential_transitions(time, core, CORE_BAND, start=SETTLE)
        core_toggles += count
        print(f"mc {modulus_control}: q2 - q2b makes {count} transitions beyond +-{CORE_BAND * 1e3:.0f} mV, "
              f"last {core[-1] * 1e3:+.0f} mV")
        offsets.append(np.mean(columns["v(xdut.ckn)"][window] - columns["v(xdut.ckp)"][window]))

    print(f"quiet_toggles = {toggles + core_toggles}")
    print(f"core_toggles = {core_toggles}")
    print(f"out_swing_v = {max(swings):.4g}")
    print(f"clock_offset_mv = {min(offsets) * 1e3:.1f}")
    print(f"cpu_s = {bench_env.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
