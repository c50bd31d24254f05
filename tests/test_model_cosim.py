import shutil

import pytest

from adpll import cosim
from model_support import params


def simulate(cases, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return cosim.simulate({"params": params(), "cases": cases}, tmp_path)


def test_lock_at_both_ends_and_with_swallow(tmp_path):
    cases = [{"name": f"n{ratio}", "ratio": ratio, "lock_cycles": 3000} for ratio in (20, 31, 32)]
    results = simulate(cases, tmp_path)
    for result in results:
        assert "error" not in result, result.get("trace")
        assert result["locked"], result
        assert result["ratio_out"] == result["ratio"]
        assert result["lock_us"] < 20
    bands = {result["ratio"]: result["band"] for result in results}
    assert bands == {20: "lb", 31: "hb", 32: "hb"}


def test_dead_dcos(tmp_path):
    cases = [{"name": "hb_dead", "ratio": 24, "lock_cycles": 3000, "world": "adpll.model:DeadDco"},
             {"name": "both_dead", "ratio": 24, "lock_cycles": 3000, "world": "adpll.model:DeadDco",
              "world_args": {"dead": ("lb", "hb")}}]
    alive, dead = simulate(cases, tmp_path)
    assert "error" not in alive, alive.get("trace")
    assert alive["locked"] and alive["band"] == "lb"
    assert alive["cal_hb"]["dead"] == 1
    assert "error" not in dead, dead.get("trace")
    assert not dead["locked"]
    assert dead["state"] == "CAL_FAIL"


def test_lock_follows_bias_settling(tmp_path):
    cases = [{"name": "settling", "ratio": 28, "lock_cycles": 3000, "world": "adpll.model:BiasSettling",
              "world_args": {"settle_s": 0.2e-6, "start": 0.6}}]
    result, = simulate(cases, tmp_path)
    assert "error" not in result, result.get("trace")
    assert result["locked"] and result["lock_us"] < 20


def test_output_fields_unpack():
    assert cosim.unpack(0)["fine"] == 0
    fields = cosim.unpack(0b1011 << 28 | 0b10100101 << 9 | 0b01101 << 4 | 0b0100)
    assert (fields["dither"], fields["fine"], fields["coarse"], fields["sel"]) == (0b1011, 0b10100101, 0b01101, 0)
    assert fields["bias_en"] == 0 and fields["en_hb"] == 1


def test_register_map_from_the_systemrdl_file():
    registers = cosim.RegisterMap()
    word = registers.word("control", enable=1, dither_stop=1)
    assert registers.get("control", "enable", word) == 1
    assert registers.get("control", "dither_stop", word) == 1
    assert registers.get("control", "auto_relock", word) == 0
    assert registers.fields("ratio", registers.word("ratio", n=31))["n"] == 31
    assert registers.address("ratio") != registers.address("control")


@pytest.mark.parametrize("register, field", [("ratio", "nokit"), ("nokit", "n")])
def test_register_map_refuses_unknown_names(register, field):
    with pytest.raises(RuntimeError):
        cosim.RegisterMap().word(register, **{field: 1})


def test_register_map_refuses_a_value_too_wide():
    with pytest.raises(RuntimeError):
        cosim.RegisterMap().word("ratio", n=64)
