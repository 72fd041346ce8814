import pytest

from alsring import spice


def test_header_without_seed_has_no_mismatch():
    text = spice.corner_header("tt")
    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1" in text


def test_header_with_seed():
    text = spice.corner_header("ss", seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert ".temp 105" in text
    assert "parameters_res_high" in text


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner_header("nokit")


@pytest.mark.parametrize("value, seed", [(None, None), ("", None), (" ", None), ("3", 3), (12, 12)])
def test_seed_from(value, seed):
    assert spice.seed_from(value) == seed


@pytest.mark.parametrize("value", ["0", "-2", "x", "1.5"])
def test_bad_seed_fails(value):
    with pytest.raises(spice.SpiceError):
        spice.seed_from(value)


def test_own_header_takes_the_environment_seed(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    text = spice.header_path(tmp_path, "tt").read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=4" in text
    text = spice.header_path(tmp_path, "tt", seed=9).read_text()
    assert ".option seed=9" in text
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert ".param MC_MM_SWITCH=0" in spice.header_path(tmp_path, "tt").read_text()


def test_signoff_header_is_used_at_its_corner(tmp_path, monkeypatch):
    given = tmp_path / "given.spice"
    given.write_text("* given\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert spice.header_path(tmp_path, "ss") == given
    assert spice.header_path(tmp_path, "tt") != given


def test_deck_needs_a_title_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.build_deck(".tran 1n 10n\n.end\n", "tt", [], tmp_path)
    deck = spice.build_deck("* title\n.include spice/pump.spice\n.end\n", "tt", [], tmp_path, seed=5)
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert "pump.spice" in deck and lines[-1] == ".end"
    assert ".option seed=5" in (tmp_path / "header_tt.spice").read_text()


def test_parse_figures():
    text = "power_mw = 5.121\nnoise line\n  spe_ps =-102.74\nbad = nan\n"
    assert spice.parse_figures(text) == {"power_mw": 5.121, "spe_ps": -102.74}


def test_a_drawn_block_is_simulated_from_its_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    with pytest.raises(spice.SpiceError, match="make extract"):
        spice.cell_includes(["vco"])
    (tmp_path / "vco.spice").write_text("* vco, extracted\n")
    lines = spice.cell_includes(["pump", "vco"]).splitlines()
    assert lines == [f".include {spice.ROOT / 'spice' / 'pump.spice'}", f".include {tmp_path / 'vco.spice'}"]


def test_signoff_netlist_stands_for_every_block(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert spice.cell_includes(["vco", "pump"]) == ".include /run/cells.spice\n"
