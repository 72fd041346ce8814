import math

import numpy as np
import pytest

from alsring import drift


def straight(middle, span=200.0):
    """A band rising linearly by span MHz across the window."""
    return [middle - span / 2, middle, middle + span / 2]


def table(middles):
    return np.array([straight(m) for m in middles])


# sixteen bands 60 MHz apart, band 0 fastest
COLD = table([1250 - 60 * band for band in range(16)])


def test_needed_vtune_inside_the_window():
    # 200 MHz over 0.75 V, 50 MHz above the middle
    assert drift.needed_vtune(straight(800), 850e6) == pytest.approx(0.825 + 0.75 / 4, abs=1e-6)


def test_needed_vtune_beyond_the_top_follows_the_tangent():
    vtune = drift.needed_vtune(straight(800), 950e6)
    assert vtune == pytest.approx(1.2 + 0.75 / 4, abs=1e-6)
    assert drift.margin(vtune) == pytest.approx(-0.1875, abs=1e-6)


def test_margin_takes_the_nearer_edge_on_either_side():
    assert drift.margin(0.50) == pytest.approx(0.05)
    assert drift.margin(1.10) == pytest.approx(0.10)
    assert drift.margin(0.40) == pytest.approx(-0.05)


def test_a_slower_hot_ring_needs_more_vtune():
    hot = COLD * 0.95
    found = drift.cases({(1.8, -20): COLD, (1.8, 105): hot}, supplies=(1.8,))
    cold_to_hot = [c for c in found if c["start"] == -20]
    hot_to_cold = [c for c in found if c["start"] == 105]
    assert cold_to_hot and hot_to_cold
    # each kept band needs its target's frequency from a ring 5% slower
    for case in cold_to_hot:
        row = COLD[case["band"]] * 0.95
        assert model_frequency(row, case["vtune"]) == pytest.approx(case["n"] * 25e6, rel=1e-6)
    assert max(c["vtune"] for c in cold_to_hot) > max(c["vtune"] for c in hot_to_cold)


def model_frequency(row, vtune):
    from alsring import model
    return model.band_curve(row)(vtune)


def test_worst_case_is_found_in_either_order():
    low = {"margin": -0.02, "n": 16}
    high = {"margin": 0.10, "n": 32}
    assert drift.worst([low, high]) is low
    assert drift.worst([high, low]) is low


def test_every_outcome_of_the_search_is_judged():
    # bands 7 and 8 at 826 and 774 MHz count 66 or 67 and 61 or 62 over 64 cycles
    middles = [1190 - 52 * band for band in range(16)]
    cold = table(middles)
    found = drift.cases({(1.8, -20): cold, (1.8, 105): cold}, supplies=(1.8,), grades=(32,))
    kept = {c["band"] for c in found if c["start"] == -20}
    assert {7, 8} <= kept


def test_fixed_drift_and_its_budget():
    hot = COLD * 0.96
    tables = {(1.8, -20): COLD, (1.8, 105): hot}
    found = drift.cases(tables, supplies=(1.8,))
    largest, budget = drift.fixed_drift(tables, found, supplies=(1.8,))[1.8]
    assert largest == pytest.approx(-0.04, abs=1e-6)
    gains = [c["kvco"] for c in found]
    assert budget == pytest.approx(0.375 * min(gains) - 0.066)


def test_end_reach_takes_the_worst_table():
    slow = COLD * 0.9
    top, bottom = drift.end_reach({(1.71, 105): slow, (1.89, -20): COLD})
    assert top == pytest.approx(COLD[0, 2] * 0.9)
    assert bottom == pytest.approx(COLD[15, 0])


@pytest.mark.parametrize("bad", [
    np.full((16, 3), math.nan),
    np.ones((15, 3)),
    table([800] * 16)[:, ::-1],
])
def test_garbled_band_table_fails(bad):
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): bad, (1.8, 105): COLD}, supplies=(1.8,))


def test_missing_table_fails():
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): COLD}, supplies=(1.8,))


def test_band_that_never_reaches_fails():
    flat = [0.0, 1.0, 2.0]
    with pytest.raises(drift.DriftError):
        drift.needed_vtune(flat, 800e6)


def test_bands_measured_at_the_middle_only_serve_the_search():
    partial = COLD.copy()
    partial[12:15, 0] = math.nan
    partial[12:15, 2] = math.nan
    found = drift.cases({(1.8, -20): partial, (1.8, 105): partial * 0.97}, supplies=(1.8,),
                        grades=(28, 32))
    assert {c["band"] for c in found} <= set(range(12))


def test_a_kept_band_without_its_window_ends_fails():
    partial = COLD.copy()
    partial[:, 0] = math.nan
    partial[:, 2] = math.nan
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): partial, (1.8, 105): COLD}, supplies=(1.8,))
