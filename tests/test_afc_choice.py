import shutil

import pytest

from adpll import afc_choice, cosim
from adpll.dco_table import BankTable
from model_support import closest, params

RATIOS = (20, 32)


def case(ratio, **more):
    return {"name": f"n{ratio}", "ratio": ratio, "lock_cycles": 3000, "seed": 3, "lock_noise": None, **more}


def banks(whole):
    """The same bands at fine 128 only."""
    return params(dco={band: BankTable(table.table[:, 128]) for band, table in whole.dco.items()})


@pytest.fixture(scope="module")
def whole_calibration(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    results = cosim.simulate({"params": params(), "cases": [case(ratio) for ratio in RATIOS]},
                             tmp_path_factory.mktemp("whole"))
    for result in results:
        assert "error" not in result, result.get("trace")
        assert result["locked"]
    return dict(zip(RATIOS, results))


def test_choice_on_banks_is_that_of_the_whole_calibration(whole_calibration, tmp_path):
    whole = params()
    results = cosim.simulate({"params": banks(whole), "cases": [case(ratio) for ratio in RATIOS]}, tmp_path,
                             test_module="adpll.afc_choice")
    for ratio, chosen in zip(RATIOS, results):
        assert "error" not in chosen, chosen.get("trace")
        locked = whole_calibration[ratio]
        assert (chosen["band"], chosen["coarse"]) == (locked["band"], locked["coarse"])
        assert (chosen["cal_lb"], chosen["cal_hb"]) == (locked["cal_lb"], locked["cal_hb"])
        assert chosen["state"] in ("SELECT", "TDC_CAL")
        assert chosen["cycles"] < locked["lock_cycle"]
    # Known answers: the coarse code whose fine range holds 16 N x 100 MHz nearest its middle.
    low, high = results
    assert (low["band"], low["coarse"]) == ("lb", closest(whole.dco["lb"], 2.0e9))
    assert (high["band"], high["coarse"]) == ("hb", closest(whole.dco["hb"], 3.2e9)) == ("hb", 14)


def test_whole_calibration_on_banks_stops_at_the_trim(tmp_path):
    """The trim moves the fine code, which a band fitted at fine 128 cannot give."""
    result, = cosim.simulate({"params": banks(params()), "cases": [case(32)]}, tmp_path)
    assert "fine 128 only" in result["error"]


def test_choose_gives_the_band_and_refuses_a_failed_calibration(tmp_path):
    chosen = afc_choice.choose(banks(params()), case(32), tmp_path / "alive")
    assert (chosen["band"], chosen["coarse"]) == ("hb", 14)
    dead = case(24, world="adpll.model:DeadDco", world_args={"dead": ("lb", "hb")})
    with pytest.raises(RuntimeError, match="CAL_FAIL"):
        afc_choice.choose(banks(params()), dead, tmp_path / "dead")
    only_low = case(24, world="adpll.model:DeadDco", world_args={"dead": ("hb",)})
    chosen = afc_choice.choose(banks(params()), only_low, tmp_path / "low")
    assert chosen["band"] == "lb" and chosen["cal_hb"]["dead"] == 1
