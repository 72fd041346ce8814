"""Plots for the README from recorded runs."""

import argparse
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LEVELS = (0.45, 0.825, 1.20)


def tuning(bands_files, out):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for path, style in zip(bands_files, ("-", "--", ":")):
        freqs = np.loadtxt(path)
        corner = Path(path).parent.parent.name.replace("fit-", "")
        for band, row in enumerate(freqs):
            ax.plot(LEVELS, row, style, color=plt.cm.viridis(band / 15),
                    label=corner if band == 0 else None)
    ax.axhspan(400, 800, color="0.9", zorder=0)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("bands 0 (top) to 15, schematic, fit bench at each corner")
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


def lock(run_dir, out):
    run_dir = Path(run_dir)
    edges = np.loadtxt(run_dir / "phase_error.txt")
    vtune = np.loadtxt(run_dir / "vtune.txt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    top.plot(edges[:, 0] * 1e6, edges[:, 1] * 1e12, ".-")
    top.set_ylabel("fb minus refclk (ps)")
    top.set_title("loop bench, 1 ns step, N = 32, tt, schematic")
    bottom.plot(vtune[:, 0] * 1e6, vtune[:, 1])
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="README plots from recorded runs")
    parser.add_argument("--bands", nargs="*", default=[])
    parser.add_argument("--loop", default=None)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.bands:
        tuning(args.bands, out / "tuning.png")
    if args.loop:
        lock(args.loop, out / "lock.png")


if __name__ == "__main__":
    main()
