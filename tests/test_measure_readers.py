from pathlib import Path

import numpy as np
import pytest

from measure.readers import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"
TIME = np.arange(6) * 1e-9
OUTP = 0.9 - 0.01 * np.arange(6)
OUTN = 0.9 + 0.01 * np.arange(6)


def check_waves(waves):
    assert sorted(waves) == ["time", "v(outn)", "v(outp)"]
    assert waves["time"] == pytest.approx(TIME, abs=1e-21)
    assert waves["v(outp)"] == pytest.approx(OUTP, abs=1e-12)
    assert waves["v(outn)"] == pytest.approx(OUTN, abs=1e-12)


def test_pairs_layout():
    check_waves(read_wrdata(CASES / "wrdata_pairs.txt", ["v(outp)", "v(outn)"]))


def test_single_scale_layout():
    check_waves(read_wrdata(CASES / "wrdata_single.txt", ["v(outp)", "v(outn)"], single_scale=True))


def test_header_with_the_right_names():
    check_waves(read_wrdata(CASES / "wrdata_named.txt", ["v(outp)", "v(outn)"]))


def test_names_are_taken_in_file_order():
    waves = read_wrdata(CASES / "wrdata_pairs.txt", ["v(outn)", "v(outp)"])
    assert waves["v(outn)"] == pytest.approx(OUTP, abs=1e-12)


def test_header_with_swapped_names_is_refused():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_named.txt", ["v(outn)", "v(outp)"])


@pytest.mark.parametrize(
    "case, names, single",
    [
        ("wrdata_short_line.txt", ["v(outp)", "v(outn)"], False),
        ("wrdata_text.txt", ["v(outp)", "v(outn)"], False),
        ("wrdata_time_mismatch.txt", ["v(outp)", "v(outn)"], False),
        ("wrdata_pairs.txt", ["v(outp)", "v(outn)", "v(trimp)"], False),
        ("wrdata_pairs.txt", ["v(outp)"], False),
        ("wrdata_single.txt", ["v(outp)", "v(outn)"], False),
        ("wrdata_pairs.txt", ["v(outp)", "v(outn)"], True),
        ("wrdata_pairs.txt", [], False),
        ("wrdata_pairs.txt", ["v(outp)", "v(outp)"], False),
        ("wrdata_pairs.txt", ["time", "v(outp)"], False),
    ],
    ids=[
        "short line", "not a number", "time columns differ", "too many names",
        "too few names", "single read as pairs", "pairs read as single", "no names",
        "same name twice", "time as a name",
    ],
)
def test_wrdata_refuses(case, names, single):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, names, single_scale=single)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(outp)"])


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        read_wrdata(empty, ["v(outp)"])


def test_nan_in_file(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0  1.0 \n 1e-9  nan \n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(outp)"])


def test_figures_from_an_ngspice_log():
    text = (CASES / "ngspice_figures.log").read_text()
    figures = read_figures(text, required=["time_ns", "vpeak"], repeated=["msb_rel"])
    assert figures == {
        "vavg": pytest.approx(8.788033e-01),
        "trise": pytest.approx(2.196878e-09),
        "vpeak": pytest.approx(9.477214e-01),
        "vat": pytest.approx(8.576834e-01),
        "time_ns": pytest.approx(2.34567),
        "trim_cycles": 140,
        "msb_rel": [1.00312, 0.99688],
    }


def test_failed_measure_is_missing():
    text = (CASES / "ngspice_figures.log").read_text()
    with pytest.raises(ValueError, match="tlate"):
        read_figures(text, required=["time_ns", "tlate"], repeated=["msb_rel"])


def test_repeated_name_not_declared_is_refused():
    text = (CASES / "ngspice_figures.log").read_text()
    with pytest.raises(ValueError, match="msb_rel"):
        read_figures(text)


@pytest.mark.parametrize("case", ["figures_conflict.log", "figures_garbled.log", "figures_nan.log"])
def test_figures_refuse(case):
    with pytest.raises(ValueError):
        read_figures((CASES / case).read_text())


def test_same_value_twice_is_one_figure():
    assert read_figures("error_lsb = 0.25\nerror_lsb = 2.5e-01\n") == {"error_lsb": 0.25}
