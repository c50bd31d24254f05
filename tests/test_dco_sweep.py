import numpy as np
import pytest

from adpll import dco_sweep


def test_toggled_bits_count_coarse_bits_and_bus_lines():
    assert dco_sweep.toggled_bits((7, 0), (8, 0)) == 4
    assert dco_sweep.toggled_bits((3, 127), (3, 128)) == 5
    assert dco_sweep.toggled_bits((3, 16), (3, 32)) == 1
    assert dco_sweep.toggled_bits((3, 0), (3, 255)) == 19
    assert dco_sweep.toggled_bits((7, 127), (8, 128)) == 9
    assert dco_sweep.toggled_bits((5, 9), (5, 9)) == 0


def test_code_levels_of_one_code():
    levels = dco_sweep.code_levels(0b10010, 0b10000001)
    assert set(levels) == set(dco_sweep.PINS)
    assert [levels[f"c{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 0]
    assert [levels[f"ft{cell}"] for cell in range(14, -1, -1)] == [0] * 7 + [1] * 8
    assert [levels[f"f{bit}"] for bit in range(3, -1, -1)] == [0, 0, 0, 1]


def test_pins_name_the_coarse_bits_and_the_bus_in_port_order():
    assert dco_sweep.PINS == ["c4", "c3", "c2", "c1", "c0"] + [f"ft{cell}" for cell in range(14, -1, -1)] + [
        "f3", "f2", "f1", "f0"]
    assert not any(name in dco_sweep.PINS for name in ("f7", "f6", "f5", "f4"))


def test_hold_times_of_known_periods():
    times = dco_sweep.hold_times([100e-12, 200e-12], [3, 1], 8, 1.05, start=0.5e-9)
    assert times == pytest.approx([0.5e-9 + 12 * 100e-12 * 1.05, 10 * 200e-12 * 1.05])


def test_pins_step_after_each_hold():
    steps = dco_sweep.pin_steps([(1, 0), (2, 0), (2, 255)], [1e-9, 2e-9, 1e-9], ["c0", "c1", "ft14", "f3"],
                                dco_sweep.code_levels)
    edge = dco_sweep.CODE_EDGE_S
    expected = {"c0": [(0.0, 1), (1e-9, 1), (1e-9 + edge, 0)], "c1": [(0.0, 0), (1e-9, 0), (1e-9 + edge, 1)],
                "ft14": [(0.0, 0), (3e-9, 0), (3e-9 + edge, 1)], "f3": [(0.0, 0), (3e-9, 0), (3e-9 + edge, 1)]}
    for name, points in expected.items():
        assert [level for _, level in steps[name]] == [level for _, level in points]
        assert [time for time, _ in steps[name]] == pytest.approx([time for time, _ in points], abs=1e-18)


def test_each_hold_is_read_in_turn():
    seen = []

    def read(index, start, end):
        seen.append((index, start, end))
        return end - start

    table = dco_sweep.read_holds([(0, 0), (31, 0)], [1e-9, 3e-9], read)
    assert table == pytest.approx({(0, 0): 1e-9, (31, 0): 3e-9})
    assert [index for index, _, _ in seen] == [0, 1]
    assert [bound for _, *bounds in seen for bound in bounds] == pytest.approx([0.0, 1e-9, 1e-9, 4e-9], abs=1e-18)


class Special(ValueError):
    pass


def test_a_failed_hold_names_its_code_and_keeps_its_kind():
    def read(index, start, end):
        if index == 1:
            raise Special("still moves")
        return 1.0

    with pytest.raises(Special, match="coarse 31 fine 0: still moves"):
        dco_sweep.read_holds([(0, 0), (31, 0)], [1e-9, 1e-9], read)


@pytest.mark.parametrize("holds", [[1e-9], [], np.ones(3)])
def test_holds_that_do_not_match_the_codes_fail(holds):
    with pytest.raises(ValueError, match="codes and"):
        dco_sweep.read_holds([(0, 0), (31, 0)], list(holds), lambda index, start, end: 1.0)
