from types import SimpleNamespace

import numpy as np
import pytest

from adpll import blocks, dco_table, fine_step
from adpll.bench_env import BenchError
from adpll.dco_table import BankTable
from model_support import params
from test_model_dco_table import true_frequency

BENCH = SimpleNamespace(corner="tt")
CURVE = 1e9


class FakeRuns:
    """Stands in for the transistor runs of a table fit.

    A point reads its true frequency, moved by its place in its run, the run's length, its limits
    and the warm state it starts from, as a shared transient and its timing move the real points.
    """

    def __init__(self, shared=True):
        self.shared = shared
        self.made, self.warmed = [], []

    def warm_state(self, bench, band, code, name, bias=None):
        self.warmed.append(code)
        return f"warm {band} {code}"

    def fit_run(self, bench, band, codes, name, state, warm, limits, bias=None):
        assert state == f"warm {band} {warm}"
        self.made.append(tuple(codes))
        values = {}
        for index, (point, (slowest, fastest)) in enumerate(zip(codes, limits)):
            moved = 1 + (1e-5 * (index + 1) + 1e-6 * len(codes) + 1e-7 * slowest / 1e9 + 1e-8 * warm[1]
                         if self.shared else 0)
            values[point] = true_frequency(*point, CURVE) * moved
        return values


def quiet(text):
    pass


@pytest.fixture
def runs(monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(dco_table, "fit_run", fake.fit_run)
    monkeypatch.setattr(dco_table, "warm_state", fake.warm_state)
    return fake


def test_bank_runs_are_the_whole_runs_that_hold_the_bank():
    assert dco_table.bank_runs() == [
        ((0, 0), (31, 0)),
        ((0, 128), (0, 127), (0, 64), (0, 192), (1, 128)),
        ((31, 128), (31, 127), (31, 64), (31, 192)),
        ((2, 128),), ((4, 128),), ((8, 128),), ((16, 128),),
    ]
    rest = [run for run in dco_table.RUNS if run not in dco_table.bank_runs()]
    assert rest == [((0, 255),), ((31, 255),)]


def test_bank_from_whole_runs_has_the_known_column(runs):
    runs.shared = False
    bank, measured = dco_table.fit_band(BENCH, "hb", log=quiet, fine_curve=False, runs=dco_table.bank_runs())
    assert isinstance(bank, BankTable)
    assert len(measured) == 15 and runs.made == dco_table.bank_runs()
    assert runs.warmed == [(16, 0), (16, 128)]
    for coarse in range(32):
        assert bank.frequency(coarse, 128) == pytest.approx(true_frequency(coarse, 128, CURVE), rel=1e-9)


def test_finished_band_is_the_whole_fit_bit_for_bit(runs):
    whole, _ = dco_table.fit_band(BENCH, "lb", log=quiet)
    assert runs.made == list(dco_table.RUNS)

    runs.made.clear()
    runs.warmed.clear()
    states, done = {}, {}
    bank, _ = dco_table.fit_band(BENCH, "lb", log=quiet, fine_curve=False, states=states,
                                 runs=dco_table.bank_runs(), done=done)
    assert bank.column == [whole.frequency(coarse, 128) for coarse in range(32)]
    assert bank.curvature == whole.curvature

    runs.made.clear()
    runs.warmed.clear()
    finished, _ = dco_table.fit_band(BENCH, "lb", log=quiet, states=states, done=done)
    assert np.array_equal(finished.table, whole.table)
    assert runs.made == [((0, 255),), ((31, 255),)]
    assert runs.warmed == [(16, 255)]
    assert sorted(done) == sorted(dco_table.RUNS)


def test_cut_runs_give_another_column(runs):
    """band_runs(False) measures coarse 1 at fine 128 in a shorter run, after coarse 0 at fine 128."""
    whole, whole_points = dco_table.fit_band(BENCH, "lb", log=quiet)
    cut, cut_points = dco_table.fit_band(BENCH, "lb", log=quiet, fine_curve=False)
    assert cut_points[(2, 128)] == whole_points[(2, 128)]
    assert cut_points[(1, 128)] != whole_points[(1, 128)]
    assert cut.column != [whole.frequency(coarse, 128) for coarse in range(32)]


def test_finish_band_adds_the_table_and_steps_of_one_band(runs, monkeypatch):
    codes = np.tile([104.0, 128.0, 152.0], (5, 1))
    steps = fine_step.FineSteps(codes, np.full((5, 3), -1e-12), codes, np.full((5, 3), 1e-12))
    judged = [{"from": 127, "to": 128, "excess_s": 0.0, "static_s": 1e-12}]
    asked = []

    def fit_cells(bench, band, coarse, log, state=None, bias=None):
        asked.append((band, coarse, state, bias))
        return steps, judged

    monkeypatch.setattr(fine_step, "fit_cells", fit_cells)
    whole, _ = dco_table.fit_band(BENCH, "hb", log=quiet)
    tables, bands = {}, {}
    for band in ("lb", "hb"):
        bands[band] = {"states": {}, "done": {}, "bias": None}
        tables[band] = dco_table.fit_band(BENCH, band, log=quiet, fine_curve=False,
                                          runs=dco_table.bank_runs(), **bands[band])[0]
    fitted = blocks.Blocks(params(dco=tables), {"step": 35e-12}, {"delay": 1e-9}, bands)

    finished = blocks.finish_band(BENCH, fitted, "hb", log=quiet)
    assert np.array_equal(finished.params.dco["hb"].table, whole.table)
    assert finished.params.dco["lb"] is tables["lb"]
    assert finished.params.fine_steps == {"hb": steps} and finished.boundaries == {"hb": judged}
    assert asked == [("hb", blocks.step_coarse(whole), None, None)]
    locked = blocks.finish_band(BENCH, fitted, "hb", log=quiet, coarse=21)
    assert asked[-1] == ("hb", 21, None, None) and locked.params.fine_steps == {"hb": steps}
    assert fitted.params.fine_steps == {} and isinstance(fitted.params.dco["hb"], BankTable)
    assert blocks.finish_band(BENCH, finished, "hb", log=quiet) is finished


def test_finish_band_refuses_a_band_from_cut_runs(runs):
    bands = {band: {"states": {}, "done": {}, "bias": None} for band in ("lb", "hb")}
    tables = {band: dco_table.fit_band(BENCH, band, log=quiet, fine_curve=False, **bands[band])[0]
              for band in ("lb", "hb")}
    fitted = blocks.Blocks(params(dco=tables), {}, {}, bands)
    with pytest.raises(BenchError, match="whole runs"):
        blocks.finish_band(BENCH, fitted, "lb", log=quiet)


def test_cells_are_fitted_at_the_middle_of_the_ratios_that_the_band_reaches():
    for table, middle in ((dco_table.DcoTable.linear(1.5e9, 2.7e9), 2.35e9),
                          (dco_table.DcoTable.linear(2.5e9, 4.2e9), 2.9e9)):
        coarse = blocks.step_coarse(table)
        misses = [abs(table.frequency(code, 128) - middle) for code in (coarse - 1, coarse, coarse + 1)]
        assert misses[1] < min(misses[0], misses[2])
    assert blocks.step_coarse(dco_table.DcoTable.linear(3.3e9, 5.0e9)) == 31
