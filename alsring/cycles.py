"""Ten reference cycles on transistors from lock: count, pull of both signs, and power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from alsring import measure, pll, spice

CYCLES = 10
OFFSET = 300e-12


def pull(errors, neutral):
    """Reduction of a phase error over the run, against the run started without one."""
    errors = np.asarray(errors, dtype=float)
    neutral = np.asarray(neutral, dtype=float)
    if errors.size < 2 or errors.shape != neutral.shape:
        raise measure.MeasureError("pull needs two equal edge-error lists of two or more")
    offset = errors - neutral
    return float(abs(offset[0]) - abs(offset[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ten reference cycles from lock")
    parser.add_argument("--corner", default=spice.environment_corner() or "tt",
                        choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or
                   spice.ROOT / "build" / "runs" / f"cycles-{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[args.corner][1])
    nsel, target = 4, 800.0

    band, vtune, _, _, gain = pll.choose_preset(args.corner, target, workdir / "sweep")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")

    # the pump's bias needs about 0.5 us after pump_en, so it is enabled from the start
    # and the ten cycles begin once it has come up
    probe_stop, settled = 420e-9, 300e-9
    t, waves = pll.run_closed(band, nsel, vtune, 0.0, probe_stop, probe_stop, args.corner,
                              workdir / "align", "align")
    errors, power, edges = {}, None, None
    delay, first_fb = pll.align_reference(t, waves, vdd, 0.0, after=settled)
    stop = first_fb + CYCLES / pll.FREF - 5e-9
    for name, lead in (("neutral", 0.0), ("lead", OFFSET), ("lag", -OFFSET)):
        # the reference moves by the offset at the first of the ten cycles
        tr, run = pll.run_closed(band, nsel, vtune, delay, 0.0, stop, args.corner,
                                 workdir / name, name, step_at=first_fb - 20e-9, step=-lead)
        ref = pll.edges_of(tr, run["refclk"], vdd)
        ref = ref[ref > first_fb - 5e-9][:CYCLES]
        fb = pll.edges_of(tr, run["fb"], vdd)
        if ref.size != CYCLES:
            raise measure.MeasureError(f"{name}: {ref.size} reference edges, not {CYCLES}")
        errors[name] = measure.phase_errors(ref, fb)
        if name == "neutral":
            span = (tr > ref[0]) & (tr <= ref[0] + CYCLES / pll.FREF)
            edges = np.count_nonzero((fb > ref[0] - 0.5 / pll.FREF) & (fb <= ref[-1] + 0.5 / pll.FREF))
            power = -np.mean(run["idd"][span]) * vdd * 1e3

    print(f"error_start_lead_ps = {(errors['lead'][0] - errors['neutral'][0]) * 1e12:.1f}")
    print(f"error_start_lag_ps = {(errors['lag'][0] - errors['neutral'][0]) * 1e12:.1f}")
    print(f"edges = {edges}")
    print(f"pull_lead_ps = {pull(errors['lead'], errors['neutral']) * 1e12:.2f}")
    print(f"pull_lag_ps = {pull(errors['lag'], errors['neutral']) * 1e12:.2f}")
    print(f"power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
