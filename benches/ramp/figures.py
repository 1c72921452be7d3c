"""Figures of a ramp run from its per-cycle record: slips, time unlocked and the error of each band step."""

import numpy as np

PERIOD = 4e-9
PRE_STEP_CYCLES = 16


class FigureError(ValueError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(c) for c in columns]
    size = arrays[0].shape
    if any(a.ndim != 1 or a.shape != size for a in arrays) or arrays[0].size == 0:
        raise FigureError("the record's columns must be one-dimensional, non-empty and of one length")
    for a in arrays:
        if not np.all(np.isfinite(a.astype(float))):
            raise FigureError("the record holds a value that is not a number")
    return arrays


def first_lock(locked):
    """Index of the first cycle with STATUS.locked set."""
    (locked,) = _arrays(locked)
    found = np.flatnonzero(locked.astype(bool))
    if found.size == 0:
        raise FigureError("the loop never locked")
    return int(found[0])


def unwrapped(errors_deg, rises):
    """Phase error in degrees, continuous across whole cycles.

    A reference cycle with two feedback rises moves the error back by 360 degrees and one with none
    moves it on by 360, so adding 360 for each rise above one per cycle gives a continuous phase.
    """
    errors, rises = _arrays(errors_deg, rises)
    if np.any(rises < 0) or np.any(rises != np.round(rises)):
        raise FigureError("rises must be whole numbers, none negative")
    return errors.astype(float) + 360.0 * np.cumsum(rises.astype(float) - 1.0)


def slips(errors_deg, rises):
    """Cycle slips: times that the unwrapped error changes the whole cycle it lies nearest to, that is,
    crosses an odd multiple of 180 degrees from the lock point."""
    phase = unwrapped(errors_deg, rises)
    nearest = np.round(phase / 360.0)
    return int(np.count_nonzero(np.diff(nearest)))


def unlocked_us(locked, period=PERIOD):
    """Time with STATUS.locked low from the first lock on, in microseconds."""
    start = first_lock(locked)
    late = np.asarray(locked)[start:].astype(bool)
    return float(np.count_nonzero(~late) * period * 1e6)


def band_steps(bands, phase_deg, temps, window):
    """Every band step with the peak phase error that follows it.

    The peak is the largest distance of the error from the lock point, over the cycles from the step to
    the next step or `window` cycles, whichever comes first. The excursion is the same peak measured
    from the mean error over the cycles just before the step.
    """
    bands, phase, temps = _arrays(bands, phase_deg, temps)
    if window < 1:
        raise FigureError("the window must hold a cycle at least")
    changes = np.flatnonzero(np.diff(bands.astype(int))) + 1
    found = []
    for i, k in enumerate(changes):
        end = min(k + window, changes[i + 1] if i + 1 < len(changes) else bands.size)
        after = phase[k:end]
        before = phase[max(0, k - PRE_STEP_CYCLES):k]
        reference = float(np.mean(before))
        found.append({
            "cycle": int(k),
            "from": int(bands[k - 1]),
            "to": int(bands[k]),
            "temp": float(temps[k]),
            "peak_deg": float(np.max(np.abs(after))),
            "excursion_deg": float(np.max(np.abs(after - reference))),
        })
    return found


def worst_step(steps):
    if not steps:
        raise FigureError("the ramps made no band step")
    return max(steps, key=lambda step: step["peak_deg"])
