#!/usr/bin/env python3
import sys

import numpy as np

from divider_deck import (LOGIC_EDGE, LOGIC_OHMS, cml_clock, cml_clock_smooth, cml_static, deck, environment, input_rises,
                          logic_level, power_up, simulate)
from adpll import bench_env, divider_measure, measure
from adpll.bench_env import BenchError

# RUN SETTINGS
RATIOS = range(20, 33)
REFERENCE = 100e6
RELEASE = 4.5e-9      # after the second prescaler edge at 2.0 GHz, so the counters have loaded
STEPS_PER_CYCLE = 20
# The printed currents are plain means over the time points, which the PULSE clock's breakpoints
# weight, so the ratio that they are read at keeps that clock.
CURRENT_RATIO = 32
# The first div edge comes up to two prescaler periods and the launch delay (1 ns at slow)
# after its count.
SLACK_CYCLES = 12
SLACK = 1.5e-9

# RESTART SWEEP
# At N = 20 (S = 0) the prescaler divides by 4 throughout, so its edges keep the phase that the
# ratio run measured. Restart is released at these offsets from a prescaler edge, one segment
# each, and raised again after the first div edge.
SWEEP_RATIO = 20
SWEEP_OFFSETS = (-1.0e-9, -160e-12, -110e-12, -70e-12, -40e-12, -10e-12)
SEGMENT = 22e-9       # eleven prescaler periods at 2.0 GHz
HOLD = 6.5e-9         # restart high before each release, three prescaler periods

# HALTS
# A run pauses on its div edges and stops one input period and this margin after the last one that
# a figure reads, so that an input edge follows it, and never later than its full window. A ratio
# run reads the second div pulse only where its fall, one ratio period after the first fall, comes
# within that window. The ratio that the currents are read at runs its whole window.
HALT_MARGIN = 0.2e-9

BLOCKS = ["prescaler", "counters", "divider"]
VECTORS = ["v(inp)", "v(inn)", "v(div)", "v(pout)", "v(restart)", "v(xdut.xpresc.q2)", "v(xdut.xpresc.q2b)",
           "i(vcc)", "i(vdd)"]
STIMULUS_NODES = {"inp", "inn", "clkp", "clkn", "restart", "restart_src", "vcc", "vdd", "vload"}


def words(ratio):
    pm1, s = divider_measure.program(ratio)
    return [("pm2", "pm1_2", pm1 >> 2 & 1), ("pm1", "pm1_1", pm1 >> 1 & 1), ("pm0", "pm1_0", pm1 & 1),
            ("s1", "s1", s >> 1 & 1), ("s0", "s0", s & 1)]


def keep(node):
    return node not in STIMULUS_NODES and not node.startswith(("pm1_", "s0", "s1"))


def restart_source(points):
    """restart as a PWL through the logic's drive, from (time, high) corners."""
    text = " ".join(f"{time:.5e} {'{vdd}' if high else '0'}" for time, high in points)
    return f"vrestart restart_src 0 pwl({text})\nrrestart restart_src restart {LOGIC_OHMS}"


def body(ratio, clock, restart):
    lines = ["* STIMULI", clock]
    lines += [logic_level(name, node, high) for name, node, high in words(ratio)]
    lines += [
        restart,
        "",
        "* DUT",
        "xdut inp inn pm1_2 pm1_1 pm1_0 s1 s0 restart ibias div pout vcc vdd 0 divider",
        "",
        "* LOADS",
        "* An inverter stands in for the TDC line input, two flops for the frequency counter.",
        "xdivload div divload vload 0 div_inv4",
        "xfc1 0 pout fc1q vload 0 div_tspc",
        "xfc2 vload pout fc2q vload 0 div_tspc",
    ]
    return "\n".join(lines)


def release_at(time):
    return [(0.0, True), (time, True), (time + LOGIC_EDGE, False)]


class Edges:
    def __init__(self, columns, vdd):
        self.time = columns["time"]
        self.clock = input_rises(columns)
        level = 0.5 * vdd
        self.div = measure.crossings(self.time, columns["v(div)"], level, "rise")
        self.pout = measure.crossings(self.time, columns["v(pout)"], level, "rise")
        self.restart = measure.crossings(self.time, columns["v(restart)"], level, "fall")


def clock(ratio):
    frequency = ratio * REFERENCE
    return cml_clock(frequency) if ratio == CURRENT_RATIO else cml_clock_smooth(frequency)


def _paused(stop):
    return f"if time[length(time)-1] < {stop - 1e-12:.6e}"


def _resume_until(condition):
    return ["delete all", f"stop when {condition}", "resume"]


def ratio_halt(level, ratio, period, stop):
    """Control lines that stop a ratio run after its second div rise, or after the fall that follows it."""
    ratio_period = ratio * period
    margin = period + HALT_MARGIN
    return [
        f"stop when v(div) > {level:.4g}",
        "run",
        _paused(stop),
        "let rise1 = time[length(time)-1]",
        *_resume_until(f"v(div) < {level:.4g}"),
        _paused(stop),
        f"let fall2 = time[length(time)-1] + {ratio_period:.6e}",
        f"let halt = rise1 + {ratio_period + margin:.6e}",
        f"if fall2 < {stop + margin:.6e}",
        f"let halt = fall2 + {margin:.6e}",
        "end",
        *_resume_until("time > $&halt"),
        "end",
        "end",
    ]


def sweep_halt(level, period, last_release, stop):
    """Control lines that stop the restart sweep after the first div rise that follows its last release."""
    return [
        f"stop when time > {last_release + 2 * LOGIC_EDGE:.6e}",
        "run",
        _paused(stop),
        *_resume_until(f"v(div) > {level:.4g}"),
        _paused(stop),
        f"let halt = time[length(time)-1] + {period + HALT_MARGIN:.6e}",
        *_resume_until("time > $&halt"),
        "end",
        "end",
    ]


def ratio_run(bench, state, ratio):
    """One release, the first div edge and one full period."""
    frequency = ratio * REFERENCE
    period = 1.0 / frequency
    stop = RELEASE + (2 * ratio + SLACK_CYCLES) * period + SLACK
    name = f"divider_{ratio}"
    run = ["run"] if ratio == CURRENT_RATIO else ratio_halt(0.5 * bench.vdd, ratio, period, stop)
    text = deck(f"divider bench, ratio {ratio}", bench, BLOCKS,
                body(ratio, clock(ratio), restart_source(release_at(RELEASE))),
                state, period / STEPS_PER_CYCLE, stop, VECTORS, f"{name}.txt", save_only=True, run=run)
    columns = simulate(text, bench.workdir, name)
    return columns, Edges(columns, bench.vdd)


def first_edge(edges, release, ratio, label):
    """Slip and count of the first div edge after release, printed; True when it is wrong."""
    after = edges.div[edges.div > release]
    if after.size == 0:
        print(f"{label}: no div edge after the release")
        return True
    try:
        slip, cycles = divider_measure.restart_count(edges.clock, edges.pout, release, after[0], ratio)
    except ValueError as error:
        print(f"{label}: {error}")
        return True
    wrong = divider_measure.restart_error(slip, cycles, ratio)
    print(f"{label}: first div edge {slip} prescaler edges late, {cycles} input cycles after the sampling edge "
          f"({divider_measure.restart_cycles(ratio)} designed){' WRONG' if wrong else ''}")
    return wrong


def sweep_run(bench, state, pout_phase):
    """Releases of restart across one prescaler period at N = 20, in one run."""
    frequency = SWEEP_RATIO * REFERENCE
    period = 1.0 / frequency
    prescaler_period = 4 * period
    first = pout_phase + prescaler_period * np.ceil((RELEASE + 1e-9 - pout_phase) / prescaler_period)
    points = [(0.0, True)]
    releases = []
    for index, offset in enumerate(SWEEP_OFFSETS):
        # The source's mid-point leads the crossing at the counters by about half its edge.
        release = first + index * SEGMENT + offset - 0.5 * LOGIC_EDGE
        if index:
            points += [(release - HOLD, False), (release - HOLD + LOGIC_EDGE, True)]
        points += [(release, True), (release + LOGIC_EDGE, False)]
        releases.append(release)
    stop = releases[-1] + (SWEEP_RATIO + SLACK_CYCLES) * period + SLACK
    name = "divider_restart_sweep"
    text = deck("divider bench, restart released across one prescaler period", bench, BLOCKS,
                body(SWEEP_RATIO, clock(SWEEP_RATIO), restart_source(points)),
                state, period / STEPS_PER_CYCLE, stop, VECTORS, f"{name}.txt", save_only=True,
                run=sweep_halt(0.5 * bench.vdd, period, releases[-1], stop))
    edges = Edges(simulate(text, bench.workdir, name), bench.vdd)
    errors = 0
    for release in releases:
        falls = edges.restart[edges.restart > release - LOGIC_EDGE]
        if falls.size == 0:
            print(f"release at {release * 1e9:.3f} ns: restart never fell")
            errors += 1
            continue
        crossing = falls[0]
        nearest = edges.pout[np.argmin(np.abs(edges.pout - crossing))]
        label = f"restart falls {(crossing - nearest) * 1e12:+.0f} ps from a prescaler edge"
        errors += first_edge(edges, crossing, SWEEP_RATIO, label)
    return errors


def main():
    bench = environment("divider")
    still = body(SWEEP_RATIO, cml_static(), restart_source([(0.0, True)]))
    try:
        state = power_up(bench, BLOCKS, still, "divider_power_up", keep, ramp_first=True)
    except (BenchError, RuntimeError) as error:
        sys.exit(f"divider bench: {error}")

    ratio_errors = 0
    restart_errors = 0
    delays = []
    highs = []
    lows = []
    currents = {}
    pout_phase = None
    for ratio in RATIOS:
        columns, edges = ratio_run(bench, state, ratio)
        window = edges.time > RELEASE
        currents[ratio] = (-np.mean(columns["i(vcc)"][window]), -np.mean(columns["i(vdd)"][window]))
        div = edges.div[edges.div > RELEASE]
        if div.size < 2:
            print(f"ratio {ratio}: {div.size} div edges after restart, 2 expected")
            ratio_errors += 1
            restart_errors += 1
            continue
        counts = divider_measure.cycle_counts(edges.clock, div[:2])
        ratio_errors += divider_measure.count_errors(counts, ratio) > 0
        restart_errors += first_edge(edges, edges.restart[0], ratio, f"ratio {ratio}")
        q2 = columns["v(xdut.xpresc.q2)"] - columns["v(xdut.xpresc.q2b)"]
        launches = measure.crossings(edges.time, q2, 0.0, "fall")
        delays.extend(divider_measure.launch_delays(edges.clock, launches, div[:2]))
        late = edges.time > RELEASE
        high = divider_measure.high_times(edges.time[late], columns["v(div)"][late], 0.5 * bench.vdd)
        highs.extend(high)
        lows.append(div[1] - div[0] - high[0])
        print(f"ratio {ratio} at {ratio / 10:.1f} GHz: {counts[0]} input cycles per div period, "
              f"div high {high[0] * 1e9:.2f} ns, low {lows[-1] * 1e9:.2f} ns")
        if ratio == SWEEP_RATIO:
            pout_phase = edges.pout[edges.pout < RELEASE][-1]

    if pout_phase is None:
        sys.exit("divider bench: no prescaler edge at the sweep ratio")
    restart_errors += sweep_run(bench, state, pout_phase)

    print(f"ratio_errors = {ratio_errors}")
    print(f"restart_errors = {restart_errors}")
    if not highs or not delays:
        sys.exit("divider bench: no div pulse to measure")
    print(f"div_high_ns = {min(highs) * 1e9:.3f}")
    print(f"div_low_ns = {min(lows) * 1e9:.3f}")
    print(f"div_delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"div_delay_spread_ps = {(np.max(delays) - np.min(delays)) * 1e12:.2f}")
    print(f"presc_current_ma = {currents[32][0] * 1e3:.3f}")
    print(f"divider_vdd_current_ma = {currents[32][1] * 1e3:.3f}")
    print(f"cpu_s = {bench_env.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
