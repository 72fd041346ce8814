import numpy as np
import pytest

from alsring import dividers, measure, spice


def edges(ratio, frequency=800e6, periods=6, delay=1.3e-9, start=4e-9):
    """Input rising edges, and an fb edge after every ratio of them."""
    inputs = start + np.arange(ratio * (periods + 1)) / frequency
    fb = inputs[::ratio] + delay
    return inputs, fb


def waveforms(ratio, frequency, slip=0, vdd=1.8):
    """Sampled ring difference and fb as the deck writes them; slip adds input cycles to
    every fb period."""
    period = 1 / frequency
    stop = dividers.duration(ratio, frequency)
    t = np.arange(0.0, stop, period / 50)
    diff = 0.6 * np.sin(2 * np.pi * frequency * t - 0.3)
    fb_period = (ratio + slip) * period
    phase = ((t - dividers.RESET - 0.9e-9) / fb_period) % 1.0
    fb = np.where((t > dividers.RESET + 0.9e-9) & (phase < 0.5), vdd, 0.0)
    return t, diff, fb


def write_columns(path, t, diff, fb):
    np.savetxt(path, np.column_stack([t, diff, t, fb]))


def test_known_ratio_in_every_period():
    inputs, fb = edges(32)
    mean, counts = dividers.division(inputs, fb, 0.0, 1.0)
    assert mean == 32.0
    assert list(counts) == [32] * 6
    assert dividers.divided_right(counts, 32)
    inputs, fb = edges(16, 400e6)
    mean, counts = dividers.division(inputs, fb, 0.0, 1.0)
    assert mean == 16.0
    assert dividers.divided_right(counts, 16)
    assert not dividers.divided_right(counts, 32)


@pytest.mark.parametrize("wrong", [31, 33])
def test_neighbouring_ratio_is_not_divided_right(wrong):
    inputs, fb = edges(wrong)
    mean, counts = dividers.division(inputs, fb, 0.0, 1.0)
    assert mean == float(wrong)
    assert not dividers.divided_right(counts, 32)


def test_one_slipped_period_is_caught_in_either_direction():
    inputs, fb = edges(32)
    fb_late = fb.copy()
    fb_late[3] += 1 / 800e6
    counts = dividers.division(inputs, fb_late, 0.0, 1.0)[1]
    assert list(counts) == [32, 32, 33, 31, 32, 32]
    assert not dividers.divided_right(counts, 32)
    fb_early = fb.copy()
    fb_early[3] -= 1 / 800e6
    counts = dividers.division(inputs, fb_early, 0.0, 1.0)[1]
    assert list(counts) == [32, 32, 31, 33, 32, 32]
    assert not dividers.divided_right(counts, 32)


def test_missing_fb_edge_is_not_divided_right():
    inputs, fb = edges(32)
    mean, counts = dividers.division(inputs, np.delete(fb, 3), 0.0, 1.0)
    assert 64 in counts
    assert mean != 32.0
    assert not dividers.divided_right(counts, 32)


def test_extra_fb_edge_is_not_divided_right():
    inputs, fb = edges(32)
    fb = np.sort(np.append(fb, fb[2] + 10e-9))
    counts = dividers.division(inputs, fb, 0.0, 1.0)[1]
    assert not dividers.divided_right(counts, 32)


def test_window_limits_the_periods():
    inputs, fb = edges(32)
    counts = dividers.division(inputs, fb, fb[1] - 1e-12, fb[5] + 1e-12)[1]
    assert list(counts) == [32] * 4


def test_edge_exactly_on_fb_edge_belongs_to_the_next_period():
    inputs = np.arange(20) * 1e-9
    fb = inputs[4::4].copy()
    counts = dividers.division(inputs, fb, -1.0, 1.0)[1]
    assert list(counts) == [4] * 3


@pytest.mark.parametrize("inputs, fb", [
    (np.array([0.0, 1.0, np.nan, 3.0]), np.array([0.5, 1.5, 2.5, 3.5])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.5, np.inf, 2.5, 3.5])),
    (np.array([0.0, 2.0, 1.0, 3.0, 4.0]), np.array([0.5, 1.5, 2.5, 3.5])),
    (np.arange(10.0), np.array([0.5, 2.5, 1.5, 3.5])),
    (np.arange(10.0).reshape(2, 5), np.array([0.5, 1.5, 2.5, 3.5])),
])
def test_garbled_edges_fail(inputs, fb):
    with pytest.raises(measure.MeasureError):
        dividers.division(inputs, fb, 0.0, 100.0)


def test_too_few_fb_edges_fail():
    inputs, fb = edges(32, periods=6)
    with pytest.raises(measure.MeasureError):
        dividers.division(inputs, fb[:3], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        dividers.division(inputs, np.array([]), 0.0, 1.0)


def test_input_record_must_lead_fb():
    inputs, fb = edges(32)
    with pytest.raises(measure.MeasureError):
        dividers.division(inputs[inputs > fb[0]], fb, 0.0, 1.0)


def test_empty_window_fails():
    inputs, fb = edges(32)
    with pytest.raises(measure.MeasureError):
        dividers.division(inputs, fb, 1e-6, 1e-6)


def test_windows_cover_every_code_and_the_fastest():
    plan = dividers.windows()
    assert [r for _, r, _ in plan] == [16, 20, 24, 28, 32, 32]
    assert [f / 1e6 for _, _, f in plan] == pytest.approx([400, 500, 600, 700, 800, 960])
    assert len({name for name, _, _ in plan}) == 6
    assert dividers.windows(900.0)[-1][2] == pytest.approx(1080e6)
    # a fastest window that lands on a code's own frequency is still kept apart
    assert dividers.windows(800 / 1.2)[-1][0] != dividers.windows(800 / 1.2)[-2][0]


def level(text, bit):
    line = next(l for l in text.splitlines() if l.startswith(f"vnsel{bit} "))
    return line.split()[-1]


@pytest.mark.parametrize("ratio, code", [(16, (0, 0, 0)), (20, (0, 0, 1)), (24, (0, 1, 0)),
                                         (28, (0, 1, 1)), (32, (1, 0, 0))])
def test_deck_sets_the_code_msb_first(ratio, code):
    text = dividers.deck(ratio, ratio * 25e6)
    assert tuple(int(level(text, bit)[1]) for bit in (2, 1, 0)) == code
    assert text.startswith("* divider check")
    assert f"{1 / (ratio * 25e6) / 50:.4e}" in text


def test_deck_drives_div4_from_its_own_converter():
    text = dividers.deck(32, 1.2e9)
    assert "xd2sdiv inp inn divin vdda 0 d2sdiv" in text
    assert "xdiv4 divin div4q resetb vdda 0 div4" in text


def test_window_file_reads_right_and_wrong_ratios(tmp_path):
    for ratio, slip, expected in [(32, 0, 32.0), (32, -1, 31.0), (32, 1, 33.0), (16, 0, 16.0)]:
        path = tmp_path / f"w{ratio}{slip}.txt"
        write_columns(path, *waveforms(ratio, ratio * 25e6, slip))
        mean, counts = dividers.measure_window(path, ratio, ratio * 25e6, 1.8)
        assert mean == expected
        assert dividers.divided_right(counts, ratio) == (slip == 0)


def test_missing_or_garbled_window_file_fails(tmp_path):
    with pytest.raises(OSError):
        dividers.measure_window(tmp_path / "absent.txt", 32, 800e6, 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0\n1e-9 0.2 oops\n")
    with pytest.raises(ValueError):
        dividers.measure_window(garbled, 32, 800e6, 1.8)
    short = tmp_path / "short.txt"
    t, diff, fb = waveforms(32, 800e6)
    np.savetxt(short, np.column_stack([t, diff, t]))
    with pytest.raises(measure.MeasureError):
        dividers.measure_window(short, 32, 800e6, 1.8)


def fake_runs(monkeypatch, slips):
    """spice.run stood in for by files of known ratio, one slip per window in order."""
    order = iter(slips)

    def run(body, corner, cells, workdir, **kwargs):
        ratio = int(body.split("N = ")[1].split()[0])
        frequency = float(body.split(" at ")[1].split()[0]) * 1e6
        workdir.mkdir(parents=True, exist_ok=True)
        write_columns(workdir / "divide.txt", *waveforms(ratio, frequency, next(order)))
        return {}, ""
    monkeypatch.setattr(spice, "run", run)


def test_check_counts_the_codes_divided_right(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [0, 0, 0, 0, 0, 0])
    figures = dividers.check("tt", tmp_path / "good")
    assert figures["div_codes_ok"] == 5
    assert figures["div_n16"] == 16.0 and figures["div_n32"] == 32.0
    assert figures["div_fast_ok"] == 1 and figures["div_fast_mhz"] == pytest.approx(960.0)

    fake_runs(monkeypatch, [0, 0, 0, 0, -1, 1])
    figures = dividers.check("tt", tmp_path / "slipped")
    assert figures["div_codes_ok"] == 4
    assert figures["div_n32"] == 31.0
    assert figures["div_fast_n32"] == 33.0 and figures["div_fast_ok"] == 0


def test_check_with_a_stopped_divider_reads_not_divided(monkeypatch, tmp_path):
    def run(body, corner, cells, workdir, **kwargs):
        workdir.mkdir(parents=True, exist_ok=True)
        t = np.linspace(0, 200e-9, 5000)
        write_columns(workdir / "divide.txt", t, 0.6 * np.sin(2 * np.pi * 800e6 * t), 0 * t)
        return {}, ""
    monkeypatch.setattr(spice, "run", run)
    figures = dividers.check("tt", tmp_path)
    assert figures["div_codes_ok"] == 0
    assert np.isnan(figures["div_n16"])


def test_check_that_cannot_simulate_fails(monkeypatch, tmp_path):
    def run(*args, **kwargs):
        raise spice.SpiceError("deck failed")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError):
        dividers.check("tt", tmp_path)
