import numpy as np
import pytest

from alsring import model, settle, spice

ROOT = spice.ROOT
from alsring.measure import MeasureError

ROW = [600.0, 800.0, 1000.0]


def table(middles):
    """16 bands whose middles are given, each 30% wide across the window."""
    return [[m * 0.85, m, m * 1.15] for m in middles]


def test_lock_voltage_inside_window():
    # a straight band: 800 MHz at the middle, 533 MHz/V
    vtune, gain = settle.lock_voltage(settle.band_curve(ROW), 800e6)
    assert vtune == pytest.approx(0.825, abs=1e-6)
    assert gain == pytest.approx(400e6 / 0.75, rel=1e-6)


def test_lock_voltage_outside_window_follows_the_end_tangent():
    curve = settle.band_curve([500.0, 600.0, 700.0])
    vtune, gain = settle.lock_voltage(curve, 750e6)
    assert vtune == pytest.approx(1.20 + 50 / (200 / 0.75), abs=1e-6)
    assert settle.frequency(curve, vtune) == pytest.approx(750e6, rel=1e-9)
    vtune, _ = settle.lock_voltage(curve, 450e6)
    assert vtune == pytest.approx(0.45 - 50 / (200 / 0.75), abs=1e-6)


def test_band_that_falls_is_refused():
    with pytest.raises(settle.SettleError):
        settle.band_curve([800.0, 700.0, 900.0])
    with pytest.raises(settle.SettleError):
        settle.band_curve([700.0, 800.0])


def straight_bands(rows):
    """Sixteen straight bands, each row (MHz at 0.45 V, MHz at 1.20 V)."""
    return np.array([[low, (low + high) / 2, high] for low, high in rows])


def test_edge_case_takes_the_neighbour_nearest_a_window_end():
    # band k spans 1000 - 50k to 1300 - 50k MHz, 400 MHz/V; the search is told to pick the
    # band whose middle is nearest the target
    bands = straight_bands([(1000 - 50 * k, 1300 - 50 * k) for k in range(16)])
    nearest = lambda table, n: int(np.argmin(np.abs(table[:, 1] - n * 25.0)))
    n, band, vtune = settle.edge_case(bands, nearest, grades=(32,))
    # 800 MHz: band 7 (middle 800) is picked; bands 6 and 8 hold it 0.125 V either side of the
    # middle, so either sits 0.25 V from its nearer end
    assert n == 32 and band in (6, 8)
    assert min(vtune - 0.45, 1.20 - vtune) == pytest.approx(0.25)


def test_edge_case_prefers_the_grade_nearer_an_end_in_either_order():
    bands = straight_bands([(1000 - 50 * k, 1300 - 50 * k) for k in range(16)])
    # band 6 made steeper: 800 MHz sits near its bottom end
    bands[6] = [790.0, 1000.0, 1210.0]
    nearest = lambda table, n: int(np.argmin(np.abs(table[:, 1] - n * 25.0)))
    for grades in ((24, 32), (32, 24)):
        n, band, vtune = settle.edge_case(bands, nearest, grades=grades)
        assert (n, band) == (32, 6)
        assert vtune == pytest.approx(0.45 + 10 / 560, abs=1e-3)


def test_edge_case_none_when_no_neighbour_holds_a_grade():
    bands = straight_bands([(5000 - 50 * k, 5100 - 50 * k) for k in range(16)])
    bands[0] = [700.0, 800.0, 900.0]
    assert settle.edge_case(bands, lambda table, n: 0, grades=(32,)) is None


def test_pulse_overlap_takes_the_shorter_pulse():
    edges = np.array([0.0, 40e-9, 80e-9])
    up_rise = np.array([0.1e-9, 40.1e-9])
    dn_rise = np.array([0.2e-9, 40.2e-9])
    long, short = 0.4e-9, 0.3e-9
    first = settle.pulse_overlap(up_rise, up_rise + long, dn_rise, dn_rise + short, edges)
    second = settle.pulse_overlap(up_rise, up_rise + short, dn_rise, dn_rise + long, edges)
    assert first == pytest.approx(short, rel=1e-9)
    assert second == pytest.approx(short, rel=1e-9)


def test_pulse_overlap_missing_pulse_fails():
    edges = np.array([0.0, 40e-9, 80e-9])
    up_rise = np.array([0.1e-9])
    dn_rise = np.array([0.2e-9, 40.2e-9])
    with pytest.raises(settle.SettleError):
        settle.pulse_overlap(up_rise, up_rise + 3e-10, dn_rise, dn_rise + 3e-10, edges)


@pytest.mark.parametrize("drift", [0.2, -0.03])
def test_slope_of_cycle_means(drift):
    # a ramp of `drift` mV/us under a 5 mV ripple at 25 MHz
    t = np.linspace(0, 2e-6, 200001)
    v = 0.8 + drift * 1e-3 * t / 1e-6 + 5e-3 * np.sin(2 * np.pi * 25e6 * t)
    edges = np.arange(0, 2e-6 + 1e-12, 40e-9)
    means = settle.cycle_means(t, v, edges)
    assert settle.vtune_slope(edges, means) == pytest.approx(drift, abs=2e-3)


def test_slope_needs_cycles():
    with pytest.raises(settle.SettleError):
        settle.vtune_slope([0.0, 40e-9], [0.8])


def test_agreement_of_the_model_with_itself_and_a_bump():
    params = model.Params()

    # the transistors ran the pump table's code for N
    running = model.table_pump(params, params.n)
    spe = -40e-12
    errors = model.step_response(running, 1e-9, 120)
    steady = model.step_response(running, 0.0, 400)[-1]
    transistors = errors - steady + spe
    agree, _ = settle.agreement(params, transistors, spe)
    assert agree == pytest.approx(0.0, abs=0.01)
    transistors[30] += 100e-12
    agree, _ = settle.agreement(params, transistors, spe)
    assert agree == pytest.approx(10.0, abs=0.05)


def test_agreement_refuses_garbled_errors():
    errors = model.step_response(model.Params(), 1e-9, 50)
    errors[7] = np.nan
    with pytest.raises(MeasureError):
        settle.agreement(model.Params(), errors, 0.0)


def test_settle_deck_reads_as_a_bench():
    curve = settle.band_curve(ROW)
    deck = settle.settle_deck(curve, 0.825, -0.25, 2e-6, 10e-9, step_at=0.4e-6, step=-1e-9)
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    for instance in ("xrefin ref refclk", "xpfd refclk fb", "xpump up upb dn dnb",
                     "xfilter vctrl vc1 vtune"):
        assert any(line.startswith(instance) for line in lines)
    assert any(line.startswith(".ic v(phase)=-2.5") for line in lines)
    assert "vpumpen pump_en 0 {vdd}" in lines
    assert not any(" m=" in line for line in lines)
    off = settle.settle_deck(curve, 0.825, -0.25, 2e-6, 10e-9, enable=False)
    assert "vpumpen pump_en 0 0" in off.splitlines()


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    def fail(*args, **kwargs):
        raise spice.SpiceError("deck failed")
    monkeypatch.setattr(spice, "run", fail)
    assert settle.main(["--corner", "tt", "--dir", str(tmp_path)]) != 0


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({"iup": 2e-5, "idn": 2e-5}, ""))
    with pytest.raises(settle.SettleError):
        settle.block_values("tt", tmp_path, 0.825)


def test_values_deck_gives_the_pump_every_port():
    head = next(line for line in (ROOT / "spice" / "pump.spice").read_text().splitlines()
                if line.lower().startswith(".subckt pump "))
    ports = head.split()[2:]
    lines = [line for line in settle.values_deck(0.8).splitlines() if line.split()[-1:] == ["pump"]]
    # three for the currents, and an idle one where vctrl or vc1 is driven
    assert len(lines) == 5
    for node in ("vctrl", "vc1"):
        idle = next(line for line in lines if line.startswith(f"xpump_idle_{node} "))
        named = dict(zip(ports, idle.split()[1:-1]))
        assert (named["vctrl"], named["vc1"]) == (f"{node}_vctrl", f"{node}_vc1")
    for line in lines:
        named = dict(zip(ports, line.split()[1:-1]))
        assert len(line.split()) - 2 == len(ports)
        assert named["preset"] == "preset" and named["vpreset"] == "vpreset"


def test_tuning_input_copies_the_ring_follower():
    lines = settle.vco_input("vtune", "loop")
    ring = (ROOT / "spice" / "vco.spice").read_text()
    follower = next(line for line in lines if line.startswith("Xfollower_loop "))
    assert follower.split()[1:5] == ["vco_copy_loop", "vtune", "vco_sense_loop", "0"]
    assert "w=160 l=2" in follower and "w=160 l=2" in ring
    assert any(line.startswith("Xslope_loop vco_sense_loop 0 0 ") for line in lines)
    assert any(line.startswith("Xcopy_loop vco_copy_loop vco_copy_loop vco_copytop_loop vdda ")
               for line in lines)


def test_tuning_input_needs_every_device(monkeypatch, tmp_path):
    text = (ROOT / "spice" / "vco.spice").read_text()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "vco.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("Xslope")))
    monkeypatch.setattr(settle.spice, "ROOT", tmp_path)
    with pytest.raises(settle.SettleError):
        settle.vco_input("vtune", "loop")


def test_values_deck_with_a_band_loads_vtune_with_the_ring():
    text = settle.values_deck(0.8, band=5)
    ring = [line for line in text.splitlines() if line.split()[-1:] == ["vco"]]
    assert len(ring) == 1 and ring[0].split()[1] == "vtune_vtune"
    assert "vvtune_band2 vtune_band2 0 {1*vdd}" in text and "vvtune_band0 vtune_band0 0 {1*vdd}" in text
    assert "Xfollower_vtune" not in text


def test_crossing_runs_every_deck_at_its_conditions(tmp_path, monkeypatch):
    calls = []

    def stop(body, corner, cells, workdir, **kwargs):
        calls.append((corner, kwargs))
        raise spice.SpiceError("stopped after the first deck")
    monkeypatch.setattr(spice, "run", stop)
    assert settle.main(["--crossing", "ff-hot-low", "--dir", str(tmp_path)]) != 0
    corner, kwargs = calls[0]
    assert corner == "ff"
    assert (kwargs["vdd"], kwargs["temp"], kwargs["res"], kwargs["cap"]) == (1.71, 105, "low", "low")


def test_crossing_reaches_the_values_and_settling_decks(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: seen.append(kwargs) or ({}, ""))
    with pytest.raises(settle.SettleError):
        settle.block_values("ss", tmp_path, 0.825, {"vdd": 1.71, "temp": -20, "res": "high", "cap": "high"})
    assert seen[0]["temp"] == -20 and seen[0]["res"] == "high"
    monkeypatch.setattr(settle.pll, "read_columns", lambda *args: (None, [None] * 3))
    settle.run_deck("* deck\n", "ss", tmp_path, "align", ["refclk", "fb", "vtune"], {"temp": -20})
    assert seen[-1]["temp"] == -20


def test_unknown_crossing_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        settle.main(["--crossing", "tt-cold", "--dir", str(tmp_path)])
