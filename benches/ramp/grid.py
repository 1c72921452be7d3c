"""The oscillator's f(band, VTUNE) at one temperature, every point of one staircase run."""

import sys

import numpy as np

from benches import model, vco
from vesra import spice

BANDS = 16
START = 2.0e-9
# 0.8 ns levels counted after 0.25 ns gave frequencies within 0.15 % of the model bench's 1.1 ns levels
# (tt, four bands at five levels), for a quarter less CPU
HOLD = 0.8e-9
EDGE = 20e-12
SKIP = 0.25e-9
# 50 points a cycle at 4 GHz. A run that stops with a timestep too small is made again at 2 ps.
LARGEST_STEP = 5e-12
SAFE_STEP = 2e-12
# A level must hold two periods after the skip. The bank is guessed no slower than this at band 0
# and rising at least this much a band.
SLOWEST = 1.4e9
LEAST_RATIO = 1.05
# the ring runs at its own frequency from here on
FIRST = 0.8e-9


def times(holds):
    """Start of each level after the first: the first lasts until START, level k for holds[k]."""
    starts = [START]
    for hold in holds[1:-1]:
        starts.append(starts[-1] + hold)
    return starts


def staircase(levels, starts):
    """PWL text that holds levels[0] until starts[0] and each later level from its start on."""
    def text(level):
        return level if isinstance(level, str) else f"{level:.6g}"

    points = [(0.0, levels[0])]
    for when, level in zip(starts, levels[1:]):
        points += [(when, points[-1][1]), (when + EDGE, level)]
    return "PWL(" + " ".join(f"{t:.6g} {text(v)}" for t, v in points) + ")"


def windows(starts, last):
    """(from, to) of the counted part of each level, the last one ending at last."""
    ends = list(starts) + [last]
    found = [(FIRST, ends[0])]
    found += [(begin + SKIP, end) for begin, end in zip(ends[:-1], ends[1:])]
    return found


def staircase_deck(points, starts):
    """The vco bench's deck with BAND_FAST high and the band and VTUNE stepped through points, a (band, vtune)
    pair a level, every level held HOLD after the first."""
    first_band, first_vtune = points[0]
    deck = vco.deck(first_band, first_vtune)
    swaps = {
        f"VTUNE VTUNE 0 {first_vtune}": "VTUNE VTUNE 0 " + staircase([v for _, v in points], starts),
        "VFAST BAND_FAST 0 0": "VFAST BAND_FAST 0 {vdd}",
    }
    for k in range(BANDS - 1):
        old = f"VBAND{k} BAND_T_{k} 0 " + ("{vdd}" if k < first_band else "0")
        levels = ["{vdd}" if k < band else "0" for band, _ in points]
        swaps[old] = f"VBAND{k} BAND_T_{k} 0 " + staircase(levels, starts)
    for old, new in swaps.items():
        if deck.count(old) != 1:
            raise model.BenchError(f"the vco bench's deck has no line {old!r} to replace")
        deck = deck.replace(old, new)
    return deck


def hold_for(slowest):
    """Length of a level that holds two periods of a frequency no lower than slowest (Hz)."""
    return max(HOLD, SKIP + 2.0 / slowest)


def bank_hold(band):
    return hold_for(SLOWEST * LEAST_RATIO ** band)


def snake(bands, levels):
    """(band, vtune) points, VTUNE rising in one band and falling in the next, so each step is small."""
    points = []
    for k, band in enumerate(bands):
        points += [(band, v) for v in (levels if k % 2 == 0 else levels[::-1])]
    return points


def measure(name, points, temp, holds=None):
    """{(band, vtune): frequency in Hz} at temp (deg C), from one run. holds gives each level's length
    (bank_hold of its band unless given); the first level runs from the start to START."""
    holds = list(holds) if holds is not None else [bank_hold(band) for band, _ in points]
    if len(points) < 2 or len(holds) != len(points):
        raise model.BenchError(f"{len(holds)} holds for {len(points)} levels")
    starts = times(holds)
    stop = starts[-1] + holds[-1] if len(points) > 1 else START
    deck = staircase_deck(points, starts)
    try:
        waves = spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=LARGEST_STEP, temp=temp)
    except spice.SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: {error}; run again with {SAFE_STEP * 1e12:g} ps steps", file=sys.stderr)
        waves = spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=SAFE_STEP, temp=temp)
    found = model.level_frequencies(waves["time"], waves["v(CK0)"], windows(starts, stop))
    return dict(zip(points, (float(f) for f in found)))
