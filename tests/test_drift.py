import math
import re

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


# search at the preset voltage

def test_the_search_reads_the_frequencies_at_the_preset():
    # a preset at 0.6 V runs every band 60 MHz, one band's step, below its middle
    at_preset = COLD[:, 1] - 60
    found = drift.cases({(1.8, -20): COLD, (1.8, 105): COLD}, supplies=(1.8,), grades=(32,),
                        searches={(1.8, -20): at_preset, (1.8, 105): at_preset})
    middle = drift.cases({(1.8, -20): COLD, (1.8, 105): COLD}, supplies=(1.8,), grades=(32,))
    assert {c["band"] for c in found} == {c["band"] - 1 for c in middle}


def test_garbled_preset_frequencies_fail():
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): COLD, (1.8, 105): COLD}, supplies=(1.8,),
                    searches={(1.8, -20): np.full(16, math.nan)})
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): COLD, (1.8, 105): COLD}, supplies=(1.8,),
                    searches={(1.8, -20): np.ones(15)})


def test_missing_preset_frequencies_fail():
    with pytest.raises(drift.DriftError):
        drift.cases({(1.8, -20): COLD, (1.8, 105): COLD}, supplies=(1.8,),
                    searches={(1.8, -20): COLD[:, 1]})


def test_middle_row_from_a_level_off_the_middle():
    def parabola(v):
        return 300 + 500 * v - 90 * v * v
    row = drift.middle_row((0.45, 0.78, 1.20), [parabola(v) for v in (0.45, 0.78, 1.20)])
    assert row == pytest.approx([parabola(v) for v in (0.45, 0.825, 1.20)], rel=1e-9)


@pytest.mark.parametrize("levels", [(0.45, 1.18, 1.20), (1.20, 0.8, 0.45)])
def test_middle_row_needs_levels_apart(levels):
    with pytest.raises(drift.DriftError):
        drift.middle_row(levels, (500, 600, 700))


def test_preset_must_be_printed_and_inside_the_window():
    assert drift.read_preset({"preset_vc1": 0.81}) == pytest.approx(0.81)
    for figures in ({}, {"preset_vc1": 1.35}, {"preset_vc1": 0.2}):
        with pytest.raises(drift.DriftError):
            drift.read_preset(figures)


def test_preset_deck_matches_the_ports():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    deck = drift.preset_deck()
    for cell in ("vco", "pump", "filter"):
        head = next(line for line in (root / "spice" / f"{cell}.spice").read_text().splitlines()
                    if line.lower().startswith(f".subckt {cell} "))
        ports = head.split()[2:]
        line = next(l for l in deck.splitlines() if l.split()[-1] == cell)
        nodes = line.split()[1:-1]
        assert len(nodes) == len(ports)
        named = dict(zip(ports, nodes))
        if "preset" in named:
            assert named["preset"] == "preset"
        if "vpreset" in named:
            assert named["vpreset"] == "vpreset"


# across supply

SLOW = 0.97


def supply_tables(hot=0.95):
    return {(1.71, -20): COLD * SLOW, (1.71, 105): COLD * SLOW * hot,
            (1.89, -20): COLD, (1.89, 105): COLD * hot}


def test_supply_cases_cross_both_supply_and_temperature():
    tables = supply_tables()
    found = drift.supply_cases(tables, supplies=(1.71, 1.89))
    pairs = {((c["vdd"], c["start"]), (c["end_vdd"], c["end"])) for c in found}
    assert pairs == {((1.71, -20), (1.89, 105)), ((1.71, 105), (1.89, -20)),
                     ((1.89, -20), (1.71, 105)), ((1.89, 105), (1.71, -20))}
    for case in found:
        row = tables[(case["end_vdd"], case["end"])][case["band"]]
        assert model_frequency(row, case["vtune"]) == pytest.approx(case["n"] * 25e6, rel=1e-6)
    # a band kept fast (1.89 V, cold) needs most at the slow end (1.71 V, hot)
    down = [c["vtune"] for c in found if c["vdd"] == 1.89 and c["start"] == -20]
    up = [c["vtune"] for c in found if c["vdd"] == 1.71 and c["start"] == 105]
    assert min(down) > max(up)
    assert drift.worst(found)["vdd"] == 1.89 and drift.worst(found)["start"] == -20


def test_supply_term_of_a_ring_slower_at_the_lower_supply():
    tables = supply_tables()
    terms = drift.supply_term(tables, supplies=(1.71, 1.89))
    assert {t["temp"] for t in terms} == {-20, 105}
    for term in terms:
        # 3% slower at 1.71 V, over 180 mV
        assert term["ppm_per_mv"] == pytest.approx((1 / SLOW - 1) / 180 * 1e6, rel=1e-6)
        assert term["rise"] > 0
        row = tables[(1.71, term["temp"])][term["band"]]
        assert model_frequency(row, term["vtune"] + term["rise"]) == pytest.approx(
            term["n"] * 25e6, rel=1e-6)
        # straight bands, 200 MHz over 0.75 V at 1.89 V and cold, 5% less hot
        slope = 200e6 / 0.75 * (0.95 if term["temp"] == 105 else 1.0)
        assert term["share"] == pytest.approx(term["rise"] * slope / (term["n"] * 25e6), rel=1e-6)


def test_supply_term_sign_follows_the_ring():
    tables = {(1.71, -20): COLD / SLOW, (1.71, 105): COLD / SLOW,
              (1.89, -20): COLD, (1.89, 105): COLD}
    terms = drift.supply_term(tables, supplies=(1.71, 1.89))
    assert all(t["rise"] < 0 and t["ppm_per_mv"] < 0 for t in terms)


def test_largest_takes_the_size_in_either_order():
    small, big = {"rise": 0.02}, {"rise": -0.05}
    assert drift.largest([small, big], "rise") is big
    assert drift.largest([big, small], "rise") is big
    with pytest.raises(drift.DriftError):
        drift.largest([], "rise")


def test_supply_cases_need_every_table():
    tables = supply_tables()
    del tables[(1.71, 105)]
    with pytest.raises(drift.DriftError):
        drift.supply_cases(tables, supplies=(1.71, 1.89))


def test_report_prints_both_rows(capsys):
    drift.report(supply_tables(hot=0.99), presets={(1.71, -20): 0.80, (1.89, 105): 0.83})
    text = capsys.readouterr().out
    for name in ("margin_v", "supply_margin_v", "supply_term_v", "supply_term_pct",
                 "supply_ppm_per_mv", "supply_budget_pct", "preset_1v71_m20c_v", "preset_1v89_105c_v"):
        assert re.search(rf"^{name} = ", text, re.M)
