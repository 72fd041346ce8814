import numpy as np
import pytest

from alsring import corrector, measure, spice


def square(duty, period=1.25e-9, cycles=20, edge=50e-12):
    """A clock of straight 50 ps edges, 0 to 1.8 V, crossing half swing at k*period and
    k*period + duty*period."""
    t, v = [0.0], [0.0]
    for k in range(1, cycles):
        for at, level in ((k * period, 1.8), ((k + duty) * period, 0.0)):
            t += [at - edge / 2, at + edge / 2]
            v += [1.8 - level, level]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.537])
def test_duty_of_a_known_clock(duty):
    t, v = square(duty)
    assert corrector.duty_pct(t, v, 1.8, 2e-9, 20e-9) == pytest.approx(100 * duty, abs=0.05)


def test_duty_window_without_two_edges_fails():
    t, v = square(0.5)
    with pytest.raises(measure.MeasureError):
        corrector.duty_pct(t, v, 1.8, 2.0e-9, 2.3e-9)


def test_flat_output_has_no_duty():
    t = np.linspace(0, 20e-9, 500)
    with pytest.raises(measure.MeasureError):
        corrector.duty_pct(t, np.full(t.shape, 1.8), 1.8, 0, 20e-9)


@pytest.mark.parametrize("decisions, code", [
    ([0, 0, 0, 0, 0], 31),
    ([1, 1, 1, 1, 1], 0),
    ([1, 0, 0, 0, 0], 15),
    ([0, 1, 1, 1, 1], 16),
    ([1, 0, 1, 1, 0], 9),
])
def test_code_from_decisions(decisions, code):
    assert corrector.search_code(decisions) == code


def test_trials_follow_the_logic():
    # bit 4 first from code 0, a kept bit stays set in the trials after it
    assert corrector.trial_codes([1, 0, 1, 1, 0]) == [16, 8, 12, 10, 9]
    assert corrector.trial_codes([0, 0, 0, 0, 0]) == [16, 24, 28, 30, 31]


def test_search_converges_on_a_monotonic_trim():
    # a clock 3.1% low with a 0.64% step: the code that brings it nearest 50% from below or above
    def decide(code):
        return int(46.9 + 0.64 * code - 0.64 * 16 > 50)

    decisions, code = [], 0
    for step in (16, 8, 4, 2, 1):
        decisions.append(decide(code | step))
        if not decisions[-1]:
            code |= step
    assert corrector.search_code(decisions) == code == 20


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1], [0, 1, 0, 1, 1, 0], [0, 2, 0, 1, 1], [0, None, 0, 1, 1]])
def test_malformed_decision_list_fails(decisions):
    with pytest.raises(corrector.CorrectorError):
        corrector.search_code(decisions)


@pytest.mark.parametrize("volts, bit", [(0.0, 0), (0.3, 0), (1.5, 1), (1.8, 1)])
def test_latch_levels(volts, bit):
    assert corrector.decision_bit(volts, 1.8) == bit


@pytest.mark.parametrize("volts", [0.9, 0.5, 1.3, float("nan")])
def test_latch_between_levels_fails(volts):
    with pytest.raises(corrector.CorrectorError):
        corrector.decision_bit(volts, 1.8)


def test_applied_code_from_bit_levels():
    assert corrector.applied_code([1.8, 0, 0, 1.8, 0.01], 1.8) == 18


def test_latch_is_read_where_the_synchroniser_takes_it():
    # the first flop takes the latch two edges before the decision, and the latch last
    # evaluated the edge before that
    edges, reads = corrector.timeline()
    period = 40e-9
    for k, (edge, read, evaluation) in enumerate(zip(edges[1:], reads, corrector.evaluations()), 1):
        assert edge == pytest.approx(corrector.REF_DELAY + 16 * k * period)
        assert read == pytest.approx(edge - 2 * period - corrector.READ_AHEAD)
        assert evaluation == pytest.approx(edge - 3 * period)


def test_spread_of_known_samples():
    mean, sigma, low, high = corrector.spread([49.0, 50.0, 51.0])
    assert (mean, sigma, low, high) == pytest.approx((50.0, 1.0, 47.0, 53.0))


def test_spread_needs_two_samples():
    with pytest.raises(corrector.CorrectorError):
        corrector.spread([50.0])


def test_deck_keeps_the_averagers_and_search_in_one_transient():
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    body, edges, reads, stop = corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12)
    assert body.count(".tran") == 1
    assert body.count("stop when time=") == corrector.WIDTH
    assert body.count("resume") == corrector.WIDTH
    assert "v(xcmp.avgp)={vdd/2}" in body and "v(xcmp.avgn)={vdd/2}" in body
    assert stop > corrector.final_window(edges, 800)[1]


def test_failed_simulation_fails_the_sample(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise spice.SpiceError("deck failed (exit 1): timestep too small")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        corrector.sample("tt", 800, 2, 0.72, 1, tmp_path, 1.8)


def test_run_without_latch_readings_fails(tmp_path, monkeypatch):
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    monkeypatch.setattr(corrector, "tap_sources", lambda *args: ([tap, tap], {"tap_ohm": 700.0}))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({}, "latch1_v = 1.8\nlatch2_v = 0\n"))
    with pytest.raises(corrector.CorrectorError):
        corrector.sample("tt", 800, 2, 0.72, 1, tmp_path, 1.8)


def test_command_exits_non_zero_on_a_failed_simulation(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise spice.SpiceError("deck failed (exit 1)")

    monkeypatch.setattr(corrector.pll, "choose_preset", lambda *args: (2, 0.72, None, None, 0.3))
    monkeypatch.setattr(spice, "run", broken)
    assert corrector.main(["--dir", str(tmp_path), "--seed", "1"]) == 1


def test_series_rebuilds_a_known_wave():
    period = 1.25e-9
    samples = 256
    phase = 2 * np.pi * np.arange(samples) / samples
    wave = 1.25 + 0.3 * np.sin(phase) - 0.05 * np.cos(3 * phase)
    mean, cosines, sines = corrector.harmonics(wave, 4)
    assert mean == pytest.approx(1.25)
    assert cosines == pytest.approx([0, 0, -0.05, 0], abs=1e-12)
    assert sines == pytest.approx([0.3, 0, 0, 0], abs=1e-12)
    expression = corrector.series(mean, cosines, sines, 1 / period)
    value = eval(expression, {"cos": np.cos, "sin": np.sin, "time": 0.3 * period})
    assert value == pytest.approx(1.25 + 0.3 * np.sin(0.6 * np.pi) - 0.05 * np.cos(1.8 * np.pi), abs=1e-5)


def test_too_few_samples_for_the_harmonics_fail():
    with pytest.raises(corrector.CorrectorError):
        corrector.harmonics(np.ones(40), 12)


def tap_run(path, resistance=800.0, freq=805e6, sink=corrector.SINK):
    """A ring run's four columns: sine taps whose averages drop by sink times resistance
    after the sink step, and a converter current that leads the tap by a quarter period."""
    _, step_at, stop = corrector.record_times(800)
    t = np.arange(0, stop + 0.2e-9, 2e-12)
    shift = np.where(t > step_at + 1e-9, sink * resistance, 0.0)
    wave = np.sin(2 * np.pi * freq * t)
    outp = 1.3 + 0.35 * wave - shift
    outn = 1.3 - 0.35 * wave - shift
    current = 5e-6 * np.cos(2 * np.pi * freq * t)
    columns = []
    for column in (outp, outn, current, -current):
        columns += [t, column]
    np.savetxt(path, np.column_stack(columns))


def test_tap_sources_measure_the_output_resistance_and_frequency(tmp_path):
    tap_run(tmp_path / "taps.txt")
    sources, figures = corrector.tap_sources(tmp_path / "taps.txt", 800)
    assert figures["tap_ohm"] == pytest.approx(800.0, rel=0.01)
    assert figures["tap_mhz"] == pytest.approx(805.0, rel=1e-4)
    assert figures["tap_fit_mv"] < 0.5
    assert len(sources) == 2 and sources[0].count("cos(") == corrector.HARMONICS


def test_tap_run_that_stopped_early_fails(tmp_path):
    tap_run(tmp_path / "taps.txt")
    data = np.loadtxt(tmp_path / "taps.txt")
    np.savetxt(tmp_path / "short.txt", data[: len(data) // 2])
    with pytest.raises(corrector.CorrectorError):
        corrector.tap_sources(tmp_path / "short.txt", 800)


def test_taps_with_no_resistance_fail(tmp_path):
    tap_run(tmp_path / "taps.txt", sink=0.0)
    with pytest.raises(corrector.CorrectorError):
        corrector.tap_sources(tmp_path / "taps.txt", 800)


def test_perfect_complement_has_no_skew():
    t, clock = square(0.47)
    assert corrector.complement_skew(t, clock, 1.8 - clock, 1.8, 2e-9, 20e-9) == pytest.approx(0, abs=1e-3)


def test_short_complement_reads_as_duty():
    # a complement high for 49% of each period makes clk_out read 0.5% high
    grid = np.linspace(0, 25e-9, 250001)
    clock = np.interp(grid, *square(0.5))
    complement = 1.8 - np.interp(grid, *square(0.51))
    skew = corrector.complement_skew(grid, clock, complement, 1.8, 2e-9, 20e-9)
    assert skew == pytest.approx(0.5, abs=0.01)
