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
