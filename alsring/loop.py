"""Whole-transistor loop bench: preset from the oscillator sweep, 1 ns step, lock judged."""

import sys
import time

import numpy as np

from alsring import measure, model, pll, record, spice

STEP = 1e-9
LENGTH = 4e-6
WINDOW = 1.5e-6
SETTLED_MV_PER_US = 0.05
FREQUENCY_TOLERANCE = 1e-3


def static_error_figure(spe, slope_mv_per_us):
    """The static phase error's figure name and value (ps), given vtune's slope (mV/us).

    An unsettled run prints its error under another name, so the spe_ps row fails as
    missing rather than passing on a figure that is still moving.
    """
    if not (np.isfinite(spe) and np.isfinite(slope_mv_per_us)):
        raise measure.MeasureError("static error and slope must be finite")
    if abs(slope_mv_per_us) <= SETTLED_MV_PER_US:
        return "spe_ps", spe * 1e12
    return "spe_unsettled_ps", spe * 1e12


def model_response(params_path, n, kvco, f0, vtune0, error0, cycles):
    """The model's phase errors after the same step, or None with a reason when it can't run."""
    if params_path:
        params = model.Params.load(params_path)
        if params.n != n:
            return None, f"{params_path} is for N = {params.n}, not {n}"
    else:
        # nominal blocks, with the oscillator gain and lock point that this run measured
        params = model.Params(n=n, kvco=kvco, f0=f0, vtune0=vtune0)
    return model.step_response(model.table_pump(params, n), error0, cycles), None


def main(argv=None):
    parser = spice.bench_parser("closed loop on transistors")
    parser.add_argument("--n", type=int, default=32, choices=[16, 20, 24, 28, 32])
    parser.add_argument("--length-us", type=float, default=LENGTH * 1e6,
                        help="run length; lock is judged over its last 1.5 us")
    parser.add_argument("--params", default=None,
                        help="model parameters (TOML) to compare with; default nominal blocks")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"loop-{args.corner}-n{args.n}")
    with record.log(args.log, args.corner, spice.VIEW):
        return loop(args.corner, args.n, args.length_us * 1e-6, workdir, args.params)


def loop(corner, n, length, workdir, params_path=None):
    began = time.monotonic()
    record.plan("loop", log_name=f"loop-{corner}-n{n}", corner=corner, n=n, stop=length)
    vdd = pll.spice_vdd(corner)
    nsel = n // 4 - 4
    target = n * pll.FREF

    band, vtune, _, _, gain = pll.choose_preset(corner, target / 1e6, workdir / "sweep")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"kvco_per_v = {gain:.4f}")
    record.stage("preset")

    # open runs put the clock on target, so the run starts in lock but for the step
    vtune, start = pll.start_in_lock(band, nsel, vtune, gain, corner, workdir / "start")
    print(f"lock_vtune_v = {vtune:.4f}")
    print(f"open_clock_mhz = {start['freq'] / 1e6:.3f}")
    record.stage("open start")
    dummies = start["fb"].size - 1
    cycles = int((length - start["fb"][-1] - 10e-9) * pll.FREF)
    starts = pll.locked_reference(start["fb"], start["ref_delay"], cycles, first_error=STEP)

    # the pump is enabled in the operating point, so its bias is up from time zero
    t, waves = pll.run_closed(band, nsel, vtune, 0.0, 0.0, length, corner, workdir / "closed", "closed",
                              reference=pll.reference_pwl(starts))
    record.stage("closed loop")
    ref = pll.edges_of(t, waves["refclk"], vdd)[dummies:]
    fb = pll.edges_of(t, waves["fb"], vdd)
    clock = pll.edges_of(t, waves["clk_out"], vdd)
    errors = measure.phase_errors(ref, fb)
    np.savetxt(workdir / "phase_error.txt", np.column_stack([ref, errors]),
               header="refclk edge (s), fb minus refclk (s)")
    keep = slice(None, None, max(1, t.size // 4000))
    np.savetxt(workdir / "vtune.txt", np.column_stack([t[keep], waves["vtune"][keep]]),
               header="time (s), vtune (V)")

    # lock over the last 1.5 us: steady phase, one fb edge a cycle, clk_out on frequency
    start_window = length - min(WINDOW, length / 2)
    stop_window = length - 20e-9
    locked, spe, deviation, lock_cycles, clock_freq, clock_error = measure.loop_lock(
        ref, fb, clock, start_window, stop_window, target, frequency_tolerance=FREQUENCY_TOLERANCE)
    slope = measure.slope(t, waves["vtune"], start_window, stop_window) * 1e-3
    duty = measure.duty_cycle(t, waves["clk_out"], vdd / 2, start=length - 100e-9)
    power = -measure.average(t, waves["idd"], start_window, stop_window) * vdd * 1e3

    print(f"step_ps = {errors[0] * 1e12:.1f}")
    print(f"locked = {int(locked)}")
    print(f"vtune_slope_mv_per_us = {slope:.4f}")
    name, value = static_error_figure(spe, slope)
    print(f"{name} = {value:.2f}")
    print(f"deviation_ps = {deviation * 1e12:.2f}")
    print(f"lock_cycles = {lock_cycles}")
    print(f"clk_mhz = {clock_freq / 1e6:.3f}")
    print(f"clk_error_ppm = {clock_error * 1e6:.0f}")
    print(f"duty_pct = {duty * 100:.2f}")
    print(f"power_mw = {power:.3f}")

    compared = errors[ref < start_window]
    response, reason = model_response(params_path, n, gain * target, target, vtune, errors[0],
                                      compared.size)
    if response is None:
        print(f"agree_pct not measured: {reason}", file=sys.stderr)
    else:
        np.savetxt(workdir / "agreement.txt", np.column_stack([compared, response]),
                   header="phase error at each reference edge (s): transistors, model")
        print(f"agree_pct = {measure.agreement(response, compared):.2f}")
    record.stage("model comparison")

    record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
