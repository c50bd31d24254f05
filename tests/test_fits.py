import numpy as np
import pytest

from adpll import fits
from adpll.bench_env import BenchError

KDCO = 1.25e6
STEP = 35e-12


def dco(slope=KDCO, lock=(20, 124.0)):
    """A DCO whose period rises 1 % a coarse code and whose frequency rises KDCO a fine code."""
    coarse_lock, fine_lock = lock

    def frequency(coarse, fine):
        return 3.2e9 * 0.99 ** (coarse - coarse_lock) + slope * (fine - fine_lock)

    def fit_dco(bench, probes, cycles, settle=0.0):
        return {(coarse, fine): frequency(coarse, fine) for coarse, fine in probes}

    return fit_dco


def divider(counts=(31, 32, 32)):
    def fit_divider(bench, frequency):
        return {"delay": 150e-12, "counts": np.array(counts)}

    return fit_divider


@pytest.fixture
def blocks(monkeypatch):
    monkeypatch.setattr(fits, "fit_dco", dco())
    monkeypatch.setattr(fits, "fit_tdc", lambda bench: {"step": STEP})
    monkeypatch.setattr(fits, "fit_divider", divider())
    return monkeypatch


def test_fit_of_known_blocks(blocks):
    fit = fits.fit_blocks(None)
    assert fit["coarse"] == 20
    assert fit["lock_code"] == pytest.approx(124.0, abs=0.01)
    assert fit["kdco"] == pytest.approx(KDCO, rel=1e-6)
    kp = round(fits.GAIN * 32 * 3.2e9 * STEP / (KDCO * 1e-8))
    assert fit["kp"] == kp
    assert fit["gain"] == pytest.approx(2 * kp / 64 * KDCO * 1e-8 / (3.2e9 * STEP))


def test_coarse_code_moves_to_keep_lock_inside_the_fine_range(blocks):
    blocks.setattr(fits, "fit_dco", dco(lock=(20, 250.0)))
    fit = fits.fit_blocks(None)
    assert 16 <= fit["lock_code"] <= 240
    assert fit["coarse"] != 20


def test_falling_fine_curve_fails(blocks):
    blocks.setattr(fits, "fit_dco", dco(slope=-KDCO))
    with pytest.raises(BenchError, match="monotonic"):
        fits.fit_blocks(None)


def test_wrong_divider_count_fails(blocks):
    blocks.setattr(fits, "fit_divider", divider((32, 32, 33)))
    with pytest.raises(BenchError, match="counts"):
        fits.fit_blocks(None)


def test_tdc_instance_maps_every_port():
    text = fits.tdc_instance()
    words = text.replace("\n+", " ").split("\n")[-1].split()
    assert words[0] == "xtdc" and words[-1] == "tdc"
    assert words[1:3] == ["refi", "div"]
    for name in fits.THERM:
        assert name in words
