import math

import numpy as np
import pytest

from measure.toggle import Toggle, level_fit, toggle_error

EDGE = 8.025e-9
INSTANT = EDGE + 0.45e-9
TAU_P, TAU_N = 0.23e-9, 0.21e-9
OHMS = 100.0


def side(time, before, move, instant, tau, charge=0.0, kick_at=None):
    """One output: a current step at instant through the pole, which moves the level by move,
    and a charge that lands at kick_at and decays through the same pole."""
    settled = np.clip(time - instant, 0, None)
    values = before + move * (1 - np.exp(-settled / tau))
    if charge:
        since = np.clip(time - kick_at, 0, None)
        values += charge * OHMS / tau * np.exp(-since / tau) * (time >= kick_at)
    return values


def record(lag_p=0.0, lag_n=0.0, charge_p=0.0, charge_n=0.0, move=0.0375, level_p=1.05, level_n=1.15):
    """Outputs around an up toggle: OUTP falls and OUTN rises by move, each lag after INSTANT,
    with charges onto either side 150 ps after the instant."""
    time = np.arange(0, 12e-9, 0.5e-12)
    outp = side(time, level_p, -move, INSTANT + lag_p, TAU_P, charge_p, INSTANT + 150e-12)
    outn = side(time, level_n, move, INSTANT + lag_n, TAU_N, charge_n, INSTANT + 150e-12)
    return time, outp, outn


def test_an_ideal_toggle_has_no_area():
    time, outp, outn = record()
    toggle = toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "up")
    assert toggle.level == pytest.approx(-0.1, abs=1e-9)
    assert toggle.step == pytest.approx(0.075, rel=1e-6)
    assert toggle.area == pytest.approx(0.0, abs=1e-16)


def test_late_switching_and_charge_with_a_known_answer():
    # OUTP's step 2 ps late keeps it 2 ps x 37.5 mV above the ideal; OUTN's 1 ps late keeps it
    # below by 1 ps x 37.5 mV; 20 fC onto OUTN adds 20 fC x 100 ohm
    time, outp, outn = record(lag_p=2e-12, lag_n=1e-12, charge_n=20e-15)
    toggle = toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "up")
    expected = (-1e-12 * 0.0375 + 20e-15 * OHMS) - 2e-12 * 0.0375
    assert toggle.area == pytest.approx(expected, rel=0.01)
    assert toggle.area == pytest.approx(1.8875e-12, rel=0.01)


def test_charge_onto_outp_counts_against_the_differential_output():
    time, outp, outn = record(charge_p=20e-15)
    toggle = toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "up")
    assert toggle.area == pytest.approx(-20e-15 * OHMS, rel=0.01)


def test_a_pole_taken_too_fast_shows_as_area():
    # the ideal through 0.20 ns where the output has 0.23 ns settles 30 ps x 37.5 mV earlier
    time, outp, outn = record()
    toggle = toggle_error(time, outp, outn, EDGE, INSTANT, 0.20e-9, TAU_N, "up")
    assert toggle.area == pytest.approx(-30e-12 * 0.0375, rel=0.01)


def test_a_down_toggle_and_its_sign():
    time, outp, outn = record(lag_p=2e-12, lag_n=2e-12, move=-0.0375)
    toggle = toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "down")
    assert toggle.step == pytest.approx(-0.075, rel=1e-6)
    # V(OUTN) - V(OUTP) falls 2 ps late, so it stays above the ideal
    assert toggle.area == pytest.approx(2e-12 * 0.075, rel=0.01)


def test_swapped_outputs_fail():
    time, outp, outn = record()
    with pytest.raises(ValueError, match="wrong way"):
        toggle_error(time, outn, outp, EDGE, INSTANT, TAU_P, TAU_N, "up")


def test_the_wrong_edge_fails():
    time, outp, outn = record()
    with pytest.raises(ValueError, match="do not move"):
        toggle_error(time, outp, outn, EDGE - 5e-9, INSTANT - 5e-9, TAU_P, TAU_N, "up")


@pytest.mark.parametrize("change, message", [
    (lambda t, p, n: (t, p[:-10], n), "equal length"),
    (lambda t, p, n: (t, np.where(t > 9e-9, np.nan, p), n), "NaN"),
    (lambda t, p, n: (t[::-1], p, n), "rise"),
    (lambda t, p, n: (t[t < 10e-9], p[t < 10e-9], n[t < 10e-9]), "cover"),
])
def test_garbled_records_fail(change, message):
    time, outp, outn = change(*record())
    with pytest.raises(ValueError, match=message):
        toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "up")


def test_a_bad_pole_or_direction_fails():
    time, outp, outn = record()
    with pytest.raises(ValueError, match="positive"):
        toggle_error(time, outp, outn, EDGE, INSTANT, 0.0, TAU_N, "up")
    with pytest.raises(ValueError, match="direction"):
        toggle_error(time, outp, outn, EDGE, INSTANT, TAU_P, TAU_N, "rise")


def toggles(slope, intercept, levels):
    return [Toggle(level=level, step=0.075, area=intercept + slope * level) for level in levels]


def test_level_fit_with_a_known_answer():
    fit = level_fit(toggles(-3e-12, 1e-12, [0.15, 0.05, -0.05, -0.15]))
    assert fit.slope == pytest.approx(-3e-12)
    assert fit.intercept == pytest.approx(1e-12)
    assert fit.residual == pytest.approx(0.0, abs=1e-20)


def test_level_fit_is_the_same_in_either_order():
    found = toggles(2e-12, 0.0, [0.15, 0.05, -0.05, -0.15])
    found[1] = Toggle(level=0.05, step=0.075, area=found[1].area + 0.4e-13)
    forward, backward = level_fit(found), level_fit(found[::-1])
    assert forward.slope == pytest.approx(backward.slope)
    assert forward.residual == pytest.approx(backward.residual)
    # a point 0.04 pV s off the line of four leaves the largest distance at 3/4 of it
    assert forward.residual == pytest.approx(0.75 * 0.4e-13, rel=1e-6)


def test_level_fit_refuses_too_few_or_too_close_levels():
    with pytest.raises(ValueError, match="three"):
        level_fit(toggles(1e-12, 0.0, [0.1, -0.1]))
    with pytest.raises(ValueError, match="span"):
        level_fit(toggles(1e-12, 0.0, [0.01, 0.0, -0.01]))
    with pytest.raises(ValueError, match="not a number"):
        level_fit(toggles(1e-12, 0.0, [0.1, math.nan, -0.1]))


def toggle_values(join_slope=(1e-16, -2e-16), leave_slope=(3e-17, -5e-17)):
    """Step-deck parameters that the toggle's fit reads: 4 fF and 1 uS a source on either side."""
    values = {("msb_delay", 0): 0.45e-9, ("c_core_off", 0): 0.25e-12, ("c_core_off", 1): 0.3e-12}
    for kind, first, count in (("msb", 1, 15), ("lsb", 0, 6), ("cal", 0, 7)):
        for index in range(first, first + count):
            values["g_" + kind, index] = 1e-6
            values[f"c_{kind}_p", index] = 4e-15
            values[f"c_{kind}_n", index] = 4e-15
            if kind == "msb":
                values["msb_skew", index] = 1e-12 * (index - 2)
    for side in (0, 1):
        values["msb_q_join_slope", side] = join_slope[side]
        values["msb_q_leave_slope", side] = leave_slope[side]
    return [(name, index, value) for (name, index), value in values.items()]


def toggle_file(path, parameters, area):
    """The toggle deck's record with every edge's sources moved at the model's instant through
    each side's pole, and area(direction, spread) added to V(OUTN) - V(OUTP) as a jump of
    OUTN 100 ps after the move."""
    from benches import model_toggle as t
    values = {(name, index): value for name, index, value in parameters}
    delay = values["msb_delay", 0]
    time = np.arange(0, t.stop_time() + 0.1e-9, 1e-12)
    events = []
    for number, (count, up, down, background) in enumerate(t.edges()):
        events.append((up + delay, count, True, "up"))
        events.append((down + delay, count, False, "down"))
        if background is not None:
            events.append((background + delay, t.BACKGROUND[number + 1], False, None))

    def targets(count, toggled):
        on_p = count + (3 if toggled else 0)
        return 1.2 - 0.0125 * on_p, 1.2 - 0.0125 * (15 - on_p)

    level = dict(zip("pn", targets(0, False)))
    outp, outn = np.full(time.shape, level["p"]), np.full(time.shape, level["n"])
    for number, (instant, count, toggled, direction) in enumerate(events):
        stop = events[number + 1][0] if number + 1 < len(events) else time[-1] + 1e-12
        poles = t.side_poles(values, count, toggled)
        goal = dict(zip("pn", targets(count, toggled)))
        jump = {"p": 0.0, "n": 0.0}
        if direction:
            jump["n"] = area(direction, level["p"] - level["n"]) / poles["n"]
        for side, record in (("p", outp), ("n", outn)):
            tau = poles[side]
            inside = (time >= instant) & (time < stop)
            since = time[inside] - instant
            values_side = goal[side] + (level[side] - goal[side]) * np.exp(-since / tau)
            kick = since >= 100e-12
            values_side[kick] += jump[side] * np.exp(-(since[kick] - 100e-12) / tau)
            record[inside] = values_side
            level[side] = values_side[-1]
    with open(path, "w") as handle:
        for moment, p, n in zip(time, outp, outn):
            handle.write(f"{moment:.6e} {p:.9e} {moment:.6e} {n:.9e}\n")


def test_toggle_slope_with_a_known_answer(tmp_path):
    from benches import model_toggle as t
    parameters = toggle_values()
    path = tmp_path / "toggle.txt"
    # up: the area falls 6 pV s per volt of spread; down: it rises 2 pV s per volt
    slopes = {"up": -6e-12, "down": 2e-12}
    toggle_file(path, parameters, lambda direction, spread: 1e-13 + slopes[direction] * spread)
    entries, fits, toggles = t.toggle_parameters(path, parameters)
    assert [toggle.level for toggle in toggles["up"]] == pytest.approx([0.1875, 0.0875, -0.0125, -0.1125], abs=1e-4)
    assert fits["up"].slope == pytest.approx(-6e-12, rel=0.01)
    assert fits["down"].slope == pytest.approx(2e-12, rel=0.01)
    assert fits["up"].residual < 2e-15
    width = 3 * 16.0
    found = {(name, index): value for name, index, value in entries}
    # a source that joins OUTP: 6e-12 / (100 x 48) less the step deck's 1e-16 - 5e-17
    assert found["msb_q_toggle_slope", 0] == pytest.approx(6e-12 / (100 * width) - (1e-16 - 5e-17), rel=0.02)
    assert found["msb_q_toggle_slope", 1] == pytest.approx(-2e-12 / (100 * width) - (-2e-16 + 3e-17), rel=0.02)
    assert len(entries) == 2


def test_toggle_record_cut_short_fails(tmp_path):
    from benches import model_toggle as t
    parameters = toggle_values()
    path = tmp_path / "toggle.txt"
    toggle_file(path, parameters, lambda direction, spread: 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) - 5000]) + "\n")
    with pytest.raises(ValueError, match="cover"):
        t.toggle_parameters(path, parameters)


def test_side_poles_count_the_sources_on_each_side():
    from benches import model_toggle as t
    values = {(name, index): value for name, index, value in toggle_values()}
    poles = t.side_poles(values, 4, True)
    # OUTP: units 1 to 7 and calibration bit 6; OUTN: units 8 to 15, the LSB bits, bits 0 to 5
    assert poles["p"] == pytest.approx(100 / (1 + 100 * 8e-6) * (2.25e-12 + 8 * 4e-15))
    assert poles["n"] == pytest.approx(100 / (1 + 100 * 20e-6) * (2.3e-12 + 20 * 4e-15))


def test_toggle_levels_move_each_unit_where_it_belongs():
    from benches import model_toggle as t
    levels = t.toggle_levels(0.6e-9)
    assert levels.pop("cal_d6") == 1
    pulses = [levels.pop(f"msb_d{unit}") for unit in (1, 2, 3)]
    assert len(set(pulses)) == 1 and pulses[0].count("{1*vddd}") == 8
    # units 4 to 7 join OUTP 0.6 ns after the rising edge ahead of the first background edge
    first = t.edges()[0][3] - 2.025e-9 + 0.6e-9
    assert levels["msb_d4"] == f"PWL(0 0 {first:.4e} {{0*vddd}} {first + 80e-12:.4e} {{1*vddd}})"
    moved = sorted(int(name[len("msb_d"):]) for name in levels)
    assert moved == list(range(4, 16))
    assert levels["msb_d15"] == levels["msb_d12"] != levels["msb_d11"]
