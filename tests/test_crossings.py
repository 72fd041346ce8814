import math

import pytest

from alsring import crossings, spice


def test_check_limits():
    check = crossings.Check("edge_ps", high=150)
    assert check.judge({"edge_ps": 149.9})[0]
    assert not check.judge({"edge_ps": 300.0})[0]
    window = crossings.Check("overlap_ps", 250, 350)
    assert not window.judge({"overlap_ps": 125.0})[0]
    assert not window.judge({"overlap_ps": 700.0})[0]
    assert window.judge({"overlap_ps": 300.0})[0]
    flag = crossings.Check("inphase_p3ns", 0, 0)
    assert flag.judge({"inphase_p3ns": 0.0})[0]
    assert not flag.judge({"inphase_p3ns": 1.0})[0]


@pytest.mark.parametrize("figures", [{}, {"edge_ps": math.nan}, {"edge_ps": math.inf}, {"other": 1.0}])
def test_missing_or_garbled_figure_fails(figures):
    passed, text = crossings.Check("edge_ps", high=150).judge(figures)
    assert not passed and "missing" in text


def test_cases_are_the_crossings():
    seen = {(c.corner, c.vdd, c.temp, c.res, c.cap) for c in crossings.CASES.values() if not c.blocks}
    assert seen == {("ss", 1.71, -20, "high", "high"), ("ff", 1.71, 105, "low", "low"),
                    ("ss", 1.71, 105, "low", "low"), ("ff", 1.89, -20, "high", "high")}
    slow = crossings.CASES["ss-hot-slow-clock"]
    assert (slow.corner, slow.vdd, slow.temp, slow.blocks) == ("ss", 1.71, 105, ("count",))


def test_header_takes_passive_corners():
    text = spice.corner_header("ss", res="low", cap="low")
    assert "parameters_fet_ss" in text and "parameters_res_low" in text and "parameters_cap_low" in text
    assert "res_low__cap_low.spice" in text and "res_high" not in text
    text = spice.corner_header("ff", res="high", cap="high")
    assert "parameters_res_high" in text and "res_high__cap_high__lin.spice" in text
    assert spice.corner_header("ss") == spice.corner_header("ss", res=None, cap=None)
    with pytest.raises(spice.SpiceError):
        spice.corner_header("ss", res="nokit")


def test_own_passives_never_take_the_signoff_header(tmp_path, monkeypatch):
    given = tmp_path / "given.spice"
    given.write_text("* given\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert spice.header_path(tmp_path, "ss") == given
    path = spice.header_path(tmp_path, "ss", res="low", cap="low")
    assert path != given and "res_low__cap_low" in path.read_text()


def test_third_pole():
    run = crossings.Run("filter", "filter", "benches/filter.sp")
    figures = crossings.derived("filter", [run], {"filter": {"r3_ohm": 10e3, "c3_f": 0.7e-12}}, 1.8)
    assert figures["third_pole_mhz"] == pytest.approx(22.74, abs=0.01)
    assert crossings.derived("filter", [run], {"filter": {"r3_ohm": 10e3}}, 1.8) == {}


def test_complement_skew_as_duty():
    run = crossings.Run("dutycmp", "dutycmp", "benches/dutycmp.sp")
    figures = crossings.derived("dutycmp", [run], {"dutycmp": {"skew_mv": 14.4}}, 1.8)
    assert figures["skew_pct"] == pytest.approx(0.4)
    figures = crossings.derived("dutycmp", [run], {"dutycmp": {"skew_mv": -7.2}}, 1.8)
    assert figures["skew_pct"] == pytest.approx(-0.2)


def test_trim_figures_from_three_codes():
    case = crossings.CASES["ss-cold"]
    runs = crossings.plan("clkout", case, None)
    assert [r.name for r in runs] == ["clkout-code0", "clkout-code16", "clkout-code31"]
    # 800 MHz: 1 % of duty is 12.5 ps
    duties = {"clkout-code0": 40.0, "clkout-code16": 50.0, "clkout-code31": 60.0}
    figures = crossings.derived("clkout", runs, {k: {"duty_pct": v} for k, v in duties.items()}, 1.71)
    assert figures["range_down_ps"] == pytest.approx(125.0)
    assert figures["range_up_ps"] == pytest.approx(125.0)
    assert figures["lsb_ps"] == pytest.approx(250.0 / 31)
    del duties["clkout-code31"]
    figures = crossings.derived("clkout", runs, {k: {"duty_pct": v} for k, v in duties.items()}, 1.71)
    assert "lsb_ps" not in figures


def test_dividers_run_from_the_ring_top():
    case = crossings.CASES["ff-hot-low"]
    div4, slow = crossings.plan("div4", case, 1000.0)
    assert float(div4.params["fclk"]) == pytest.approx(1.2e9)
    assert float(slow.params["fclk"]) == pytest.approx(400e6)
    assert {c.figure for c in slow.checks} == {"ratio"}
    (count,) = crossings.plan("count", case, 1000.0)
    assert float(count.params["fclk"]) == pytest.approx(300e6)
    assert (count.params["s2"], count.params["s1"], count.params["s0"]) == (1, 0, 0)
    assert {c.figure: c.low for c in count.checks}["ratio"] == pytest.approx(7.99)


def test_slow_clock_runs_every_code():
    runs = crossings.plan("count", crossings.CASES["ss-hot-slow-clock"], None)
    assert [r.name for r in runs] == [f"count-m{m}" for m in (4, 5, 6, 7, 8)]
    assert all(r.params["fclk"] == crossings.SLOW_CLOCK for r in runs)
    assert [(r.params["s2"], r.params["s1"], r.params["s0"]) for r in runs] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
    ratios = [next(c for c in r.checks if c.figure == "ratio") for r in runs]
    assert [c.judge({"ratio": m})[0] for c, m in zip(ratios, (4, 5, 6, 7, 8))] == [True] * 5
    assert not ratios[4].judge({"ratio": 7.0})[0]
    assert not ratios[0].judge({"ratio": 8.0})[0]


def test_a_failed_run_fails_its_block(tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise spice.SpiceError("deck failed (exit 1): timestep too small")
    monkeypatch.setattr(spice, "run", failing)
    ok, figures, _ = crossings.run_block("refin", "ss-cold", crossings.CASES["ss-cold"], None, tmp_path)
    assert not ok and figures == {}
    assert "refin.run_failed = 1" in capsys.readouterr().out


def test_a_missing_figure_fails_its_block(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"delay_ps": 300.0}, ""))
    ok, _, _ = crossings.run_block("refin", "ss-cold", crossings.CASES["ss-cold"], None, tmp_path)
    assert not ok
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"edge_ps": 70.0}, ""))
    ok, _, _ = crossings.run_block("refin", "ss-cold", crossings.CASES["ss-cold"], None, tmp_path)
    assert ok


def test_runs_take_the_case(tmp_path, monkeypatch):
    calls = []

    def fake(body, corner, cells, workdir, params, name, **kwargs):
        calls.append((corner, kwargs))
        return {"fmax_mhz": 900.0, "swing_v": 0.6}, ""
    monkeypatch.setattr(spice, "run", fake)
    ok, _, _ = crossings.run_block("vco", "ff-hot-low", crossings.CASES["ff-hot-low"], None, tmp_path)
    assert ok
    corner, kwargs = calls[0]
    assert corner == "ff"
    assert (kwargs["vdd"], kwargs["temp"], kwargs["res"], kwargs["cap"]) == (1.71, 105, "low", "low")


def test_main_fails_on_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"edge_ps": 200.0}, ""))
    assert crossings.main(["--case", "ss-cold", "--block", "refin", "--dir", str(tmp_path)]) == 1
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"edge_ps": 100.0}, ""))
    assert crossings.main(["--case", "ss-cold", "--block", "refin", "--dir", str(tmp_path)]) == 0


def test_dividers_bring_the_ring(tmp_path, monkeypatch):
    decks = []

    def fake(body, corner, cells, workdir, params, name, **kwargs):
        decks.append(name)
        return {"fmax_mhz": 900.0, "swing_v": 0.6, "ratio": 4.0}, ""
    monkeypatch.setattr(spice, "run", fake)
    crossings.main(["--case", "ss-cold", "--block", "div4", "--dir", str(tmp_path)])
    assert decks == ["vco", "div4", "div4-slow-taps"]


def test_slow_clock_case_runs_the_counter_alone(tmp_path, monkeypatch):
    names = []

    def fake(body, corner, cells, workdir, params, name, **kwargs):
        names.append(name)
        return {"ratio": float(params["s2"] * 4 + params["s1"] * 2 + params["s0"] + 4),
                "edge_mismatch_ps": 10.0, "fb_reset_max_v": 0.0}, ""
    monkeypatch.setattr(spice, "run", fake)
    assert crossings.main(["--case", "ss-hot-slow-clock", "--dir", str(tmp_path)]) == 0
    assert names == [f"count-m{m}" for m in (4, 5, 6, 7, 8)]
    with pytest.raises(SystemExit):
        crossings.main(["--case", "ss-hot-slow-clock", "--block", "refin", "--dir", str(tmp_path)])


def test_log_is_written_once(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"edge_ps": 100.0}, ""))
    log = tmp_path / "crossings-refin.log"
    argv = ["--case", "ss-cold", "--block", "refin", "--dir", str(tmp_path), "--log", str(log)]
    assert crossings.main(argv) == 0
    text = log.read_text()
    assert text.startswith("# commit ") and "# corner ss-cold (ss transistors, -20 C" in text
    assert "refin.edge_ps = 100" in text and "failures = 0" in text
    with pytest.raises(Exception, match="never rewritten"):
        crossings.main(argv)
