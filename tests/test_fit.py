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


def test_loop_loads_take_c2_and_c3_from_the_loaded_filter(monkeypatch, tmp_path):
    from alsring import fit, model, settle
    seen = {}

    def values(corner, workdir, vtune, conditions=None, band=None):
        seen.update(corner=corner, vtune=vtune, conditions=conditions, band=band)
        return {"c2": 0.95e-12, "c3": 1.36e-12, "r3": 1.0, "c1": 1.0}
    monkeypatch.setattr(settle, "block_values", values)
    params = model.Params(vtune0=0.77, c2=0.86e-12, c3=0.61e-12)
    loaded = fit.loop_loads("ss", tmp_path, params, 5, {"temp": -20})
    assert (loaded.c2, loaded.c3) == (0.95e-12, 1.36e-12)
    assert (loaded.r3, loaded.c1) == (params.r3, params.c1)
    assert seen == {"corner": "ss", "vtune": 0.77, "conditions": {"temp": -20}, "band": 5}


def first_deck(monkeypatch, argv):
    """The corner and conditions of the first deck that fit runs for argv."""
    from alsring import fit, spice
    calls = []

    def stop(body, corner, cells, workdir, **kwargs):
        calls.append((corner, kwargs))
        raise spice.SpiceError("stopped after the first deck")
    monkeypatch.setattr(spice, "run", stop)
    with pytest.raises(spice.SpiceError):
        fit.main(argv)
    return calls[0]


def test_crossing_runs_the_fit_at_its_conditions(monkeypatch, tmp_path):
    corner, kwargs = first_deck(monkeypatch, ["--crossing", "ss-cold", "--dir", str(tmp_path)])
    assert corner == "ss"
    assert (kwargs["vdd"], kwargs["temp"], kwargs["res"], kwargs["cap"]) == (1.71, -20, "high", "high")


def test_supply_and_temperature_override_the_crossing(monkeypatch, tmp_path):
    corner, kwargs = first_deck(monkeypatch, ["--crossing", "ss-cold", "--vdd", "1.89", "--dir", str(tmp_path)])
    assert (corner, kwargs["vdd"], kwargs["temp"], kwargs["res"]) == ("ss", 1.89, -20, "high")
