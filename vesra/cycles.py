"""Count and correction figures of a closed-loop run started in lock, one figure set per reference cycle."""

import numpy as np

from vesra.measure import MeasureError, _check, phase_errors

# an imposed error smaller than this can't show the sign of the pump's answer
LEAST_IMPOSED_DEG = 5.0


def window(r_rises, start, cycles):
    """The R rise at or before start, the one before it, and the next `cycles` rises after it."""
    r_rises = np.asarray(r_rises, dtype=float)
    before = np.nonzero(r_rises <= start)[0]
    if before.size < 2:
        raise MeasureError(f"{before.size} rises of R up to {start:g} s, 2 needed")
    first = before[-1] - 1
    chosen = r_rises[first:first + cycles + 2]
    if chosen.size < cycles + 2:
        raise MeasureError(f"{chosen.size - 2} rises of R after {start:g} s, {cycles} needed")
    return chosen


def count_errors(r_rises, v_rises, ck_rises, n):
    """Reference cycles that hold other than one V rise, and V periods that hold other than n clock rises.

    r_rises bounds the cycles (the first cycle is left out, it only places the first V rise). A V period
    runs from one V rise to the next and is judged when it ends inside a cycle, so V rises while the supply
    ramps, before the clock runs, are left alone. Returns (errors, judged).
    """
    r_rises, v_rises, ck_rises = (np.asarray(x, dtype=float) for x in (r_rises, v_rises, ck_rises))
    if r_rises.size < 3:
        raise MeasureError("at least two reference cycles after the first are needed")
    errors, judged = 0, 0
    for first, second in zip(r_rises[1:-1], r_rises[2:]):
        ends = v_rises[(v_rises > first) & (v_rises <= second)]
        errors += ends.size != 1
        judged += 1
        for end in ends:
            earlier = v_rises[v_rises < end]
            if earlier.size == 0 or ck_rises.size == 0 or ck_rises[0] > earlier[-1]:
                raise MeasureError(f"no V rise with the clock running before the one at {end:g} s")
            count = np.count_nonzero((ck_rises > earlier[-1]) & (ck_rises <= end))
            errors += count != n
            judged += 1
    return errors, judged


def errors_by_cycle(r_rises, v_rises, period):
    """V's lead at each R rise after the first, less the quarter-period lock point, in degrees."""
    _, errors, _ = phase_errors(r_rises, v_rises, period)
    return errors


def mean_between(t, x, first, last):
    """Time average of x from first to last, ends interpolated."""
    t, x = _check(t, x)
    if not t[0] <= first < last <= t[-1]:
        raise MeasureError(f"the span {first:g} to {last:g} s lies outside the waveform")
    inside = (t > first) & (t < last)
    times = np.concatenate([[first], t[inside], [last]])
    return float(np.trapezoid(np.interp(times, t, x), times) / (last - first))


def corrects(errors, charge_move):
    """Whether the pump answered an imposed phase error the right way.

    errors holds V's lead in degrees at each R rise, the imposed one first. The net charge into the
    integrating capacitor (any quantity of its sign) must have the opposite sign, since a V ahead of its
    lock point means the oscillator runs fast, and the last error must be smaller than the first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or not np.isfinite(charge_move):
        raise MeasureError("the phase errors or the charge are missing or not numbers")
    if abs(errors[0]) < LEAST_IMPOSED_DEG:
        raise MeasureError(f"the imposed error of {errors[0]:.2f} deg is too small to judge a sign")
    return bool(np.sign(charge_move) == -np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0]))
