import numpy as np
import pytest

from alsring import cycles
from alsring.cycles import count_figure, edge_count, power_mw, pull
from alsring.measure import MeasureError

PERIOD = 40e-9


def test_pull_against_the_neutral_run():
    neutral = np.linspace(10e-12, 30e-12, 10)
    lead = neutral + np.linspace(300e-12, 100e-12, 10)
    assert pull(lead, neutral) == pytest.approx(200e-12)
    lag = neutral - np.linspace(300e-12, 100e-12, 10)
    assert pull(lag, neutral) == pytest.approx(200e-12)


def test_pull_against_a_neutral_value():
    lead = -40e-12 + np.linspace(300e-12, 60e-12, 10)
    assert pull(lead, -40e-12) == pytest.approx(240e-12)
    lag = 25e-12 - np.linspace(300e-12, 90e-12, 10)
    assert pull(lag, 25e-12) == pytest.approx(210e-12)


def test_growing_error_pulls_negative():
    neutral = np.zeros(10)
    assert pull(np.linspace(100e-12, 250e-12, 10), neutral) == pytest.approx(-150e-12)
    assert pull(np.linspace(-100e-12, -250e-12, 10), neutral) == pytest.approx(-150e-12)


def test_pull_needs_matching_runs():
    with pytest.raises(MeasureError):
        pull([1e-12], [0.0])
    with pytest.raises(MeasureError):
        pull([1e-12, 2e-12], [0.0, 0.0, 0.0])


@pytest.mark.parametrize("errors, neutral", [
    ([300e-12, float("nan"), 100e-12], 0.0),
    ([300e-12, 200e-12, 100e-12], float("nan")),
    ([300e-12, 200e-12, 100e-12], [0.0, float("nan"), 0.0]),
])
def test_pull_rejects_nan(errors, neutral):
    with pytest.raises(MeasureError):
        pull(errors, neutral)


def test_edge_count_of_ten_locked_cycles():
    ref = 50e-9 + np.arange(10) * PERIOD
    fb = 50e-9 + np.arange(-2, 14) * PERIOD + 20e-12
    assert edge_count(ref, fb) == 10


def test_edge_count_sees_an_extra_and_a_missing_edge():
    ref = 50e-9 + np.arange(10) * PERIOD
    fb = 50e-9 + np.arange(-2, 14) * PERIOD
    assert edge_count(ref, np.sort(np.append(fb, 131e-9))) == 11
    assert edge_count(ref, np.delete(fb, 6)) == 9


def test_edge_count_of_a_short_count():
    ref = 50e-9 + np.arange(10) * PERIOD
    fb = 50e-9 + np.arange(-2, 20) * PERIOD * 28 / 32
    assert edge_count(ref, fb) == 11


def test_edge_count_rejects_bad_edges():
    ref = 50e-9 + np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        edge_count(ref, [90e-9, 50e-9, 130e-9])
    with pytest.raises(MeasureError):
        edge_count(ref, [50e-9, float("nan")])


def test_power_of_a_known_current():
    # the supply source's current is negative while it delivers power
    t = np.concatenate([np.linspace(0, 1e-9, 2001), np.linspace(1.1e-9, 40e-9, 50)])
    idd = np.where(t <= 1e-9, -20e-3, -2e-3)
    assert power_mw(t, idd, 1.8, 2e-9, 40e-9) == pytest.approx(3.6)
    whole = power_mw(t, idd, 1.8, 0.0, 40e-9)
    assert whole == pytest.approx(1.8 * (20e-3 * 1.05e-9 + 2e-3 * 38.95e-9) / 40e-9 * 1e3, rel=0.01)
    assert whole < 5.0


def test_power_rejects_a_window_outside_the_run():
    t = np.linspace(0, 40e-9, 100)
    with pytest.raises(MeasureError):
        power_mw(t, -np.ones(100) * 1e-3, 1.8, 0.0, 50e-9)


def test_count_figure_is_n_only_when_every_period_is():
    assert count_figure([32] * 20, 32) == 32
    assert count_figure([32, 32, 31, 32], 32) == 31
    assert count_figure([32, 33, 32], 32) == 33
    assert count_figure([31, 32, 34], 32) == 34
    assert count_figure([34, 32, 31], 32) == 34


def test_count_figure_needs_counts():
    with pytest.raises(MeasureError):
        count_figure([], 32)


# output grade

def test_grades_run_at_their_own_n():
    assert {mhz: 4 * (nsel + 4) * 25 for mhz, nsel in cycles.NSEL.items()} == {800: 800, 400: 400}


class Chosen(Exception):
    pass


@pytest.mark.parametrize("mhz, target, nsel", [(400, 400.0, 0), (800, 800.0, 4)])
def test_preset_follows_the_grade(monkeypatch, tmp_path, mhz, target, nsel):
    def choose_preset(corner, target_mhz, workdir):
        raise Chosen(corner, target_mhz)

    def start_in_lock(band, nsel, vtune, gain, corner, workdir):
        raise Chosen(nsel)

    monkeypatch.setattr(cycles.pll, "choose_preset", choose_preset)
    with pytest.raises(Chosen) as chosen:
        cycles.cycles("ss", tmp_path, mhz)
    assert chosen.value.args == ("ss", target)

    monkeypatch.setattr(cycles.pll, "choose_preset", lambda *args: (3, 0.8, None, None, 0.35))
    monkeypatch.setattr(cycles.pll, "start_in_lock", start_in_lock)
    with pytest.raises(Chosen) as chosen:
        cycles.cycles("tt", tmp_path, mhz)
    assert chosen.value.args == (nsel,)


def test_mhz_option_and_its_default(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(cycles, "cycles", lambda corner, workdir, mhz: runs.append((corner, workdir.name, mhz)))
    monkeypatch.setattr(cycles.spice, "bench_folder", lambda given, name: tmp_path / name)
    cycles.main(["--corner", "ff"])
    cycles.main(["--corner", "tt", "--mhz", "400"])
    assert runs == [("ff", "cycles-ff", 800), ("tt", "cycles400-tt", 400)]
    with pytest.raises(SystemExit):
        cycles.main(["--mhz", "600"])
