import math

import numpy as np
import pytest

from measure.step_response import step_response

STEP_AT = 200e-9
WINDOW = 100e-9
STOP = 2.2e-6
LEVEL = 0.6
STEP = 3e-3


def grid(step=0.5e-9):
    return np.arange(0.0, STOP + step / 2, step)


def first_order(time, tau=80e-9, step=STEP):
    since = np.maximum(time - STEP_AT, 0.0)
    return LEVEL + step * (1 - np.exp(-since / tau))


def second_order(time, zeta, frequency=5e6, step=STEP):
    """Unit step of wn^2 / (s^2 + 2 zeta wn s + wn^2), scaled to step."""
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta ** 2)
    since = np.maximum(time - STEP_AT, 0.0)
    envelope = np.exp(-zeta * wn * since) / math.sqrt(1 - zeta ** 2)
    return LEVEL + step * (1 - envelope * np.sin(wd * since + math.acos(zeta)))


def known_overshoot_pct(zeta):
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_first_order_step_has_no_overshoot(step):
    time = grid()
    response = step_response(time, first_order(time, step=step), STEP_AT, WINDOW)
    assert response.overshoot_pct == 0.0
    assert response.initial == pytest.approx(LEVEL, abs=1e-9)
    assert response.final == pytest.approx(LEVEL + step, abs=1e-9)


def test_first_order_settles_in_tau_ln_of_the_band():
    time = grid(0.1e-9)
    response = step_response(time, first_order(time), STEP_AT, WINDOW, tolerance=0.02)
    assert response.settle == pytest.approx(80e-9 * math.log(50), rel=0.002)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.6, 0.8])
@pytest.mark.parametrize("step", [STEP, -STEP])
def test_second_order_step_gives_its_known_overshoot(zeta, step):
    time = grid(0.1e-9)
    response = step_response(time, second_order(time, zeta, step=step), STEP_AT, WINDOW)
    assert response.overshoot_pct == pytest.approx(known_overshoot_pct(zeta), rel=0.01)


def test_overshoot_is_against_the_final_level_not_the_start():
    # a step of 3 mV that peaks 0.3 mV above its end reads 10 %, not 110 %
    time = grid(0.1e-9)
    zeta = 0.5911550
    assert known_overshoot_pct(zeta) == pytest.approx(10.0, rel=1e-4)
    response = step_response(time, second_order(time, zeta), STEP_AT, WINDOW)
    assert response.overshoot_pct == pytest.approx(10.0, rel=0.01)


def test_undershoot_before_a_rise_is_not_overshoot():
    time = grid(0.1e-9)
    value = first_order(time)
    value = value - 0.5 * STEP * np.exp(-((time - 230e-9) / 10e-9) ** 2)
    assert step_response(time, value, STEP_AT, WINDOW).overshoot_pct == 0.0


def test_node_still_moving_at_the_end_fails():
    time = grid()
    with pytest.raises(ValueError, match="end of the record"):
        step_response(time, first_order(time, tau=3e-6), STEP_AT, WINDOW)


def test_node_moving_before_the_step_fails():
    time = grid()
    value = first_order(time) + 0.2 * STEP * np.sin(2 * math.pi * time / 50e-9)
    with pytest.raises(ValueError, match="before the step"):
        step_response(time, value, STEP_AT, WINDOW)


def test_node_that_does_not_follow_fails():
    time = grid()
    with pytest.raises(ValueError, match="did not follow"):
        step_response(time, np.full(time.size, LEVEL), STEP_AT, WINDOW, min_step=0.5e-3)
    with pytest.raises(ValueError, match="did not follow"):
        step_response(time, first_order(time, step=0.2e-3), STEP_AT, WINDOW, min_step=0.5e-3)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1e-6], [0.6, float("nan")]),
    ([0.0, 2e-6, 1e-6], [0.6, 0.6, 0.6]),
    ([0.0, 1e-6, 2e-6], [0.6, 0.6]),
    ([0.0], [0.6]),
])
def test_garbled_record_fails(time, value):
    with pytest.raises(ValueError):
        step_response(time, value, STEP_AT, WINDOW)


def test_record_too_short_for_its_windows_fails():
    time = np.arange(0.0, 350e-9, 0.5e-9)
    with pytest.raises(ValueError, match="too short"):
        step_response(time, first_order(time), STEP_AT, WINDOW)
