import math
import sys
from pathlib import Path

import pytest

from adpll import ngspice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider  # noqa: E402


def test_current_ratio_keeps_the_pulse_clock():
    assert divider.clock(32).startswith("vclkp clkp 0 pulse({vcc-0.25} {vcc} 0.00000e+00 7.81250e-11")


def test_other_runs_take_the_smooth_clock():
    for ratio in (20, 23, 31):
        text = divider.clock(ratio)
        assert text.startswith("bclkp clkp 0 v=")
        assert f"*{ratio * 1e8:.6e})" in text
        assert "pulse(" not in text


def _last_time(tmp_path, source, stop, control, name):
    deck = "\n".join([f"{name} deck", source, "rdiv div 0 1k", f".tran 10p {stop:.4e}", ".control",
                      "set num_threads=1", *control, "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(div)", ".endc",
                      ".end", ""])
    ngspice.run(deck, tmp_path, name)
    return ngspice.read_columns(tmp_path / f"{name}.txt")["time"][-1]


# div rises at 10 ns and falls near 14 ns, every 10 ns
PULSES = "vdiv div 0 pulse(0 1.2 10n 10p 10p 4n 10n)"


# Ratio 20 at 0.5 ns: the halt comes one input period and 0.2 ns after the last edge read.
@pytest.mark.parametrize("stop, halt", [(26e-9, 24.72e-9), (24.1e-9, 24.1e-9), (23.5e-9, 23.5e-9), (22.5e-9, 20.71e-9),
                                        (19.5e-9, 19.5e-9)])
def test_ratio_run_stops_after_the_last_edge_that_it_reads(tmp_path, stop, halt):
    control = divider.ratio_halt(0.6, 20, 0.5e-9, stop)
    assert math.isclose(_last_time(tmp_path, PULSES, stop, control, "ratio"), halt, abs_tol=30e-12)


def test_ratio_run_without_div_edges_runs_its_window(tmp_path):
    control = divider.ratio_halt(0.6, 20, 0.5e-9, 30e-9)
    assert _last_time(tmp_path, "vdiv div 0 0", 30e-9, control, "still") == pytest.approx(30e-9)


def test_sweep_stops_after_the_first_rise_past_its_last_release(tmp_path):
    control = divider.sweep_halt(0.6, 0.5e-9, 25e-9, 60e-9)
    assert math.isclose(_last_time(tmp_path, PULSES, 60e-9, control, "sweep"), 30.71e-9, abs_tol=30e-12)
