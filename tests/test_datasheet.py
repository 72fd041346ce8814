import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alsring import datasheet, model

CASES = Path(__file__).parent / "cases" / "datasheet"
RUNS = CASES / "runs"
RTL = Path(__file__).parent.parent / "rtl"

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
    text = datasheet.render(signoff, rows, {"alsring:spec:band_low": "reason"}, [], RUNS, "/nonexistent")
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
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


def test_runs_table_takes_a_settling_run_at_a_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    log = write(tmp_path, "# commit abc1234\n# command python3 -m alsring.settle --crossing ss-cold\n"
                          "# corner ss\nlocked = 1\nspe_ps = -16.71\nmismatch_pct = 2.0\n"
                          "exit status 0\n", "settle-ss-cold.log")
    line = datasheet.runs_table([log]).splitlines()[-1]
    assert line == "| settle-ss-cold.log | abc1234 | ss | locked 1, spe_ps -16.71 |"


def test_runs_table_refuses_unknown_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    log = write(tmp_path, "# commit abc1234\n# command x\nvalue = 1\n", "mystery-tt.log")
    with pytest.raises(datasheet.DatasheetError, match="no figures are chosen"):
        datasheet.runs_table([log])


def test_render_prints_rows_without_a_limit(tmp_path):
    text = GOOD + "value period_jitter tt 0.531 ps model\nvalue jitter_stretch tt 13.1 ps model\n"
    signoff = {name: datasheet.read_signoff(write(tmp_path, text, f"{name}.log")) for name in datasheet.CONFIGS}
    text = datasheet.render(signoff, datasheet.load_rows(), {}, [], RUNS, "/nonexistent")
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert "| none, printed only | 0.531 |  |  | printed |" in lines["period_jitter"]
    assert "stretch, missed" in lines["jitter_stretch"]


# start-up

def test_start_up_phases_and_figures():
    head, figures, starts = datasheet.read_start_up(RUNS / "model-tt-n32.log")
    assert head["view"] == "model closed around the logic"
    assert starts["cold"][3] == ("band search", 3.00, 8.24)
    assert [name for name, _, _ in starts["cold"]][-2:] == ["duty trim", "ready"]
    assert starts["relock"][0] == ("preset", 0.00, 1.06)
    assert figures["ready_us"] == [26.60]
    assert figures["relock_ready_us"] == [24.30]


def test_start_up_older_format_reads_without_ready():
    _, figures, starts = datasheet.read_start_up(RUNS / "model-n16-old.log")
    assert starts["cold"][0] == ("bias wait and preset", 0.18, 3.24)
    assert "relock" not in starts and "ready_us" not in figures


def test_start_up_without_phases_fails(tmp_path):
    log = write(tmp_path, "# commit abc1234\n# command x\nlock_us = 23.3\n", "model-tt-n32.log")
    with pytest.raises(datasheet.DatasheetError, match="no phases"):
        datasheet.read_start_up(log)


def table_lines(text):
    return {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}


def test_start_up_section_marks_missing_and_failed_runs():
    parts = datasheet.start_up_section(RUNS).split("\n\n")
    cold, relock, totals, runs = parts[1], parts[3], parts[5], parts[6]
    assert table_lines(cold)["band search"] == "| band search | 3.00 to 8.24 | 3.00 to 8.24 | no run |"
    assert table_lines(cold)["duty trim"] == "| duty trim | 23.32 to 26.56 | not in the run | no run |"
    assert table_lines(cold)["pull-in, not locked"].endswith("| not in the run | 16.40 to 73.00 | no run |")
    assert table_lines(relock)["band search"] == "| band search | 1.06 to 6.82 | not in the run | no run |"
    lines = table_lines(totals)
    assert lines["cold start, reset release to locked"].endswith("| 23.34 | not locked | no run |")
    assert lines["cold start, reset release to ready"].endswith("| 26.60 | not in the run | no run |")
    assert lines["N change, write to ready again"].endswith("| 24.30 | not in the run | no run |")
    assert parts[0].startswith("Cold start at N = 32, from the release of rst_n")
    assert parts[2].startswith("Relock after nsel is written from N = 32 to N = 16, from the write")
    assert "runs/model-tt-n32.log (commit abc1234, model closed around the logic)" in runs
    assert ("Cells that read no run: tests/cases/datasheet/runs/model-ff-n32.log is missing (made by "
            "`python3 -m alsring.cosim --n 32 --corner ff --log runs/model-ff-n32.log`).") in runs


def test_start_up_section_without_any_run(tmp_path):
    text = datasheet.start_up_section(tmp_path)
    assert text.startswith("No start-up run is recorded: runs/model-tt-n32.log is missing")
    for corner in datasheet.CORNERS:
        assert f"runs/model-{corner}-n32.log" in text


def test_failed_run_is_named_and_left_out(tmp_path):
    shutil.copy(RUNS / "model-tt-n32.log", tmp_path)
    write(tmp_path, "# commit abc1234\n# command x\ncold start at N = 32:\nTraceback\nexit status 1\n",
          "model-ss-n32.log")
    text = datasheet.start_up_section(tmp_path)
    assert "runs/model-ss-n32.log ended with exit status 1 (rerun by `python3 -m alsring.cosim" in text
    assert "| band search | 3.00 to 8.24 | no run | no run |" in text


def test_completed_run_closed_by_its_status(tmp_path):
    text = (RUNS / "cycles-tt.log").read_text() + "exit status 0\n"
    head, figures = datasheet.read_run(write(tmp_path, text, "cycles-tt.log"))
    assert head["status"] == 0 and figures["power_mw"] == [11.618]
    assert datasheet.read_run(RUNS / "cycles-tt.log")[0]["status"] is None


def test_signoff_record_closed_by_its_status(tmp_path):
    assert datasheet.read_signoff(write(tmp_path, GOOD + "exit status 0\n"))["verdict"] == "OPEN"
    with pytest.raises(datasheet.DatasheetError, match="exit status 2"):
        datasheet.read_signoff(write(tmp_path, GOOD + "exit status 2\n"))


# registers

TESTBENCH = """module reset_read;
    logic refclk = 0, fb = 0, rst_n = 1, inphase = 0, cmp = 0, reg_write = 0;
    logic [2:0] reg_addr = 0;
    logic [15:0] reg_wdata = 0, reg_rdata;
    logic [3:0] band, icp;
    logic [2:0] nsel;
    logic [4:0] duty;
    logic preset, pump_en, resetb, locked, cal_fail, ready;
    alsring_logic dut (.*);
    initial begin
        #1 rst_n = 0;
        for (int address = 0; address < 5; address++) begin
            reg_addr = address;
            #1 $display("read %0d %04h", address, reg_rdata);
        end
        $finish;
    end
endmodule
"""


def test_register_reset_values_match_the_rtl(tmp_path):
    bench = tmp_path / "reset_read.sv"
    bench.write_text(TESTBENCH)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench),
                            *map(str, sorted(RTL.glob("*.sv")))], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    read = dict(re.findall(r"^read (\d) (\S+)$", run.stdout, re.M))
    assert len(read) == len(datasheet.REGISTERS), run.stdout
    for address, name, _, reset in datasheet.REGISTERS:
        assert read[address] == f"{reset:04x}", f"{name} reads {read[address]} under reset"


ALIASES = {"band_code": "band", "band_override": "override", "pump_override": "override",
           "duty_override": "override", "lost || lost_fb": "lost"}


def read_layout(text, address):
    """Field name to its bits in the read word of one register, from the RTL's read case."""
    body = re.search(rf"ADDR_{address.upper()}:\s*reg_rdata = \{{(.*?)\}};", text, re.S).group(1)
    widths = {name: int(high) - int(low) + 1
              for high, low, name in re.findall(r"logic\s+\[(\d+):(\d+)\]\s+(\w+)", text)}
    fields, bit = {}, 16
    for item in (part.strip() for part in body.split(",")):
        constant = re.match(r"(\d+)'[bd]\d+$", item)
        width = int(constant.group(1)) if constant else widths.get(item, 1)
        bit -= width
        if not constant:
            fields[ALIASES.get(item, item)] = (bit + width - 1, bit)
    assert bit == 0, f"{address} read word is {16 - bit} bits"
    return fields


def listed_layout(fields):
    return {name: (int(high), int(low or high)) for name, high, low in re.findall(r"(\w+) \[(\d+)(?::(\d+))?\]", fields)}


@pytest.mark.parametrize("register", ["ctrl", "band", "pump", "duty", "status"])
def test_register_fields_match_the_rtl_read_word(register):
    text = (RTL / "alsring_registers.sv").read_text()
    fields = next(fields for _, name, fields, _ in datasheet.REGISTERS if name == register)
    listed = listed_layout(fields)
    read = read_layout(text, register)
    if register == "ctrl":
        # restart is a write-only pulse and reads 0
        listed.pop("restart")
    assert listed == read


def test_pump_table_matches_the_rtl():
    text = (RTL / "alsring_registers.sv").read_text()
    packed = re.search(r"PUMP_TABLE = \{([^}]*)\}", text).group(1)
    codes = [int(code) for code in re.findall(r"\d+'d(\d+)", packed)]
    # packed from nsel 4 down to nsel 0
    assert dict(zip((32, 28, 24, 20, 16), codes)) == model.PUMP_TABLE


def test_pump_rows_scale_the_measured_current():
    lines = {line.split("|")[1].strip(): line for line in datasheet.pump_rows(RUNS).splitlines()}
    assert lines["16"] == "| 16 | 400 MHz | 0 | 12 | 20.3 | no run | no run |"
    assert lines["32"] == "| 32 | 800 MHz | 4 | 14 | 23.4 | no run | no run |"


# power, jitter, supply and layout

def test_power_section_reads_both_grades_and_names_missing_runs():
    text = datasheet.power_section(RUNS)
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert lines["800 MHz"] == "| 800 MHz | 32 | 11.62 | no run | no run |"
    assert lines["400 MHz"] == "| 400 MHz | 16 | 7.25 | no run | no run |"
    assert "runs/cycles400-ss.log is missing (made by `python3 -m alsring.cycles --corner ss --mhz 400" in text
    assert "runs/cycles-ff.log is missing (made by `python3 -m alsring.cycles --corner ff --log" in text
    assert "runs/cycles400-tt.log (commit def5678" in text


def test_power_section_refuses_a_run_without_power(tmp_path):
    write(tmp_path, "# commit abc1234\n# command x\nedges = 10\n", "cycles-tt.log")
    with pytest.raises(datasheet.DatasheetError, match="no power_mw"):
        datasheet.power_section(tmp_path)


def test_jitter_section():
    text = datasheet.jitter_section(RUNS)
    assert "| integrated 10 kHz to 12.5 MHz | 8.29 | 15 (stretch 12) |" in text
    assert "| period jitter, rms | 0.53 | none |" in text
    assert "| cycle-to-cycle jitter, rms | 0.58 | none |" in text
    assert "| bias | reference, V-to-I, replica, amplifier and mirror | 6.19 | 56 |" in text
    assert "| R2 |  | 1.60 | 4 |" in text


def test_jitter_section_names_a_missing_run(tmp_path):
    assert datasheet.jitter_section(tmp_path).startswith(
        "No jitter estimate is recorded: runs/fit-tt.log is missing (made by")
    write(tmp_path, "# commit abc1234\n# command x\njitter_ps = 8.29\n", "fit-tt.log")
    with pytest.raises(datasheet.DatasheetError, match="period_jitter_ps"):
        datasheet.jitter_section(tmp_path)


def test_supply_section():
    text = datasheet.supply_section(RUNS)
    assert "(mV) | 128.9 | no run | no run |" in text
    assert "(ppm/mV) | 210 | no run | no run |" in text
    assert "runs/drift-ss.log is missing (made by" in text


def test_layout_section_says_when_the_ring_cannot_be_measured():
    ring = {"head": {"commit": "abc1234"}, "checks": {"drc": ("pass", 7.9), "lvs": ("fail", 4.3)}}
    text = datasheet.layout_section(ring, "/nonexistent/python3")
    assert "The ring's area is not given, because the ring could not be drawn" in text
    assert "DRC pass, LVS fail (runs/signoff-ring.log, commit abc1234)" in text


def test_ring_size_from_the_drawing():
    width, height = datasheet.ring_size()
    assert 50 < width < 2000 and 50 < height < 2000


# descriptions and the sign-off commit

def test_every_row_has_a_description():
    for row in datasheet.load_rows():
        text = datasheet.describe(row)
        assert text and text != row["name"]


def test_row_without_a_description_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="no description"):
        datasheet.describe({"name": "new_row", "figure": "fit.x"})


def test_signoff_commit_is_named(tmp_path):
    signoff = {name: datasheet.read_signoff(write(tmp_path, GOOD, f"{name}.log")) for name in datasheet.CONFIGS}
    signoff["ring"]["head"]["commit"] = "abc1234-dirty"
    text = datasheet.signoff_text(signoff)
    assert "alsring at commit abc1234 with the verdict OPEN" in text
    assert "ring at commit abc1234 with uncommitted changes" in text


def test_render_shows_ready_and_reset_values(tmp_path):
    signoff = {name: datasheet.read_signoff(write(tmp_path, GOOD, f"{name}.log")) for name in datasheet.CONFIGS}
    text = datasheet.render(signoff, datasheet.load_rows(), {}, [], RUNS, "/nonexistent")
    assert "| ready | output | 0 to VDD | high when the loop is locked and the duty trim is done |" in text
    assert "ready [14] | 0x2000 |" in text
    assert "Band 0 is the fastest band" in text
