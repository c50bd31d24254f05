import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider_deck  # noqa: E402

VECTORS = ["v(div)", "v(xdut.xpresc.q2)", "i(vcc)"]


class Bench:
    def includes(self):
        return ".include header.spice\n"


def deck_lines(**options):
    text = divider_deck.deck("divider deck test", Bench(), ["divider"], "* BODY", ".ic v(div)=0\n",
                             20e-12, 30e-9, VECTORS, "out.txt", **options)
    return text.splitlines()


def test_save_only_keeps_the_written_vectors():
    lines = deck_lines(save_only=True)
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(div) v(xdut.xpresc.q2) i(vcc)"]
    assert lines.index(saves[0]) < lines.index(".control")
    assert "wrdata out.txt v(div) v(xdut.xpresc.q2) i(vcc)" in lines


def test_every_vector_kept_by_default():
    assert not any(line.startswith(".save") for line in deck_lines())


def test_step_capped_at_the_divider_maximum():
    assert ".tran 1.5000e-11 3.0000e-08" in deck_lines()


def _evaluate(expression, time, vcc=1.5):
    expression = expression.replace("{vcc-0.25}", str(vcc - 0.25)).replace("{vcc}", str(vcc))
    return eval(expression, {"floor": math.floor, "min": min, "max": max, "time": time})


def _pulse_level(time, period, low, high):
    phase = (time / period) % 1.0
    if phase < 0.25:
        return low + (high - low) * phase * 4
    if phase < 0.5:
        return high
    if phase < 0.75:
        return high - (high - low) * (phase - 0.5) * 4
    return low


def test_smooth_clock_follows_the_pulse_trapezoid():
    frequency = 2.1e9
    period = 1 / frequency
    lines = divider_deck.cml_clock_smooth(frequency).splitlines()
    positive = lines[0].split(" v=", 1)[1]
    negative = lines[1].split(" v=", 1)[1]
    assert lines[0].startswith("bclkp clkp 0 ") and lines[1].startswith("bclkn clkn 0 ")
    assert lines[2:] == ["rclkp clkp inp 50", "rclkn clkn inn 50"]
    for cycle in (0, 1, 37):
        for phase in (0.0, 0.1, 0.125, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9):
            time = (cycle + phase) * period
            assert math.isclose(_evaluate(positive, time), _pulse_level(time, period, 1.25, 1.5), abs_tol=1e-6)
            assert math.isclose(_evaluate(negative, time), _pulse_level(time, period, 1.5, 1.25), abs_tol=1e-6)


def test_default_control_runs_once():
    lines = deck_lines()
    start = lines.index(".control")
    assert lines[start:start + 5] == [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames"]


def test_control_lines_replace_the_run():
    lines = deck_lines(run=("stop when v(div) > 0.6", "run", "resume"))
    start = lines.index(".control")
    assert lines[start + 2:start + 5] == ["stop when v(div) > 0.6", "run", "resume"]
