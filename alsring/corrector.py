"""Duty corrector on transistors: the trim search run from the ring's own taps."""

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from alsring import measure, pll, record, spice

GRADES = {800: 32, 400: 16}
CELLS = ["refin", "vco", "d2s", "div4", "clkout", "dutycmp"]

# search as the logic runs it
WIDTH = 5
HOLD = 16
LATENCY = 2
RAMP = 100e-12
REF_DELAY = 5e-9
LOGIC_DELAY = 0.5e-9
READ_AHEAD = 1e-9

# ring run and tap replay
SETTLE = 35e-9
TAP_PERIODS = 4
SINK = 20e-6
SINK_SETTLE = 4e-9
HARMONICS = 12

# figures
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

    The search starts at the first reference edge. Decision k comes at the edge that ends
    the 16th cycle of trial k. The two-flop synchroniser hands the logic the latch output
    as it stood just before the edge two cycles earlier, so that is where it is read.
    """
    edges = [REF_DELAY + HOLD * k * period_ref for k in range(WIDTH + 1)]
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
    lines.append("xd2sdiv outp1 outn1 divin vdda 0 d2s")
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
    lines += pll.level_sources("duty", 16, 5)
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


def deck(sources, resistance, vdd, mhz, max_step):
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

    # A fiftieth of a period leaves the duty about 0.1% high, so a pulse with corners every
    # 10 ps forces the step down over the final window alone, where duty_pct is read.
    start = final_window(edges, mhz)[0] - GRID_LEAD
    lines.append(f"vgrid grid 0 pulse(0 1 {start:.6e} 1p 1p 9p 20p)")
    lines.append("xclkout clkd duty4 duty3 duty2 duty1 duty0 clk_out vdda 0 clkout")
    lines.append("Cphy clk_out 0 100f")
    lines.append("xcmp clk_out refclk cmp vdda 0 dutycmp")

    lines.append(".ic v(xcmp.midp)={vdd/2} v(xcmp.avgp)={vdd/2} v(xcmp.midn)={vdd/2} v(xcmp.avgn)={vdd/2}")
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
        lines.append(f"if latch > {vdd / 2:.4f}")
        lines.append(f"  alter vclr{bit} dc=1")
        lines.append("end")
        lines.append("resume")
    lines.append(f"wrdata corrector.txt {vectors}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", edges, reads, stop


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


def sample(corner, mhz, band, vtune, seed, workdir, vdd):
    """One mismatch sample: the ring run for its taps, then the search in one transient."""
    began = cpu_seconds()
    period = 1 / (mhz * 1e6)
    workdir = Path(workdir)

    # ring run for the taps
    spice.run(record_deck(band, vtune, mhz), corner, CELLS, workdir / "ring", name="ring", seed=seed,
              timeout=3600)
    sources, taps = tap_sources(workdir / "ring" / "taps.txt", mhz)

    # search in one transient
    body, edges, _, stop = deck(sources, taps["tap_ohm"], vdd, mhz, period / 50)
    _, text = spice.run(body, corner, CELLS, workdir, name="corrector", seed=seed, timeout=3600)
    figures = spice.parse_figures(text)
    missing = [k for k in range(1, WIDTH + 1) if f"latch{k}_v" not in figures]
    if missing:
        raise CorrectorError(f"the run gave no latch reading for decision {missing[0]}")
    decisions = [decision_bit(figures[f"latch{k}_v"], vdd) for k in range(1, WIDTH + 1)]
    code = search_code(decisions)

    # final code, duty and clock
    t, waves = read_waves(workdir / "corrector.txt")
    if t[-1] < stop * 0.999:
        raise CorrectorError(f"the run ended at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    held = applied_code([waves[f"duty{b}"][-1] for b in reversed(range(WIDTH))], vdd)
    if held != code:
        raise CorrectorError(f"the deck applied code {held}, the decisions give {code}")
    result = {"decisions": decisions, "code": code, "trials": trial_codes(decisions), **taps}
    result["duty_code16_pct"] = duty_pct(t, waves["clk_out"], vdd, *first_window(mhz))
    start, end = final_window(edges, mhz)
    result["duty_pct"] = duty_pct(t, waves["clk_out"], vdd, start, end)
    rises = measure.crossings(t, waves["clk_out"], vdd / 2, "rise")
    result["clock_mhz"] = measure.frequency(rises, start, end) / 1e6
    result["skew_pct"] = complement_skew(t, waves["clk_out"], waves["clkb"], vdd, start, end)
    difference = waves["avgp"] - waves["avgn"]
    result["avg_diff_mv"] = [1e3 * float(np.interp(at, t, difference)) for at in evaluations()]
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
    print(f"clock_mhz = {result['clock_mhz']:.2f}")
    print(f"duty_code16_pct = {result['duty_code16_pct']:.3f}")
    print(f"complement_skew_pct = {result['skew_pct']:.3f}")
    print(f"code = {result['code']}")
    print(f"duty_pct = {result['duty_pct']:.3f}")
    print(f"run_s = {result['run_s']:.1f}")


def spread(values):
    """Mean, sample sigma, and mean less and plus three sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise CorrectorError("the spread needs two finite samples or more")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(argv=None):
    parser = spice.bench_parser("duty trim search from the ring's taps, on transistors with mismatch")
    parser.add_argument("--mhz", type=int, default=800, choices=sorted(GRADES))
    parser.add_argument("--seed", default=None,
                        help="mismatch seed, or the first of --samples seeds; default SIGNOFF_SEED")
    parser.add_argument("--samples", type=int, default=1, help="seeds run one after another")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    try:
        seed = spice.seed_from(args.seed if args.seed is not None else os.environ.get("SIGNOFF_SEED"))
    except spice.SpiceError as error:
        parser.error(str(error))
    if args.samples > 1 and seed is None:
        seed = 1
    seeds = [seed] if args.samples == 1 else list(range(seed, seed + args.samples))
    workdir = spice.bench_folder(args.dir, f"corrector-{args.corner}-{args.mhz}")
    view = f"{spice.VIEW}, mismatch seeds {seeds[0]} to {seeds[-1]}" if seed else spice.VIEW
    with record.log(args.log, args.corner, view):
        try:
            return run(args.corner, args.mhz, seeds, workdir)
        except (CorrectorError, spice.SpiceError, measure.MeasureError) as error:
            print(f"corrector failed: {error}", file=sys.stderr)
            return 1


def run(corner, mhz, seeds, workdir):
    began = time.monotonic()
    vdd = pll.spice_vdd(corner)
    start = cpu_seconds()
    band, vtune, _, _, _ = pll.choose_preset(corner, mhz, workdir / "preset")
    print(f"grade_n = {GRADES[mhz]}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"preset_s = {cpu_seconds() - start:.1f}")
    if len(seeds) == 1:
        result = sample(corner, mhz, band, vtune, seeds[0], workdir / "sample", vdd)
        result["run_s"] = cpu_seconds() - start
        report(result)
        record.print_times(began)
        return 0

    # Outside signoff the preset comes from the corner without mismatch, shared by the samples.
    duties, failed = [], []
    for seed in seeds:
        try:
            result = sample(corner, mhz, band, vtune, seed, workdir / f"seed{seed}", vdd)
        except (CorrectorError, spice.SpiceError, measure.MeasureError) as error:
            print(f"seed {seed}: failed, {error}")
            failed.append(seed)
            continue
        duties.append(result["duty_pct"])
        print(f"seed {seed}: duty_pct {result['duty_pct']:.3f}, code {result['code']}, "
              f"duty_code16_pct {result['duty_code16_pct']:.3f}, decisions "
              f"{''.join(str(d) for d in result['decisions'])}, clock_mhz {result['clock_mhz']:.2f}, "
              f"complement_skew_pct {result['skew_pct']:.3f}, run_s {result['run_s']:.1f}")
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
