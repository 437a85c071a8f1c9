import numpy as np
import pytest

from measure.latch_timing import (
    boundary, crossing_shift, crossings, edge_delays, first_crossing, glitch, worst_cell)

STEP = 1e-12


def trapezoid(rise_start, rise_time, fall_start, fall_time, stop=10e-9, high=1.2):
    t = np.arange(0.0, stop + STEP / 2, STEP)
    v = np.interp(t, [0, rise_start, rise_start + rise_time, fall_start, fall_start + fall_time, stop],
                  [0, 0, high, high, 0, 0])
    return t, v


def test_rising_and_falling_crossings_are_told_apart():
    # a fast fall and a slow rise, so swapped edges or levels read wrong
    t, v = trapezoid(1e-9, 1e-9, 5e-9, 0.2e-9)
    assert crossings(t, v, 0.6, "rise") == pytest.approx([1.5e-9], abs=1e-14)
    assert crossings(t, v, 0.6, "fall") == pytest.approx([5.1e-9], abs=1e-14)
    assert crossings(t, v, 0.3, "rise") == pytest.approx([1.25e-9], abs=1e-14)


def test_crossing_is_interpolated_between_samples():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.25, "rise") == pytest.approx([1.25])
    assert crossings([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 0.25, "fall") == pytest.approx([1.75])


def test_first_crossing_in_a_window():
    t, v = trapezoid(1e-9, 1e-9, 5e-9, 0.2e-9)
    v = np.concatenate((v, v))
    t = np.concatenate((t, t + t[-1] + STEP))
    assert first_crossing(t, v, 0.6, "rise", 2e-9) == pytest.approx(11.5e-9 + STEP, abs=1e-14)
    with pytest.raises(ValueError):
        first_crossing(t, v, 0.6, "rise", 2e-9, 11e-9)


@pytest.mark.parametrize("edge, level", [("either", 0.6), ("up", 0.6), ("rise", float("nan"))])
def test_crossings_refuse_bad_arguments(edge, level):
    t, v = trapezoid(1e-9, 1e-9, 5e-9, 0.2e-9)
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


def clock_and_copy(rise_delay, fall_delay, stop=12e-9):
    """A 4 ns clock from 0.5 ns and a copy that follows with its own rise and fall delays."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    edges = [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9, 8.5e-9, 10.5e-9]

    def wave(shifts):
        points, levels = [0.0], [0.0]
        for k, edge in enumerate(edges):
            start = edge + shifts[k % 2]
            points += [start, start + 50e-12]
            levels += [0.0, 1.2] if k % 2 == 0 else [1.2, 0.0]
        return np.interp(t, points + [stop], levels + [levels[-1]])

    return t, wave((0.0, 0.0)), wave((rise_delay, fall_delay))


def test_edge_delays_keep_rise_and_fall_apart():
    t, clock, copy = clock_and_copy(0.32e-9, 0.21e-9)
    assert edge_delays(t, clock, copy, 0.6, "rise") == pytest.approx([0.32e-9] * 3, abs=1e-14)
    assert edge_delays(t, clock, copy, 0.6, "fall") == pytest.approx([0.21e-9] * 3, abs=1e-14)


def test_a_copy_that_leads_has_no_delay():
    t, clock, copy = clock_and_copy(-0.1e-9, -0.1e-9)
    with pytest.raises(ValueError):
        edge_delays(t, clock, copy, 0.6, "rise")


def test_a_copy_that_misses_an_edge_fails():
    t, clock, copy = clock_and_copy(0.32e-9, 0.21e-9)
    copy[t > 8.6e-9] = 0.0
    with pytest.raises(ValueError):
        edge_delays(t, clock, copy, 0.6, "rise")


@pytest.mark.parametrize("moved", [[1.003e-9, 2.011e-9], [1.011e-9, 2.003e-9], [0.989e-9, 2.003e-9]])
def test_shift_is_the_larger_distance_either_way(moved):
    assert crossing_shift([1e-9, 2e-9], moved) == pytest.approx(11e-12, abs=1e-18)


def test_unmoved_crossings_have_no_shift():
    assert crossing_shift([1e-9, 2e-9], [1e-9, 2e-9]) == 0.0


@pytest.mark.parametrize("reference, moved", [
    ([1e-9, 2e-9], [1e-9]),
    ([], []),
    ([1e-9, 2e-9], [1e-9, float("nan")]),
])
def test_shift_refuses(reference, moved):
    with pytest.raises(ValueError):
        crossing_shift(reference, moved)


def bumps(level, pulses, stop=6e-9):
    """A flat level with triangles (centre, height, half width)."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    v = np.full_like(t, level)
    for centre, height, half in pulses:
        v += height * np.clip(1 - np.abs(t - centre) / half, 0, None)
    return t, v


@pytest.mark.parametrize("up, down", [(0.2, -0.05), (0.05, -0.2)])
def test_glitch_is_the_larger_excursion_either_way(up, down):
    t, v = bumps(1.2, [(2e-9, up, 50e-12), (4e-9, down, 50e-12)])
    assert glitch(t, v, 1e-9) == pytest.approx(0.2, abs=1e-9)


def test_glitch_counts_from_the_level_at_start():
    # a gate that has already moved by the start is measured from where it stands
    t = np.arange(0.0, 6e-9 + STEP / 2, STEP)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 6e-9], [1.2, 1.2, 0.0, 0.0])
    assert glitch(t, v, 2e-9) == pytest.approx(0.0, abs=1e-12)
    assert glitch(t, v, 0.5e-9) == pytest.approx(1.2, abs=1e-9)


def test_glitch_outside_the_window_is_left_out():
    t, v = bumps(0.0, [(1e-9, 0.5, 50e-12), (3e-9, 0.02, 50e-12)])
    assert glitch(t, v, 2e-9) == pytest.approx(0.02, abs=1e-9)
    assert glitch(t, v, 2e-9, 2.9e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("start, end", [(-1e-9, None), (2e-9, 7e-9), (3e-9, 2e-9), (float("nan"), None)])
def test_glitch_refuses_a_window_off_the_record(start, end):
    t, v = bumps(0.0, [])
    with pytest.raises(ValueError):
        glitch(t, v, start, end)


def test_glitch_refuses_nan():
    t, v = bumps(0.0, [])
    v[100] = float("nan")
    with pytest.raises(ValueError):
        glitch(t, v, 1e-9)


# a bisection from 0.75 (pass) and -0.25 (fail) towards a limit of 0.16
SEARCH = [(0.75, True), (0.25, True), (0.0, False), (0.125, False), (0.1875, True),
          (0.15625, False), (0.171875, True), (0.1640625, True), (0.16015625, True)]


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_is_the_least_passing_setting(order):
    assert boundary(SEARCH[::order], 0.005) == 0.16015625


def test_boundary_of_negative_settings():
    trials = [(0.5, True), (0.0, True), (-0.25, False), (-0.125, True), (-0.1875, False), (-0.15625, False),
              (-0.140625, True), (-0.1484375, False), (-0.14453125, False)]
    assert boundary(trials, 0.005) == -0.140625


@pytest.mark.parametrize("trials", [
    [(setting, True) for setting, _ in SEARCH],
    [(setting, False) for setting, _ in SEARCH],
    SEARCH + [(0.3, False)],
    SEARCH[:6],
    SEARCH + [(float("nan"), True)],
], ids=["never failed", "never passed", "fail above a pass", "too coarse", "nan"])
def test_boundary_refuses(trials):
    with pytest.raises(ValueError):
        boundary(trials, 0.005)


# two cells sharing a bisection towards 0.16, where b fails the last failing trial by more
SHARED = [(0.75, {"a": 0.0, "b": 0.0}), (0.25, {"a": 0.01, "b": 0.02}), (0.0, {"a": 0.5, "b": 0.3}),
          (0.125, {"a": 0.2, "b": 0.25}), (0.1875, {"a": 0.05, "b": 0.08}), (0.15625, {"a": 0.11, "b": 0.14})]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cell_is_the_furthest_past_in_the_last_failing_trial(order):
    assert worst_cell(SHARED[::order], 0.1875, 0.1) == "b"


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_cell_in_both_orders(first, second):
    trials = [(0.3, {first: 0.02, second: 0.01}), (0.1, {first: 0.15, second: 0.4}), (0.2, {first: 0.12, second: 0.09})]
    assert worst_cell(trials, 0.3, 0.1) == first


def test_worst_cell_leaves_out_trials_at_or_above_the_limit():
    # a trial above the limit that fails would be a broken search, and is not the one named
    trials = [(0.3, {"a": 0.5, "b": 0.0}), (0.1, {"a": 0.0, "b": 0.2})]
    assert worst_cell(trials, 0.2, 0.1) == "b"


@pytest.mark.parametrize("trials", [
    [(0.3, {"a": 0.0}), (0.1, {"a": 0.05})],
    [(0.3, {"a": 0.0}), (0.1, {})],
    [(0.3, {"a": 0.0}), (0.1, {"a": float("nan")})],
    [(float("nan"), {"a": 0.2})],
], ids=["no failing trial", "no cells", "nan measure", "nan setting"])
def test_worst_cell_refuses(trials):
    with pytest.raises(ValueError):
        worst_cell(trials, 0.2, 0.1)
