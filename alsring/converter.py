"""Duty error of both converters on the ring's own taps, at 800 and 400 MHz."""

import sys
from pathlib import Path

import numpy as np

from alsring import measure, pll, record, spice

TARGETS_MHZ = (800.0, 400.0)
SETTLE = 30e-9
PERIODS = 8
SEEDS = (1, 2, 3, 4, 5)

PROBES = ["v(outp3)", "v(outn3)", "v(outp1)", "v(outn1)", "v(clkd)", "v(divin)", "v(clk_out)",
          "i(vconv)", "i(vload)"]
NAMES = ["outp3", "outn3", "outp1", "outn1", "clkd", "divin", "clk_out", "iconv", "iload"]

DUMMY = """\
XNdum{tap}p dum{tap}p outp{tap} dum{tap}t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdum{tap}n dum{tap}n outn{tap} dum{tap}t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRdum{tap}t dum{tap}t 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRdum{tap}p vdda dum{tap}p 0 sky130_fd_pr__res_high_po w=0.35 l=20
XRdum{tap}n vdda dum{tap}n 0 sky130_fd_pr__res_high_po w=0.35 l=20
Cwdum{tap} dum{tap}t 0 1f"""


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
    """Figures of one run, keyed by name without the frequency."""
    found = {}
    err, period = duty_error(t, waves["outp3"] - waves["outn3"], 0.0, SETTLE)
    found["freq_mhz"] = 1e-6 / period
    found["tap_duty_err_ps"] = err * 1e12
    for name in ("clkd", "divin", "clk_out"):
        found[f"{name}_duty_err_ps"] = duty_error(t, waves[name], vdd / 2, SETTLE)[0] * 1e12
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


def run_tap(band, vtune, target_mhz, corner, workdir, name, seed=None):
    spice.run(deck(band, vtune, target_mhz), corner, ["vco", "d2s", "d2sdiv", "clkout", "div4"],
              workdir, name=name, seed=seed)
    t, columns = pll.read_columns(Path(workdir) / "taps.txt", len(PROBES))
    return figures_of(t, dict(zip(NAMES, columns)), pll.spice_vdd(corner))


def presets(corner, workdir):
    """(band, vtune) the search picks for each target at the corner."""
    found = {}
    for target in TARGETS_MHZ:
        band, vtune, *_ = pll.choose_preset(corner, target, Path(workdir) / f"preset{target:.0f}")
        found[target] = (band, vtune)
    return found


def main(argv=None):
    parser = spice.bench_parser("duty error of d2s on the ring's taps at 800 and 400 MHz")
    parser.add_argument("--seeds", action="store_true",
                        help=f"also run mismatch seeds {SEEDS[0]} to {SEEDS[-1]} at each target")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"converter-{args.corner}")
    view = "schematic blocks and the extracted ring"

    with record.log(args.log, args.corner, view):
        for target, (band, vtune) in presets(args.corner, workdir).items():
            tag = f"{target:.0f}"
            print(f"preset_{tag}: band {band}, vtune {vtune:.3f} V")
            found = run_tap(band, vtune, target, args.corner, workdir / f"f{tag}", f"f{tag}")
            for key, value in found.items():
                print(f"{key}_{tag} = {value:.4g}")
            if not args.seeds:
                continue
            samples = []
            for seed in SEEDS:
                sample = run_tap(band, vtune, target, args.corner, workdir / f"f{tag}-seed{seed}",
                                 f"f{tag}", seed=seed)
                samples.append([sample["clkd_duty_err_ps"], sample["divin_duty_err_ps"]])
                print(f"seed{seed}_clkd_duty_err_ps_{tag} = {samples[-1][0]:.4g}")
            samples = np.array(samples)
            print(f"clkd_sigma_ps_{tag} = {np.std(samples[:, 0], ddof=1):.4g}")
            print(f"divin_sigma_ps_{tag} = {np.std(samples[:, 1], ddof=1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
