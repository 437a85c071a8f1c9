import math

import numpy as np
import pytest

from measure.settling import glitch_impulse, hold_excursion, settling_time, worst

TAU = 0.25e-9
FULL_SCALE = 0.4
TOL = 0.5 * 0.391e-3
EDGE = 2e-9


def step_record(rising, tau=TAU, step=5e-12, stop=8e-9, level=0.8):
    t = np.arange(0.0, stop + step / 2, step)
    settled = np.where(t < EDGE, 0.0, 1 - np.exp(-(t - EDGE) / tau))
    swing = FULL_SCALE * (settled if rising else 1 - settled)
    return t, level + swing


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_step_settles_in_tau_ln(rising):
    t, v = step_record(rising)
    final = 0.8 + (FULL_SCALE if rising else 0.0)
    expected = TAU * math.log(FULL_SCALE / TOL)
    assert settling_time(t, v, EDGE, final, TOL) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_wrong_final_value_never_settles(rising):
    t, v = step_record(rising)
    start = 0.8 + (0.0 if rising else FULL_SCALE)
    with pytest.raises(ValueError):
        settling_time(t, v, EDGE, start, TOL)


def test_crossing_is_interpolated():
    t = [0.0, 1.0, 2.0, 3.0]
    assert settling_time(t, [0.0, 0.0, 1.0, 1.0], 1.0, 1.0, 0.1) == pytest.approx(0.9, abs=1e-12)
    assert settling_time(t, [1.0, 1.0, 0.0, 0.0], 1.0, 0.0, 0.1) == pytest.approx(0.9, abs=1e-12)
    assert settling_time(t, [0.0, 0.0, 1.0, 1.0], 0.5, 1.0, 0.1) == pytest.approx(1.4, abs=1e-12)


def test_last_exit_of_a_ringing_step_counts():
    t = np.linspace(0, 20e-9, 20001)
    ring = np.where(t < EDGE, -1.0, np.exp(-(t - EDGE) / 2e-9) * np.cos(2 * np.pi * (t - EDGE) / 1e-9))
    tol = 0.05
    # |ring| stays below tol after the last peak that exceeds it
    peaks = [n * 0.5e-9 for n in range(40) if math.exp(-n * 0.5e-9 / 2e-9) > tol]
    last_peak = peaks[-1]
    result = settling_time(t, ring, EDGE, 0.0, tol)
    assert last_peak < result < last_peak + 0.25e-9


def test_repeated_time_point_is_accepted():
    t = [0.0, 1.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.0, 0.95, 1.0, 1.0]
    assert settling_time(t, v, 0.5, 1.0, 0.1) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize(
    "t, v, edge, final, tol",
    [
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 0.5], 1.0, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], -0.5, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 3.0, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 1.0, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 2.0, 1.0, 0.1),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, 1.0, 0.1),
        ([0.0, 1.0, float("nan"), 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 1.0, 1.0], 0.5, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0], 0.5, 1.0, 0.1),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, 1.0, 0.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, float("nan"), 0.1),
        ([], [], 0.5, 1.0, 0.1),
    ],
    ids=[
        "ends outside", "edge before record", "edge at end", "no step",
        "settled before edge", "unsorted", "nan time", "nan value", "length",
        "zero tol", "nan final", "empty",
    ],
)
def test_settling_refuses(t, v, edge, final, tol):
    with pytest.raises(ValueError):
        settling_time(t, v, edge, final, tol)


@pytest.mark.parametrize("times", [[2.1e-9, 1.7e-9], [1.7e-9, 2.1e-9]])
def test_worst_in_both_orders(times):
    assert worst(times) == 2.1e-9


def test_worst_of_rise_and_fall():
    t, rise = step_record(True)
    _, fall = step_record(False, tau=1.2 * TAU)
    rise_time = settling_time(t, rise, EDGE, 0.8 + FULL_SCALE, TOL)
    fall_time = settling_time(t, fall, EDGE, 0.8, TOL)
    assert fall_time == pytest.approx(1.2 * rise_time, rel=0.01)
    assert fall_time > rise_time
    assert worst([rise_time, fall_time]) == fall_time
    assert worst([fall_time, rise_time]) == fall_time


@pytest.mark.parametrize("times", [[], [1e-9, float("nan")]])
def test_worst_refuses(times):
    with pytest.raises(ValueError):
        worst(times)


def pulse_record(level, pulses, stop=10e-9, step=1e-12):
    """A flat level with triangular pulses (centre, height, half width)."""
    t = np.arange(0.0, stop + step / 2, step)
    v = np.full_like(t, level)
    for centre, height, half in pulses:
        v += height * np.clip(1 - np.abs(t - centre) / half, 0, None)
    return t, v


def test_excursion_of_one_kick_about_the_hold_mean():
    # a 1 mV triangle 0.2 ns at its base adds 0.1 pV s, so the mean over 8 ns rises 12.5 uV
    t, v = pulse_record(0.8, [(5e-9, 1e-3, 0.1e-9)])
    assert hold_excursion(t, v, 1e-9, 9e-9) == pytest.approx(1e-3 - 12.5e-6, rel=1e-4)


@pytest.mark.parametrize("up, down", [(1e-3, -0.4e-3), (0.4e-3, -1e-3)])
def test_larger_kick_sets_the_excursion_in_both_directions(up, down):
    t, v = pulse_record(0.8, [(3e-9, up, 0.1e-9), (6e-9, down, 0.1e-9)])
    mean_shift = (up + down) * 0.1e-9 / 8e-9
    expected = max(abs(up - mean_shift), abs(down - mean_shift))
    assert hold_excursion(t, v, 1e-9, 9e-9) == pytest.approx(expected, rel=1e-4)


def test_flat_hold_has_no_excursion():
    t, v = pulse_record(0.8, [])
    assert hold_excursion(t, v, 1e-9, 9e-9) == pytest.approx(0.0, abs=1e-12)


def test_kick_outside_the_window_is_left_out():
    t, v = pulse_record(0.8, [(0.5e-9, 5e-3, 0.1e-9), (5e-9, 1e-3, 0.1e-9)])
    assert hold_excursion(t, v, 1e-9, 9e-9) == pytest.approx(1e-3 - 12.5e-6, rel=1e-4)


@pytest.mark.parametrize("start, end", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9), (float("nan"), 5e-9)])
def test_excursion_refuses_a_window_off_the_record(start, end):
    t, v = pulse_record(0.8, [])
    with pytest.raises(ValueError):
        hold_excursion(t, v, start, end)


def test_excursion_refuses_nan():
    t, v = pulse_record(0.8, [])
    v[100] = float("nan")
    with pytest.raises(ValueError):
        hold_excursion(t, v, 1e-9, 9e-9)


def glitched_step(rising, depth, width=0.2e-9, start=2.3e-9, step=1e-12, level=0.8, swing=0.4):
    """A step from level by swing that first dips depth the wrong way in a triangle width wide.

    The triangle sits on the pre-step level from start to start + width, and the step ramps
    over 0.1 ns from its end, so the wrong-way area is depth * width / 2.
    """
    sign = 1.0 if rising else -1.0
    t = np.arange(0.0, 8e-9 + step / 2, step)
    dip = depth * np.clip(1 - np.abs(t - start - width / 2) / (width / 2), 0, None)
    ramp = np.clip((t - start - width) / 0.1e-9, 0, 1)
    return t, level + sign * (swing * ramp - dip)


@pytest.mark.parametrize("rising", [True, False])
def test_triangular_glitch_has_its_area(rising):
    # 20 mV high and 0.2 ns wide is 2 pV s; pytest.approx would pass anything within 1 pV s
    # without abs=0
    t, v = glitched_step(rising, 20e-3)
    before, after = (0.8, 1.2) if rising else (0.8, 0.4)
    assert glitch_impulse(t, v, EDGE, before, after) == pytest.approx(2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_a_glitch_the_right_way_is_no_wrong_way_area(rising):
    # the same dip read against a step the other way lies on the step's own side
    t, v = glitched_step(rising, 20e-3, swing=-0.4)
    before, after = (0.8, 0.4) if rising else (0.8, 1.2)
    assert glitch_impulse(t, v, EDGE, before, after) == pytest.approx(0.0, abs=1e-20)


def test_glitch_area_is_exact_between_coarse_samples():
    # samples only at the corners, and a crossing of the level between two of them
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 0.0, -1.0, 0.5, 1.0, 1.0]
    # the triangle from 1 to 2 and its way back to the level by 2 + 2/3
    assert glitch_impulse(t, v, 1.0, 0.0, 1.0) == pytest.approx(0.5 + 1 / 3, abs=1e-12)


def test_glitch_before_the_edge_is_left_out():
    # an edge at the triangle's peak keeps its second half
    t, v = glitched_step(True, 20e-3)
    assert glitch_impulse(t, v, 2.4e-9, 0.8, 1.2) == pytest.approx(1e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_clean_step_has_no_glitch(rising):
    t, v = step_record(rising)
    before, after = (0.8, 0.8 + FULL_SCALE) if rising else (0.8 + FULL_SCALE, 0.8)
    assert glitch_impulse(t, v, EDGE, before, after) == 0.0


@pytest.mark.parametrize(
    "t, v, edge, before, after",
    [
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.1, 0.2], 1.0, 0.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 1.0, 0.0, 0.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 3.0, 0.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 1.0, float("nan"), 1.0),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, 0.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 1.0, 1.0], 0.5, 0.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0], 0.5, 0.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 0.0, 0.0], 0.5, 0.0, 1.0),
    ],
    ids=["never half way", "no step", "edge at end", "nan level", "unsorted", "nan value", "length", "wrong way"],
)
def test_glitch_refuses(t, v, edge, before, after):
    with pytest.raises(ValueError):
        glitch_impulse(t, v, edge, before, after)
