"""The oscillator's frequency in one band at several tuning levels and one temperature, from one run."""

import sys

from benches import model, vco
from vesra import spice

START = 1.5e-9
# 0.8 ns levels counted after 0.25 ns gave frequencies within 0.15 % of the model bench's 1.1 ns levels
# (tt, four bands at five levels), for a quarter less CPU
HOLD = 0.8e-9
EDGE = 20e-12
SKIP = 0.25e-9
# the ring runs at its own frequency from here on
FIRST = 0.8e-9
# 50 points a cycle at 4 GHz. A run that stops with a timestep too small is made again at 2 ps.
LARGEST_STEP = 5e-12
SAFE_STEP = 2e-12
# A level must hold two periods after the skip, the first level two and a half. The bank is guessed
# no slower than this at band 0 and rising at least this much a band.
SLOWEST = 1.4e9
LEAST_RATIO = 1.05


def hold_for(slowest):
    """Length of a level that holds two periods of a frequency no lower than slowest (Hz)."""
    return max(HOLD, SKIP + 2.0 / slowest)


def guess(band):
    """A frequency that band is sure to run above."""
    return SLOWEST * LEAST_RATIO ** band


def first_level(slowest):
    """End of the first level, which holds two and a half periods after the ring has started."""
    return max(START, FIRST + 2.5 / slowest)


def times(first, holds):
    """Start of each level after the first, which lasts until first; level k lasts holds[k]."""
    starts = [first]
    for hold in holds[1:-1]:
        starts.append(starts[-1] + hold)
    return starts[:max(len(holds) - 1, 0)]


def staircase(levels, starts):
    """PWL text that holds levels[0] until starts[0] and each later level from its start on."""
    points = [(0.0, levels[0])]
    for when, level in zip(starts, levels[1:]):
        points += [(when, points[-1][1]), (when + EDGE, level)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def windows(first, starts, last):
    """(from, to) of the counted part of each level, the last one ending at last."""
    ends = [first] + list(starts) + [last]
    found = [(FIRST, ends[1] if starts else last)]
    found += [(begin + SKIP, end) for begin, end in zip(ends[1:-1], ends[2:])]
    return found


def staircase_deck(band, levels, starts):
    """The vco bench's deck in one band, with VTUNE stepped through levels."""
    deck = vco.deck(band, levels[0])
    if len(levels) > 1:
        old = f"VTUNE VTUNE 0 {levels[0]}"
        if deck.count(old) != 1:
            raise model.BenchError(f"the vco bench's deck has no line {old!r} to replace")
        deck = deck.replace(old, "VTUNE VTUNE 0 " + staircase(levels, starts))
    return deck


def measure(name, band, levels, temp, slowest=None):
    """{vtune: frequency in Hz} of one band at temp (deg C), VTUNE stepped through levels in one run.

    slowest (Hz) is the least frequency expected, which sets the length of each level; the bank's guess
    for the band unless given.
    """
    levels = [float(v) for v in levels]
    if not levels or len(set(levels)) != len(levels):
        raise model.BenchError(f"band {band}: the levels {levels} must be distinct, one at least")
    slowest = guess(band) if slowest is None else float(slowest)
    first = first_level(slowest)
    hold = hold_for(slowest)
    starts = times(first, [hold] * len(levels))
    stop = starts[-1] + hold if starts else first
    deck = staircase_deck(band, levels, starts)
    try:
        waves = spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=LARGEST_STEP, temp=temp)
    except spice.SpiceError as error:
        if not spice.stopped_short(error):
            raise
        print(f"{name}: {error}; run again with {SAFE_STEP * 1e12:g} ps steps", file=sys.stderr)
        waves = spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=SAFE_STEP, temp=temp)
    found = model.level_frequencies(waves["time"], waves["v(CK0)"], windows(first, starts, stop))
    return dict(zip(levels, (float(f) for f in found)))
