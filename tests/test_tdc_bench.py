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

def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_sweep_deck_sets_the_options_and_the_max_step(tmp_path):
    text = tdc.sweep_deck(bench(tmp_path), np.array([0.0, 16e-12]), "tdc_sweep", "20p", "gminsteps=0")
    control = control_lines(text)
    assert control[0] == ".options method=trap gminsteps=0"
    assert f"tran {tdc.SWEEP_STEP} 1.79000e-08 0 20p" in control


def test_sweep_deck_edges(tmp_path):
    text = tdc.sweep_deck(bench(tmp_path), np.array([100e-12, -300e-12]), "tdc_sweep", "20p")
    ref = source_points(text, "vref")
    div = source_points(text, "vdiv")
    assert [time for time, level in ref[1:]] == pytest.approx(
        [5e-9, 5.05e-9, 7.5e-9, 7.55e-9, 9.4e-9, 9.45e-9, 11.9e-9, 11.95e-9], abs=1e-14)
    assert [time for time, level in div[1:]] == pytest.approx(
        [5.3e-9, 5.35e-9, 7.5e-9, 7.55e-9, 9.3e-9, 9.35e-9, 11.5e-9, 11.55e-9], abs=1e-14)
    assert [level for time, level in ref[1:5]] == [0, 1.2, 1.2, 0]


def test_every_tap_rests_between_sweep_points(tmp_path):
    text = tdc.sweep_deck(bench(tmp_path), tdc.OFFSETS, "tdc_sweep", "20p")
    div = source_points(text, "vdiv")
    rises = [time for time, level in div[1::4]]
    falls = [time for time, level in div[3::4]]
    assert len(rises) == len(tdc.OFFSETS)
    assert min(np.array(rises[1:]) - np.array(falls[:-1])) >= 2.15e-9


def test_ring_decks_stop_after_three_cycles_at_slow(tmp_path):
    assert "tran 10p 1.4000e-08" in control_lines(tdc.ring_deck(bench(tmp_path), 0, "ring32"))
    assert "tran 10p 1.0000e-08" in control_lines(tdc.ring_deck(bench(tmp_path), 1, "ring16"))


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


# READING A SWEEP

def write_sweep(path, offsets, codes):
    """Ideal pin waveforms: codes taken on CKR, -20 fC a cycle on top of a 1 uA static current."""
    step = 5e-12
    starts = tdc.FIRST_EDGE + np.arange(len(offsets)) * tdc.PERIOD
    stop = starts[-1] + tdc.LAST_SETTLE + tdc.QUIET
    t = np.arange(0.0, stop + step / 2, step)

    def pulses(begins, width):
        return np.any([(t >= begin) & (t < begin + width) for begin in begins], axis=0).astype(float) * 1.2

    ref = pulses(starts, tdc.REF_HIGH)
    div = pulses(starts + np.asarray(offsets), tdc.DIV_HIGH)
    ckr = pulses(starts + 0.7e-9, tdc.REF_HIGH)
    taps = np.zeros((32, t.size))
    for start, code in zip(starts, codes):
        taps[:code, t >= start + 0.8e-9] = 1.2
        taps[code:, t >= start + 0.8e-9] = 0.0
    supply = -1e-6 - 1e-4 * (pulses(starts + 1e-9, 0.2e-9) / 1.2)
    columns = np.vstack([t, ref, div, ckr, taps, supply]).T
    names = ["time", "v(ref)", "v(div)", "v(ckr)"] + [f"v(t{k})" for k in range(32)] + ["i(vtdc)"]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                                       for row in columns))


def test_read_sweep_gives_codes_offsets_and_the_current_at_100_mhz(tmp_path):
    path = tmp_path / "tdc_sweep.txt"
    write_sweep(path, [100e-12, 0.0, -100e-12], [13, 16, 19])
    offset, code, current = tdc.read_sweep(path, 1.2, 3)
    assert offset == pytest.approx([100e-12, 0.0, -100e-12], abs=6e-12)
    assert list(code) == [13, 16, 19]
    # 20 fC every 10 ns and the 1 uA static current
    assert current == pytest.approx(3e-6, rel=0.01)
