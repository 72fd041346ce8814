"""Phase noise and integrated jitter at 800 MHz, estimated from impulse sensitivities and device noise."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from alsring import measure, model, record, spice

LOW = 10e3
HIGH = 12.5e6
GRADE = 32
BOLTZMANN = 1.380649e-23

STEPS = 200
SETTLE = 16e-9
KICKS = 32
SLOT = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
POINTS = 16
NOISE_FREQS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
# the floor filter bends the bias spectrum within a decade, and one .noise run is cheap
BIAS_PER_DECADE = 10
RAILS = ("vdda", "vssa")
BIAS_LISTED = 5

CAPTION = ("model estimate from the ring's impulse sensitivity and .noise of the devices, "
           "not the jitter of a noiseless transient")


class JitterError(RuntimeError):
    pass


# spectrum to jitter

def check_spectrum(freq, ssb_dbc):
    """Offsets (Hz) and single-sideband phase noise (dBc/Hz) as float arrays, or an error."""
    try:
        freq = np.asarray(freq, dtype=float)
        ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    except (TypeError, ValueError) as error:
        raise JitterError(f"spectrum is not numeric: {error}") from None
    if freq.ndim != 1 or freq.shape != ssb_dbc.shape:
        raise JitterError("offsets and phase noise must be one-dimensional and of equal length")
    if freq.size < 2:
        raise JitterError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(ssb_dbc))):
        raise JitterError("spectrum holds a value that is not finite")
    if np.any(freq <= 0):
        raise JitterError("offsets must be positive")
    if np.any(np.diff(freq) <= 0):
        raise JitterError("offsets must rise strictly")
    return freq, ssb_dbc


def phase_variance(freq, ssb_dbc, low=LOW, high=HIGH):
    """Phase variance (rad^2) of both sidebands from low to high.

    Each segment is integrated as a power law between its end points, so a spectrum that
    falls as a power of the offset is integrated exactly.
    """
    freq, ssb_dbc = check_spectrum(freq, ssb_dbc)
    if not 0 < low < high:
        raise JitterError("the band must have 0 < low < high")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"spectrum covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                          f"not {low:.4g} to {high:.4g} Hz")
    log_f = np.log(freq)
    log_l = ssb_dbc / 10 * math.log(10)
    edges = np.concatenate(([math.log(low)], log_f[(log_f > math.log(low)) & (log_f < math.log(high))],
                            [math.log(high)]))
    levels = np.interp(edges, log_f, log_l)
    total = 0.0
    for (x1, y1), (x2, y2) in zip(zip(edges[:-1], levels[:-1]), zip(edges[1:], levels[1:])):
        slope = (y2 - y1) / (x2 - x1)
        start = math.exp(x1 + y1)
        if abs(slope + 1) < 1e-9:
            total += start * (x2 - x1)
        else:
            total += start / (slope + 1) * math.expm1((slope + 1) * (x2 - x1))
    return 2 * total


def jitter_ps(freq, ssb_dbc, carrier, low=LOW, high=HIGH):
    """Integrated rms jitter (ps) at the carrier (Hz) from single-sideband phase noise (dBc/Hz)."""
    if not (isinstance(carrier, (int, float)) and math.isfinite(carrier) and carrier > 0):
        raise JitterError(f"carrier must be a positive frequency, not {carrier!r}")
    return math.sqrt(phase_variance(freq, ssb_dbc, low, high)) / (2 * math.pi * carrier) * 1e12


def difference_jitter_ps(freq, phase_psd, carrier, order, low=LOW, per_decade=200):
    """rms (ps) of the order-th difference of the edge times: order 1 is the period jitter and
    order 2 the cycle-to-cycle jitter.

    sigma^2 = (1/w0^2) * integral from low to f0/2 of S_phi(f) * (2 sin(pi f/f0))^(2 order) df,
    with S_phi the one-sided phase spectrum (rad^2/Hz), taken as a power law between its points
    and integrated on a fine logarithmic grid.
    """
    if not (isinstance(carrier, (int, float)) and math.isfinite(carrier) and carrier > 0):
        raise JitterError(f"carrier must be a positive frequency, not {carrier!r}")
    freq, _ = check_spectrum(freq, dbc(phase_psd))
    high = carrier / 2
    if not 0 < low < high:
        raise JitterError(f"the band must have 0 < low < {high:.4g} Hz")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"spectrum covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                          f"not {low:.4g} Hz to half the carrier")
    points = max(int(per_decade * math.log10(high / low)), 2) + 1
    fine = np.geomspace(low, high, points)
    psd = np.exp(np.interp(np.log(fine), np.log(freq), np.log(np.asarray(phase_psd, dtype=float))))
    weight = (2 * np.sin(math.pi * fine / carrier)) ** (2 * order)
    # trapezoids in log f, where both ends of the band are smooth
    integrand = psd * weight * fine
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(fine))))
    return math.sqrt(variance) / (2 * math.pi * carrier) * 1e12


def period_jitter_ps(freq, phase_psd, carrier, low=LOW):
    """rms period jitter (ps) from a one-sided phase spectrum (rad^2/Hz) up to half the carrier."""
    return difference_jitter_ps(freq, phase_psd, carrier, 1, low)


def cc_jitter_ps(freq, phase_psd, carrier, low=LOW):
    """rms cycle-to-cycle jitter (ps) from a one-sided phase spectrum (rad^2/Hz)."""
    return difference_jitter_ps(freq, phase_psd, carrier, 2, low)


def falling_tail(freq, values, at, steepest=-2.0):
    """Values continued above the last offset along the slope of their last decade, and never
    falling slower than steepest (a power of the offset)."""
    freq = np.asarray(freq, dtype=float)
    log_v = np.log(np.maximum(np.asarray(values, dtype=float), 1e-300))
    end = math.log(freq[-1])
    start = max(end - math.log(10), math.log(freq[0]))
    if not end > start:
        raise JitterError("a spectrum's tail needs two offsets")
    slope = (log_v[-1] - np.interp(start, np.log(freq), log_v)) / (end - start)
    slope = min(slope, steepest)
    return np.exp(log_v[-1] + slope * (np.log(np.asarray(at, dtype=float)) - end))


def dbc(phase_psd):
    """Single-sideband phase noise (dBc/Hz) from a one-sided phase spectrum (rad^2/Hz)."""
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(phase_psd <= 0) or not np.all(np.isfinite(phase_psd)):
        raise JitterError("a phase spectrum must be positive and finite")
    return 10 * np.log10(phase_psd / 2)


def largest(jitters):
    """Name of the source with the most jitter, from a mapping of names to ps."""
    if not jitters:
        raise JitterError("no sources to compare")
    for name, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise JitterError(f"source {name} has jitter {value!r}")
    return max(jitters, key=jitters.get)


# netlists

def subcircuit_text(name, path=None):
    """One subcircuit of ours, from the given file, else from signoff's netlist when it gives
    one, else from spice/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if path is None:
        path = Path(given) if given else spice.cell_path(name)
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s[^\n]*\n.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if not match:
        raise JitterError(f"{path} holds no subcircuit {name}")
    return match.group(0)


class Cell:
    """A subcircuit read for its ports, transistors and resistors, copied with chosen inner nets
    as ports."""

    def __init__(self, name, path=None):
        self.name = name
        self.text = subcircuit_text(name, path)
        lines = self.text.splitlines()
        self.ports = lines[0].split()[2:]
        self.body = lines[1:-1]
        self.fets = {}
        # the two ends that carry each device's current, and its model
        self.resistive = {}
        self.lengths = {}
        self.nets = set(self.ports)
        for line in self.body:
            words = line.split("$")[0].split()
            if not words or words[0][0].lower() not in "xm":
                continue
            places = [w for w in words[1:] if "=" not in w]
            self.nets.update(places[:-1])
            model = places[-1].lower()
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key.lower() == "l" and re.fullmatch(r"[-+0-9.eE]+", value):
                    self.lengths[words[0].lower()] = float(value)
            if "fet" in model and len(places) == 5:
                drain, gate, source, _ = places[:4]
                self.fets[words[0].lower()] = (drain.lower(), gate.lower(), source.lower())
                self.resistive[words[0].lower()] = (drain.lower(), source.lower(), model)
            elif "res" in model and len(places) >= 3:
                self.resistive[words[0].lower()] = (places[0].lower(), places[1].lower(), model)

    def probe(self, nets):
        """The same cell as NAME_probe, with the given inner nets added to its ports."""
        missing = [net for net in nets if net not in self.nets]
        if missing:
            raise JitterError(f"{self.name} has no net {', '.join(missing)}")
        head = f".subckt {self.name}_probe {' '.join(self.ports + list(nets))}"
        return "\n".join([head] + self.body + [f".ends {self.name}_probe"]) + "\n"


def ring_nets(cell):
    """Output taps as (p, n) pairs a stage, and the tail net under each stage's input pair."""
    taps = {}
    for port in cell.ports:
        match = re.fullmatch(r"out([pn])(\d+)", port.lower())
        if match:
            taps.setdefault(int(match.group(2)), {})[match.group(1)] = port.lower()
    stages = sorted(taps)
    if len(stages) < 2 or stages != list(range(len(stages))) or any(len(taps[s]) != 2 for s in stages):
        raise JitterError(f"{cell.name} ports give no ring of differential taps")
    outputs = tuple(net for s in stages for net in taps[s].values())
    tails = {}
    for drain, gate, source in cell.fets.values():
        if drain in outputs and gate in outputs and source not in outputs + RAILS:
            stage = next(s for s in stages if drain in taps[s].values())
            tails.setdefault(stage, set()).add(source)
    if sorted(tails) != stages or any(len(tails[s]) != 1 for s in stages):
        raise JitterError(f"{cell.name}: no single tail net under every input pair")
    return [(taps[s]["p"], taps[s]["n"]) for s in stages], [tails[s].pop() for s in stages]


# ports

# vco ports that every deck drives or loads, shared between the two copies of the noise deck
VCO_SHARED = re.compile(r"vdda|vtune|band\d+")
VCO_KNOWN = re.compile(r"vdda|vssa|vtune|band\d+|preset|vpreset|out[pn]\d+")


def wire(cell, nets, deck):
    """The nets on a cell's ports in order, from a mapping by port name.

    A port that the deck neither drives nor loads fails here, so that it never floats.
    """
    missing = [port for port in cell.ports if port.lower() not in nets]
    if missing:
        raise JitterError(f"the {deck} deck drives no net on {cell.name} port "
                          f"{', '.join(missing)}")
    return [nets[port.lower()] for port in cell.ports]


def vco_nets(cell, prefix=""):
    """Nets of the vco's ports known to the decks: vssa on node 0, the shared inputs under their
    own names and the rest under prefix. preset is driven low, as in lock, and vpreset is left
    open."""
    nets = {}
    for port in cell.ports:
        name = port.lower()
        if not VCO_KNOWN.fullmatch(name):
            continue
        if name == "vssa":
            nets[name] = "0"
        elif VCO_SHARED.fullmatch(name):
            nets[name] = name
        else:
            nets[name] = prefix + name
    return nets


def preset_low(nets, name="vpresetlow"):
    return [f"{name} {nets['preset']} 0 0"] if "preset" in nets else []


# impulse sensitivity

def instance(cell, nets, name="xvco", deck="kick"):
    """The probe copy of the vco with the given inner nets as extra ports."""
    ports = wire(cell, vco_nets(cell), deck)
    return f"{name} {' '.join(ports + list(nets))} {cell.name}_probe"


def kick_plan(period, count=None, charge=None):
    """(centre time, node key, charge) of every kick: the tap and the tail in turn at each
    phase, then three on the tap at one phase, the middle one with twice the charge."""
    count = KICKS if count is None else count
    charge = KICK_CHARGE if charge is None else charge
    plan = []
    for index in range(count):
        for slot, node in enumerate(("tap", "tail")):
            start = SETTLE + (2 * index + slot) * SLOT * period
            plan.append((start + index / count * period, node, charge))
    # three slots at one phase, so that the period's drift cancels in the linearity check
    for slot, size in enumerate((1, 2, 1)):
        plan.append((SETTLE + (2 * count + slot + 0.25) * SLOT * period, "tap", size * charge))
    return plan


def pulses(plan, node):
    points = ["0 0"]
    for centre, key, charge in plan:
        if key != node:
            continue
        height = charge / KICK_WIDTH
        edge = KICK_WIDTH / 10
        start = centre - KICK_WIDTH / 2 - edge / 2
        points.append(f"{start:.6e} 0 {start + edge:.6e} {height:.6e} "
                      f"{start + KICK_WIDTH:.6e} {height:.6e} {start + KICK_WIDTH + edge:.6e} 0")
    return f"pwl({' '.join(points)})"


def kick_deck(cell, band, vtune, period, plan, stop):
    """The ring loaded as at the top level, at one band and vtune, with charge kicks."""
    from alsring import pll
    taps, tails = ring_nets(cell)
    nets = ["tailbias"] + tails
    lines = ["* alsring ring impulse sensitivity", ".option method=trap", "vdd vdda 0 {vdd}",
             f"vvtune vtune 0 {vtune:.6f}"]
    lines += pll.level_sources("band", band, 4)
    lines += preset_low(vco_nets(cell))
    lines.append(instance(cell, nets))
    lines.append("* a converter on every tap, as the top level loads them")
    for index, (p, n) in enumerate(taps):
        lines.append(f"xd2s{index} {p} {n} conv{index} vdda 0 d2s")
    if plan:
        lines.append(f"ikicktap 0 {taps[0][0]} {pulses(plan, 'tap')}")
        lines.append(f"ikicktail 0 {tails[0]} {pulses(plan, 'tail')}")
    lines.append(f".ic v({taps[0][0]})={{vdd}} v({taps[0][1]})={{vdd-0.8}}")
    step = period / STEPS
    lines.append(f".tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}")
    vectors = " ".join(f"v({net})" for pair in taps for net in pair) + " " + \
        " ".join(f"v({net})" for net in nets)
    lines += [f".save {vectors}", ".control", "run", f"wrdata kicks.txt {vectors}", ".endc", ".end"]
    names = [net for pair in taps for net in pair] + nets
    return "\n".join(lines) + "\n", names


def kick_run(cell, band, vtune, period, plan, stop, corner, workdir, name):
    deck, names = kick_deck(cell, band, vtune, period, plan, stop)
    title, _, rest = deck.partition("\n")
    _, tails = ring_nets(cell)
    body = "\n".join([title, cell.probe(["tailbias"] + tails).rstrip(), rest])
    folder = Path(workdir) / name
    spice.run(body, corner, ["d2s"], folder, name=name)
    data = np.loadtxt(folder / "kicks.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise JitterError(f"{folder}/kicks.txt: expected {2 * len(names)} columns")
    return data[:, 0], {net: data[:, 2 * k + 1] for k, net in enumerate(names)}


def edge_times(t, wave, start):
    rises = measure.crossings(t, wave, 0.0, "rise")
    falls = measure.crossings(t, wave, 0.0, "fall")
    return rises[rises > start], falls[falls > start]


def kick_shifts(t, wave, plan, period, start):
    """Period, first rising edge and each kick's shift of the edges (s, late positive).

    Edges are fitted as one line a kind of edge, stepped by every kick; edges within a
    period after a kick are left out while the amplitude recovers.
    """
    rises, falls = edge_times(t, wave, start)
    falls = falls[falls > rises[0]] if rises.size else falls
    if rises.size < 4 or falls.size < 4:
        raise JitterError("too few ring edges after the settling time")
    edges = np.concatenate([rises, falls])
    kind = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    cycle = np.concatenate([np.arange(rises.size), np.searchsorted(rises, falls) - 1])
    keep = np.ones(edges.size, dtype=bool)
    for centre, _, _ in plan:
        keep &= ~((edges > centre - KICK_WIDTH) & (edges < centre + period))
    edges, kind, cycle = edges[keep], kind[keep], cycle[keep]
    columns = [np.ones(edges.size), kind, cycle]
    columns += [(edges > centre).astype(float) for centre, _, _ in plan]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise JitterError("kick windows leave too few edges to separate every kick")
    solution, _, _, _ = np.linalg.lstsq(matrix, edges, rcond=None)
    residual = edges - matrix @ solution
    return solution[2], solution[0], solution[3:], float(np.sqrt(np.mean(residual ** 2)))


def sensitivity(phases, values, at):
    """Periodic linear interpolation of a sensitivity measured at phases in cycles."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    return np.interp(np.mod(at, 1.0), phases[order], np.asarray(values, dtype=float)[order],
                     period=1.0)


def isf(corner, workdir, band, vtune, f0):
    """Kick the ring's tap and tail and return the sensitivities, the frozen bias points and
    the stage delays."""
    cell = Cell("vco")
    taps, tails = ring_nets(cell)

    # A short run without kicks gives the period, so that each phase lands where it is planned
    # and the linearity kicks share one phase.
    guess = 1 / f0
    t, waves = kick_run(cell, band, vtune, guess, [], SETTLE + 6 * guess, corner, workdir, "period")
    rises = measure.crossings(t, waves[taps[0][0]] - waves[taps[0][1]], 0.0, "rise")
    rises = rises[rises > SETTLE - 2 * guess]
    if rises.size < 4:
        raise JitterError(f"the ring made {rises.size} edges in its last {8 * guess * 1e9:.1f} ns")
    guess = float(np.mean(np.diff(rises)))

    plan = kick_plan(guess)
    t, waves = kick_run(cell, band, vtune, guess, plan, plan[-1][0] + SLOT * guess, corner, workdir,
                        "kicks")
    diff = waves[taps[0][0]] - waves[taps[0][1]]
    period, first, shifts, residual = kick_shifts(t, diff, plan, guess, SETTLE - 2 * guess)

    # each phase from the edges as the earlier kicks left them
    results = {"tap": ([], []), "tail": ([], [])}
    moved = 0.0
    for (centre, node, charge), shift in zip(plan[:-3], shifts[:-3]):
        results[node][0].append((centre - first - moved) / period)
        results[node][1].append(-2 * math.pi * shift / period / charge)
        moved += shift
    single, double, again = shifts[-3:]
    linearity = double / (single + again) if single + again != 0 else float("nan")

    # frozen bias points over the last whole cycle before the first kick
    rises = measure.crossings(t, diff, 0.0, "rise")
    rise = rises[rises < plan[0][0] - period - KICK_WIDTH][-1]
    instants = rise + np.arange(POINTS) / POINTS * period
    frozen = {name: np.interp(instants, t, wave) for name, wave in waves.items()}
    delays = []
    for p, n in taps:
        stage = measure.crossings(t, waves[p] - waves[n], 0.0, "rise")
        delays.append(float(np.mod((stage[stage >= rise][0] - rise) / period, 1.0)))

    # tap capacitance from the step that each kick leaves on the tap
    steps = []
    for centre, node, charge in plan[:-3]:
        if node == "tap":
            after = centre + KICK_WIDTH
            now = np.interp(after, t, waves[taps[0][0]])
            before = np.interp(after - period, t, waves[taps[0][0]])
            steps.append(now - before)
    tap = waves[taps[0][0]][(t > rise) & (t < rise + period)]
    capacitance = KICK_CHARGE / float(np.median(np.abs(steps)))
    return {
        "period": period, "residual": residual, "tap": results["tap"], "tail": results["tail"],
        "linearity": linearity,
        "instants": (instants - rise) / period, "frozen": frozen, "delays": delays,
        "taps": taps, "tails": tails, "cell": cell,
        "qmax_tap": capacitance * float(tap.max() - tap.min()),
    }


# device noise at frozen bias points

# weights in rad/pC keep the summed node's noise near volts
SCALE = 1e-12


def read_raw(path):
    """Vectors of an ASCII raw file from ngspice's write, complex where the file is."""
    text = Path(path).read_text()
    head, found, values = text.partition("Values:\n")
    if not found:
        raise JitterError(f"{path} holds no values")
    names = []
    points = None
    complex_data = "Flags: complex" in head
    lines = head.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in lines[index + 1:] if row.strip()]
    if not names or not points:
        raise JitterError(f"{path}: no variables or no points")
    numbers = []
    for word in values.split():
        if complex_data:
            if "," in word:
                real, imaginary = word.split(",")
                numbers.append(complex(float(real), float(imaginary)))
        else:
            numbers.append(float(word))
    if complex_data:
        table = np.array(numbers).reshape(points, len(names))
    else:
        table = np.array(numbers).reshape(points, len(names) + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def ring_devices(cell, forced):
    """Transistors whose drain and source are both on forced ring nets or rails."""
    ends = set(forced) | set(RAILS)
    return {name: (drain, source) for name, (drain, _, source) in cell.fets.items()
            if drain in ends and source in ends and (drain in forced or source in forced)}


def weights(result, nets, point):
    """Sensitivity (rad/C) of every forced ring net at one frozen point."""
    phase = result["instants"][point]
    gains = {}
    for (p, n), tail, delay in zip(result["taps"], result["tails"], result["delays"]):
        gains[p] = sensitivity(*result["tap"], phase - delay)
        gains[n] = sensitivity(*result["tap"], phase - delay - 0.5)
        gains[tail] = sensitivity(*result["tail"], phase - delay)
    return {net: float(gains[net]) for net in nets}


def noise_deck(result, band, vtune):
    """The ring's nets held at each frozen point, with its noise read as sum(g i) on one node,
    and a second copy with its taps held and tailbias free for the bias path's noise."""
    from alsring import pll
    cell, taps, tails = result["cell"], result["taps"], result["tails"]
    ring = [net for pair in taps for net in pair] + tails
    forced = ring + ["tailbias"]
    frozen = result["frozen"]
    lines = ["* alsring ring noise at frozen bias points", "vdd vdda 0 {vdd}",
             f"vvtune vtune 0 dc {vtune:.6f} ac 1"]
    lines += pll.level_sources("band", band, 4)
    lines += preset_low(vco_nets(cell))
    lines.append(instance(cell, ["tailbias"] + tails, deck="noise"))
    for net in forced:
        drive = " ac 1" if net == "tailbias" else ""
        lines.append(f"vhold_{net} {net} 0 dc {frozen[net][0]:.6f}{drive}")
    node = "0"
    for index, net in enumerate(ring):
        lines.append(f"hsum_{net} sum{index} {node} vhold_{net} 0")
        node = f"sum{index}"
    lines.append(f"rphase {node} 0 1e9 noisy=0")

    # bias path with the taps held at the first point
    bias_nets = vco_nets(cell, "b_")
    bias_ports = wire(cell, bias_nets, "noise (bias copy)")
    lines.append(f"xbias {' '.join(bias_ports + ['b_tailbias'] + [f'b_{t}' for t in tails])} "
                 f"{cell.name}_probe")
    lines += preset_low(bias_nets, "vbias_preset")
    for p, n in taps:
        lines.append(f"vbias_{p} b_{p} 0 dc {frozen[p][0]:.6f}")
        lines.append(f"vbias_{n} b_{n} 0 dc {frozen[n][0]:.6f}")

    sweep = f"dec 1 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g} 1"
    control = [".control", "set filetype=ascii"]
    for point in range(POINTS):
        gains = weights(result, ring, point)
        for net in forced:
            control.append(f"alter vhold_{net} dc={frozen[net][point]:.6f}")
        for net in ring:
            control.append(f"alter hsum_{net} gain={gains[net] * SCALE:.6e}")
        control += [f"noise v({node}) vvtune {sweep}", "setplot noise1", f"write ring{point}.raw all",
                    "destroy all", "ac lin 1 1k 1k", f"write tail{point}.raw v({node})", "destroy all"]
    bias_sweep = f"dec {BIAS_PER_DECADE} {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g} 1"
    control += [f"noise v(b_tailbias) vvtune {bias_sweep}", "setplot noise1", "write bias.raw all",
                "destroy all", "ac dec 1 1k 10k", "write gain.raw v(b_tailbias)", ".endc", ".end"]
    return "\n".join([lines[0], cell.probe(["tailbias"] + tails).rstrip()] + lines[1:] + control) + "\n"


def device_noise(name, raw, instance_name="xvco"):
    """Total and flicker noise density of one device on the output, by frequency."""
    prefix = f"onoise.m.{instance_name}.{name}."
    total = [key for key in raw if key.startswith(prefix) and key.count(".") == 4]
    if len(total) != 1:
        raise JitterError(f"no single noise vector for {instance_name}.{name}")
    flicker = total[0] + ".1overf"
    if flicker not in raw:
        raise JitterError(f"no flicker vector for {instance_name}.{name}")
    return np.abs(raw[total[0]]), np.abs(raw[flicker])


def ring_noise(corner, workdir, result, band, vtune, kvco):
    """Frequency noise of the free-running ring from its own transistors, and the noise on
    tailbias with its gain to frequency."""
    deck = noise_deck(result, band, vtune)
    spice.run(deck, corner, [], workdir, name="noise")
    workdir = Path(workdir)
    ring = [net for pair in result["taps"] for net in pair] + result["tails"]
    devices = ring_devices(result["cell"], ring)
    if not devices:
        raise JitterError("no ring transistors between the held nets")
    freqs = np.array(NOISE_FREQS)
    white = {name: 0.0 for name in devices}
    flicker = {name: np.zeros(freqs.size) for name in devices}
    for point in range(POINTS):
        raw = read_raw(workdir / f"ring{point}.raw")
        if not np.allclose(raw["frequency"], freqs):
            raise JitterError(f"ring{point}.raw: unexpected frequencies")
        gains = dict(weights(result, ring, point), vdda=0.0, vssa=0.0)
        for name, (drain, source) in devices.items():
            total, part = device_noise(name, raw)
            white[name] += max(total[-1] ** 2 - part[-1] ** 2, 0.0) / POINTS
            sign = math.copysign(1.0, gains[source] - gains[drain])
            flicker[name] += sign * part / POINTS
    # tailbias to ring frequency through the sensitivities, against Kvco over the bias gain
    rate = np.mean([read_raw(workdir / f"tail{point}.raw")[f"v(sum{len(ring) - 1})"][0].real
                    for point in range(POINTS)]) / SCALE
    white_sum = sum(white.values()) / SCALE ** 2
    flicker_sum = sum(amplitude ** 2 for amplitude in flicker.values()) / SCALE ** 2

    bias = read_raw(workdir / "bias.raw")
    bias_freqs = bias_offsets()
    if "frequency" not in bias or bias["frequency"].shape != bias_freqs.shape \
            or not np.allclose(bias["frequency"], bias_freqs):
        raise JitterError("bias.raw: unexpected frequencies")
    gain = abs(read_raw(workdir / "gain.raw")["v(b_tailbias)"][0])
    if not gain > 0:
        raise JitterError("vtune does not move tailbias")
    ktail = kvco / gain
    bias_psd, floor_psd, bias_devices = bias_sources(bias, floor_resistors(result["cell"]))
    return {
        "freqs": freqs, "white": white_sum, "flicker": flicker_sum, "bias_psd": bias_psd,
        "bias_freqs": bias_freqs, "floor_psd": floor_psd,
        "rest_psd": np.maximum(bias_psd - floor_psd, 0.0),
        "bias_devices": bias_devices,
        "tail_gain": gain, "ktail": ktail, "ktail_isf": rate / (2 * math.pi), "devices": len(devices),
    }


def bias_offsets():
    decades = round(math.log10(NOISE_FREQS[-1] / NOISE_FREQS[0]))
    return np.geomspace(NOISE_FREQS[0], NOISE_FREQS[-1], decades * BIAS_PER_DECADE + 1)


# the floor filter's resistor, one or more kit resistors in series
FLOOR_RESISTOR = "xfloorres"
DEVICE_VECTOR = re.compile(r"onoise[._][a-z]+\.(.+)")


def device_spectra(raw):
    """Output noise (V^2/Hz) of every device in a noise1 plot, by instance path.

    ngspice gives each noise source a total vector and its parts under longer names (.1overf,
    _thermal and so on). A kit resistor has two sources, its body and its heads, so the totals
    of one instance are summed.
    """
    keys = [key for key in raw if key.startswith("onoise") and key != "onoise_spectrum"]
    known = set(keys)
    spectra = {}
    for key in keys:
        cuts = [index for index, char in enumerate(key) if char in "._"]
        if any(key[:index] in known for index in cuts):
            continue
        match = DEVICE_VECTOR.fullmatch(key)
        if not match:
            raise JitterError(f"noise vector {key} names no device")
        path = match.group(1).rsplit(".", 1)[0]
        spectra[path] = spectra.get(path, 0.0) + np.abs(raw[key]) ** 2
    return spectra


def floor_resistors(cell):
    """Instance names of the floor filter's resistor in a netlist of the vco.

    The schematic names them Xfloorres. An extraction numbers its devices, so there they are
    the chain of devices of the same model between the two nets that end the schematic's chain,
    which the layout must label, and the chain must be as long as the schematic's.
    """
    named = sorted(name for name in cell.resistive if name.startswith(FLOOR_RESISTOR))
    if named:
        return named
    schematic = Cell(cell.name, spice.ROOT / "spice" / f"{cell.name}.spice")
    chain = {name: ends for name, ends in schematic.resistive.items()
             if name.startswith(FLOOR_RESISTOR)}
    if not chain:
        raise JitterError(f"no {FLOOR_RESISTOR} device in the {cell.name} schematic: the floor "
                          f"filter's resistor is a source of the estimate")
    touched = {}
    for first, second, _ in chain.values():
        for net in (first, second):
            touched[net] = touched.get(net, 0) + 1
    ends = sorted(net for net, count in touched.items() if count == 1)
    models = {model for _, _, model in chain.values()}
    if len(ends) != 2 or any(end not in cell.nets for end in ends):
        raise JitterError(f"no {FLOOR_RESISTOR} device in this {cell.name} netlist, and no nets "
                          f"{' and '.join(ends)} to find the floor resistor between")
    found, net = [], ends[0]
    while net != ends[1]:
        # an extraction may name a fixed-width variant of the kit's model (res_high_po_0p35)
        steps = [(name, second if first == net else first)
                 for name, (first, second, model) in cell.resistive.items()
                 if model.startswith(tuple(models)) and name not in found and net in (first, second)]
        if len(steps) != 1:
            raise JitterError(f"no single chain of {', '.join(sorted(models))} from {ends[0]} to "
                              f"{ends[1]} in this {cell.name} netlist: the floor resistor is "
                              f"missing")
        found.append(steps[0][0])
        net = steps[0][1]
    drawn = sum(schematic.lengths.get(name, 0.0) for name in chain)
    extracted = sum(cell.lengths.get(name, 0.0) for name in found)
    if not drawn > 0 or abs(extracted / drawn - 1) > 0.02:
        raise JitterError(f"the chain from {ends[0]} to {ends[1]} is {extracted:g} um long, and the "
                          f"schematic's floor resistor {drawn:g} um")
    return sorted(found)


def bias_sources(raw, floor_names, instance_name="xbias"):
    """The bias copy's noise on tailbias (V^2/Hz), the floor resistor's part of it, and each of
    the copy's devices by name.

    The devices must add up to the total, so that a missing vector cannot shrink a source.
    """
    if "onoise_spectrum" not in raw:
        raise JitterError("the bias noise run gave no onoise_spectrum")
    total = np.abs(raw["onoise_spectrum"]) ** 2
    spectra = device_spectra(raw)
    # by the copy's own instances, since a kit device can hold a subcircuit of its own
    own = {}
    for path, psd in spectra.items():
        if path.startswith(instance_name + "."):
            name = path[len(instance_name) + 1:].split(".")[0]
            own[name] = own.get(name, 0.0) + psd
    if not own:
        raise JitterError(f"the bias noise run gave no device vectors under {instance_name}")
    summed = sum(spectra.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        share = float(np.min(summed / total))
        raise JitterError(f"device noise vectors give {share:.3f} of the bias path's total, "
                          f"so one is missing")
    missing = [name for name in floor_names if name not in own]
    if not floor_names or missing:
        raise JitterError(f"no noise vector for the floor resistor's {', '.join(missing) or 'devices'}")
    return total, sum(own[name] for name in floor_names), own


def power_law(freqs, values, at):
    """Log-log interpolation, continued along the end slopes."""
    log_f, log_v = np.log(freqs), np.log(np.maximum(values, 1e-300))
    at = np.log(np.asarray(at, dtype=float))
    inside = np.interp(at, log_f, log_v)
    low = log_v[0] + (at - log_f[0]) * (log_v[1] - log_v[0]) / (log_f[1] - log_f[0])
    high = log_v[-1] + (at - log_f[-1]) * (log_v[-1] - log_v[-2]) / (log_f[-1] - log_f[-2])
    return np.exp(np.where(at < log_f[0], low, np.where(at > log_f[-1], high, inside)))


def ring_phase(noise, offsets):
    """One-sided phase spectra (rad^2/Hz) of the free-running ring, of its bias path without
    the floor resistor, and of that resistor."""
    offsets = np.asarray(offsets, dtype=float)
    omega = 2 * math.pi * offsets
    tune = noise["ktail"] ** 2 / offsets ** 2
    return {
        "ring": (noise["white"] + power_law(noise["freqs"], noise["flicker"], offsets)) / omega ** 2,
        "bias": tune * power_law(noise["bias_freqs"], noise["rest_psd"], offsets),
        "floor_res": tune * power_law(noise["bias_freqs"], noise["floor_psd"], offsets),
    }


# loop sources

# pump inputs in lock with both currents on
# vpreset sits mid-window, though the open preset switch keeps it out of the noise path.
PUMP_LEVELS = {"up": "{vdd}", "upb": "0", "dn": "{vdd}", "dnb": "0", "pump_en": "{vdd}",
               "preset": "0", "vpreset": "0.825"}


def pump_deck(params, vtune):
    """The pump at the grade's code with up and down both on, vctrl and vc1 held at the lock."""
    from alsring import pll
    cell = Cell("pump")
    nets = {port.lower(): port.lower() for port in cell.ports
            if port.lower() in PUMP_LEVELS or port.lower() in ("vdda", "vctrl", "vc1")
            or re.fullmatch(r"icp\d", port.lower())}
    if "vssa" in (port.lower() for port in cell.ports):
        nets["vssa"] = "0"
    ports = wire(cell, nets, "pump")
    lines = ["* alsring pump noise with both currents on", "vdd vdda 0 {vdd}"]
    lines += [f"vlevel_{port} {port} 0 dc {PUMP_LEVELS[port]}" for port in nets if port in PUMP_LEVELS]
    lines += pll.level_sources("icp", model.PUMP_TABLE[params.n], 4)
    lines += [f"vhold vctrl 0 dc {vtune:.6f}", f"vhold1 vc1 0 dc {vtune:.6f}",
              "vinput input 0 dc 0 ac 1", "rinput input 0 1k noisy=0",
              f"xpump {' '.join(ports)} pump",
              "hsense sense 0 vhold 1", "rsense sense 0 1e9 noisy=0",
              ".control", "set filetype=ascii",
              f"noise v(sense) vinput dec 1 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g} 1",
              "setplot noise1", "write pump.raw frequency onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def refin_deck(vdd):
    """The reference squarer with its input held where its first stage trips."""
    cell = Cell("refin")
    ports = wire(cell, {"ref": "ref", "refclk": "refclk", "vdda": "vdda", "vssa": "0"}, "refin")
    lines = ["* alsring reference squarer noise at its trip point", cell.probe(["mid"]).rstrip(),
             "vdd vdda 0 {vdd}", "vsource source 0 dc 0 ac 1", "rsource source ref 50 noisy=0",
             "cpad ref 0 1p", f"xref {' '.join(ports)} mid refin_probe", "cload refclk 0 30f",
             ".control", "set filetype=ascii",
             f"dc vsource 0 {vdd:g} 1m", f"meas dc trip when v(mid)={vdd / 2:g}",
             "alter vsource dc=$&trip", "echo \"trip_v = $&trip\"",
             f"noise v(mid) vsource dec 10 {NOISE_FREQS[0]:g} 1e11 1",
             "setplot noise1", "write refin.raw frequency onoise_spectrum inoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_voltages(params, freq):
    """vtune per volt of R2's and of R3's own noise source, at each offset."""
    p = params
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    branch = p.r2 + 1 / (s * p.c1)
    third = (1 / (s * p.c3)) / (p.r3 + 1 / (s * p.c3)) if p.r3 > 0 and p.c3 > 0 else 1.0
    tail = (p.r3 + 1 / (s * p.c3)) if p.r3 > 0 and p.c3 > 0 else np.inf
    rest = 1 / (s * p.c2 + 1 / tail)
    from_r2 = rest / (rest + branch) * third
    if p.r3 > 0 and p.c3 > 0:
        left = 1 / (s * p.c2 + 1 / branch)
        from_r3 = (1 / (s * p.c3)) / (left + p.r3 + 1 / (s * p.c3))
    else:
        from_r3 = np.zeros_like(s)
    return from_r2, from_r3


def loop_phase(params, offsets, ring, bias, pump_psd, reference_psd, temperature, floor=0.0):
    """One-sided phase spectra (rad^2/Hz) at the output of every source, shaped by the model's
    sampled open loop. ring, bias and floor are free-running phase spectra, pump_psd is the
    pump's mean current noise (A^2/Hz) and reference_psd the reference edges' timing noise
    (s^2/Hz)."""
    p = params
    offsets = np.asarray(offsets, dtype=float)
    gain = model.open_loop(p, offsets)
    rejected = np.abs(1 / (1 + gain)) ** 2
    passed = np.abs(gain / (1 + gain)) ** 2
    omega = 2 * math.pi * offsets
    from_r2, from_r3 = filter_voltages(p, offsets)
    tune = np.abs(2 * math.pi * p.kvco / (1j * omega)) ** 2 * rejected
    thermal = 4 * BOLTZMANN * temperature
    return {
        "ring": ring * rejected,
        "bias": bias * rejected,
        "floor_res": floor * rejected,
        "R2": thermal * p.r2 * np.abs(from_r2) ** 2 * tune,
        "R3": thermal * p.r3 * np.abs(from_r3) ** 2 * tune,
        "pump": pump_psd * (2 * math.pi * p.n / p.icp) ** 2 * passed,
        "refin": reference_psd * (2 * math.pi * p.n * p.fref) ** 2 * passed,
    }


def pump_noise(corner, workdir, params, vtune):
    """Mean current noise (A^2/Hz) of the pump in lock, by offset: both currents flow only for
    the overlap, so the white part scales with the duty and the flicker part with its square."""
    spice.run(pump_deck(params, vtune), corner, ["pump"], workdir, name="pump")
    raw = read_raw(Path(workdir) / "pump.raw")
    psd = np.abs(raw["onoise_spectrum"]) ** 2
    duty = params.overlap * params.fref
    white = psd[-1]
    return raw["frequency"].real, duty * white + duty ** 2 * np.maximum(psd - white, 0.0), duty


def reference_noise(corner, workdir, vdd):
    """Timing noise (s^2/Hz) of the reference edges from refin's first stage at its trip point.

    The stage's noise, referred to its input, is read through the source's 500 ps edge. Its
    wideband part is sampled once a reference period, so it folds into the band below fref/2.
    """
    _, text = spice.run(refin_deck(vdd), corner, [], workdir, name="refin")
    figures = spice.parse_figures(text)
    if "trip_v" not in figures:
        raise JitterError("refin deck gave no trip point")
    raw = read_raw(Path(workdir) / "refin.raw")
    freqs = raw["frequency"].real
    out = np.abs(raw["onoise_spectrum"]) ** 2
    gain = np.abs(raw["onoise_spectrum"][0] / raw["inoise_spectrum"][0]) ** 2
    variance = float(np.sum(0.5 * (out[1:] + out[:-1]) * np.diff(freqs))) / gain
    slew = vdd / 500e-12
    return freqs, np.abs(raw["inoise_spectrum"]) ** 2 / slew ** 2, variance / slew ** 2, figures["trip_v"]


SOURCES = ("ring", "bias", "floor_res", "R2", "R3", "pump", "refin")
LOOP_SOURCES = ("R2", "R3", "pump", "refin")
SOURCE_NAMES = {"bias": "reference, V-to-I, replica, amplifier and mirror",
                "floor_res": "floor filter's resistor"}


def offsets():
    grid = np.geomspace(LOW, HIGH, 61)
    return np.unique(np.concatenate([grid, [1e5, 1e6, 1e7]]))


def output_spectrum(params, grid, spectra, noise, carrier, per_decade=40):
    """The output's one-sided phase spectrum (rad^2/Hz) from the grid's start to half the carrier.

    The sampled loop's gain repeats every fref, so it is used only up to fref/2. Above that the
    loop leaves the ring and its bias path free-running, and their spectra are continued along
    their power laws from the .noise points. The loop's own sources (R2, R3, pump, refin) enter
    ahead of the ring's integration, so they are continued along their last decade's slope and
    never fall slower than 1/f^2.
    """
    edge = min(params.fref / 2, grid[-1])
    below = grid <= edge * (1 + 1e-9)
    points = max(int(per_decade * math.log10(carrier / 2 / edge)), 2) + 1
    above = np.geomspace(edge, carrier / 2, points)[1:]
    free = ring_phase(noise, above)
    tail = sum(free.values())
    for name in LOOP_SOURCES:
        tail = tail + falling_tail(grid[below], spectra[name][below], above)
    total = sum(spectra[name] for name in SOURCES)[below]
    return np.concatenate([grid[below], above]), np.concatenate([total, tail])


def bias_devices(params, grid, noise, carrier):
    """Each bias path device's jitter (ps) through the loop, largest first."""
    rejected = np.abs(1 / (1 + model.open_loop(params, grid))) ** 2
    tune = noise["ktail"] ** 2 / grid ** 2 * rejected
    jitters = {}
    for name, psd in noise["bias_devices"].items():
        spectrum = tune * power_law(noise["bias_freqs"], psd, grid)
        jitters[name] = jitter_ps(grid, dbc(np.maximum(spectrum, 1e-300)), carrier)
    return dict(sorted(jitters.items(), key=lambda item: -item[1]))


def estimate(corner, workdir, params, band, vtune):
    """Phase noise by source and integrated jitter at N x fref, from the ring's impulse
    sensitivity, device noise at frozen bias points and the model's loop.

    params is the model at the lock point with icp at pump code 12, as fit saves it. The pump
    table's code for N is applied here.
    """
    from alsring import pll
    began = time.process_time()
    children = os.times()
    workdir = Path(workdir)
    params = model.table_pump(params, params.n)
    carrier = params.n * params.fref
    vdd = pll.spice_vdd(corner)
    temperature = spice.CORNERS[corner][2] + 273.15

    # fails early, ahead of the long runs, when the floor resistor cannot be found
    floor = floor_resistors(Cell("vco"))
    result = isf(corner, workdir / "kicks", band, vtune, carrier)
    noise = ring_noise(corner, workdir / "ring", result, band, vtune, params.kvco)
    grid = offsets()
    free = ring_phase(noise, grid)
    pump_freqs, pump_psd, duty = pump_noise(corner, workdir / "pump", params, vtune)
    ref_freqs, ref_psd, ref_variance, trip = reference_noise(corner, workdir / "refin", vdd)
    reference = power_law(ref_freqs, ref_psd, grid) + 2 * ref_variance / params.fref
    spectra = loop_phase(params, grid, free["ring"], free["bias"],
                         power_law(pump_freqs, pump_psd, grid), reference, temperature,
                         floor=free["floor_res"])
    total = sum(spectra.values())
    table = np.column_stack([grid, dbc(total)] + [dbc(spectra[name]) for name in SOURCES])
    np.savetxt(workdir / "phase_noise.txt", table, fmt="%.6g",
               header="offset Hz, then L dBc/Hz: total " + " ".join(SOURCES))

    jitters = {name: jitter_ps(grid, dbc(spectra[name]), carrier) for name in SOURCES}
    wide, wide_total = output_spectrum(params, grid, spectra, noise, carrier)
    at_1m = ring_phase(noise, [1e6])
    uniform = sensitivity(*result["tap"], np.arange(64) / 64)
    figures = {
        "jitter_ps": jitter_ps(grid, dbc(total), carrier),
        "sources_ps": jitters,
        "largest": largest(jitters),
        "jitter_bias_ps": jitter_ps(grid, dbc(spectra["bias"] + spectra["floor_res"]), carrier),
        "jitter_floor_res_ps": jitters["floor_res"],
        "bias_devices_ps": bias_devices(params, grid, noise, carrier),
        "floor_devices": floor,
        "period_jitter_ps": period_jitter_ps(wide, wide_total, carrier),
        "cc_jitter_ps": cc_jitter_ps(wide, wide_total, carrier),
        "l_free_1m_dbc": float(dbc(sum(at_1m.values()))[0]),
        "offsets": grid, "spectra": spectra, "total": total,
        "l_100k_dbc": float(np.interp(1e5, grid, dbc(total))),
        "l_1m_dbc": float(np.interp(1e6, grid, dbc(total))),
        "l_10m_dbc": float(np.interp(1e7, grid, dbc(total))),
        "ring_open_1m_dbc": float(dbc(at_1m["ring"])[0]),
        "bias_open_1m_dbc": float(dbc(at_1m["bias"] + at_1m["floor_res"])[0]),
        "floor_open_1m_dbc": float(dbc(at_1m["floor_res"])[0]),
        "free_ring": free["ring"], "free_bias": free["bias"] + free["floor_res"],
        "period_ps": result["period"] * 1e12, "fit_residual_ps": result["residual"] * 1e12,
        "linearity": result["linearity"], "qmax_fc": result["qmax_tap"] * 1e15,
        "isf_rms": float(np.sqrt(np.mean(uniform ** 2)) * result["qmax_tap"]),
        "isf_dc": float(np.mean(uniform) * result["qmax_tap"]),
        "kicks": len(result["tap"][0]) + len(result["tail"][0]) + 3,
        "tail_gain": noise["tail_gain"], "ktail_mhz_per_v": noise["ktail"] / 1e6,
        "ktail_isf_mhz_per_v": noise["ktail_isf"] / 1e6,
        "tailbias_nv_1mhz": float(np.sqrt(power_law(noise["bias_freqs"], noise["bias_psd"], [1e6])[0]) * 1e9),
        "pump_duty": duty, "refin_trip_v": trip, "refin_edge_fs": math.sqrt(ref_variance) * 1e15,
        "devices": noise["devices"],
    }
    spent = os.times()
    figures["cpu_s"] = (time.process_time() - began + spent.children_user - children.children_user
                        + spent.children_system - children.children_system)
    return figures


def report(figures, params):
    carrier = params.n * params.fref
    print(f"integrated jitter {LOW / 1e3:g} kHz to {HIGH / 1e6:g} MHz at {carrier / 1e6:g} MHz: "
          f"{CAPTION}")
    print(f"ring period {figures['period_ps']:.2f} ps, {figures['kicks']} kicks of "
          f"{KICK_CHARGE * 1e15:g} fC, edge fit residual {figures['fit_residual_ps']:.3f} ps, "
          f"twice the charge gives {figures['linearity']:.3f} of twice the shift")
    print(f"tap q_max {figures['qmax_fc']:.1f} fC, ISF rms {figures['isf_rms']:.3f}, "
          f"ISF mean {figures['isf_dc']:+.3f}, {figures['devices']} ring transistors at "
          f"{POINTS} frozen points")
    print(f"tailbias {figures['tailbias_nv_1mhz']:.1f} nV/rtHz at 1 MHz, vtune to tailbias "
          f"{figures['tail_gain']:.3f}, Ktail {figures['ktail_mhz_per_v']:.0f} MHz/V as Kvco over "
          f"that gain, {figures['ktail_isf_mhz_per_v']:.0f} MHz/V through the sensitivities")
    print(f"free-running L(1 MHz): ring {figures['ring_open_1m_dbc']:.1f} dBc/Hz, "
          f"bias path {figures['bias_open_1m_dbc']:.1f} dBc/Hz, of which the floor resistor "
          f"{figures['floor_open_1m_dbc']:.1f} dBc/Hz")
    print(f"pump from .noise with up and down on, times the overlap's duty of "
          f"{figures['pump_duty']:.4f}; refin from .noise with its input at the "
          f"{figures['refin_trip_v']:.3f} V trip point, {figures['refin_edge_fs']:.0f} fs rms an edge; "
          f"R2 and R3 thermal")
    total = figures["jitter_ps"] ** 2
    for name in SOURCES:
        value = figures["sources_ps"][name]
        what = f" ({SOURCE_NAMES[name]})" if name in SOURCE_NAMES else ""
        print(f"source {name}{what}: {value:.2f} ps, {100 * value ** 2 / total:.0f}% of the variance")
    print(f"largest source: {figures['largest']}")
    named = ", ".join(f"{name} {value:.2f} ps" for name, value in
                      list(figures["bias_devices_ps"].items())[:BIAS_LISTED])
    print(f"bias path devices through the loop, largest first: {named}")
    print(f"floor resistor: {', '.join(figures['floor_devices'])}")
    print(f"bias path with its floor resistor, through the loop: {figures['jitter_bias_ps']:.2f} ps, "
          f"{100 * figures['jitter_bias_ps'] ** 2 / total:.0f}% of the variance")
    print(f"jitter_bias_ps = {figures['jitter_bias_ps']:.2f}")
    print(f"jitter_floor_res_ps = {figures['jitter_floor_res_ps']:.2f}")
    print(f"period and cycle-to-cycle jitter at {carrier / 1e6:g} MHz from the output spectrum, "
          f"{LOW / 1e3:g} kHz to {carrier / 2e6:g} MHz: the sampled loop up to fref/2, and above it "
          f"the free-running ring and bias path continued along their power laws, with R2, R3, "
          f"pump and refin along their last decade's slope; the converters, dividers and output "
          f"stage are not in this estimate")
    print(f"period_jitter_ps = {figures['period_jitter_ps']:.3f}")
    print(f"cc_jitter_ps = {figures['cc_jitter_ps']:.3f}")
    print(f"l_free_1m_dbc = {figures['l_free_1m_dbc']:.1f}")
    print(f"l_100k_dbc = {figures['l_100k_dbc']:.1f}")
    print(f"l_1m_dbc = {figures['l_1m_dbc']:.1f}")
    print(f"l_10m_dbc = {figures['l_10m_dbc']:.1f}")
    print(f"jitter_cpu_s = {figures['cpu_s']:.0f}")
    print(f"jitter_ps = {figures['jitter_ps']:.2f}")


def plot(figures, out, corner="tt"):
    """Phase noise by source at the output, in a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = figures["offsets"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    ax.semilogx(grid, dbc(figures["total"]), color="0.75", linewidth=4,
                label=f"total ({figures['jitter_ps']:.2f} ps)")
    for name in SOURCES:
        ax.semilogx(grid, dbc(figures["spectra"][name]),
                    label=f"{name} ({figures['sources_ps'][name]:.2f} ps)")
    ax.semilogx(grid, dbc(figures["free_ring"]), "k:", label="ring free-running")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-160, -60)
    ax.set_title(f"phase noise by source at 800 MHz, {corner}, model estimate, extracted ring", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = spice.bench_parser("phase noise and jitter estimate at N = 32")
    parser.add_argument("--params", required=True, help="params-n32.toml from the fit")
    parser.add_argument("--plot", default=None, help="write the phase noise plot to this PNG")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"jitter-{args.corner}")
    params = model.Params.load(args.params)
    if params.n != GRADE:
        parser.error(f"the estimate is made at N = {GRADE}, and {args.params} has n = {params.n}")
    locked, band = model.locked_params(params, GRADE)
    view = f"model estimate from the impulse sensitivity and noise of {spice.VIEW}"
    with record.log(args.log, args.corner, view):
        print(f"parameters {args.params}, band {band}, vtune {locked.vtune0:.3f} V")
        try:
            figures = estimate(args.corner, workdir, locked, band, locked.vtune0)
        except (JitterError, spice.SpiceError, measure.MeasureError, model.ModelError) as error:
            print(f"jitter estimate failed: {error}", file=sys.stderr)
            return 1
        report(figures, locked)
        if args.plot:
            plot(figures, args.plot, args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
