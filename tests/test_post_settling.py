import math
from pathlib import Path

import numpy as np
import pytest

from benches import make_decks, post_settling
from benches.stimulus import CLOCK_EDGE
from measure.latch_timing import crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
PERIOD = make_decks.PERIOD
VDDD = 1.08
LSB = 0.391e-3
FULL = 1023 * LSB
DELAY = 0.3e-9
STEP = 5e-12


def clock(time):
    """CLK as its PULSE source draws it, low before the first rising edge."""
    phase = np.mod(time - make_decks.CLOCK_DELAY, PERIOD)
    high = PERIOD / 2 - CLOCK_EDGE
    level = np.interp(phase, [0, CLOCK_EDGE, CLOCK_EDGE + high, 2 * CLOCK_EDGE + high, PERIOD], [0, 1, 1, 0, 0])
    return VDDD * np.where(time < make_decks.CLOCK_DELAY, 0.0, level)


def record(tau_up, tau_down, polarity=1.0):
    """Exponential steps that start DELAY after the falling edges that pass them."""
    steps, last = make_decks.settling_edges()
    time = np.arange(0.0, last + make_decks.TAIL, STEP)
    up, down = steps[0] + CLOCK_EDGE / 2 + DELAY, steps[1] + CLOCK_EDGE / 2 + DELAY
    rise = np.where(time > up, 1 - np.exp(-(time - up) / tau_up), 0.0)
    fall = np.where(time > down, 1 - np.exp(-(time - down) / tau_down), 0.0)
    return time, polarity * FULL * rise * (1 - fall), clock(time)


def expected(tau):
    # the crossing of VDDD/2 is half a clock edge after the source starts to fall
    return DELAY + tau * math.log(FULL / (0.5 * LSB))


def test_deck_is_generated():
    deck = make_decks.settling_deck()
    assert (ROOT / "benches" / "settling.spice").read_text() == deck
    assert "wrdata settling.txt v(outn)-v(outp) v(clk)" in deck


def test_steps_are_passed_three_periods_apart():
    steps, last = make_decks.settling_edges()
    start = make_decks.SETTLING_START
    assert steps == pytest.approx([start + 5 * PERIOD, start + 8 * PERIOD])
    assert last == pytest.approx(start + 11 * PERIOD)


def test_edges_are_the_falling_crossings():
    time = np.arange(0.0, 20e-9, STEP)
    edges = crossings(time, clock(time), VDDD / 2, "fall")
    first = make_decks.CLOCK_DELAY + PERIOD / 2 + CLOCK_EDGE / 2
    assert edges == pytest.approx([first + k * PERIOD for k in range(len(edges))], abs=1e-13)
    assert len(edges) == 4


def test_both_steps_settle_in_their_known_times():
    time, out, clk = record(0.25e-9, 0.2e-9)
    up, down = post_settling.step_times(time, out, clk, VDDD)
    assert up == pytest.approx(expected(0.25e-9), rel=0.005)
    assert down == pytest.approx(expected(0.2e-9), rel=0.005)


@pytest.mark.parametrize("taus", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_the_slower_step_is_the_figure(taus, tmp_path, monkeypatch, capsys):
    time, out, clk = record(*taus)
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time, out, time, clk]))
    printed = run_main(monkeypatch, capsys, tmp_path)
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["time_ns"]) == pytest.approx(1e9 * expected(0.3e-9), rel=0.005)
    assert float(figures["clock_kick_lsb"]) < 0.01


def test_inverted_output_is_refused():
    time, out, clk = record(0.25e-9, 0.25e-9, polarity=-1.0)
    with pytest.raises(ValueError):
        post_settling.step_times(time, out, clk, VDDD)


def test_inverted_clock_is_refused():
    # rising edges where falling ones belong: no falling edge lies near a nominal one
    time, out, clk = record(0.25e-9, 0.25e-9)
    with pytest.raises(ValueError):
        post_settling.step_times(time, out, VDDD - clk, VDDD)


def test_step_that_never_settles_is_refused():
    time, out, clk = record(0.25e-9, 0.25e-9)
    steps, _ = make_decks.settling_edges()
    out = out + np.where((time > steps[0] + 2e-9) & (np.mod(time, 1e-9) < 0.5e-9), 2 * LSB, 0.0)
    with pytest.raises(ValueError):
        post_settling.step_times(time, out, clk, VDDD)


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    post_settling.main()
    return capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "settling.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path)


def kicked(first, second):
    """The clean record with a triangular kick at every CLK edge of each settled hold."""
    time, out, clk = record(0.25e-9, 0.25e-9)
    steps, last = make_decks.settling_edges()
    ends = steps[1:] + [last]
    for start, end, height in zip(steps, ends, (first, second)):
        edge = start + PERIOD + PERIOD / 2
        while edge < end - 0.1e-9:
            out = out + height * LSB * np.clip(1 - np.abs(time - edge) / 50e-12, 0, None)
            edge += PERIOD / 2
    return time, out, clk


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_clock_kick_of_the_worse_hold_in_both_orders(first, second):
    time, out, clk = kicked(first, second)
    kicks = post_settling.clock_kicks(time, out, clk, VDDD)
    # kicks at 6, 8 and 10 ns into the hold, 0.05 ns of area each, lift the mean of the 8 ns
    # window by 0.01875 of their height
    assert kicks[0] == pytest.approx(first * 0.98125, rel=0.002)
    assert kicks[1] == pytest.approx(second * 0.98125, rel=0.002)
    assert max(kicks) == pytest.approx(0.3 * 0.98125, rel=0.002)


def test_kicks_do_not_move_the_settling_time():
    time, out, clk = kicked(0.3, 0.3)
    up, down = post_settling.step_times(time, out, clk, VDDD)
    assert up == pytest.approx(expected(0.25e-9), rel=0.005)
    assert down == pytest.approx(expected(0.25e-9), rel=0.005)


GLITCH_WIDTH = 0.2e-9


def glitched(rise_height, fall_height):
    """The clean record with a triangular wrong-way move just before each step.

    Each triangle ends where its step starts, so the output stays on its old level until then.
    """
    time, out, clk = record(0.25e-9, 0.25e-9)
    steps, _ = make_decks.settling_edges()
    for edge, height in zip(steps, (-rise_height, fall_height)):
        end = edge + CLOCK_EDGE / 2 + DELAY
        centre = end - GLITCH_WIDTH / 2
        out = out + height * np.clip(1 - np.abs(time - centre) / (GLITCH_WIDTH / 2), 0, None)
    return time, out, clk


@pytest.mark.parametrize("rise_height, fall_height", [(11e-3, 20e-3), (20e-3, 11e-3)])
def test_glitch_impulse_of_each_direction(rise_height, fall_height):
    time, out, clk = glitched(rise_height, fall_height)
    rise, fall = post_settling.glitch_impulses(time, out, clk, VDDD)
    # the default abs of pytest.approx (1e-12) would hide a factor of 2 here
    assert rise == pytest.approx(rise_height * GLITCH_WIDTH / 2, rel=0.01, abs=0)
    assert fall == pytest.approx(fall_height * GLITCH_WIDTH / 2, rel=0.01, abs=0)


def test_clean_steps_have_no_glitch():
    time, out, clk = record(0.25e-9, 0.25e-9)
    rise, fall = post_settling.glitch_impulses(time, out, clk, VDDD)
    assert rise == pytest.approx(0.0, abs=1e-18)
    assert fall == pytest.approx(0.0, abs=1e-18)


def test_main_prints_the_glitch_impulses_in_pvs(tmp_path, monkeypatch, capsys):
    time, out, clk = glitched(11e-3, 20e-3)
    np.savetxt(tmp_path / "settling.txt", np.column_stack([time, out, time, clk]))
    figures = dict(line.split(" = ") for line in run_main(monkeypatch, capsys, tmp_path).splitlines())
    assert float(figures["glitch_rise_pvs"]) == pytest.approx(1.1, rel=0.01)
    assert float(figures["glitch_fall_pvs"]) == pytest.approx(2.0, rel=0.01)


def test_a_record_without_its_falling_step_is_refused():
    time, out, clk = record(0.25e-9, 0.25e-9)
    steps, _ = make_decks.settling_edges()
    out = np.where(time > steps[1], FULL, out)
    with pytest.raises(ValueError):
        post_settling.glitch_impulses(time, out, clk, VDDD)
