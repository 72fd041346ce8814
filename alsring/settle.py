"""Settling bench: refin, detector, pump and filter on transistors, oscillator and dividers fitted."""

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from alsring import crossings, measure, model, pll, record, spice, spur as ripple

VIEW = "schematic, oscillator and dividers behavioural, fitted on the extracted ring"
CELLS = ["refin", "pfd", "pump", "filter"]
N = 32
STEP = 1e-9
PRE_ROLL = 0.3e-6
SETTLE = 5.6e-6
EDGE_SETTLE = 3.2e-6
WINDOW = 1.5e-6
SLOPE_LIMIT = 0.05
LEVELS = (pll.WINDOW[0], pll.MIDDLE, pll.WINDOW[1])
MAX_STEP = "100p"
SWEEP_SETTLE = 6e-9
SWEEP_SPAN = 10e-9
# tanh sharpness of the counter's flop output: about 150 ps 20-80%, which gives fb the
# counter's own edge after the buffer
SHARPNESS = 60
CROSSINGS = crossings.CORNER_CASES


class SettleError(RuntimeError):
    pass


# oscillator
def band_table(corner, workdir, settle=SWEEP_SETTLE, span=SWEEP_SPAN, conditions=None):
    """MHz of every band at the window's bottom, middle and top, from the ring on transistors.

    The sweep takes every band at one level before moving vtune, so the bias settles
    once a level and the short windows need only follow the band switches.
    """
    workdir = Path(workdir)
    points = [(band, level) for level in LEVELS for band in range(16)]
    freqs = sweep_points(corner, workdir, points, settle, span, **(conditions or {}))
    freqs = freqs.reshape(len(LEVELS), 16).T
    np.savetxt(workdir / "bands.txt", freqs, fmt="%.2f",
               header="band rows 0..15; MHz at vtune 0.45, 0.825, 1.20 V")
    return freqs


def sweep_points(corner, workdir, points, settle=SWEEP_SETTLE, span=SWEEP_SPAN, vdd=None, temp=None,
                 name="bands", res=None, cap=None):
    """MHz at each (band, vtune) point, from the ring on transistors.

    The windows are short, so the frequency is taken from both edges of the differential
    output, which gives enough crossings in the slowest band. A first window at the first
    point lets the ring start and is not read.
    """
    workdir = Path(workdir)
    points = [points[0]] + list(points)
    deck, window, settle = pll.sweep_deck(points, settle, span)
    spice.run(deck, corner, ["vco", "d2s"], workdir, name=name, vdd=vdd, temp=temp, res=res, cap=cap)
    t, (diff, _, _) = pll.read_columns(workdir / "sweep.txt", 3)
    crossings = np.sort(np.concatenate([measure.crossings(t, diff, 0.0, "rise"),
                                        measure.crossings(t, diff, 0.0, "fall")]))
    freqs = []
    for index, point in enumerate(points[1:], start=1):
        start, stop = index * window + settle, (index + 1) * window
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < 3:
            raise SettleError(f"sweep window {index} {point}: ring gave {inside.size} crossings")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]) / 2 / 1e6)
    return np.array(freqs)


def band_curve(row):
    """Quadratic f(vtune) in Hz through a band's three points."""
    row = np.asarray(row, dtype=float)
    if row.shape != (3,) or not np.all(np.diff(row) > 0):
        raise SettleError(f"band row {row} does not rise across the window")
    return np.polyfit(LEVELS, row * 1e6, 2)


def frequency(curve, vtune):
    """Band frequency (Hz): the parabola inside the window, its end tangents outside."""
    inside = min(max(vtune, pll.WINDOW[0]), pll.WINDOW[1])
    return float(np.polyval(curve, inside) + np.polyval(np.polyder(curve), inside) * (vtune - inside))


def lock_voltage(curve, target):
    """vtune at which the fitted band gives target (Hz), and the gain there (Hz/V)."""
    low, high = pll.WINDOW
    roots = [r.real for r in np.roots(curve - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and low <= r.real <= high]
    slope = np.polyder(curve)
    for edge in (low, high):
        gain = np.polyval(slope, edge)
        if gain > 0:
            vtune = edge + (target - np.polyval(curve, edge)) / gain
            if (edge == low and vtune < low) or (edge == high and vtune > high):
                roots.append(vtune)
    roots = [r for r in roots if 0.0 <= r <= 1.8]
    if not roots:
        raise SettleError(f"band does not reach {target / 1e6:.1f} MHz between 0 and 1.8 V")
    vtune = min(roots, key=lambda r: abs(r - pll.MIDDLE))
    inside = min(max(vtune, low), high)
    return float(vtune), float(np.polyval(slope, inside))


def edge_case(freqs, search, grades=(16, 20, 24, 28, 32)):
    """Grade and band for a lock near a window edge: a neighbour of the band that the search
    picks, holding the grade inside the window nearest to one of its ends.

    Returns (n, band, vtune), or None when no neighbour holds any grade inside the window.
    """
    best = None
    for n in grades:
        picked = search(freqs, n)
        for other in (picked - 1, picked + 1):
            if not 0 <= other < len(freqs):
                continue
            try:
                vtune, _ = lock_voltage(band_curve(freqs[other]), n * pll.FREF)
            except SettleError:
                continue
            if not pll.WINDOW[0] <= vtune <= pll.WINDOW[1]:
                continue
            room = min(vtune - pll.WINDOW[0], pll.WINDOW[1] - vtune)
            if best is None or room < best[0]:
                best = (room, n, other, vtune)
    return None if best is None else best[1:]


# pump and filter values at the lock voltage
def values_deck(vtune, n=N, band=None):
    """Pump currents, and the filter's values as the loop loads them.

    An idle pump hangs on the filter where vctrl or vc1 is driven. Where vtune is driven it
    carries the ring itself in the given band, or with no band the copy of its tuning input
    that the settling deck uses.
    """
    lines = ["* alsring settle: pump currents and filter values at the lock voltage",
             "vdd vdda 0 {vdd}", "vpumpen pump_en 0 {vdd}", "vpreset preset 0 0",
             "vpresetlevel vpreset 0 0.825", "vhigh high 0 {vdd}"]
    lines += pll.level_sources("icp", pll.icp_code(n), 4)
    icp = "icp3 icp2 icp1 icp0"
    # up on, down on, both off; vctrl and vc1 held at the lock voltage
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1), ("off", 0, 0)):
        levels = ["high" if up else "0", "0" if up else "high", "high" if dn else "0",
                  "0" if dn else "high"]
        lines.append(f"xpump_{name} {' '.join(levels)} {icp} pump_en preset vpreset hold_{name} "
                     f"hold_{name} vdda 0 pump")
        lines.append(f"vhold_{name} hold_{name} 0 {vtune:.5f}")
    # filter driven at one node with the other two held
    for node in ("vctrl", "vc1", "vtune"):
        ports = {n: f"{node}_{n}" for n in ("vctrl", "vc1", "vtune")}
        lines.append(f"xfilter_{node} {ports['vctrl']} {ports['vc1']} {ports['vtune']} vdda 0 filter")
        for other, net in ports.items():
            ac = " ac 1" if other == node else ""
            lines.append(f"vf_{node}_{other} {net} 0 dc {vtune:.5f}{ac}")
        if node != "vtune":
            lines.append(f"xpump_idle_{node} 0 high 0 high {icp} pump_en preset vpreset "
                         f"{ports['vctrl']} {ports['vc1']} vdda 0 pump")
        elif band is None:
            lines += vco_input(ports["vtune"], node)
        else:
            lines += ring_input(ports["vtune"], node, band)
    lines += [".control", "op",
              "let iup = i(vhold_up)", "let idn = -i(vhold_dn)", "let ileak = i(vhold_off)",
              "print iup idn ileak",
              "ac lin 1 1e6 1e6",
              "let w = 2*pi*1e6",
              "let y_vc1 = -i(vf_vc1_vc1)", "let y_vctrl = -i(vf_vctrl_vctrl)",
              "let y_vtune = -i(vf_vtune_vtune)",
              "let g_vc1 = real(y_vc1)", "let c_vc1 = imag(y_vc1)/w",
              "let g_vctrl = real(y_vctrl)", "let c_vctrl = imag(y_vctrl)/w",
              "let g_vtune = real(y_vtune)", "let c_vtune = imag(y_vtune)/w",
              "print g_vc1 c_vc1 g_vctrl c_vctrl g_vtune c_vtune",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The ring's tuning input: the follower into the load copy, which also carries the floor current.
# At the top of the window at ss and -20 C the floor pulls the copy down until the follower leaves
# saturation and its input capacitance doubles, so the copy keeps the floor with its reference and filter.
TUNING_INPUT = ("Xrefmirror", "Xrefgate", "Xrefdiode", "Xrefwide", "Xrefres", "Xstartload", "Xstartsense",
                "Xstartkick", "Xcopyres", "Xcopy", "Xfollower", "Xslope", "Xfloor", "Xfloormirror",
                "Xfloordiode", "Xfloorres0", "Xfloorres1", "Xfloorres2", "Xfloorres3", "Xfloorcap0",
                "Xpresetinvp", "Xpresetinvn", "Xfloorbypass")


def vco_input(node, tag):
    """A copy of the ring's tuning input on node, with its wiring, taken from the ring's netlist.

    The copy runs with preset low, as in lock.
    """
    found = {}
    for line in (spice.ROOT / "spice" / "vco.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in TUNING_INPUT:
            found[fields[0]] = fields
    missing = [name for name in TUNING_INPUT if name not in found]
    if missing:
        raise SettleError(f"the ring's tuning input has no {', '.join(missing)} in spice/vco.spice")
    ports = {"vtune": node, "vssa": "0", "vdda": "vdda", "preset": "0"}
    lines = []
    for name in TUNING_INPUT:
        fields = found[name]
        model_at = next(k for k, word in enumerate(fields) if word.startswith("sky130_fd_pr__"))
        nodes = [ports.get(word, f"vco_{word}_{tag}") for word in fields[1:model_at]]
        lines.append(" ".join([f"{name}_{tag}"] + nodes + fields[model_at:]))
    lines.append(f"Cvco_input_{tag} {node} 0 5f")
    return lines


def ring_input(node, tag, band):
    """The ring itself on node, in the given band with preset low. The taps' loads do not reach the
    tuning input at DC or through the follower, so they are left off."""
    lines = [f"v{tag}_band{k} {tag}_band{k} 0 {{{bit}*vdd}}"
             for k, bit in zip(range(3, -1, -1), pll.bits(band, 4))]
    taps = [f"{tag}_out{side}{k}" for side in "pn" for k in range(3, -1, -1)]
    bands = " ".join(f"{tag}_band{k}" for k in range(3, -1, -1))
    lines.append(f"xvco_{tag} {node} {bands} 0 {' '.join(taps)} {tag}_vpreset vdda 0 vco")
    lines.append(f"Cvco_input_{tag} {node} 0 5f")
    return lines


def block_values(corner, workdir, vtune, conditions=None, band=None):
    """Pump and filter values at vtune; with a band, the ring itself loads vtune."""
    cells = ["pump", "filter"] + ([] if band is None else ["vco"])
    figures, _ = spice.run(values_deck(vtune, band=band), corner, cells, workdir, name="values",
                           **(conditions or {}))
    needed = ("iup", "idn", "ileak", "g_vc1", "c_vc1", "g_vctrl", "c_vctrl", "g_vtune", "c_vtune")
    missing = [k for k in needed if k not in figures]
    if missing:
        raise SettleError(f"values deck gave no {', '.join(missing)}")
    iup, idn = figures["iup"], figures["idn"]
    if not (iup > 0 and idn > 0):
        raise SettleError(f"pump currents up {iup:.3g} A, down {idn:.3g} A")
    r2 = 1 / figures["g_vc1"]
    r3 = 1 / figures["g_vtune"]
    return {"icp": iup, "mismatch": (idn - iup) / iup, "leak": figures["ileak"],
            "r2": r2, "c1": figures["c_vc1"], "c2": figures["c_vctrl"], "r3": r3,
            "c3": figures["c_vtune"]}


# settling deck
def settle_deck(curve, vtune, phase, stop, ref_delay, step_at=None, step=0.0, enable=True,
                max_step=MAX_STEP, save_pump=False, sharpness=SHARPNESS, n=N):
    k2, k1, k0 = curve
    lines = ["* alsring settle: refin, detector, pump and filter on transistors",
             "* A tight truncation tolerance, or the behavioural fb edge wanders by a few ps",
             "* from one cycle to the next.",
             ".option method=trap trtol=1", "vdd vdda 0 {vdd}"]
    lines += pll.reference_source(ref_delay, stop, step_at, step)
    lines.append("xrefin ref refclk vdda 0 refin")
    lines.append("* refclk loads: the comparator's clock gates, the logic clock input and routing")
    lines += comparator_clock("refclk")
    lines += logic_input("refclk")
    lines.append("Crefclk refclk 0 10f")
    lines.append("xpfd refclk fb up upb dn dnb inphase vdda 0 pfd")
    lines.append("* lock sampler input of the logic")
    lines.append("Cinphase inphase 0 5f")
    lines += pll.level_sources("icp", pll.icp_code(n), 4)
    lines.append("vpumpen pump_en 0 {vdd}" if enable else "vpumpen pump_en 0 0")
    lines.append("vpreset preset 0 0")
    lines.append("vpresetlevel vpreset 0 0.825")
    lines.append("xpump up upb dn dnb icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda 0 pump")
    lines.append("xfilter vctrl vc1 vtune vdda 0 filter")
    lines += vco_input("vtune", "loop")

    lines.append("* divided oscillator phase against an ideal 25 MHz, in fb cycles")
    lines.append(f".param k2={k2:.9e} k1={k1:.9e} k0={k0:.9e}")
    lines.append("Cphase phase 0 1")
    lines.append(f".param vlow={pll.WINDOW[0]} vhigh={pll.WINDOW[1]}")
    lines.append("* parabola inside the window, continued along its end tangents outside it")
    lines.append("Binside inside 0 v={min(max(v(vtune), vlow), vhigh)}")
    lines.append(f"Bphase 0 phase i={{(k2*v(inside)*v(inside) + k1*v(inside) + k0 + "
                 f"(2*k2*v(inside) + k1)*(v(vtune) - v(inside)))/{n} - {pll.FREF:.6e}}}")
    lines.append("* the counter's last flop output, high while fb is high")
    lines.append(f"Bfb_q fb_q 0 v={{vdd/2*(1 + tanh({sharpness}*sin(2*pi*({pll.FREF:.6e}*time "
                 "+ v(phase)))))}")
    lines.append("Cwfb_q fb_q 0 3f")
    lines.append("* the counter's output buffer, a copy of refin's two stages")
    lines += [
        "XMfb_pre_p fb_b fb_q vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMfb_pre_n fb_b fb_q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMfb_drive_p fb fb_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "XMfb_drive_n fb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Cwfb_b fb_b 0 1f",
        "Cwfb fb 0 10f"]
    lines.append("* logic counter input on fb, and routing")
    lines += logic_input("fb")
    lines.append("Cfb fb 0 10f")

    lines.append(f".ic v(phase)={phase:.9e} v(vctrl)={vtune:.5f} v(vc1)={vtune:.5f} "
                 f"v(vtune)={vtune:.5f}")
    lines.append(f".tran 5p {stop:.4e} 0 {max_step}")
    saved = "v(refclk) v(fb) v(vtune)" + (" v(up) v(dn)" if save_pump else "")
    lines.append(f".save {saved}")
    lines += [".control", "run", f"wrdata settle.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_clock(node):
    # stand-in for the duty comparator's clock input: the gates of its tail and four resets
    return [f"XC{node}_tail 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 "
            "pd=8.58 ps=8.58"] + [
        f"XC{node}_reset{k} vdda {node} vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 "
        "as=0.29 pd=2.58 ps=2.58" for k in range(4)]


def logic_input(node):
    return [f"XL{node}_p {node}_logic {node} vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XL{node}_n {node}_logic {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 "
            "ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"Cw{node}_logic {node}_logic 0 1f"]


def run_deck(deck, corner, workdir, name, columns, conditions=None):
    spice.run(deck, corner, CELLS, workdir, name=name, timeout=3600, **(conditions or {}))
    t, waves = pll.read_columns(Path(workdir) / "settle.txt", len(columns))
    return t, dict(zip(columns, waves))


def align(curve, vtune, corner, workdir, vdd, n=N, conditions=None):
    """Start phase that puts the fb edges on the refclk edges, and the fb edge rate.

    A short run with the pump off gives refin's delay and the counter stage's delay,
    which the start phase then absorbs.
    """
    probe_phase, stop = -0.25, 60e-9
    t, waves = run_deck(settle_deck(curve, vtune, probe_phase, stop, 10e-9, enable=False,
                                    max_step="10p", n=n), corner, workdir, "align", ["refclk", "fb", "vtune"],
                     conditions)
    ref = pll.edges_of(t, waves["refclk"], vdd)
    fb = pll.edges_of(t, waves["fb"], vdd)
    ref, fb = ref[ref > 40e-9], fb[fb > 40e-9]
    if ref.size < 1 or fb.size < 1:
        raise SettleError("alignment run gave no refclk or fb edge after 40 ns")
    error = measure.phase_errors(ref[:1], fb)[0]
    # raising the start phase by error*fref brings every fb edge earlier by error
    phase = probe_phase + error * pll.FREF
    return phase, {name: rise_time(t, waves[name], vdd, 40e-9) for name in ("fb", "refclk")}


def rise_time(t, v, vdd, after):
    """20 to 80% rise time of the first edge after the given time."""
    low = measure.crossings(t, v, 0.2 * vdd, "rise")
    low = low[low > after]
    if low.size == 0:
        raise SettleError("no rising edge to time")
    high = measure.crossings(t, v, 0.8 * vdd, "rise")
    high = high[high > low[0]]
    if high.size == 0:
        raise SettleError("rising edge never reaches 80%")
    return float(high[0] - low[0])


def response(ref, fb, first):
    """Phase error (fb minus refclk) at each reference edge from first on."""
    ref = ref[ref >= first]
    if ref.size < 3:
        raise SettleError("too few reference edges after the step")
    return ref, measure.phase_errors(ref, fb)


def cycle_means(t, v, edges):
    """Mean of v over each reference cycle between successive edges."""
    return np.array([measure.average(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])


def vtune_slope(edges, means):
    """Drift of the cycle means (mV/us), each placed at the middle of its cycle."""
    edges = np.asarray(edges, dtype=float)
    means = np.asarray(means, dtype=float)
    if edges.size < 4 or means.size != edges.size - 1:
        raise SettleError("slope needs three cycles or more, one mean per cycle")
    middles = (edges[:-1] + edges[1:]) / 2
    return float(np.polyfit(middles, means, 1)[0] * 1e-3)


def settle_run(corner, workdir, band, curve, vdd, step=STEP, length=SETTLE, tag="settle",
               max_step=MAX_STEP, n=N, conditions=None):
    """One settling run from the preset; returns its figures and waveforms."""
    target = n * pll.FREF
    vtune, kvco = lock_voltage(curve, target)
    phase, edge = align(curve, vtune, corner, Path(workdir) / f"align_{tag}", vdd, n=n,
                        conditions=conditions)
    step_at = PRE_ROLL
    stop = step_at + length
    deck = settle_deck(curve, vtune, phase, stop, 10e-9, step_at=step_at, step=-step,
                       save_pump=True, max_step=max_step, n=n)
    t, waves = run_deck(deck, corner, Path(workdir) / tag, tag, ["refclk", "fb", "vtune", "up", "dn"],
                        conditions)
    ref = pll.edges_of(t, waves["refclk"], vdd)
    fb = pll.edges_of(t, waves["fb"], vdd)

    start = stop - WINDOW
    locked, spe, deviation, cycles = measure.lock_decision(ref, fb, start, stop - 20e-9)
    window_edges = ref[(ref >= start) & (ref <= stop)]
    means = cycle_means(t, waves["vtune"], window_edges)
    slope = vtune_slope(window_edges, means)
    settled = abs(slope) < SLOPE_LIMIT

    # detector overlap and delay in lock
    up_rise = measure.crossings(t, waves["up"], vdd / 2, "rise")
    up_fall = measure.crossings(t, waves["up"], vdd / 2, "fall")
    dn_rise = measure.crossings(t, waves["dn"], vdd / 2, "rise")
    dn_fall = measure.crossings(t, waves["dn"], vdd / 2, "fall")
    overlap = pulse_overlap(up_rise, up_fall, dn_rise, dn_fall, window_edges)
    delay = float(np.median([up_rise[up_rise > r][0] - r for r in window_edges[:-1]]))

    compared, errors = response(ref, fb, step_at + 5e-9)
    np.savetxt(Path(workdir) / f"{tag}_errors.txt", np.column_stack([compared, errors]),
               header="refclk edge (s), fb minus refclk (s)")
    keep = slice(None, None, max(1, t.size // 20000))
    np.savetxt(Path(workdir) / f"{tag}_vtune.txt", np.column_stack([t[keep], waves["vtune"][keep]]),
               header="time (s), vtune (V)")
    return {
        "band": band, "vtune0": vtune, "kvco": kvco, "edge": edge, "locked": locked,
        "settled": settled, "spe": spe, "deviation": deviation, "cycles": cycles,
        "slope": slope, "vtune": float(np.mean(means)), "overlap": overlap, "delay": delay,
        "errors": errors, "t": t, "vtune_wave": waves["vtune"], "window": (start, stop),
    }


def pulse_overlap(up_rise, up_fall, dn_rise, dn_fall, edges):
    """Mean of the shorter of up and down pulse in each reference cycle."""
    widths = []
    for a, b in zip(edges[:-1], edges[1:]):
        pulses = []
        for rise, fall in ((up_rise, up_fall), (dn_rise, dn_fall)):
            r = rise[(rise >= a - 5e-9) & (rise < b - 5e-9)]
            if r.size != 1:
                raise SettleError(f"cycle at {a:.4g} s holds {r.size} pulses")
            f = fall[fall > r[0]]
            if f.size == 0:
                raise SettleError(f"pulse at {r[0]:.4g} s never ends")
            pulses.append(f[0] - r[0])
        widths.append(min(pulses))
    return float(np.mean(widths))


def model_params(values, result, bands, vdd):
    # the values deck ran the table's code for N, and Params keeps code 12's current
    icp = values["icp"] * (model.NOMINAL_CODE + 1) / (pll.icp_code(N) + 1)
    fitted = dict(n=N, fref=pll.FREF, icp=icp, mismatch=values["mismatch"],
                  leak=values["leak"], r2=values["r2"], c1=values["c1"], c2=values["c2"],
                  r3=values["r3"], c3=values["c3"], kvco=result["kvco"], f0=N * pll.FREF,
                  vtune0=result["vtune0"], overlap=result["overlap"], delay=result["delay"],
                  bands=[[float(f) for f in row] for row in bands])
    if "vdd" in {item.name for item in dataclasses.fields(model.Params)}:
        fitted["vdd"] = vdd
    return model.Params(**fitted)


def agreement(params, errors, spe):
    """Peak difference of the two step responses about their own static errors, as % of the step.

    The static error is judged on its own, so each response is taken from the value it
    settles to: the transistors' lock-window mean and the model's own long-run value.
    """
    params = model.table_pump(params, params.n)
    steady = model.step_response(params, 0.0, 400)[-1]
    transistors = errors - spe
    predicted = model.step_response(params, transistors[0] + steady, transistors.size) - steady
    return measure.agreement(predicted, transistors), predicted + spe


def report(result, prefix=""):
    print(f"{prefix}band = {result['band']}")
    print(f"{prefix}vtune_v = {result['vtune']:.4f}")
    print(f"{prefix}locked = {int(result['locked'] and result['settled'])}")
    print(f"{prefix}spe_ps = {result['spe'] * 1e12:.2f}")
    print(f"{prefix}deviation_ps = {result['deviation'] * 1e12:.2f}")
    print(f"{prefix}vtune_slope_mv_per_us = {result['slope']:.4f}")


def main(argv=None):
    parser = spice.bench_parser("settling run, oscillator and dividers fitted")
    parser.add_argument("--crossing", choices=CROSSINGS, default=None,
                        help="run at this crossing of supply, temperature and passives; "
                             "its transistor corner replaces --corner")
    args = parser.parse_args(argv)
    corner, conditions, view = args.corner, None, VIEW
    if args.crossing:
        corner, conditions = crossings.conditions(args.crossing)
        view = f"{view}, crossing {args.crossing} ({crossings.CASES[args.crossing].about})"
    workdir = spice.bench_folder(args.dir, f"settle-{args.crossing or corner}")
    try:
        with record.log(args.log, corner, view):
            bench(corner, workdir, conditions)
    except (spice.SpiceError, measure.MeasureError, SettleError) as exc:
        print(f"settle: {exc}", file=sys.stderr)
        return 1
    return 0


def bench(corner, workdir, conditions=None):
    began = time.monotonic()
    conditions = dict(conditions or {})
    if "vdd" in conditions:
        vdd = conditions["vdd"]
    else:
        vdd = float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[corner][1])
    target_mhz = N * pll.FREF / 1e6

    bands = band_table(corner, workdir / "bands", conditions=conditions)
    band = int(model.search(bands, N))
    curve = band_curve(bands[band])
    vtune, kvco = lock_voltage(curve, target_mhz * 1e6)
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"kvco_per_v = {kvco / (target_mhz * 1e6):.4f}")

    values = block_values(corner, workdir / "values", vtune, conditions)
    print(f"icp_ua = {values['icp'] * 1e6:.3f}")
    print(f"mismatch_pct = {values['mismatch'] * 100:.3f}")
    print(f"leak_na = {values['leak'] * 1e9:.4f}")
    print(f"r2_kohm = {values['r2'] / 1e3:.2f}")
    print(f"c1_pf = {values['c1'] * 1e12:.3f}")

    result = settle_run(corner, workdir, band, curve, vdd, conditions=conditions)
    params = model_params(values, result, bands, vdd)
    params.save(workdir / "params.toml")
    agree, predicted = agreement(params, result["errors"], result["spe"])
    np.savetxt(workdir / "model_errors.txt", predicted, header="model fb minus refclk (s)")
    print(f"fb_rise_ps = {result['edge']['fb'] * 1e12:.1f}")
    print(f"refclk_rise_ps = {result['edge']['refclk'] * 1e12:.1f}")
    print(f"overlap_ps = {result['overlap'] * 1e12:.1f}")
    print(f"step_ps = {result['errors'][0] * 1e12:.1f}")
    report(result)
    print(f"agree_pct = {agree:.2f}")
    level, offset = worst_ripple(result)
    print(f"spur_dbc = {level:.2f}")

    if corner == "ss" and not conditions:
        # At N = 32 the neighbour of the search's band cannot hold 800 MHz inside the window
        # at ss, so the grade whose neighbouring band locks nearest a window edge is taken.
        case = edge_case(bands, lambda table, n: int(model.search(table, n)))
        if case is None:
            raise SettleError("no neighbouring band holds any grade inside the window")
        n_edge, other, _ = case
        print(f"edge_n = {n_edge}")
        # no step here, since only the static error is wanted and a small start settles sooner
        edge = settle_run(corner, workdir, other, band_curve(bands[other]), vdd, step=0.0,
                          length=EDGE_SETTLE, tag="edge", n=n_edge)
        report(edge, "edge_")

    # the budget is CPU time on one thread, ngspice included
    record.print_times(began)


def worst_ripple(result):
    """Worst reference sideband of the vtune ripple over the lock window."""
    start, stop = result["window"]
    t, v = result["t"], result["vtune_wave"]
    inside = (t >= start - 1e-9) & (t <= stop)
    grid, values = ripple.uniform(t[inside], v[inside], 1 / pll.FREF / 400)
    return ripple.worst_spur(grid, values, result["kvco"])


def spur(corner, workdir, bands=None, conditions=None):
    """Reference spur at 800 MHz from a settled run: worst sideband, its offset, the gain.

    bands is the oscillator's table (MHz) when the caller has swept it already.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    conditions = dict(conditions or {})
    vdd = conditions.get("vdd") or float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[corner][1])
    if bands is None:
        bands = band_table(corner, workdir / "bands", conditions=conditions)
    bands = np.asarray(bands, dtype=float)
    band = int(model.search(bands, N))
    result = settle_run(corner, workdir, band, band_curve(bands[band]), vdd, step=0.0,
                        length=2e-6, tag="spur", conditions=conditions)
    if not result["locked"]:
        raise SettleError("spur run did not lock")
    level, offset = worst_ripple(result)
    return {"spur_dbc": level, "spur_offset_mhz": offset / 1e6, "band": band,
            "kvco_hz_per_v": result["kvco"], "vtune_v": result["vtune"]}


if __name__ == "__main__":
    sys.exit(main())
