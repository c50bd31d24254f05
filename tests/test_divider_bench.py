import sys
from pathlib import Path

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
