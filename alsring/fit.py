"""Block measurements at one corner, the loop model fitted from them, and the reference spur."""

import sys
import time
from pathlib import Path

import numpy as np

from alsring import crossings, pll, record, spice

LEVELS = (pll.WINDOW[0], pll.MIDDLE, pll.WINDOW[1])
GRADES = (16, 20, 24, 28, 32)


class FitError(RuntimeError):
    pass


def band_figures(freqs):
    """freqs[band] = (f at window bottom, middle, top) in MHz.

    Returns the slowest band's bottom, the fastest band's top, and the least overlap of
    adjacent bands as a share of the narrower span (percent).
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != 3 or freqs.shape[0] < 2:
        raise ValueError("band table must hold bottom, middle and top for two bands or more")
    if not np.all(np.isfinite(freqs)):
        raise ValueError("band table holds a non-finite value")
    low, high = freqs[:, 0], freqs[:, 2]
    if np.any(high <= low):
        raise ValueError("a band's frequency must rise across the window")
    overlaps = []
    for fast, slow in zip(range(len(freqs) - 1), range(1, len(freqs))):
        shared = min(high[fast], high[slow]) - max(low[fast], low[slow])
        narrower = min(high[fast] - low[fast], high[slow] - low[slow])
        overlaps.append(100.0 * shared / narrower)
    return float(low.min()), float(high.max()), float(min(overlaps))


def oscillator(corner, workdir, conditions=None):
    from alsring import settle
    return settle.band_table(corner, workdir, conditions=conditions)


def deck_figures(bench, corner, workdir, wanted, conditions=None):
    figures, _ = spice.run((spice.ROOT / "benches" / f"{bench}.sp").read_text(), corner, [],
                           workdir, name=bench, **(conditions or {}))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise FitError(f"{bench} bench gave no {', '.join(missing)}")
    return figures


def base_params(model, figures, bands, fref=pll.FREF):
    """Model parameters from the block figures, before a grade and band are chosen."""
    iup = figures["pump_iup_ua"] * 1e-6
    idn = figures["pump_idn_ua"] * 1e-6
    return model.Params(
        fref=fref, icp=iup, mismatch=(idn - iup) / iup,
        leak=figures["pump_leak_na"] * 1e-9,
        r2=figures["r2_ohm"], c1=figures["c1_f"], c2=figures["c2_f"],
        r3=figures["r3_ohm"], c3=figures["c3_f"],
        overlap=figures["pfd_overlap_ps"] * 1e-12,
        bands=[[float(f) for f in row] for row in bands])


def main(argv=None):
    parser = spice.bench_parser("block benches behind the loop model")
    parser.add_argument("--crossing", choices=crossings.CORNER_CASES, default=None,
                        help="run at this crossing of supply, temperature and passives; "
                             "its transistor corner replaces --corner")
    parser.add_argument("--vdd", type=float, default=None, help="supply in place of the corner's or crossing's")
    parser.add_argument("--temp", type=float, default=None, help="temperature in place of the corner's or crossing's")
    args = parser.parse_args(argv)
    corner, conditions, view = args.corner, {}, f"{spice.VIEW}, model from their figures"
    if args.crossing:
        corner, conditions = crossings.conditions(args.crossing)
        view = f"{view}, crossing {args.crossing} ({crossings.CASES[args.crossing].about})"
    for name in ("vdd", "temp"):
        if getattr(args, name) is not None:
            conditions[name] = getattr(args, name)
            view = f"{view}, {name} {getattr(args, name):g}"
    workdir = spice.bench_folder(args.dir, f"fit-{args.crossing or corner}")
    with record.log(args.log, corner, view):
        return fit(corner, workdir, conditions)


def loop_loads(corner, workdir, params, band, conditions=None):
    """params with C2 and C3 as the loop loads them at its lock point: the idle pump on vctrl and
    the ring's tuning input on vtune, in the band it locks in."""
    from alsring import settle
    values = settle.block_values(corner, workdir, params.vtune0, conditions, band=band)
    return params.replace(c2=values["c2"], c3=values["c3"])


def closed_start(base, workdir, grades=(16, 32), loads=None):
    """Cold start at each grade in Icarus; prints one line a run and the worst lock_us.

    loads maps a grade to parameters whose C2 and C3 the model takes at that grade.
    """
    loads = loads or {}

    def grade(n):
        if n not in loads:
            return base.replace(n=n)
        return base.replace(n=n, c2=loads[n].c2, c3=loads[n].c3)

    try:
        from alsring import cosim
    except ImportError as error:
        raise FitError(f"the closed cold start needs cocotb ({error})") from None
    try:
        simulator = cosim.Simulator(workdir)
        results = {n: simulator.run(f"cold-n{n}", "alsring.rtl:cold_start",
                                    params=cosim.params_dict(grade(n)), n=n)
                   for n in grades}
    except cosim.CosimError as error:
        raise FitError(str(error)) from None
    worst = []
    for n, result in results.items():
        figures = result["figures"]
        lock = figures["lock_us"]
        state = f"locked in {lock:.2f} us" if lock is not None else "not locked"
        print(f"closed start at N {n}: {state}, band {figures['band']} "
              f"(model's search {figures['model band']}), duty code {figures['duty']}")
        worst.append(lock)
    if None in worst:
        print("lock_us is not printed: a closed start did not lock")
        return None
    print(f"lock_us = {max(worst):.2f}")
    return max(worst)


def jitter_estimate(corner, workdir, params):
    from alsring import jitter, measure, model
    try:
        locked, band = model.locked_params(params, jitter.GRADE)
        figures = jitter.estimate(corner, workdir, locked, band, locked.vtune0)
    except (jitter.JitterError, spice.SpiceError, measure.MeasureError, model.ModelError) as error:
        raise FitError(f"jitter estimate failed: {error}") from None
    jitter.report(figures, locked)
    return figures


def fit(corner, workdir, conditions=None):
    from alsring import dividers, model, settle

    conditions = dict(conditions or {})
    began = time.monotonic()
    record.plan("fit", log_name=f"fit-{corner}", corner=corner, grades="16 to 32")
    figures = {}

    # oscillator bands
    freqs = oscillator(corner, workdir / "vco", conditions)
    for band, (low, mid, high) in enumerate(freqs):
        print(f"band{band:02d}: {low:.1f} {mid:.1f} {high:.1f} MHz")
    fmin, fmax, overlap = band_figures(freqs)
    gain = (freqs[:, 2] - freqs[:, 0]) / (LEVELS[2] - LEVELS[0]) / freqs[:, 1]
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"kvco_min_per_v = {gain.min():.3f}")
    print(f"kvco_max_per_v = {gain.max():.3f}")
    record.stage("oscillator bands")

    # the fastest band at the top of the window, where the tails have least room
    top = deck_figures("vco", corner, workdir / "vco-top", ("freq_mhz", "tail_min_v", "tail_margin_v"),
                       conditions)
    print(f"top_freq_mhz = {top['freq_mhz']:.1f}")
    print(f"tail_min_v = {top['tail_min_v']:.4f}")
    print(f"tail_margin_v = {top['tail_margin_v']:.4f}")
    record.stage("fastest band at the top")

    # pump, filter and detector
    pump = deck_figures("pump", corner, workdir / "pump",
                        ("mismatch_pct", "leak_na", "window_low_v", "window_high_v", "iup_ua", "idn_ua"),
                        conditions)
    for key in ("mismatch_pct", "leak_na", "window_low_v", "window_high_v", "iup_ua", "idn_ua"):
        figures[f"pump_{key}"] = pump[key]
        print(f"pump_{key} = {pump[key]:.4g}")
    rc = deck_figures("filter", corner, workdir / "filter", ("r2_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"),
                      conditions)
    for key in ("r2_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"):
        figures[key] = rc[key]
        print(f"{key} = {rc[key]:.4g}")
    print(f"third_pole_mhz = {1e-6 / (2 * np.pi * rc['r3_ohm'] * rc['c3_f']):.2f}")
    detector = deck_figures("pfd", corner, workdir / "pfd", ("overlap_ps",), conditions)
    figures["pfd_overlap_ps"] = detector["overlap_ps"]
    print(f"pfd_overlap_ps = {detector['overlap_ps']:.1f}")
    record.stage("pump, filter and detector")

    # dividers at every code
    divided = dividers.check(corner, workdir / "dividers", top_mhz=fmax, **conditions)
    for key in sorted(divided):
        print(f"{key} = {divided[key]:g}")
    if "div_codes_ok" not in divided:
        raise FitError("divider check gave no div_codes_ok")
    dividers_ok = {n: divided.get(f"div_n{n}") == n for n in GRADES}
    record.stage("dividers")

    # model at every grade, in the band the search picks, with the filter loaded as in the loop
    base = base_params(model, figures, freqs)
    params = {}
    for n in GRADES:
        params[n], band = model.locked_params(base, n)
        params[n] = loop_loads(corner, workdir / f"loads-n{n}", params[n], band, conditions)
        print(f"search_band_n{n} = {band}")
        print(f"lock_vtune_n{n}_v = {params[n].vtune0:.3f}")
        print(f"kvco_n{n}_per_v = {params[n].kvco / params[n].f0:.3f}")
        print(f"c2_loaded_n{n}_f = {params[n].c2:.4g}")
        print(f"c3_loaded_n{n}_f = {params[n].c3:.4g}")
        print(f"third_pole_n{n}_mhz = {1e-6 / (2 * np.pi * params[n].r3 * params[n].c3):.2f}")
        params[n].save(workdir / f"params-n{n}.toml")
    for n in (16, 32):
        crossover, margin = model.margins(model.table_pump(params[n], n))
        print(f"bw{n}_mhz = {crossover / 1e6:.3f}")
        print(f"pm{n}_deg = {margin:.2f}")
    print(f"n_reachable = {model.n_reachable(freqs, dividers_ok)}")
    record.stage("model")

    # cold start with the model closed around the logic, on these bands
    closed_start(base, workdir / "logic", loads={n: params[n] for n in GRADES})
    record.stage("closed start")

    # phase noise and jitter at 800 MHz, the typical corner's row
    if corner == "tt" and not conditions:
        jitter_estimate(corner, workdir / "jitter", params[32])
        record.stage("jitter")

    # reference spur at 800 MHz
    spur = settle.spur(corner, workdir / "spur", bands=freqs, conditions=conditions)
    if "spur_dbc" not in spur:
        raise FitError("spur run gave no spur_dbc")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    record.stage("spur")
    record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
