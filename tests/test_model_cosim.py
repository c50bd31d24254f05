import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import cosim_trace
from adpll import cosim, cosim_cases
from adpll.model import Noise, World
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


# RESPONSE WITH NOISE
NOISY = Noise(dco_white_dbc=-77.6, dco_flicker_corner_hz=450e3, carrier_hz=3.2e9, tdc_rms_s=175e-15,
              reference_rms_s=327e-15, divider_rms_s=75e-15)
TONES_HZ = [0.5e6, 2.2e6]


def response_case(name, noise, twin):
    return {"name": name, "ratio": 32, "lock_cycles": 3000, "seed": 5, "lock_noise": noise,
            "response": {"reference": TONES_HZ, "injection": [0.6e6], "cycles": 4096, "settle": 600,
                         "quiet_twin": twin}}


def test_quiet_twin_takes_the_noise_out_of_the_response(tmp_path):
    quiet, noisy = simulate([response_case("quiet", None, False), response_case("noisy", NOISY, True)], tmp_path)
    for result in (quiet, noisy):
        assert "error" not in result, result.get("trace")
        assert result["locked"]
    assert noisy["cycles"] > 2 * quiet["cycles"] - 4000
    low, high = sorted(quiet["bandwidth"])
    for frequency in (low, high):
        ratio = noisy["bandwidth"][frequency] / quiet["bandwidth"][frequency]
        assert abs(ratio - 1) < 0.15, (frequency, ratio)
    injected, = quiet["margin"]
    assert abs(noisy["margin"][injected] / quiet["margin"][injected] - 1) < 0.15
    assert 20 * math.log10(abs(quiet["bandwidth"][low])) > -1.5
    assert 20 * math.log10(abs(quiet["bandwidth"][high])) < -4


def test_lost_divider_edges_fail_the_response(tmp_path):
    # The counted DCO edge lands after the CKR edge, as with a negative divider delay, so the
    # divider edge of some reference cycles is not made in time for the TDC.
    case = response_case("late", None, False)
    result, = cosim.simulate({"params": params(divider_delay_s=-0.70e-9), "cases": [case]}, tmp_path)
    assert "did not see their own divider edge" in result.get("error", ""), result


class RestlessWorld(World):
    """Every second instance draws one more random number in each recorded cycle."""

    made = 0

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        RestlessWorld.made += 1
        self.restless = RestlessWorld.made % 2 == 0

    def to_rising(self):
        if self.recording and self.restless:
            self.rng.random()
        return super().to_rising()


def test_quiet_twin_with_other_draws_fails(tmp_path):
    case = dict(response_case("restless", None, True), world="test_model_cosim:RestlessWorld")
    result, = cosim.simulate({"params": params(), "cases": [case]}, tmp_path, paths=[Path(__file__).parent])
    assert "drew other random numbers" in result.get("error", ""), result


def test_output_fields_unpack():
    assert cosim.unpack(0)["fine"] == 0
    cells = (1 << 10) - 1
    fields = cosim.unpack(0b1011 << 39 | 0b0101 << 24 | cells << 9 | 0b01101 << 4 | 0b0100)
    assert (fields["dither"], fields["fine"], fields["coarse"], fields["sel"]) == (0b1011, 165, 0b01101, 0)
    assert fields["bias_en"] == 0 and fields["en_hb"] == 1
    assert cosim.unpack(((1 << 15) - 1) << 9 | 0b1111 << 24)["fine"] == 255


def test_broken_fine_thermometer_is_refused():
    with pytest.raises(ValueError):
        cosim.unpack(0b101 << 9)
    with pytest.raises(RuntimeError, match="cycle 7"):
        cosim.codes_of(0b1 << 10, 7)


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


# SPEED WITHOUT CHANGE
BENCH_TONES_MHZ = (0.5, 0.7, 0.85, 0.95, 1.05, 1.15, 1.3, 1.6, 2.2, 3.0, 4.5)


@pytest.mark.parametrize("count", [1, 3, 11])
def test_tone_blocks_match_each_cycle_alone(count):
    t_ref, start = 10e-9, 2417
    tones = cosim_cases.record_tones("reference", [value * 1e6 for value in BENCH_TONES_MHZ[:count]], 8192, t_ref)
    frequencies = np.array([frequency for _, frequency, _ in tones])
    phases = np.array([phase for _, _, phase in tones])
    value = cosim_cases.tone_sum([(frequency, phase) for _, frequency, phase in tones], 7e-12, start, t_ref)
    for cycle in [*range(start, start + 2500), start + 9000, start + 3]:
        alone = 7e-12 * float(np.sum(np.sin(2 * math.pi * frequencies * (cycle - start) * t_ref + phases)))
        assert value(cycle) == alone, cycle


def test_model_on_the_rtl_matches_its_reference_run(tmp_path):
    # The reference is the run of the model before it was made faster; tests/cosim_trace.py --write
    # makes it again where a change of the model is meant to change the results.
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    results, _ = cosim_trace.run(tmp_path)
    reference = json.loads(cosim_trace.REFERENCE.read_text())["results"]
    assert [result["name"] for result in results] == [result["name"] for result in reference]
    for result, expected in zip(results, reference):
        assert result == expected, result["name"]
