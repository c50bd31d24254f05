import re
from pathlib import Path

import pytest

from adpll import bench_env, deck, fits
from adpll.bench_env import BenchError

RAW = """Title: divider power up
Plotname: Transient Analysis
No. Variables: 2
No. Points: 1
Variables:
\t0\ttime\ttime
\t1\tv(xdiv.xpresc.vref)\tvoltage
Values:
 0\t5e-7
\t1.05
"""

STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.40538e-08, timestep = 1.25e-21\n"


def _bench(tmp_path):
    return bench_env.Bench("model", Path("h.spice"), Path("c.spice"), tmp_path, "tt", 1.2, 1.5, 27.0, 4)


def _steps(text):
    fields = re.search(r"^tran (.+)$", text, re.MULTILINE).group(1).split()
    return float(fields[0]), float(fields[3])


def _stalling(tmp_path, stalls, decks):
    def run(bench, text, name):
        decks.append(text)
        if len(decks) <= stalls:
            (tmp_path / f"{name}.log").write_text(STALL)
            raise BenchError("ngspice error")
        (tmp_path / f"{name}.raw").write_text(RAW)
        return tmp_path / f"{name}.log", 1.0
    return run


def test_ramp_that_stalls_twice_goes_through_with_short_steps(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", _stalling(tmp_path, 2, decks))
    assert deck.power_up(_bench(tmp_path), "* body", "divider_power_up") == ".ic v(xdiv.xpresc.vref)=1.05\n"
    assert [_steps(text) for text in decks] == [(1e-9, 1e-9), (0.2e-9, 1e-9), (0.2e-9, 50e-12)]
    assert all(".options method=gear" in text for text in decks)


def test_ramp_that_passes_keeps_its_long_steps(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", _stalling(tmp_path, 0, decks))
    deck.power_up(_bench(tmp_path), "* body", "divider_power_up")
    assert [_steps(text) for text in decks] == [(1e-9, 1e-9)]


def test_ramp_that_stalls_with_short_steps_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", _stalling(tmp_path, 3, decks))
    with pytest.raises(BenchError):
        deck.power_up(_bench(tmp_path), "* body", "divider_power_up")
    assert len(decks) == 3


def test_divider_ramp_starts_with_the_finer_first_step(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", _stalling(tmp_path, 1, decks))
    deck.power_up(_bench(tmp_path), "* body", "divider_power_up", steps=fits.DIV_POWER_UP_STEPS)
    assert [_steps(text) for text in decks] == [(0.2e-9, 1e-9), (0.2e-9, 50e-12)]
