"""Decks around the whole transistor PLL: oscillator sweep and closed-loop runs."""

import os
from pathlib import Path

import numpy as np

from alsring import measure, spice

LEAVES = ["refin", "pfd", "pump", "filter", "vco", "d2s", "div4", "count", "clkout", "dutycmp"]
CELLS = LEAVES + ["alsring"]

FREF = 25e6
ICP_CODE = 12
DUTY_CODE = 16
WINDOW = (0.45, 1.20)
MIDDLE = 0.825


def bits(value, width):
    """MSB first, as the subcircuit ports are ordered."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> k) & 1 for k in reversed(range(width))]


def level_sources(name, value, width):
    """Static logic levels from the register block, one source a bit."""
    return [f"v{name}{width - 1 - i} {name}{width - 1 - i} 0 {{{bit}*vdd}}"
            for i, bit in enumerate(bits(value, width))]


def top_instance(band, nsel):
    lines = []
    lines += level_sources("band", band, 4)
    lines += level_sources("nsel", nsel, 3)
    lines += level_sources("icp", ICP_CODE, 4)
    lines += level_sources("duty", DUTY_CODE, 5)
    lines.append("xpll ref band3 band2 band1 band0 nsel2 nsel1 nsel0 icp3 icp2 icp1 icp0 "
                 "duty4 duty3 duty2 duty1 duty0 preset pump_en resetb clk_out refclk fb inphase "
                 "cmp vctrl vdda 0 alsring")
    lines.append("* PHY clock load")
    lines.append("Cphy clk_out 0 100f")
    return lines


def reference_source(delay, stop=None, step_at=None, step=0.0):
    """25 MHz reference through 50 ohm and its pad, with 500 ps edges.

    With step_at, every edge from that time on moves by step (negative: earlier).
    """
    lines = []
    if step_at is None:
        lines.append(f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} 500p 500p 19.5n 40n)")
    else:
        points = ["0 0"]
        period, edge = 1 / FREF, 500e-12
        if delay < 1e-12:
            delay += period
        for k in range(int(stop * FREF) + 2):
            start = delay + k * period
            if start >= step_at:
                start += step
            points.append(f"{start:.6e} 0 {start + edge:.6e} {{vdd}}")
            points.append(f"{start + period / 2:.6e} {{vdd}} {start + period / 2 + edge:.6e} 0")
        lines.append(f"vref refsrc 0 pwl({' '.join(points)})")
    lines += ["Rref refsrc ref 50", "Cpad ref 0 1p"]
    return lines


def ring_start():
    # a kick on one stage so the ring never sits at its metastable point
    return ".ic v(xpll.outp0)={vdd} v(xpll.outn0)={vdd-0.8}"


def sweep_deck(points, settle=15e-9, measure_time=15e-9):
    """Open loop ring: vtune and the band stepped in windows, every tap loaded by a converter."""
    window = settle + measure_time
    edge = 0.2e-9
    vtune_pwl, band_pwl = [], {k: [] for k in range(4)}
    for index, (band, vtune) in enumerate(points):
        start = index * window
        vtune_pwl += [(start + edge, vtune), (start + window, vtune)]
        for k, bit in zip(range(3, -1, -1), bits(band, 4)):
            band_pwl[k] += [(start + edge, bit), (start + window, bit)]

    def pwl(pairs, scale):
        text = " ".join(f"{t:.4e} {{{v}*{scale}}}" for t, v in pairs)
        return f"pwl(0 {{{pairs[0][1]}*{scale}}} {text})"

    lines = ["* alsring oscillator sweep", ".option method=trap", "vdd vdda 0 {vdd}"]
    lines.append(f"vvtune vtune 0 {pwl(vtune_pwl, 1)}")
    for k in range(4):
        lines.append(f"vband{k} band{k} 0 {pwl(band_pwl[k], 'vdd')}")
    lines.append("xvco vtune band3 band2 band1 band0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 "
                 "vdda 0 vco")
    lines.append("* a converter on every tap, as the top level loads them")
    for tap in range(4):
        lines.append(f"xd2s{tap} outp{tap} outn{tap} out{tap} vdda 0 d2s")
    lines.append(".ic v(outp0)={vdd} v(outn0)={vdd-0.8}")
    stop = len(points) * window
    lines.append(f".tran 5p {stop:.4e} 0 20p")
    lines.append(".save v(outp3) v(outn3) v(vtune) i(vdd)")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata sweep.txt v(outp3)-v(outn3) v(vtune) i(vdd)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", window, settle


def read_columns(path, count):
    """wrdata writes a time column before every vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise measure.MeasureError(f"{path}: expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def sweep(points, corner, workdir, name="sweep"):
    """Frequency (MHz) at each (band, vtune) point, measured after each window's settling."""
    deck, window, settle = sweep_deck(points)
    spice.run(deck, corner, ["vco", "d2s"], workdir, name=name)
    t, (diff, vtune, supply) = read_columns(Path(workdir) / "sweep.txt", 3)
    freqs = []
    for index in range(len(points)):
        start, stop = index * window + settle, (index + 1) * window
        edges = measure.crossings(t, diff, 0.0, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2:
            raise measure.MeasureError(f"window {index} {points[index]}: ring gave {edges.size} edges")
        freqs.append((edges.size - 1) / (edges[-1] - edges[0]) / 1e6)
    return np.array(freqs)


def closed_deck(band, nsel, vtune, ref_delay, enable_at, stop, max_step="25p", step_at=None,
                step=0.0):
    """Closed loop from a preset control voltage, pump enabled at enable_at."""
    lines = ["* alsring closed loop on transistors", ".option method=trap"]
    lines += reference_source(ref_delay, stop, step_at, step)
    lines.append("vdd vdda 0 {vdd}")
    lines.append("vpreset preset 0 0")
    if enable_at > 0:
        lines.append(f"vpumpen pump_en 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 100e-12:.4e} {{vdd}})")
    else:
        lines.append("vpumpen pump_en 0 {vdd}")
    lines.append("vresetb resetb 0 pwl(0 0 10n 0 10.1n {vdd})")
    lines += top_instance(band, nsel)
    lines.append(ring_start())
    lines.append(f".ic v(vctrl)={vtune:.5f} v(xpll.vc1)={vtune:.5f} v(xpll.vtune)={vtune:.5f}")
    # 50 steps a cycle at 800 MHz
    lines.append(f".tran 5p {stop:.4e} 0 {max_step}")
    lines.append(".save v(refclk) v(fb) v(clk_out) v(xpll.vtune) i(vdd)")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata loop.txt v(refclk) v(fb) v(clk_out) v(xpll.vtune) i(vdd)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def edges_of(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "rise")


def run_closed(band, nsel, vtune, ref_delay, enable_at, stop, corner, workdir, name, step_at=None,
               step=0.0):
    deck = closed_deck(band, nsel, vtune, ref_delay, enable_at, stop, step_at=step_at, step=step)
    spice.run(deck, corner, CELLS, workdir, name=name, timeout=3 * 3600)
    t, columns = read_columns(Path(workdir) / "loop.txt", 5)
    return t, dict(zip(["refclk", "fb", "clk_out", "vtune", "idd"], columns))


def choose_preset(corner, target_mhz, workdir):
    """The band whose middle sits nearest the target, and the control voltage for it."""
    coarse = sweep([(b, MIDDLE) for b in range(16)], corner, Path(workdir) / "coarse", "coarse")
    band = int(np.argmin(np.abs(coarse - target_mhz)))
    levels = [0.55, 0.70, 0.825, 0.95, 1.10]
    fine = sweep([(band, v) for v in levels], corner, Path(workdir) / "fine", "fine")
    if not np.all(np.diff(fine) > 0):
        raise measure.MeasureError(f"band {band} is not monotonic in vtune: {fine}")
    fit = np.polyfit(levels, fine, 2)
    roots = np.roots(fit - np.array([0, 0, target_mhz]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.4]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target_mhz} MHz: {fine}")
    vtune = min(roots, key=lambda r: abs(r - MIDDLE))
    gain = np.polyval(np.polyder(fit), vtune) / target_mhz
    return band, vtune, coarse, fine, gain


def align_reference(t, waves, vdd, lead, after=60e-9):
    """Reference delay that puts a refclk edge `lead` ahead of an fb edge (fb late by lead)."""
    fb = edges_of(t, waves["fb"], vdd)
    fb = fb[fb > after]
    ref = edges_of(t, waves["refclk"], vdd)
    if fb.size < 2 or ref.size < 2:
        raise measure.MeasureError("alignment run gave too few edges")
    target = fb[0] - lead
    shift = (target - ref[0]) % (1 / FREF)
    return shift, fb[0]
