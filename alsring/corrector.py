"""Duty corrector on transistors: the trim search run from the ring's own taps."""

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from alsring import crossings, measure, model, pll, record, spice

GRADES = {800: 32, 400: 16}
CELLS = ["refin", "vco", "d2s", "d2sdiv", "div4", "clkout", "dutycmp"]
CASES = spice.ROOT / "tests" / "cases"

# band preset
# The recorded band tables are the schematic's, and the extracted ring runs up to 10% off them
# near 800 MHz. Mismatch moves a band by about 1%, so a 5% margin keeps the list short, and a
# band the search reads outside it costs one more sweep, not a failure.
BAND_MARGIN = 0.05
COARSE_SETTLE = 10e-9
# Only the bands next to the target need the count's precision, and 10 ns holds four
# periods or more of them. The slowest band a list can hold (band 8 at ss, 300 MHz in its
# table) still gives two whole periods at 20% below its table.
COARSE_MEASURE = 10e-9
# The sign-off presets lie between 0.74 and 0.94 V at the three corners, so three levels
# around them are enough for the quadratic.
FINE_LEVELS = (0.70, 0.825, 0.95)
FINE_MEASURE = 8e-9

# search as the logic runs it
WIDTH = 5
# reference cycles of each trial, bit 4 first, as the logic holds them
HOLDS = model.DUTY_WINDOWS
LATENCY = 2
RAMP = 100e-12
REF_DELAY = 5e-9
LOGIC_DELAY = 0.5e-9
READ_AHEAD = 1e-9

# ring run and tap replay
# From its start kick the ring settles to 0.02% in frequency and 0.1 mV in its tap averages
# by 14 ns at ff, 20 ns at tt and 21 ns at ss.
SETTLE = 24e-9
TAP_PERIODS = 4
SINK = 20e-6
SINK_SETTLE = 4e-9
HARMONICS = 12
# code 16 on the duty bits before the search
HELD_CODE = 16

# averagers' start
# The record deck draws its mismatch in another order than the search deck, so its clk_out sat
# 1.1% of duty off the search's at tt and ss. A short run of the search deck's own circuit gives
# the start instead. START_FROM comes before the comparator's first clock edge.
START_FROM = 4e-9
START_STOP = 14e-9
START_PERIODS = 5.5
# The converters start a cycle late from the operating point, and the comparator's kickback
# moves the averages apart by about 0.4 LSB once it is clocked. Neither is in the means, so the
# search deck holds code 16 for 200 ns before the search, as the product holds it for 10 us.
# At ss and -20 C the averages then lie about 0.13 LSB from their settled difference at the
# first evaluation.
HOLD_BEFORE = 5

# search transient, in steps a clock period
# At 50 steps a period the decisions' readings moved up to 0.12% of duty when the step was
# halved, and at 70 they moved 0.05 to 0.08%, so 70 is the coarsest grid we keep.
GRID = 70

# figures
# one trim step at 800 MHz, the middle of the 7.5 to 9 ps that clkout gives
LSB = 8.25e-12
WINDOW = 6
LEVEL = 0.2
GRID_LEAD = 1.5e-9
SAVED = ["clk_out", "cmp", "refclk", "xcmp.avgp", "xcmp.avgn", "xcmp.clkb",
         "duty4", "duty3", "duty2", "duty1", "duty0"]


class CorrectorError(RuntimeError):
    pass


def search_code(decisions):
    """Final code of the search from its comparator decisions, bit 4 first.

    A decision of 1 says clk_out is above 50%, so that trial's bit is cleared.
    """
    decisions = list(decisions)
    if len(decisions) != WIDTH:
        raise CorrectorError(f"the search makes {WIDTH} decisions, not {len(decisions)}")
    code = 0
    for step, decision in zip(steps(), decisions):
        if decision not in (0, 1):
            raise CorrectorError(f"a decision is 0 or 1, not {decision!r}")
        if not decision:
            code |= step
    return code


def steps():
    return [1 << bit for bit in reversed(range(WIDTH))]


def trial_codes(decisions):
    """The code applied during each trial, from the decisions taken before it."""
    decisions = list(decisions)
    codes, code = [], 0
    for index, step in enumerate(steps()):
        codes.append(code | step)
        if index < len(decisions) and not decisions[index]:
            code |= step
    return codes


def decision_bit(volts, vdd):
    """The latch output read as a logic level; anything between the rails' fifths fails."""
    if not math.isfinite(volts):
        raise CorrectorError("the comparator output was not read")
    if volts >= (1 - LEVEL) * vdd:
        return 1
    if volts <= LEVEL * vdd:
        return 0
    raise CorrectorError(f"the comparator output sat at {volts:.3f} V, neither 0 nor 1")


def timeline(period_ref=1 / pll.FREF):
    """Reference edges that end each trial, and the times the latch output is read.

    The search starts HOLD_BEFORE reference edges after the first. Decision k comes at the
    edge that ends the last cycle of trial k. The two-flop synchroniser hands the logic the
    latch output as it stood just before the edge two cycles earlier, so that is where it is
    read.
    """
    edges = [REF_DELAY + (HOLD_BEFORE + sum(HOLDS[:k])) * period_ref for k in range(WIDTH + 1)]
    reads = [edge - LATENCY * period_ref - READ_AHEAD for edge in edges[1:]]
    return edges, reads


def evaluations(period_ref=1 / pll.FREF):
    """Reference edges at which the latch evaluated the outputs that the decisions use."""
    return [edge - (LATENCY + 1) * period_ref for edge in timeline(period_ref)[0][1:]]


def bit_times(edges):
    """For each bit, MSB first, the time its trial starts and the time it may be cleared."""
    times = []
    for index in range(WIDTH):
        start = None if index == 0 else edges[index] + LOGIC_DELAY
        times.append((start, edges[index + 1] + LOGIC_DELAY))
    return times


def ramp(start):
    return f"min(max((time-{start:.6e})/{RAMP:.3e},0),1)"


def duty_sources(edges):
    """Duty bits as ideal logic levels with 100 ps edges; vclrK set to 1 clears bit K.

    Bit 4 is high from the start, since the reset code and the first trial are both 16.
    """
    lines = []
    for index, (start, clear) in enumerate(bit_times(edges)):
        bit = WIDTH - 1 - index
        rise = "1" if start is None else ramp(start)
        lines.append(f"vclr{bit} clr{bit} 0 0")
        lines.append(f"bduty{bit} duty{bit} 0 v = {{vdd}}*({rise} - v(clr{bit})*{ramp(clear)})")
    return lines


def dummy_loads():
    """Dummy input stages on taps 0 and 2, copied from the top level as it draws them."""
    lines = [l for l in (spice.ROOT / "spice" / "alsring.spice").read_text().splitlines()
             if l.startswith(("XNdum", "XRdum", "Cwdum"))]
    if len(lines) < 10:
        raise CorrectorError("the top level's dummy stages on taps 0 and 2 were not found")
    return [l.replace("vssa", "0") for l in lines]


def ring_lines(band, vtune):
    """The ring at its preset, loaded as the top level loads it, tap 3 through sense sources."""
    lines = [f"vtune tunesource 0 {vtune:.5f}", "Rtune tunesource vtune 300"]
    lines += pll.level_sources("band", band, 4)
    lines.append("vresetb resetb 0 {vdd}")
    lines.append("xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 "
                 "vpreset vdda 0 vco")
    lines.append("vsensep outp3 inp3 0")
    lines.append("vsensen outn3 inn3 0")
    lines.append("xd2sclk inp3 inn3 clkd vdda 0 d2s")
    lines.append("xd2sdiv outp1 outn1 divin vdda 0 d2sdiv")
    lines += dummy_loads()
    lines.append("xdiv4 divin div4q resetb vdda 0 div4")
    lines.append("Cdiv4q div4q 0 5f")
    lines.append(".ic v(outp0)={vdd} v(outn0)={vdd-0.8}")
    return lines


def record_times(mhz):
    """Start of the tap window, the sink step and the end of the ring run."""
    period = 1 / (mhz * 1e6)
    step_at = SETTLE + (TAP_PERIODS + 1.5) * period
    return SETTLE, step_at, step_at + SINK_SETTLE + (TAP_PERIODS + 1.5) * period


def record_deck(band, vtune, mhz):
    """The ring with its converters, clkout at code 16 and the PHY load, for the taps.

    After the tap window a small current is drawn from both tap-3 nodes, and the shift of
    their averages gives the output resistance that the taps are replayed through.
    """
    settle, step_at, stop = record_times(mhz)
    lines = ["* alsring ring taps for the corrector", ".option method=trap", "vdd vdda 0 {vdd}"]
    lines += ring_lines(band, vtune)
    lines += pll.level_sources("duty", HELD_CODE, 5)
    lines.append("xclkout clkd duty4 duty3 duty2 duty1 duty0 clk_out vdda 0 clkout")
    lines.append("Cphy clk_out 0 100f")
    edge = f"pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {SINK:.3e})"
    lines.append(f"isinkp outp3 0 {edge}")
    lines.append(f"isinkn outn3 0 {edge}")
    period = 1 / (mhz * 1e6)
    lines.append(f".tran 5p {stop:.6e} 0 {period / 100:.3e}")
    vectors = "v(outp3) v(outn3) i(vsensep) i(vsensen)"
    lines.append(f".save {vectors}")
    lines += [".control", "run", f"wrdata taps.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_periods(t, diff, start, count):
    """The first rising crossing of diff after start and the one count periods later."""
    rises = measure.crossings(t, diff, 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise CorrectorError(f"the taps made {rises.size} rising crossings after "
                             f"{start * 1e9:.1f} ns, fewer than {count + 1}")
    return rises[0], rises[count]


def harmonics(values, count):
    """Mean and the first count cosine and sine amplitudes of one period sampled evenly."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 * count:
        raise CorrectorError(f"a period needs {4 * count} samples or more for {count} harmonics")
    spectrum = np.fft.rfft(values) / values.size
    return float(spectrum[0].real), 2 * spectrum[1:count + 1].real, -2 * spectrum[1:count + 1].imag


def series(mean, cosines, sines, freq):
    """A B-source expression of a Fourier series in time at the fundamental freq."""
    terms = [f"{mean:.6f}"]
    for k, (a, b) in enumerate(zip(cosines, sines), 1):
        phase = f"{2 * np.pi * k * freq:.8e}*time"
        terms.append(f"{a:+.6f}*cos({phase}) {b:+.6f}*sin({phase})")
    return " ".join(terms)


def tap_sources(path, mhz):
    """Replay sources for tap 3 from the ring run, and what the run measured.

    Each side is replayed as its Thevenin source, the tap voltage plus the output
    resistance times the current the converter drew. The period is taken as the mean of
    four, so the divider's pattern is averaged out, and replayed as a Fourier series.
    """
    t, (outp, outn, sensep, sensen) = pll.read_columns(path, 4)
    settle, step_at, stop = record_times(mhz)
    if t[-1] < stop * 0.999:
        raise CorrectorError(f"the ring run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    begin, end = whole_periods(t, outp - outn, settle, TAP_PERIODS)
    after = whole_periods(t, outp - outn, step_at + SINK_SETTLE, TAP_PERIODS)
    shifts = [measure.average(t, v, *after) - measure.average(t, v, begin, end) for v in (outp, outn)]
    resistance = -float(np.mean(shifts)) / SINK
    if not 100 < resistance < 50e3:
        raise CorrectorError(f"the taps' output resistance came out {resistance:.0f} ohm")
    freq = TAP_PERIODS / (end - begin)
    samples = 1024
    grid = begin + np.arange(TAP_PERIODS * samples) * (end - begin) / (TAP_PERIODS * samples)
    sources, error = [], 0.0
    for tap, sense in ((outp, sensep), (outn, sensen)):
        thevenin = np.interp(grid, t, tap) + resistance * np.interp(grid, t, sense)
        period = thevenin.reshape(TAP_PERIODS, samples).mean(axis=0)
        mean, cosines, sines = harmonics(period, HARMONICS)
        phase = 2 * np.pi * np.outer(np.arange(samples) / samples, np.arange(1, HARMONICS + 1))
        rebuilt = mean + np.cos(phase) @ cosines + np.sin(phase) @ sines
        error = max(error, float(np.max(np.abs(rebuilt - period))))
        sources.append(series(mean, cosines, sines, freq))
    figures = {"tap_mhz": freq / 1e6, "tap_ohm": resistance, "tap_fit_mv": 1e3 * error}
    return sources, figures


def deck(sources, resistance, vdd, mhz, max_step, averages, forced=None):
    """The search deck; with forced decisions the trial bits follow them and the latch is
    only read. averages holds the means (V) of clk_out and its complement at code 16."""
    if forced is not None and len(forced) != WIDTH:
        raise CorrectorError(f"the search makes {WIDTH} decisions, not {len(forced)}")
    averages = [float(v) for v in averages]
    if len(averages) != 2 or not all(0 < v < vdd for v in averages):
        raise CorrectorError(f"the averagers start between the rails, not at {averages}")
    edges, reads = timeline()
    stop = final_window(edges, mhz)[1] + 0.5 / (mhz * 1e6)
    lines = ["* alsring duty corrector from the ring's taps", ".option method=trap"]
    lines += pll.reference_source(REF_DELAY)
    lines.append("vdd vdda 0 {vdd}")

    lines.append("* tap 3 replayed through the ring's output resistance")
    for side, source in zip("pn", sources):
        lines.append(f"btap{side} tap{side} 0 v = {source}")
        lines.append(f"Rtap{side} tap{side} out{side}3 {resistance:.1f}")
    lines.append("xd2sclk outp3 outn3 clkd vdda 0 d2s")

    lines.append("* reference, output and corrector")
    lines.append("xrefin ref refclk vdda 0 refin")
    lines += duty_sources(edges)

    # The search grid can read the duty 0.1% off, so a pulse with corners every 10 ps forces
    # the step down over the final window alone, where duty_pct is read.
    start = final_window(edges, mhz)[0] - GRID_LEAD
    lines.append(f"vgrid grid 0 pulse(0 1 {start:.6e} 1p 1p 9p 20p)")
    lines.append("xclkout clkd duty4 duty3 duty2 duty1 duty0 clk_out vdda 0 clkout")
    lines.append("Cphy clk_out 0 100f")
    lines.append("xcmp clk_out refclk cmp vdda 0 dutycmp")

    # The code has been 16 for over 10 us before every search, so the averagers start settled.
    clock, complement = averages
    lines.append(f".ic v(xcmp.midp)={clock:.5f} v(xcmp.avgp)={clock:.5f} "
                 f"v(xcmp.midn)={complement:.5f} v(xcmp.avgn)={complement:.5f}")
    lines.append(f".tran 5p {stop:.6e} 0 {max_step:.3e}")
    vectors = " ".join(f"v({name})" for name in SAVED)
    lines.append(f".save {vectors}")

    # The search runs inside the one transient: stop before each decision, read the latch,
    # and clear the trial bit ahead of its ramp, so the averagers keep their state.
    lines.append(".control")
    for at in reads:
        lines.append(f"stop when time={at:.6e}")
    lines.append("run")
    for index, at in enumerate(reads):
        bit = WIDTH - 1 - index
        lines.append("let latch = v(cmp)[length(v(cmp))-1]")
        lines.append(f"echo \"latch{index + 1}_v = $&latch\"")
        if forced is None:
            lines.append(f"if latch > {vdd / 2:.4f}")
            lines.append(f"  alter vclr{bit} dc=1")
            lines.append("end")
        elif forced[index]:
            lines.append(f"alter vclr{bit} dc=1")
        lines.append("resume")
    lines.append(f"wrdata corrector.txt {vectors}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", edges, reads, stop


def start_stop(mhz):
    """End of the start run: 14 ns, or longer where the grade's clock needs it for four whole
    periods after START_FROM (400 MHz)."""
    return max(START_STOP, START_FROM + START_PERIODS / (mhz * 1e6))


def start_deck(sources, resistance, vdd, mhz, max_step):
    """The search deck's circuit at code 16 for a few nanoseconds, for clk_out's and its
    complement's means.

    It keeps the search deck's devices in their order, so each draws the same mismatch.
    """
    body = deck(sources, resistance, vdd, mhz, max_step, (vdd / 2, vdd / 2))[0]
    lines = body.split("\n.ic ")[0].splitlines()
    vectors = "v(clk_out) v(xcmp.clkb)"
    lines += [f".tran 5p {start_stop(mhz):.6e} 0 {max_step:.3e}", f".save {vectors}",
              ".control", "run", f"wrdata start.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_means(path, vdd, mhz=800):
    """Means of clk_out and its complement over clk_out's whole periods in the start window."""
    t, (clock, complement) = pll.read_columns(path, 2)
    stop = start_stop(mhz)
    if t[-1] < stop * 0.999:
        raise CorrectorError(f"the start run ended at {t[-1] * 1e9:.1f} ns, "
                             f"before {stop * 1e9:.1f} ns")
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    rises = rises[rises >= START_FROM]
    if rises.size < 4:
        raise CorrectorError(f"clk_out rose {rises.size} times in the start window, fewer than 4")
    return tuple(measure.average(t, v, rises[0], rises[-1]) for v in (clock, complement))


def final_window(edges, mhz):
    """Whole clock cycles after the last decision, with the final code applied."""
    start = edges[-1] + LOGIC_DELAY + 2e-9
    return start, start + (WINDOW + 0.5) / (mhz * 1e6)


def first_window(mhz, period_ref=1 / pll.FREF):
    """Cycles at code 16 that end where the latch evaluates the first trial."""
    stop = evaluations(period_ref)[0]
    return stop - (WINDOW + 0.5) / (mhz * 1e6), stop


def duty_pct(t, v, vdd, start, stop):
    """Duty cycle in percent over the whole periods of v inside [start, stop]."""
    return 100 * measure.duty_cycle(t, v, vdd / 2, start, stop)


def applied_code(levels, vdd):
    """The code on the duty bits, MSB first, read as logic levels."""
    code = 0
    for volts in levels:
        code = 2 * code + decision_bit(volts, vdd)
    return code


def read_waves(path):
    t, columns = pll.read_columns(path, len(SAVED))
    return t, {name.split(".")[-1]: column for name, column in zip(SAVED, columns)}


def complement_skew(t, clock, complement, vdd, start, stop):
    """What the complement's averages add to clk_out's duty as the comparator sees it (%).

    Over whole clock periods, a perfect complement leaves the two averages apart by
    (2 duty - 1) vdd, and any more is read as duty.
    """
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasureError("complement skew needs two rising edges in its window")
    first, last = rises[0], rises[-1]
    apart = measure.average(t, clock, first, last) - measure.average(t, complement, first, last)
    return 50 * apart / vdd - (duty_pct(t, clock, vdd, first, last + 1e-15) - 50)


def cpu_seconds():
    """CPU time of this process and its finished simulations."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


def max_step(mhz, grid=GRID):
    return 1 / (mhz * 1e6 * grid)


def record_taps(corner, mhz, band, vtune, seed, workdir, conditions=None):
    """The ring run for one sample, and tap 3's replay sources from it."""
    spice.run(record_deck(band, vtune, mhz), corner, CELLS, Path(workdir) / "ring", name="ring",
              seed=seed, timeout=3600, **(conditions or {}))
    return tap_sources(Path(workdir) / "ring" / "taps.txt", mhz)


def averager_start(corner, mhz, sources, taps, seed, workdir, vdd, step, conditions=None):
    """clk_out's and its complement's means at code 16, from the search deck's own devices."""
    spice.run(start_deck(sources, taps["tap_ohm"], vdd, mhz, step), corner, CELLS, workdir,
              name="start", seed=seed, timeout=3600, **(conditions or {}))
    return start_means(Path(workdir) / "start.txt", vdd, mhz)


def search(corner, mhz, sources, taps, averages, seed, workdir, vdd, step, forced=None,
           name="corrector", conditions=None):
    """The trim search in one transient; gives the decisions and the deck's times."""
    body, edges, _, stop = deck(sources, taps["tap_ohm"], vdd, mhz, step, averages, forced)
    _, text = spice.run(body, corner, CELLS, workdir, name=name, seed=seed, timeout=3600,
                        **(conditions or {}))
    figures = spice.parse_figures(text)
    missing = [k for k in range(1, WIDTH + 1) if f"latch{k}_v" not in figures]
    if missing:
        raise CorrectorError(f"the run gave no latch reading for decision {missing[0]}")
    decisions = [decision_bit(figures[f"latch{k}_v"], vdd) for k in range(1, WIDTH + 1)]
    return decisions, edges, stop


def readings(t, waves, vdd):
    """The averages apart at each evaluation, in mV and as % of duty (2 vdd a whole duty)."""
    difference = waves["avgp"] - waves["avgn"]
    volts = [float(np.interp(at, t, difference)) for at in evaluations()]
    return [1e3 * v for v in volts], [50 * v / vdd for v in volts]


def lsb_mv(vdd, mhz):
    """The averages apart (mV) that one trim step of duty makes, 2 vdd being a whole duty."""
    return 2e3 * vdd * LSB * mhz * 1e6


def start_drift(t, waves, vdd, mhz):
    """How far the averages apart move from the search's first edge to its first evaluation (LSB)."""
    difference = waves["avgp"] - waves["avgn"]
    first = timeline()[0][0]
    moved = float(np.interp(evaluations()[0], t, difference) - np.interp(first, t, difference))
    return 1e3 * moved / lsb_mv(vdd, mhz)


def outcome(path, mhz, decisions, edges, stop, vdd, forced=None):
    """Code, duties, clock and readings of a search run from its saved waves."""
    t, waves = read_waves(path)
    if t[-1] < stop * 0.999:
        raise CorrectorError(f"the run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    code = search_code(forced if forced is not None else decisions)
    held = applied_code([waves[f"duty{b}"][-1] for b in reversed(range(WIDTH))], vdd)
    if held != code:
        raise CorrectorError(f"the deck applied code {held}, the decisions give {code}")
    result = {"decisions": decisions, "code": code,
              "trials": trial_codes(forced if forced is not None else decisions)}
    result["duty_code16_pct"] = duty_pct(t, waves["clk_out"], vdd, *first_window(mhz))
    start, end = final_window(edges, mhz)
    result["duty_pct"] = duty_pct(t, waves["clk_out"], vdd, start, end)
    rises = measure.crossings(t, waves["clk_out"], vdd / 2, "rise")
    result["clock_mhz"] = measure.frequency(rises, start, end) / 1e6
    result["skew_pct"] = complement_skew(t, waves["clk_out"], waves["clkb"], vdd, start, end)
    result["avg_diff_mv"], result["reading_pct"] = readings(t, waves, vdd)
    result["start_drift_lsb"] = start_drift(t, waves, vdd, mhz)
    return result


def sample(corner, mhz, band, vtune, seed, workdir, vdd, grid=GRID, conditions=None):
    """One mismatch sample: the ring run for its taps, then the search in one transient."""
    workdir = Path(workdir)
    cpu = {}
    began = last = cpu_seconds()

    sources, taps = record_taps(corner, mhz, band, vtune, seed, workdir, conditions)
    cpu["tap"], last = cpu_seconds() - last, cpu_seconds()
    record.stage("tap record")

    averages = averager_start(corner, mhz, sources, taps, seed, workdir / "start", vdd,
                              max_step(mhz, grid), conditions)
    cpu["start"], last = cpu_seconds() - last, cpu_seconds()
    record.stage("averager start")

    decisions, edges, stop = search(corner, mhz, sources, taps, averages, seed, workdir, vdd,
                                    max_step(mhz, grid), conditions=conditions)
    cpu["search"], last = cpu_seconds() - last, cpu_seconds()
    record.stage("search")

    result = outcome(workdir / "corrector.txt", mhz, decisions, edges, stop, vdd)
    result.update(taps)
    result["start_clock_v"], result["start_complement_v"] = averages
    cpu["read"] = cpu_seconds() - last
    record.stage("final read")
    result["cpu"] = cpu
    result["run_s"] = cpu_seconds() - began
    return result


def report(result):
    # lists are printed without an equals sign, so they are not read as figures
    print(f"decisions: {' '.join(str(d) for d in result['decisions'])}")
    print(f"trial codes: {' '.join(str(c) for c in result['trials'])}")
    print(f"averages apart at each decision (mV): "
          f"{' '.join(f'{d:+.2f}' for d in result['avg_diff_mv'])}")
    print(f"tap_mhz = {result['tap_mhz']:.2f}")
    print(f"tap_ohm = {result['tap_ohm']:.0f}")
    print(f"tap_fit_mv = {result['tap_fit_mv']:.2f}")
    print(f"start_clock_v = {result['start_clock_v']:.4f}")
    print(f"start_complement_v = {result['start_complement_v']:.4f}")
    print(f"start_drift_lsb = {result['start_drift_lsb']:+.3f}")
    print(f"clock_mhz = {result['clock_mhz']:.2f}")
    print(f"duty_code16_pct = {result['duty_code16_pct']:.3f}")
    print(f"complement_skew_pct = {result['skew_pct']:.3f}")
    print(f"code = {result['code']}")
    print(f"duty_pct = {result['duty_pct']:.3f}")
    for part, seconds in result["cpu"].items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"run_s = {result['run_s']:.1f}")


def spread(values):
    """Mean, sample sigma, and mean less and plus three sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise CorrectorError("the spread needs two finite samples or more")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def bands_for(corner, mhz):
    """Bands the model's search can read for the grade at this corner, from its recorded table."""
    table = model.read_bands(CASES / f"bands-{corner}.log")
    return pll.bands_read(table[:, 1], GRADES[mhz], BAND_MARGIN)


def preset(corner, mhz, workdir, conditions=None):
    """The band and control voltage the model's search picks, swept over the bands it can read."""
    bands = bands_for(corner, mhz)
    band, vtune, swept, _, _, added = pll.choose_preset_over(
        corner, mhz, workdir, bands, COARSE_SETTLE, COARSE_MEASURE, FINE_LEVELS, FINE_MEASURE,
        conditions=conditions)
    return band, vtune, sorted(swept), added


def grid_check(corner, mhz, band, vtune, seed, workdir, vdd, grid=GRID, conditions=None):
    """One sample's search at the grid and at half its step, the second run held to the
    first run's decisions, so that every reading is taken at the same trial code."""
    workdir = Path(workdir)
    sources, taps = record_taps(corner, mhz, band, vtune, seed, workdir, conditions)
    record.stage("tap record")
    averages = averager_start(corner, mhz, sources, taps, seed, workdir / "start", vdd,
                              max_step(mhz, grid), conditions)
    record.stage("averager start")
    runs, held = [], None
    for steps in (grid, 2 * grid):
        folder = workdir / f"grid{steps}"
        decisions, edges, stop = search(corner, mhz, sources, taps, averages, seed, folder, vdd,
                                        max_step(mhz, steps), held, conditions=conditions)
        runs.append(outcome(folder / "corrector.txt", mhz, decisions, edges, stop, vdd, held))
        held = decisions
        record.stage(f"search at {steps} steps a period")
    first, half = runs
    coarse_ps, fine_ps = 1e12 * max_step(mhz, grid), 1e12 * max_step(mhz, 2 * grid)
    print(f"grid: {grid} steps a period ({coarse_ps:.1f} ps) against {2 * grid} ({fine_ps:.2f} ps), "
          f"the second run held to the first run's decisions")
    moves = []
    for index, (a, b) in enumerate(zip(first["reading_pct"], half["reading_pct"]), 1):
        moves.append(abs(b - a))
        print(f"decision {index} at code {first['trials'][index - 1]}: reading {a:+.4f}% of duty at "
              f"{coarse_ps:.1f} ps, {b:+.4f}% at {fine_ps:.2f} ps, moved {b - a:+.4f}%")
    agree = sum(int(x == y) for x, y in zip(first["decisions"], half["decisions"]))
    print(f"grid_step_ps = {coarse_ps:.2f}")
    print(f"grid_half_step_ps = {fine_ps:.2f}")
    print(f"grid_move_max_pct = {max(moves):.4f}")
    print(f"grid_latch_agreement = {agree}")
    print(f"start_drift_lsb = {first['start_drift_lsb']:+.3f}")
    print(f"code = {first['code']}")
    print(f"duty_pct = {first['duty_pct']:.3f}")
    print(f"grid_half_duty_pct = {half['duty_pct']:.3f}")
    return 0 if max(moves) < 0.1 and agree == WIDTH else 1


def main(argv=None):
    parser = spice.bench_parser("duty trim search from the ring's taps, on transistors with mismatch")
    parser.add_argument("--mhz", type=int, default=800, choices=sorted(GRADES))
    parser.add_argument("--seed", default=None,
                        help="mismatch seed, or the first of --samples seeds; default SIGNOFF_SEED")
    parser.add_argument("--samples", type=int, default=1, help="seeds run one after another")
    parser.add_argument("--grid", type=int, default=GRID, help="search steps a clock period")
    parser.add_argument("--grid-check", action="store_true",
                        help="run one sample's search at the grid and at half its step")
    parser.add_argument("--crossing", choices=crossings.DUTY_CASES, default=None,
                        help="run at this crossing of supply, temperature and passives; "
                             "its transistor corner replaces --corner")
    args = parser.parse_args(argv)
    if args.grid < 10:
        parser.error("--grid must be 10 steps a period or more")
    if args.grid_check and args.samples != 1:
        parser.error("--grid-check runs one sample")
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    try:
        seed = spice.seed_from(args.seed if args.seed is not None else os.environ.get("SIGNOFF_SEED"))
    except spice.SpiceError as error:
        parser.error(str(error))
    if args.samples > 1 and seed is None:
        seed = 1
    seeds = [seed] if args.samples == 1 else list(range(seed, seed + args.samples))
    corner, conditions, view = args.corner, None, spice.VIEW
    if args.crossing:
        corner, conditions = crossings.conditions(args.crossing)
        view = f"{view}, crossing {args.crossing} ({crossings.CASES[args.crossing].about})"
    workdir = spice.bench_folder(args.dir, f"corrector-{args.crossing or corner}-{args.mhz}")
    if seed:
        view = f"{view}, mismatch seeds {seeds[0]} to {seeds[-1]}"
    with record.log(args.log, corner, view):
        try:
            return run(corner, args.mhz, seeds, workdir, args.grid, args.grid_check, conditions)
        except (CorrectorError, spice.SpiceError, measure.MeasureError, model.ModelError) as error:
            print(f"corrector failed: {error}", file=sys.stderr)
            return 1


def run(corner, mhz, seeds, workdir, grid=GRID, check=False, conditions=None):
    began = time.monotonic()
    conditions = dict(conditions or {})
    vdd = conditions["vdd"] if "vdd" in conditions else pll.spice_vdd(corner)
    stop = final_window(timeline()[0], mhz)[1] + 0.5 / (mhz * 1e6)
    record.plan("corrector", corner=corner, mhz=mhz, samples=len(seeds), stop=stop)
    start = cpu_seconds()
    band, vtune, swept, added = preset(corner, mhz, workdir / "preset", conditions)
    preset_cpu = cpu_seconds() - start
    record.stage("preset")
    print(f"grade_n = {GRADES[mhz]}")
    print(f"bands swept: {' '.join(map(str, swept))}")
    print(f"preset_bands_added = {len(added)}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"preset_s = {preset_cpu:.1f}")
    if check:
        verdict = grid_check(corner, mhz, band, vtune, seeds[0], workdir / "sample", vdd, grid, conditions)
        record.print_times(began)
        return verdict
    if len(seeds) == 1:
        result = sample(corner, mhz, band, vtune, seeds[0], workdir / "sample", vdd, grid, conditions)
        result["cpu"] = {"preset": preset_cpu, **result["cpu"]}
        result["run_s"] = cpu_seconds() - start
        report(result)
        record.print_times(began)
        return 0

    # Outside signoff the preset comes from the corner without mismatch, shared by the samples.
    duties, failed = [], []
    for seed in seeds:
        try:
            result = sample(corner, mhz, band, vtune, seed, workdir / f"seed{seed}", vdd, grid, conditions)
        except (CorrectorError, spice.SpiceError, measure.MeasureError) as error:
            print(f"seed {seed}: failed, {error}")
            failed.append(seed)
            continue
        duties.append(result["duty_pct"])
        print(f"seed {seed}: duty_pct {result['duty_pct']:.3f}, code {result['code']}, "
              f"duty_code16_pct {result['duty_code16_pct']:.3f}, decisions "
              f"{''.join(str(d) for d in result['decisions'])}, clock_mhz {result['clock_mhz']:.2f}, "
              f"complement_skew_pct {result['skew_pct']:.3f}, "
              f"start_drift_lsb {result['start_drift_lsb']:+.3f}, run_s {result['run_s']:.1f}")
    if failed:
        print(f"no spread: seeds {' '.join(map(str, failed))} failed")
        record.print_times(began)
        return 1
    mean, sigma, low, high = spread(duties)
    print(f"duty_mean_pct = {mean:.3f}")
    print(f"duty_sigma_pct = {sigma:.3f}")
    print(f"duty_low_3sigma_pct = {low:.3f}")
    print(f"duty_high_3sigma_pct = {high:.3f}")
    record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
