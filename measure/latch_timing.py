"""Clock edges, crossing shifts and glitches at the driver latches."""

import math

import numpy as np

from measure.settling import checked_record

EDGES = ("rise", "fall")


def crossings(t, v, level, edge):
    """Times at which v crosses level upwards ("rise") or downwards ("fall"), interpolated."""
    t, v = checked_record(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not math.isfinite(level):
        raise ValueError("level is not a finite number")
    if edge == "rise":
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] >= level) & (v[1:] < level))
    return [float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])) for k in found]


def first_crossing(t, v, level, edge, start=-math.inf, end=math.inf):
    """The first crossing in the given direction within [start, end]."""
    found = [x for x in crossings(t, v, level, edge) if start <= x <= end]
    if not found:
        raise ValueError(f"no {edge} crossing of {level:g} between {start:g} and {end:g}")
    return found[0]


def edge_delays(t, cause, effect, level, edge):
    """Delay from each crossing of cause to the next crossing of effect in the same direction.

    The effect must follow each edge before the next one of the cause, as a buffered clock does.
    """
    causes = crossings(t, cause, level, edge)
    if not causes:
        raise ValueError(f"the cause has no {edge} crossing of {level:g}")
    ends = causes[1:] + [math.inf]
    return [first_crossing(t, effect, level, edge, start, end) - start for start, end in zip(causes, ends)]


def crossing_shift(reference, moved):
    """Largest distance between matching crossings of two runs, in either direction."""
    reference = np.asarray(reference, dtype=float)
    moved = np.asarray(moved, dtype=float)
    if reference.ndim != 1 or reference.shape != moved.shape or reference.size == 0:
        raise ValueError("crossings must be two lists of equal, non-zero length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(moved))):
        raise ValueError("a crossing is NaN or inf")
    return float(np.max(np.abs(moved - reference)))


def glitch(t, v, start, end=None):
    """Largest distance of v from its own level at start, over [start, end] (to the record's end by default)."""
    t, v = checked_record(t, v)
    end = t[-1] if end is None else end
    for name, value in (("start", start), ("end", end)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"record from {t[0]:g} to {t[-1]:g} does not span {start:g} to {end:g}")
    base = np.interp(start, t, v)
    inside = v[(t > start) & (t < end)]
    values = np.concatenate((inside, [np.interp(end, t, v)]))
    return float(np.max(np.abs(values - base)))


def boundary(trials, resolution):
    """Least passing setting of a search whose trials pass above some setting and fail below it.

    trials holds (setting, passed) pairs in any order. Every passing setting must lie above
    every failing one, both must occur, and the closest pair must be within resolution.
    """
    trials = [(float(setting), bool(passed)) for setting, passed in trials]
    if any(not math.isfinite(setting) for setting, _ in trials):
        raise ValueError("a trial setting is NaN or inf")
    passing = [setting for setting, passed in trials if passed]
    failing = [setting for setting, passed in trials if not passed]
    if not passing:
        raise ValueError("no trial passed, so the search never found the limit")
    if not failing:
        raise ValueError("no trial failed, so the search never found the limit")
    least, most = min(passing), max(failing)
    if most >= least:
        raise ValueError(f"a trial at {most:g} failed above one that passed at {least:g}")
    if least - most > resolution:
        raise ValueError(f"the limit lies between {most:g} and {least:g}, wider than {resolution:g}")
    return least


def worst_cell(trials, limit, criterion):
    """The cell that set a search's limit where cells shared every trial.

    trials holds (setting, {cell: measure}) pairs, and a trial fails once any cell's measure
    exceeds criterion. The worst cell is the one furthest past it in the failing trial closest
    below the limit.
    """
    failing = []
    for setting, measures in trials:
        if not measures:
            raise ValueError("a trial holds no cells")
        values = [float(value) for value in measures.values()]
        if not all(math.isfinite(value) for value in [float(setting), *values]):
            raise ValueError("a trial's setting or measure is NaN or inf")
        if max(values) > criterion:
            failing.append((float(setting), measures))
    below = [(setting, measures) for setting, measures in failing if setting < limit]
    if not below:
        raise ValueError(f"no trial failed below the limit {limit:g}")
    _, measures = max(below, key=lambda trial: trial[0])
    return max(measures, key=lambda cell: measures[cell])
