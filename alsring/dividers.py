"""Division check of d2sdiv, div4 and count on transistors at every divider code."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from alsring import measure, pll, spice

RATIOS = (16, 20, 24, 28, 32)
FAST_RATIO = 32
TOP_MHZ = 800.0
MARGIN = 1.2

SWING = 0.6
EDGE = 120e-12
RESET = 4e-9
EDGES = 4


def division(input_edges, fb_edges, start, stop, min_periods=EDGES - 1):
    """Input edges counted in each fb period that lies within [start, stop].

    Returns the mean count a period and the counts themselves. A period is the time from one
    fb rising edge up to the next, and an input edge on its first instant belongs to it.
    """
    inputs = np.asarray(input_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if inputs.ndim != 1 or fb.ndim != 1:
        raise measure.MeasureError("edge lists must be one-dimensional")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(fb))):
        raise measure.MeasureError("edge list holds a non-finite value")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(fb) <= 0):
        raise measure.MeasureError("edges must be in strictly rising order")
    if not stop > start:
        raise measure.MeasureError("division window is empty")

    fb = fb[(fb >= start) & (fb <= stop)]
    if fb.size < min_periods + 1:
        raise measure.MeasureError(f"window holds {fb.size} fb edges, {min_periods + 1} needed")
    if inputs.size == 0 or inputs[0] >= fb[0]:
        raise measure.MeasureError("no input edge leads the first fb edge in the window")

    counts = np.diff(np.searchsorted(inputs, fb, side="left"))
    return float(np.mean(counts)), counts


def divided_right(counts, ratio):
    """True when every period held exactly ratio input edges."""
    counts = np.asarray(counts)
    return bool(counts.size > 0 and np.all(counts == ratio))


def windows(top_mhz=TOP_MHZ):
    """(name, ratio, input frequency) for each run: every code at N x 25 MHz, then N = 32 at
    1.2 times the fastest band's top."""
    plan = [(f"n{ratio}", ratio, ratio * pll.FREF) for ratio in RATIOS]
    plan.append((f"n{FAST_RATIO}_fast", FAST_RATIO, MARGIN * top_mhz * 1e6))
    return plan


def duration(ratio, frequency):
    # The first fb period after reset is short, so EDGES more follow it, with half a period spare.
    return RESET + (EDGES + 0.5) * ratio / frequency


def deck(ratio, frequency):
    """One code at one input frequency, from reset."""
    period = 1 / frequency
    stop = duration(ratio, frequency)
    code = pll.bits(ratio // 4 - 4, 3)
    lines = [f"* divider check: N = {ratio} at {frequency / 1e6:.1f} MHz", ".option method=trap"]
    lines.append("vdd vdda 0 {vdd}")

    lines.append("* ring tap 1 through its diode loads (3 kohm) and wiring")
    low, high = f"{{vdd-{0.05 + SWING:g}}}", "{vdd-0.05}"
    width = period / 2 - EDGE
    lines.append(f"vsp srcp 0 pulse({low} {high} {period / 4:.6e} {EDGE:.4e} {EDGE:.4e} "
                 f"{width:.6e} {period:.6e})")
    lines.append(f"vsn srcn 0 pulse({high} {low} {period / 4:.6e} {EDGE:.4e} {EDGE:.4e} "
                 f"{width:.6e} {period:.6e})")
    lines.append("Xrp srcp inp 0 sky130_fd_pr__res_high_po w=1 l=8.2")
    lines.append("Xrn srcn inn 0 sky130_fd_pr__res_high_po w=1 l=8.2")
    lines.append("Cwinp inp 0 5f")
    lines.append("Cwinn inn 0 5f")

    lines.append("* reset and the code from the register block")
    lines += buffered("reset", f"pwl(0 0 {RESET:.4e} 0 {RESET + 100e-12:.4e} {{vdd}})", "resetb")
    for bit, level in zip((2, 1, 0), code):
        lines += buffered(f"nsel{bit}", f"{{{level}*vdd}}", f"nsel{bit}")

    lines.append("xd2sdiv inp inn divin vdda 0 d2sdiv")
    lines.append("xdiv4 divin div4q resetb vdda 0 div4")
    lines.append("xcount div4q nsel2 nsel1 nsel0 fb resetb vdda 0 count")

    # The detector is stood in for by its three fb input devices, which cuts the run by a third.
    # Its whole load is in benches/count.sp.
    lines.append("* fb into the detector's input devices and the logic's input")
    lines.append("XPdetector vdda fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
    lines.append("XNdetector 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58")
    lines.append("XCdetector fb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5")
    lines.append("XLa fblogic fb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append("XLb fblogic fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
    lines.append("Cfblogic fblogic 0 1f")
    lines.append("Cfb fb 0 10f")

    # 50 steps an input cycle
    lines.append(f".tran 5p {stop:.6e} 0 {period / 50:.4e}")
    lines.append(".save v(inp) v(inn) v(fb)")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata divide.txt v(inp)-v(inn) v(fb)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def buffered(name, source, out):
    """A logic level through two kit inverters."""
    return [
        f"v{name} {name}src 0 {source}",
        f"X{name}a {name}n {name}src vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
        "as=0.2436 pd=2.26 ps=2.26",
        f"X{name}b {name}n {name}src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 "
        "as=0.1218 pd=1.42 ps=1.42",
        f"X{name}c {out} {name}n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
        "as=0.2436 pd=2.26 ps=2.26",
        f"X{name}d {out} {name}n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 "
        "as=0.1218 pd=1.42 ps=1.42",
        f"C{name}n {name}n 0 1f",
        f"C{name} {out} 0 2f",
    ]


def measure_window(path, ratio, frequency, vdd):
    """Division of one window's waveforms, from the second fb edge after release."""
    t, (diff, fb) = pll.read_columns(path, 2)
    inputs = measure.crossings(t, diff, 0.0, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    start = RESET + ratio / frequency / 2
    return division(inputs, fb_edges, start, t[-1])


def check(corner, workdir, top_mhz=TOP_MHZ, vdd=None, temp=None, res=None, cap=None):
    """Run every window and return the figures, keyed as the sign-off rows read them."""
    workdir = Path(workdir)
    supply = float(vdd) if vdd is not None else pll.spice_vdd(corner)
    figures, right_codes = {}, 0
    for name, ratio, frequency in windows(top_mhz):
        folder = workdir / name
        spice.run(deck(ratio, frequency), corner, ["d2sdiv", "div4", "count"], folder,
                  name="divide", vdd=vdd, temp=temp, res=res, cap=cap)
        try:
            mean, counts = measure_window(folder / "divide.txt", ratio, frequency, supply)
        except measure.MeasureError as exc:
            # a divider that stops or slips is a result, and it reads as not divided
            print(f"N = {ratio} at {frequency / 1e6:.0f} MHz: {exc}", file=sys.stderr)
            mean, counts = float("nan"), np.array([])
        right = divided_right(counts, ratio)
        if name.endswith("_fast"):
            figures[f"div_fast_n{ratio}"] = mean
            figures["div_fast_mhz"] = frequency / 1e6
            figures["div_fast_ok"] = int(right)
        else:
            figures[f"div_n{ratio}"] = mean
            right_codes += int(right)
    figures["div_codes_ok"] = right_codes
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider ratio at every code on transistors")
    parser.add_argument("--corner", default=spice.environment_corner() or "tt",
                        choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--top-mhz", type=float, default=TOP_MHZ,
                        help="fastest band's top; the last window runs at 1.2 times it")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or
                   spice.ROOT / "build" / "runs" / f"dividers-{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)

    figures = check(args.corner, workdir, args.top_mhz, args.vdd, args.temp)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
