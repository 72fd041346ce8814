import re

import numpy as np
import pytest

from alsring import pll
from alsring.measure import MeasureError


def differential_square(freq, stop, step=5e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    return t, np.where(((t - delay) * freq) % 1.0 < 0.5, 0.4, -0.4)


@pytest.mark.parametrize("freq", [267e6, 800e6, 1044e6])
def test_window_frequency_of_a_known_square(freq):
    t, diff = differential_square(freq, 60e-9, delay=0.13e-9)
    assert pll.window_frequency(t, diff, 15e-9, 30e-9) == pytest.approx(freq, rel=2e-3)
    assert pll.window_frequency(t, diff, 45e-9, 60e-9) == pytest.approx(freq, rel=2e-3)


def test_window_frequency_stays_in_its_window():
    t1, d1 = differential_square(400e6, 30e-9)
    t2, d2 = differential_square(800e6, 30e-9)
    t = np.concatenate([t1, t2[1:] + 30e-9])
    diff = np.concatenate([d1, d2[1:]])
    assert pll.window_frequency(t, diff, 15e-9, 29e-9) == pytest.approx(400e6, rel=2e-3)
    assert pll.window_frequency(t, diff, 45e-9, 60e-9) == pytest.approx(800e6, rel=2e-3)


def test_window_frequency_needs_two_edges():
    t, diff = differential_square(100e6, 30e-9)
    with pytest.raises(MeasureError):
        pll.window_frequency(t, diff, 16e-9, 19e-9)


COARSE = [1044.1, 900.2, 774.7, 685.6, 601.8, 544.8, 493.4, 453.7,
          412.1, 383.8, 357.2, 335.6, 313.7, 296.8, 280.6, 267.0]


def test_preset_band_is_the_search_result():
    # 800 MHz: the bits end in band 1, whose slower neighbour counts 61 of 64
    assert pll.preset_band(COARSE, 800.0) == 2
    # 400 MHz: band 8 counts 65, nearer 64 than band 7's 72
    assert pll.preset_band(COARSE, 400.0) == 8
    # 600 MHz: band 4 reads 32 on its bit and is kept only by the neighbour check
    assert pll.preset_band(COARSE, 600.0) == 4


@pytest.mark.parametrize("bad", [COARSE[:15], COARSE[:7] + [float("nan")] + COARSE[8:]])
def test_preset_band_rejects_a_bad_table(bad):
    with pytest.raises(MeasureError):
        pll.preset_band(bad, 800.0)


def test_preset_vtune_on_a_known_curve():
    levels = [0.55, 0.70, 0.825, 0.95, 1.10]
    fine = [600 + 250 * (v - 0.5) + 40 * (v - 0.5) ** 2 for v in levels]
    vtune, gain = pll.preset_vtune(levels, fine, 800.0)
    assert 600 + 250 * (vtune - 0.5) + 40 * (vtune - 0.5) ** 2 == pytest.approx(800.0, abs=1e-6)
    assert vtune == pytest.approx(1.2176, abs=1e-3)
    assert gain == pytest.approx((250 + 80 * (vtune - 0.5)) / 800, rel=1e-6)


def test_preset_vtune_rejects_nan_and_bad_sweeps():
    levels = [0.55, 0.70, 0.825, 0.95, 1.10]
    with pytest.raises(MeasureError, match="finite"):
        pll.preset_vtune(levels, [691.3, 735.1, float("nan"), 811.3, 851.9], 800.0)
    with pytest.raises(MeasureError):
        pll.preset_vtune(levels, [691.3, 735.1, 720.0, 811.3, 851.9], 800.0)
    with pytest.raises(MeasureError):
        pll.preset_vtune(levels, [691.3, 735.1, 774.0], 800.0)
    with pytest.raises(MeasureError):
        pll.preset_vtune(levels, [391.3, 435.1, 474.0, 511.3, 551.9], 800.0)


def source_rises(lines):
    """Rising-edge start times of the reference PWL."""
    values = re.search(r"pwl\((.*)\)", lines[0]).group(1).split()
    pairs = list(zip(values[0::2], values[1::2]))
    rises = []
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v0 == "0" and v1 == "{vdd}":
            rises.append(float(t0))
    return np.array(rises)


@pytest.mark.parametrize("step", [-300e-12, 300e-12])
def test_reference_step_moves_edges_the_right_way(step):
    plain = source_rises(pll.reference_source(5e-9, 400e-9, step_at=200e-9, step=0.0))
    moved = source_rises(pll.reference_source(5e-9, 400e-9, step_at=200e-9, step=step))
    after = plain >= 200e-9
    assert np.any(after) and np.any(~after)
    assert moved[~after] == pytest.approx(plain[~after], abs=1e-15)
    assert moved[after] - plain[after] == pytest.approx(np.full(after.sum(), step), abs=1e-15)


def test_reference_edges_add_their_steps():
    starts = 10e-9 + np.arange(6) * 40e-9
    moved = pll.reference_edges(starts, {2: -300e-12, 4: 300e-12})
    assert moved - starts == pytest.approx([0, 0, -300e-12, -300e-12, 0, 0], abs=1e-18)
    with pytest.raises(MeasureError):
        pll.reference_edges(starts, {6: 1e-12})


def test_reference_pwl_rises_where_asked():
    starts = [11e-9, 50e-9, 90e-9]
    assert source_rises(pll.reference_pwl(starts)) == pytest.approx(starts, abs=1e-15)
    with pytest.raises(MeasureError):
        pll.reference_pwl([50e-9, 11e-9])


def test_locked_reference_meets_fb():
    fb = np.array([11.0e-9, 50.0e-9])
    starts = pll.locked_reference(fb, 0.4e-9, 3)
    assert starts + 0.4e-9 == pytest.approx([11e-9, 50e-9, 90e-9, 130e-9, 170e-9], abs=1e-18)
    late = pll.locked_reference(fb, 0.4e-9, 3, first_error=1e-9)
    # fb late by 1 ns: every compared reference edge comes 1 ns before its fb edge
    assert late[1:] - starts[1:] == pytest.approx(np.full(4, -1e-9), abs=1e-18)
    assert late[0] == starts[0]


def test_first_edges_end_at_the_first_full_count():
    assert list(pll.first_edges([5e-9, 11e-9, 50e-9, 90e-9])) == [11e-9, 50e-9]
    assert list(pll.first_edges([50e-9, 90e-9])) == [50e-9]
    with pytest.raises(MeasureError):
        pll.first_edges([11e-9])
    with pytest.raises(MeasureError):
        pll.first_edges([50e-9, 11e-9])


def test_vtune_moves_toward_the_target():
    assert pll.vtune_for_frequency(0.9, 820e6, 800e6, 0.36) == pytest.approx(0.9 - 20 / (0.36 * 800))
    assert pll.vtune_for_frequency(0.9, 780e6, 800e6, 0.36) == pytest.approx(0.9 + 20 / (0.36 * 800))
    with pytest.raises(MeasureError):
        pll.vtune_for_frequency(0.9, 600e6, 800e6, 0.36)
    with pytest.raises(MeasureError):
        pll.vtune_for_frequency(0.9, 780e6, 800e6, -0.36)


def test_preset_vtune_keeps_the_root_nearest_the_middle():
    levels = [0.55, 0.70, 0.825, 0.95, 1.10]
    fine = [800 + 200 * (v - 0.825) + 400 * (v - 0.825) ** 2 for v in levels]
    vtune, _ = pll.preset_vtune(levels, fine, 800.0)
    assert vtune == pytest.approx(0.825, abs=1e-6)
