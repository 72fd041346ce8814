import shutil
from pathlib import Path

import pytest

from alsring import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"

GOOD = """# commit abc1234
# command signoff run signoff/alsring.toml
verdict OPEN
check spec fail 1234.5 s
value band_low tt 275.3 MHz extracted
value band_low ss 209.1 MHz extracted
value divider_ratio ff 5.99993 count schematic
"""


def write(tmp_path, text, name="signoff-alsring.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_signoff_record_read(tmp_path):
    result = datasheet.read_signoff(write(tmp_path, GOOD))
    assert result["verdict"] == "OPEN"
    assert result["checks"]["spec"] == ("fail", 1234.5)
    assert result["values"]["band_low"]["ss"][0][0] == pytest.approx(209.1)
    assert result["head"]["commit"] == "abc1234"


def test_unread_line_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="unread line"):
        datasheet.read_signoff(write(tmp_path, GOOD + "value band_high tt fast MHz extracted\n"))


def test_missing_verdict_fails(tmp_path):
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith("verdict"))
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.read_signoff(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no recorded sign-off report"):
        datasheet.read_signoff(tmp_path / "signoff-alsring.log")


def test_run_without_header_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not headed"):
        datasheet.read_run(write(tmp_path, "locked = 1\n", "loop-ss-n32.log"))


def test_run_keeps_repeated_figures(tmp_path):
    text = "# commit abc1234\n# command python3 -m alsring.corrector\nduty_pct = 50.1\nduty_pct = 49.7\n"
    head, figures = datasheet.read_run(write(tmp_path, text, "corrector400-tt.log"))
    assert head["commit"] == "abc1234"
    assert figures["duty_pct"] == [50.1, 49.7]


def test_record_round_trip(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASES, folder)
    out = tmp_path / "signoff-alsring.log"
    datasheet.record_signoff("alsring", folder, out)
    result = datasheet.read_signoff(out)
    assert result["verdict"] == "OPEN"
    assert result["checks"]["faults"] == ("pass", 98.0)
    assert result["values"]["divider_ratio"]["ff"][0][0] == pytest.approx(5.99993)
    assert result["values"]["band_low"]["tt"][0][2] == "extracted"
    low, high = result["values"]["duty_cycle"]["tt_3sigma_of_10_samples"]
    assert (low[0], high[0]) == (pytest.approx(48.9436, abs=1e-4), pytest.approx(50.0612, abs=1e-4))


def test_record_needs_values(tmp_path):
    folder = tmp_path / "report"
    folder.mkdir()
    shutil.copy(CASES / "report.json", folder)
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.record_signoff("alsring", folder, tmp_path / "out.log")


def test_render_marks_missed_and_unrun_rows(tmp_path):
    signoff = {name: datasheet.read_signoff(write(tmp_path, GOOD, f"{name}.log")) for name in datasheet.CONFIGS}
    rows = datasheet.load_rows()
    text = datasheet.render(signoff, rows, {"alsring:spec:band_low": "reason"}, [])
    lines = {line.split(":")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| 275.3 | 209.1 |  | met, pending |" in lines["band_low"]
    assert "missed" in lines["divider_ratio"]
    assert "not run" in lines["band_high"]
    assert "model" in lines["bandwidth_n32"]


def test_limit_text():
    assert datasheet.limit_text({"min": 48, "max": 52, "unit": "%"}) == "48 to 52 %"
    assert datasheet.limit_text({"min": 5, "max": 5, "unit": "count"}) == "5 count"
    assert datasheet.limit_text({"max": -35, "unit": "dBc"}) == "-35 dBc or less"
    assert datasheet.limit_text({"stretch": True, "unit": "ps"}) == "none, printed only"


def test_runs_table_shows_chosen_figures_and_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    log = write(tmp_path, "# commit abc1234\n# command make crossings\n# corner ss-cold (ss, -20 C)\n"
                          "pfd.overlap_ps = 355.6\nfailures = 1\n# missed: pfd at ss-cold\n",
                "crossings-pfd.log")
    line = datasheet.runs_table([log]).splitlines()[-1]
    assert line == "| crossings-pfd.log | abc1234 | crossings | failures 1, missed: pfd at ss-cold |"


def test_runs_table_refuses_unknown_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    log = write(tmp_path, "# commit abc1234\n# command x\nvalue = 1\n", "mystery-tt.log")
    with pytest.raises(datasheet.DatasheetError, match="no figures are chosen"):
        datasheet.runs_table([log])


def test_render_prints_rows_without_a_limit(tmp_path):
    text = GOOD + "value period_jitter tt 0.531 ps model\nvalue jitter_stretch tt 13.1 ps model\n"
    signoff = {name: datasheet.read_signoff(write(tmp_path, text, f"{name}.log")) for name in datasheet.CONFIGS}
    text = datasheet.render(signoff, datasheet.load_rows(), {}, [])
    lines = {line.split(":")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| none, printed only | 0.531 |  |  | printed |" in lines["period_jitter"]
    assert "stretch, missed" in lines["jitter_stretch"]
