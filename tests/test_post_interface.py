import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import post_interface

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "interface"
DECK = ROOT / "benches" / "interface.spice"
VDDD = 1.08
STEP = 2e-12
STOP = 5.8e-9

# the deck's clock: rising at 0.5 and 4.5 ns, falling at 2.5 ns, 50 ps edges
EDGE = 50e-12
RISE_ONE, FALL_ONE, RISE_TWO = 0.5e-9, 2.5e-9, 4.5e-9
PIN_FALL = FALL_ONE + EDGE / 2
PIN_RISE = RISE_TWO + EDGE / 2
CKD_RISE = 0.32e-9
CKD_FALL = 0.21e-9

# a latch model: the gates move OPEN after CKD falls, or a cell's own delay after late data
OPEN = 0.1e-9
GATE_EDGE = 40e-12
DATA_EDGE = 80e-12


def clock(time, rise_delay=0.0, fall_delay=0.0):
    points = [0.0, RISE_ONE + rise_delay, RISE_ONE + rise_delay + EDGE, FALL_ONE + fall_delay,
              FALL_ONE + fall_delay + EDGE, RISE_TWO + rise_delay, RISE_TWO + rise_delay + EDGE, STOP]
    return np.interp(time, points, [0, 0, VDDD, VDDD, 0, 0, VDDD, VDDD])


def ramp(time, start, low, high, width):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def trial_record(settings, polarity, data_delay, hold):
    """One trial's record: settings maps each class to its data lead and lag.

    Every cell of a class sees the class's data, with its own delay from late data to its
    gates and its own hold.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    record = {"time": time, "v(clk)": clock(time), "ckd": clock(time, CKD_RISE, CKD_FALL)}
    first, second = polarity, 1 - polarity
    for klass, (lead, lag) in settings.items():
        forth = PIN_FALL - lead
        back = PIN_RISE + lag
        data = ramp(time, forth - DATA_EDGE / 2, first, second, DATA_EDGE)
        data = data + ramp(time, back - DATA_EDGE / 2, 0, first - second, DATA_EDGE)
        record[f"v(q{klass})"] = VDDD * data

        for cell in post_interface.CLASSES[klass][1]:
            switch = max(PIN_FALL + CKD_FALL + OPEN, forth + data_delay[cell])
            level = ramp(time, switch - GATE_EDGE / 2, first, second, GATE_EDGE)
            if lag < hold[cell][polarity]:
                level = level + ramp(time, back + 0.2e-9, 0, first - second, GATE_EDGE)
            else:
                level = level + 0.01 * np.clip(1 - np.abs(time - back - 0.1e-9) / 20e-12, 0, None)
            record[f"gp_{cell}"] = VDDD * level
            record[f"gn_{cell}"] = VDDD * (1 - level)
    return record


def setup_limit(data_delay):
    # data later than this moves the gates' crossing by more than 10 ps
    return data_delay - CKD_FALL - OPEN - post_interface.SHIFT_LIMIT


def search(polarity, data_delay, hold):
    """The deck's bisection on the model, one for each class, side by side.

    Trial 0 places the setup edge 0.5 ns early as the reference, and each later trial halves
    the setup bracket. Every trial halves the hold bracket. A class passes a trial only if
    every one of its cells does.
    """
    brackets = {klass: {"setup": [0.1e-9, -0.4e-9], "hold": [0.75e-9, -0.25e-9]}
                for klass in post_interface.CLASSES}
    records = []
    for trial in range(post_interface.TRIALS):
        settings = {klass: (0.5e-9 if trial == 0 else sum(brackets[klass]["setup"]) / 2,
                            sum(brackets[klass]["hold"]) / 2) for klass in brackets}
        records.append(trial_record(settings, polarity, data_delay, hold))
        for klass, (lead, lag) in settings.items():
            cells = post_interface.CLASSES[klass][1]
            if trial > 0:
                passed = all(lead >= setup_limit(data_delay[cell]) for cell in cells)
                brackets[klass]["setup"][0 if passed else 1] = lead
            passed = all(lag >= hold[cell][polarity] for cell in cells)
            brackets[klass]["hold"][0 if passed else 1] = lag
    return records


def searches(data_delay, hold):
    return {polarity: search(polarity, data_delay, hold) for polarity in post_interface.POLARITIES}


def within_a_step(value_ns, limit_s):
    # the least passing trial lies within one 3.9 ps step above each limit
    return limit_s * 1e9 <= value_ns <= limit_s * 1e9 + 0.004


@pytest.fixture
def msb_only(monkeypatch):
    monkeypatch.setattr(post_interface, "CLASSES", {"m": ("msb", ["m1"])})


def test_figures_of_a_model_latch(msb_only):
    result = post_interface.figures(searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.2e-9)}), VDDD)
    assert result["ckd_rise_ns"] == pytest.approx(0.32, abs=1e-4)
    assert result["ckd_fall_ns"] == pytest.approx(0.21, abs=1e-4)
    assert within_a_step(result["setup_ns"], -0.07e-9)
    assert within_a_step(result["hold_ns"], 0.2e-9)
    assert result["hold_msb_ns"] == result["hold_ns"]
    assert result["setup_msb_cell"] == 1
    assert result["hold_msb_cell"] == 1


@pytest.mark.parametrize("holds", [(0.12e-9, 0.18e-9), (0.18e-9, 0.12e-9)])
def test_worse_polarity_sets_the_hold(msb_only, holds):
    result = post_interface.figures(searches({"m1": 0.25e-9}, {"m1": holds}), VDDD)
    assert within_a_step(result["hold_ns"], 0.18e-9)


@pytest.mark.parametrize("worse, better", [("m3", "m11"), ("m11", "m3")])
def test_worst_cell_of_a_class_sets_its_figures_and_is_named(monkeypatch, worse, better):
    monkeypatch.setattr(post_interface, "CLASSES", {"m": ("msb", ["m3", "m7", "m11"])})
    delay = {worse: 0.25e-9, better: 0.15e-9, "m7": 0.2e-9}
    hold = {worse: (0.22e-9, 0.22e-9), better: (0.1e-9, 0.1e-9), "m7": (0.15e-9, 0.15e-9)}
    result = post_interface.figures(searches(delay, hold), VDDD)
    assert within_a_step(result["setup_msb_ns"], -0.07e-9)
    assert within_a_step(result["hold_msb_ns"], 0.22e-9)
    assert result["setup_msb_cell"] == int(worse[1:])
    assert result["hold_msb_cell"] == int(worse[1:])


@pytest.mark.parametrize("late, sticky", [("l0", "l5"), ("l5", "l0")])
def test_setup_and_hold_may_name_different_cells(monkeypatch, late, sticky):
    monkeypatch.setattr(post_interface, "CLASSES", {"l": ("lsb", ["l0", "l5"])})
    delay = {late: 0.25e-9, sticky: 0.15e-9}
    hold = {late: (0.1e-9, 0.1e-9), sticky: (0.2e-9, 0.2e-9)}
    result = post_interface.figures(searches(delay, hold), VDDD)
    assert within_a_step(result["setup_lsb_ns"], -0.07e-9)
    assert within_a_step(result["hold_lsb_ns"], 0.2e-9)
    assert result["setup_lsb_cell"] == int(late[1:])
    assert result["hold_lsb_cell"] == int(sticky[1:])


@pytest.mark.parametrize("worse, better", [("m", "c"), ("c", "m")])
def test_worse_class_sets_the_setup_and_hold(monkeypatch, worse, better):
    monkeypatch.setattr(post_interface, "CLASSES", {"m": ("msb", ["m1", "m2"]), "c": ("cal", ["c0", "c1"])})
    cells = {klass: post_interface.CLASSES[klass][1] for klass in (worse, better)}
    delay = {cell: 0.25e-9 for cell in cells[worse]} | {cell: 0.15e-9 for cell in cells[better]}
    hold = {cell: (0.22e-9, 0.22e-9) for cell in cells[worse]} | {cell: (0.1e-9, 0.1e-9) for cell in cells[better]}
    result = post_interface.figures(searches(delay, hold), VDDD)
    assert within_a_step(result["setup_ns"], -0.07e-9)
    assert within_a_step(result["hold_ns"], 0.22e-9)
    name = post_interface.CLASSES[better][0]
    assert within_a_step(result[f"setup_{name}_ns"], -0.17e-9)
    assert within_a_step(result[f"hold_{name}_ns"], 0.1e-9)


def test_a_search_that_never_failed_is_refused(msb_only):
    # a cell that holds from well before the edge never fails the hold
    with pytest.raises(ValueError, match="never found"):
        post_interface.figures(searches({"m1": 0.25e-9}, {"m1": (-1e-9, -1e-9)}), VDDD)


def test_gates_that_move_against_the_data_are_refused(msb_only):
    trials = searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.16e-9)})
    for record in trials[0]:
        record["gp_m1"], record["gn_m1"] = record["gn_m1"], record["gp_m1"]
    with pytest.raises(ValueError, match="crossing"):
        post_interface.figures(trials, VDDD)


def test_a_cell_whose_gates_never_move_is_refused(monkeypatch):
    monkeypatch.setattr(post_interface, "CLASSES", {"m": ("msb", ["m1", "m2"])})
    trials = searches({"m1": 0.25e-9, "m2": 0.25e-9}, {"m1": (0.16e-9, 0.16e-9), "m2": (0.16e-9, 0.16e-9)})
    for record in trials[1]:
        record["gp_m2"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="crossing"):
        post_interface.figures(trials, VDDD)


def test_a_record_that_stops_early_is_refused(msb_only):
    trials = searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.16e-9)})
    keep = trials[1][3]["time"] < 4e-9
    trials[1][3] = {name: values[keep] for name, values in trials[1][3].items()}
    with pytest.raises(ValueError, match="CLK"):
        post_interface.figures(trials, VDDD)


# every cell of the row, with the worst of each class placed away from the classes' first cells
ROW_DELAY = ({f"m{unit}": 0.2e-9 for unit in range(1, 16)} | {"m9": 0.25e-9}
             | {f"l{bit}": 0.2e-9 for bit in range(6)} | {f"c{bit}": 0.2e-9 for bit in range(7)})
ROW_HOLD = ({f"m{unit}": (0.1e-9, 0.1e-9) for unit in range(1, 16)} | {"m4": (0.13e-9, 0.12e-9)}
            | {f"l{bit}": (0.12e-9, 0.12e-9) for bit in range(6)} | {"l2": (0.12e-9, 0.16e-9)}
            | {f"c{bit}": (0.12e-9, 0.12e-9) for bit in range(7)} | {"c5": (0.17e-9, 0.14e-9)})


def write_records(folder, left_out=()):
    names = [name for name in post_interface.names() if name.split("_")[-1] not in left_out]
    for polarity, records in searches(ROW_DELAY, ROW_HOLD).items():
        for trial, record in enumerate(records):
            columns = [record["time"]] + [record[name] for name in names]
            path = post_interface.record_path(folder, polarity, trial)
            np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + names), comments="")


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    post_interface.main()
    return capsys.readouterr().out


def test_main_prints_every_figure_and_the_worst_cells(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    out = run_main(monkeypatch, capsys, tmp_path)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert sorted(printed) == sorted(["ckd_rise_ns", "ckd_fall_ns", "setup_ns", "hold_ns"]
                                     + [f"{kind}_{name}_{unit}" for name in ("msb", "lsb", "cal")
                                        for kind in ("setup", "hold") for unit in ("ns", "cell")])
    assert float(printed["ckd_rise_ns"]) == pytest.approx(0.32, abs=1e-4)
    assert within_a_step(float(printed["setup_ns"]), -0.07e-9)
    assert within_a_step(float(printed["setup_lsb_ns"]), -0.12e-9)
    assert within_a_step(float(printed["hold_ns"]), 0.17e-9)
    assert within_a_step(float(printed["hold_msb_ns"]), 0.13e-9)
    assert within_a_step(float(printed["hold_lsb_ns"]), 0.16e-9)
    assert printed["setup_msb_cell"] == "9"
    assert printed["hold_msb_cell"] == "4"
    assert printed["hold_lsb_cell"] == "2"
    assert printed["hold_cal_cell"] == "5"


def test_main_fails_on_a_missing_record(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    post_interface.record_path(tmp_path, 1, post_interface.TRIALS - 1).unlink()
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_main_fails_on_a_missing_cell(monkeypatch, capsys, tmp_path):
    write_records(tmp_path, left_out=("c6",))
    with pytest.raises(ValueError, match="columns"):
        run_main(monkeypatch, capsys, tmp_path)


def test_main_fails_on_a_garbled_record(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    shutil.copy(CASES / "record_garbled.txt", post_interface.record_path(tmp_path, 0, 4))
    with pytest.raises(ValueError, match="not a number"):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_case_has_the_deck_columns():
    header = (CASES / "record_garbled.txt").read_text().splitlines()[0].split()
    assert header == ["time"] + post_interface.names()


def test_deck_writes_what_the_script_reads():
    deck = DECK.read_text()
    assert re.search(r"^let trials = (\d+)$", deck, re.MULTILINE).group(1) == str(post_interface.TRIALS)
    assert "foreach polarity 0 1\n" in deck
    assert "set record = interface_{$polarity}_{$&trial}.txt" in deck
    written = re.search(r"^    wrdata \$record (.*)$", deck, re.MULTILINE).group(1).split()
    assert written == post_interface.names()
    assert "set wr_singlescale" in deck


def test_deck_names_every_gate_of_the_row():
    deck = DECK.read_text()
    aliases = re.findall(r"^    let (g[pn]_\w+) = v\(xrow\.xsw(\w+)\.(g[pn])\)$", deck, re.MULTILINE)
    assert sorted(alias for alias, _, _ in aliases) == sorted(name for name in post_interface.names()
                                                              if name.startswith("g"))
    assert all(alias == f"{gate}_{cell}" for alias, cell, gate in aliases)
    assert "    let ckd = v(xrow.ckd)\n" in deck


def test_deck_classes_are_the_scripts():
    deck = DECK.read_text()
    for klass, (_, cells) in post_interface.CLASSES.items():
        numbers = [int(cell[1:]) for cell in cells]
        assert int(re.search(rf"^let lowest_{klass} = (\d+)$", deck, re.MULTILINE).group(1)) == min(numbers)
        assert int(re.search(rf"^let highest_{klass} = (\d+)$", deck, re.MULTILINE).group(1)) == max(numbers)
        assert numbers == list(range(min(numbers), max(numbers) + 1))
        buffers = re.findall(rf"^XBUF{klass.upper()}(\d+) D{klass.upper()}\1 Q{klass.upper()} VDDD 0 sg13g2_buf_1$",
                             deck, re.MULTILINE)
        assert [int(number) for number in buffers] == numbers
    assert re.findall(r"^\s*foreach class (.*)$", deck, re.MULTILINE) == [" ".join(post_interface.CLASSES)] * 4


def test_deck_row_instance_is_one_line():
    # signoff renames probes into an extracted cell only for an instance whose cell name stands
    # on its first line
    deck = DECK.read_text()
    row = re.findall(r"^XROW .*$", deck, re.MULTILINE)
    assert len(row) == 1 and row[0].endswith(" switch_row")
    assert not re.search(r"^XROW .*\n\+", deck, re.MULTILINE)
    assert "switch_cell" not in deck and "clock_buffer" not in deck


def test_deck_judges_trials_as_the_script_does():
    deck = DECK.read_text()
    assert float(re.search(r"^let shift_limit = (\S+)$", deck, re.MULTILINE).group(1)) == post_interface.SHIFT_LIMIT
    assert float(re.search(r"^let glitch_limit = (\S+)$", deck, re.MULTILINE).group(1)) == post_interface.GLITCH_FRACTION


@pytest.mark.parametrize("name, steps", [("setup", post_interface.TRIALS - 1), ("hold", post_interface.TRIALS)])
def test_deck_searches_end_within_the_resolution(name, steps):
    # trial 0 is the setup reference, so the setup bracket is halved one time fewer
    deck = DECK.read_text()
    passing, failing = (float(re.search(rf"^    let {name}_{kind}_{{\$class}} = (\S+)$", deck, re.MULTILINE).group(1))
                        for kind in ("pass", "fail"))
    assert passing > failing
    assert (passing - failing) / 2 ** steps <= post_interface.RESOLUTION


def test_deck_clock_matches_the_model():
    deck = DECK.read_text()
    assert "VCLK SCLK 0 PULSE(0 {vddd} 0.5n 50p 50p 1.95n 4n)" in deck
    assert re.search(r"^    tran \S+ (\S+)", deck, re.MULTILINE).group(1) == "5.8n"
