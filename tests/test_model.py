import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from alsring import model
from alsring.model import Loop, ModelError, Params

CASES = Path(__file__).parent / "cases"


def ladder(top_middle, ratio=1.085, span=0.17):
    """16 bands, band 0 fastest, each a fixed ratio below the one before."""
    middles = top_middle / ratio ** np.arange(16)
    return np.column_stack([middles * (1 - span), middles, middles * (1 + span)]).tolist()


def ladder_through(band, middle, ratio=1.085):
    """A ladder whose band `band` sits at `middle` MHz."""
    return ladder(middle * ratio ** band, ratio)


# sampled open loop

def test_sampled_loop_meets_the_analytic_second_order_loop_at_a_fast_reference():
    # no C2 to speak of and no third pole: L = Icp*Kvco*(1 + s*R2*C1)/(N*C1*s^2)
    params = Params(c2=30e-12 / 1e5, r3=0.0, c3=0.0, fref=2e9)
    a = params.icp * params.kvco / (params.n * params.c1)
    tau = params.r2 * params.c1
    omega = math.sqrt((a**2 * tau**2 + math.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    unity, margin = model.margins(params)
    assert unity == pytest.approx(omega / (2 * math.pi), rel=0.005)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.3)


def test_sampling_at_the_reference_costs_phase():
    params = Params()
    sampled = model.margins(params)
    continuous = model.continuous_margins(params)
    assert sampled[0] == pytest.approx(continuous[0], rel=0.02)
    assert sampled[1] < continuous[1]
    # a pump delay costs phase, but less than a continuous delay would, because the charge
    # still lands before the next comparison
    delayed = model.margins(params.replace(delay=4e-9))
    assert 0.5 < (sampled[1] - delayed[1]) / (360 * sampled[0] * 4e-9) < 1.0


def test_nominal_loop_crossover_and_margin():
    unity, margin = model.margins(Params())
    assert unity == pytest.approx(0.966e6, rel=0.01)
    assert margin == pytest.approx(62.0, abs=0.5)


def test_crossover_follows_icp_kvco_over_n():
    base = model.margins(Params(n=32, kvco=300e6))[0]
    assert model.margins(Params(n=16, kvco=150e6))[0] == pytest.approx(base, rel=1e-6)
    doubled = model.margins(Params(n=32, kvco=300e6, icp=40e-6))[0]
    # above the zero the gain falls about as 1/f, so twice the gain nearly doubles fc
    assert 1.6 < doubled / base < 2.1


def test_open_loop_gain_is_scalar_for_a_scalar_frequency():
    params = Params()
    unity, margin = model.margins(params)
    gain = model.open_loop(params, unity)
    assert isinstance(gain, complex)
    assert abs(gain) == pytest.approx(1.0, abs=1e-4)
    assert math.degrees(math.atan2(gain.imag, gain.real)) == pytest.approx(margin - 180, abs=0.01)
    assert model.open_loop(params, [unity, 2 * unity]).shape == (2,)


def test_loop_without_crossing_fails():
    with pytest.raises(ModelError):
        model.margins(Params(icp=1e-15))


# step response

def test_step_response_of_a_loop_with_no_filter_pole_halves_each_cycle():
    # a huge C1 holds vc1, C2 is recharged within a nanosecond: the error shrinks by
    # Icp*R2*Kvco/(N*fref) each cycle
    params = Params(c1=1e-6, c2=1e-14, r3=0.0, c3=0.0, kvco=0.5 * 800e6 / (20e-6 * 35e3))
    errors = model.step_response(params, 1e-9, 12)
    assert errors[0] == 1e-9
    assert errors[1:6] / errors[:5] == pytest.approx([0.5] * 5, rel=0.01)
    assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("error0", [1e-9, -1e-9])
def test_step_response_settles_back_to_zero(error0):
    errors = model.step_response(Params(), error0, 400)
    assert np.sign(errors[1]) == np.sign(error0)
    assert abs(errors[1]) < abs(error0)
    assert abs(errors[-1]) < 1e-13


def test_static_error_from_mismatch_and_leakage():
    assert model.static_error(Params(mismatch=0.05, overlap=350e-12)) == pytest.approx(17.5e-12)
    assert model.static_error(Params(icp=16.8e-6, leak=5e-9)) == pytest.approx(-11.9e-12, rel=0.01)
    mismatch = Params(mismatch=0.05, overlap=350e-12)
    assert model.step_response(mismatch, 0.0, 3000)[-1] == pytest.approx(17.5e-12, rel=0.01)
    leaky = Params(icp=16.8e-6, leak=5e-9)
    assert model.step_response(leaky, 0.0, 3000)[-1] == pytest.approx(-11.9e-12, rel=0.01)


@pytest.mark.parametrize("error0", [1e-9, -1e-9])
def test_cycle_model_follows_the_z_domain_model(error0):
    params = Params()
    loop = Loop(params)
    loop.lock(error0)
    errors = [loop.cycle(0, 32, 12, 16, False, True).phase_error for _ in range(120)]
    expected = model.step_response(params, error0, 120)
    assert np.max(np.abs(np.array(errors) - expected)) < 0.005 * abs(error0)


# band search

def test_count_depends_on_start_phase():
    assert model.count(810e6, 32, 32, 0.0) == 32
    assert model.count(810e6, 32, 32, 0.59) == 32
    assert model.count(810e6, 32, 32, 0.61) == 33
    assert model.count_values(800e6, 32, 32) == [32]
    assert model.count_values(810e6, 32, 64) == [64, 65]


def test_count_of_exactly_32_takes_the_faster_half():
    bands = ladder_through(8, 800.0)
    steps, band = model.search_steps(bands, 32)
    assert steps[0] == (8, 32, 32)
    assert [trial for trial, _, _ in steps[:4]] == [8, 4, 6, 7]
    assert [candidate for candidate, _, _ in steps[4:]] == [7, 6, 8]
    assert band == 8


def test_high_count_takes_the_slower_half():
    steps, band = model.search_steps(ladder_through(9, 800.0), 32)
    assert [trial for trial, _, _ in steps[:4]] == [8, 12, 10, 9]
    assert band == 9


@pytest.mark.parametrize("n", [16, 32])
@pytest.mark.parametrize("offset", [+0.4, -0.4])
def test_band_middle_a_count_off_the_target_is_kept(n, offset):
    target = n * 25.0
    middle = target * (32 + offset) / 32
    bands = ladder_through(1, middle)
    assert model.search_outcomes(bands, n) == {1}
    for phase in (0.0, 0.3, 0.7, 0.99):
        assert model.search(bands, n, phases=phase) == 1


@pytest.mark.parametrize("bit", [3, 2, 1])
def test_misread_at_an_upper_bit_is_mended_by_the_neighbours(bit):
    band = 1 << bit
    bands = ladder_through(band, 820.0)
    # at start phase 0 the 32-cycle count of 32.8 reads 32, so the search leaves that band
    assert model.count(820e6, 32, 32, 0.0) == 32
    phases = [0.0] * 7
    assert model.search(bands, 32, phases) == band
    assert model.search_outcomes(bands, 32) == {band}


@pytest.mark.parametrize("band", [4, 5])
def test_both_bands_of_a_near_tie_are_outcomes(band):
    # 826 and 774 MHz read 66 and 62 over 64 cycles, and 67 or 61 at some start phases
    bands = ladder_through(band, 826.0, ratio=826 / 774)
    assert model.search_outcomes(bands, 32) == {band, band + 1}


def test_unreachable_target_ends_in_the_fastest_band():
    bands = ladder(650.0)
    assert model.search(bands, 32) == 0
    assert not model.reachable(bands, 32)
    assert model.reachable(bands, 16)


def test_grades_reached_on_the_tt_fit_bands():
    bands = model.read_bands(CASES / "bands-tt.log")
    assert model.n_reachable(bands, True) == 5
    assert model.n_reachable(bands, False) == 0
    flags = {16: True, 20: True, 24: False, 28: True, 32: True}
    assert model.n_reachable(bands, flags) == 4
    slow = ladder(650.0)
    assert model.n_reachable(slow, True) == 4
    with pytest.raises(ModelError):
        model.n_reachable(bands, {16: True})


@pytest.mark.parametrize("bands", [
    ladder(900.0)[:15],
    [row[:2] for row in ladder(900.0)],
    [[float("nan"), 900.0, 1000.0]] + ladder(800.0)[1:],
    [[1000.0, 900.0, 800.0]] + ladder(800.0)[1:],
    ladder(900.0)[::-1],
    "bands",
])
def test_garbled_band_table_fails(bands):
    with pytest.raises(ModelError):
        model.search(bands, 32)
    with pytest.raises(ModelError):
        model.search_outcomes(bands, 32)


def test_start_phase_out_of_range_fails():
    with pytest.raises(ModelError):
        model.search(ladder(900.0), 32, phases=1.0)


def test_band_table_read_from_a_fit_log(tmp_path):
    bands = model.read_bands(CASES / "bands-ss.log")
    assert bands[0].tolist() == [693.0, 798.7, 883.8]
    assert bands[15].tolist() == [158.8, 188.0, 213.5]
    garbled = tmp_path / "fit.log"
    text = (CASES / "bands-ss.log").read_text().replace("band07: 275.8", "band07: 27x.8")
    garbled.write_text(text)
    with pytest.raises(ModelError):
        model.read_bands(garbled)
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("band07")))
    with pytest.raises(ModelError):
        model.read_bands(short)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    params = Params(n=16, icp=18e-6, mismatch=-0.02, bands=ladder(900.0))
    params.save(tmp_path / "p.toml")
    assert Params.load(tmp_path / "p.toml") == params


@pytest.mark.parametrize("name", ["loop_nominal", "loop_nominal_n16", "loop_ss", "loop_ff"])
def test_case_files_meet_the_loop_limits(name):
    params = Params.load(CASES / f"{name}.toml")
    figures = model.corner_figures(params)
    for n in (16, 32):
        assert 0.6 <= figures[f"bw{n}_mhz"] <= 1.8
        assert figures[f"pm{n}_deg"] >= 55


def nominal_with(tmp_path, key, line):
    """The nominal case file with one key's line replaced, or dropped when line is None."""
    text = (CASES / "loop_nominal.toml").read_text().splitlines()
    kept = [line if row.startswith(f"{key} =") else row for row in text]
    path = tmp_path / "bad.toml"
    path.write_text("\n".join(row for row in kept if row is not None) + "\n")
    return path


@pytest.mark.parametrize("key, line, message", [
    ("icp", "icp = nan", "icp is nan"),
    ("n", "n = 32.0", "n must be an integer"),
    ("r2", "r2 = -35e3", "r2 must be positive"),
    ("icp", "icp = \"20u\"", "icp must be a number, not '20u'"),
    ("kvco", None, "missing key kvco"),
    ("n", "n = 32\nrogue = 1", "unknown key rogue"),
])
def test_bad_parameter_file_fails_on_one_line_naming_the_file(tmp_path, key, line, message):
    path = nominal_with(tmp_path, key, line)
    with pytest.raises(ModelError) as caught:
        Params.load(path)
    assert str(caught.value) == f"{path}: {message}"


def test_file_holding_only_the_ratio_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text("n = 32\n")
    with pytest.raises(ModelError) as caught:
        Params.load(path)
    assert str(caught.value) == (f"{path}: missing keys fref, icp, mismatch, leak, r2, c1, c2, r3, c3, "
                                 "kvco, f0, vtune0, overlap, delay, trim_lsb, duty0, cmp_offset, vdd")


def test_band_table_is_optional(tmp_path):
    text = (CASES / "loop_nominal.toml").read_text()
    path = tmp_path / "no_bands.toml"
    path.write_text(text[:text.index("bands = [")])
    assert Params.load(path).bands is None


def test_bad_band_table_fails(tmp_path):
    text = (CASES / "loop_nominal.toml").read_text()
    path = tmp_path / "bad_bands.toml"
    path.write_text(text[:text.index("bands = [")] + "bands = [[1, 2, 3]]\n")
    with pytest.raises(ModelError, match="band table must be 16 rows"):
        Params.load(path)


def test_syntax_error_fails_on_one_line(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("n = 32\nicp = \n")
    with pytest.raises(ModelError) as caught:
        Params.load(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert "\n" not in str(caught.value)


def test_saved_file_holds_every_key(tmp_path):
    model.Params(bands=ladder(900.0)).save(tmp_path / "p.toml")
    saved = tomllib.loads((tmp_path / "p.toml").read_text())
    assert set(saved) == {item.name for item in model.dataclasses.fields(Params)}


@pytest.mark.parametrize("corner, name", [("tt", "loop_nominal"), ("ss", "loop_ss"), ("ff", "loop_ff")])
def test_corner_parameter_files(corner, name):
    path = model.corner_params_path(corner)
    assert path == CASES.resolve() / f"{name}.toml"
    assert Params.load(path).n == 32


def test_corner_without_figures_fails():
    with pytest.raises(ModelError, match="no model figures for corner sf"):
        model.corner_params_path("sf")


@pytest.mark.parametrize("entry", ["model", "cosim"])
@pytest.mark.parametrize("arguments, message", [
    (["--corner", "sf"], "no model figures for corner sf"),
    (["--params", "SHORT"], "SHORT: missing keys fref, icp"),
])
def test_model_refuses_before_writing_anything(tmp_path, capsys, entry, arguments, message):
    short = tmp_path / "short.toml"
    short.write_text("n = 32\n")
    arguments = [str(short) if word == "SHORT" else word for word in arguments]
    log, folder = tmp_path / "model.log", tmp_path / "run"
    if entry == "model":
        status = model.main(["--sweep", "--log", str(log)] + arguments)
    else:
        from alsring import cosim
        status = cosim.main(["--n", "16", "--log", str(log), "--dir", str(folder)] + arguments)
    assert status != 0
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(message.replace("SHORT", str(short)))
    assert not log.exists() and not folder.exists()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Params.load(tmp_path / "absent.toml")


# one cycle at a time

def nominal_loop():
    return Loop(Params.load(CASES / "loop_nominal.toml"))


def test_preset_reaches_the_middle_within_a_microsecond():
    loop = nominal_loop()
    for _ in range(25):
        loop.cycle(2, 32, 12, 16, True, False)
    assert loop.vctrl == pytest.approx(model.MIDDLE, abs=0.01)
    assert loop.voltages[1] == pytest.approx(model.MIDDLE, abs=0.01)


def test_disabled_pump_moves_no_charge():
    loop = Loop(Params(), vtune=0.6)
    for _ in range(20):
        state = loop.cycle(0, 32, 12, 16, False, False)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-9)
    assert state.fb_edges == 1


def test_fb_edges_follow_n():
    loop = Loop(Params(), vtune=0.825)
    edges = [loop.cycle(0, 16, 12, 16, False, False).fb_edges for _ in range(32)]
    assert sum(edges) == 64


@pytest.mark.parametrize("error0, inphase", [(1e-9, True), (-1e-9, True), (3e-9, False),
                                             (-3e-9, False)])
def test_inphase_within_two_nanoseconds(error0, inphase):
    loop = Loop(Params())
    loop.lock(error0)
    state = loop.cycle(0, 32, 12, 16, False, True)
    assert state.inphase == inphase
    assert state.phase_error == pytest.approx(error0, abs=10e-12)


def test_stopped_reference_pulls_vctrl_down():
    loop = Loop(Params())
    loop.lock(0.0)
    states = [loop.cycle(0, 32, 12, 16, False, True, ref_running=False) for _ in range(5)]
    assert loop.vctrl < model.MIDDLE - 0.3
    assert not any(state.inphase for state in states)


def test_comparator_follows_the_trim():
    loop = Loop(Params())
    loop.lock(0.0)
    # 53.6% at code 16, 0.64% a code at 800 MHz
    assert loop.cycle(0, 32, 12, 16, False, True).cmp
    assert loop.cycle(0, 32, 12, 11, False, True).cmp
    assert not loop.cycle(0, 32, 12, 10, False, True).cmp
    offset = Loop(Params(cmp_offset=0.04))
    offset.lock(0.0)
    assert not offset.cycle(0, 32, 12, 16, False, True).cmp


def test_pump_code_out_of_range_fails():
    with pytest.raises(ModelError):
        Loop(Params()).cycle(0, 32, 16, 16, False, True)


# start-up in Python

def test_python_cold_start_and_relock_within_the_limit(capsys):
    assert model.main(["--n", "16", "--python"]) == 0
    out = capsys.readouterr().out
    lock = float(out.split("lock_us = ")[1].split()[0])
    relock = float(out.split("relock_us = ")[1].split()[0])
    assert 15 < lock < 40
    assert 10 < relock < 40
    assert "band 8" in out and "band 2" in out


def test_sweep_prints_the_gain_spread(capsys, tmp_path):
    log = tmp_path / "sweep.log"
    assert model.main(["--sweep", "--log", str(log)]) == 0
    text = log.read_text()
    assert text.startswith("# commit")
    bw_min = float(text.split("bw_min_mhz = ")[1].split()[0])
    bw_max = float(text.split("bw_max_mhz = ")[1].split()[0])
    assert 0.6 < bw_min < bw_max < 1.8
    assert float(text.split("pm_min_deg = ")[1].split()[0]) > 55


@pytest.mark.parametrize("n", [16, 20, 24, 28, 32])
def test_search_from_the_middles_alone_matches_the_table(n):
    bands = model.read_bands(CASES / "bands-tt.log")
    assert model.search_middle(bands[:, 1], n) == model.search(bands, n)
    assert model.search_middle(bands[:, 1], n, phases=0.9) == model.search(bands, n, phases=0.9)


@pytest.mark.parametrize("middles", [[800.0] * 15, [800.0] * 15 + [float("nan")], [800.0] * 15 + [-1.0]])
def test_search_from_garbled_middles_fails(middles):
    with pytest.raises(ModelError):
        model.search_middle(middles, 32)


def test_numpy_values_survive_save_and_load(tmp_path):
    params = Params(vtune0=np.float64(0.9538804460944562), mismatch=np.float64(0.0044094798885299024),
                    overlap=np.float64(2.7389999999999995e-10))
    params.save(tmp_path / "loop.toml")
    again = Params.load(tmp_path / "loop.toml")
    assert again.vtune0 == pytest.approx(0.9538804460944562)
    assert again.mismatch == pytest.approx(0.0044094798885299024)
    assert again.overlap == pytest.approx(2.739e-10)
