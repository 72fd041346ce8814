"""Edge, phase, lock and duty measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def waveform(t, v):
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
    t, v = waveform(t, v)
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
    t, v = waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises <= stop], falls[falls <= stop]
    return duty_from_edges(rises, falls)


def duty_from_edges(rises, falls):
    """High time over period from rising and falling edge lists, one fall in every period."""
    rises = edge_list(rises, "rising edges")
    falls = edge_list(falls, "falling edges")
    if rises.size < 2:
        raise MeasureError("duty cycle needs at least two rising edges")
    high = 0.0
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise MeasureError(f"period starting at {rise:.4g} s has {fall.size} falling edges")
        high += fall[0] - rise
    return high / (rises[-1] - rises[0])


def edge_list(edges, name="edges"):
    """Edge times as a finite, strictly rising one-dimensional array."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} hold a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} are not in time order")
    return edges


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own (fb late > 0)."""
    ref = edge_list(ref_edges, "reference edges")
    fb = edge_list(fb_edges, "feedback edges")
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    pos = np.searchsorted(fb, ref)
    before = fb[np.clip(pos - 1, 0, fb.size - 1)]
    after = fb[np.clip(pos, 0, fb.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    return nearest - ref


def lock_decision(ref_edges, fb_edges, start, stop, tolerance=50e-12):
    """Lock over [start, stop]: one fb edge per reference cycle and phase error within
    tolerance of its mean. Returns (locked, mean error, worst deviation, cycles)."""
    ref = edge_list(ref_edges, "reference edges")
    fb = edge_list(fb_edges, "feedback edges")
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


def frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall between start and stop."""
    edges = edge_list(edges)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError("frequency needs two edges in its window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_check(edges, start, stop, target, tolerance=1e-3):
    """Whether the mean frequency over the window is within tolerance of target.

    Returns (within, frequency, relative error).
    """
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    measured = frequency(edges, start, stop)
    error = measured / target - 1
    return abs(error) <= tolerance, measured, error


def edges_per_period(fb_edges, clock_edges, start=None, stop=None):
    """Clock edges in each fb period [fb[k], fb[k+1]) that lies wholly inside the window."""
    fb = edge_list(fb_edges, "feedback edges")
    clock = edge_list(clock_edges, "clock edges")
    if start is not None:
        fb = fb[fb >= start]
    if stop is not None:
        fb = fb[fb <= stop]
    if fb.size < 2:
        raise MeasureError("edge count needs two fb edges in its window")
    return np.diff(np.searchsorted(clock, fb, side="left"))


def slope(t, v, start, stop):
    """Least-squares slope of v over [start, stop], in units of v per second."""
    t, v = waveform(t, v)
    inside = (t >= start) & (t <= stop)
    if stop <= start or np.count_nonzero(inside) < 3:
        raise MeasureError("slope needs three points in a non-empty window")
    # time-weighted fit, because the simulator crowds its points around the edges
    tw, vw = t[inside], v[inside]
    weight = np.gradient(tw)
    if not np.all(weight > 0):
        raise MeasureError("slope window holds repeated time points")
    return float(np.polyfit(tw, vw, 1, w=np.sqrt(weight))[0])


def average(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal."""
    t, v = waveform(t, v)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError("average window must be non-empty and inside the waveform")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    vw = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2 / (stop - start))


def agreement(model, transistors):
    """Peak difference of two phase-error sequences as a percentage of the first compared error."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or model.size < 2:
        raise MeasureError("agreement needs two equal sequences of two or more errors")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("agreement input holds a non-finite value")
    if transistors[0] == 0:
        raise MeasureError("agreement needs a non-zero first error")
    return float(np.max(np.abs(model - transistors)) / abs(transistors[0]) * 100)


def loop_lock(ref_edges, fb_edges, clock_edges, start, stop, target, tolerance=50e-12,
              frequency_tolerance=1e-3):
    """Lock over [start, stop]: the phase test of lock_decision, and the clock at target.

    Returns (locked, mean error, worst deviation, cycles, clock frequency, its relative error).
    """
    steady, mean, deviation, cycles = lock_decision(ref_edges, fb_edges, start, stop, tolerance)
    on_frequency, measured, error = frequency_check(clock_edges, start, stop, target,
                                                    frequency_tolerance)
    return steady and on_frequency, mean, deviation, cycles, measured, error
