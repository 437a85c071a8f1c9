from pathlib import Path

import pytest

from benches import reload, stimulus
from measure.linearity import Linearity

CASES = Path(__file__).parent / "cases" / "reload"
WORDS = [70, 58, 64, 100, 1, 99, 64, 63, 65, 12, 80, 64, 100, 33, 64]


def log(name):
    return (CASES / name).read_text()


def test_table_words_read_the_sweep_line():
    assert reload.table_words(log("table_ok.log"), "cold", 300e-9) == WORDS


@pytest.mark.parametrize("name", ["table_error.log", "table_no_preset.log", "table_missing.log",
                                  "table_twice.log", "table_short.log"])
def test_table_words_refuse(name):
    with pytest.raises(SystemExit):
        reload.table_words(log(name), "cold", 300e-9)


def test_table_words_refuse_a_line_after_the_sweep_began():
    with pytest.raises(SystemExit):
        reload.table_words(log("table_ok.log"), "cold", 200e-9)


def figures(inl, dnl):
    return Linearity(lsb=1.0, inl={}, dnl={}, inl_lsb=inl, dnl_lsb=dnl)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_each_figure_from_its_own_run(order):
    runs = [figures(0.42, 0.11), figures(0.17, 0.35)]
    if order:
        runs.reverse()
    assert reload.worst(runs) == (0.42, 0.35)


def test_worst_refuses_no_runs():
    with pytest.raises(ValueError):
        reload.worst([])


def test_macro_passes_plusargs_to_the_logic():
    text = stimulus.macro(["+table_words+/run/words.txt"])
    assert text.count('"+table_words+/run/words.txt"') == 1
    model = next(line for line in text.splitlines() if line.startswith(".model nuncal_logic d_cosim"))
    assert model.index("nuncal_logic_cosim.vvp") < model.index("+table_words+")
    assert "$ROOT" not in text
    assert stimulus.macro() == stimulus.macro([]) and "+table_words" not in stimulus.macro()


def test_conditions_set_supplies_and_temperature():
    lines = stimulus.conditions(1.08, -40).splitlines()
    assert lines == [".temp -40", ".param vdd=1.08", ".param vddd=1.08"]
