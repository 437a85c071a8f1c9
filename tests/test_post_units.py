import pytest

from benches.post_units import figures



def log_text(msb, lsb):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"msb_current = {value:.6e}" for value in msb]
    lines += [f"lsb_current = {value:.6e}" for value in lsb]
    return "\n".join(lines) + "\n"


def test_known_unit_and_ratio():
    msb = [125e-6] * 15
    msb[3] = 126.25e-6
    lsb = [1.953125e-6] * 64
    ratios = figures(log_text(msb, lsb))
    mean = sum(msb) / 15
    assert ratios.msb_rel[3] == pytest.approx(1 + (126.25e-6 / mean - 1) * (15 / 14) ** 0.5, rel=1e-6)
    assert ratios.bias_ratio == pytest.approx(mean / 125e-6, rel=1e-6)


def test_ratio_is_msb_over_lsb_not_its_inverse():
    ratios = figures(log_text([126e-6] * 15, [1.953125e-6] * 64))
    assert ratios.bias_ratio == pytest.approx(1.008, rel=1e-6)


def test_a_missing_lsb_cell_fails():
    with pytest.raises(ValueError):
        figures(log_text([125e-6] * 15, [1.953125e-6] * 63))


def test_no_currents_fails():
    with pytest.raises(ValueError):
        figures("Doing analysis at TEMP = 27.000000\n")


def test_garbled_current_fails():
    with pytest.raises(ValueError):
        figures(log_text([125e-6] * 15, [1.953125e-6] * 64).replace("lsb_current = 1.953125e-06", "lsb_current = 1.95x", 1))
