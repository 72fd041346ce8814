import math

import numpy as np
import pytest

from alsring import jitter, model, spice
from alsring.jitter import JitterError

CARRIER = 800e6


def flat_answer(level_dbc, carrier=CARRIER, low=10e3, high=12.5e6):
    return math.sqrt(2 * 10 ** (level_dbc / 10) * (high - low)) / (2 * math.pi * carrier) * 1e12


def test_flat_spectrum_integrates_to_its_closed_form():
    freq = np.geomspace(1e3, 1e8, 7)
    result = jitter.jitter_ps(freq, np.full(freq.size, -100.0), CARRIER)
    # -100 dBc/Hz over both sidebands of the band gives 9.94 ps at 800 MHz
    assert result == pytest.approx(flat_answer(-100.0), rel=1e-9)
    assert result == pytest.approx(9.943, abs=1e-3)


def test_falling_spectrum_integrates_to_its_closed_form():
    # L(f) = -90 dBc/Hz at 1 MHz, falling 20 dB a decade, sampled at only five points
    freq = np.geomspace(1e3, 1e8, 5)
    level = -90.0 - 20 * np.log10(freq / 1e6)
    variance = 2 * 1e-9 * 1e12 * (1 / 10e3 - 1 / 12.5e6)
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER) * 1e12
    assert jitter.jitter_ps(freq, level, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_carrier_scales_the_jitter():
    freq = np.geomspace(1e3, 1e8, 7)
    level = np.full(freq.size, -100.0)
    assert jitter.jitter_ps(freq, level, 400e6) == pytest.approx(2 * jitter.jitter_ps(freq, level, CARRIER))


def test_band_edges_inside_the_grid_are_interpolated():
    freq = np.array([1e3, 1e6, 1e8])
    level = np.array([-100.0, -100.0, -100.0])
    narrow = jitter.jitter_ps(freq, level, CARRIER, low=1e5, high=1e7)
    assert narrow == pytest.approx(flat_answer(-100.0, low=1e5, high=1e7), rel=1e-9)


def test_phase_spectrum_to_dbc():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)
    with pytest.raises(JitterError):
        jitter.dbc([1e-10, 0.0])


@pytest.mark.parametrize("freq, level", [
    ([], []),
    ([1e3], [-100.0]),
    ([1e3, float("nan"), 1e8], [-100.0, -100.0, -100.0]),
    ([1e3, 1e6, 1e8], [-100.0, float("nan"), -100.0]),
    ([1e3, 1e8, 1e6], [-100.0, -100.0, -100.0]),
    ([1e3, 1e6, 1e6, 1e8], [-100.0] * 4),
    ([1e3, 1e8], [-100.0, -100.0, -100.0]),
    ([0.0, 1e8], [-100.0, -100.0]),
    ([1e5, 1e8], [-100.0, -100.0]),
    ([1e3, 1e6], [-100.0, -100.0]),
    ("spectrum", "levels"),
])
def test_bad_spectrum_fails(freq, level):
    with pytest.raises(JitterError):
        jitter.jitter_ps(freq, level, CARRIER)


@pytest.mark.parametrize("carrier", [0.0, -800e6, float("nan"), None])
def test_bad_carrier_fails(carrier):
    with pytest.raises(JitterError):
        jitter.jitter_ps([1e3, 1e8], [-100.0, -100.0], carrier)


def test_largest_source_in_either_order():
    assert jitter.largest({"ring": 6.0, "R2": 2.0}) == "ring"
    assert jitter.largest({"R2": 2.0, "ring": 6.0}) == "ring"
    assert jitter.largest({"ring": 1.0, "bias": 3.0, "pump": 0.5}) == "bias"


@pytest.mark.parametrize("sources", [{}, {"ring": float("nan")}, {"ring": -1.0}, {"ring": "6"}])
def test_largest_source_of_bad_figures_fails(sources):
    with pytest.raises(JitterError):
        jitter.largest(sources)


def ring_wave(shifts, kicks, period=1.25e-9, stop=60e-9, step=2e-12):
    """A sine whose phase steps by each shift (s, late positive) at its kick time."""
    t = np.arange(0, stop, step)
    delay = np.zeros_like(t)
    for centre, shift in zip(kicks, shifts):
        delay += np.where(t > centre, shift, 0.0)
    return t, np.sin(2 * np.pi * (t - delay) / period)


def test_kick_shifts_recover_known_steps_and_period():
    period = 1.25e-9
    kicks = [12e-9 + 4 * k * period + 0.3e-9 for k in range(6)]
    shifts = [2e-12, -3e-12, 0.5e-12, 4e-12, -1e-12, 1.5e-12]
    t, wave = ring_wave(shifts, kicks, period)
    plan = [(centre, "tap", 2e-15) for centre in kicks]
    found, first, steps, residual = jitter.kick_shifts(t, wave, plan, period, 5e-9)
    assert found == pytest.approx(period, rel=1e-6)
    assert steps == pytest.approx(shifts, abs=0.02e-12)
    # the sign holds: a late edge is a positive shift
    assert steps[3] > 0 > steps[1]
    assert residual < 0.05e-12


def test_kick_shifts_need_edges_between_kicks():
    period = 1.25e-9
    kicks = [12e-9, 12.2e-9]
    t, wave = ring_wave([1e-12, 1e-12], kicks, period)
    with pytest.raises(JitterError):
        jitter.kick_shifts(t, wave, [(c, "tap", 2e-15) for c in kicks], period, 5e-9)


def test_sensitivity_wraps_round_the_cycle():
    phases = [0.0, 0.25, 0.5, 0.75]
    values = [1.0, 0.0, -1.0, 0.0]
    assert jitter.sensitivity(phases, values, 0.875) == pytest.approx(0.5)
    assert jitter.sensitivity(phases, values, -0.125) == pytest.approx(0.5)
    assert jitter.sensitivity([1.5, 0.25], [2.0, 4.0], 0.5) == pytest.approx(2.0)


def test_ring_nets_of_the_oscillator(monkeypatch):
    # the schematic, so that the test needs no extraction
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice.ROOT / "spice" / "vco.spice"))
    cell = jitter.Cell("vco")
    taps, tails = jitter.ring_nets(cell)
    assert taps == [(f"outp{k}", f"outn{k}") for k in range(4)]
    assert tails == [f"tail{k}" for k in range(4)]
    forced = [net for pair in taps for net in pair] + tails
    # input pair, tail, diode and cross-coupled loads of four stages
    assert len(jitter.ring_devices(cell, forced)) == 28
    probe = cell.probe(["tailbias"] + tails)
    assert probe.splitlines()[0].split()[-5:] == ["tailbias"] + tails
    with pytest.raises(JitterError):
        cell.probe(["nosuchnet"])


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
                    "Values:\n 0\t1e3\n\t2e-9\n\n 1\t1e4\n\t1e-9\n")
    raw = jitter.read_raw(path)
    assert raw["frequency"] == pytest.approx([1e3, 1e4])
    assert raw["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])
    path.write_text("Title: t\nNo. Points: 2\n")
    with pytest.raises(JitterError):
        jitter.read_raw(path)


def nodal_vtune(params, s, injection):
    """vtune from currents injected at vctrl, vc1 and vtune, by the filter's nodal matrix."""
    p = params
    admittance = np.array([[s * p.c2 + 1 / p.r2 + 1 / p.r3, -1 / p.r2, -1 / p.r3],
                           [-1 / p.r2, 1 / p.r2 + s * p.c1, 0],
                           [-1 / p.r3, 0, 1 / p.r3 + s * p.c3]])
    return np.linalg.solve(admittance, np.asarray(injection, dtype=complex))[2]


def test_filter_noise_transfers_match_the_nodal_matrix():
    params = model.Params.load(jitter.spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    freq = np.array([1e4, 1e6, 12.5e6])
    from_r2, from_r3 = jitter.filter_voltages(params, freq)
    for k, f in enumerate(freq):
        s = 2j * math.pi * f
        # a series source is a current of v/R across its resistor
        across_r2 = [1 / params.r2, -1 / params.r2, 0]
        across_r3 = [-1 / params.r3, 0, 1 / params.r3]
        assert abs(from_r2[k]) == pytest.approx(abs(nodal_vtune(params, s, across_r2)))
        assert abs(from_r3[k]) == pytest.approx(abs(nodal_vtune(params, s, across_r3)))
        assert abs(nodal_vtune(params, s, [1, 0, 0])) == pytest.approx(abs(model.impedance(params, s)))


def test_loop_rejects_the_ring_inside_its_bandwidth_and_passes_it_outside():
    params = model.Params.load(jitter.spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    freq = np.array([1e4, 12.5e6])
    free = np.array([1e-6, 1e-12])
    zero = np.zeros(2)
    spectra = jitter.loop_phase(params, freq, free, zero, zero, zero, 300.0)
    assert spectra["ring"][0] < 1e-4 * free[0]
    assert spectra["ring"][1] == pytest.approx(free[1], rel=0.2)
    # R2's thermal noise reaches the output, more of it near the bandwidth than far above it
    assert spectra["R2"][0] > 0 and spectra["R2"][1] > 0


def test_power_law_follows_and_continues_a_slope():
    freq = np.array([1e3, 1e4, 1e5])
    values = 1e-10 * 1e3 / freq
    assert jitter.power_law(freq, values, [3e3, 1e6]) == pytest.approx(1e-10 * 1e3 / np.array([3e3, 1e6]))


def test_weights_shift_each_net_by_its_stage_delay():
    phases = np.arange(32) / 32
    result = {"instants": [0.1], "taps": [("outp0", "outn0"), ("outp1", "outn1")],
              "tails": ["tail0", "tail1"], "delays": [0.0, 0.25],
              "tap": (phases, np.sin(2 * np.pi * phases)), "tail": (phases, np.cos(4 * np.pi * phases))}
    gains = jitter.weights(result, ["outp0", "outn0", "outp1", "tail1"], 0)
    # the complementary tap is half a cycle behind, so its sensitivity changes sign
    assert gains["outn0"] == pytest.approx(-gains["outp0"], rel=1e-2)
    assert gains["outp1"] == pytest.approx(np.sin(2 * np.pi * (0.1 - 0.25)), rel=1e-2)
    assert gains["tail1"] == pytest.approx(np.cos(4 * np.pi * (0.1 - 0.25)), rel=1e-2)


# period and cycle-to-cycle jitter

def difference_closed_form(level, carrier, low, order):
    """rms (ps) of the first or second difference of the edges for S_phi = level / f^2, from low
    to half the carrier, by the sine integral."""
    from scipy.special import sici

    def si(x):
        return sici(x)[0]

    def primitive(x):
        if order == 1:
            return -math.sin(x) ** 2 / x + si(2 * x)
        return -math.sin(x) ** 4 / x + si(2 * x) - si(4 * x) / 2

    x_low = math.pi * low / carrier
    integral = primitive(math.pi / 2) - primitive(x_low)
    variance = level * 4 ** order * math.pi / carrier * integral / (2 * math.pi * carrier) ** 2
    return math.sqrt(variance) * 1e12


@pytest.mark.parametrize("order, function", [(1, jitter.period_jitter_ps), (2, jitter.cc_jitter_ps)])
def test_difference_jitter_of_a_falling_spectrum_matches_its_closed_form(order, function):
    # S_phi = a / f^2, sampled at five points only; -100 dBc/Hz at 1 MHz
    level = 2e-10 * 1e12
    freq = np.geomspace(1e3, 1e9, 5)
    expected = difference_closed_form(level, CARRIER, 10e3, order)
    assert function(freq, level / freq ** 2, CARRIER) == pytest.approx(expected, rel=0.01)


def test_difference_jitter_closed_forms_at_zero_offset():
    # from zero offset: sigma_period^2 = a 4 pi / (f0 w0^2) (Si(pi) - 2/pi), and cycle to cycle
    # a 16 pi / (f0 w0^2) (Si(pi) - Si(2 pi) / 2 - 2/pi)
    level, low = 1.0, 1e-3
    period = math.sqrt(level * 4 * math.pi / CARRIER * (1.8519370520 - 2 / math.pi)) \
        / (2 * math.pi * CARRIER) * 1e12
    cycle = math.sqrt(level * 16 * math.pi / CARRIER * (1.8519370520 - 1.4181515761 / 2 - 2 / math.pi)) \
        / (2 * math.pi * CARRIER) * 1e12
    assert difference_closed_form(level, CARRIER, low, 1) == pytest.approx(period, rel=1e-6)
    assert difference_closed_form(level, CARRIER, low, 2) == pytest.approx(cycle, rel=1e-6)
    freq = np.array([low, 1.0, 1e9])
    assert jitter.period_jitter_ps(freq, level / freq ** 2, CARRIER, low=low) == pytest.approx(period, rel=0.01)
    assert jitter.cc_jitter_ps(freq, level / freq ** 2, CARRIER, low=low) == pytest.approx(cycle, rel=0.01)


def test_difference_jitter_of_a_flat_spectrum():
    # white phase: sigma^2 = b / w0^2 * integral of 4 sin^2 = b / w0^2 * (f0 - 2 low) nearly
    level = 1e-16
    freq = np.array([1e3, 1e9])
    psd = np.full(2, level)
    low = 10e3
    x = math.pi * low / CARRIER
    integral = CARRIER / math.pi * (2 * (math.pi / 2 - x) - (math.sin(math.pi) - math.sin(2 * x)))
    expected = math.sqrt(level * integral) / (2 * math.pi * CARRIER) * 1e12
    assert jitter.period_jitter_ps(freq, psd, CARRIER) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("freq, psd", [
    ([1e5, 1e9], [1e-10, 1e-12]),
    ([1e3, 1e8], [1e-10, 1e-12]),
    ([1e3, 1e9], [1e-10, 0.0]),
    ([1e3, 1e9], [1e-10, float("nan")]),
])
def test_difference_jitter_needs_a_whole_positive_spectrum(freq, psd):
    with pytest.raises(JitterError):
        jitter.period_jitter_ps(freq, psd, CARRIER)


def test_tail_falls_at_least_as_the_ring_integrates():
    freq = np.array([1e6, 1e7])
    # a flat tail is continued at 1/f^2, a steeper one along its own slope
    assert jitter.falling_tail(freq, [1e-12, 1e-12], [1e8]) == pytest.approx([1e-14])
    assert jitter.falling_tail(freq, [1e-8, 1e-12], [1e8]) == pytest.approx([1e-16])


def test_output_spectrum_above_half_the_reference_is_the_free_ring():
    params = model.Params.load(spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    grid = jitter.offsets()
    freqs = np.array(jitter.NOISE_FREQS)
    noise = {"freqs": freqs, "white": 1e3, "flicker": np.zeros(freqs.size), "ktail": 1e9,
             "bias_freqs": freqs, "rest_psd": np.full(freqs.size, 1e-20),
             "floor_psd": np.full(freqs.size, 1e-21)}
    free = jitter.ring_phase(noise, grid)
    zero = np.full(grid.size, 1e-300)
    spectra = jitter.loop_phase(params, grid, free["ring"], free["bias"], zero, zero, 300.0,
                                floor=free["floor_res"])
    wide, total = jitter.output_spectrum(params, grid, spectra, noise, CARRIER)
    assert wide[0] == grid[0] and wide[-1] == pytest.approx(CARRIER / 2)
    assert np.all(np.diff(wide) > 0)
    above = wide > params.fref / 2 * 1.01
    expected = sum(jitter.ring_phase(noise, wide[above]).values())
    # R2 and R3 stay in, but far below the ring there
    assert total[above] == pytest.approx(expected, rel=0.05)


# bias path split by device

def noise_raw(devices, total=None):
    """A noise1 plot as read_raw gives it, V/rtHz by vector, with parts beside each total."""
    raw = {"frequency": np.array(jitter.NOISE_FREQS)}
    summed = np.zeros(len(jitter.NOISE_FREQS))
    for key, density in devices.items():
        raw[key] = np.full(len(jitter.NOISE_FREQS), density)
        raw[key + (".1overf" if key.startswith("onoise.m.") else "_1overf")] = raw[key] / 2
        summed += raw[key] ** 2
    raw["inoise_spectrum"] = np.sqrt(summed) * 10
    raw["onoise_spectrum"] = np.sqrt(summed) if total is None else np.full(summed.size, total)
    return raw


BIAS_DEVICES = {
    "onoise.m.xbias.xreplicatail.msky130_fd_pr__nfet_01v8": 3e-9,
    "onoise.m.xbias.xmirrorout.msky130_fd_pr__nfet_01v8": 2e-9,
    "onoise_r.xbias.xfloorres0.rbody": 1e-9,
    "onoise_r.xbias.xfloorres0.rhead": 0.5e-9,
    "onoise_r.xbias.xfloorres1.x0.rbody": 1e-9,
    "onoise.m.xvco.xtail0.msky130_fd_pr__nfet_01v8": 0.0,
}


FLOOR = ["xfloorres0", "xfloorres1"]


def test_bias_noise_splits_off_the_floor_resistor():
    total, floor, devices = jitter.bias_sources(noise_raw(BIAS_DEVICES), FLOOR)
    assert total == pytest.approx(np.full(6, 9e-18 + 4e-18 + 1e-18 + 0.25e-18 + 1e-18))
    assert floor == pytest.approx(np.full(6, 2.25e-18))
    # a kit resistor's body and heads are one device, also inside a kit subcircuit of its own,
    # and the parts are not counted again
    assert sorted(devices) == ["xfloorres0", "xfloorres1", "xmirrorout", "xreplicatail"]
    assert devices["xfloorres0"] == pytest.approx(np.full(6, 1.25e-18))


def test_bias_noise_without_the_floor_resistor_fails():
    devices = {key: value for key, value in BIAS_DEVICES.items() if "floorres1" not in key}
    with pytest.raises(JitterError, match="xfloorres1"):
        jitter.bias_sources(noise_raw(devices), FLOOR)
    with pytest.raises(JitterError, match="floor"):
        jitter.bias_sources(noise_raw(BIAS_DEVICES), [])


def test_bias_noise_with_a_missing_vector_fails():
    raw = noise_raw(BIAS_DEVICES)
    del raw["onoise.m.xbias.xmirrorout.msky130_fd_pr__nfet_01v8"]
    del raw["onoise.m.xbias.xmirrorout.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(JitterError, match="missing"):
        jitter.bias_sources(raw, FLOOR)
    raw = noise_raw(BIAS_DEVICES)
    del raw["onoise_spectrum"]
    with pytest.raises(JitterError, match="onoise_spectrum"):
        jitter.bias_sources(raw, FLOOR)
    only_total = {"frequency": raw["frequency"], "onoise_spectrum": np.full(6, 1e-9)}
    with pytest.raises(JitterError):
        jitter.bias_sources(only_total, FLOOR)


def schematic_floor():
    cell = jitter.Cell("vco", spice.ROOT / "spice" / "vco.spice")
    return sorted(name for name in cell.resistive if name.startswith("xfloorres"))


def test_floor_resistor_is_found_by_name_in_the_schematic(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice.ROOT / "spice" / "vco.spice"))
    names = jitter.floor_resistors(jitter.Cell("vco"))
    assert names and names == schematic_floor()


def renamed_floor(tmp_path, monkeypatch, keep=True, stretch=1.0):
    """The schematic with the floor resistor numbered as an extraction numbers it, or removed."""
    lines = []
    for number, line in enumerate((spice.ROOT / "spice" / "vco.spice").read_text().splitlines()):
        if line.lower().startswith("xfloorres"):
            if not keep:
                continue
            words = line.split("$")[0].split()[1:]
            words = [f"l={float(word[2:]) * stretch:g}" if word.startswith("l=") else word
                     for word in words]
            line = f"X{9000 + number} " + " ".join(words)
        lines.append(line)
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return jitter.Cell("vco")


def test_floor_resistor_is_found_by_its_ends_in_an_extraction(tmp_path, monkeypatch):
    cell = renamed_floor(tmp_path, monkeypatch)
    found = jitter.floor_resistors(cell)
    assert len(found) == len(schematic_floor())
    assert all(name.startswith("x9") for name in found)


def test_an_extracted_chain_of_another_length_fails(tmp_path, monkeypatch):
    cell = renamed_floor(tmp_path, monkeypatch, stretch=0.5)
    with pytest.raises(JitterError, match="long"):
        jitter.floor_resistors(cell)


def test_a_vco_without_the_floor_resistor_fails(tmp_path, monkeypatch):
    cell = renamed_floor(tmp_path, monkeypatch, keep=False)
    with pytest.raises(JitterError, match="floor resistor"):
        jitter.floor_resistors(cell)


@pytest.mark.parametrize("order", [("xreplicatail", "xmirrorout"), ("xmirrorout", "xreplicatail")])
def test_bias_devices_are_listed_largest_first_in_either_order(order):
    params = model.Params.load(spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    freqs = np.array(jitter.NOISE_FREQS)
    sizes = {"xreplicatail": 4e-17, "xmirrorout": 1e-17}
    noise = {"bias_freqs": freqs, "ktail": 1e9,
             "bias_devices": {name: np.full(freqs.size, sizes[name]) for name in order}}
    listed = jitter.bias_devices(params, jitter.offsets(), noise, CARRIER)
    assert list(listed) == ["xreplicatail", "xmirrorout"]
    assert listed["xreplicatail"] == pytest.approx(2 * listed["xmirrorout"], rel=1e-6)


# ports of the decks

def netlist_with(tmp_path, monkeypatch, old, new):
    text = (spice.ROOT / "spice" / "vco.spice").read_text()
    text += "\n" + (spice.ROOT / "spice" / "pump.spice").read_text()
    assert old in text
    path = tmp_path / "netlist.spice"
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_kick_deck_drives_preset_low_and_leaves_vpreset_open(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice.ROOT / "spice" / "vco.spice"))
    cell = jitter.Cell("vco")
    deck, _ = jitter.kick_deck(cell, 2, 0.8, 1.25e-9, [], 20e-9)
    lines = deck.splitlines()
    assert "vpresetlow preset 0 0" in lines
    xvco = next(line for line in lines if line.startswith("xvco "))
    assert xvco.split()[1:1 + len(cell.ports)] == ["0" if p == "vssa" else p for p in cell.ports]
    assert not any(line.split()[1:2] == ["vpreset"] for line in lines if line[0] in "vir")


def test_a_port_no_deck_drives_fails(tmp_path, monkeypatch):
    netlist_with(tmp_path, monkeypatch, " vpreset vdda vssa\n", " vpreset vtrim vdda vssa\n")
    cell = jitter.Cell("vco")
    with pytest.raises(JitterError, match="vtrim"):
        jitter.kick_deck(cell, 2, 0.8, 1.25e-9, [], 20e-9)
    with pytest.raises(JitterError, match="vtrim"):
        jitter.wire(cell, jitter.vco_nets(cell, "b_"), "noise (bias copy)")


def test_pump_deck_follows_the_pump_ports(tmp_path, monkeypatch):
    params = model.Params.load(spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice.ROOT / "spice" / "pump.spice"))
    lines = jitter.pump_deck(params, 0.8).splitlines()
    assert "vlevel_preset preset 0 dc 0" in lines
    assert "vlevel_vpreset vpreset 0 dc 0.825" in lines
    ports = jitter.Cell("pump").ports
    xpump = next(line for line in lines if line.startswith("xpump "))
    assert xpump.split()[1:-1] == ["0" if p == "vssa" else p for p in ports]
    netlist_with(tmp_path, monkeypatch, " preset vpreset vctrl", " preset vpreset vbias vctrl")
    with pytest.raises(JitterError, match="vbias"):
        jitter.pump_deck(params, 0.8)


def test_noise_deck_drives_preset_low_in_both_copies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spice.ROOT / "spice" / "vco.spice"))
    cell = jitter.Cell("vco")
    taps, tails = jitter.ring_nets(cell)
    nets = [net for pair in taps for net in pair] + tails + ["tailbias"]
    phases = np.arange(32) / 32
    result = {"cell": cell, "taps": taps, "tails": tails, "delays": [0.0, 0.125, 0.25, 0.375],
              "instants": np.arange(jitter.POINTS) / jitter.POINTS,
              "frozen": {net: np.full(jitter.POINTS, 0.9) for net in nets},
              "tap": (phases, np.sin(2 * np.pi * phases)), "tail": (phases, np.cos(2 * np.pi * phases))}
    lines = jitter.noise_deck(result, 2, 0.8).splitlines()
    assert "vpresetlow preset 0 0" in lines
    assert "vbias_preset b_preset 0 0" in lines
    xbias = next(line for line in lines if line.startswith("xbias ")).split()
    assert xbias[1:1 + len(cell.ports)] == jitter.wire(cell, jitter.vco_nets(cell, "b_"), "test")
    assert "b_vpreset" in xbias and "0" in xbias
    assert any(line.startswith("noise v(b_tailbias) vvtune dec 10 ") for line in lines)


def test_report_prints_every_figure_for_signoff(capsys):
    params = model.Params.load(spice.ROOT / "tests" / "cases" / "loop_nominal.toml")
    sources = {"ring": 6.0, "bias": 5.0, "floor_res": 1.5, "R2": 1.5, "R3": 0.8, "pump": 0.9,
               "refin": 0.1}
    figures = {
        "period_ps": 1250.0, "kicks": 67, "fit_residual_ps": 0.1, "linearity": 0.99, "qmax_fc": 120.0,
        "isf_rms": 0.45, "isf_dc": -0.05, "devices": 28, "tailbias_nv_1mhz": 5.0, "tail_gain": 0.06,
        "ktail_mhz_per_v": 4500.0, "ktail_isf_mhz_per_v": 4600.0, "ring_open_1m_dbc": -98.0,
        "bias_open_1m_dbc": -96.0, "floor_open_1m_dbc": -114.0, "pump_duty": 0.007,
        "refin_trip_v": 0.87, "refin_edge_fs": 77.0, "sources_ps": sources, "largest": "ring",
        "jitter_ps": math.sqrt(sum(v ** 2 for v in sources.values())),
        "bias_devices_ps": {"xreplicatail": 4.0, "xfloorres0": 1.0}, "floor_devices": ["xfloorres0"],
        "jitter_bias_ps": math.hypot(5.0, 1.5), "jitter_floor_res_ps": 1.5,
        "period_jitter_ps": 0.9, "cc_jitter_ps": 1.1, "l_free_1m_dbc": -94.0,
        "l_100k_dbc": -92.0, "l_1m_dbc": -95.0, "l_10m_dbc": -112.0, "cpu_s": 80.0,
    }
    jitter.report(figures, params)
    printed = spice.parse_figures(capsys.readouterr().out)
    for name in ("jitter_ps", "jitter_bias_ps", "jitter_floor_res_ps", "period_jitter_ps",
                 "cc_jitter_ps", "l_free_1m_dbc"):
        assert printed[name] == pytest.approx(figures[name], abs=0.01)
