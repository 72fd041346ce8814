"""Both converters on the ring's own taps at each grade's band, with the clock's duty error."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from alsring import crossings, measure, model, pll, record, spice

GRADES_MHZ = (800, 700, 600, 500, 400)
SETTLE = 30e-9
PERIODS = 10
# clk_out and div4 must follow the taps edge for edge, and the tap's own frequency moves about 1%
# with mismatch, so they are held to the tap rather than to the grade.
FOLLOW = 0.005
DIVIDE = 4

PROBES = ["v(outp3)", "v(outn3)", "v(outp1)", "v(outn1)", "v(clkd)", "v(divin)", "v(clk_out)",
          "v(div4q)", "i(vconv)", "i(vload)"]
NAMES = ["outp3", "outn3", "outp1", "outn1", "clkd", "divin", "clk_out", "div4q", "iconv", "iload"]

DUMMY = """\
XNdum{tap}p dum{tap}p outp{tap} dum{tap}t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdum{tap}n dum{tap}n outn{tap} dum{tap}t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRdum{tap}t dum{tap}t 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRdum{tap}p vdda dum{tap}p 0 sky130_fd_pr__res_high_po w=0.35 l=20
XRdum{tap}n vdda dum{tap}n 0 sky130_fd_pr__res_high_po w=0.35 l=20
Cwdum{tap} dum{tap}t 0 1f"""


class ConverterError(measure.MeasureError):
    pass


def deck(band, vtune, target_mhz, code=pll.DUTY_CODE):
    """The ring held at one band and control voltage, with the top level's loads on its taps."""
    period = 1e-6 / target_mhz
    stop = SETTLE + (PERIODS + 1.5) * period
    lines = ["* d2s on the ring's taps", ".option method=trap"]

    # supplies: ring and dummies, both converters, and their loads
    lines.append("vdd vdda 0 {vdd}")
    lines.append("vconv vconv 0 {vdd}")
    lines.append("vload vload 0 {vdd}")

    lines.append(f"vtune vtune 0 {vtune:.5f}")
    lines += pll.level_sources("band", band, 4)
    lines += pll.level_sources("duty", code, 5)
    lines.append("xvco vtune band3 band2 band1 band0 0 outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0 "
                 "vpreset vdda 0 vco")

    lines.append("* converters on taps 3 and 1, dummy input stages on 0 and 2")
    lines.append("xd2sclk outp3 outn3 clkd vconv 0 d2s")
    lines.append("xd2sdiv outp1 outn1 divin vconv 0 d2sdiv")
    for tap in (0, 2):
        lines.append(DUMMY.format(tap=tap))

    lines.append("* each converter into its next stage, the divider out of reset")
    lines.append("xclkout clkd duty4 duty3 duty2 duty1 duty0 clk_out vload 0 clkout")
    lines.append("Cphy clk_out 0 100f")
    lines.append("xdiv4 divin div4q vload vload 0 div4")
    lines.append("Cdiv4q div4q 0 5f")

    lines.append(".ic v(outp0)={vdd} v(outn0)={vdd-0.8}")
    # 60 steps a period at most
    lines.append(f".tran 2p {stop:.6e} 0 {period / 60:.4e}")
    lines.append(f".save {' '.join(PROBES)}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata taps.txt {' '.join(PROBES)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def duty_error(t, v, level, start):
    """Mean high time minus half the mean period (s), and the period, over whole periods."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 3:
        raise measure.MeasureError(f"{rises.size} rising edges after the settling time")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    duty = measure.duty_from_edges(rises, falls)
    return (duty - 0.5) * period, period


def follows(t, v, level, start, tap_hz, ratio=1):
    """Frequency (Hz) of v when it runs at tap_hz / ratio, edge for edge; None when it does not.

    A stopped output, a missed or an extra edge, or a duty cycle that cannot be formed all
    count as not following.
    """
    if not tap_hz > 0:
        raise ConverterError("the tap's frequency must be positive")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 2:
        return None
    try:
        measure.duty_from_edges(rises, falls)
    except measure.MeasureError:
        return None
    freq = (rises.size - 1) / (rises[-1] - rises[0])
    return freq if abs(freq * ratio / tap_hz - 1) <= FOLLOW else None


def edge_times(t, v, start):
    """20 to 80% rise and fall times of one single-ended tap over its own swing."""
    t, v = measure.waveform(t, v)
    keep = t >= start
    t, v = t[keep], v[keep]
    low, high = float(np.min(v)), float(np.max(v))
    if not high - low > 0.05:
        raise measure.MeasureError(f"tap swings only {high - low:.3f} V")
    level20, level80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rise20, rise80 = measure.crossings(t, v, level20, "rise"), measure.crossings(t, v, level80, "rise")
    fall80, fall20 = measure.crossings(t, v, level80, "fall"), measure.crossings(t, v, level20, "fall")
    rise = [r80 - r20 for r20, r80 in zip(rise20, rise80[rise80 > rise20[0]])]
    fall = [f20 - f80 for f80, f20 in zip(fall80, fall20[fall20 > fall80[0]])]
    if not rise or not fall:
        raise measure.MeasureError("no whole tap edge after the settling time")
    return float(np.mean(rise)), float(np.mean(fall)), low, high


def mean_of(t, v):
    """Time average of a sampled waveform."""
    step = np.diff(t)
    return float(np.sum(step * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def figures_of(t, waves, vdd):
    """Figures of one run, keyed by name without the frequency.

    stalled is 1 when clk_out does not follow the taps and div_stalled when div4 does not
    divide them by four. The duty errors of an output that stopped are left out.
    """
    found = {}
    err, period = duty_error(t, waves["outp3"] - waves["outn3"], 0.0, SETTLE)
    tap_hz = 1 / period
    found["freq_mhz"] = tap_hz / 1e6
    found["tap_duty_err_ps"] = err * 1e12

    clock = follows(t, waves["clk_out"], vdd / 2, SETTLE, tap_hz)
    divided = follows(t, waves["div4q"], vdd / 2, SETTLE, tap_hz, DIVIDE)
    found["stalled"] = int(clock is None)
    found["div_stalled"] = int(divided is None)
    if clock is not None:
        found["clk_out_mhz"] = clock / 1e6
        for name in ("clkd", "clk_out"):
            found[f"{name}_duty_err_ps"] = duty_error(t, waves[name], vdd / 2, SETTLE)[0] * 1e12
    if divided is not None:
        found["div4_mhz"] = divided / 1e6
        found["divin_duty_err_ps"] = duty_error(t, waves["divin"], vdd / 2, SETTLE)[0] * 1e12

    rise, fall, low, high = edge_times(t, waves["outp3"], SETTLE)
    found["tap_rise_ps"] = rise * 1e12
    found["tap_fall_ps"] = fall * 1e12
    found["tap_low_v"] = low
    found["tap_high_v"] = high
    common = (waves["outp3"] + waves["outn3"])[t >= SETTLE] / 2
    found["tap_cm_min_v"] = float(np.min(common))
    found["tap_cm_max_v"] = float(np.max(common))
    keep = t >= SETTLE
    found["d2s_pair_power_mw"] = -1e3 * vdd * mean_of(t[keep], waves["iconv"][keep])
    found["clkout_div4_power_mw"] = -1e3 * vdd * mean_of(t[keep], waves["iload"][keep])
    return found


def run_tap(band, vtune, target_mhz, corner, workdir, name, seed=None, conditions=None):
    conditions = dict(conditions or {})
    spice.run(deck(band, vtune, target_mhz), corner, ["vco", "d2s", "d2sdiv", "clkout", "div4"],
              workdir, name=name, seed=seed, **conditions)
    t, columns = pll.read_columns(Path(workdir) / "taps.txt", len(PROBES))
    vdd = conditions.get("vdd", pll.spice_vdd(corner))
    return figures_of(t, dict(zip(NAMES, columns)), vdd)


def presets(corner, grades, workdir, conditions=None):
    """(band, vtune) the search picks for each grade, from one coarse sweep of every band."""
    conditions = dict(conditions or {})
    workdir = Path(workdir)
    coarse = pll.sweep([(band, pll.MIDDLE) for band in range(model.BANDS)], corner,
                       workdir / "coarse", "coarse", settle=10e-9, measure_time=16e-9, **conditions)
    found = {}
    for mhz in grades:
        band = pll.preset_band(coarse, mhz)
        fine = pll.sweep([(band, level) for level in pll.PRESET_LEVELS], corner,
                         workdir / f"fine{mhz}", "fine", settle=10e-9, measure_time=10e-9, **conditions)
        found[mhz] = (band, pll.preset_vtune(pll.PRESET_LEVELS, fine, mhz, band)[0])
    return found


def grades_from(text):
    try:
        grades = [int(g) for g in text.split(",")]
    except ValueError as exc:
        raise ConverterError(f"grades are whole MHz separated by commas, not {text!r}") from exc
    wrong = [g for g in grades if g not in GRADES_MHZ]
    if wrong or not grades or len(set(grades)) != len(grades):
        raise ConverterError(f"grades are some of {', '.join(map(str, GRADES_MHZ))} MHz, each once: {text!r}")
    return grades


def grade_runs(mhz, band, vtune, corner, workdir, seeds, conditions):
    """The grade without mismatch, then each mismatch seed; prints every figure, returns the
    stalled counts of the clock and the divider."""
    tag = f"{mhz}"
    print(f"preset_{tag}: band {band}, vtune {vtune:.3f} V")
    found = run_tap(band, vtune, mhz, corner, workdir / f"f{tag}", f"f{tag}", conditions=conditions)
    stalled, div_stalled = found.pop("stalled"), found.pop("div_stalled")
    if stalled:
        print(f"# {tag} MHz without mismatch: clk_out does not follow the taps")
    if div_stalled:
        print(f"# {tag} MHz without mismatch: div4 does not divide the taps by four")
    for key, value in found.items():
        print(f"{key}_{tag} = {value:.4g}")
    errors = []
    for seed in seeds:
        sample = run_tap(band, vtune, mhz, corner, workdir / f"f{tag}-seed{seed}", f"f{tag}",
                         seed=seed, conditions=conditions)
        stalled += sample["stalled"]
        div_stalled += sample["div_stalled"]
        if sample["stalled"]:
            print(f"# seed {seed} at {tag} MHz: clk_out does not follow the taps "
                  f"({sample['freq_mhz']:.1f} MHz)")
        else:
            errors.append(sample["clkd_duty_err_ps"])
            print(f"seed{seed}_clkd_duty_err_ps_{tag} = {sample['clkd_duty_err_ps']:.4g}")
            print(f"seed{seed}_clk_out_duty_err_ps_{tag} = {sample['clk_out_duty_err_ps']:.4g}")
        if sample["div_stalled"]:
            print(f"# seed {seed} at {tag} MHz: div4 does not divide the taps by four")
    if seeds:
        print(f"samples_{tag} = {len(seeds)}")
        if len(errors) > 1:
            print(f"clkd_sigma_ps_{tag} = {np.std(errors, ddof=1):.4g}")
            print(f"clkd_low_ps_{tag} = {min(errors):.4g}")
            print(f"clkd_high_ps_{tag} = {max(errors):.4g}")
    print(f"stalled_{tag} = {stalled}")
    print(f"div_stalled_{tag} = {div_stalled}")
    return stalled, div_stalled


def main(argv=None):
    parser = spice.bench_parser("both converters on the ring's taps at each grade's band")
    parser.add_argument("--grades", default=",".join(map(str, GRADES_MHZ)),
                        help="grades in MHz, separated by commas (default every one)")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds 1 to SEEDS at each grade")
    parser.add_argument("--crossing", choices=crossings.CORNER_CASES, default=None,
                        help="run at this crossing of supply, temperature and passives; "
                             "its transistor corner replaces --corner")
    args = parser.parse_args(argv)
    try:
        grades = grades_from(args.grades)
    except ConverterError as error:
        parser.error(str(error))
    if args.seeds < 0:
        parser.error("--seeds must be 0 or more")
    corner, conditions, view = args.corner, {}, spice.VIEW
    if args.crossing:
        corner, conditions = crossings.conditions(args.crossing)
        view = f"{view}, crossing {args.crossing} ({crossings.CASES[args.crossing].about})"
        given = os.environ.get("SIGNOFF_CORNER")
        if given and given != corner:
            parser.error(f"the crossing {args.crossing} has {corner} transistors, "
                         f"and signoff runs this bench at {given}")
    if args.seeds:
        view = f"{view}, mismatch seeds 1 to {args.seeds}"
    workdir = spice.bench_folder(args.dir, f"converter-{args.crossing or corner}")

    with record.log(args.log, corner, view):
        began = time.monotonic()
        stalled = div_stalled = 0
        for mhz, (band, vtune) in presets(corner, grades, workdir / "preset", conditions).items():
            counts = grade_runs(mhz, band, vtune, corner, workdir, range(1, args.seeds + 1), conditions)
            stalled += counts[0]
            div_stalled += counts[1]
        print(f"stalled = {stalled}")
        print(f"div_stalled = {div_stalled}")
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
