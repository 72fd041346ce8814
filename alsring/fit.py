"""Block measurements at one corner: oscillator bands and the pump's window and leakage."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from alsring import pll, spice

LEVELS = (pll.WINDOW[0], pll.MIDDLE, pll.WINDOW[1])


def band_figures(freqs):
    """freqs[band] = (f at window bottom, middle, top) in MHz.

    Returns the slowest band's bottom, the fastest band's top, and the least overlap of
    adjacent bands as a share of the narrower span (percent).
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != 3 or freqs.shape[0] < 2:
        raise ValueError("band table must hold bottom, middle and top for two bands or more")
    low, high = freqs[:, 0], freqs[:, 2]
    if np.any(high <= low):
        raise ValueError("a band's frequency must rise across the window")
    overlaps = []
    for fast, slow in zip(range(len(freqs) - 1), range(1, len(freqs))):
        shared = min(high[fast], high[slow]) - max(low[fast], low[slow])
        narrower = min(high[fast] - low[fast], high[slow] - low[slow])
        overlaps.append(100.0 * shared / narrower)
    return float(low.min()), float(high.max()), float(min(overlaps))


def oscillator(corner, workdir):
    points = [(band, level) for band in range(16) for level in LEVELS]
    freqs = pll.sweep(points, corner, workdir, "bands").reshape(16, 3)
    np.savetxt(Path(workdir) / "bands.txt", freqs, fmt="%.2f",
               header="band rows 0..15; MHz at vtune 0.45, 0.825, 1.20 V")
    return freqs


def pump(corner, workdir):
    figures, _ = spice.run((spice.ROOT / "benches" / "pump.sp").read_text(), corner, [],
                           workdir, name="pump")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches behind the loop model")
    parser.add_argument("--corner", default=spice.environment_corner() or "tt",
                        choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or
                   spice.ROOT / "build" / "runs" / f"fit-{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)

    freqs = oscillator(args.corner, workdir / "vco")
    for band, (low, mid, high) in enumerate(freqs):
        print(f"band{band:02d}: {low:.1f} {mid:.1f} {high:.1f} MHz")
    fmin, fmax, overlap = band_figures(freqs)
    gain = (freqs[:, 2] - freqs[:, 0]) / (LEVELS[2] - LEVELS[0]) / freqs[:, 1]
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"kvco_min_per_v = {gain.min():.3f}")
    print(f"kvco_max_per_v = {gain.max():.3f}")

    figures = pump(args.corner, workdir / "pump")
    for key in ("mismatch_pct", "leak_na", "window_low_v", "window_high_v", "iup_ua", "idn_ua"):
        if key not in figures:
            print(f"pump bench gave no {key}", file=sys.stderr)
            return 1
        print(f"pump_{key} = {figures[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
