"""Ripple on the oscillator's control and the reference spurs it makes."""

import numpy as np

from vesra.measure import MeasureError, _check

SAMPLES_PER_PERIOD = 256


def ripple(t, v, start, period, count, harmonics=(1, 2)):
    """Amplitudes (V) of the given harmonics of 1/period in v, over `count` whole periods from start.

    A straight line through the window's two ends is taken off first. For a periodic ripple riding on a
    slow drift that line is the drift alone, so the loop's own settling does not leak into the harmonics.
    """
    t, v = _check(t, v)
    if not (np.isfinite(period) and period > 0) or int(count) != count or count < 1:
        raise MeasureError(f"a window needs a positive period and a whole count of periods, not {period}, {count}")
    count = int(count)
    stop = start + count * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    size = SAMPLES_PER_PERIOD * count
    grid = start + np.arange(size) * (period / SAMPLES_PER_PERIOD)
    samples = np.interp(grid, t, v)
    drift = float(np.interp(stop, t, v)) - samples[0]
    samples = samples - drift * (grid - start) / (stop - start)
    spectrum = np.fft.rfft(samples) * 2.0 / size
    bins = [int(h) * count for h in harmonics]
    if any(h < 1 or b >= spectrum.size for h, b in zip(harmonics, bins)):
        raise MeasureError(f"harmonics {harmonics} cannot be resolved at {SAMPLES_PER_PERIOD} samples a period")
    return np.abs(spectrum[bins])


def spur_dbc(kvco, amplitude, offset):
    """Sideband of a sinusoidal control ripple under narrow-band FM, in dBc.

    kvco in Hz/V at the oscillator's output, amplitude in V, offset (the ripple's frequency) in Hz.
    """
    kvco, amplitude, offset = float(kvco), float(amplitude), float(offset)
    if not all(np.isfinite([kvco, amplitude, offset])) or kvco <= 0 or offset <= 0 or amplitude < 0:
        raise MeasureError(f"a spur needs a positive gain and frequency and a ripple of 0 or more, "
                           f"not {kvco:g} Hz/V, {offset:g} Hz, {amplitude:g} V")
    if amplitude == 0:
        return float("-inf")
    return 20.0 * np.log10(kvco * amplitude / (2.0 * offset))


def log_slope(f_low, f_high, span):
    """d(ln f)/dV from two frequencies span volts apart."""
    f_low, f_high, span = float(f_low), float(f_high), float(span)
    if not all(np.isfinite([f_low, f_high, span])) or f_low <= 0 or f_high <= 0 or span <= 0:
        raise MeasureError(f"frequencies {f_low:g} and {f_high:g} Hz over {span:g} V give no slope")
    if f_high <= f_low:
        raise MeasureError(f"the frequency does not rise with the control ({f_low:g} to {f_high:g} Hz)")
    return (np.log(f_high) - np.log(f_low)) / span


def steady(first, second, tolerance):
    """Whether two windows' ripple harmonics agree within tolerance of the largest of them."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0 or not np.all(np.isfinite(first + second)):
        raise MeasureError("the two windows must give the same finite harmonics")
    scale = max(float(np.max(first)), float(np.max(second)))
    return bool(np.all(np.abs(first - second) <= tolerance * scale))


def worst(cases, key="spur_dbc"):
    """The case with the highest value of key; every case must have a number there."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases to pick a worst from")
    values = [case.get(key) for case in cases]
    if any(value is None or not np.isfinite(value) and value != float("-inf") for value in values):
        raise MeasureError(f"a case has no number for {key}")
    return cases[int(np.argmax(values))]
