import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tdc  # noqa: E402
from adpll import deck  # noqa: E402
from adpll.bench_env import BenchError  # noqa: E402
from deck_support import failing_runs  # noqa: E402


def bench(tmp_path):
    return SimpleNamespace(vdd=1.2, workdir=tmp_path, includes=lambda: "* corner\n")


def control_lines(text):
    lines = text.splitlines()
    return lines[lines.index(".control") - 1:]


# DECKS

def test_sweep_deck_sets_the_options_and_the_max_step(tmp_path):
    text = tdc.sweep_deck(bench(tmp_path), np.array([0.0, 16e-12]), "tdc_sweep", "20p", "gminsteps=0")
    control = control_lines(text)
    assert control[0] == ".options method=trap gminsteps=0"
    stop = 3 * tdc.PERIOD + tdc.PERIOD / 2 + tdc.QUIET
    assert f"tran {tdc.SWEEP_STEP} {stop:.5e} 0 20p" in control


def test_ring_deck_sets_the_options(tmp_path):
    text = tdc.ring_deck(bench(tmp_path), 1, "ring16", "gminsteps=0")
    assert control_lines(text)[0] == ".options method=trap gminsteps=0"
    assert ".options method=trap " in control_lines(tdc.ring_deck(bench(tmp_path), 0, "ring32"))


# OPERATING POINT

def test_sweep_goes_to_source_stepping(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(0, decks))
    monkeypatch.setattr(tdc, "read_sweep", lambda path, vdd, count: (path.name, count))
    assert tdc.sweep(bench(tmp_path), np.zeros(3), "tdc_fine", "20p") == ("tdc_fine.txt", 3)
    assert len(decks) == 1
    assert ".options method=trap gminsteps=0" in decks[0]


def test_sweep_falls_back_to_the_default_path(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(1, decks))
    monkeypatch.setattr(tdc, "read_sweep", lambda path, vdd, count: count)
    tdc.sweep(bench(tmp_path), np.zeros(3), "tdc_sweep", "20p")
    assert len(decks) == 2
    assert "gminsteps" not in decks[1]


def test_sweep_that_fails_both_ways_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(2, decks))
    monkeypatch.setattr(tdc, "read_sweep", lambda path, vdd, count: count)
    with pytest.raises(BenchError):
        tdc.sweep(bench(tmp_path), np.zeros(3), "tdc_sweep", "20p")
