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
    ax.set_title("bands 0 (top) to 15 at each corner, extracted ring, fit bench")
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
    top.set_title("loop bench, 1 ns step, N = 32, tt, extracted ring and schematic blocks", fontsize=10)
    bottom.plot(vtune[:, 0] * 1e6, vtune[:, 1])
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


def loop_gain(param_files, out):
    """Sampled open-loop gain and phase at N = 16 and 32, one curve per parameter file."""
    from alsring import model

    freq = np.geomspace(1e4, 12.4e6, 300)
    fig, axes = plt.subplots(2, 2, figsize=(7, 5), dpi=80, sharex=True)
    for path in param_files:
        params = model.Params.load(path)
        path = Path(path)
        # a fit run's own parameter file is named for its run folder's corner
        if path.stem.startswith("params"):
            label = path.parent.name.replace("fit-", "")
        else:
            label = path.stem.replace("loop_", "").replace("nominal", "tt")
        for column, n in enumerate((16, 32)):
            locked, band = model.locked_params(params, n)
            locked = model.table_pump(locked, n)
            gain = model.open_loop(locked, freq)
            phase = np.degrees(np.unwrap(np.angle(gain)))
            phase -= 360 * np.round((phase[0] + 180) / 360)
            unity, margin = model.margins(locked)
            line, = axes[0, column].semilogx(freq, 20 * np.log10(np.abs(gain)),
                                             label=f"{label}, band {band}")
            axes[1, column].semilogx(freq, phase, color=line.get_color())
            axes[1, column].plot(unity, margin - 180, "o", color=line.get_color())
    for column, n in enumerate((16, 32)):
        axes[0, column].axhline(0, color="0.6", linewidth=0.8)
        axes[1, column].axhline(-180, color="0.6", linewidth=0.8)
        axes[0, column].set_title(f"N = {n}, model fitted on the extracted ring", fontsize=10)
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(fontsize=8)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="README plots from recorded runs")
    parser.add_argument("--bands", nargs="*", default=[])
    parser.add_argument("--loop", default=None)
    parser.add_argument("--loop-params", nargs="*", default=[])
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.bands:
        tuning(args.bands, out / "tuning.png")
    if args.loop:
        lock(args.loop, out / "lock.png")
    if args.loop_params:
        loop_gain(args.loop_params, out / "loop_gain.png")


if __name__ == "__main__":
    main()
