import numpy as np
import pytest

from alsring.fit import band_figures


def test_band_figures_of_a_known_table():
    table = [[900, 1000, 1100], [800, 900, 1000], [700, 800, 900]]
    low, high, overlap = band_figures(table)
    assert (low, high) == (700, 1100)
    # each pair shares 100 MHz of a 200 MHz span
    assert overlap == pytest.approx(50.0)


def test_least_overlap_is_found_in_either_order():
    # 20 MHz of a 120 MHz span in the second pair
    worst_last = band_figures([[900, 1000, 1100], [880, 950, 1000], [700, 800, 900]])[2]
    assert worst_last == pytest.approx(100 * 20 / 120)
    # 20 MHz of a 140 MHz span in the first pair
    worst_first = band_figures([[900, 1000, 1100], [780, 880, 920], [700, 800, 900]])[2]
    assert worst_first == pytest.approx(100 * 20 / 140)


def test_gap_between_bands_is_negative_overlap():
    assert band_figures([[900, 950, 1000], [700, 750, 800]])[2] == pytest.approx(-100.0)


@pytest.mark.parametrize("table", [[], [[1, 2, 3]], [[1, 2], [3, 4]], [[3, 2, 1], [2, 1, 0]]])
def test_garbled_band_table_fails(table):
    with pytest.raises(ValueError):
        band_figures(table)


def test_band_table_with_nan_fails():
    with pytest.raises(ValueError):
        band_figures([[900, float("nan"), 1100], [800, 900, 1000]])
