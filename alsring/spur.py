"""Reference sidebands from the control voltage ripple in lock."""

import numpy as np

from alsring.measure import MeasureError, waveform

FREF = 25e6
HARMONICS = 8
MIN_CYCLES = 4
# a ripple below this level is reported at it, so that a quiet line still prints a number
FLOOR_DBC = -200.0


def uniform(t, v, step):
    """v resampled onto a grid of the given step, from the first time on.

    A repeated time point, as ngspice writes at a breakpoint, keeps its last value.
    """
    t, v = waveform(t, v)
    if not step > 0:
        raise MeasureError("resampling step must be positive")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    last = np.append(np.diff(t) > 0, True)
    t, v = t[last], v[last]
    if t.size < 2:
        raise MeasureError("a waveform needs at least two distinct times")
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1)
    return grid, np.interp(grid, t, v)


def sidebands(t, v, kvco, fref=FREF, harmonics=HARMONICS):
    """Sideband level (dBc) at each of the first harmonics of fref.

    t must be uniformly sampled. The last whole number of reference cycles is used, so
    each component falls exactly on a bin, and each ripple amplitude A at fm is taken as
    narrowband FM: kvco * A / (2 * fm).
    """
    t, v = waveform(t, v)
    if not (np.isfinite(kvco) and kvco > 0):
        raise MeasureError("oscillator gain must be positive, in Hz/V")
    if not (np.isfinite(fref) and fref > 0):
        raise MeasureError("reference frequency must be positive")
    steps = np.diff(t)
    step = float(np.mean(steps))
    if not step > 0 or np.any(steps <= 0):
        raise MeasureError("time must rise strictly")
    if np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasureError("time is not uniformly sampled")

    per_cycle = 1 / (fref * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6 * per_cycle:
        raise MeasureError("the step must divide the reference period")
    per_cycle = int(round(per_cycle))
    if 2 * harmonics >= per_cycle:
        raise MeasureError(f"{per_cycle} samples a cycle cannot resolve {harmonics} harmonics")
    cycles = t.size // per_cycle
    if cycles < MIN_CYCLES:
        raise MeasureError(f"ripple holds {cycles} whole reference cycles, fewer than {MIN_CYCLES}")

    # last whole cycles
    v = v[-cycles * per_cycle:]
    spectrum = np.fft.rfft(v) / v.size
    levels = []
    for k in range(1, harmonics + 1):
        amplitude = 2 * abs(spectrum[k * cycles])
        fm = k * fref
        ratio = kvco * amplitude / (2 * fm)
        levels.append(20 * np.log10(ratio) if ratio > 10 ** (FLOOR_DBC / 20) else FLOOR_DBC)
    return np.array(levels)


def worst_spur(t, v, kvco, fref=FREF, harmonics=HARMONICS):
    """(level in dBc, offset in Hz) of the largest reference sideband."""
    levels = sidebands(t, v, kvco, fref, harmonics)
    k = int(np.argmax(levels))
    return float(levels[k]), (k + 1) * fref
