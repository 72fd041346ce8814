"""Decks around the whole transistor PLL: oscillator sweep and closed-loop runs."""

import os
from itertools import product
from pathlib import Path

import numpy as np

from alsring import measure, model, spice

LEAVES = ["refin", "pfd", "pump", "filter", "vco", "d2s", "d2sdiv", "div4", "count", "clkout",
          "dutycmp"]
CELLS = LEAVES + ["alsring"]

FREF = 25e6
DUTY_CODE = 16
WINDOW = (0.45, 1.20)
MIDDLE = 0.825
PRESET_LEVELS = (0.55, 0.70, 0.825, 0.95, 1.10)


def bits(value, width):
    """MSB first, as the subcircuit ports are ordered."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> k) & 1 for k in reversed(range(width))]


def level_sources(name, value, width):
    """Static logic levels from the register block, one source a bit."""
    return [f"v{name}{width - 1 - i} {name}{width - 1 - i} 0 {{{bit}*vdd}}"
            for i, bit in enumerate(bits(value, width))]


def icp_code(n):
    """The pump code that the register block's table gives for N."""
    return model.PUMP_TABLE[n]


def top_instance(band, nsel):
    lines = []
    lines += level_sources("band", band, 4)
    lines += level_sources("nsel", nsel, 3)
    lines += level_sources("icp", icp_code(4 * (nsel + 4)), 4)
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
    lines.append("xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 "
                 "vpreset vdda 0 vco")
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


def sweep(points, corner, workdir, name="sweep", settle=15e-9, measure_time=15e-9, **conditions):
    """Frequency (MHz) at each (band, vtune) point, measured after each window's settling.

    conditions (vdd, temp, res, cap) go to spice.run, for a run away from the corner's own.
    """
    deck, window, settle = sweep_deck(points, settle, measure_time)
    spice.run(deck, corner, ["vco", "d2s"], workdir, name=name, **conditions)
    t, (diff, vtune, supply) = read_columns(Path(workdir) / "sweep.txt", 3)
    freqs = []
    for index in range(len(points)):
        start, stop = index * window + settle, (index + 1) * window
        try:
            freqs.append(window_frequency(t, diff, start, stop) / 1e6)
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"window {index} {points[index]}: {exc}") from exc
    return np.array(freqs)


def window_frequency(t, diff, start, stop):
    """Frequency (Hz) of a differential output from its rising zero crossings in [start, stop]."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    return measure.frequency(edges, start, stop)


def closed_deck(band, nsel, vtune, ref_delay, enable_at, stop, max_step="25p", step_at=None,
                step=0.0, reference=None, probes=()):
    """Closed loop from a preset control voltage, pump enabled at enable_at.

    reference, when given, replaces the periodic reference source; probes are more
    vectors to save after the usual five.
    """
    lines = ["* alsring closed loop on transistors", ".option method=trap"]
    lines += reference if reference is not None else reference_source(ref_delay, stop, step_at, step)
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
    vectors = " ".join(["v(refclk) v(fb) v(clk_out) v(xpll.vtune) i(vdd)"] + list(probes))
    lines.append(f".save {vectors}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata loop.txt {vectors}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def edges_of(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "rise")


def run_closed(band, nsel, vtune, ref_delay, enable_at, stop, corner, workdir, name, step_at=None,
               step=0.0, reference=None, probes=()):
    deck = closed_deck(band, nsel, vtune, ref_delay, enable_at, stop, step_at=step_at, step=step,
                       reference=reference, probes=probes)
    spice.run(deck, corner, CELLS, workdir, name=name, timeout=3 * 3600)
    t, columns = read_columns(Path(workdir) / "loop.txt", 5 + len(probes))
    return t, dict(zip(["refclk", "fb", "clk_out", "vtune", "idd"] + list(probes), columns))


def choose_preset(corner, target_mhz, workdir):
    """The band the model's search picks for the target, and the control voltage for it."""
    # Short windows are enough here, because the open runs that follow correct the preset.
    # The coarse window still holds three periods of the slowest band at ss (188 MHz).
    band, vtune, swept, fine, gain, _ = choose_preset_over(corner, target_mhz, workdir, range(model.BANDS))
    return band, vtune, np.array([swept[b] for b in range(model.BANDS)]), fine, gain


def choose_preset_over(corner, target_mhz, workdir, bands, settle=10e-9, measure_time=16e-9,
                       levels=PRESET_LEVELS, fine_measure=10e-9, added_limit=model.BANDS,
                       conditions=None):
    """choose_preset with the coarse sweep over the listed bands alone.

    When the search reads a band outside the list, that band is swept in a run of its own
    and the search starts again, up to added_limit times. Returns the band, vtune, the
    swept middles ({band: MHz}), the fine sweep, Kvco/f, and the bands added. conditions
    (vdd, temp, res, cap) go to every sweep.
    """
    conditions = dict(conditions or {})
    bands = sorted(set(int(b) for b in bands))
    if not bands or not all(0 <= b < model.BANDS for b in bands):
        raise measure.MeasureError(f"the coarse sweep needs bands between 0 and {model.BANDS - 1}: {bands}")
    workdir = Path(workdir)
    coarse = sweep([(b, MIDDLE) for b in bands], corner, workdir / "coarse", "coarse",
                   settle=settle, measure_time=measure_time, **conditions)
    swept = dict(zip(bands, (float(f) for f in coarse)))
    n = round(target_mhz * 1e6 / FREF)
    added = []
    while True:
        try:
            band = search_swept(swept, n)
            break
        except UnsweptBand as missing:
            if len(added) >= added_limit:
                raise
            added.append(missing.band)
            name = f"coarse{len(added)}"
            swept[missing.band] = float(sweep([(missing.band, MIDDLE)], corner, workdir / name, name,
                                              settle=settle, measure_time=measure_time,
                                              **conditions)[0])
    fine = sweep([(band, v) for v in levels], corner, workdir / "fine", "fine",
                 settle=10e-9, measure_time=fine_measure, **conditions)
    vtune, gain = preset_vtune(levels, fine, target_mhz, band)
    return band, vtune, swept, fine, gain, added


class UnsweptBand(measure.MeasureError):
    def __init__(self, band, swept):
        super().__init__(f"the band search read band {band}, which was not swept "
                         f"(swept: {' '.join(str(b) for b in sorted(swept))})")
        self.band = band


class SweptMiddles:
    """Band middles in Hz, indexed the way the model's search reads them.

    Reading a band that is not in the table raises UnsweptBand. Every band read is kept
    in `read`.
    """

    def __init__(self, middles_mhz):
        self.middles = {int(b): float(f) for b, f in dict(middles_mhz).items()}
        self.read = set()

    def __getitem__(self, band):
        self.read.add(band)
        if band not in self.middles:
            raise UnsweptBand(band, self.middles)
        return self.middles[band] * 1e6


def search_swept(middles_mhz, n, phases=0.0):
    """search_middle on a partial table, a {band: MHz} mapping of the bands swept."""
    phases = np.broadcast_to(np.asarray(phases, dtype=float), (7,))
    return model._walk(SweptMiddles(middles_mhz), n, FREF,
                       lambda slot, freq, cycles: model.count(freq, n, cycles, phases[slot], FREF))


def bands_read(middles_mhz, n, margin=0.0, scales=201):
    """Every band the model's search can read for N, over the counts' start phases, with all
    the middles (16 values, MHz) moved together by any factor within 1 +- margin."""
    middles = np.asarray(middles_mhz, dtype=float)
    if middles.shape != (model.BANDS,) or not np.all(np.isfinite(middles)) or np.any(middles <= 0):
        raise measure.MeasureError(f"the search needs {model.BANDS} positive frequencies, not {middles}")
    if not 0 <= margin < 1:
        raise measure.MeasureError(f"the margin is a fraction between 0 and 1, not {margin}")
    choices = [0] * 7

    def reader(slot, freq, cycles):
        values = model.count_values(freq, n, cycles, FREF)
        return values[min(choices[slot], len(values) - 1)]

    read = set()
    for scale in np.linspace(1 - margin, 1 + margin, scales if margin else 1):
        table = SweptMiddles(dict(enumerate(middles * scale)))
        for choices[:] in product((0, 1), repeat=7):
            model._walk(table, n, FREF, reader)
        read |= table.read
    return sorted(read)


def preset_band(coarse, target_mhz):
    """Band the model's search returns, from the coarse sweep at the window's middle."""
    coarse = np.asarray(coarse, dtype=float)
    if coarse.shape != (16,) or not np.all(np.isfinite(coarse)):
        raise measure.MeasureError(f"coarse sweep must hold 16 finite frequencies: {coarse}")
    return int(model.search_middle(coarse, round(target_mhz * 1e6 / FREF)))


def preset_vtune(levels, fine, target_mhz, band=None):
    """Control voltage for the target from one band's sweep, and Kvco/f there (per volt).

    A quadratic through the sweep is solved for the target, and the root nearest the
    window's middle is kept.
    """
    levels = np.asarray(levels, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if fine.shape != levels.shape or fine.size < 3 or not np.all(np.isfinite(fine)):
        raise measure.MeasureError(f"band {band} sweep must hold one finite frequency a level: {fine}")
    if not np.all(np.diff(fine) > 0):
        raise measure.MeasureError(f"band {band} is not monotonic in vtune: {fine}")
    fit = np.polyfit(levels, fine, 2)
    roots = np.roots(fit - np.array([0, 0, target_mhz]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.4]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target_mhz} MHz: {fine}")
    vtune = min(roots, key=lambda r: abs(r - MIDDLE))
    gain = np.polyval(np.polyder(fit), vtune) / target_mhz
    return float(vtune), float(gain)


# Reference for runs that start in lock: the reference stays low until its first edge,
# which is placed on fb's first edge, so that the detector never sees fb alone.

EDGE = 500e-12
RESET_AT = 10e-9


def reference_edges(starts, steps=None):
    """Rising-edge start times: the given starts, with every edge from index k on moved by
    steps[k] (seconds, negative is earlier) and the moves adding up."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 1 or not np.all(np.isfinite(starts)):
        raise measure.MeasureError("reference edges must be a finite list")
    moved = starts.copy()
    for index, shift in sorted((steps or {}).items()):
        if not 0 <= index < starts.size:
            raise measure.MeasureError(f"step at edge {index} is outside the {starts.size} edges")
        moved[index:] += shift
    if np.any(np.diff(moved) <= 4 * EDGE):
        raise measure.MeasureError("reference edges overlap")
    return moved


def reference_pwl(starts, period=1 / FREF):
    """Reference through 50 ohm and its pad, a rising edge at each start and a fall half-way
    to the next (half a period after the last)."""
    starts = measure.edge_list(starts, "reference edges")
    if starts[0] <= EDGE:
        raise measure.MeasureError("the first reference edge must come after time zero")
    ends = np.append(starts[1:], starts[-1] + period)
    points = ["0 0"]
    for rise, following in zip(starts, ends):
        fall = (rise + following) / 2
        points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {{vdd}}")
        points.append(f"{fall:.6e} {{vdd}} {fall + EDGE:.6e} 0")
    return [f"vref refsrc 0 pwl({' '.join(points)})", "Rref refsrc ref 50", "Cpad ref 0 1p"]


def open_start(band, nsel, vtune, corner, workdir, name, edges=True, probe_at=2e-9):
    """Pump off and a single reference pulse before the counter's reset ends.

    Gives the clock frequency before the loop acts and, with edges, fb's rising edges and
    the delay from the reference source's edge to refclk.
    """
    stop = RESET_AT + 1.5 / FREF
    reference = reference_pwl([probe_at], period=2 * (RESET_AT - probe_at))
    t, waves = run_closed(band, nsel, vtune, 0.0, stop, stop, corner, workdir, name, reference=reference)
    vdd = spice_vdd(corner)
    clock = edges_of(t, waves["clk_out"], vdd)
    # The ring still speeds up for a while after its start kick, so every pass takes the
    # clock over the same last 30 ns, nearest the first compared cycle.
    found = {"freq": measure.frequency(clock, max(RESET_AT + 5e-9, t[-1] - 30e-9), t[-1])}
    if edges:
        refclk = edges_of(t, waves["refclk"], vdd)
        if refclk.size != 1:
            raise measure.MeasureError(f"{name}: the reference pulse gave {refclk.size} refclk edges")
        found["fb"] = first_edges(edges_of(t, waves["fb"], vdd))
        found["ref_delay"] = refclk[0] - probe_at
    return found


def first_edges(fb):
    """fb's edges after the reset, up to the first that comes half a period after it.

    That one starts the first full count, so it is the first edge we compare. The counter
    may also rise as the reset ends.
    """
    fb = measure.edge_list(fb, "feedback edges")
    fb = fb[fb > RESET_AT]
    full = np.nonzero(fb > RESET_AT + 0.5 / FREF)[0]
    if full.size == 0:
        raise measure.MeasureError("fb made no edge half a period after the reset")
    return fb[:full[0] + 1]


def spice_vdd(corner):
    """Supply of the run: signoff's, or the corner's own."""
    return float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[corner][1])


def start_in_lock(band, nsel, vtune, gain, corner, workdir, passes=2):
    """Control voltage that puts the clock at N x FREF, and fb's first edges at it.

    Each pass runs the loop open from the preset, measures the clock and moves vtune by
    the frequency error over Kvco. The last pass gives the edges at the voltage kept.
    """
    target = 4 * (nsel + 4) * FREF
    for index in range(passes - 1):
        start = open_start(band, nsel, vtune, corner, Path(workdir) / f"start{index}", f"start{index}",
                           edges=False)
        vtune = vtune_for_frequency(vtune, start["freq"], target, gain)
    last = passes - 1
    return vtune, open_start(band, nsel, vtune, corner, Path(workdir) / f"start{last}", f"start{last}")


def vtune_for_frequency(vtune, freq, target, gain):
    """One Newton step on vtune; gain is Kvco/f in 1/V at the target."""
    if not (gain > 0 and freq > 0 and target > 0):
        raise measure.MeasureError("frequency correction needs a positive gain and frequencies")
    moved = vtune + (target - freq) / (gain * target)
    if abs(moved - vtune) > 0.2:
        raise measure.MeasureError(f"preset vtune {vtune:.3f} V is {freq / target - 1:+.2%} off target")
    return float(moved)


def locked_reference(fb, ref_delay, cycles, steps=None, first_error=0.0):
    """Source edge times for a reference that meets fb's edges with no phase error.

    fb holds the open run's edges: the last is the first compared cycle, which gets
    first_error (fb late is positive), and the ones before it get a reference edge of
    their own so that the detector starts idle. Then `cycles` more edges one period apart.
    """
    fb = measure.edge_list(fb, "feedback edges")
    meet = np.concatenate([fb[:-1], fb[-1] - first_error + np.arange(cycles + 1) / FREF])
    return reference_edges(meet - ref_delay, steps)
