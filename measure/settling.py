"""Step settling time from a transient record."""

import math

import numpy as np


def checked_record(t, v):
    """The two columns of a transient record as arrays, refused if they can't be one."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("t and v must be two lists of equal length")
    if t.size < 2:
        raise ValueError("a record needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or inf")
    # ngspice can repeat a time point at a breakpoint, so equal times are allowed
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    return t, v


def settling_time(t, v, t_edge, v_final, tol):
    """Time from t_edge after which |v - v_final| <= tol holds to the end of the record."""
    t, v = checked_record(t, v)
    for name, value in (("t_edge", t_edge), ("v_final", v_final), ("tol", tol)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    if not tol > 0:
        raise ValueError("tol must be positive")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"record from {t[0]:g} to {t[-1]:g} does not span the edge at {t_edge:g}")

    error = v - v_final
    outside = np.flatnonzero(np.abs(error) > tol)
    if outside.size == 0:
        raise ValueError("record is within tolerance throughout, so no step is seen")
    if outside[-1] == t.size - 1:
        raise ValueError("record ends outside the tolerance band")

    # last exit from the band, interpolated on the segment that re-enters it
    i = outside[-1]
    bound = v_final + math.copysign(tol, error[i])
    if t[i + 1] == t[i]:
        t_settled = t[i + 1]
    else:
        t_settled = t[i] + (bound - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])

    if t_settled <= t_edge:
        raise ValueError("record settles before the edge, so no step is seen after it")
    return float(t_settled - t_edge)


def glitch_impulse(t, v, t_edge, v_before, v_after):
    """Area in V s of the move the wrong way after t_edge, before v steps from v_before to v_after.

    The part of v beyond v_before on the side away from v_after is integrated from the edge to
    the output's first half-way crossing, which holds every wrong-way lobe up to the last
    crossing back through v_before. A record that never reaches half way has no step.
    """
    t, v = checked_record(t, v)
    for name, value in (("t_edge", t_edge), ("v_before", v_before), ("v_after", v_after)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    if v_after == v_before:
        raise ValueError("v_before and v_after are equal, so there is no step")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"record from {t[0]:g} to {t[-1]:g} does not span the edge at {t_edge:g}")

    # depth on the wrong side, positive there
    direction = math.copysign(1.0, v_after - v_before)
    depth = direction * (v_before - v)
    half = -abs(v_after - v_before) / 2
    if np.interp(t_edge, t, depth) <= half:
        raise ValueError("the output is half way to its new level by the edge")
    after = np.flatnonzero((t > t_edge) & (depth <= half))
    if after.size == 0:
        raise ValueError("the output never reaches half way to its new level after the edge")
    k = after[0]
    if t[k] == t[k - 1]:
        t_half = t[k]
    else:
        t_half = t[k - 1] + (half - depth[k - 1]) / (depth[k] - depth[k - 1]) * (t[k] - t[k - 1])
    t_half = max(t_half, t_edge)

    inside = (t > t_edge) & (t < t_half)
    times = np.concatenate(([t_edge], t[inside], [t_half]))
    depths = np.concatenate(([np.interp(t_edge, t, depth)], depth[inside], [np.interp(t_half, t, depth)]))

    # positive part of each linear segment, exactly
    first, second, width = depths[:-1], depths[1:], np.diff(times)
    both = (first >= 0) & (second >= 0)
    crossing = (first > 0) != (second > 0)
    area = np.sum(np.where(both, (first + second) / 2 * width, 0.0))
    larger = np.maximum(first, second)[crossing & ~both]
    span = np.abs(first - second)[crossing & ~both]
    area += np.sum(larger ** 2 / span / 2 * width[crossing & ~both])
    return float(area)


def worst(times):
    values = [float(x) for x in times]
    if not values:
        raise ValueError("no settling times")
    if any(math.isnan(x) for x in values):
        raise ValueError("a settling time is NaN")
    return max(values)


def hold_excursion(t, v, start, end):
    """Largest distance of v from its own time average over [start, end]."""
    t, v = checked_record(t, v)
    for name, value in (("start", start), ("end", end)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"record from {t[0]:g} to {t[-1]:g} does not span the hold {start:g} to {end:g}")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    mean = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start)
    return float(np.max(np.abs(values - mean)))
