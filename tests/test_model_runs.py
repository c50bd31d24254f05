import math

import pytest

from adpll import model_runs
from adpll.bench_env import BenchError
from adpll.model import Noise

PARTS = {"all": 9e-12, "none": 3e-12, "dco": 5e-12, "tdc": 3e-12, "refbuf": 3.6e-12, "divider": 2.9e-12}
DCO = {"l_1mhz_dbc": -85.0, "corner_hz": 5e5, "frequency": 3.2e9}
BLOCKS = {"tdc_stage_s": 40e-15, "tdc_replica_s": 90e-15, "refbuf_s": 120e-15, "divider_s": 70e-15}


def quiet(text):
    pass


# PARTS BY SOURCE
def test_shares_are_root_sum_square_above_the_floor():
    figures = model_runs.source_shares(PARTS, quiet)
    assert figures["jitter_ps"] == pytest.approx(9.0)
    assert figures["jitter_quantisation_ps"] == pytest.approx(3.0)
    assert figures["jitter_dco_ps"] == pytest.approx(4.0)
    assert figures["jitter_refbuf_ps"] == pytest.approx(math.sqrt(3.6**2 - 9))


def test_source_at_or_below_the_floor_gives_no_share():
    lines = []
    figures = model_runs.source_shares(PARTS, lines.append)
    assert "jitter_tdc_ps" not in figures and "jitter_divider_ps" not in figures
    assert len(lines) == 2 and "tdc" in lines[0] and "divider" in lines[1]


@pytest.mark.parametrize("parts", [{name: value for name, value in PARTS.items() if name != "none"},
                                   dict(PARTS, dco=math.nan), dict(PARTS, all=-1e-12), {}])
def test_missing_or_garbled_parts_fail(parts):
    with pytest.raises(BenchError):
        model_runs.source_shares(parts, quiet)


def test_total_alone():
    assert model_runs.total_jitter({"all": 8.85e-12}) == 8.85e-12


@pytest.mark.parametrize("parts", [{}, {"all": math.nan}, {"all": -1e-12}, {"none": 2e-12}])
def test_missing_or_garbled_total_fails(parts):
    with pytest.raises(BenchError):
        model_runs.total_jitter(parts)


def test_total_case_runs_every_source_once():
    noise = Noise.from_estimates(DCO, BLOCKS)
    assert model_runs.jitter_case(noise, by_source=False)["jitter"]["runs"] == {"all": noise}


# CASES
def test_each_source_runs_alone():
    noise = Noise.from_estimates(DCO, BLOCKS)
    runs = model_runs.jitter_case(noise)["jitter"]["runs"]
    assert runs["all"] is noise and runs["none"] == Noise()
    assert runs["dco"].dco_white_dbc == noise.dco_white_dbc and runs["dco"].tdc_rms_s == 0
    assert runs["tdc"].tdc_rms_s == noise.tdc_rms_s and runs["tdc"].dco_white_dbc is None
    assert runs["refbuf"].reference_rms_s == noise.reference_rms_s and runs["refbuf"].divider_rms_s == 0
    assert runs["divider"].divider_rms_s == noise.divider_rms_s and runs["divider"].reference_rms_s == 0


def test_jitter_and_lock_seeds():
    case = model_runs.jitter_case(Noise.from_estimates(DCO, BLOCKS))
    assert (case["ratio"], case["seed"]) == (32, 1)
    assert model_runs.lock_case(32)["seed"] == 33 and model_runs.lock_case(32)["lock_noise"] is None


def test_failed_case_stops_the_bench():
    with pytest.raises(BenchError, match="n32"):
        model_runs.checked([{"name": "n32", "ratio": 32, "error": "RuntimeError: no edge"}])


# NOISE ESTIMATES
def test_noise_estimate_from_the_blocks(monkeypatch):
    monkeypatch.setattr(model_runs, "dco_noise", lambda bench, band, coarse, fine: DCO)
    monkeypatch.setattr(model_runs, "block_jitter", lambda bench: BLOCKS)
    lines = []
    estimate = model_runs.noise_estimates(None, "hb", 19, 130, lines.append)
    assert estimate.tdc_rms_s == pytest.approx(math.sqrt(16 * 40e-15**2 + 90e-15**2))
    assert estimate.reference_rms_s == pytest.approx(120e-15)
    assert estimate.dco_white_dbc == pytest.approx(-85.0 - 10 * math.log10(1.5))
    assert any("estimate from simulated sensitivities and device noise" in line for line in lines)


def test_garbled_noise_estimate_fails(monkeypatch):
    monkeypatch.setattr(model_runs, "dco_noise", lambda bench, band, coarse, fine: {"frequency": 3.2e9})
    monkeypatch.setattr(model_runs, "block_jitter", lambda bench: BLOCKS)
    with pytest.raises(BenchError):
        model_runs.noise_estimates(None, "hb", 19, 130, quiet)
