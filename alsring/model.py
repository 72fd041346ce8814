"""Sampled z-domain model of the alsring loop, its band search and its start-up sequence."""

import argparse
import cmath
import dataclasses
import math
import sys
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

GRADES = (16, 20, 24, 28, 32)
WINDOW = (0.45, 1.20)
MIDDLE = 0.825
LEVELS = (WINDOW[0], MIDDLE, WINDOW[1])
BANDS = 16
NOMINAL_CODE = 12
PUMP_TABLE = {16: 12, 20: 13, 24: 13, 28: 13, 32: 14}
INPHASE_LIMIT = 2e-9
PRESET_TAU = 0.2e-6


UNITS = {
    "n": "divider ratio",
    "fref": "reference, Hz",
    "icp": "up current at pump code 12, A",
    "mismatch": "(Idn - Iup) / Iup at the lock point",
    "leak": "current into vctrl with up and down off, A",
    "r2": "ohm",
    "c1": "F",
    "c2": "F, with the pump's output",
    "r3": "ohm, 0 for no third pole",
    "c3": "F, with the oscillator's tuning input",
    "kvco": "output frequency gain at the lock point, Hz/V",
    "f0": "output frequency at vtune0, Hz",
    "vtune0": "V",
    "overlap": "both currents on at the end of a comparison, s",
    "delay": "detector edge to pump current, s",
    "trim_lsb": "duty trim step, s",
    "duty0": "clk_out duty at trim code 16",
    "cmp_offset": "comparator offset, share of a period",
    "vdd": "V",
}


class ModelError(ValueError):
    pass


@dataclass
class Params:
    n: int = 32
    fref: float = 25e6
    icp: float = 20e-6
    mismatch: float = 0.0
    leak: float = 0.0
    r2: float = 35e3
    c1: float = 30e-12
    c2: float = 30e-12 / 35
    r3: float = 10e3
    c3: float = 0.612e-12
    kvco: float = 0.375 * 800e6
    f0: float = 800e6
    vtune0: float = MIDDLE
    overlap: float = 300e-12
    delay: float = 0.0
    bands: list | None = None
    trim_lsb: float = 8e-12
    duty0: float = 0.536
    cmp_offset: float = 0.0
    vdd: float = 1.8

    def __post_init__(self):
        self.check()

    def check(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name == "bands":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{item.name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"{item.name} is {value}")
        if not isinstance(self.n, int) or self.n < 1:
            raise ModelError(f"n must be a positive integer, not {self.n!r}")
        for name in ("fref", "icp", "r2", "c1", "c2", "kvco", "f0", "trim_lsb", "vdd"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("r3", "c3", "overlap", "delay"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        if self.delay >= 1 / self.fref:
            raise ModelError("the pump delay must be shorter than a reference period")
        if self.mismatch <= -1:
            raise ModelError("mismatch must be above -1")
        if self.bands is not None:
            self.bands = check_bands(self.bands).tolist()

    @classmethod
    def load(cls, path):
        """Every key but the band table is required, so that no default stands in for a figure."""
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise ModelError(f"{path}: {error}") from None
        names = [item.name for item in dataclasses.fields(cls)]
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ModelError(f"{path}: unknown {plural('key', unknown)} {', '.join(unknown)}")
        missing = [name for name in names if name != "bands" and name not in data]
        if missing:
            raise ModelError(f"{path}: missing {plural('key', missing)} {', '.join(missing)}")
        if isinstance(data["n"], float):
            raise ModelError(f"{path}: n must be an integer")
        try:
            return cls(**data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def save(self, path):
        lines = []
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name == "bands" or value is None:
                continue
            # plain Python numbers, so that numpy scalars never reach the file
            value = int(value) if item.name == "n" else float(value)
            lines.append(f"{item.name} = {value!r}".ljust(27) + f" # {UNITS[item.name]}")
        if self.bands is not None:
            lines.append("# MHz at vtune 0.45, 0.825 and 1.20 V, band 0 fastest")
            lines.append("bands = [")
            lines += [f"  [{low!r}, {mid!r}, {high!r}]," for low, mid, high in self.bands]
            lines.append("]")
        Path(path).write_text("\n".join(lines) + "\n")

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def plural(word, items):
    return word if len(items) == 1 else word + "s"


CORNER_PARAMS = {"tt": "loop_nominal.toml", "ss": "loop_ss.toml", "ff": "loop_ff.toml"}


def corner_params_path(corner):
    """The parameter file with a corner's fitted loop figures."""
    if corner not in CORNER_PARAMS:
        raise ModelError(f"no model figures for corner {corner}; "
                         f"there are figures for {', '.join(CORNER_PARAMS)}")
    return Path(__file__).resolve().parent.parent / "tests" / "cases" / CORNER_PARAMS[corner]


# band table

def check_bands(bands):
    """16 rows of MHz at the three window levels, rising with vtune, band 0 fastest."""
    try:
        table = np.array(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"band table is not numeric: {error}") from None
    if table.shape != (BANDS, 3):
        raise ModelError(f"band table must be {BANDS} rows of 3, not {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError("band table holds a value that is not a positive number")
    if np.any(np.diff(table, axis=1) <= 0):
        raise ModelError("a band's frequency must rise across the window")
    if np.any(np.diff(table[:, 1]) >= 0):
        raise ModelError("band middles must fall from band 0 to band 15")
    return table


def read_bands(path):
    """A band table from a fit log (lines 'bandNN: low mid high MHz') or a bands.txt."""
    text = Path(path).read_text()
    rows = {}
    for line in text.splitlines():
        if line.startswith("band") and ":" in line:
            name, values = line.split(":", 1)
            words = values.split()
            if len(words) != 4 or words[3] != "MHz" or not name[4:].isdigit():
                raise ModelError(f"{path}: cannot read '{line}'")
            try:
                rows[int(name[4:])] = [float(word) for word in words[:3]]
            except ValueError:
                raise ModelError(f"{path}: cannot read '{line}'") from None
    if not rows:
        try:
            table = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
    else:
        if sorted(rows) != list(range(BANDS)):
            raise ModelError(f"{path}: bands {sorted(rows)} instead of 0 to {BANDS - 1}")
        table = [rows[band] for band in range(BANDS)]
    return check_bands(table)


def band_curve(row):
    """Frequency (Hz) against vtune for one band: a parabola through the three points inside
    the window, continued along its end slopes outside it."""
    low, mid, high = (value * 1e6 for value in row)
    coeffs = np.polyfit(LEVELS, [low, mid, high], 2)
    slope = np.polyder(coeffs)
    edges = [(WINDOW[0], low, np.polyval(slope, WINDOW[0])),
             (WINDOW[1], high, np.polyval(slope, WINDOW[1]))]
    a, b, c = coeffs

    def frequency(vtune):
        if vtune < WINDOW[0]:
            level, value, gain = edges[0]
        elif vtune > WINDOW[1]:
            level, value, gain = edges[1]
        else:
            return (a * vtune + b) * vtune + c
        return max(value + gain * (vtune - level), 0.05 * low)

    return frequency


def lock_point(row, target):
    """vtune (V) at which the band runs at target (Hz), and Kvco there (Hz/V)."""
    low, mid, high = (value * 1e6 for value in row)
    coeffs = np.polyfit(LEVELS, [low, mid, high], 2)
    roots = np.roots(coeffs - np.array([0.0, 0.0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.0 <= r.real <= 1.8]
    if not roots:
        raise ModelError(f"band {row} never reaches {target / 1e6:.1f} MHz")
    vtune = min(roots, key=lambda r: abs(r - MIDDLE))
    return vtune, float(np.polyval(np.polyder(coeffs), vtune))


# filter and oscillator in state space

def filter_matrices(params):
    """States vctrl, vc1 and (with a third pole) vtune; input the current into vctrl."""
    p = params
    if p.r3 > 0 and p.c3 > 0:
        a = np.array([[-(1 / p.r2 + 1 / p.r3) / p.c2, 1 / (p.r2 * p.c2), 1 / (p.r3 * p.c2)],
                      [1 / (p.r2 * p.c1), -1 / (p.r2 * p.c1), 0.0],
                      [1 / (p.r3 * p.c3), 0.0, -1 / (p.r3 * p.c3)]])
        b = np.array([1 / p.c2, 0.0, 0.0])
        tune = np.array([0.0, 0.0, 1.0])
    else:
        a = np.array([[-1 / (p.r2 * p.c2), 1 / (p.r2 * p.c2)],
                      [1 / (p.r2 * p.c1), -1 / (p.r2 * p.c1)]])
        b = np.array([1 / p.c2, 0.0])
        tune = np.array([1.0, 0.0])
    return a, b, tune


def impedance(params, s):
    """Transimpedance from pump current to vtune (ohm) at complex frequency s."""
    p = params
    z1 = p.r2 + 1 / (s * p.c1)
    zctrl = 1 / (s * p.c2 + 1 / z1 + (1 / (p.r3 + 1 / (s * p.c3)) if p.r3 > 0 and p.c3 > 0 else 0))
    if p.r3 > 0 and p.c3 > 0:
        return zctrl / (1 + s * p.r3 * p.c3)
    return zctrl


def continuous_open_loop(params, freq):
    """Icp·Z(s)·Kvco/(N·s), the loop as if the detector were continuous."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return params.icp * impedance(params, s) * params.kvco / (params.n * s)


class Sampled:
    """The loop discretised exactly over one reference period.

    Each comparison delivers its charge as an impulse at the reference edge plus the pump delay
    (impulse invariance), and the filter and the oscillator's phase are carried over the rest of
    the period by the matrix exponential of the continuous equations.
    """

    def __init__(self, params):
        self.params = params
        a, b, tune = filter_matrices(params)
        size = a.shape[0]
        period = 1 / params.fref

        # fb timing (s, late positive) falls as the oscillator runs fast
        flock = params.n * params.fref
        self.a = np.zeros((size + 1, size + 1))
        self.a[:size, :size] = a
        self.a[size, :size] = -params.kvco / flock * tune
        self.b = np.append(b, 0.0)
        self.phi = expm(self.a * period)
        self.kick = expm(self.a * (period - params.delay)) @ self.b

        # leakage flows all period long
        block = np.zeros((size + 2, size + 2))
        block[:size + 1, :size + 1] = self.a
        block[:size + 1, size + 1] = self.b
        self.steady = expm(block * period)[:size + 1, size + 1]
        self.size = size + 1

    def gain(self, error):
        p = self.params
        return p.icp if error >= 0 else p.icp * (1 + p.mismatch)

    def charge(self, error):
        """Net pump charge of one comparison: the wider pulse, less the overlap's mismatch."""
        p = self.params
        return self.gain(error) * error - p.mismatch * p.icp * p.overlap

    def open_loop(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        z = np.exp(2j * math.pi * freq / self.params.fref)
        eye = np.eye(self.size)
        gains = np.empty(freq.shape, dtype=complex)
        static = static_error(self.params)
        for index, zk in enumerate(z):
            response = np.linalg.solve(zk * eye - self.phi, self.kick)[-1]
            gains[index] = -self.gain(static) * response
        return gains


def static_error(params):
    """Phase error at which a period's charge cancels: overlap mismatch against leakage."""
    p = params
    error = p.mismatch * p.overlap - p.leak / (p.icp * p.fref)
    if error < 0:
        error = (p.mismatch * p.icp * p.overlap - p.leak / p.fref) / (p.icp * (1 + p.mismatch))
    return error


def open_loop(params, freq):
    """Sampled open-loop gain at freq (Hz), scalar or array."""
    gains = Sampled(params).open_loop(freq)
    return complex(gains[0]) if np.ndim(freq) == 0 else gains


def crossover(gain_of, low, high):
    """Highest frequency where |gain| falls through 1, and the unwrapped phase there (deg)."""
    grid = np.geomspace(low, high, 400)
    gains = gain_of(grid)
    magnitude = np.abs(gains)
    if not np.all(np.isfinite(gains)):
        raise ModelError("open loop is not finite")
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ModelError("open loop gain never crosses unity below half the reference")
    k = falls[-1]
    unity = brentq(lambda f: abs(gain_of(np.array([f]))[0]) - 1, grid[k], grid[k + 1], xtol=1.0)

    # phase from the double integrator at low frequency upward
    phase = np.degrees(np.unwrap(np.angle(gains)))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    local = math.degrees(cmath.phase(gain_of(np.array([unity]))[0]))
    nearest = np.interp(unity, grid, phase)
    local += 360.0 * round((nearest - local) / 360.0)
    return unity, local


def margins(params):
    """Unity-gain frequency (Hz) and phase margin (deg) of the sampled open loop."""
    loop = Sampled(params)
    unity, phase = crossover(loop.open_loop, 1e3, 0.499 * params.fref)
    return unity, 180.0 + phase


def continuous_margins(params):
    unity, phase = crossover(lambda f: continuous_open_loop(params, f), 1e3, 1e3 * params.fref)
    return unity, 180.0 + phase


def step_response(params, error0, cycles):
    """Phase error (s, fb late positive) at successive reference edges, the first error0."""
    loop = Sampled(params)
    state = np.zeros(loop.size)
    state[-1] = error0
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = state[-1]
        state = loop.phi @ state + loop.kick * loop.charge(errors[k]) + loop.steady * params.leak
    return errors


# band search

def count(freq_hz, n, cycles, phase, fref=25e6):
    """fb rising edges in `cycles` reference periods, fb already `phase` of a period along."""
    return math.floor(cycles * freq_hz / (n * fref) + phase)


def count_values(freq_hz, n, cycles, fref=25e6):
    """Every value a count can take over the start phase."""
    expected = cycles * freq_hz / (n * fref)
    low = math.floor(expected)
    return [low] if expected == low else [low, low + 1]


def _walk(middles, n, fref, reader, steps=None):
    """Binary search over the four band bits, then the result and its neighbours over 64
    cycles. reader(slot, freq, cycles) gives each count in turn."""
    if steps is None:
        steps = []
    result = 0
    for slot, bit in enumerate((3, 2, 1, 0)):
        trial = result | (1 << bit)
        value = reader(slot, middles[trial], 32)
        steps.append((trial, 32, value))
        if value > 32:
            result = trial

    best, best_miss = None, None
    for slot, candidate in zip((4, 5, 6), (result, result - 1, result + 1)):
        if not 0 <= candidate < BANDS:
            continue
        value = reader(slot, middles[candidate], 64)
        steps.append((candidate, 64, value))
        miss = abs(value - 64)
        if best is None or miss < best_miss:
            best, best_miss = candidate, miss
    return best


def search(bands, n, phases=None, fref=25e6):
    """Band the search returns with the ring at the window's middle.

    phases are the counter's start phases (fractions of an fb period) of the seven counts in
    order: bits 3 to 0, then the result, its faster and its slower neighbour. A scalar is used
    for every count.
    """
    return search_steps(bands, n, 0.0 if phases is None else phases, fref)[1]


def search_middle(middles, n, phases=0.0, fref=25e6):
    """The search from each band's frequency (MHz) at the window's middle alone, which is all
    that it reads, since the preset holds vtune there."""
    middles = np.asarray(middles, dtype=float)
    if middles.shape != (BANDS,) or not np.all(np.isfinite(middles)) or np.any(middles <= 0):
        raise ModelError(f"the search needs {BANDS} positive frequencies, not {middles}")
    phases = np.broadcast_to(np.asarray(phases, dtype=float), (7,))
    return _walk(middles * 1e6, n, fref, lambda slot, freq, cycles: count(freq, n, cycles,
                                                                          phases[slot], fref))


def search_steps(bands, n, phases=0.0, fref=25e6):
    """The search's counts in order, as (band, cycles, count), and the band it returns."""
    middles = check_bands(bands)[:, 1] * 1e6
    phases = np.broadcast_to(np.asarray(phases, dtype=float), (7,))
    if not np.all((phases >= 0) & (phases < 1)):
        raise ModelError("start phases must lie in [0, 1)")
    steps = []
    band = _walk(middles, n, fref, lambda slot, freq, cycles: count(freq, n, cycles,
                                                                    phases[slot], fref), steps)
    return steps, band


def search_outcomes(bands, n, fref=25e6):
    """Every band the search can return over the counts' start phases."""
    return middle_outcomes(check_bands(bands)[:, 1], n, fref)


def middle_outcomes(middles, n, fref=25e6):
    """search_outcomes from each band's frequency (MHz) at the window's middle alone."""
    middles = np.asarray(middles, dtype=float)
    if middles.shape != (BANDS,) or not np.all(np.isfinite(middles)) or np.any(middles <= 0):
        raise ModelError(f"the search needs {BANDS} positive frequencies, not {middles}")
    middles = middles * 1e6
    outcomes = set()
    choices = [None] * 7

    def reader(slot, freq, cycles):
        values = count_values(freq, n, cycles, fref)
        return values[min(choices[slot], len(values) - 1)]

    for choices[:] in product((0, 1), repeat=7):
        outcomes.add(_walk(middles, n, fref, reader))
    return outcomes


def holds(row, target_hz):
    return row[0] * 1e6 <= target_hz <= row[2] * 1e6


def reachable(bands, n, fref=25e6):
    """True when every band the search can return holds N·fref inside its window."""
    table = check_bands(bands)
    return all(holds(table[band], n * fref) for band in search_outcomes(table, n, fref))


def n_reachable(bands, dividers_ok, fref=25e6):
    """Count of the five grades that the search reaches and the dividers divide correctly.

    dividers_ok is one flag for every grade, or a mapping from N to a flag.
    """
    table = check_bands(bands)
    if isinstance(dividers_ok, dict):
        missing = [n for n in GRADES if n not in dividers_ok]
        if missing:
            raise ModelError(f"no divider flag for N = {missing}")
        flags = {n: bool(dividers_ok[n]) for n in GRADES}
    else:
        flags = {n: bool(dividers_ok) for n in GRADES}
    return sum(1 for n in GRADES if flags[n] and reachable(table, n, fref))


def table_pump(params, n):
    """Params with the up current of the pump table's code for N, in place of code 12's."""
    return params.replace(icp=params.icp * (PUMP_TABLE[n] + 1) / (NOMINAL_CODE + 1))


def locked_params(params, n=None, band=None):
    """Params at the lock point of the band the search picks (start phase 0) for N."""
    n = params.n if n is None else n
    if params.bands is None:
        raise ModelError("the lock point needs a band table")
    table = check_bands(params.bands)
    band = search(table, n, fref=params.fref) if band is None else band
    target = n * params.fref
    vtune, kvco = lock_point(table[band], target)
    return params.replace(n=n, kvco=kvco, f0=target, vtune0=vtune), band


def corner_figures(params):
    """Bandwidth, phase margin and reachability at one corner from its band table."""
    figures = {}
    for n in (16, 32):
        locked, band = locked_params(params, n)
        unity, margin = margins(table_pump(locked, n))
        figures[f"band{n}"] = band
        figures[f"kvco{n}_per_v"] = locked.kvco / locked.f0
        figures[f"bw{n}_mhz"] = unity / 1e6
        figures[f"pm{n}_deg"] = margin
    return figures


# one reference cycle at a time

@dataclass
class Cycle:
    fb_edges: int
    inphase: bool
    cmp: bool
    phase_error: float
    fb_times: tuple = ()


class Loop:
    """The loop at the logic's pace: one call is one reference cycle.

    A call covers half a period either side of its reference edge, so the detector's
    comparison of that edge ends inside the call whichever input leads. The pump runs the
    tri-state detector's pulses on the filter exactly, and the ring follows its band's curve.
    """

    STEPS = 64

    def __init__(self, params, vtune=0.0):
        self.params = params
        a, b, tune = filter_matrices(params)
        self.tune = tune
        values, vectors = np.linalg.eig(a)
        self.rates = values.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ b
        self.modes = self.inverse @ np.full(a.shape[0], float(vtune))
        self.tune_row = tune @ self.vectors
        self.factors = {}
        self.period = 1 / params.fref
        self.time = 0.0
        self.ring_phase = 0.0
        self.next_fb = None
        self.up = self.dn = False
        self.up_at = self.dn_at = None
        self.reset_at = None
        self.pump_events = []
        self.pump_up = self.pump_dn = False
        self.curves = None
        if params.bands is not None:
            self.curves = [band_curve(row) for row in check_bands(params.bands)]

    def lock(self, error, band=0, n=None):
        """Start in lock at vtune0 with the next fb edge `error` after the next reference edge."""
        n = self.params.n if n is None else n
        self.modes = self.inverse @ np.full(self.vectors.shape[0], self.params.vtune0)
        freq = self.frequency(band, self.params.vtune0)
        self.next_fb = self.ring_phase + n
        self.ring_phase = self.next_fb - (self.period / 2 + error) * freq

    # node voltages
    @property
    def voltages(self):
        return self.vectors @ self.modes

    @property
    def vtune(self):
        return float(self.tune @ self.voltages)

    @property
    def vctrl(self):
        return float(self.vectors[0] @ self.modes)

    def frequency(self, band, vtune):
        if self.curves is None:
            p = self.params
            return max(p.f0 + p.kvco * (vtune - p.vtune0), 0.05 * p.f0)
        return self.curves[band](vtune)

    def advance(self, modes, current, span):
        """Modes after span (s) with a constant current into vctrl."""
        key = round(span * 1e15)
        factors = self.factors.get(key)
        if factors is None:
            grown = np.exp(self.rates * span)
            spread = np.array([span if abs(rate * span) < 1e-12 else math.expm1(rate * span) / rate
                               for rate in self.rates]) * self.drive
            factors = (grown, spread)
            if len(self.factors) < 4:
                self.factors[key] = factors
        grown, spread = factors
        return grown * modes + spread * current

    def pump_current(self, icp, enable):
        p = self.params

        # leakage flows with the pump disabled too
        current = p.leak
        if not enable:
            return current
        vctrl = self.vctrl
        if self.pump_up and vctrl < p.vdd - 0.2:
            current += icp
        if self.pump_dn and vctrl > 0.2:
            current -= icp * (1 + p.mismatch)
        return current

    def detector(self, time, edge):
        """Tri-state detector: an edge sets its flop, both set reset after the overlap."""
        if edge == "ref" and not self.up:
            self.up, self.up_at = True, time
        elif edge == "fb" and not self.dn:
            self.dn, self.dn_at = True, time
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = time + self.params.overlap
        self.pump_events.append((time + self.params.delay, self.up, self.dn))

    def cycle(self, band, n, icp_code, duty_code, preset, enable, ref_running=True):
        """One reference cycle: fb edges, inphase, cmp and the detector's last phase error
        (s, fb late positive, NaN when nothing was compared)."""
        p = self.params
        if not 0 <= band < BANDS or not 0 <= icp_code < 16 or not 0 <= duty_code < 32:
            raise ModelError(f"code out of range: band {band}, icp {icp_code}, duty {duty_code}")
        icp = p.icp * (icp_code + 1) / (NOMINAL_CODE + 1)
        start = self.time
        stop = start + self.period
        edge = start + self.period / 2
        ref_pending = bool(ref_running)
        if self.next_fb is None:
            self.next_fb = float(n)
        fb_edges = 0
        fb_times = []
        compared = []
        step = self.period / self.STEPS

        t = start
        while t < stop - 1e-18:
            # next fixed event
            events = [stop, t + step]
            if ref_pending:
                events.append(edge)
            if self.reset_at is not None:
                events.append(self.reset_at)
            if self.pump_events:
                events.append(self.pump_events[0][0])
            end = max(min(events), t)
            span = end - t

            current = self.pump_current(icp, enable)
            before = self.frequency(band, float(self.tune_row @ self.modes))
            modes = self.advance(self.modes, current, span)
            after = self.frequency(band, float(self.tune_row @ modes))
            turn = 0.5 * (before + after) * span

            # an fb edge inside the step ends it there
            if self.ring_phase + turn >= self.next_fb and turn > 0:
                share = (self.next_fb - self.ring_phase) / turn
                span *= share
                end = t + span
                self.modes = self.advance(self.modes, current, span)
                self.ring_phase = self.next_fb
                self.next_fb += n
                fb_edges += 1
                fb_times.append(end)
                t = end
                self.detector(t, "fb")
            else:
                self.modes = modes
                self.ring_phase += turn
                t = end

            if ref_pending and t >= edge:
                ref_pending = False
                self.detector(t, "ref")
            if self.reset_at is not None and t >= self.reset_at:
                compared.append(self.dn_at - self.up_at)
                self.reset_at = None
                self.up = self.dn = False
                self.pump_events.append((t + p.delay, False, False))
            while self.pump_events and self.pump_events[0][0] <= t:
                _, self.pump_up, self.pump_dn = self.pump_events.pop(0)

        self.time = stop
        self.next_fb = min(self.next_fb, self.ring_phase + n)

        # preset pulls every filter node to the window's middle
        if preset:
            pulled = MIDDLE + (self.voltages - MIDDLE) * math.exp(-self.period / PRESET_TAU)
            self.modes = self.inverse @ pulled

        if compared:
            error = compared[-1]
        elif self.up:
            error = stop - self.up_at
        elif self.dn:
            error = -(stop - self.dn_at)
        else:
            error = float("nan")
        inphase = bool(ref_running and compared and abs(error) < INPHASE_LIMIT)

        duty = p.duty0 + (duty_code - 16) * p.trim_lsb * self.frequency(band, self.vtune)
        return Cycle(fb_edges, inphase, bool(duty - 0.5 > p.cmp_offset), float(error),
                     tuple(fb_times))


# start-up sequence in Python

# duty search windows in reference cycles, bit 4 first
DUTY_WINDOWS = (6, 17, 15, 12, 10)


class Sequencer:
    """The logic's start-up steps run in Python around Loop, for timing the phases."""

    BIAS = 50
    PRESET = 25
    SETTLE = 4
    LOCK_RUN = 128
    TAIL = 400

    def __init__(self, params, loop=None):
        self.params = params
        self.loop = loop or Loop(params)
        self.cycles = 0
        self.phases = []
        self.errors = []
        self.band = 0
        self.duty = 16
        self.settled = None
        self.ready = None

    @property
    def now_us(self):
        return self.cycles / self.params.fref * 1e6

    def run(self, n, count, preset, enable):
        edges = 0
        states = []
        for _ in range(count):
            state = self.loop.cycle(self.band, n, PUMP_TABLE[n], self.duty, preset, enable)
            self.cycles += 1
            edges += state.fb_edges
            states.append(state)
            self.errors.append((self.now_us, state.phase_error))
        return edges, states

    def phase(self, name, began):
        self.phases.append((name, began, self.now_us))

    def search(self, n):
        began = self.now_us
        self.band = 0
        for bit in (3, 2, 1, 0):
            trial = self.band | (1 << bit)
            self.band = trial
            self.run(n, self.SETTLE, True, False)
            edges, _ = self.run(n, 32, True, False)
            if edges <= 32:
                self.band = trial & ~(1 << bit)
        self.phase("band search", began)

        began = self.now_us
        result = self.band
        best, best_miss = None, None
        for candidate in (result, result - 1, result + 1):
            if not 0 <= candidate < BANDS:
                continue
            self.band = candidate
            self.run(n, self.SETTLE, True, False)
            edges, _ = self.run(n, 64, True, False)
            if best is None or abs(edges - 64) < best_miss:
                best, best_miss = candidate, abs(edges - 64)
        self.band = best
        self.phase("neighbour check", began)

    def acquire(self, n, limit_us=30.0):
        """Pump on until 128 cycles in a row in phase, with each of their four 32-cycle counts
        within one of 32."""
        began = self.now_us
        history = []
        while self.now_us - began < limit_us:
            edges, (state,) = self.run(n, 1, False, True)
            history.append((state.inphase, edges))
            recent = history[-self.LOCK_RUN:]
            if len(recent) < self.LOCK_RUN or not all(inphase for inphase, _ in recent):
                continue
            counts = [sum(e for _, e in recent[k:k + 32]) for k in range(0, self.LOCK_RUN, 32)]
            if all(abs(c - 32) <= 1 for c in counts):
                return self.now_us - self.LOCK_RUN / self.params.fref * 1e6, self.now_us
        return None, None

    def trim(self, n):
        """The duty search, bit 4 first from code 16, one comparator decision at the end of
        each bit's window."""
        began = self.now_us

        # the search reads the locked flop, a cycle after lock is declared
        self.run(n, 1, False, True)
        code = 0
        for step, window in zip((16, 8, 4, 2, 1), DUTY_WINDOWS):
            self.duty = code | step
            _, states = self.run(n, window, False, True)
            if not states[-1].cmp:
                code |= step
        self.duty = code
        self.phase("duty trim", began)

    def watch(self, n, limit_us=10.0):
        """Pump on until two low inphase samples within 16 cycles or a 32-cycle count off by 2."""
        began = self.now_us
        lows = []
        window_edges = 0
        for index in range(int(limit_us * 1e-6 * self.params.fref)):
            edges, (state,) = self.run(n, 1, False, True)
            if not state.inphase:
                lows = [k for k in lows if index - k < 16] + [index]
            window_edges += edges
            if index % 32 == 31:
                if abs(window_edges - 32) >= 2:
                    break
                window_edges = 0
            if len(lows) >= 2:
                break
        else:
            self.phase("lock held", began)
            return False
        self.phase("lock loss", began)

        # the logic returns the trim to 16 while locked is low
        self.duty = 16
        return True

    def start(self, n, cold=True):
        began = self.now_us
        if cold:
            self.run(n, self.BIAS, False, False)
            self.phase("bias wait", began)
            began = self.now_us
        self.run(n, self.PRESET, True, False)
        self.phase("preset", began)
        self.search(n)
        began = self.now_us
        inphase, locked = self.acquire(n)
        if locked is None:
            self.phase("lock not declared", began)
            return None, None
        self.phases.append(("pull-in", began, inphase))
        self.phases.append(("lock declaration", inphase, locked))
        self.trim(n)
        self.ready = self.now_us

        # settling judged against the mean of the tail
        start = len(self.errors)
        self.run(n, self.TAIL, False, True)
        self.phase("ready", self.ready)
        tail = np.array(self.errors[start:])
        final = float(np.mean(tail[-64:, 1]))
        errors = np.array(self.errors)
        since = errors[:, 0] > began
        outside = errors[since & (np.abs(errors[:, 1] - final) > 50e-12), 0]
        settled = float(outside[-1]) if outside.size else began
        self.settled = settled
        return max(locked, settled), final


def print_phases(sequencer, origin, label):
    print(f"{label}:")
    for name, began, ended in sequencer.phases:
        if began >= origin:
            print(f"  {name:30s} {began - origin:7.2f} to {ended - origin:7.2f} us")


def start_up(params, n, relock_n):
    """Cold start at n, then an N change to relock_n, through the Python sequencer."""
    params = params.replace(n=n)
    sequencer = Sequencer(params)
    lock, final = sequencer.start(n, cold=True)
    print_phases(sequencer, 0.0, f"cold start at N = {n}")
    if lock is None:
        print("lock_us = not locked (Python search)")
        return None
    print(f"  band {sequencer.band}, within 50 ps of its final {round(final * 1e12, 1) + 0:.1f} ps "
          f"from {sequencer.settled:.2f} us, duty code {sequencer.duty}")
    print(f"lock_us = {lock:.2f}   (Python search around the model, not the logic)")
    print(f"ready_us = {sequencer.ready:.2f}")

    origin = sequencer.now_us
    count_before = len(sequencer.phases)
    if not sequencer.watch(relock_n):
        print("the N change went unseen (Python search)")
        return None
    relock, final = sequencer.start(relock_n, cold=False)
    sequencer.phases = sequencer.phases[count_before:]
    print_phases(sequencer, origin, f"relock after N changes from {n} to {relock_n}")
    if relock is None:
        print("relock_us = not locked (Python search)")
        return None
    print(f"  band {sequencer.band}, within 50 ps of its final {round(final * 1e12, 1) + 0:.1f} ps "
          f"from {sequencer.settled - origin:.2f} us, duty code {sequencer.duty}")
    print(f"relock_us = {relock - origin:.2f}   (Python search around the model)")
    print(f"relock_ready_us = {sequencer.ready - origin:.2f}")
    return lock


# gain spread

SPREAD = {"kvco_low": 0.30, "kvco_high": 0.45, "pump_low": 0.95 ** 4, "pump_high": 1.05 ** 4}


def sweep(params):
    """The four corners of the gain spread at N = 16 and 32."""
    rows = []
    for per_volt, pump in product((SPREAD["kvco_low"], SPREAD["kvco_high"]),
                                  (SPREAD["pump_low"], SPREAD["pump_high"])):
        for n in (16, 32):
            corner = params.replace(n=n, kvco=per_volt * n * params.fref,
                                    f0=n * params.fref, icp=params.icp * pump)
            unity, margin = margins(corner)
            rows.append((per_volt, pump, n, unity, margin))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampled loop model and the Python band search")
    parser.add_argument("--n", type=int, choices=GRADES, default=None)
    parser.add_argument("--relock-n", type=int, choices=GRADES, default=None)
    parser.add_argument("--params", default=None, help="TOML parameter file")
    parser.add_argument("--bands", default=None, help="fit log or bands.txt for the band table")
    parser.add_argument("--sweep", action="store_true")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--log", default=None)
    parser.add_argument("--python", action="store_true",
                        help="start up through the Python sequencer (python3 -m alsring.cosim "
                             "runs the start-up around the logic)")
    args = parser.parse_args(argv)
    if args.n is None and not args.sweep:
        parser.error("give --n or --sweep")
    if args.n is not None and not args.python:
        parser.error("--n starts up through the Python sequencer with --python; the start-up "
                     "around the logic is python3 -m alsring.cosim --n N")

    from alsring import record
    root = Path(__file__).resolve().parent.parent
    try:
        default = corner_params_path(args.corner)
        params = Params.load(args.params or default)
        if args.bands:
            params = params.replace(bands=read_bands(args.bands).tolist())
    except (ModelError, OSError) as error:
        print(error, file=sys.stderr)
        return 2

    view = "model"
    with record.log(args.log, args.corner, view):
        print(f"parameters {args.params or default.relative_to(root)}"
              + (f", bands from {args.bands}" if args.bands else ""))
        if args.sweep:
            unity, margin = margins(params)
            print(f"nominal: Kvco/f {params.kvco / params.f0:.3f} /V, N = {params.n}, "
                  f"bw {unity / 1e6:.3f} MHz, pm {margin:.1f} deg")
            print("gain spread: Kvco/f 0.30 and 0.45 /V, pump current times 0.95^4 and 1.05^4 "
                  "(table, window mismatch, VDD, mirror)")
            print(f"{'Kvco/f (/V)':>11} {'pump':>6} {'N':>3} {'bw (MHz)':>9} {'pm (deg)':>9}")
            rows = sweep(params)
            for per_volt, pump, n, unity, margin in rows:
                print(f"{per_volt:11.2f} {pump:6.3f} {n:3d} {unity / 1e6:9.3f} {margin:9.1f}")
            print(f"bw_min_mhz = {min(r[3] for r in rows) / 1e6:.3f}")
            print(f"bw_max_mhz = {max(r[3] for r in rows) / 1e6:.3f}")
            print(f"pm_min_deg = {min(r[4] for r in rows):.1f}")
            if params.bands is not None:
                print("at the lock point that the search picks in the file's bands:")
                for key, value in corner_figures(params).items():
                    print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
        if args.n is not None:
            if params.bands is None:
                print("the start-up run needs a band table", file=sys.stderr)
                return 1
            relock = args.relock_n or (32 if args.n != 32 else 16)
            return 0 if start_up(params, args.n, relock) is not None else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
