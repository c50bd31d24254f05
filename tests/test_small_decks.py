import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def control(name):
    text = deck(name)
    return text[text.index(".control"):]


def transients(name):
    lines = [line.split()[1:] for line in control(name).splitlines() if line.startswith("tran ")]
    return [[number(word) for word in words] for words in lines]


def param(name, key):
    match = re.search(rf"^\.param .*\b{key}=(\S+)", deck(name), re.M)
    return number(match[1])


def window(name, vector):
    match = re.search(rf"^meas tran {vector} avg \S+ from=(\S+) to=(\S+)", control(name), re.M)
    return number(match[1]), number(match[2])


def pulse(name, source):
    match = re.search(rf"^{source} \S+ 0 pulse\((.*)\)", deck(name), re.M)
    words = re.findall(r"\{[^}]*\}|\S+", match[1])
    delay, period = (param(name, word[1:-1]) if word.startswith("{") else number(word)
                     for word in (words[2], words[-1]))
    return delay, period


def whole(span, period):
    cycles = span / period
    return round(cycles) if abs(cycles - round(cycles)) < 1e-3 else None


# FCOUNT_FAST

def test_fcount_fast_gate_holds_88_ring_periods():
    assert whole(40e-9, param("fcount_fast", "period")) == 88
    assert "{40n - 80p}" in deck("fcount_fast")
    assert "abs(fast_sum_count - 176)" in control("fcount_fast")


def test_fcount_fast_clear_falls_before_the_gate():
    clear = re.search(r"^vclear .*pwl\(0 \{vdd\} (\S+) \{vdd\} (\S+) 0\)", deck("fcount_fast"), re.M)
    ring_start, _ = pulse("fcount_fast", "vring")
    assert ring_start < number(clear[1]) < number(clear[2]) < param("fcount_fast", "gate_on")


def test_fcount_fast_windows_sit_in_the_run():
    [(step, stop, start, largest)] = transients("fcount_fast")
    gate_on = param("fcount_fast", "gate_on")
    counting = window("fcount_fast", "counting_mean")
    idle = window("fcount_fast", "idle_mean")
    assert gate_on < counting[0] < counting[1] <= gate_on + 40e-9
    assert idle[0] >= gate_on + 40e-9 + 4e-9
    assert idle[1] == pytest.approx(stop)
    assert whole(idle[1] - idle[0], param("fcount_fast", "period")) == 22
    assert whole(idle[1] - idle[0], pulse("fcount_fast", "vpresc")[1]) == 15
    assert param("fcount_fast", "period") / largest >= 41


# REFBUF

def test_refbuf_current_is_two_whole_cycles_of_the_first_run():
    first, _ = transients("refbuf")
    start, stop = window("refbuf", "supply_sine")
    assert whole(stop - start, 10e-9) == 2
    assert start >= 20e-9
    assert stop == pytest.approx(first[1])


def test_refbuf_hysteresis_run_covers_the_triangle():
    _, second = transients("refbuf")
    assert "vramp ramp_source 0 pwl(0 0 100n {vdd} 200n 0)" in deck("refbuf")
    assert second[1] == pytest.approx(200e-9)
    assert second[3] == pytest.approx(15e-12)
