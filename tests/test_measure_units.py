import math

import numpy as np
import pytest

from measure.units import unit_ratios

UNIT = 2e-3 / 1024


def deviations(count, big, small):
    # zero-mean pattern with one large and one small deviation of opposite sign
    d = np.zeros(count)
    d[2] = big
    d[count - 3] = small
    d -= d.mean()
    return d


@pytest.mark.parametrize("big, small", [(0.02, -0.005), (-0.005, 0.02)])
def test_known_deviations(big, small):
    msb_dev = deviations(15, big, small)
    lsb_dev = deviations(64, -big, small)
    result = unit_ratios(64 * UNIT * (1 + msb_dev), UNIT * (1 + lsb_dev))

    assert len(result.msb_rel) == 15 and len(result.lsb_rel) == 64
    assert result.msb_rel == pytest.approx(1 + msb_dev * math.sqrt(15 / 14), abs=1e-12)
    assert result.lsb_rel == pytest.approx(1 + lsb_dev * math.sqrt(64 / 63), abs=1e-12)
    assert (result.msb_rel[2] > 1) == (big > 0)
    assert (result.lsb_rel[2] > 1) == (big < 0)
    assert result.bias_ratio == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("ratio", [1.004, 0.996])
def test_bias_ratio(ratio):
    result = unit_ratios([64 * UNIT * ratio] * 15, [UNIT * 1.01] * 64)
    assert result.bias_ratio == pytest.approx(ratio / 1.01, rel=1e-12)
    assert result.msb_rel == pytest.approx([1.0] * 15, abs=1e-12)


def test_common_scale_cancels():
    rng = np.random.default_rng(3)
    msb = 64 * UNIT * (1 + 0.005 * rng.standard_normal(15))
    lsb = UNIT * (1 + 0.0075 * rng.standard_normal(64))
    one = unit_ratios(msb, lsb)
    other = unit_ratios(1.07 * msb, 1.07 * lsb)
    assert other.msb_rel == pytest.approx(one.msb_rel, abs=1e-12)
    assert other.bias_ratio == pytest.approx(one.bias_ratio, rel=1e-12)


def test_spread_estimates_the_unit_sigma():
    rng = np.random.default_rng(11)
    msb_rel, lsb_rel = [], []
    for _ in range(3000):
        msb = 64 * UNIT * (1 + 0.005 * rng.standard_normal(15))
        lsb = UNIT * (1 + 0.0075 * rng.standard_normal(64))
        result = unit_ratios(msb, lsb)
        msb_rel += result.msb_rel
        lsb_rel += result.lsb_rel
    # without the sqrt(N/(N-1)) factor the MSB spread reads 3.4% low and the LSB 0.8% low
    assert np.std(msb_rel) == pytest.approx(0.005, rel=0.012)
    assert np.std(lsb_rel) == pytest.approx(0.0075, rel=0.006)
    assert np.mean(msb_rel) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize(
    "msb, lsb",
    [
        ([125e-6] * 14, [UNIT] * 64),
        ([125e-6] * 16, [UNIT] * 64),
        ([125e-6] * 15, [UNIT] * 63),
        ([125e-6] * 15, [UNIT] * 65),
        ([125e-6] * 14 + [0.0], [UNIT] * 64),
        ([125e-6] * 15, [UNIT] * 63 + [-UNIT]),
        ([125e-6] * 14 + [float("nan")], [UNIT] * 64),
        ([125e-6] * 15, [UNIT] * 63 + [float("inf")]),
    ],
    ids=["14 msb", "16 msb", "63 lsb", "65 lsb", "zero", "negative", "nan", "inf"],
)
def test_units_refuse(msb, lsb):
    with pytest.raises(ValueError):
        unit_ratios(msb, lsb)
