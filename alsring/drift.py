"""Lock through temperature and supply: the band the search keeps at one end of the range, held at the other."""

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
RESET_BAND = 0
NEAR = 0.05


class DriftError(RuntimeError):
    pass


def table_of(bands):
    """A band table: the window's bottom, middle and top for every band that was measured
    across it, NaN rows for the rest."""
    table = np.asarray(bands, dtype=float)
    if table.shape != (model.BANDS, 3):
        raise DriftError(f"a band table holds {model.BANDS} rows of three frequencies")
    measured = np.all(np.isfinite(table), axis=1)
    if not np.any(measured):
        raise DriftError("a band table holds no band measured across the window")
    if np.any(np.isfinite(table[:, [0, 2]]) & ~measured[:, None]):
        raise DriftError("a band's window ends were measured without its middle")
    rows = table[measured]
    if np.any(rows <= 0):
        raise DriftError("a band's frequency must be positive")
    if np.any(np.diff(rows, axis=1) <= 0):
        raise DriftError("a band's frequency must rise across the window")
    return table


def search_of(table, freqs=None):
    """The frequencies (MHz) that the search reads: measured at the preset voltage when given,
    else the table's middles."""
    values = table[:, 1] if freqs is None else np.asarray(freqs, dtype=float)
    if values.shape != (model.BANDS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DriftError(f"the search needs {model.BANDS} positive frequencies")
    return values


def row_of(table, band):
    row = table[band]
    if not np.all(np.isfinite(row)):
        raise DriftError(f"band {band} was not measured across the window")
    return row


def middle_row(levels, freqs):
    """A band's table row from three frequencies at any three control levels: the parabola
    through them, read at the window's bottom, middle and top."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.shape != (3,) or freqs.shape != (3,) or not np.all(np.isfinite(freqs)):
        raise DriftError("a band row needs three measured levels")
    if np.any(np.diff(levels) <= 0.05):
        raise DriftError(f"levels {levels} are not 50 mV apart in rising order")
    return np.polyval(np.polyfit(levels, freqs, 2), model.LEVELS)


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


def outcomes(freqs, n, fref):
    try:
        return sorted(model.middle_outcomes(freqs, n, fref))
    except model.ModelError as error:
        raise DriftError(str(error)) from None


def held(tables, pairs, searches=None, grades=GRADES, fref=pll.FREF):
    """Every band the search can return at each pair's first (supply, temperature), held at
    its second. One case a pair, grade and band."""
    found = []
    for start, end in pairs:
        try:
            first, second = table_of(tables[start]), table_of(tables[end])
        except KeyError as error:
            raise DriftError(f"no band table at {error}") from None
        if searches is not None and start not in searches:
            raise DriftError(f"no frequencies at the preset at {start}")
        freqs = search_of(first, None if searches is None else searches[start])
        for n in grades:
            target = n * fref
            for band in outcomes(freqs, n, fref):
                vtune = needed_vtune(row_of(second, band), target)
                found.append({"vdd": start[0], "start": start[1], "end": end[1],
                              "end_vdd": end[0], "n": n, "band": band,
                              "vtune": vtune, "margin": margin(vtune),
                              "kvco": gain_at(row_of(first, band), target)})
    if not found:
        raise DriftError("no case to judge")
    return found


def cases(tables, supplies=SUPPLIES, temps=TEMPS, grades=GRADES, fref=pll.FREF, searches=None):
    """Every band the search can return at one temperature, held at the other, same supply."""
    pairs = [((vdd, start), (vdd, end)) for vdd in supplies
             for start, end in ((temps[0], temps[1]), (temps[1], temps[0]))]
    return held(tables, pairs, searches, grades, fref)


def supply_cases(tables, supplies=SUPPLIES, temps=TEMPS, grades=GRADES, fref=pll.FREF,
                 searches=None):
    """Every band the search can return at one supply and temperature, held at the other
    supply and the other temperature."""
    pairs = [((vdd, temp), (other_vdd, other_temp))
             for vdd, other_vdd in ((supplies[0], supplies[1]), (supplies[1], supplies[0]))
             for temp, other_temp in ((temps[0], temps[1]), (temps[1], temps[0]))]
    return held(tables, pairs, searches, grades, fref)


def supply_term(tables, supplies=SUPPLIES, temps=TEMPS, grades=GRADES, fref=pll.FREF,
                searches=None):
    """The ring's supply term at each temperature, for every band the search can return at
    the upper supply: the vtune a held band needs more at the lower supply (V), that as a
    share of frequency through Kvco/f, and the frequency's sensitivity to vdda at fixed vtune
    (ppm/mV, positive when the ring runs faster at the upper supply)."""
    low, high = sorted(supplies)
    step_mv = (high - low) * 1e3
    terms = []
    for temp in temps:
        for case in held(tables, [((high, temp), (low, temp))], searches, grades, fref):
            upper = row_of(table_of(tables[(high, temp)]), case["band"])
            lower = row_of(table_of(tables[(low, temp)]), case["band"])
            start = needed_vtune(upper, case["n"] * fref)
            rise = case["vtune"] - start
            fast, slow = model.band_curve(upper)(start), model.band_curve(lower)(start)
            terms.append({"temp": temp, "n": case["n"], "band": case["band"], "vtune": start,
                          "rise": rise, "share": rise * case["kvco"],
                          "ppm_per_mv": (fast / slow - 1) / step_mv * 1e6, "kvco": case["kvco"]})
    return terms


def largest(items, key):
    """The item whose key is largest in size, the first of equals."""
    if not items:
        raise DriftError("nothing to compare")
    return max(items, key=lambda item: abs(item[key]))


def gain_at(row, target_hz):
    """Kvco/f (per volt) where the band locks, from its own curve."""
    try:
        vtune, kvco = model.lock_point(row, target_hz)
    except model.ModelError as error:
        raise DriftError(str(error)) from None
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
        largest_move = max(moves, key=abs)
        budget = 0.375 * min(case["kvco"] for case in kept) - 0.066
        result[vdd] = (largest_move, budget)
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


def place_name(vdd, temp):
    return f"{supply_name(vdd)}_{'m' if temp < 0 else ''}{abs(temp)}c"


def report(tables, searches=None, presets=None):
    if presets:
        for (vdd, temp), level in sorted(presets.items()):
            print(f"preset_{place_name(vdd, temp)}_v = {level:.4f}")

    found = cases(tables, searches=searches)
    for case in found:
        print(f"N {case['n']:2d} band {case['band']:2d} at {case['vdd']:.2f} V, kept at {case['start']:4d} C, "
              f"needs {case['vtune']:.3f} V at {case['end']:4d} C (margin {case['margin']:+.3f} V, "
              f"Kvco/f {case['kvco']:.3f} per volt where it locked)")
    bad = worst(found)
    print(f"worst case: N {bad['n']}, band {bad['band']}, {bad['start']} C to {bad['end']} C at "
          f"{bad['vdd']:.2f} V, needs {bad['vtune']:.3f} V")
    for vdd, (move, budget) in fixed_drift(tables, found).items():
        name = supply_name(vdd)
        print(f"drift_{name}_pct = {100 * move:.2f}")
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

    terms = supply_term(tables, searches=searches)
    for term in terms:
        print(f"N {term['n']:2d} band {term['band']:2d} at {term['temp']:4d} C: locks at "
              f"{term['vtune']:.3f} V at {max(SUPPLIES):.2f} V and needs {term['rise'] * 1e3:+.1f} mV "
              f"more at {min(SUPPLIES):.2f} V ({100 * term['share']:+.2f}% of frequency), "
              f"{term['ppm_per_mv']:+.0f} ppm/mV at fixed vtune")
    rise, share = largest(terms, "rise"), largest(terms, "share")
    sensitive = largest(terms, "ppm_per_mv")
    print(f"supply_term_v = {rise['rise']:.4f}")
    print(f"supply_term_pct = {100 * share['share']:.2f}")
    print(f"supply_ppm_per_mv = {sensitive['ppm_per_mv']:.1f}")

    crossed = supply_cases(tables, searches=searches)
    for case in crossed:
        print(f"N {case['n']:2d} band {case['band']:2d} kept at {case['vdd']:.2f} V and {case['start']:4d} C, "
              f"needs {case['vtune']:.3f} V at {case['end_vdd']:.2f} V and {case['end']:4d} C "
              f"(margin {case['margin']:+.3f} V)")
    across = worst(crossed)
    print(f"worst case across supply: N {across['n']}, band {across['band']}, kept at "
          f"{across['vdd']:.2f} V and {across['start']} C, needs {across['vtune']:.3f} V at "
          f"{across['end_vdd']:.2f} V and {across['end']} C")
    budget = 0.375 * min(case["kvco"] for case in crossed) - 0.066 - abs(share["share"])
    print(f"supply_budget_pct = {100 * budget:.2f}")
    print(f"supply_worst_n = {across['n']}")
    print(f"supply_worst_band = {across['band']}")
    print(f"supply_margin_v = {across['margin']:.4f}")
    return bad["margin"], across["margin"]


# measurement

def preset_deck():
    """The ring with preset high as the logic holds it from reset, its vpreset into the pump's
    switch and the filter, the pump off, DC."""
    lines = ["* alsring preset voltage at vc1", "vdd vdda 0 {vdd}", "vpreset preset 0 {vdd}",
             "vpumpen pump_en 0 0", "vhigh high 0 {vdd}"]
    lines += pll.level_sources("band", RESET_BAND, 4)
    lines += pll.level_sources("icp", model.NOMINAL_CODE, 4)
    lines.append("xvco vtune band3 band2 band1 band0 preset outp3 outp2 outp1 outp0 outn3 outn2 "
                 "outn1 outn0 vpreset vdda 0 vco")
    lines.append("xpump 0 high 0 high icp3 icp2 icp1 icp0 pump_en preset vpreset vctrl vc1 vdda 0 pump")
    lines.append("xfilter vctrl vc1 vtune vdda 0 filter")
    lines += [".control", "op", "let preset_vc1 = v(vc1)", "let preset_source = v(vpreset)",
              "let preset_vtune = v(vtune)", "print preset_vc1 preset_source preset_vtune",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_voltage(corner, workdir, vdd, temp):
    figures, _ = spice.run(preset_deck(), corner, ["vco", "pump", "filter"], workdir,
                           name="preset", vdd=vdd, temp=temp)
    return read_preset(figures)


def read_preset(figures):
    """vc1 with the preset applied, from the deck's printed figures; it must lie in the window."""
    if "preset_vc1" not in figures:
        raise DriftError("the preset deck printed no vc1")
    level = figures["preset_vc1"]
    if not pll.WINDOW[0] <= level <= pll.WINDOW[1]:
        raise DriftError(f"the preset puts vc1 at {level:.3f} V, outside the window")
    return level


def measure_tables(corner, workdir, grades=GRADES):
    """The preset voltage and every band at it, at both supplies and temperatures, then the
    window's ends for every band the search can return at any of them and for both end bands.

    With the preset within NEAR of the window's middle, a band's middle is read off the
    parabola through its ends and its frequency at the preset, so no band is swept at a
    fourth level. Further off, that parabola bends away from the band's own curve, so the
    middle is swept as well.
    """
    places = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPS]
    presets, searches = {}, {}
    for vdd, temp in places:
        folder = Path(workdir) / f"{supply_name(vdd)}-{temp}c"
        presets[(vdd, temp)] = preset_voltage(corner, folder / "preset", vdd, temp)
        points = [(band, presets[(vdd, temp)]) for band in range(model.BANDS)]
        searches[(vdd, temp)] = settle.sweep_points(corner, folder / "search", points, vdd=vdd,
                                                    temp=temp)

    kept = {0, model.BANDS - 1}
    for place in places:
        for n in grades:
            kept |= set(outcomes(searches[place], n, pll.FREF))
    bands = sorted(kept)

    tables = {}
    for vdd, temp in places:
        folder = Path(workdir) / f"{supply_name(vdd)}-{temp}c" / "ends"
        level = presets[(vdd, temp)]
        near = abs(level - pll.MIDDLE) <= NEAR
        levels = (pll.WINDOW[0], pll.WINDOW[1]) if near else model.LEVELS
        # one level at a time, so that the bias settles once a level
        points = [(band, value) for value in levels for band in bands]
        swept = settle.sweep_points(corner, folder, points, vdd=vdd, temp=temp)
        swept = swept.reshape(len(levels), len(bands))
        table = np.full((model.BANDS, 3), np.nan)
        for index, band in enumerate(bands):
            if near:
                table[band] = middle_row((pll.WINDOW[0], level, pll.WINDOW[1]),
                                         (swept[0, index], searches[(vdd, temp)][band], swept[1, index]))
            else:
                table[band] = swept[:, index]
        tables[(vdd, temp)] = table_of(table)
    return tables, searches, presets


def main(argv=None):
    parser = spice.bench_parser("bands held across temperature and supply, searched at the preset voltage")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"drift-{args.corner}")
    with record.log(args.log, args.corner, VIEW):
        began = time.monotonic()
        process, _, _, res, cap = spice.CORNERS[args.corner]
        print(f"This bench sets supply and temperature itself: {SUPPLIES[0]} and {SUPPLIES[1]} V, "
              f"{TEMPS[0]} and {TEMPS[1]} C, at the {process} process with {res} resistors and "
              f"{cap} capacitors. The search runs at the vc1 that the preset gives at each supply "
              f"and temperature, read from the ring and pump at DC with preset high.")
        try:
            report(*measure_tables(args.corner, workdir))
        except (DriftError, model.ModelError, settle.SettleError, spice.SpiceError) as error:
            print(f"drift bench failed: {error}")
            return 1
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
