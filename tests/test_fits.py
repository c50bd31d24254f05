import numpy as np
import pytest

from adpll import deck, fits
from adpll.bench_env import BenchError
from adpll.blocks import Blocks, tdc_shape
from adpll.dco_table import DcoTable
from adpll.model import Params
from deck_support import failing_runs

KDCO = 1.25e6
STEP = 35e-12


def table(slope=KDCO, lock=(20, 124.0)):
    """A band whose period rises 1 % a coarse code and whose frequency rises KDCO a fine code."""
    coarse, fine = np.meshgrid(np.arange(32), np.arange(256), indexing="ij")
    return DcoTable(3.2e9 * 0.99 ** (coarse - lock[0]) + slope * (fine - lock[1]))


def blocks(slope=KDCO):
    params = Params(dco={"lb": table(lock=(4, 124.0)), "hb": table(slope)}, tdc_bins=np.full(32, STEP),
                    tdc_offset_s=-600e-12, ring32_hz=300e6, ring16_hz=560e6, refdtc_s=np.arange(16) * STEP / 8,
                    divider_delay_s=900e-12, ckr_delay_s=1.2e-9)
    return Blocks(params, {"step": STEP, "refbuf_delay": 50e-12, "skew": 5e-12}, {"delay": 900e-12})


def lock(**changes):
    result = {"band": "hb", "coarse": 20, "fine_mean": 124.3, "kp": 176, "ki": 176}
    result.update(changes)
    return result


def test_loop_fit_of_known_blocks():
    fit = fits.loop_fit(blocks(), lock())
    assert fit["band"] == "hb" and fit["sel"] == 1 and fit["coarse"] == 20
    assert fit["lock_code"] == pytest.approx(124.3)
    assert fit["kdco"] == pytest.approx(KDCO, rel=1e-9)
    assert fit["table"][128] == pytest.approx(3.2e9 + 4 * KDCO)
    assert fit["cstep"] == pytest.approx(1 - table().frequency(21, 128) / table().frequency(20, 128), rel=1e-9)
    assert fit["cstep"] == pytest.approx(0.01, rel=0.01)
    assert (fit["kp"], fit["ki"]) == (176, 176)
    assert fit["gain"] == pytest.approx(2 * 176 / 1024 * KDCO * 1e-8 / (3.2e9 * STEP))


def test_low_band_takes_its_own_table():
    fit = fits.loop_fit(blocks(), lock(band="lb", coarse=4))
    assert fit["sel"] == 0
    assert fit["table"][128] == pytest.approx(3.2e9 + 4 * KDCO)
    assert fits.loop_fit(blocks(), lock(coarse=4))["table"][128] == pytest.approx(3.2e9 * 0.99 ** -16 + 4 * KDCO)


def test_gains_pass_as_the_trim_gives_them():
    for kp in (107, 179, 1023):
        fit = fits.loop_fit(blocks(), lock(kp=kp, ki=kp))
        assert (fit["kp"], fit["ki"]) == (kp, kp)
    fit = fits.loop_fit(blocks(), lock(kp=184, ki=200))
    assert (fit["kp"], fit["ki"]) == (184, 200)


@pytest.mark.parametrize("changes", [{"band": "xb"}, {"coarse": 32}, {"fine_mean": float("nan")},
                                     {"kp": 1024}, {"ki": 0}, {"kp": "many"}])
def test_garbled_calibration_fails(changes):
    with pytest.raises(BenchError):
        fits.loop_fit(blocks(), lock(**changes))


def test_missing_calibration_field_fails():
    result = lock()
    del result["fine_mean"]
    with pytest.raises(BenchError):
        fits.loop_fit(blocks(), result)


def test_falling_fine_curve_fails():
    with pytest.raises(BenchError, match="monotonic"):
        fits.loop_fit(blocks(slope=-KDCO), lock())


def test_tdc_instance_maps_every_port():
    text = fits.tdc_instance()
    words = text.replace("\n+", " ").split("\n")[-1].split()
    assert words[0] == "xtdc" and words[-1] == "tdc"
    assert words[1:3] == ["refi", "div"]
    for name in fits.THERM:
        assert name in words


# TDC LINE OF THE MODEL

def test_tdc_bins_come_from_the_tap_arrivals():
    arrivals = 1e-9 + np.cumsum(np.where(np.arange(32) % 2, 30e-12, 40e-12))
    reached = 35e-12 + arrivals - arrivals[0]
    # the measured leads agree with the arrivals, so the spacings are the arrivals'
    tdc = {"arrivals": list(arrivals), "step": 35e-12, "refbuf_delay": 50e-12,
           "thresholds": {16: 200e-12 + reached[15], 17: 200e-12 + reached[16]}}
    bins, offset = tdc_shape(tdc)
    assert bins[0] == pytest.approx(35e-12)
    assert bins[1:] == pytest.approx(np.diff(arrivals))
    assert offset == pytest.approx(200e-12 - 50e-12)


@pytest.mark.parametrize("change", ["missing", "falling", "short"])
def test_garbled_tdc_fit_fails(change):
    arrivals = list(1e-9 + 35e-12 * np.arange(32))
    tdc = {"arrivals": arrivals, "step": 35e-12, "refbuf_delay": 50e-12,
           "thresholds": {16: 1.1e-9, 17: 1.135e-9}}
    if change == "missing":
        del tdc["arrivals"]
    elif change == "falling":
        arrivals[5], arrivals[6] = arrivals[6], arrivals[5]
    else:
        tdc["arrivals"] = arrivals[:31]
    with pytest.raises(BenchError):
        tdc_shape(tdc)


# TDC OUTPUTS AND OPERATING POINT

def test_thermometer_code_counts_the_high_outputs():
    levels = {name: (1.2 if index % 3 else 0.0) for index, name in enumerate(fits.THERM)}
    assert fits.thermometer_code(levels, 1.2) == sum(1 for index in range(32) if index % 3)


def test_unresolved_tdc_output_fails():
    levels = {name: 0.0 for name in fits.THERM}
    levels["t7"] = 0.5
    with pytest.raises(BenchError, match="t7"):
        fits.thermometer_code(levels, 1.2)


def test_operating_point_goes_to_source_stepping(monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(0, decks))
    deck.run_by_sources(None, lambda options: f".options method=trap {options}\n", "tdc_fit")
    assert decks == [".options method=trap gminsteps=0\n"]


def test_operating_point_falls_back_to_the_default_path(monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(1, decks))
    deck.run_by_sources(None, lambda options: f".options method=trap {options}\n", "rings")
    assert decks == [".options method=trap gminsteps=0\n", ".options method=trap \n"]


def test_operating_point_that_fails_both_ways_fails(monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run", failing_runs(2, decks))
    with pytest.raises(BenchError):
        deck.run_by_sources(None, lambda options: f".options method=trap {options}\n", "rings")
    assert len(decks) == 2
