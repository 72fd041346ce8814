import numpy as np
import pytest

from alsring import converter, measure


def square(duty, period=1.25e-9, cycles=12, step=1e-12, vdd=1.8):
    t = np.arange(0.0, cycles * period, step)
    return t, np.where((t % period) < duty * period, vdd, 0.0)


def test_duty_error_of_a_known_clock():
    t, v = square(0.52)
    error, period = converter.duty_error(t, v, 0.9, 2e-9)
    assert period == pytest.approx(1.25e-9, rel=1e-3)
    assert error == pytest.approx(0.02 * 1.25e-9, abs=2e-12)


def test_duty_error_sign_follows_high_time():
    t, v = square(0.47)
    assert converter.duty_error(t, v, 0.9, 2e-9)[0] < 0


def test_duty_error_needs_edges_after_settling():
    t, v = square(0.5, cycles=4)
    with pytest.raises(measure.MeasureError):
        converter.duty_error(t, v, 0.9, 4.5e-9)


def test_follows_a_clock_at_the_tap_rate():
    t, v = square(0.5)
    assert converter.follows(t, v, 0.9, 2e-9, 800e6) == pytest.approx(800e6, rel=1e-3)


def test_follows_a_divided_clock():
    t, v = square(0.5, period=5e-9, cycles=6)
    assert converter.follows(t, v, 0.9, 2e-9, 800e6, ratio=4) == pytest.approx(200e6, rel=1e-3)
    assert converter.follows(t, v, 0.9, 2e-9, 800e6) is None


def test_stopped_clock_does_not_follow():
    t = np.arange(0.0, 15e-9, 1e-12)
    assert converter.follows(t, np.full_like(t, 1.71), 0.9, 2e-9, 800e6) is None


def test_half_rate_clock_does_not_follow():
    t, v = square(0.5, period=2.5e-9)
    assert converter.follows(t, v, 0.9, 2e-9, 800e6) is None


def test_follow_needs_a_positive_tap_rate():
    t, v = square(0.5)
    with pytest.raises(measure.MeasureError):
        converter.follows(t, v, 0.9, 2e-9, 0.0)


def waves_of(clock_period, divided_period, period=1.25e-9, cycles=40, step=1e-12, vdd=1.8):
    t = np.arange(0.0, cycles * period, step)
    tap = np.where((t % period) < period / 2, 0.4, -0.4)
    out = {"outp3": 1.2 + tap / 2, "outn3": 1.2 - tap / 2, "iconv": np.full_like(t, -1e-4),
           "iload": np.full_like(t, -2e-4)}
    for name, every in (("clkd", clock_period), ("clk_out", clock_period), ("divin", period),
                        ("div4q", divided_period)):
        out[name] = np.full_like(t, vdd) if every is None else np.where((t % every) < every / 2, vdd, 0.0)
    return t, out


def test_figures_of_a_running_chain():
    t, waves = waves_of(1.25e-9, 5e-9)
    found = converter.figures_of(t, waves, 1.8)
    assert found["stalled"] == 0 and found["div_stalled"] == 0
    assert found["freq_mhz"] == pytest.approx(800, rel=1e-3)
    assert found["clk_out_mhz"] == pytest.approx(800, rel=1e-3)
    assert found["div4_mhz"] == pytest.approx(200, rel=1e-3)
    assert found["d2s_pair_power_mw"] == pytest.approx(0.18, rel=1e-3)


def test_figures_of_a_stopped_clock():
    t, waves = waves_of(None, 5e-9)
    found = converter.figures_of(t, waves, 1.8)
    assert found["stalled"] == 1 and found["div_stalled"] == 0
    assert "clk_out_mhz" not in found and "clkd_duty_err_ps" not in found


def test_figures_of_a_divider_that_skips():
    t, waves = waves_of(1.25e-9, 10e-9)
    found = converter.figures_of(t, waves, 1.8)
    assert found["stalled"] == 0 and found["div_stalled"] == 1


def test_grades_from_text():
    assert converter.grades_from("500,400") == [500, 400]
    for wrong in ("450", "500,500", "", "fast"):
        with pytest.raises(converter.ConverterError):
            converter.grades_from(wrong)


def test_crossing_must_match_signoff_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    with pytest.raises(SystemExit):
        converter.main(["--crossing", "ss-cold", "--grades", "500"])


def test_edge_times_of_a_known_tap():
    # linear 500 ps rise and 200 ps fall between 0.9 and 1.7 V, 20 to 80% is 0.6 of each
    period = 2.5e-9
    t = np.arange(0.0, 10 * period, 1e-12)
    phase = t % period
    rise = np.clip(phase / 500e-12, 0, 1)
    fall = np.clip((phase - period / 2) / 200e-12, 0, 1)
    v = 0.9 + 0.8 * np.where(phase < period / 2, rise, 1 - fall)
    up, down, low, high = converter.edge_times(t, v, 2e-9)
    assert up == pytest.approx(300e-12, abs=3e-12)
    assert down == pytest.approx(120e-12, abs=3e-12)
    assert (low, high) == pytest.approx((0.9, 1.7), abs=1e-3)


def test_flat_tap_fails():
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        converter.edge_times(t, np.full_like(t, 1.2), 2e-9)


def test_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 101)
    assert converter.mean_of(t, 2 * t) == pytest.approx(1.0)


def test_deck_loads_every_tap_as_the_top_level():
    text = converter.deck(2, 0.725, 800.0)
    assert "xd2sclk outp3 outn3 clkd vconv 0 d2s" in text
    assert "xd2sdiv outp1 outn1 divin vconv 0 d2sdiv" in text
    for tap in (0, 2):
        assert f"XNdum{tap}p dum{tap}p outp{tap}" in text
        assert f"XNdum{tap}n dum{tap}n outn{tap}" in text
    assert "clkout" in text and "div4" in text
    assert "vtune vtune 0 0.72500" in text
    assert "pulse" not in text


def test_dummies_match_the_top_level():
    top = (converter.spice.ROOT / "spice" / "alsring.spice").read_text().splitlines()
    ours = converter.deck(2, 0.725, 800.0).splitlines()
    for line in top:
        if line.startswith(("XNdum", "XRdum", "Cwdum")):
            device = line.split("$")[0].split()
            device = ["0" if node == "vssa" else node for node in device]
            assert " ".join(device) in ours
