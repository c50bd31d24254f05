import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import divider_deck  # noqa: E402

VECTORS = ["v(div)", "v(xdut.xpresc.q2)", "i(vcc)"]


class Bench:
    def includes(self):
        return ".include header.spice\n"


def deck_lines(**options):
    text = divider_deck.deck("divider deck test", Bench(), ["divider"], "* BODY", ".ic v(div)=0\n",
                             20e-12, 30e-9, VECTORS, "out.txt", **options)
    return text.splitlines()


def test_save_only_keeps_the_written_vectors():
    lines = deck_lines(save_only=True)
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(div) v(xdut.xpresc.q2) i(vcc)"]
    assert lines.index(saves[0]) < lines.index(".control")
    assert "wrdata out.txt v(div) v(xdut.xpresc.q2) i(vcc)" in lines


def test_every_vector_kept_by_default():
    assert not any(line.startswith(".save") for line in deck_lines())


def test_step_capped_at_the_divider_maximum():
    assert ".tran 1.5000e-11 3.0000e-08" in deck_lines()
