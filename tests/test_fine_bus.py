import pytest

from adpll import fine_bus


def test_every_code_round_trips():
    for code in range(256):
        assert fine_bus.code_of(fine_bus.levels(code)) == code


def test_boundary_moves_one_cell_and_the_binary_bits():
    assert fine_bus.changed(127, 128) == {"ft7": 1, "f3": 0, "f2": 0, "f1": 0, "f0": 0}
    assert fine_bus.changed(125, 124) == {"f0": 0}


def test_broken_thermometer_is_refused():
    lines = fine_bus.levels(64)
    lines["ft1"] = 0
    with pytest.raises(ValueError):
        fine_bus.code_of(lines)


def test_lines_are_nineteen():
    assert len(fine_bus.LINES) == 19 and fine_bus.LINES[0] == "ft14" and fine_bus.LINES[-1] == "f0"


def test_words_give_the_code_of_their_lines():
    for code in (0, 15, 16, 127, 128, 255):
        lines = fine_bus.levels(code)
        therm = sum(lines[f"ft{cell}"] << cell for cell in range(fine_bus.CELLS))
        assert fine_bus.code_of_words(therm, code & 0xF) == code
