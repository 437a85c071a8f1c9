import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import post_interface

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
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
    """One trial's record: settings maps each cell to its data lead and lag.

    Each cell has its own delay from late data to its gates and its own hold.
    """
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    record = {"time": time, "v(clk)": clock(time), "v(ckd)": clock(time, CKD_RISE, CKD_FALL)}
    first, second = polarity, 1 - polarity
    for cell, (lead, lag) in settings.items():
        forth = PIN_FALL - lead
        back = PIN_RISE + lag
        data = ramp(time, forth - DATA_EDGE / 2, first, second, DATA_EDGE)
        data = data + ramp(time, back - DATA_EDGE / 2, 0, first - second, DATA_EDGE)
        record[f"v(q{cell})"] = VDDD * data

        switch = max(PIN_FALL + CKD_FALL + OPEN, forth + data_delay[cell])
        level = ramp(time, switch - GATE_EDGE / 2, first, second, GATE_EDGE)
        if lag < hold[cell][polarity]:
            level = level + ramp(time, back + 0.2e-9, 0, first - second, GATE_EDGE)
        else:
            level = level + 0.01 * np.clip(1 - np.abs(time - back - 0.1e-9) / 20e-12, 0, None)
        record[f"v(xsw{cell}.gp)"] = VDDD * level
        record[f"v(xsw{cell}.gn)"] = VDDD * (1 - level)
    return record


def setup_limit(data_delay):
    # data later than this moves the gates' crossing by more than 10 ps
    return data_delay - CKD_FALL - OPEN - post_interface.SHIFT_LIMIT


def search(polarity, data_delay, hold):
    """The deck's bisection on the model, every cell side by side.

    Trial 0 places the setup edge 0.5 ns early as the reference, and each later trial halves
    the setup bracket. Every trial halves the hold bracket.
    """
    brackets = {cell: {"setup": [0.1e-9, -0.4e-9], "hold": [0.75e-9, -0.25e-9]} for cell in data_delay}
    records = []
    for trial in range(post_interface.TRIALS):
        settings = {cell: (0.5e-9 if trial == 0 else sum(brackets[cell]["setup"]) / 2,
                           sum(brackets[cell]["hold"]) / 2) for cell in brackets}
        records.append(trial_record(settings, polarity, data_delay, hold))
        for cell, (lead, lag) in settings.items():
            if trial > 0:
                brackets[cell]["setup"][0 if lead >= setup_limit(data_delay[cell]) else 1] = lead
            brackets[cell]["hold"][0 if lag >= hold[cell][polarity] else 1] = lag
    return records


def searches(data_delay, hold):
    return {polarity: search(polarity, data_delay, hold) for polarity in post_interface.POLARITIES}


@pytest.fixture
def single_cell(monkeypatch):
    monkeypatch.setattr(post_interface, "CELLS", {"m1": "msb"})


def test_figures_of_a_model_latch(single_cell):
    result = post_interface.figures(searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.2e-9)}), VDDD)
    assert result["ckd_rise_ns"] == pytest.approx(0.32, abs=1e-4)
    assert result["ckd_fall_ns"] == pytest.approx(0.21, abs=1e-4)
    # the least passing trial lies within one 3.9 ps step above each limit
    assert -0.07 <= result["setup_ns"] <= -0.07 + 0.004
    assert 0.2 <= result["hold_ns"] <= 0.2 + 0.004
    assert result["hold_msb_ns"] == result["hold_ns"]


@pytest.mark.parametrize("holds", [(0.12e-9, 0.18e-9), (0.18e-9, 0.12e-9)])
def test_worse_polarity_sets_the_hold(single_cell, holds):
    result = post_interface.figures(searches({"m1": 0.25e-9}, {"m1": holds}), VDDD)
    assert 0.18 <= result["hold_ns"] <= 0.18 + 0.004


@pytest.mark.parametrize("worse, better", [("m1", "l0"), ("l0", "m1")])
def test_worse_cell_sets_the_setup_and_hold(monkeypatch, worse, better):
    monkeypatch.setattr(post_interface, "CELLS", {"m1": "msb", "l0": "lsb"})
    delay = {worse: 0.25e-9, better: 0.15e-9}
    hold = {worse: (0.22e-9, 0.22e-9), better: (0.1e-9, 0.1e-9)}
    result = post_interface.figures(searches(delay, hold), VDDD)
    assert -0.07 <= result["setup_ns"] <= -0.07 + 0.004
    assert 0.22 <= result["hold_ns"] <= 0.22 + 0.004
    name = post_interface.CELLS[better]
    assert -0.17 <= result[f"setup_{name}_ns"] <= -0.17 + 0.004
    assert 0.1 <= result[f"hold_{name}_ns"] <= 0.1 + 0.004


def test_a_search_that_never_failed_is_refused(single_cell):
    # a cell that holds from well before the edge never fails the hold
    with pytest.raises(ValueError, match="never found"):
        post_interface.figures(searches({"m1": 0.25e-9}, {"m1": (-1e-9, -1e-9)}), VDDD)


def test_gates_that_move_against_the_data_are_refused(single_cell):
    trials = searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.16e-9)})
    for record in trials[0]:
        record["v(xswm1.gp)"], record["v(xswm1.gn)"] = record["v(xswm1.gn)"], record["v(xswm1.gp)"]
    with pytest.raises(ValueError, match="crossing"):
        post_interface.figures(trials, VDDD)


def test_a_record_that_stops_early_is_refused(single_cell):
    trials = searches({"m1": 0.25e-9}, {"m1": (0.16e-9, 0.16e-9)})
    keep = trials[1][3]["time"] < 4e-9
    trials[1][3] = {name: values[keep] for name, values in trials[1][3].items()}
    with pytest.raises(ValueError, match="CLK"):
        post_interface.figures(trials, VDDD)


def write_records(folder):
    trials = searches({"m1": 0.25e-9, "l0": 0.2e-9, "c0": 0.2e-9},
                      {"m1": (0.13e-9, 0.13e-9), "l0": (0.16e-9, 0.16e-9), "c0": (0.14e-9, 0.17e-9)})
    for polarity, records in trials.items():
        for trial, record in enumerate(records):
            columns = [record["time"]] + [record[name] for name in post_interface.NAMES]
            path = post_interface.record_path(folder, polarity, trial)
            np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + post_interface.NAMES),
                       comments="")


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    post_interface.main()
    return capsys.readouterr().out


def test_main_prints_every_figure_in_ns(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    out = run_main(monkeypatch, capsys, tmp_path)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert sorted(printed) == sorted(["ckd_rise_ns", "ckd_fall_ns", "setup_ns", "hold_ns"]
                                     + [f"{kind}_{name}_ns" for name in ("msb", "lsb", "cal")
                                        for kind in ("setup", "hold")])
    assert float(printed["ckd_rise_ns"]) == pytest.approx(0.32, abs=1e-4)
    assert -0.07 <= float(printed["setup_ns"]) <= -0.066
    assert 0.17 <= float(printed["hold_ns"]) <= 0.174
    assert 0.13 <= float(printed["hold_msb_ns"]) <= 0.134


def test_main_fails_on_a_missing_record(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    post_interface.record_path(tmp_path, 1, post_interface.TRIALS - 1).unlink()
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_main_fails_on_a_garbled_record(monkeypatch, capsys, tmp_path):
    write_records(tmp_path)
    shutil.copy(CASES / "interface_garbled.txt", post_interface.record_path(tmp_path, 0, 4))
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)


def test_deck_writes_what_the_script_reads():
    deck = DECK.read_text()
    assert re.search(r"^let trials = (\d+)$", deck, re.MULTILINE).group(1) == str(post_interface.TRIALS)
    assert "foreach polarity 0 1\n" in deck
    assert "set record = interface_{$polarity}_{$&trial}.txt" in deck
    written = re.search(r"^    wrdata \$record (.*)$", deck, re.MULTILINE).group(1).split()
    assert written == post_interface.NAMES
    assert "set wr_singlescale" in deck


def test_deck_judges_trials_as_the_script_does():
    deck = DECK.read_text()
    assert float(re.search(r"^let shift_limit = (\S+)$", deck, re.MULTILINE).group(1)) == post_interface.SHIFT_LIMIT
    assert float(re.search(r"^let glitch_limit = (\S+)$", deck, re.MULTILINE).group(1)) == post_interface.GLITCH_FRACTION


@pytest.mark.parametrize("name, steps", [("setup", post_interface.TRIALS - 1), ("hold", post_interface.TRIALS)])
def test_deck_searches_end_within_the_resolution(name, steps):
    # trial 0 is the setup reference, so the setup bracket is halved one time fewer
    deck = DECK.read_text()
    passing, failing = (float(re.search(rf"^    let {name}_{kind}_{{\$cell}} = (\S+)$", deck, re.MULTILINE).group(1))
                        for kind in ("pass", "fail"))
    assert passing > failing
    assert (passing - failing) / 2 ** steps <= post_interface.RESOLUTION


def test_deck_clock_matches_the_model():
    deck = DECK.read_text()
    assert "VCLK SCLK 0 PULSE(0 {vddd} 0.5n 50p 50p 1.95n 4n)" in deck
    assert re.search(r"^    tran \S+ (\S+)", deck, re.MULTILINE).group(1) == "5.8n"
