"""Sample averages and SFDR of a coherent tone record."""

import math

import numpy as np


def period_average(t, v, t_start, period, count):
    """Trapezoid average of v over each of count periods from t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 2:
        raise ValueError("t and v must be two lists of equal length, at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    if not (math.isfinite(t_start) and math.isfinite(period) and period > 0):
        raise ValueError("t_start and period must be finite, period positive")
    if int(count) != count or count < 1:
        raise ValueError("count must be a positive whole number")
    count = int(count)

    # the stop time of a tran run and t_start + count * period can differ in the last
    # bit, so an end short by less than 1e-6 period is taken as covered
    bounds = t_start + period * np.arange(count + 1)
    slack = 1e-6 * period
    if bounds[0] < t[0] - slack or bounds[-1] > t[-1] + slack:
        raise ValueError(
            f"record from {t[0]:g} to {t[-1]:g} does not cover {count} periods from {t_start:g}"
        )
    bounds = np.clip(bounds, t[0], t[-1])

    # running integral at the samples, then at each bound
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    k = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, t.size - 1)
    v_bound = np.interp(bounds, t, v)
    integral = area[k] + (bounds - t[k]) * (v[k] + v_bound) / 2

    return (np.diff(integral) / period).tolist()


def sfdr_dbc(samples, cycles):
    """SFDR in dBc with the fundamental exactly in bin cycles, DC left out."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError("samples must be one list")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples hold NaN or inf")
    n = x.size
    half = n // 2
    if int(cycles) != cycles or not 1 <= cycles <= half - 1:
        raise ValueError(f"cycles must be a whole number from 1 to {half - 1} for {n} samples")
    cycles = int(cycles)

    # one-sided power, so the Nyquist bin of an even record counts once, as DC would
    power = np.abs(np.fft.rfft(x)[: half + 1]) ** 2
    power[1:half] *= 2
    if n % 2 == 1:
        power[half] *= 2

    fundamental = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    spur = spurs.max()
    if not fundamental > 0:
        raise ValueError("no fundamental")
    if not spur > 0:
        raise ValueError("no spur at all, so the record cannot be a sampled waveform")
    return float(10 * np.log10(fundamental / spur))


def ideal_through_output(samples, codes):
    """The codes as the circuit's period averages would show them with no error of their own.

    The output steps some time after the falling edge that opens each average and then
    follows the 100 ohm and 2 pF pole, so every average holds a share of the code before it.
    We fit that share (and a gain and offset) to the record by least squares and apply it to
    the codes, so that the ideal figure is read on the same basis as the circuit's.
    """
    s = np.asarray(samples, dtype=float)
    x = np.asarray(codes, dtype=float)
    if s.ndim != 1 or x.ndim != 1 or s.size != x.size or s.size < 3:
        raise ValueError("samples and codes must be two lists of equal length, at least three")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(x))):
        raise ValueError("samples or codes hold NaN or inf")

    # the record is coherent, so the code before the first is the last
    previous = np.roll(x, 1)
    design = np.column_stack([np.ones_like(x), x, previous])
    coefficients, _, rank, _ = np.linalg.lstsq(design, s, rcond=None)
    if rank < 3:
        raise ValueError("the codes do not move enough to fit the share of the previous code")
    gain_now, gain_before = coefficients[1], coefficients[2]
    if not gain_now + gain_before > 0:
        raise ValueError("the record moves against the codes")
    return (gain_now * x + gain_before * previous).tolist()


def harmonic_dbc(samples, cycles, order):
    """Level of harmonic `order` against the fundamental in dBc (negative below it).

    The harmonic folds about Nyquist into the bin it aliases to; a harmonic that lands on
    DC or on the fundamental itself cannot be read and is refused.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("samples must be one list of finite numbers")
    n = x.size
    half = n // 2
    if int(cycles) != cycles or not 1 <= cycles <= half - 1:
        raise ValueError(f"cycles must be a whole number from 1 to {half - 1} for {n} samples")
    if int(order) != order or order < 2:
        raise ValueError("order must be a whole number from 2 up")
    cycles, order = int(cycles), int(order)

    spectrum = np.abs(np.fft.rfft(x)) ** 2
    k = (order * cycles) % n
    if k > half:
        k = n - k
    if k in (0, cycles):
        raise ValueError(f"harmonic {order} of bin {cycles} folds onto bin {k} of {n} samples")
    fundamental = spectrum[cycles]
    if not fundamental > 0:
        raise ValueError("no fundamental")
    # the Nyquist bin has no mirror image, so it counts once where the others count twice
    harmonic = spectrum[k] * (0.5 if (n % 2 == 0 and k == half) else 1.0)
    if not harmonic > 0:
        raise ValueError(f"harmonic {order} is exactly zero, so the record cannot be a sampled waveform")
    return float(10 * np.log10(harmonic / fundamental))


def lowest_sfdr(records, cycles):
    """The record with the lowest SFDR: (sfdr_dbc, name) from a mapping of name to samples."""
    if not records:
        raise ValueError("no records to compare")
    return min((sfdr_dbc(samples, cycles), name) for name, samples in records.items())
