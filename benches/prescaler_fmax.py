#!/usr/bin/env python3
import sys

import numpy as np

from divider_deck import cml_clock, cml_static, deck, environment, input_rises, logic_level, power_up, simulate
from adpll import bench_env, divider_measure, measure
from adpll.bench_env import BenchError

# RUN SETTINGS
# Top input frequency of each corner, the fastest DCO code with margin, and the slowest. The
# crossings of make crossings take the dco_ends top with about 3% margin.
TOP = {"tt": 5.2e9, "slow": 3.4e9, "fast": 6.0e9,
       "slow_cold": 4.0e9, "fast_hot_low": 5.65e9, "slow_fast_passives": 4.93e9, "fast_slow_passives": 4.7e9}
BOTTOM = 1.2e9
SETTLE = 4e-9
PERIODS = {"top": 12, "bottom": 6}
STEPS_PER_CYCLE = 50
COUNTER_FLOPS = 9
STIMULUS_NODES = {"inp", "inn", "clkp", "clkn", "mc", "mc_src", "vcc", "vdd", "vload"}


def keep(node):
    return node not in STIMULUS_NODES


def body(clock, modulus_control):
    loads = [f"xck{index} 0 out ckq{index} vload 0 div_tspc" for index in range(COUNTER_FLOPS)]
    return "\n".join([
        "* STIMULI",
        clock,
        logic_level("mc", "mc", modulus_control),
        "",
        "* DUT",
        "xdut inp inn mc ibias out outb vcc vdd 0 prescaler",
        "",
        "* LOADS",
        "* Flops stand in for the counters and the frequency counter on out, two for outb.",
        *loads,
        "xckb1 0 outb ckbq1 vload 0 div_tspc",
        "xckb2 0 outb ckbq2 vload 0 div_tspc",
    ])


def main():
    bench = environment("prescaler_fmax")
    corner, vdd = bench.corner, bench.vdd
    if corner not in TOP:
        sys.exit(f"prescaler_fmax bench: no top frequency for corner {corner}")
    try:
        state = power_up(bench, ["prescaler"], body(cml_static(), 0), "prescaler_fmax_power_up", keep)
    except (BenchError, RuntimeError) as error:
        sys.exit(f"prescaler_fmax bench: {error}")
    vectors = ["v(inp)", "v(inn)", "v(out)", "i(vcc)", "i(vdd)"]
    errors = 0
    for place, frequency in (("top", TOP[corner]), ("bottom", BOTTOM)):
        for modulus_control in (0, 1):
            ratio = 4 + modulus_control
            period = 1.0 / frequency
            stop = SETTLE + (PERIODS[place] + 1.5) * ratio * period
            name = f"prescaler_fmax_{place}_mc{modulus_control}"
            text = deck(f"prescaler at {frequency / 1e9:.2f} GHz, mc {modulus_control}", bench, ["prescaler"],
                        body(cml_clock(frequency), modulus_control), state, period / STEPS_PER_CYCLE, stop,
                        vectors, f"{name}.txt")
            columns = simulate(text, bench.workdir, name)
            time = columns["time"]
            if place == "top" and modulus_control == 0:
                window = time >= SETTLE
                current = -np.mean(columns["i(vcc)"][window])
                vdd_current = -np.mean(columns["i(vdd)"][window])
                swing = np.ptp(columns["v(out)"][window])
            out = measure.crossings(time, columns["v(out)"], 0.5 * vdd, "rise")
            out = out[out >= SETTLE]
            if out.size < PERIODS[place] + 1:
                print(f"{frequency / 1e9:.2f} GHz, mc {modulus_control}: {out.size} output edges, "
                      f"{PERIODS[place] + 1} expected")
                errors += PERIODS[place]
                continue
            counts = divider_measure.cycle_counts(input_rises(columns), out[:PERIODS[place] + 1])
            errors += divider_measure.count_errors(counts, ratio)
            print(f"{frequency / 1e9:.2f} GHz, mc {modulus_control}: input cycles per output period "
                  f"{' '.join(map(str, counts))}")

    print(f"fmax_errors = {errors}")
    print(f"presc_current_ma = {current * 1e3:.3f}")
    print(f"presc_vdd_current_ma = {vdd_current * 1e3:.3f}")
    print(f"out_swing_v = {swing:.4g}")
    print(f"cpu_s = {bench_env.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
