"""Overshoot and settling of a small step on a slowly moving node."""

import math
from dataclasses import dataclass

import numpy as np

from measure.settling import checked_record, settling_time

LEVEL_POINTS = 201


@dataclass(frozen=True)
class StepResponse:
    initial: float
    final: float
    overshoot_pct: float
    settle: float


def _window(time, value, start, stop):
    """Mean and spread of the record between start and stop, on an even grid."""
    grid = np.linspace(start, stop, LEVEL_POINTS)
    inside = (time > start) & (time < stop)
    sampled = np.interp(grid, time, value)
    points = np.concatenate([sampled, value[inside]])
    return float(sampled.mean()), float(points.max() - points.min())


def step_response(time, value, step_at, window, tolerance=0.02, min_step=0.0):
    """Levels, overshoot and settling time of one step that starts at step_at.

    The initial level is the mean over the window before step_at and the final level the
    mean over the last window of the record. Overshoot is the largest excursion beyond the
    final level, in the step's own direction, ahead of that last window, as a percentage of
    the step. Settling is the time from step_at until the value stays within tolerance of
    the step around the final level.
    """
    time, value = checked_record(time, value)
    for name, number in (("step_at", step_at), ("window", window), ("tolerance", tolerance)):
        if not math.isfinite(number):
            raise ValueError(f"{name} is not a finite number")
    if not window > 0 or not tolerance > 0:
        raise ValueError("window and tolerance must be positive")
    end = time[-1]
    if step_at - window < time[0] or step_at + window > end - window:
        raise ValueError(f"record from {time[0]:g} to {end:g} s is too short for a step at {step_at:g} s "
                         f"with {window:g} s windows")

    initial, spread_before = _window(time, value, step_at - window, step_at)
    final, spread_after = _window(time, value, end - window, end)
    step = final - initial
    if not abs(step) > min_step:
        raise ValueError(f"the step of {step:g} is not above {min_step:g}, so the node did not follow")

    # a node still moving at either end makes both levels, and everything after, unreliable
    band = tolerance * abs(step)
    if spread_before > band:
        raise ValueError(f"the node moves by {spread_before:g} before the step, more than {band:g}")
    if spread_after > band:
        raise ValueError(f"the node moves by {spread_after:g} at the end of the record, more than {band:g}")

    ringing = (time >= step_at) & (time <= end - window)
    excursion = float(np.max((value[ringing] - final) * math.copysign(1.0, step)))
    overshoot = 100 * max(excursion, 0.0) / abs(step)
    settle = settling_time(time, value, step_at, final, band)
    return StepResponse(initial=initial, final=final, overshoot_pct=overshoot, settle=settle)
