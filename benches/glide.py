"""Glide bench: how the oscillator's frequency moves after a band step, at the corner's process and supply."""

import os
import sys

import numpy as np

from benches import vco
from vesra import measure, monitor
from vesra.spice import run

# unit 7 is the step between bands 7 and 8, near 4 GHz
UNIT = 7
VX_LEVELS = (0.0, 0.04, 0.08, 0.12, 0.16, 0.2, 0.24, 0.28, 0.32, 0.36, 0.42, 0.5)
EXTREMES = (-40.0, 125.0)
DRIVE_POINTS = 2000
DRIVE_STOP = 12e-6
FAST_STOP = 1e-6
RUNS = 3
# Unit UNIT's frequencies at each corner over -40 to 125 C lie well inside these (CI run at cdcfa0e: tt 3.96
# to 4.46, ss 3.32 to 3.65, ff 4.48 to 5.15 GHz). A guess sets the run's step and hold. Against (3, 6) GHz at
# tt the unit runs took a quarter less CPU, and the glide times moved by under 0.4 % at tt and ff. UNIT_GUESS
# serves any other corner, and a guess that proves short makes the run again.
UNIT_GUESSES = {"tt": (3.6e9, 4.8e9), "ss": (3.0e9, 4.0e9), "ff": (4.0e9, 5.6e9)}
UNIT_GUESS = (3.0e9, 6.0e9)
# A rising drive at ss and 125 C comes within DONE_V of VDD only after about 45 us, so its run may double
# three times from DRIVE_STOP
DRIVE_RUNS = 4
# Stop time that each slow drive needed in the CI run at cdcfa0e (glide and ramp benches), by corner, band
# and temperature. A drive starts there, since every shorter run before it was made only to be doubled and
# the doubled run has the same step and stop. A drive that is not listed starts at DRIVE_STOP.
DRIVE_STOPS = {
    ("tt", 7, -40.0): 24e-6, ("tt", 8, -40.0): 24e-6, ("tt", 7, 27.0): 24e-6, ("tt", 8, 27.0): 24e-6,
    ("tt", 7, 125.0): 24e-6, ("tt", 8, 125.0): 48e-6,
    ("ss", 7, -40.0): 48e-6, ("ss", 8, -40.0): 48e-6, ("ss", 7, 125.0): 48e-6, ("ss", 8, 125.0): 96e-6,
    ("ff", 8, 125.0): 24e-6,
}
# a drive has finished when its node has come within this of the level it then holds
DONE_V = 2e-3
# An engaged unit's node is moved this far off VSS and timed back, since a node that is held only weakly
# is a slow second tuning input while the loop is locked
HOLD_STEP = 5e-3
HOLD_STOP = 100e-9
HOLD_RUNS = 6


def temperatures(own):
    """The corner's own temperature and both ends of the range, each once."""
    found = []
    for temp in (float(own), *EXTREMES):
        if temp not in found:
            found.append(temp)
    return found


def unit_frequencies(temp, level):
    """Frequency of CK0 with unit UNIT's varactor node held at each of VX_LEVELS and at the supply.

    The ring runs in band UNIT, whose lowest unit is UNIT, with VTUNE at VMID. An ideal source holds
    the unit's node, which the unit's own drive can't move in the few nanoseconds of the run.
    """
    values = [*VX_LEVELS, level]
    node = f"xvco.xring.x{UNIT}"
    guess = UNIT_GUESSES.get(os.environ.get("SIGNOFF_CORNER", ""), UNIT_GUESS)
    for _ in range(RUNS):
        step, hold, stop = vco.timing(*guess, len(values), vco.BAND_CYCLES)
        text = vco.deck(UNIT, monitor.middle(level), temp)
        text = text.replace(f" v({node})=0", "")
        text += f"\nVX {node} 0 {vco.staircase(values, vco.START, hold)}"
        waves = run(f"glide_unit_t{temp:g}", text, ["v(CK0)"], stop, step=step)
        windows = [(vco.START + i * hold + vco.SETTLE, vco.START + (i + 1) * hold) for i in range(len(values))]
        seen = vco.rough_frequencies(waves["time"], waves["v(CK0)"], windows)
        if min(seen) >= guess[0] * 0.98 and max(seen) <= guess[1] * 1.02:
            found = vco.level_figures(waves["time"], waves["v(CK0)"], windows, vco.BAND_CYCLES)
            return np.array(values), np.array([f for f, _ in found])
        guess = (min(guess[0], 0.9 * min(seen)), max(guess[1], 1.1 * max(seen)))
    raise measure.MeasureError(f"unit {UNIT} at {temp:g} C: the step and hold did not fit after {RUNS} runs")


def drive_deck(band, start, temp, fast=False):
    """The ring with its supply rail held at zero, so that only the band drive moves, from a set start."""
    level = vco.vdd()
    lines = ["VDD VDD 0 {vdd}", "VRING VRING 0 0", f".temp {temp:g}",
             "VFAST BAND_FAST 0 " + ("{vdd}" if fast else "0")]
    for k, high in enumerate(vco.thermometer(band)):
        lines.append(f"VBAND{k} BAND_T_{k} 0 " + ("{vdd}" if high else "0"))
    bands = " ".join(f"BAND_T_{k}" for k in range(vco.BANDS - 2, -1, -1))
    lines += [
        f"Xring VDD 0 VRING {bands} BAND_FAST P0 P1 P2 ring",
        vco.bank_levels(band, level, ring="xring", skip=(UNIT,)) + f" v(xring.x{UNIT})={start:.6g}",
        # the ring's phases float with its rail at zero
        ".option rshunt=1e9",
    ]
    return "\n".join(lines)


def drive(band, start, temp, fast=False):
    """Unit UNIT's node against time after the band code changes to band, from start (V)."""
    first = FAST_STOP if fast else DRIVE_STOP
    longest = first * 2 ** (DRIVE_RUNS - 1)
    stop = first if fast else first_stop(band, temp)
    while stop <= longest:
        name = f"glide_drive_b{band:02d}_t{temp:g}" + ("_fast" if fast else "")
        waves = run(name, drive_deck(band, start, temp, fast), [f"v(xring.x{UNIT})"], stop,
                    step=stop / DRIVE_POINTS)
        time, node = waves["time"], waves[f"v(xring.x{UNIT})"]
        if finished(time, node):
            return time, node
        stop *= 2
    raise measure.MeasureError(f"the drive of unit {UNIT} in band {band} at {temp:g} C has not finished "
                               f"after {stop / 2 * 1e6:g} us")


def first_stop(band, temp):
    """The slow drive's first stop time at the corner that signoff names, DRIVE_STOP where none is listed."""
    return DRIVE_STOPS.get((os.environ.get("SIGNOFF_CORNER", ""), int(band), float(temp)), DRIVE_STOP)


def finished(time, node):
    """Whether a drive has come within DONE_V of its final level in the first nine tenths of the run."""
    time, node = np.asarray(time, dtype=float), np.asarray(node, dtype=float)
    if time.shape != node.shape or time.size < 10 or not np.all(np.isfinite(node)):
        raise measure.MeasureError("the drive waveform is garbled")
    return bool(np.all(np.abs(node[time >= 0.9 * time[-1]] - node[-1]) < DONE_V))


def time_constant(time, node):
    """Time for a node's displacement from its final level to fall to 1/e of where it started."""
    time, node = np.asarray(time, dtype=float), np.asarray(node, dtype=float)
    if time.shape != node.shape or time.size < 10 or not np.all(np.isfinite(node)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the hold waveform is garbled")
    offset = np.abs(node - node[-1])
    if offset[0] < 1e-6:
        raise measure.MeasureError("the node starts where it ends")
    below = np.nonzero(offset <= offset[0] / np.e)[0]
    if below.size == 0 or below[0] == 0 or time[below[0]] > 0.5 * time[-1]:
        raise measure.MeasureError("the node has not settled in the first half of the run")
    k = below[0]
    return float(np.interp(offset[0] / np.e, [offset[k], offset[k - 1]], [time[k], time[k - 1]]))


def hold_time(temp):
    """Time constant of unit UNIT's node, in band UNIT and held, after a step of HOLD_STEP off VSS."""
    stop = HOLD_STOP
    node = f"v(xring.x{UNIT})"
    for _ in range(HOLD_RUNS):
        waves = run(f"glide_hold_t{temp:g}", drive_deck(UNIT, HOLD_STEP, temp), [node], stop, step=stop / DRIVE_POINTS)
        try:
            return time_constant(waves["time"], waves[node])
        except measure.MeasureError as error:
            if "not settled" not in str(error):
                raise
        stop *= 2
    raise measure.MeasureError(f"unit {UNIT}'s node has not settled after {stop / 2 * 1e9:g} ns")


def shares(node, vx, frequencies):
    """Share of the frequency step done at each node voltage, from its start to its final level."""
    vx, frequencies = np.asarray(vx, dtype=float), np.asarray(frequencies, dtype=float)
    if vx.shape != frequencies.shape or vx.size < 3 or np.any(np.diff(vx) <= 0):
        raise measure.MeasureError("the unit's frequencies need three or more rising node voltages")
    if not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("a unit frequency is missing")
    node = np.asarray(node, dtype=float)
    f = np.interp(node, vx, frequencies)
    if abs(f[-1] - f[0]) < 1e-3 * abs(f[0]):
        raise measure.MeasureError("the band step does not move the frequency")
    return (f - f[0]) / (f[-1] - f[0])


def glide_time(time, share, low=0.1, high=0.9):
    """Time from the first crossing of low to the last crossing of high, and the low crossing itself."""
    time, share = np.asarray(time, dtype=float), np.asarray(share, dtype=float)
    if time.shape != share.shape or time.size < 3 or not np.all(np.isfinite(share)):
        raise measure.MeasureError("the glide waveform is garbled")
    if share.max() < high or share.min() > low:
        raise measure.MeasureError(f"the glide does not pass from {low:g} to {high:g} of the step")
    first = measure.crossings(time, share, low, "rise")
    last = measure.crossings(time, share, high, "rise")
    if first.size == 0 or last.size == 0:
        raise measure.MeasureError("the glide does not rise through the step")
    return float(last[-1] - first[0]), float(first[0])


def glide_shape(temp=None):
    """The measured glide at the corner, at its own temperature unless temp is given.

    Returns {"up": (time, share), "down": (time, share), ...}, time in seconds since the band code
    changed and share the part of the frequency step done: up from band UNIT to UNIT + 1, down back
    again. "hold" gives the levels the unit's node then holds, "unit" its frequencies against the node.
    """
    level = vco.vdd()
    temp = float(os.environ["SIGNOFF_TEMP"]) if temp is None else float(temp)
    vx, frequencies = unit_frequencies(temp, level)
    print(f"{temp:g} C: unit {UNIT} " + " ".join(f"{v:.2f} V {f / 1e9:.4f}" for v, f in zip(vx, frequencies))
          + " GHz", file=sys.stderr)
    down_time, down_node = drive(UNIT, level, temp)
    up_time, up_node = drive(UNIT + 1, down_node[-1], temp)
    print(f"{temp:g} C: unit {UNIT} holds {down_node[-1] * 1e3:.2f} mV and {up_node[-1]:.4f} V", file=sys.stderr)
    return {"up": (up_time, shares(up_node, vx, frequencies)),
            "down": (down_time, shares(down_node, vx, frequencies)),
            "hold": (float(down_node[-1]), float(up_node[-1])),
            "unit": (vx, frequencies)}


def fast_step(temp, vx, frequencies):
    """10 to 90 % time of the frequency step with BAND_FAST high, the slower direction, in seconds."""
    level = vco.vdd()
    times = []
    for band, start in ((UNIT + 1, 0.0), (UNIT, level)):
        time, node = drive(band, start, temp, fast=True)
        times.append(glide_time(time, shares(node, vx, frequencies))[0])
    return max(times)


def main():
    level = vco.vdd()
    own = float(os.environ["SIGNOFF_TEMP"])
    glides, lows, highs = [], [], []
    for temp in temperatures(own):
        shape = glide_shape(temp)
        if temp == own:
            fast = fast_step(own, *shape["unit"])
            hold = hold_time(own)
        for direction in ("up", "down"):
            span, start = glide_time(*shape[direction])
            glides.append(span)
            print(f"{temp:g} C {direction}: 10 to 90 % in {span * 1e6:.3f} us, from {start * 1e6:.3f} us after "
                  "the code changed", file=sys.stderr)
        low, high = shape["hold"]
        lows.append(abs(low))
        highs.append(abs(level - high))
    print(f"glide_us = {min(glides) * 1e6:.4f}")
    print(f"glide_max_us = {max(glides) * 1e6:.4f}")
    print(f"hold_low_mv = {max(lows) * 1e3:.3f}")
    print(f"hold_high_mv = {max(highs) * 1e3:.3f}")
    print(f"fast_ns = {fast * 1e9:.3f}")
    print(f"hold_ns = {hold * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"glide: {error}")
