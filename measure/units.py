"""Unit current ratios from the mismatch benches."""

import math
from dataclasses import dataclass

import numpy as np

MSB_UNITS = 15
LSB_BITS = 6
LSB_CELLS = 64                  # 63 bit cells and the dummy
LSB_PER_MSB = 64


@dataclass(frozen=True)
class UnitRatios:
    msb_rel: list
    lsb_rel: list
    bias_ratio: float


def _currents(currents, count, name):
    x = np.atleast_1d(np.asarray(currents, dtype=float))
    if x.ndim != 1 or x.size != count:
        raise ValueError(f"{name} needs {count} currents, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(x <= 0):
        raise ValueError(f"{name} holds a current that is not positive")
    return x


def _relative(x, mean, count):
    # Over a mean that includes it, one unit spreads by sqrt((N-1)/N) of its sigma,
    # so we scale the deviation back up to estimate one unit's sigma/mean.
    return (1 + (np.asarray(x) / mean - 1) * math.sqrt(count / (count - 1))).tolist()


def unit_ratios(msb_currents, bit_currents, dummy_current):
    """msb_currents: the 15 MSB units; bit_currents: LSB bits 0 to 5 (2^j cells each);
    dummy_current: the dummy cell. Currents are read at ports, so only bit 0 and the
    dummy are single cells, and they give the LSB cell ratios."""
    msb = _currents(msb_currents, MSB_UNITS, "msb_currents")
    bits = _currents(bit_currents, LSB_BITS, "bit_currents")
    dummy = _currents(dummy_current, 1, "dummy_current")[0]

    msb_mean = msb.mean()
    cell_mean = (bits.sum() + dummy) / LSB_CELLS
    return UnitRatios(
        msb_rel=_relative(msb, msb_mean, MSB_UNITS),
        lsb_rel=_relative([bits[0], dummy], cell_mean, LSB_CELLS),
        bias_ratio=float(msb_mean / (LSB_PER_MSB * cell_mean)),
    )
