"""Code schedules of DCO runs that step through several codes in one transient."""

import numpy as np

from adpll import fine_bus

CODE_EDGE_S = 10e-12
PINS = [f"c{bit}" for bit in range(4, -1, -1)] + fine_bus.LINES  # of code_levels


def code_levels(coarse, fine):
    """Level of every code pin, c4 to c0 and the fine bus, at one (coarse, fine) code."""
    levels = {f"c{bit}": (coarse >> bit) & 1 for bit in range(5)}
    levels.update(fine_bus.levels(fine))
    return levels


def toggled_bits(old, new):
    """Code pins that change from one (coarse, fine) code to the next, coarse bits and fine bus lines alike."""
    return bin(old[0] ^ new[0]).count("1") + len(fine_bus.changed(old[1], new[1]))


def hold_times(periods, skipped, cycles, margin, start=0.0):
    """Time at each code: its skipped edges, the cycles read and the part of a cycle in which the code steps."""
    times = [(edges + cycles + 1) * period * margin for edges, period in zip(skipped, periods)]
    times[0] += start
    return times


def pin_steps(codes, hold_times, names, levels_of):
    """Level points (time, 0 or 1) of every named code pin, each code held for its time in turn."""
    switches = np.cumsum(hold_times)[:-1]
    steps = {}
    for name in names:
        levels = [levels_of(*code)[name] for code in codes]
        points = [(0.0, levels[0])]
        for switch, old, new in zip(switches, levels, levels[1:]):
            if new != old:
                points += [(switch, old), (switch + CODE_EDGE_S, new)]
        steps[name] = points
    return steps


def read_holds(codes, hold_times, read):
    """{code: read(index, start, end)} over the hold of each code, an error naming the code it came from."""
    if len(codes) != len(hold_times) or not codes:
        raise ValueError(f"{len(codes)} codes and {len(hold_times)} holds")
    ends = np.cumsum(hold_times)
    table = {}
    for index, code in enumerate(codes):
        try:
            table[code] = read(index, ends[index] - hold_times[index], ends[index])
        except ValueError as error:
            raise type(error)(f"coarse {code[0]} fine {code[1]}: {error}") from None
    return table
