import re
from pathlib import Path

import pytest

from alsring import cosim, model
from alsring.cosim import Record

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def rtl_pump_table():
    """The logic's PUMP_TABLE localparam as {N: code}, entries packed from nsel 4 down to 0."""
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        found = re.search(r"localparam\s+logic\s*\[\s*19\s*:\s*0\s*\]\s*PUMP_TABLE\s*=\s*\{([^}]*)\}",
                          source.read_text())
        if found:
            codes = [int(value) for value in re.findall(r"\d+'d(\d+)", found.group(1))]
            if len(codes) != 5:
                pytest.fail(f"{source.name}: cannot read PUMP_TABLE '{found.group(1)}'")
            return {4 * (nsel + 4): code for nsel, code in enumerate(reversed(codes))}
    pytest.fail("no PUMP_TABLE localparam in rtl/*.sv")


def test_pump_table_matches_the_logic():
    assert rtl_pump_table() == model.PUMP_TABLE


def rtl_duty_windows():
    """The duty search's window for each trial, bit 4 first, read from its case statement on
    the one-hot step, the default taking the bit left over."""
    source = (ROOT / "rtl" / "alsring_duty_search.sv").read_text()
    entries = re.findall(r"(?:5'b([01]{5})|default)\s*:\s*window\s*=\s*\d+'d(\d+)\s*;", source)
    windows, default = {}, None
    for pattern, value in entries:
        if not pattern:
            default = int(value)
        elif pattern.count("1") == 1:
            windows[4 - pattern.index("1")] = int(value)
        else:
            pytest.fail(f"alsring_duty_search.sv: step {pattern} is not one-hot")
    left = [bit for bit in range(5) if bit not in windows]
    if default is not None and len(left) == 1:
        windows[left[0]] = default
    if sorted(windows) != list(range(5)):
        pytest.fail(f"alsring_duty_search.sv: cannot read the windows from {entries}")
    return tuple(windows[bit] for bit in (4, 3, 2, 1, 0))


def test_duty_windows_match_the_logic():
    assert rtl_duty_windows() == model.DUTY_WINDOWS == (6, 17, 15, 12, 10)


def test_python_trim_holds_each_window_from_code_16():
    params = model.Params.load(CASES / "loop_nominal.toml")
    sequencer = model.Sequencer(params)
    codes = []
    run = sequencer.run

    def logged(n, count, preset, enable):
        codes.append((sequencer.duty, count))
        return run(n, count, preset, enable)

    sequencer.run = logged
    sequencer.trim(32)
    assert codes[0] == (16, 1)
    assert all(code == 16 for code, _ in codes[:2])
    assert tuple(count for _, count in codes[1:]) == model.DUTY_WINDOWS


# register port

def test_ctrl_word_packs_enable_restart_and_nsel():
    assert cosim.ctrl_word(True, cosim.nsel_code(32)) == 0b10001
    assert cosim.ctrl_word(False, cosim.nsel_code(16), restart=True) == 0b00010
    assert cosim.override_word(9) == 0b10011
    assert cosim.override_word(9, override=False) == 0b10010


def test_status_word_is_read_field_by_field():
    word = 1 | 1 << 2 | 1 << 3 | 11 << 5 | 21 << 9
    fields = cosim.status_fields(word)
    assert fields == {"locked": 1, "lost": 0, "cal_fail": 1, "band_done": 1, "duty_done": 0,
                      "band": 11, "duty": 21, "ready": 0}
    assert cosim.status_fields(1 << 14 | 1 << 4 | 1)["ready"] == 1
    assert cosim.status_fields(None) is None


def test_status_fields_match_the_register_block():
    source = (ROOT / "rtl" / "alsring_registers.sv").read_text()
    found = re.search(r"ADDR_STATUS:\s*reg_rdata\s*=\s*\{([^}]*)\}", source)
    widths = {"duty": 5, "band": 4}
    low, fields = 0, {}
    for part in reversed([item.strip() for item in found.group(1).split(",")]):
        zeros = re.fullmatch(r"(\d+)'[bd]0", part)
        name = "lost" if part == "lost || lost_fb" else part
        width = int(zeros.group(1)) if zeros else widths.get(name, 1)
        if not zeros:
            fields[name] = (low, width)
        low += width
    assert low == 16
    assert fields == cosim.STATUS_FIELDS


def test_model_stands_without_the_cosimulation():
    source = (ROOT / "alsring" / "model.py").read_text()
    assert not re.search(r"^\s*(from alsring import .*\bcosim\b|import alsring\.cosim|"
                         r"from alsring\.cosim)", source, re.MULTILINE)


def test_counter_codes_above_four_divide_by_32():
    assert [cosim.divider_ratio(code) for code in range(8)] == [16, 20, 24, 28, 32, 32, 32, 32]
    assert [cosim.nsel_code(n) for n in model.GRADES] == [0, 1, 2, 3, 4]
    with pytest.raises(cosim.CosimError):
        cosim.nsel_code(18)


def test_unknown_bits_are_named_from_the_lsb():
    assert cosim.level("0101") == 5
    assert cosim.level("01x1") is None
    assert cosim.unknown_bits("z01x") == [3, 0]


# lock time

def records_of(errors, locked_from, period_us=0.04):
    return [Record(start_us=k * period_us, ref_us=k * period_us + 0.02,
                   outputs={"locked": int(k >= locked_from)}, status=None, fb_us=[],
                   phase_error=error, ring_phase=0.0, n=32)
            for k, error in enumerate(errors)]


def test_lock_time_is_set_by_the_late_settling():
    # settles to 10 ps at cycle 300, locked from cycle 200
    errors = [1e-9] * 300 + [10e-12] * 200
    records = records_of(errors, 200)
    assert cosim.lock_time(records, 0.0) == pytest.approx(299 * 0.04 + 0.02)


def test_lock_time_is_set_by_the_late_flag():
    errors = [1e-9] * 100 + [10e-12] * 400
    records = records_of(errors, 250)
    assert cosim.lock_time(records, 1.0) == pytest.approx(250 * 0.04 - 1.0)


def test_lock_time_counts_a_missing_comparison_as_unsettled():
    errors = [1e-9] * 100 + [10e-12] * 100 + [None] + [10e-12] * 199
    records = records_of(errors, 150)
    assert cosim.lock_time(records, 0.0) == pytest.approx(200 * 0.04 + 0.02)


def test_lock_time_needs_lock_held_to_the_end():
    errors = [10e-12] * 400
    records = records_of(errors, 100)
    records[-1].outputs["locked"] = 0
    assert cosim.lock_time(records, 0.0) is None


def test_lock_time_takes_the_last_rise():
    errors = [10e-12] * 400
    records = records_of(errors, 100)
    for record in records[200:220]:
        record.outputs["locked"] = 0
    assert cosim.lock_time(records, 0.0) == pytest.approx(220 * 0.04)


# fb edges in a cycle

def test_stopped_reference_leaves_only_fb_and_the_sample():
    events = cosim.cycle_events(80_000, [85_000, 110_000], 25e6, False, True, True)
    ports = sorted({port for _, _, port, _ in events})
    assert ports == ["fb", "sample"]
    assert [(t, v) for t, _, port, v in sorted(events) if port == "fb"] == [
        (85_000, 1), (89_000, 0), (110_000, 1), (114_000, 0)]


def test_running_reference_rises_mid_cycle_and_moves_inphase_after_it():
    events = {port: (t, v) for t, _, port, v in cosim.cycle_events(0, [], 25e6, True, True, False)}
    assert events["refclk"] == (20_000, 1)
    assert events["inphase"] == (22_000, 1)
    assert events["cmp"] == (22_000, 0)


def test_fast_fb_pulses_stay_apart():
    # 100 MHz fb: 10 ns apart, so a pulse is 4.5 ns at most
    pulses = cosim.fb_pulses([0, 10_000], 100e6)
    assert pulses == [(0, 1), (4_000, 0), (10_000, 1), (14_000, 0)]
    pulses = cosim.fb_pulses([0, 7_000], 140e6)
    assert pulses[1][0] < 7_000


def test_loop_reports_fb_edge_times_with_the_reference_stopped():
    params = model.Params.load(CASES / "loop_nominal.toml")
    loop = model.Loop(params)
    for _ in range(30):
        loop.cycle(2, 32, 14, 16, True, False)
    for _ in range(3):
        began = loop.time
        state = loop.cycle(2, 32, 14, 16, False, True, ref_running=False)
        assert len(state.fb_times) == state.fb_edges >= 1
        assert all(began <= t < loop.time for t in state.fb_times)
        assert not state.inphase


# the search read from the band outputs

def scheduled_records(trials, checks, n=32, lead=10):
    """Band outputs on the logic's schedule: trials of 36 cycles, then checks of 68."""
    bands = [0] * lead
    for band in trials:
        bands += [band] * 36
    for band in checks:
        bands += [band] * 68
    bands += [checks[0]] * 20
    return [Record(start_us=k * 0.04, ref_us=k * 0.04 + 0.02, outputs={"band": b, "pump_en": 0},
                   status=None, fb_us=[], phase_error=None, ring_phase=(k % 10) / 10, n=n)
            for k, b in enumerate(bands)]


def test_search_is_read_from_the_band_outputs():
    records = scheduled_records([8, 4, 6, 5], [5, 4, 6])
    steps, phases = cosim.search_seen(records, 0)
    assert [(s["band"], s["cycles"]) for s in steps] == [
        (8, 32), (4, 32), (6, 32), (5, 32), (5, 64), (4, 64), (6, 64)]
    # each counted window opens at the first edge after the one that set its band
    assert [s["opens"] for s in steps] == [10, 46, 82, 118, 154, 222, 290]
    assert phases == [records[s["opens"]].ring_phase for s in steps]


def test_search_from_a_held_band_finds_the_second_trial():
    # after a restart in band 8 the first trial does not move the band
    records = scheduled_records([8, 12, 10, 9], [9, 8, 10])
    for record in records[:10]:
        record.outputs["band"] = 8
    steps, _ = cosim.search_seen(records, 0)
    assert [s["band"] for s in steps[:4]] == [8, 12, 10, 9]


def test_search_at_band_zero_skips_the_missing_neighbour():
    records = scheduled_records([8, 4, 2, 1], [0, 1])
    steps, phases = cosim.search_seen(records, 0)
    assert [s["band"] for s in steps[4:]] == [0, 1]
    assert phases[5] == 0.0 and phases[6] == records[steps[5]["opens"]].ring_phase


# the bridge in Icarus around a small test module

EDGE_COUNTER = """
module alsring_logic (
  input logic refclk, fb, rst_n, inphase, cmp,
  input logic [2:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_write,
  output logic [15:0] reg_rdata, output logic [3:0] band, output logic [2:0] nsel,
  output logic [3:0] icp, output logic [4:0] duty,
  output logic preset, pump_en, resetb, locked, cal_fail, ready);
  logic [7:0] fb_rises, ref_rises;
  always_ff @(posedge fb or negedge rst_n) if (!rst_n) fb_rises <= 0; else fb_rises <= fb_rises + 1;
  always_ff @(posedge refclk or negedge rst_n) if (!rst_n) ref_rises <= 0; else ref_rises <= ref_rises + 1;
  assign reg_rdata = reg_addr == 0 ? {8'd0, fb_rises} : {8'd0, ref_rises};
  assign band = 4'd2; assign nsel = 3'd4; assign icp = 4'd14; assign duty = 5'd16;
  assign preset = 1'b1; assign pump_en = 1'b0; assign resetb = rst_n;
  assign locked = 1'b0; assign cal_fail = 1'b0; assign ready = 1'b0;
endmodule
"""


async def count_edges(dut, params):
    """Ten cycles with the reference, ten without: edges the module saw against the record."""
    bench = cosim.Bench(dut, model.Params(**params))
    await bench.power_up()
    await bench.run(10)
    await bench.run(10, ref_running=False)
    await bench.run(2)
    fb_seen = await bench.read(0)
    read_us = bench.records[-1].start_us + cosim.READ_DELAY_PS / 1e6
    ref_seen = await bench.read(1)
    fb_driven = sum(1 for r in bench.records for t in r.fb_us if t < read_us)
    return {"fb_seen": fb_seen, "fb_driven": fb_driven, "ref_seen": ref_seen,
            "stopped_fb": sum(len(r.fb_us) for r in bench.records[-14:-4]),
            "stopped_ref": [r.ref_us for r in bench.records[-14:-4]]}


def test_bridge_in_icarus(tmp_path, monkeypatch):
    source = tmp_path / "rtl"
    source.mkdir()
    (source / "alsring_logic.sv").write_text(EDGE_COUNTER)
    monkeypatch.setenv("PYTHONPATH", str(Path(__file__).parent))

    # relative folders, as make and signoff give them, while the simulator runs elsewhere
    monkeypatch.chdir(tmp_path)
    simulator = cosim.Simulator("run", rtl="rtl")
    params = model.Params.load(CASES / "loop_nominal.toml")
    result = simulator.run("edges", "test_cosim:count_edges", params=cosim.params_dict(params))
    # band 2 at N = 32 runs fb at about 24 MHz, through the stop as well
    assert result["fb_seen"] == result["fb_driven"] > 20
    assert result["stopped_fb"] >= 9
    assert result["stopped_ref"] == [None] * 10

    # refclk rises after release: 4 synchroniser cycles, 10, none stopped, 2, and the first read
    assert result["ref_seen"] == 4 + 10 + 2 + 1


# the start-up from the command line

@pytest.mark.parametrize("arguments, message", [
    (["--corner", "sf"], "no model figures for corner sf"),
    (["--params", "SHORT"], "SHORT: missing keys"),
    (["--bands", "NOWHERE"], ""),
])
def test_start_up_refuses_before_writing_anything(tmp_path, capsys, arguments, message):
    short = tmp_path / "short.toml"
    short.write_text("n = 32\n")
    swapped = {"SHORT": str(short), "NOWHERE": str(tmp_path / "no-bands.log")}
    arguments = [swapped.get(word, word) for word in arguments]
    log, folder = tmp_path / "model.log", tmp_path / "run"
    status = cosim.main(["--n", "16", "--log", str(log), "--dir", str(folder)] + arguments)
    assert status != 0
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(message.replace("SHORT", str(short)))
    assert not log.exists() and not folder.exists()
