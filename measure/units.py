"""Unit current ratios from the mismatch benches."""

import math
from dataclasses import dataclass

import numpy as np

MSB_UNITS = 15
LSB_CELLS = 64
LSB_PER_MSB = 64


@dataclass(frozen=True)
class UnitRatios:
    msb_rel: list
    lsb_rel: list
    bias_ratio: float


def _currents(currents, count, name):
    x = np.asarray(currents, dtype=float)
    if x.ndim != 1 or x.size != count:
        raise ValueError(f"{name} needs {count} currents, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(x <= 0):
        raise ValueError(f"{name} holds a current that is not positive")
    return x


def _relative(x):
    # Over the array's own mean one unit spreads by sqrt((N-1)/N) of its sigma,
    # so we scale the deviation back up to estimate one unit's sigma/mean.
    n = x.size
    return (1 + (x / x.mean() - 1) * math.sqrt(n / (n - 1))).tolist()


def unit_ratios(msb_currents, lsb_currents):
    """msb_currents: the 15 MSB units; lsb_currents: the 63 LSB unit cells and the dummy."""
    msb = _currents(msb_currents, MSB_UNITS, "msb_currents")
    lsb = _currents(lsb_currents, LSB_CELLS, "lsb_currents")
    return UnitRatios(
        msb_rel=_relative(msb),
        lsb_rel=_relative(lsb),
        bias_ratio=float(msb.mean() / (LSB_PER_MSB * lsb.mean())),
    )
