import numpy as np
import pytest

from alsring import measure


def square(freq, duty, stop, delay=0.0, step=1e-12, edge=20e-12):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    period = 1.0 / freq
    v = np.where(phase < duty, 1.8, 0.0)
    # finite edges so crossings interpolate
    ramp = np.clip(phase * period / edge, 0, 1)
    v = np.where(phase * period < edge, 1.8 * ramp, v)
    return t, v


def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_duty_of_a_known_square():
    t, v = square(800e6, 0.40, 20e-9)
    assert measure.duty_cycle(t, v, 0.9, start=2e-9) == pytest.approx(0.40 - 10e-12 * 800e6, abs=2e-3)
    t, v = square(800e6, 0.60, 20e-9)
    assert measure.duty_cycle(t, v, 0.9, start=2e-9) == pytest.approx(0.60 - 10e-12 * 800e6, abs=2e-3)


def test_duty_rejects_a_missing_fall():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0], dtype=float)
    v[4] = 1.0
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(t, v, 0.5)


def test_phase_error_sign_fb_late_is_positive():
    ref = np.arange(10) * 40e-9 + 5e-9
    fb = ref + 1e-9
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(10, 1e-9))
    assert measure.phase_errors(ref, ref - 300e-12) == pytest.approx(np.full(10, -300e-12))


def test_lock_of_steady_edges():
    ref = np.arange(100) * 40e-9
    fb = ref + 30e-12 + 10e-12 * np.sin(np.arange(100))
    locked, mean, dev, cycles = measure.lock_decision(ref, fb, 2e-6, 4e-6)
    assert locked
    assert mean == pytest.approx(30e-12, abs=3e-12)
    assert dev < 11e-12


def test_slipping_loop_is_not_locked():
    ref = np.arange(100) * 40e-9
    fb = np.arange(101) * 39.9e-9
    assert not measure.lock_decision(ref, fb, 1e-6, 4e-6)[0]


def test_extra_fb_edge_is_not_locked():
    ref = np.arange(100) * 40e-9
    fb = np.sort(np.concatenate([ref + 10e-12, [3.01e-6]]))
    assert not measure.lock_decision(ref, fb, 2e-6, 4e-6)[0]


def test_missing_fb_edge_is_not_locked():
    ref = np.arange(100) * 40e-9
    fb = np.delete(ref + 10e-12, 80)
    assert not measure.lock_decision(ref, fb, 2e-6, 4e-6)[0]


def test_phase_wander_beyond_tolerance_is_not_locked():
    ref = np.arange(100) * 40e-9
    fb = ref + np.linspace(0, 300e-12, 100)
    assert not measure.lock_decision(ref, fb, 2e-6, 4e-6)[0]


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([-3.0, 1.0, 2.0][::-1]) == -3.0
    assert measure.worst([2.0, -1.0]) == 2.0
    assert measure.worst([-1.0, 2.0]) == 2.0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, float("nan")], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_empty_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.lock_decision([0.0, 1.0], [0.0], 0.0, 1.0)
