"""Lock through temperature: the band the search keeps at one end of the range, held at the other."""

import sys
import time
from pathlib import Path

import numpy as np

from alsring import model, pll, record, settle, spice

SUPPLIES = (1.71, 1.89)
TEMPS = (-20, 105)
GRADES = (16, 20, 24, 28, 32)
TOP_MHZ = 800.0
BOTTOM_MHZ = 400.0
VIEW = "extracted ring, supply and temperature set by the bench"


class DriftError(RuntimeError):
    pass


def table_of(bands):
    """A band table: every band's middle, and the window's ends where they were measured
    (NaN where not)."""
    table = np.asarray(bands, dtype=float)
    if table.shape != (model.BANDS, 3):
        raise DriftError(f"a band table holds {model.BANDS} rows of three frequencies")
    if not np.all(np.isfinite(table[:, 1])) or np.any(table[:, 1] <= 0):
        raise DriftError("every band's middle frequency must be measured")
    measured = np.isfinite(table[:, 0]) & np.isfinite(table[:, 2])
    rows = table[measured]
    if np.any(np.diff(rows, axis=1) <= 0):
        raise DriftError("a band's frequency must rise across the window")
    return table


def row_of(table, band):
    row = table[band]
    if not np.all(np.isfinite(row)):
        raise DriftError(f"band {band} was not measured across the window")
    return row


def needed_vtune(row, target_hz):
    """Control voltage at which a band runs at target_hz, on the model's band curve.

    Outside the window the curve follows its end tangents, so a band that falls short
    gives a voltage beyond the window's edge and a negative margin.
    """
    curve = model.band_curve(row)
    grid = np.linspace(-1.0, 3.0, 801)
    values = np.array([curve(v) for v in grid])
    if np.any(np.diff(values) < 0):
        raise DriftError(f"band {row} is not monotonic in vtune")
    if not values[0] <= target_hz <= values[-1]:
        raise DriftError(f"band {row} cannot reach {target_hz / 1e6:.1f} MHz")
    low, high = grid[0], grid[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def margin(vtune):
    """Distance from the nearer window edge, negative outside the window."""
    return min(vtune - pll.WINDOW[0], pll.WINDOW[1] - vtune)


def cases(tables, supplies=SUPPLIES, temps=TEMPS, grades=GRADES, fref=pll.FREF):
    """Every band the search can return at one temperature, held at the other.

    tables[(vdd, temp)] is the band table there. One case a supply, direction, grade and band.
    """
    found = []
    for vdd in supplies:
        for start, end in ((temps[0], temps[1]), (temps[1], temps[0])):
            try:
                first, second = table_of(tables[(vdd, start)]), table_of(tables[(vdd, end)])
            except KeyError as error:
                raise DriftError(f"no band table at {error}") from None
            for n in grades:
                target = n * fref
                for band in sorted(model.middle_outcomes(first[:, 1], n, fref)):
                    vtune = needed_vtune(row_of(second, band), target)
                    found.append({"vdd": vdd, "start": start, "end": end, "n": n, "band": band,
                                  "vtune": vtune, "margin": margin(vtune),
                                  "kvco": gain_at(row_of(first, band), target)})
    if not found:
        raise DriftError("no case to judge")
    return found


def gain_at(row, target_hz):
    """Kvco/f (per volt) where the band locks, from its own curve."""
    vtune, kvco = model.lock_point(row, target_hz)
    return kvco / target_hz


def worst(found):
    return min(found, key=lambda case: case["margin"])


def fixed_drift(tables, found, supplies=SUPPLIES, temps=TEMPS):
    """Per supply: the largest change of a kept band from cold to hot at fixed vtune (share),
    at the vtune where it locks cold, and the budget 0.375*Kvco/f - 6.6% at the least gain."""
    result = {}
    for vdd in supplies:
        cold, hot = table_of(tables[(vdd, temps[0])]), table_of(tables[(vdd, temps[1])])
        kept = [case for case in found if case["vdd"] == vdd]
        if not kept:
            raise DriftError(f"no kept band at {vdd} V")
        moves = []
        for case in kept:
            level = min(max(case["vtune"], pll.WINDOW[0]), pll.WINDOW[1])
            band = case["band"]
            moves.append(model.band_curve(row_of(hot, band))(level)
                         / model.band_curve(row_of(cold, band))(level) - 1)
        largest = max(moves, key=abs)
        budget = 0.375 * min(case["kvco"] for case in kept) - 0.066
        result[vdd] = (largest, budget)
    return result


def end_reach(tables):
    """The fastest band's least top and the slowest band's greatest bottom over every table."""
    checked = {key: table_of(table) for key, table in tables.items()}
    if not checked:
        raise DriftError("no band table")
    top = min(row_of(table, 0)[2] for table in checked.values())
    bottom = max(row_of(table, model.BANDS - 1)[0] for table in checked.values())
    return top, bottom


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def report(tables):
    found = cases(tables)
    for case in found:
        print(f"N {case['n']:2d} band {case['band']:2d} at {case['vdd']:.2f} V, kept at {case['start']:4d} C, "
              f"needs {case['vtune']:.3f} V at {case['end']:4d} C (margin {case['margin']:+.3f} V, "
              f"Kvco/f {case['kvco']:.3f} per volt where it locked)")
    bad = worst(found)
    print(f"worst case: N {bad['n']}, band {bad['band']}, {bad['start']} C to {bad['end']} C at "
          f"{bad['vdd']:.2f} V, needs {bad['vtune']:.3f} V")
    for vdd, (largest, budget) in fixed_drift(tables, found).items():
        name = supply_name(vdd)
        print(f"drift_{name}_pct = {100 * largest:.2f}")
        print(f"drift_budget_{name}_pct = {100 * budget:.2f}")
    for (vdd, temp), table in sorted(tables.items()):
        print(f"at {vdd:.2f} V and {temp} C: band 0 reaches {row_of(table, 0)[2]:.1f} MHz at 1.20 V, "
              f"band 15 {row_of(table, model.BANDS - 1)[0]:.1f} MHz at 0.45 V")
    top, bottom = end_reach(tables)
    print(f"reach_top_mhz = {top:.1f}")
    print(f"reach_bottom_mhz = {bottom:.1f}")
    print(f"drift_worst_n = {bad['n']}")
    print(f"drift_worst_band = {bad['band']}")
    print(f"margin_v = {bad['margin']:.4f}")
    return bad["margin"]


def measure_tables(corner, workdir, grades=GRADES):
    """Every band's middle at both temperatures, then the window's ends for the bands that
    the search can return at either temperature and for both end bands."""
    tables = {}
    for vdd in SUPPLIES:
        middles = {}
        for temp in TEMPS:
            folder = Path(workdir) / f"{supply_name(vdd)}-{temp}c" / "middles"
            points = [(band, pll.MIDDLE) for band in range(model.BANDS)]
            middles[temp] = settle.sweep_points(corner, folder, points, vdd=vdd, temp=temp)
        kept = {0, model.BANDS - 1}
        for temp in TEMPS:
            for n in grades:
                kept |= model.middle_outcomes(middles[temp], n)
        for temp in TEMPS:
            folder = Path(workdir) / f"{supply_name(vdd)}-{temp}c" / "ends"
            # one level at a time, so that the bias settles once a level
            bands = sorted(kept)
            points = [(band, level) for level in pll.WINDOW for band in bands]
            ends = settle.sweep_points(corner, folder, points, vdd=vdd, temp=temp)
            table = np.full((model.BANDS, 3), np.nan)
            table[:, 1] = middles[temp]
            table[bands, 0] = ends[:len(bands)]
            table[bands, 2] = ends[len(bands):]
            tables[(vdd, temp)] = table_of(table)
    return tables


def main(argv=None):
    parser = spice.bench_parser("bands held from one end of the temperature range to the other")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"drift-{args.corner}")
    with record.log(args.log, args.corner, VIEW):
        began = time.monotonic()
        process, _, _, res, cap = spice.CORNERS[args.corner]
        print(f"This bench sets supply and temperature itself: {SUPPLIES[0]} and {SUPPLIES[1]} V, "
              f"{TEMPS[0]} and {TEMPS[1]} C, at the {process} process with {res} resistors and "
              f"{cap} capacitors.")
        try:
            report(measure_tables(args.corner, workdir))
        except (DriftError, model.ModelError, settle.SettleError) as error:
            print(f"drift bench failed: {error}")
            return 1
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
