import pytest

from adpll import dco_table
from adpll.dco_table import BankTable, DcoTable
from test_model_dco_table import points, true_frequency


def test_bank_table_is_the_full_table_at_fine_128():
    full = points(1e9)
    bank = BankTable.from_points({point: full[point] for point in dco_table.sample_points(fine_curve=False)})
    table = DcoTable.from_points(full)
    assert [bank.frequency(coarse, 128) for coarse in range(32)] == [table.frequency(coarse, 128)
                                                                     for coarse in range(32)]
    assert bank.frequency(9, 128) == pytest.approx(true_frequency(9, 128, 1e9), rel=1e-6)
    assert bank.curvature == table.curvature and bank.low == table.table[:, 128].min()


def test_bank_points_are_fine_128_and_the_fine_0_ends():
    chosen = dco_table.sample_points(fine_curve=False)
    assert set(chosen) < set(dco_table.sample_points())
    assert {point for point in chosen if point[1] != 128} == {(0, 0), (31, 0)}


def test_bank_table_refuses_other_fine_codes():
    bank = BankTable.from_points({point: value for point, value in points().items() if point[1] in (0, 128)})
    with pytest.raises(ValueError, match="fine 129"):
        bank.frequency(5, 129)


def test_bank_table_needs_every_bank_point():
    chosen = {point: value for point, value in points().items() if point[1] == 128}
    with pytest.raises(ValueError, match="lacks"):
        BankTable.from_points(chosen)
    with pytest.raises(ValueError):
        BankTable.from_points(chosen | {(0, 0): 1e9, (31, 0): float("nan")})
