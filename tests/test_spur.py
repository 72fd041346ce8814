import numpy as np
import pytest

from alsring import spur
from alsring.measure import MeasureError

KVCO = 288e6
STEP = 40e-9 / 200


def ripple(components, cycles=8, offset=0.82):
    t = STEP * np.arange(200 * cycles)
    v = offset + sum(a * np.sin(2 * np.pi * f * t + 0.3) for f, a in components)
    return t, v


def level(amplitude, fm):
    return 20 * np.log10(KVCO * amplitude / (2 * fm))


def test_sine_ripple_level():
    # 1 mV at 25 MHz with 288 MHz/V is -44.79 dBc
    t, v = ripple([(25e6, 1e-3)])
    dbc, offset = spur.worst_spur(t, v, KVCO)
    assert dbc == pytest.approx(-44.79, abs=0.05)
    assert offset == 25e6


def test_levels_follow_amplitude_and_offset():
    t, v = ripple([(25e6, 2e-3), (75e6, 2e-3)])
    levels = spur.sidebands(t, v, KVCO)
    assert levels[0] == pytest.approx(level(2e-3, 25e6), abs=0.05)
    assert levels[2] == pytest.approx(level(2e-3, 75e6), abs=0.05)
    assert levels[1] == spur.FLOOR_DBC


@pytest.mark.parametrize("first, second, offset", [(1e-3, 3e-3, 50e6), (3e-3, 1e-3, 25e6)])
def test_worst_of_two_harmonics(first, second, offset):
    t, v = ripple([(25e6, first), (50e6, second)])
    dbc, found = spur.worst_spur(t, v, KVCO)
    assert found == offset
    assert dbc == pytest.approx(level(max(first, second), offset), abs=0.05)


def test_partial_cycle_is_dropped():
    t, v = ripple([(25e6, 1e-3)], cycles=6)
    t, v = t[:-37], v[:-37]
    assert spur.worst_spur(t, v, KVCO)[0] == pytest.approx(level(1e-3, 25e6), abs=0.05)


def test_resampling_keeps_the_level():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 320e-9, 20000))
    v = 0.8 + 1e-3 * np.sin(2 * np.pi * 25e6 * t)
    grid, values = spur.uniform(t, v, STEP)
    assert spur.worst_spur(grid, values, KVCO)[0] == pytest.approx(level(1e-3, 25e6), abs=0.1)


def test_repeated_time_point_keeps_its_last_value():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 5.0, 1.0, 1.0])
    grid, values = spur.uniform(t, v, 0.5)
    assert list(values) == [0.0, 0.5, 1.0, 1.0, 1.0]


def test_nan_fails():
    t, v = ripple([(25e6, 1e-3)])
    v[10] = np.nan
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v, KVCO)


def test_too_short_fails():
    t, v = ripple([(25e6, 1e-3)], cycles=3)
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v, KVCO)


def test_non_uniform_fails():
    t, v = ripple([(25e6, 1e-3)])
    t[100:] += STEP / 3
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v, KVCO)


def test_unsorted_fails():
    t, v = ripple([(25e6, 1e-3)])
    t[[5, 6]] = t[[6, 5]]
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v, KVCO)
    with pytest.raises(MeasureError):
        spur.uniform(t, v, STEP)


def test_bad_gain_or_shape_fails():
    t, v = ripple([(25e6, 1e-3)])
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v, -KVCO)
    with pytest.raises(MeasureError):
        spur.worst_spur(t, v[:-1], KVCO)
