import math

import numpy as np
import pytest

from measure.units import unit_ratios

UNIT = 2e-3 / 1024
BITS = [UNIT * 2 ** bit for bit in range(6)]


def deviations(count, big, small):
    # zero-mean pattern with one large and one small deviation of opposite sign
    d = np.zeros(count)
    d[2] = big
    d[count - 3] = small
    d -= d.mean()
    return d


@pytest.mark.parametrize("big, small", [(0.02, -0.005), (-0.005, 0.02)])
def test_known_msb_deviations(big, small):
    msb_dev = deviations(15, big, small)
    result = unit_ratios(64 * UNIT * (1 + msb_dev), BITS, UNIT)

    assert len(result.msb_rel) == 15
    assert result.msb_rel == pytest.approx(1 + msb_dev * math.sqrt(15 / 14), abs=1e-12)
    assert (result.msb_rel[2] > 1) == (big > 0)
    assert result.bias_ratio == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("bit0, dummy", [(1.02, 0.99), (0.99, 1.02)])
def test_single_cells_over_the_cell_mean(bit0, dummy):
    bits = list(BITS)
    bits[0] = UNIT * bit0
    result = unit_ratios([64 * UNIT] * 15, bits, UNIT * dummy)

    mean = (sum(bits) + UNIT * dummy) / 64
    scale = math.sqrt(64 / 63)
    assert result.lsb_rel == pytest.approx([1 + (UNIT * bit0 / mean - 1) * scale,
                                            1 + (UNIT * dummy / mean - 1) * scale], abs=1e-12)
    assert (result.lsb_rel[0] > result.lsb_rel[1]) == (bit0 > dummy)


def test_large_bit_moves_the_cell_mean():
    # bit 5 one percent high raises the cell mean by half a percent, so bit 0 reads low
    bits = list(BITS)
    bits[5] *= 1.01
    result = unit_ratios([64 * UNIT] * 15, bits, UNIT)
    mean = UNIT * (64 + 0.32) / 64
    assert result.lsb_rel[0] == pytest.approx(1 + (UNIT / mean - 1) * math.sqrt(64 / 63), abs=1e-12)
    assert result.bias_ratio == pytest.approx(64 / 64.32, rel=1e-12)


@pytest.mark.parametrize("ratio", [1.004, 0.996])
def test_bias_ratio(ratio):
    result = unit_ratios([64 * UNIT * ratio] * 15, [b * 1.01 for b in BITS], UNIT * 1.01)
    assert result.bias_ratio == pytest.approx(ratio / 1.01, rel=1e-12)
    assert result.msb_rel == pytest.approx([1.0] * 15, abs=1e-12)


def test_common_scale_cancels():
    rng = np.random.default_rng(3)
    msb = 64 * UNIT * (1 + 0.005 * rng.standard_normal(15))
    bits = np.array(BITS) * (1 + 0.002 * rng.standard_normal(6))
    one = unit_ratios(msb, bits, UNIT * 1.003)
    other = unit_ratios(1.07 * msb, 1.07 * bits, 1.07 * UNIT * 1.003)
    assert other.msb_rel == pytest.approx(one.msb_rel, abs=1e-12)
    assert other.lsb_rel == pytest.approx(one.lsb_rel, abs=1e-12)
    assert other.bias_ratio == pytest.approx(one.bias_ratio, rel=1e-12)


def test_spread_estimates_the_unit_sigma():
    rng = np.random.default_rng(11)
    msb_rel, lsb_rel = [], []
    for _ in range(3000):
        msb = 64 * UNIT * (1 + 0.005 * rng.standard_normal(15))
        cells = UNIT * (1 + 0.0075 * rng.standard_normal(64))
        bits = [cells[2 ** bit - 1:2 ** (bit + 1) - 1].sum() for bit in range(6)]
        result = unit_ratios(msb, bits, cells[63])
        msb_rel += result.msb_rel
        lsb_rel += result.lsb_rel
    # without the sqrt(N/(N-1)) factor the MSB spread reads 3.4% low
    assert np.std(msb_rel) == pytest.approx(0.005, rel=0.012)
    assert np.std(lsb_rel) == pytest.approx(0.0075, rel=0.02)
    assert np.mean(msb_rel) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize(
    "msb, bits, dummy",
    [
        ([125e-6] * 14, BITS, UNIT),
        ([125e-6] * 16, BITS, UNIT),
        ([125e-6] * 15, BITS[:5], UNIT),
        ([125e-6] * 15, BITS + [UNIT], UNIT),
        ([125e-6] * 15, BITS, [UNIT, UNIT]),
        ([125e-6] * 14 + [0.0], BITS, UNIT),
        ([125e-6] * 15, BITS, -UNIT),
        ([125e-6] * 14 + [float("nan")], BITS, UNIT),
        ([125e-6] * 15, BITS[:5] + [float("inf")], UNIT),
    ],
    ids=["14 msb", "16 msb", "5 bits", "7 bits", "two dummies", "zero", "negative", "nan", "inf"],
)
def test_units_refuse(msb, bits, dummy):
    with pytest.raises(ValueError):
        unit_ratios(msb, bits, dummy)
