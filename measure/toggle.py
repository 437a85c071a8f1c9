"""Transition error of a loaded toggle, as an area of the differential output."""

import math
from dataclasses import dataclass

import numpy as np

from measure.transition import AFTER, BEFORE, SPAN


@dataclass(frozen=True)
class Toggle:
    level: float        # V(OUTP) - V(OUTN) ahead of the edge
    step: float         # of V(OUTN) - V(OUTP)
    area: float         # of V(OUTN) - V(OUTP) beyond the ideal step, V s


@dataclass(frozen=True)
class LevelFit:
    slope: float        # area per volt of level, V s / V
    intercept: float    # area at level 0
    residual: float     # largest distance of a toggle from the line, V s


def _mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))) / (stop - start)


def _ideal_area(before, after, instant, tau, start, stop):
    """Area of a step from before to after at instant through a pole of time constant tau."""
    settled = stop - instant
    return before * (stop - start) + (after - before) * (settled - tau * (1 - math.exp(-settled / tau)))


def _mean_settled(first, last, tau):
    """Mean of 1 - exp(-t / tau) from first to last."""
    return 1 - tau * (math.exp(-first / tau) - math.exp(-last / tau)) / (last - first)


def toggle_error(time, outp, outn, edge, instant, tau_p, tau_n, direction):
    """Area of V(OUTN) - V(OUTP) around one falling CLK edge against an ideal step of the same
    size at instant, each output through its own pole (tau_p, tau_n). direction is "up" when
    sources join OUTP at this edge, so V(OUTN) - V(OUTP) rises, and "down" for the reverse."""
    time = np.asarray(time, dtype=float)
    records = {"p": np.asarray(outp, dtype=float), "n": np.asarray(outn, dtype=float)}
    if direction not in ("up", "down"):
        raise ValueError(f"direction must be up or down, not {direction!r}")
    if time.ndim != 1 or time.size < 3 or any(values.shape != time.shape for values in records.values()):
        raise ValueError("time and both outputs must be records of equal length")
    if not all(np.all(np.isfinite(values)) for values in (time, *records.values())):
        raise ValueError("the record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    start, stop = edge + SPAN[0], edge + SPAN[1]
    if time[0] > edge + BEFORE[0] or time[-1] < stop:
        raise ValueError("the record does not cover the windows around the edge")
    if not (tau_p > 0 and tau_n > 0):
        raise ValueError("the poles' time constants must be positive")
    if not start < instant < edge + AFTER[0]:
        raise ValueError("the switching instant falls outside the window")

    levels, areas = {}, {}
    for side, values in records.items():
        tau = tau_p if side == "p" else tau_n
        before = _mean(time, values, edge + BEFORE[0], edge + BEFORE[1])
        # The pole has not quite settled in the window, so the final level is the one whose
        # ideal step gives the window's mean.
        settled = _mean_settled(edge + AFTER[0] - instant, edge + AFTER[1] - instant, tau)
        after = before + (_mean(time, values, edge + AFTER[0], edge + AFTER[1]) - before) / settled
        drawn = _mean(time, values, start, stop) * (stop - start)
        levels[side] = (before, after)
        areas[side] = drawn - _ideal_area(before, after, instant, tau, start, stop)

    step = (levels["n"][1] - levels["p"][1]) - (levels["n"][0] - levels["p"][0])
    moves = {side: after - before for side, (before, after) in levels.items()}
    if not moves["p"] * moves["n"] < 0 or abs(step) < 1e-3:
        raise ValueError("the outputs do not move apart at this edge")
    if (step > 0) != (direction == "up"):
        raise ValueError(f"the differential output moves the wrong way for a toggle {direction}")
    return Toggle(level=levels["p"][0] - levels["n"][0], step=step, area=areas["n"] - areas["p"])


def level_fit(toggles, span=0.05):
    """Straight line of the toggles' areas against their levels, least squares. Needs three
    toggles or more over at least span volts."""
    toggles = list(toggles)
    if len(toggles) < 3:
        raise ValueError(f"a level fit needs three toggles or more, not {len(toggles)}")
    level = np.array([toggle.level for toggle in toggles])
    area = np.array([toggle.area for toggle in toggles])
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(area))):
        raise ValueError("a toggle's level or area is not a number")
    if level.max() - level.min() < span:
        raise ValueError(f"the toggles' levels span {level.max() - level.min():.3g} V, less than {span:g} V")
    slope, intercept = np.polyfit(level, area, 1)
    residual = float(np.max(np.abs(area - (slope * level + intercept))))
    return LevelFit(slope=float(slope), intercept=float(intercept), residual=residual)
