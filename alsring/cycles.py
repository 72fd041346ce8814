"""Ten reference cycles on transistors from lock: count, pull of both signs, and power."""

import sys
import time

import numpy as np

from alsring import measure, pll, record, spice

CYCLES = 10
OFFSET = 300e-12
NEUTRAL = 1
# output frequency against the counter's select: 400 MHz is N = 16, 800 MHz is N = 32
NSEL = {800: 4, 400: 0}
BIAS = ("v(xpll.xpump.nbias)", "v(xpll.xpump.pbias)")


def pull(errors, neutral):
    """Reduction of a phase error over the run, against the neutral error (a value, or one a cycle)."""
    errors = np.asarray(errors, dtype=float)
    neutral = np.asarray(neutral, dtype=float)
    if neutral.ndim == 0:
        neutral = np.full(errors.shape, float(neutral))
    if errors.ndim != 1 or errors.size < 2 or errors.shape != neutral.shape:
        raise measure.MeasureError("pull needs two equal edge-error lists of two or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(neutral))):
        raise measure.MeasureError("pull input holds a non-finite value")
    offset = errors - neutral
    return float(abs(offset[0]) - abs(offset[-1]))


def edge_count(ref, fb, period=1 / pll.FREF):
    """fb edges in the reference cycles of ref, each cycle centred on its reference edge."""
    ref = measure.edge_list(ref, "reference edges")
    fb = measure.edge_list(fb, "feedback edges")
    if ref.size < 2:
        raise measure.MeasureError("edge count needs two reference edges")
    return int(np.count_nonzero((fb >= ref[0] - period / 2) & (fb < ref[-1] + period / 2)))


def count_figure(counts, n):
    """The count farthest from n, so the figure is n only when every period holds n."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise measure.MeasureError("count figure needs one count or more")
    return int(counts[np.argmax(np.abs(counts - n))])


def power_mw(t, idd, vdd, start, stop):
    """Supply power over [start, stop] in mW; idd is the current into the supply source."""
    return -measure.average(t, idd, start, stop) * vdd * 1e3


def main(argv=None):
    parser = spice.bench_parser("ten reference cycles from lock")
    parser.add_argument("--mhz", type=int, default=800, choices=sorted(NSEL, reverse=True),
                        help="output frequency: 800 (N = 32) or 400 (N = 16)")
    args = parser.parse_args(argv)
    name = "cycles" if args.mhz == 800 else f"cycles{args.mhz}"
    workdir = spice.bench_folder(args.dir, f"{name}-{args.corner}")
    with record.log(args.log, args.corner, spice.VIEW):
        return cycles(args.corner, workdir, args.mhz)


def cycles(corner, workdir, mhz=800):
    began = time.monotonic()
    vdd = pll.spice_vdd(corner)
    nsel = NSEL[mhz]
    target = 4 * (nsel + 4) * pll.FREF / 1e6
    period = 1 / pll.FREF

    band, vtune, _, _, gain = pll.choose_preset(corner, target, workdir / "sweep")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")

    # open runs put the clock on target and give fb's first edges there
    vtune, start = pll.start_in_lock(band, nsel, vtune, gain, corner, workdir / "start")
    print(f"lock_vtune_v = {vtune:.4f}")
    print(f"open_clock_mhz = {start['freq'] / 1e6:.3f}")

    # one run: a neutral cycle, the reference ahead by 300 ps for ten cycles, then behind for ten
    dummies = start["fb"].size - 1
    lead_at, lag_at = dummies + NEUTRAL, dummies + NEUTRAL + CYCLES
    compared = NEUTRAL + 2 * CYCLES
    starts = pll.locked_reference(start["fb"], start["ref_delay"], compared - 1,
                                  steps={lead_at: -OFFSET, lag_at: OFFSET})
    stop = starts[-1] + start["ref_delay"] + 3e-9

    # The pump is enabled in the operating point, so its bias is up from time zero; the
    # bias drift over the run is printed to show it holds.
    t, run = pll.run_closed(band, nsel, vtune, 0.0, 0.0, stop, corner, workdir / "lock", "lock",
                            reference=pll.reference_pwl(starts), probes=BIAS)
    ref = pll.edges_of(t, run["refclk"], vdd)
    fb = pll.edges_of(t, run["fb"], vdd)
    clock = pll.edges_of(t, run["clk_out"], vdd)
    if ref.size != starts.size:
        raise measure.MeasureError(f"{ref.size} reference edges, not {starts.size}")
    ref = ref[dummies:]
    errors = measure.phase_errors(ref, fb)
    if np.any(np.abs(errors) > period / 4):
        raise measure.MeasureError(f"fb strayed from the reference: {np.abs(errors).max() * 1e9:.2f} ns")
    np.savetxt(workdir / "phase_error.txt", np.column_stack([ref, errors]),
               header="refclk edge (s), fb minus refclk (s); lead step at cycle "
                      f"{NEUTRAL}, lag step at cycle {NEUTRAL + CYCLES}")

    lead = errors[NEUTRAL:NEUTRAL + CYCLES]
    lag = errors[NEUTRAL + CYCLES:]
    # neutral error of each step from the cycle just before it
    lead_neutral, lag_neutral = errors[NEUTRAL - 1], errors[NEUTRAL + CYCLES - 1]
    counts = measure.edges_per_period(fb, clock, ref[0] - period / 2, ref[-1] + period / 2)
    bias = max(float(np.max(np.abs(run[name] - run[name][0]))) for name in BIAS)

    print(f"enable_wait_ns = {ref[0] * 1e9:.1f}")
    print(f"pump_bias_drift_mv = {bias * 1e3:.2f}")
    print(f"error_first_ps = {errors[0] * 1e12:.1f}")
    print(f"error_start_lead_ps = {(lead[0] - lead_neutral) * 1e12:.1f}")
    print(f"error_start_lag_ps = {(lag[0] - lag_neutral) * 1e12:.1f}")
    print(f"edges = {edge_count(ref[:CYCLES], fb, period)}")
    print(f"clk_edges_per_fb = {count_figure(counts, 4 * (nsel + 4))}")
    print(f"pull_lead_ps = {pull(lead, lead_neutral) * 1e12:.2f}")
    print(f"pull_lag_ps = {pull(lag, lag_neutral) * 1e12:.2f}")
    print(f"power_mw = {power_mw(t, run['idd'], vdd, ref[0], ref[0] + CYCLES * period):.3f}")
    record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
