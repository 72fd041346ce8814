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


def test_duty_rejects_a_missing_fall():
    rises = [0.0, 1.0, 2.0, 3.0]
    falls = [0.5, 2.5]
    with pytest.raises(measure.MeasureError):
        measure.duty_from_edges(rises, falls)


def test_duty_rejects_an_extra_fall():
    with pytest.raises(measure.MeasureError):
        measure.duty_from_edges([0.0, 1.0, 2.0], [0.3, 0.6, 1.5])


def test_duty_from_edges_of_a_known_period():
    assert measure.duty_from_edges([0.0, 1.0, 2.0], [0.3, 1.3]) == pytest.approx(0.3)


def test_duty_window_stops_at_stop():
    first_t, first_v = square(800e6, 0.40, 20e-9)
    second_t, second_v = square(800e6, 0.60, 20e-9, delay=20e-9)
    t = np.concatenate([first_t, second_t[1:] + 20e-9 - second_t[0] + 1e-12])
    v = np.concatenate([first_v, second_v[1:]])
    duty = measure.duty_cycle(t, v, 0.9, start=2e-9, stop=19e-9)
    assert duty == pytest.approx(0.40 - 10e-12 * 800e6, abs=2e-3)


def test_lock_with_fb_early_keeps_the_sign():
    ref = np.arange(100) * 40e-9
    fb = ref - 30e-12 + 10e-12 * np.where(np.arange(100) % 2, 1, -1)
    locked, mean, dev, _ = measure.lock_decision(ref, fb, 2e-6, 3.9e-6)
    assert locked
    assert mean == pytest.approx(-30e-12, abs=1e-12)
    assert dev == pytest.approx(10e-12, abs=1e-12)


def test_lock_window_stops_at_stop():
    ref = np.arange(100) * 40e-9
    fb = ref + 20e-12
    fb[80:] += np.linspace(0, 5e-9, 20)
    assert measure.lock_decision(ref, fb, 1e-6, 3.1e-6)[0]
    assert not measure.lock_decision(ref, fb, 1e-6, 3.9e-6)[0]


@pytest.mark.parametrize("ref, fb", [
    ([0.0, 40e-9, 80e-9], [40e-9, 0.0, 80e-9]),
    ([0.0, 40e-9, 80e-9], [0.0, float("nan"), 80e-9]),
    ([0.0, float("nan"), 80e-9], [0.0, 40e-9, 80e-9]),
    ([40e-9, 0.0, 80e-9], [0.0, 40e-9, 80e-9]),
])
def test_phase_errors_reject_unsorted_or_nan_edges(ref, fb):
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb)


def test_lock_rejects_unsorted_fb_edges():
    ref = np.arange(100) * 40e-9
    fb = ref + 10e-12
    fb[[50, 51]] = fb[[51, 50]]
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(ref, fb, 1e-6, 3.9e-6)


def rising_edges(freq, stop, delay=0.0):
    return np.arange(delay, stop, 1 / freq)


def test_frequency_of_known_edges():
    edges = rising_edges(800e6, 2e-6, 0.3e-9)
    assert measure.frequency(edges, 0.5e-6, 2e-6) == pytest.approx(800e6, rel=1e-9)
    assert measure.frequency(edges, 0.0, 1e-6) == pytest.approx(800e6, rel=1e-9)


def test_frequency_check_tells_n_apart():
    start, stop = 3.5e-6, 5e-6
    good = measure.frequency_check(rising_edges(800e6, 5e-6), start, stop, 800e6)
    assert good[0] and abs(good[2]) < 1e-6
    for wrong in (775e6, 825e6, 400e6, 1600e6):
        within, measured, error = measure.frequency_check(rising_edges(wrong, 5e-6), start, stop, 800e6)
        assert not within
        assert measured == pytest.approx(wrong, rel=1e-6)
        assert np.sign(error) == np.sign(wrong - 800e6)


def test_frequency_check_tolerance_both_sides():
    start, stop = 3.5e-6, 5e-6
    assert measure.frequency_check(rising_edges(800e6 * 1.0008, 5e-6), start, stop, 800e6)[0]
    assert measure.frequency_check(rising_edges(800e6 * 0.9992, 5e-6), start, stop, 800e6)[0]
    assert not measure.frequency_check(rising_edges(800e6 * 1.0012, 5e-6), start, stop, 800e6)[0]
    assert not measure.frequency_check(rising_edges(800e6 * 0.9988, 5e-6), start, stop, 800e6)[0]


def test_frequency_check_window_stops_at_stop():
    edges = np.concatenate([rising_edges(800e6, 4e-6), rising_edges(700e6, 5e-6, 4e-6 + 1 / 700e6)])
    assert measure.frequency_check(edges, 2e-6, 3.9e-6, 800e6)[0]
    assert not measure.frequency_check(edges, 2e-6, 5e-6, 800e6)[0]


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9], 0.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.frequency_check([0.0, 1e-9, float("nan")], 0.0, 1e-6, 800e6)


@pytest.mark.parametrize("ratio", [31, 32, 33])
def test_edges_per_fb_period(ratio):
    clock = rising_edges(800e6, 1e-6, 0.1e-9)
    fb = clock[5::ratio]
    counts = measure.edges_per_period(fb, clock)
    assert counts.size == fb.size - 1
    assert np.all(counts == ratio)


def test_edges_per_period_sees_one_odd_period():
    clock = rising_edges(800e6, 1e-6, 0.1e-9)
    marks = [5, 37, 69, 100, 132, 164]
    counts = measure.edges_per_period(clock[marks], clock)
    assert list(counts) == [32, 32, 31, 32, 32]
    assert list(measure.edges_per_period(clock[marks], clock, stop=clock[100])) == [32, 32, 31]


def test_edges_per_period_rejects_unsorted_edges():
    clock = rising_edges(800e6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.edges_per_period(clock[[64, 32, 96]], clock)


def test_slope_of_a_ramp_with_ripple():
    t = np.sort(np.concatenate([np.linspace(0, 5e-6, 20001), np.arange(0, 5e-6, 40e-9) + 1e-12]))
    ramp = 0.9 - 0.4e-3 * t * 1e6
    ripple = 2e-3 * np.sin(2 * np.pi * 25e6 * t)
    value = measure.slope(t, ramp + ripple, 3.5e-6, 5e-6)
    assert value * 1e-3 == pytest.approx(-0.4, rel=0.05)
    rising = measure.slope(t, 0.9 + 0.05e-3 * t * 1e6, 3.5e-6, 5e-6)
    assert rising * 1e-3 == pytest.approx(0.05, rel=1e-6)


def test_slope_window_stops_at_stop():
    t = np.linspace(0, 5e-6, 5001)
    v = np.where(t < 4e-6, 0.9, 0.9 + (t - 4e-6) * 1e3)
    assert measure.slope(t, v, 2e-6, 3.9e-6) == pytest.approx(0.0, abs=1e-6)
    assert measure.slope(t, v, 2e-6, 5e-6) > 1e2


def test_slope_needs_a_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.slope(t, t, 0.5e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope(t, np.where(t > 0.5e-6, np.nan, t), 0.0, 1e-6)


def test_average_weights_by_time():
    t = np.concatenate([np.linspace(0, 1e-9, 1001), [10e-9]])
    v = np.concatenate([np.full(1001, 10e-3), [10e-3]])
    v[:1001] = 30e-3
    v[1000] = 10e-3
    assert measure.average(t, v, 1e-9, 10e-9) == pytest.approx(10e-3)
    assert measure.average(t, v, 0.0, 10e-9) == pytest.approx((30e-3 * 1e-9 + 10e-3 * 9e-9) / 10e-9, rel=1e-3)


def test_average_window_inside_the_waveform():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_agreement_of_known_sequences():
    transistors = np.array([1e-9, 0.6e-9, 0.2e-9, 0.0])
    model = np.array([1e-9, 0.5e-9, 0.3e-9, 0.05e-9])
    assert measure.agreement(model, transistors) == pytest.approx(10.0)
    assert measure.agreement(-model, -transistors) == pytest.approx(10.0)
    assert measure.agreement(model * 1.5, transistors) == pytest.approx(50.0)


def test_agreement_is_a_share_of_the_first_error():
    transistors = np.array([0.5e-9, 1.0e-9, 0.2e-9])
    model = np.array([0.5e-9, 0.9e-9, 0.2e-9])
    assert measure.agreement(model, transistors) == pytest.approx(20.0)


def test_agreement_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.agreement([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.agreement([1.0, float("nan")], [1.0, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.agreement([0.0, 1.0], [0.0, 0.5])


def test_loop_lock_needs_the_clock_at_n_times_the_reference():
    ref = np.arange(125) * 40e-9
    fb = ref + 20e-12
    start, stop = 3.5e-6, 4.9e-6
    locked, mean, _, _, freq, error = measure.loop_lock(ref, fb, rising_edges(800e6, 5e-6), start, stop,
                                                        800e6)
    assert locked and mean == pytest.approx(20e-12)
    assert freq == pytest.approx(800e6) and abs(error) < 1e-6
    # a counter stuck at 28 or 33 still gives one fb edge a cycle
    for wrong in (700e6, 825e6, 775e6):
        locked, _, _, _, freq, error = measure.loop_lock(ref, fb, rising_edges(wrong, 5e-6), start, stop,
                                                         800e6)
        assert not locked
        assert freq == pytest.approx(wrong)


def test_loop_lock_needs_steady_phase_too():
    ref = np.arange(125) * 40e-9
    fb = ref + np.linspace(0, 1e-9, 125)
    assert not measure.loop_lock(ref, fb, rising_edges(800e6, 5e-6), 3.5e-6, 4.9e-6, 800e6)[0]
