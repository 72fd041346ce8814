"""Bias start-up: vdda ramped from 0 with the preset held, the ring's floor current timed to settle."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from alsring import measure, pll, record, spice

# supply and temperature of each process corner's run
PLACES = {"tt": (1.80, 25), "ss": (1.71, -20), "ff": (1.71, 105)}
RAMPS = (("slow", 100e-6), ("fast", 1e-6))
AFTER = 2.2e-6
WAIT = 2e-6
BAND_SHARE = 0.02
KICK_LIMIT = 0.01
STEADY = 0.5e-6
SMOOTH = 5e-9
RESET_BAND = 0
SLOWEST_BAND = 15
MAX_STEP = {"slow": "20n", "fast": "100p"}
VIEW = "ring, pump and filter as signoff gives them, supply and temperature set by the bench"

# devices found by their nets, since an extraction renames them: (drain, gate, source)
ROLES = {
    "floor": ("copy", "floorgate", "vssa"),
    "kick": ("refgate", "startsense", "refdiode"),
    "reference": ("refgate", "refdiode", "refsource"),
}
BYPASS = ("floordiode", "floorgate")
RAILS = ("vdda", "vssa")

WHAT = {
    "slow": "the bias alone, with each tap pair shorted so that the ring sits at its common-mode "
            "level with its tail currents flowing and does not oscillate",
    "fast": "the whole ring oscillating, a converter on every tap as the top level loads them, at "
            "its slowest band in place of the reset band 0: a band switches capacitance alone, so "
            "the tail currents and the bias are those of band 0, and the run takes fewer steps",
}


class StartupError(RuntimeError):
    pass


# netlist

def vco_text():
    """The vco subcircuit that the run simulates: signoff's netlist, else our own."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else spice.cell_path("vco")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(r"^\.subckt\s+vco\s[^\n]*\n.*?^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise StartupError(f"{path} holds no subcircuit vco")
    return match.group(0)


def devices(text):
    """Transistor instance names (lower case), their kit models and nets (drain, gate, source,
    body), from a subcircuit's text."""
    found = {}
    for line in text.splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        places = [word for word in words[1:] if "=" not in word]
        if len(places) == 5 and "fet" in places[-1].lower():
            found[words[0].lower()] = (places[-1].lower(), [net.lower() for net in places[:4]])
    return found


def probes(text):
    """Drain current vectors of the floor, kick and reference devices, each a list over the
    devices in parallel, and a check that the floor's bypass is driven from preset. Drain and
    source may be listed either way round."""
    found = devices(text)
    vectors = {}
    for role, (drain, gate, source) in ROLES.items():
        parts = []
        for name, (model, nets) in found.items():
            if nets[1] != gate or {nets[0], nets[2]} != {drain, source}:
                continue
            parts.append(f"@m.xvco.{name}.m{model}[id]")
        if not parts:
            raise StartupError(f"the vco has no {role} device (drain {drain}, gate {gate}, "
                               f"source {source})")
        vectors[role] = parts
    bypass = [nets for _, nets in found.values() if {nets[0], nets[2]} == set(BYPASS)]
    if not bypass:
        raise StartupError(f"the vco has no bypass switch between {' and '.join(BYPASS)}")
    # the bypass's gate is preset itself, or the output of a device that preset drives
    driven = {net for _, nets in found.values() if nets[1] == "preset"
              for net in (nets[0], nets[2]) if net not in RAILS}
    for nets in bypass:
        if nets[1] != "preset" and nets[1] not in driven:
            raise StartupError(f"the floor's bypass has its gate on {nets[1]}, which preset does "
                               f"not drive")
    return vectors


def current(parts):
    """An ngspice expression summing the devices' currents, with no spaces, since wrdata splits
    its arguments there. The kit's models give id with the sign of the channel's own current
    whichever way round drain and source are listed, so each term is taken as its size."""
    return "(" + "+".join(f"abs({vector})" for vector in parts) + ")"


def deck(kind, ramp, vdd, vectors):
    """vdda from 0 to vdd in ramp seconds, then held, with preset high as the logic holds it
    from reset, the pump disabled and the band at its reset code."""
    if kind not in WHAT:
        raise StartupError(f"unknown run {kind!r}")
    stop = ramp + AFTER
    lines = [f"* alsring bias start-up, vdda ramp in {ramp * 1e6:g} us", ".option method=trap",
             f"vdd vdda 0 dc {vdd} pwl(0 0 {ramp:.4e} {vdd})"]
    lines.append("* the logic's preset driver, its input low from reset")
    lines.append("XPpreset preset 0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 "
                 "as=0.2436 pd=2.26 ps=2.26 $ minimum size, a logic output")
    lines.append("XNpreset preset 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
                 "pd=1.42 ps=1.42 $ minimum size, a logic output")
    band = RESET_BAND if kind == "slow" else SLOWEST_BAND
    bands = " ".join("vdda" if bit else "0" for bit in pll.bits(band, 4))
    if kind == "slow":
        taps = [f"tap{k}" for k in (3, 2, 1, 0)]
        outputs = " ".join(taps + taps)
    else:
        outputs = "outp3 outp2 outp1 outp0 outn3 outn2 outn1 outn0"
    lines.append(f"xvco vtune {bands} preset {outputs} vpreset vdda 0 vco")
    lines.append("xpump 0 vdda 0 vdda 0 0 0 0 0 preset vpreset vctrl vc1 vdda 0 pump")
    lines.append("xfilter vctrl vc1 vtune vdda 0 filter")
    if kind == "fast":
        lines.append("* a converter on every tap, as the top level loads them")
        lines += [f"xd2s{k} outp{k} outn{k} out{k} vdda 0 d2s" for k in range(4)]
    saved = ["v(vdda)"] + [current(vectors[role]) for role in ("floor", "kick", "reference")]
    if kind == "fast":
        saved.append("v(outp3)-v(outn3)")
    lines.append(f".tran 1n {stop:.4e} 0 {MAX_STEP[kind]}")
    taps = " v(outp3) v(outn3)" if kind == "fast" else ""
    raw = [vector for role in ("floor", "kick", "reference") for vector in vectors[role]]
    lines.append(".save v(vdda)" + taps + " " + " ".join(raw))
    # The transient starts from the ramp's 0 V. An operating point takes a PWL source's value at
    # time 0, so the source is set flat at vdd before the operating point that gives the final
    # currents.
    lines += [".control", "run", f"wrdata startup.txt {' '.join(saved)}",
              f"alter @vdd[pwl] = [ 0 {vdd} 1 {vdd} ]", "op"]
    lines += [f"let final_{role} = {current(vectors[role])}" for role in ("floor", "kick", "reference")]
    lines += ["print final_floor final_kick final_reference", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def smooth(t, values, width=SMOOTH):
    """A running mean over width seconds, on a uniform grid of a tenth of it."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise StartupError("a waveform needs rising times and one value a time")
    if not np.all(np.isfinite(values)):
        raise StartupError("a waveform holds a value that is not finite")
    grid = np.arange(t[0], t[-1], width / 10)
    level = np.interp(grid, t, values)
    span = 10
    kernel = np.ones(span) / span
    return grid[span - 1:], np.convolve(level, kernel, mode="valid")


def finals(figures):
    """The floor, kick and reference currents at the operating point with vdda at its value."""
    missing = [role for role in ("floor", "kick", "reference") if f"final_{role}" not in figures]
    if missing:
        raise StartupError(f"the deck printed no final {', '.join(missing)} current")
    values = {role: figures[f"final_{role}"] for role in ("floor", "kick", "reference")}
    if values["floor"] <= 0 or values["reference"] <= 0:
        raise StartupError("the operating point has no floor or reference current")
    return values


def settle_time(t, values, start, final, share=BAND_SHARE):
    """Time from start until values last enter and then stay within share of final, or None
    when they are outside at the end."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    if final <= 0 or not 0 < share < 1:
        raise StartupError("settling needs a positive final value and a share below 1")
    if t[-1] <= start:
        raise StartupError("the run ends before the supply settles")
    after = t >= start
    outside = np.nonzero(after & (np.abs(values - final) > share * final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        return None
    return float(t[last + 1] - start)


def ring_mhz(t, diff, start):
    """The ring's frequency over the run's end, from both edges of one differential tap, or 0
    when it does not oscillate."""
    edges = np.concatenate([measure.crossings(t, diff, 0.0, "rise"),
                            measure.crossings(t, diff, 0.0, "fall")])
    edges = np.sort(edges[edges >= start])
    if edges.size < 3:
        return 0.0
    return (edges.size - 1) / (edges[-1] - edges[0]) / 2 / 1e6


def judge(t, waves, ramp, final):
    """Figures of one ramp against its final operating point: the floor's settling after vdda
    settles (a lower bound, flagged, when it is still outside its band at the end), and the
    start-up device's current at the end as a share of the reference current."""
    grid, floor = smooth(t, waves["floor"])
    settling = settle_time(grid, floor, ramp, final["floor"])
    bound = settling is None
    if bound:
        settling = float(grid[-1] - ramp)
    end = t >= t[-1] - STEADY
    kick = float(np.max(np.abs(waves["kick"][end])))
    # on a slow ramp the reference can start through its own leakage before the kick device
    # turns on, so its peak is reported and not judged
    peak = float(np.max(np.abs(waves["kick"])))
    return {"settle": settling, "bound": bound, "floor": final["floor"],
            "end": float(np.mean(floor[grid >= grid[-1] - STEADY])),
            "reference": final["reference"], "kick": kick / final["reference"], "peak": peak}


def run(kind, ramp, corner, workdir, vdd, temp, vectors):
    names = ["vdda", "floor", "kick", "reference"] + (["diff"] if kind == "fast" else [])
    figures, _ = spice.run(deck(kind, ramp, vdd, vectors), corner, ["vco", "pump", "filter", "d2s"],
                           workdir, name=f"startup_{kind}", vdd=vdd, temp=temp, timeout=3600)
    t, columns = pll.read_columns(Path(workdir) / "startup.txt", len(names))
    waves = dict(zip(names, columns))
    if abs(waves["vdda"][0]) > 1e-3 or abs(waves["vdda"][-1] - vdd) > 1e-3:
        raise StartupError(f"vdda runs from {waves['vdda'][0]:.3f} to {waves['vdda'][-1]:.3f} V, "
                           f"not from 0 to {vdd} V")
    result = judge(t, waves, ramp, finals(figures))
    if kind == "fast":
        result["ring"] = ring_mhz(t, waves["diff"], t[-1] - STEADY)
        if result["ring"] <= 0:
            raise StartupError("the ring does not oscillate at the end of the fast ramp")
    return result


def report(results):
    """Every ramp's figures, then the row's: worst settling, worst kick share, and the flags."""
    if set(results) != {kind for kind, _ in RAMPS}:
        raise StartupError("both ramps must be judged")
    for kind, ramp in RAMPS:
        result = results[kind]
        print(f"{kind} ramp, vdda in {ramp * 1e6:g} us, simulates {WHAT[kind]}")
        if result["bound"]:
            print(f"the floor current is still outside its band at the end of the {kind} run, "
                  f"so its settling time is a lower bound")
        print(f"floor_settle_{kind}_us = {result['settle'] * 1e6:.3f}")
        print(f"floor_{kind}_ua = {result['floor'] * 1e6:.3f}")
        print(f"floor_end_{kind}_ua = {result['end'] * 1e6:.3f}")
        print(f"reference_{kind}_ua = {result['reference'] * 1e6:.3f}")
        print(f"kick_peak_{kind}_ua = {result['peak'] * 1e6:.3f}")
        print(f"kick_{kind}_ppm = {result['kick'] * 1e6:.3g}")
        if "ring" in result:
            print(f"ring_{kind}_mhz = {result['ring']:.1f}")
    slowest = max(results.values(), key=lambda result: result["settle"])
    kick = max(result["kick"] for result in results.values())
    print(f"floor_settle_us = {slowest['settle'] * 1e6:.3f}")
    print(f"kick_ppm = {kick * 1e6:.3g}")
    print(f"settled_in_wait = {int(slowest['settle'] <= WAIT)}")
    print(f"kick_off = {int(kick < KICK_LIMIT)}")
    return slowest["settle"], kick


def main(argv=None):
    parser = spice.bench_parser("floor current through a vdda ramp with the preset held")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"startup-{args.corner}")
    with record.log(args.log, args.corner, VIEW):
        began = time.monotonic()
        vdd, temp = PLACES[args.corner]
        process, _, _, res, cap = spice.CORNERS[args.corner]
        print(f"This bench sets supply and temperature itself: {vdd} V and {temp} C, at the "
              f"{process} process with {res} resistors and {cap} capacitors. vdda ramps from 0 with "
              f"preset high from reset, so the floor filter's bypass is closed. The floor current "
              f"must come within {100 * BAND_SHARE:g}% of its final value within "
              f"{WAIT * 1e6:g} us of vdda settling, and the start-up device's current must end below "
              f"{100 * KICK_LIMIT:g}% of the reference current.")
        try:
            vectors = probes(vco_text())
            results = {kind: run(kind, ramp, args.corner, Path(workdir) / kind, vdd, temp, vectors)
                       for kind, ramp in RAMPS}
            report(results)
        except (StartupError, spice.SpiceError, ValueError) as error:
            print(f"start-up bench failed: {error}")
            return 1
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
