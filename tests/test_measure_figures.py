import numpy as np
import pytest

from measure.figures import format_figure, print_figure
from measure.readers import read_figures


@pytest.mark.parametrize(
    "value, text",
    [
        (70.04217, "sfdr_dbc = 70.0422"),
        (2.3456789e-9, "sfdr_dbc = 2.34568e-09"),
        (-0.123456789, "sfdr_dbc = -0.123457"),
        (np.float64(1234567.0), "sfdr_dbc = 1.23457e+06"),
        (0.0, "sfdr_dbc = 0"),
        (140, "sfdr_dbc = 140"),
        (np.int64(3), "sfdr_dbc = 3"),
    ],
)
def test_six_significant_digits(value, text):
    assert format_figure("sfdr_dbc", value) == text


def test_print_and_read_back(capsys):
    print_figure("time_ns", 2.718281828)
    print_figure("inl_lsb", 0.4321098)
    out = capsys.readouterr().out
    assert out == "time_ns = 2.71828\ninl_lsb = 0.43211\n"
    assert read_figures(out) == {"time_ns": 2.71828, "inl_lsb": 0.43211}


@pytest.mark.parametrize("value", [float("nan"), np.nan, float("inf"), -np.inf, "1.0", None, True])
def test_refuses_what_is_not_a_finite_number(value, capsys):
    with pytest.raises(ValueError):
        print_figure("error_lsb", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "error lsb", "error=lsb", "1st"])
def test_refuses_a_bad_name(name):
    with pytest.raises(ValueError):
        print_figure(name, 1.0)
