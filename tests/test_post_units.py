import pytest

from benches.post_units import figures

UNIT = 1.953125e-6


def log_text(msb, bits, dummy=UNIT):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"msb_current = {value:.6e}" for value in msb]
    lines += [f"bit_current = {value:.6e}" for value in bits]
    lines += [f"dummy_current = {dummy:.6e}"]
    return "\n".join(lines) + "\n"


BITS = [UNIT * 2 ** bit for bit in range(6)]


def test_known_unit_and_ratio():
    msb = [125e-6] * 15
    msb[3] = 126.25e-6
    ratios = figures(log_text(msb, BITS))
    mean = sum(msb) / 15
    assert ratios.msb_rel[3] == pytest.approx(1 + (126.25e-6 / mean - 1) * (15 / 14) ** 0.5, rel=1e-6)
    assert ratios.bias_ratio == pytest.approx(mean / 125e-6, rel=1e-6)


def test_ratio_is_msb_over_lsb_not_its_inverse():
    ratios = figures(log_text([126e-6] * 15, BITS))
    assert ratios.bias_ratio == pytest.approx(1.008, rel=1e-6)


def test_bit_zero_and_dummy_in_order():
    ratios = figures(log_text([125e-6] * 15, [1.01 * UNIT] + BITS[1:], 0.99 * UNIT))
    assert ratios.lsb_rel[0] > 1 > ratios.lsb_rel[1]


def test_a_missing_bit_fails():
    with pytest.raises(ValueError):
        figures(log_text([125e-6] * 15, BITS[:5]))


def test_a_missing_dummy_fails():
    text = log_text([125e-6] * 15, BITS)
    with pytest.raises(ValueError):
        figures(text.replace(f"dummy_current = {UNIT:.6e}\n", ""))


def test_no_currents_fails():
    with pytest.raises(ValueError):
        figures("Doing analysis at TEMP = 27.000000\n")


def test_garbled_current_fails():
    with pytest.raises(ValueError):
        figures(log_text([125e-6] * 15, BITS).replace("bit_current = 1.953125e-06", "bit_current = 1.95x", 1))
