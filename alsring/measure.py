"""Edge, phase, lock and duty measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    above = v >= level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t0 + frac * (t1 - t0)


def duty_cycle(t, v, level, start=None, stop=None):
    """High time over period, averaged over the whole periods between start and stop."""
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises <= stop], falls[falls <= stop]
    if rises.size < 2:
        raise MeasureError("duty cycle needs at least two rising edges")
    first, last = rises[0], rises[-1]
    high = 0.0
    for rise, nxt in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < nxt)]
        if fall.size != 1:
            raise MeasureError(f"period starting at {rise:.4g} s has {fall.size} falling edges")
        high += fall[0] - rise
    return high / (last - first)


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own (fb late > 0)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasureError("edge list holds a non-finite value")
    pos = np.searchsorted(fb, ref)
    before = fb[np.clip(pos - 1, 0, fb.size - 1)]
    after = fb[np.clip(pos, 0, fb.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    return nearest - ref


def lock_decision(ref_edges, fb_edges, start, stop, tolerance=50e-12):
    """Lock over [start, stop]: one fb edge per reference cycle and phase error within
    tolerance of its mean. Returns (locked, mean error, worst deviation, cycles)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if stop <= start:
        raise MeasureError("lock window is empty")
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size < 3:
        raise MeasureError("lock window holds fewer than three reference edges")
    period = np.median(np.diff(ref))
    # each reference cycle, centred on its edge, must hold exactly one feedback edge
    counts = [np.count_nonzero((fb >= r - period / 2) & (fb < r + period / 2)) for r in ref]
    errors = phase_errors(ref, fb)
    mean = float(np.mean(errors))
    worst = float(np.max(np.abs(errors - mean)))
    locked = all(c == 1 for c in counts) and worst <= tolerance
    return locked, mean, worst, ref.size


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst needs finite values")
    return float(values[np.argmax(np.abs(values))])
