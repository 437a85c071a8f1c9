import math

import numpy as np
import pytest

from measure.spectrum import harmonic_dbc, ideal_through_output, lowest_sfdr, period_average, sfdr_dbc

PERIOD = 4e-9
SAMPLES = 256
CYCLES = 25


def uneven_times(stop, count=3000, seed=7):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, stop, count))
    return np.concatenate(([0.0], inner, [stop]))


def test_average_of_a_ramp_is_its_midpoint_value():
    t = uneven_times(12 * PERIOD)
    v = 0.3 + 2e7 * t
    averages = period_average(t, v, 1.5 * PERIOD, PERIOD, 10)
    expected = [0.3 + 2e7 * (1.5 * PERIOD + (i + 0.5) * PERIOD) for i in range(10)]
    assert averages == pytest.approx(expected, rel=1e-12)


def test_average_of_held_levels_with_edges_on_repeated_points():
    levels = [0.1, -0.2, 0.35, 0.0, 0.25]
    t, v = [], []
    for i, level in enumerate(levels):
        t += [i * PERIOD, i * PERIOD + 0.3 * PERIOD, (i + 1) * PERIOD]
        v += [level, level, level]
    assert period_average(t, v, 0.0, PERIOD, 5) == pytest.approx(levels, abs=1e-12)


def test_average_of_a_settling_edge():
    # each period starts on the previous level and settles to its own with tau = 0.2 period
    t = np.linspace(0, 3 * PERIOD, 30001)
    tau = 0.2 * PERIOD
    v = np.where(t < PERIOD, 0.0, 1 - np.exp(-(t - PERIOD) / tau))
    averages = period_average(t, v, 0.0, PERIOD, 3)
    second = 1 - tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    third = 1 - tau / PERIOD * (math.exp(-PERIOD / tau) - math.exp(-2 * PERIOD / tau))
    assert averages == pytest.approx([0.0, second, third], abs=1e-6)


def test_record_ending_a_rounding_step_short_is_covered():
    stop = SAMPLES * PERIOD * (1 - 1e-15)
    t = np.linspace(0, stop, 5001)
    averages = period_average(t, np.ones_like(t), 0.0, PERIOD, SAMPLES)
    assert len(averages) == SAMPLES
    assert averages[-1] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize(
    "t_start, period, count",
    [(0.0, PERIOD, 11), (-0.1 * PERIOD, PERIOD, 2), (0.5 * PERIOD, PERIOD, 10), (0.0, 0.0, 2),
     (0.0, -PERIOD, 2), (0.0, PERIOD, 0), (0.0, PERIOD, 2.5), (float("nan"), PERIOD, 2)],
    ids=["too many", "starts early", "ends late", "zero period", "negative period",
         "no period", "fraction", "nan start"],
)
def test_average_refuses_uncovered_or_bad_periods(t_start, period, count):
    t = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(ValueError):
        period_average(t, np.ones_like(t), t_start, period, count)


@pytest.mark.parametrize(
    "t, v",
    [([0.0, 2.0, 1.0, 3.0], [0.0] * 4), ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 0.0, 0.0]),
     ([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0]), ([0.0], [0.0])],
    ids=["unsorted", "nan", "length", "one sample"],
)
def test_average_refuses_bad_records(t, v):
    with pytest.raises(ValueError):
        period_average(np.array(t) * PERIOD, v, 0.0, PERIOD, 1)


def tone(harmonics=(), amplitude=0.9, offset=0.0):
    n = np.arange(SAMPLES)
    x = offset + amplitude * np.sin(2 * np.pi * CYCLES * n / SAMPLES)
    for order, dbc, phase in harmonics:
        x += amplitude * 10 ** (-dbc / 20) * np.sin(2 * np.pi * order * CYCLES * n / SAMPLES + phase)
    return x


def test_third_harmonic_at_70_dbc():
    assert sfdr_dbc(tone([(3, 70.0, 0.4)]), CYCLES) == pytest.approx(70.0, abs=0.1)


def test_dc_is_left_out():
    assert sfdr_dbc(tone([(3, 70.0, 0.4)], offset=0.5), CYCLES) == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("second, third", [(64.0, 72.0), (72.0, 64.0)])
def test_largest_spur_sets_sfdr_in_both_orders(second, third):
    x = tone([(2, second, 0.0), (3, third, 1.0)])
    assert sfdr_dbc(x, CYCLES) == pytest.approx(64.0, abs=0.1)


def test_aliased_spur_counts():
    # the 6th harmonic of bin 25 folds to bin 106
    x = tone([(6, 66.0, 0.2), (3, 80.0, 0.0)])
    assert sfdr_dbc(x, CYCLES) == pytest.approx(66.0, abs=0.1)


def test_nyquist_spur_counts_once():
    # a Nyquist tone of amplitude a has power a^2, a sine of amplitude A has A^2 / 2
    amplitude = 0.9
    a = amplitude / math.sqrt(2) * 10 ** (-60 / 20)
    x = tone() + a * (-1.0) ** np.arange(SAMPLES)
    assert sfdr_dbc(x, CYCLES) == pytest.approx(60.0, abs=0.1)


def direct_sfdr(x, cycles):
    n = np.arange(len(x))
    half = len(x) // 2
    power = {}
    for k in range(1, half + 1):
        re = sum(x * np.cos(2 * np.pi * k * n / len(x)))
        im = sum(x * np.sin(2 * np.pi * k * n / len(x)))
        power[k] = (re * re + im * im) * (1 if 2 * k == len(x) else 2)
    spur = max(p for k, p in power.items() if k != cycles)
    return 10 * math.log10(power[cycles] / spur)


def test_quantised_tone_against_a_direct_dft():
    # 10-bit codes of a -1 dBFS tone; the 5th harmonic (bin 125) sets 67.2 dBc
    n = np.arange(SAMPLES)
    codes = np.round(511.5 + 511.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * n / SAMPLES))
    expected = direct_sfdr(codes, CYCLES)
    assert expected == pytest.approx(67.18, abs=0.01)
    assert sfdr_dbc(codes, CYCLES) == pytest.approx(expected, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss: this first expectation (70 to 90 dBc for an ideal "
                   "10-bit tone) was a guess; the direct DFT above gives 67.18 dBc")
def test_quantised_tone_first_expectation():
    n = np.arange(SAMPLES)
    codes = np.round(511.5 + 511.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * n / SAMPLES))
    assert 70 <= sfdr_dbc(codes, CYCLES) <= 90


@pytest.mark.parametrize("cycles", [0, 128, 129, -3, 2.5])
def test_sfdr_refuses_a_bin_out_of_range(cycles):
    with pytest.raises(ValueError):
        sfdr_dbc(tone(), cycles)


def test_sfdr_refuses_nan():
    x = tone()
    x[17] = float("nan")
    with pytest.raises(ValueError):
        sfdr_dbc(x, CYCLES)


def test_sfdr_refuses_a_record_too_short():
    with pytest.raises(ValueError):
        sfdr_dbc([0.0, 1.0, 0.0], 1)


@pytest.mark.parametrize("second, third", [(64.0, 72.0), (72.0, 64.0)])
def test_harmonics_read_each_own_level_in_both_orders(second, third):
    x = tone([(2, second, 0.3), (3, third, 1.1)])
    assert harmonic_dbc(x, CYCLES, 2) == pytest.approx(-second, abs=0.05)
    assert harmonic_dbc(x, CYCLES, 3) == pytest.approx(-third, abs=0.05)


def test_harmonic_level_is_power_not_amplitude():
    # a harmonic at a tenth of the amplitude is -20 dBc, not -10
    x = tone([(2, 20.0, 0.0)])
    assert harmonic_dbc(x, CYCLES, 2) == pytest.approx(-20.0, abs=0.01)


def test_folded_harmonic_is_found():
    # the 6th harmonic of bin 25 in 256 samples folds to bin 106
    x = tone([(6, 66.0, 0.2)])
    assert harmonic_dbc(x, CYCLES, 6) == pytest.approx(-66.0, abs=0.05)


@pytest.mark.parametrize("order", [1, 0, 2.5])
def test_harmonic_refuses_a_bad_order(order):
    with pytest.raises(ValueError):
        harmonic_dbc(tone(), CYCLES, order)


def test_harmonic_refuses_nan_and_a_harmonic_on_dc():
    x = tone()
    x[5] = float("nan")
    with pytest.raises(ValueError):
        harmonic_dbc(x, CYCLES, 2)
    # bin 64 of 256 samples: its 4th harmonic folds onto DC
    n = np.arange(SAMPLES)
    with pytest.raises(ValueError):
        harmonic_dbc(np.sin(2 * np.pi * 64 * n / SAMPLES), 64, 4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lowest_sfdr_picks_the_worse_record_in_either_order(order):
    records = {"a": tone([(3, 70.0, 0.0)]), "b": tone([(2, 60.0, 0.0)])}
    sfdr, name = lowest_sfdr({key: records[key] for key in order}, CYCLES)
    assert name == "b"
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_lowest_sfdr_refuses_no_records_or_a_bad_one():
    with pytest.raises(ValueError, match="no records"):
        lowest_sfdr({}, CYCLES)
    bad = tone()
    bad[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lowest_sfdr({"a": tone(), "b": bad}, CYCLES)


def quantised_tone():
    n = np.arange(256)
    return np.round(511.5 + 460 * np.sin(2 * math.pi * 25 * n / 256))


@pytest.mark.parametrize("share", [0.25, 0.125])
def test_ideal_takes_the_share_of_the_previous_code(share):
    codes = quantised_tone()
    samples = 3e-4 * ((1 - share) * codes + share * np.roll(codes, 1)) - 0.2
    ideal = ideal_through_output(samples, codes)
    expected = 3e-4 * ((1 - share) * codes + share * np.roll(codes, 1))
    assert ideal == pytest.approx(expected.tolist(), abs=1e-9)


def test_ideal_is_the_codes_when_the_output_steps_at_the_edge():
    codes = quantised_tone()
    ideal = np.asarray(ideal_through_output(0.5 * codes, codes))
    assert sfdr_dbc(ideal, 25) == pytest.approx(sfdr_dbc(codes, 25), abs=1e-9)


def test_ideal_does_not_take_the_next_code_for_the_previous():
    codes = quantised_tone()
    samples = 0.75 * codes + 0.25 * np.roll(codes, -1)
    ideal = np.asarray(ideal_through_output(samples, codes))
    assert np.max(np.abs(ideal - samples)) > 1.0


def test_late_switching_lifts_the_ideal_figure():
    codes = quantised_tone()
    late = ideal_through_output(0.8 * codes + 0.2 * np.roll(codes, 1), codes)
    assert sfdr_dbc(late, 25) == pytest.approx(73.345, abs=0.01)
    assert sfdr_dbc(codes, 25) == pytest.approx(72.357, abs=0.01)


@pytest.mark.parametrize("samples, codes", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, float("nan"), 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([5.0, 5.0, 5.0, 5.0], [7.0, 7.0, 7.0, 7.0]),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]]),
])
def test_ideal_refuses_bad_records(samples, codes):
    with pytest.raises(ValueError):
        ideal_through_output(samples, codes)


def test_ideal_refuses_a_record_against_the_codes():
    codes = quantised_tone()
    with pytest.raises(ValueError):
        ideal_through_output(-codes, codes)
