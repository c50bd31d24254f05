import re
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


def width_um(cell, device):
    text = (XSCHEM / f"{cell}.sch").read_text()
    match = re.search(rf"\{{name={device} l=\S+ w=([0-9.]+)u ", text)
    assert match is not None, f"{device} not found in {cell}"
    return float(match[1])


# At fast_hot_low and slow_fast_passives a hold side as wide as the track side let the master
# follow the slave, and the prescaler miscounted at 1.2 GHz.
@pytest.mark.parametrize("cell", ["div_latch", "div_latch_or"])
def test_hold_side_is_15_um_beside_a_10_um_track_side(cell):
    assert width_um(cell, "M1") == 10
    assert width_um(cell, "M2") == 15
