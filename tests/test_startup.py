import math
import re
from pathlib import Path

import numpy as np
import pytest

from alsring import startup
from alsring.startup import StartupError

ROOT = Path(__file__).resolve().parent.parent
TAU = 0.3e-6
RAMP = 1e-6


def rising(t, final=20e-6, tau=TAU, start=RAMP):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 6e-6, 60001)
    # within 2% after tau*ln(50)
    assert startup.settle_time(t, rising(t), RAMP, 20e-6) == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_settle_time_counts_from_the_supply_settling():
    t = np.linspace(0, 6e-6, 60001)
    late = startup.settle_time(t, rising(t, start=2e-6), 2e-6, 20e-6)
    assert late == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_settle_time_sees_an_overshoot():
    t = np.linspace(0, 6e-6, 60001)
    wave = 20e-6 * (1 + 0.05 * np.exp(-(t - RAMP) / TAU) * (t >= RAMP))
    assert startup.settle_time(t, wave, RAMP, 20e-6) == pytest.approx(TAU * math.log(2.5), rel=1e-3)


def test_settle_time_is_zero_when_already_settled():
    t = np.linspace(0, 6e-6, 601)
    assert startup.settle_time(t, np.full(t.size, 20e-6), RAMP, 20e-6) == 0.0


def test_settle_time_is_none_outside_the_band_at_the_end():
    t = np.linspace(0, 6e-6, 601)
    wave = np.full(t.size, 20e-6)
    wave[-1] = 25e-6
    assert startup.settle_time(t, wave, RAMP, 20e-6) is None
    with pytest.raises(StartupError):
        startup.settle_time(t, wave, 7e-6, 20e-6)


FINAL = {"floor": 20e-6, "kick": 8e-9, "reference": 80e-6}


def test_finals_come_from_the_operating_point():
    printed = {f"final_{role}": value for role, value in FINAL.items()}
    assert startup.finals(printed) == FINAL
    for role in FINAL:
        with pytest.raises(StartupError):
            startup.finals({k: v for k, v in printed.items() if k != f"final_{role}"})
    with pytest.raises(StartupError):
        startup.finals(dict(printed, final_reference=0.0))


def test_smooth_keeps_a_level_and_averages_a_ripple():
    t = np.linspace(0, 1e-6, 100001)
    grid, level = startup.smooth(t, 5e-6 + 1e-6 * np.sin(2 * np.pi * 1e9 * t))
    # 5 ns holds exactly five cycles of 1 GHz
    assert np.max(np.abs(level - 5e-6)) < 2e-9
    assert grid[0] >= t[0] and grid[-1] <= t[-1]


@pytest.mark.parametrize("t, values", [
    (np.array([0.0, 2e-9, 1e-9]), np.zeros(3)),
    (np.linspace(0, 1e-6, 11), np.full(11, math.nan)),
    (np.linspace(0, 1e-6, 11), np.zeros(10)),
])
def test_smooth_refuses_a_garbled_waveform(t, values):
    with pytest.raises(StartupError):
        startup.smooth(t, values)


def test_judge_gives_settling_and_kick_share():
    t = np.linspace(0, 5e-6, 50001)
    waves = {"floor": rising(t), "reference": np.full(t.size, 80e-6),
             "kick": 40e-6 * np.exp(-t / 0.1e-6)}
    waves["kick"][-1] = 8e-9
    result = startup.judge(t, waves, RAMP, FINAL)
    assert result["settle"] == pytest.approx(TAU * math.log(50), rel=0.02)
    assert not result["bound"]
    assert result["end"] == pytest.approx(20e-6, rel=1e-4)
    assert result["kick"] == pytest.approx(1e-4, rel=1e-6)
    assert result["peak"] == pytest.approx(40e-6)


def test_judge_gives_a_flagged_lower_bound_when_still_settling():
    t = np.linspace(0, 5e-6, 50001)
    waves = {"floor": rising(t, tau=2e-6), "reference": np.full(t.size, 80e-6),
             "kick": np.zeros(t.size)}
    result = startup.judge(t, waves, RAMP, FINAL)
    assert result["bound"]
    assert result["settle"] == pytest.approx(4e-6, rel=1e-3)


def results(slow, fast, kick_slow=1e-5, kick_fast=2e-5):
    common = {"floor": 20e-6, "end": 20e-6, "reference": 80e-6, "peak": 30e-6, "bound": False}
    return {"slow": dict(common, settle=slow, kick=kick_slow),
            "fast": dict(common, settle=fast, kick=kick_fast, ring=900.0)}


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("slow, fast", [(0.4e-6, 2.5e-6), (2.5e-6, 0.4e-6)])
def test_report_takes_the_slower_ramp_either_way(capsys, slow, fast):
    startup.report(results(slow, fast))
    printed = figures(capsys.readouterr().out)
    assert printed["floor_settle_us"] == pytest.approx(2.5)
    assert printed["settled_in_wait"] == 0


@pytest.mark.parametrize("slow, fast", [(0.02, 1e-5), (1e-5, 0.02)])
def test_report_takes_the_larger_kick_either_way(capsys, slow, fast):
    startup.report(results(1e-6, 1.5e-6, slow, fast))
    printed = figures(capsys.readouterr().out)
    assert printed["kick_ppm"] == pytest.approx(2e4)
    assert printed["kick_off"] == 0
    assert printed["settled_in_wait"] == 1


def test_report_needs_both_ramps():
    with pytest.raises(StartupError):
        startup.report({"slow": results(1e-6, 1e-6)["slow"]})


VCO = """.subckt vco vtune preset vdda vssa
Xfloor copy floorgate vssa vssa sky130_fd_pr__nfet_01v8 w=108 l=4 $ floor
Xstartkick refgate startsense refdiode vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xrefwide refgate refdiode refsource vssa sky130_fd_pr__nfet_01v8_lvt w=28 l=4
Xfloorbypass floordiode preset floorgate vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco"""


def test_probes_name_the_kit_devices():
    vectors = startup.probes(VCO)
    assert vectors["floor"] == ["@m.xvco.xfloor.msky130_fd_pr__nfet_01v8[id]"]
    assert vectors["reference"] == ["@m.xvco.xrefwide.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert vectors["kick"] == ["@m.xvco.xstartkick.msky130_fd_pr__nfet_01v8[id]"]
    assert startup.current(vectors["floor"]) == "(abs(@m.xvco.xfloor.msky130_fd_pr__nfet_01v8[id]))"


def test_probes_find_renamed_fingers_either_way_round():
    # an extraction names devices X0, X1 ... and may list a finger's source first
    extracted = VCO.replace("Xfloor copy floorgate vssa vssa", "X7 copy floorgate vssa vssa")
    extracted = extracted.replace(".ends vco", "X8 vssa floorgate copy vssa sky130_fd_pr__nfet_01v8 w=1 l=4\n.ends vco")
    floor = startup.probes(extracted)["floor"]
    assert sorted(floor) == ["@m.xvco.x7.msky130_fd_pr__nfet_01v8[id]",
                             "@m.xvco.x8.msky130_fd_pr__nfet_01v8[id]"]
    assert startup.current(sorted(floor)) == ("(abs(@m.xvco.x7.msky130_fd_pr__nfet_01v8[id])"
                                              "+abs(@m.xvco.x8.msky130_fd_pr__nfet_01v8[id]))")


def test_probes_take_a_bypass_behind_an_inverter():
    inverted = VCO.replace("floordiode preset floorgate vssa sky130_fd_pr__nfet_01v8",
                           "floordiode presetb floorgate vdda sky130_fd_pr__pfet_01v8_lvt")
    inverted = inverted.replace(".ends vco", "Xinvp presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                                "Xinvn presetb preset vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends vco")
    assert set(startup.probes(inverted)) == {"floor", "kick", "reference"}
    with pytest.raises(StartupError):
        startup.probes(inverted.replace("presetb preset vdda", "presetb resetb vdda")
                       .replace("presetb preset vssa", "presetb resetb vssa"))


def test_probes_fail_on_a_missing_device_or_a_wrong_bypass():
    with pytest.raises(StartupError):
        startup.probes(VCO.replace("refgate startsense refdiode", "refgate startsense vssa"))
    with pytest.raises(StartupError):
        startup.probes(VCO.replace("floordiode preset", "floordiode presetb"))


def test_probes_find_the_devices_in_the_schematic():
    text = (ROOT / "spice" / "vco.spice").read_text()
    match = re.search(r"^\.subckt vco\s.*?^\.ends", text, re.M | re.S)
    assert set(startup.probes(match.group(0))) == {"floor", "kick", "reference"}


def ports_of(cell):
    head = next(line for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines()
                if line.lower().startswith(f".subckt {cell} "))
    return head.split()[2:]


@pytest.mark.parametrize("kind", ["slow", "fast"])
def test_decks_match_the_ports(kind):
    deck = startup.deck(kind, 1e-6, 1.8, startup.probes(VCO))
    for cell in ("vco", "pump", "filter"):
        line = next(l for l in deck.splitlines() if l.split()[-1] == cell)
        named = dict(zip(ports_of(cell), line.split()[1:-1]))
        assert len(named) == len(line.split()) - 2 == len(ports_of(cell))
        if cell != "filter":
            assert named["preset"] == "preset"
            assert named["vpreset"] == "vpreset"
        if cell == "pump":
            assert named["pump_en"] == "0"
    vco = dict(zip(ports_of("vco"), next(l for l in deck.splitlines() if l.endswith(" vco")).split()[1:-1]))
    pairs = [(vco[f"outp{k}"], vco[f"outn{k}"]) for k in range(4)]
    if kind == "slow":
        assert all(p == n for p, n in pairs)
    else:
        assert all(p != n for p, n in pairs)
    assert "dc 1.8 pwl(0 0 1.0000e-06 1.8)" in deck
    assert re.search(r"^op$", deck, re.M)


def test_ring_frequency_from_a_known_tone():
    t = np.linspace(0, 100e-9, 100001)
    assert startup.ring_mhz(t, np.sin(2 * np.pi * 500e6 * t), 10e-9) == pytest.approx(500, rel=1e-3)
    assert startup.ring_mhz(t, np.full(t.size, 0.3), 10e-9) == 0.0
