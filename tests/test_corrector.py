import numpy as np
import pytest

from alsring import corrector, measure, model, pll, spice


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
    ends = np.cumsum(corrector.HOLDS)
    for k, (edge, read, evaluation) in enumerate(zip(edges[1:], reads, corrector.evaluations()), 1):
        assert edge == pytest.approx(corrector.REF_DELAY + (corrector.HOLD_BEFORE + ends[k - 1]) * period)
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
    body, edges, reads, stop = corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, (0.9, 0.9))
    assert body.count(".tran") == 1
    assert body.count("stop when time=") == corrector.WIDTH
    assert body.count("resume") == corrector.WIDTH
    assert stop > corrector.final_window(edges, 800)[1]


def test_averagers_start_at_the_code_16_means():
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    body, *_ = corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, (0.9123, 0.8765))
    line = next(l for l in body.splitlines() if l.startswith(".ic"))
    assert line.split()[1:] == ["v(xcmp.midp)=0.91230", "v(xcmp.avgp)=0.91230",
                                "v(xcmp.midn)=0.87650", "v(xcmp.avgn)=0.87650"]


@pytest.mark.parametrize("averages", [(0.9,), (0.9, 1.8), (-0.1, 0.9), (float("nan"), 0.9)])
def test_averagers_off_the_rails_fail(averages):
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    with pytest.raises(corrector.CorrectorError):
        corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, averages)


def test_start_run_keeps_the_search_circuit_in_its_order():
    # the mismatch draws follow the devices' order, so the two decks must list the same ones
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    search, *_ = corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, (0.9, 0.9))
    start = corrector.start_deck([tap, tap], 700.0, 1.8, 800, 25e-12)
    assert start.split("\n.tran ")[0] == search.split("\n.ic ")[0]
    assert ".ic" not in start
    assert f".tran 5p {corrector.START_STOP:.6e} 0 {25e-12:.3e}" in start
    assert "wrdata start.txt v(clk_out) v(xcmp.clkb)" in start


def start_run(path, duty=0.47, stop=corrector.START_STOP, period=1.25e-9):
    t = np.arange(0, stop + 1e-12, 1e-12)
    clock = np.where((t / period) % 1 < duty, 1.8, 0.0)
    np.savetxt(path, np.column_stack([t, clock, t, 1.8 - clock]))


def test_start_means_over_whole_periods(tmp_path):
    start_run(tmp_path / "start.txt")
    clock, complement = corrector.start_means(tmp_path / "start.txt", 1.8)
    assert clock == pytest.approx(0.47 * 1.8, abs=2e-3)
    assert complement == pytest.approx(0.53 * 1.8, abs=2e-3)


def test_start_run_that_stopped_early_fails(tmp_path):
    start_run(tmp_path / "start.txt", stop=8e-9)
    with pytest.raises(corrector.CorrectorError):
        corrector.start_means(tmp_path / "start.txt", 1.8)


def test_failed_simulation_fails_the_sample(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise spice.SpiceError("deck failed (exit 1): timestep too small")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError):
        corrector.sample("tt", 800, 2, 0.72, 1, tmp_path, 1.8)


def test_run_without_latch_readings_fails(tmp_path, monkeypatch):
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    monkeypatch.setattr(corrector, "tap_sources", lambda *args: ([tap, tap], {"tap_ohm": 700.0}))
    monkeypatch.setattr(corrector, "start_means", lambda *args: (0.9, 0.9))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({}, "latch1_v = 1.8\nlatch2_v = 0\n"))
    with pytest.raises(corrector.CorrectorError):
        corrector.sample("tt", 800, 2, 0.72, 1, tmp_path, 1.8)


def test_command_exits_non_zero_on_a_failed_simulation(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise spice.SpiceError("deck failed (exit 1)")

    monkeypatch.setattr(corrector, "preset", lambda *args: (2, 0.72, [0, 1, 2, 3, 4, 8], []))
    monkeypatch.setattr(spice, "run", broken)
    assert corrector.main(["--dir", str(tmp_path), "--seed", "1"]) == 1


def test_crossing_reaches_every_deck(tmp_path, monkeypatch):
    calls = []

    def preset_over(corner, *args, conditions=None, **kwargs):
        calls.append(("preset", corner, conditions))
        return 0, 0.9, {0: 800.0}, None, None, []

    def broken(body, corner, *args, **kwargs):
        calls.append((args[2] if len(args) > 2 else kwargs.get("name"), corner,
                      {key: kwargs.get(key) for key in ("vdd", "temp", "res", "cap")}))
        raise spice.SpiceError("deck failed (exit 1)")

    monkeypatch.setattr(pll, "choose_preset_over", preset_over)
    monkeypatch.setattr(spice, "run", broken)
    assert corrector.main(["--dir", str(tmp_path), "--seed", "1", "--crossing", "ss-cold"]) == 1
    expected = {"vdd": 1.71, "temp": -20, "res": "high", "cap": "high"}
    assert calls == [("preset", "ss", expected), ("ring", "ss", expected)]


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


# band preset over the bands the search can read

def middles(corner):
    return model.read_bands(corrector.CASES / f"bands-{corner}.log")[:, 1]


def test_search_on_an_unswept_band_fails():
    with pytest.raises(pll.UnsweptBand, match="band 2"):
        pll.search_swept({8: 476.0, 4: 681.0}, 32)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("n", [16, 32])
def test_search_over_a_whole_table_is_the_models(corner, n):
    table = middles(corner)
    assert pll.search_swept(dict(enumerate(table)), n) == model.search_middle(table, n)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("mhz", [800, 400])
def test_swept_bands_cover_the_search_paths(corner, mhz):
    # every scale and start phase inside the margin finds its band among the swept ones
    n = corrector.GRADES[mhz]
    bands = corrector.bands_for(corner, mhz)
    assert len(bands) < model.BANDS
    rng = np.random.default_rng(7)
    phase_sets = [0.0, 0.999] + [rng.uniform(0, 1, 7) for _ in range(20)]
    for scale in np.linspace(1 - corrector.BAND_MARGIN, 1 + corrector.BAND_MARGIN, 81):
        table = middles(corner) * scale
        for phases in phase_sets:
            swept = {b: table[b] for b in bands}
            assert pll.search_swept(swept, n, phases) == model.search_middle(table, n, phases)


def test_band_list_without_margin_is_the_path_and_its_neighbours():
    # at tt the 800 MHz target falls between bands 1 and 2: 8, 4, 2, 1, then 0, 1 and 2
    assert pll.bands_read(middles("tt"), 32) == [0, 1, 2, 4, 8]


def test_band_list_needs_a_whole_table():
    with pytest.raises(measure.MeasureError):
        pll.bands_read(middles("tt")[:15], 32)


def fake_sweep(table, calls):
    def sweep(points, corner, workdir, name="sweep", settle=15e-9, measure_time=15e-9):
        calls.append((name, [band for band, _ in points]))
        if name == "fine":
            return np.array([table[points[0][0]] * (1 + 0.4 * (v - pll.MIDDLE)) for _, v in points])
        return np.array([table[band] for band, _ in points])
    return sweep


def test_preset_sweeps_a_band_the_list_missed(tmp_path, monkeypatch):
    table = middles("tt")
    calls = []
    monkeypatch.setattr(pll, "sweep", fake_sweep(table, calls))
    band, vtune, swept, _, _, added = pll.choose_preset_over("tt", 800, tmp_path, [0, 2, 4, 8])
    assert band == model.search_middle(table, 32)
    assert added == [1]
    assert [name for name, _ in calls] == ["coarse", "coarse1", "fine"]
    assert sorted(swept) == [0, 1, 2, 4, 8]


def test_preset_with_no_room_to_add_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pll, "sweep", fake_sweep(middles("tt"), []))
    with pytest.raises(pll.UnsweptBand):
        pll.choose_preset_over("tt", 800, tmp_path, [0, 2, 4, 8], added_limit=0)


# search grid and its check

def test_every_bit_has_its_window():
    assert len(corrector.HOLDS) == corrector.WIDTH


def test_windows_shrink_with_the_bit_weight():
    # bit 4 first: bit 4 needs only the decision latency, since the averagers start settled
    assert corrector.HOLDS == model.DUTY_WINDOWS == (6, 17, 15, 12, 10)
    edges, _ = corrector.timeline()
    assert edges[-1] - edges[0] == pytest.approx(sum(model.DUTY_WINDOWS) * 40e-9)
    assert edges[0] == pytest.approx(corrector.REF_DELAY + corrector.HOLD_BEFORE * 40e-9)
    assert corrector.evaluations()[0] == pytest.approx(edges[0] + 3 * 40e-9)
    first = corrector.first_window(800)
    assert first[1] == pytest.approx(corrector.evaluations()[0])
    assert first[0] > corrector.REF_DELAY
    times = corrector.bit_times(edges)
    assert times[0][0] is None
    for (start, clear), edge, end in zip(times, edges, edges[1:]):
        assert clear == pytest.approx(end + corrector.LOGIC_DELAY)
        assert start is None or start == pytest.approx(edge + corrector.LOGIC_DELAY)


def test_one_step_of_duty_in_averages_apart():
    # 8.25 ps of 1.25 ns is 0.66% of duty, 23.76 mV apart at 1.8 V
    assert corrector.lsb_mv(1.8, 800) == pytest.approx(23.76)


def test_start_drift_in_steps():
    # measured from the search's first edge, after the code 16 hold
    t = np.linspace(0, 1e-6, 1001)
    first = corrector.timeline()[0][0]
    ramp = np.clip((t - first) / (corrector.evaluations()[0] - first), 0, 1)
    waves = {"avgp": 0.9 + 0.5 * 11.88e-3 * ramp, "avgn": 0.88 - 0.5 * 11.88e-3 * ramp}
    assert corrector.start_drift(t, waves, 1.8, 800) == pytest.approx(0.5)
    waves = {"avgp": 0.9 - 23.76e-3 * ramp, "avgn": np.full(t.shape, 0.88)}
    assert corrector.start_drift(t, waves, 1.8, 800) == pytest.approx(-1.0)


def test_grid_is_a_fraction_of_the_clock_period():
    assert corrector.max_step(800, 50) == pytest.approx(25e-12)


def test_readings_as_duty():
    # averages 36 mV apart at 1.8 V are 1% of duty
    t = np.linspace(0, 4e-6, 11)
    waves = {"avgp": np.full(t.shape, 0.918), "avgn": np.full(t.shape, 0.882)}
    volts, duty = corrector.readings(t, waves, 1.8)
    assert volts == pytest.approx([36.0] * corrector.WIDTH)
    assert duty == pytest.approx([1.0] * corrector.WIDTH)


def test_forced_decisions_set_the_trial_bits_without_the_latch():
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    body, *_ = corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, (0.9, 0.9), forced=[1, 0, 0, 1, 0])
    assert "if latch" not in body
    assert body.count("alter vclr") == 2
    assert "alter vclr4 dc=1" in body and "alter vclr1 dc=1" in body
    assert body.count("echo \"latch") == corrector.WIDTH


def test_forced_decisions_must_be_five():
    tap = corrector.series(1.3, [0.3], [0.0], 800e6)
    with pytest.raises(corrector.CorrectorError):
        corrector.deck([tap, tap], 700.0, 1.8, 800, 25e-12, (0.9, 0.9), forced=[1, 0])


def test_start_run_holds_four_periods_at_either_grade():
    assert corrector.start_stop(800) == corrector.START_STOP
    assert corrector.start_stop(400) == pytest.approx(corrector.START_FROM + 5.5 / 400e6)
    tap = corrector.series(1.3, [0.3], [0.0], 400e6)
    start = corrector.start_deck([tap, tap], 700.0, 1.8, 400, 25e-12)
    assert f".tran 5p {corrector.start_stop(400):.6e} 0 {25e-12:.3e}" in start
