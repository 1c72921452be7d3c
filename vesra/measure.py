"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be one-dimensional and of equal length, two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise at every point")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def periods(t, v, level, start=0.0, least=3):
    """Periods between rising crossings after start; at least `least` of them."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, {least + 1} needed")
    return np.diff(edges)


def frequency(t, v, level, start=0.0, least=3):
    """Mean frequency over whole periods after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} rising edges after {start:g} s, {least + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_duties(t, v, level, start=0.0, least=2):
    """Share of each whole period after start spent above level, one value a period."""
    t, v = _check(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < least + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:g} s, {least + 1} needed")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {first:g} s")
        shares.append((inside[0] - first) / (second - first))
    return np.array(shares)


def duty(t, v, level, start=0.0, least=2):
    """Mean share of the whole periods after start spent above level."""
    return float(np.mean(period_duties(t, v, level, start, least)))


def band_figures(lows, highs):
    """Range and overlap of a band bank, band 0 the slowest.

    lows[b] and highs[b] are band b's frequencies at the tuning window's lower and upper edges.
    Returns (lowest frequency, highest frequency, least overlap in percent), the overlap of bands b
    and b+1 being (highs[b] - lows[b+1]) / lows[b+1].
    """
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.shape != highs.shape or lows.size < 2:
        raise MeasureError("band frequencies need two bands at least, a low and a high for each")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))) or np.any(lows <= 0):
        raise MeasureError("a band frequency is missing or not positive")
    if np.any(highs <= lows):
        raise MeasureError("a band's frequency does not rise over the tuning window")
    overlap = (highs[:-1] - lows[1:]) / lows[1:] * 100.0
    return float(lows.min()), float(highs.max()), float(overlap.min())


def settled(times, error, band, lock=None, hold=None, final=None):
    """When a phase error enters band about its final value and stays there to the end.

    times and error are sampled once a reference cycle. lock, if given, is the lock flag at the
    same instants, and must be high over the last `hold` samples. final is the settled value, the
    last sample unless given. Returns (locked, settle time), settle time being the first sample after
    which the error stays within band of final.
    """
    times, error = _check(times, error)
    if final is None:
        final = error[-1]
    elif not np.isfinite(final):
        raise MeasureError("the settled value is not a number")
    outside = np.nonzero(np.abs(error - final) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= error.size:
        return False, float("nan")
    locked = True
    if hold is not None:
        if hold < 1 or error.size < hold:
            raise MeasureError(f"{error.size} samples, {hold} needed for the hold")
        locked = first <= error.size - hold
        if lock is not None:
            lock = np.asarray(lock, dtype=float)
            if lock.shape != error.shape or not np.all(np.isfinite(lock)):
                raise MeasureError("the lock flag must have one finite value a sample")
            locked = locked and bool(np.all(lock[-hold:] > 0.5))
    return bool(locked), float(times[first])


def drift(error, cycles):
    """Settled value and drift of a phase error sampled once a reference cycle.

    A straight line is fitted to the last `cycles` samples. Returns (its value at the last sample,
    its slope in units a sample).
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or cycles < 2 or error.size < cycles:
        raise MeasureError(f"{error.size} samples, {cycles} needed for the drift")
    late = error[-cycles:]
    if not np.all(np.isfinite(late)):
        raise MeasureError("the phase error holds a value that is not a number")
    slope, offset = np.polyfit(np.arange(cycles, dtype=float), late, 1)
    return float(offset + slope * (cycles - 1)), float(slope)


def trajectory_gap(times, error, other_times, other_error, step, tolerance):
    """Largest gap between two phase-error trajectories sampled at the same instants, in percent of step.

    Sample k of one must lie within tolerance (s) of sample k of the other.
    """
    times, error = _check(times, error)
    other_times, other_error = _check(other_times, other_error)
    if times.size != other_times.size:
        raise MeasureError(f"the trajectories hold {times.size} and {other_times.size} samples")
    if not np.all(np.abs(times - other_times) <= tolerance):
        raise MeasureError("the trajectories are not sampled at the same instants")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("the step must be a nonzero number")
    return float(np.max(np.abs(error - other_error)) / abs(step) * 100.0)


def phase_errors(r_rises, v_rises, period, lead=0.25):
    """V's phase against R at each reference rise, less the lock point, in degrees.

    The lock point has V's rise `lead` of a period ahead of R's. At each R rise after the first, the
    error is taken from the last V rise before it, and is positive when V is further ahead. A slip is a
    reference cycle holding other than one V rise. Returns (times, errors, slips).
    """
    r_rises, v_rises = np.asarray(r_rises, dtype=float), np.asarray(v_rises, dtype=float)
    if period <= 0 or not np.isfinite(period):
        raise MeasureError("the reference period must be positive")
    for name, edges in (("reference", r_rises), ("feedback", v_rises)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"the {name} edges must be finite and rising")
    if r_rises.size < 2 or v_rises.size < 1 or v_rises[0] > r_rises[1]:
        raise MeasureError("too few edges: a feedback rise is needed before the second reference rise")
    times, errors, slips = [], [], 0
    for first, second in zip(r_rises[:-1], r_rises[1:]):
        inside = v_rises[(v_rises > first) & (v_rises <= second)]
        slips += inside.size != 1
        last = v_rises[v_rises <= second][-1]
        times.append(second)
        errors.append(((second - last) / period - lead) * 360.0)
    return np.array(times), np.array(errors), slips
