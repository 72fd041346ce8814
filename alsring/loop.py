"""Whole-transistor loop bench: preset from the oscillator sweep, 1 ns step, lock judged."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from alsring import measure, pll, spice

STEP = 1e-9
LENGTH = 5e-6
WINDOW = 1.5e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--corner", default=spice.environment_corner() or "tt",
                        choices=sorted(spice.CORNERS))
    parser.add_argument("--n", type=int, default=32, choices=[16, 20, 24, 28, 32])
    parser.add_argument("--length-us", type=float, default=LENGTH * 1e6,
                        help="run length; lock is judged over its last 1.5 us")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    length = args.length_us * 1e-6
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or
                   spice.ROOT / "build" / "runs" / f"loop-{args.corner}-n{args.n}")
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[args.corner][1])
    nsel = args.n // 4 - 4
    target = args.n * pll.FREF / 1e6
    began = time.monotonic()

    band, vtune, coarse, fine, gain = pll.choose_preset(args.corner, target, workdir / "sweep")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"kvco_per_v = {gain:.4f}")

    # the same start with the pump off shows where fb's edges fall
    probe_stop = 160e-9
    t, waves = pll.run_closed(band, nsel, vtune, 0.0, probe_stop, probe_stop, args.corner,
                              workdir / "align", "align")
    delay, first_fb = pll.align_reference(t, waves, vdd, STEP)

    # the pump's bias needs about 0.5 us after pump_en, so it is enabled from the start
    enable_at = 0.0

    t, waves = pll.run_closed(band, nsel, vtune, delay, enable_at, length, args.corner,
                              workdir / "closed", "closed")
    ref = pll.edges_of(t, waves["refclk"], vdd)
    fb = pll.edges_of(t, waves["fb"], vdd)
    start = length - min(WINDOW, length / 2)
    locked, spe, deviation, cycles = measure.lock_decision(ref, fb, start, length - 20e-9)
    first = measure.phase_errors(ref[ref > first_fb - 5e-9][:1], fb)[0]
    duty = measure.duty_cycle(t, waves["clk_out"], vdd / 2, start=length - 100e-9)
    power = -np.mean(waves["idd"][t > start]) * vdd * 1e3

    compared = ref[ref > first_fb - 5e-9]
    np.savetxt(workdir / "phase_error.txt",
               np.column_stack([compared, measure.phase_errors(compared, fb)]),
               header="refclk edge (s), fb minus refclk (s)")
    keep = slice(None, None, max(1, t.size // 4000))
    np.savetxt(workdir / "vtune.txt", np.column_stack([t[keep], waves["vtune"][keep]]),
               header="time (s), vtune (V)")
    print(f"step_ps = {first * 1e12:.1f}")
    print(f"locked = {int(locked)}")
    print(f"spe_ps = {spe * 1e12:.2f}")
    print(f"deviation_ps = {deviation * 1e12:.2f}")
    print(f"lock_cycles = {cycles}")
    print(f"duty_pct = {duty * 100:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"runtime_min = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
