"""The DCO's frequency over the microseconds after its enable, read from transistor runs."""

import math
from dataclasses import dataclass

import numpy as np

from adpll import dco_table, measure
from adpll.bench_env import BenchError

# READS
# Each read releases the ring, kicks it and times it. Between reads a conductance across the first
# stage's outputs holds the ring at its balanced point, so the microseconds between reads take
# HOLD_STEP_S steps. Inside a read, breakpoints of an unconnected source every STEPS_PER_PERIOD-th
# of the expected period hold the time step. With the error control's own steps a free ring read
# 0.48 GHz for 2.13 GHz, and at ten breakpoints a period the rise read 0.49 % against 0.41 % at
# forty (tt, low band, coarse 12).
ENABLE_S = 5e-9
READS_S = (0.5e-6, 3e-6, 15e-6)    # after the enable; the first is when the table's power-up ends
READ_SPAN_S = 18e-9
READ_SETTLE_S = 8e-9               # from the kick to the first timed edge
CLAMP_SIEMENS = 0.05
CLAMP_EDGE_S = 0.5e-9
HOLD_STEP_S = 3e-9
STEPS_PER_PERIOD = 40
KICK_AMPS = 50e-6
LEAST_PERIODS = 10


@dataclass(frozen=True)
class EnableRise:
    """Frequency after enable as f_inf (1 - a exp(-t / tau)), taken relative to the table at table_s."""

    a: float = 0.0
    tau_s: float = 1e-6
    table_s: float = READS_S[0]

    def factor(self, elapsed):
        """Frequency at elapsed seconds after the enable over the table's value."""
        return (1 - self.a * math.exp(-elapsed / self.tau_s)) / (1 - self.a * math.exp(-self.table_s / self.tau_s))

    def rise(self, start, end):
        """Relative change of the frequency from start to end seconds after the enable."""
        return self.factor(end) / self.factor(start) - 1


def fit(times, frequencies):
    """EnableRise through three reads.

    The time constant comes from the ratio of the two later changes. A ratio at or below 1 (done by
    the second read) gives a fifth of the first interval, and one at or above the linear limit a
    time constant of 1 ms, a ramp over the model's runs.
    """
    (t0, t1, t2), (f0, f1, f2) = times, frequencies
    if not t0 < t1 < t2 or min(frequencies) <= 0:
        raise ValueError(f"reads at {times} s of {frequencies} Hz cannot be fitted")
    linear = (t2 - t0) / (t1 - t0)
    ratio = (f2 - f0) / (f1 - f0) if f1 != f0 else math.inf

    def shape(tau):
        return (math.exp(-t0 / tau) - math.exp(-t2 / tau)) / (math.exp(-t0 / tau) - math.exp(-t1 / tau))

    if ratio <= 1:
        tau = (t1 - t0) / 5
    elif ratio >= linear:
        tau = 1e-3
    else:
        low, high = (t1 - t0) / 50, 1e-3
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if shape(middle) < ratio else (low, middle)
        tau = math.sqrt(low * high)
    u0, u2 = math.exp(-t0 / tau), math.exp(-t2 / tau)
    q = f2 / f0
    a = (q - 1) / (q * u0 - u2)
    return EnableRise(a=a, tau_s=tau, table_s=t0)


def deck(bench, band, code, step):
    """One DCO of the band at code, enabled at ENABLE_S, held at rest but for the reads."""
    levels = ["0 1"]
    for read in READS_S:
        start = ENABLE_S + read
        levels += [f"{start:.4e} 1", f"{start + CLAMP_EDGE_S:.4e} 0", f"{start + READ_SPAN_S:.4e} 0",
                   f"{start + READ_SPAN_S + CLAMP_EDGE_S:.4e} 1"]
    breakpoints = []
    for read in READS_S:
        start = ENABLE_S + read
        breakpoints += [f"{start + index * step:.6e} {index % 2}" for index in range(int(READ_SPAN_S / step))]
    kicks = [f"ikick{index} 0 xdco0.ring1p pulse(0 {KICK_AMPS:g} {ENABLE_S + read + CLAMP_EDGE_S:.4e} 10p 10p 40p 1)"
             for index, read in enumerate(READS_S)]
    body = dco_table.band_deck(bench, band, [code], rest=False, enable=ENABLE_S)
    stop = ENABLE_S + READS_S[-1] + READ_SPAN_S + 2 * CLAMP_EDGE_S
    lines = [
        f"dco_{band} after enable at {bench.corner}",
        body,
        "* HOLD AND READS",
        f"vclamp clamp 0 pwl({' '.join(levels)})",
        f"bclamp xdco0.ring1p xdco0.ring1n i=(v(xdco0.ring1p)-v(xdco0.ring1n))*v(clamp)*{CLAMP_SIEMENS:g}",
        *kicks,
        f"vbreak breaks 0 pwl({' '.join(breakpoints)})",
        "rbreak breaks 0 1meg",
        ".options method=trap rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(p0) v(n0)",
        f"tran {HOLD_STEP_S:.4e} {stop:.4e} 0 {HOLD_STEP_S:.4e}",
        f"wrdata dco_{band}_rise.dat v(p0) v(n0)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_frequencies(time, difference):
    """Mean frequency of each read from the rising zero crossings of the differential output."""
    edges = measure.crossings(time, difference, 0.0, "rise")
    frequencies = []
    for read in READS_S:
        start = ENABLE_S + read + CLAMP_EDGE_S + READ_SETTLE_S
        inside = edges[(edges >= start) & (edges <= ENABLE_S + read + READ_SPAN_S)]
        if inside.size < LEAST_PERIODS + 1:
            raise ValueError(f"{inside.size} rising edges in the read at {read * 1e6:.2f} us, "
                             f"{LEAST_PERIODS + 1} needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def measure_rise(bench, band, code, frequency, log=print):
    """EnableRise of one DCO of the band at code, expected near frequency, from one run at the bench's corner."""
    from adpll.deck import run, wrdata

    step = 1 / frequency / STEPS_PER_PERIOD
    run(bench, deck(bench, band, code, step), f"dco_{band}_rise")
    data = wrdata(bench, f"dco_{band}_rise.dat")
    try:
        frequencies = read_frequencies(data["time"], data["v(p0)"] - data["v(n0)"])
        rise = fit(READS_S, frequencies)
    except ValueError as error:
        raise BenchError(f"dco_{band} rise after enable: {error}") from None
    reads = ", ".join(f"{value / 1e9:.5f} GHz at {read * 1e6:g} us" for read, value in zip(READS_S, frequencies))
    log(f"dco_{band} after enable at coarse {code[0]}, fine {code[1]}: {reads}; a = {rise.a:.5f}, "
        f"tau = {rise.tau_s * 1e6:.2f} us")
    return rise, np.array(frequencies)
