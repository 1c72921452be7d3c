"""Oscillator bench: every band at the tuning window's edges, received on CK0."""

import os
import sys

import numpy as np

from vesra import measure, monitor
from vesra.spice import environment, levels, run

BANDS = 16
KVCO_BANDS = (0, 8, 15)
# edge gains are taken over the outer eighth of the window, the middle one over an eighth about VMID
EDGE_SHARE = 1.0 / 8.0
POINTS_PER_CYCLE = 50
CYCLES = 8
# The bench's own band runs and the glide bench's unit run count six periods a level. Against eight, no
# range figure moved by more than 0.03 % at tt, for a fifth less CPU.
BAND_CYCLES = 6
START = 1.5e-9
SETTLE = 0.5e-9
# band 0's frequencies at the window's edges lie inside this at every corner
FIRST_GUESS = (1.3e9, 4.0e9)
# a single level is asked for near the loop's 3 to 5 GHz; a band outside this is run again from what it showed
LEVEL_GUESS = (2.5e9, 6.5e9)
RUNS = 3
# supply pushing is taken at the band whose window middle lies nearest 4 GHz, 10 mV either side of VDD
PUSH_TARGET = 4.0e9
PUSH_STEP = 0.01


def thermometer(band):
    """BAND_T levels for a band: band b drives BAND_T_0 to BAND_T_(b-1) high."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [k < band for k in range(BANDS - 1)]


def bank_levels(band, vdd_level, ring="xvco.xring", skip=()):
    """.ic of every band unit's varactor node and its slice's HOLD, as a band code held for a while leaves them.

    A unit's node slews over microseconds and HOLD charges after it, so a transient that starts from a
    supply ramp must be told where the band code has already put them. HOLD is high in a unit that is in.
    ring is the ring instance's hierarchical name, and units in skip are left out.
    """
    units = [(k, high) for k, high in enumerate(thermometer(band)) if k not in skip]
    return ".ic " + " ".join([f"v({ring}.x{k})={vdd_level if high else 0:g}" for k, high in units] +
                             [f"v({ring}.xband{k}.hold)={0 if high else vdd_level:g}" for k, high in units])


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise measure.MeasureError("SIGNOFF_VDD is not set: run the bench through signoff") from None


def rail(supply=0.0):
    """The supply as deck text, moved by supply volts from the corner's VDD."""
    return "{vdd}" if supply == 0 else f"{{vdd{supply:+.6g}}}"


def deck(band, vtune, temp=None, supply=0.0):
    """The vco level with CK0 on a divider-sized load and CK1 on the output buffer.

    supply moves VDD and every level taken from it (band code, unit nodes) by that many volts, while
    VTUNE stays where it is.
    """
    lines = [levels("vco"), f"VDD VDD 0 PWL(0 0 100p {rail(supply)})", f"VTUNE VTUNE 0 {vtune}",
             "VFAST BAND_FAST 0 0"]
    if temp is not None:
        # a .temp after the header's own wins
        lines.append(f".temp {temp:g}")
    for k, high in enumerate(thermometer(band)):
        lines.append(f"VBAND{k} BAND_T_{k} 0 " + (rail(supply) if high else "0"))
    bands = " ".join(f"BAND_T_{k}" for k in range(BANDS - 2, -1, -1))
    lines += [
        f"Xvco VDD 0 VTUNE {bands} BAND_FAST CK0 CK1 CK2 vco",
        "CDIVIDER CK0 0 1.5f",
        "Xbuffer VDD 0 CK1 CLKOUT out_buffer",
        "CLOAD CLKOUT 0 20f",
        # A symmetric ring can rest at its balance point. We ramp the supply from zero, which gives an
        # operating point that always converges, with P1 held off balance at the start.
        ".ic v(xvco.p1)=0.3",
        bank_levels(band, vdd() + supply),
        # At -40 C every node of the unpowered circuit hangs on leakage alone, and the operating point
        # failed. A 1 Gohm shunt on each node (under 1 nA) keeps the matrix regular.
        ".option rshunt=1e9",
    ]
    return "\n".join(lines)


def staircase(values, start, hold):
    """A PWL source text that holds values[0] until start, then each next value for hold, 20 ps edges."""
    points = [(0.0, values[0])]
    for i, value in enumerate(values[1:]):
        edge = start + (i + 1) * hold
        points += [(edge, values[i]), (edge + 20e-12, value)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def timing(low, high, count, cycles=CYCLES):
    """Longest step, hold per level and stop time for a staircase of count levels.

    low and high are the lowest and highest frequencies expected in the run, and each level holds cycles
    whole periods at the lowest after settling.
    """
    if not 0 < low <= high:
        raise ValueError("the expected frequencies must be positive and in order")
    step = 1.0 / (POINTS_PER_CYCLE * high)
    hold = SETTLE + (cycles + 1) / low
    return step, hold, START + count * hold


def level_figures(time, clock, windows, least=CYCLES):
    """Frequency (Hz) and duty of a received clock in each (first, last) window, at mid-swing."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2 or not np.all(np.isfinite(clock)):
        raise measure.MeasureError("the clock waveform is garbled")
    late = clock[time >= windows[0][0]]
    if late.size < 2 or late.max() - late.min() < 0.5 * abs(late.max()):
        raise measure.MeasureError("the clock does not swing after start-up")
    level = 0.5 * (late.max() + late.min())
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    found = []
    for first, last in windows:
        inside = rises[(rises >= first) & (rises <= last)]
        if inside.size < least + 1:
            raise measure.MeasureError(f"{inside.size} rising edges from {first:g} to {last:g} s, {least + 1} needed")
        highs = []
        for a, b in zip(inside[:-1], inside[1:]):
            fall = falls[(falls > a) & (falls < b)]
            if fall.size != 1:
                raise measure.MeasureError(f"{fall.size} falling edges in the period from {a:g} s")
            highs.append((fall[0] - a) / (b - a))
        found.append(((inside.size - 1) / (inside[-1] - inside[0]), float(np.mean(highs))))
    return found


def clock_figures(time, clock, settle=START):
    """Frequency (Hz) and duty of a received clock after start-up, judged at the middle of its swing."""
    time = np.asarray(time, dtype=float)
    return level_figures(time, clock, [(settle, time[-1] if time.size else settle)], least=5)[0]


def tuning_run(band, values, guess, temp=None, name=None, supply=0.0, cycles=CYCLES):
    """Frequency and duty of CK0 at each VTUNE in values, from one staircase run of one band.

    guess is (lowest, highest) frequency expected. The step is set for POINTS_PER_CYCLE at the highest
    frequency and each level holds cycles whole periods after settling at the lowest. When a guess
    proves short, the run is made again from the frequencies it did show.
    """
    name = name or f"vco_b{band:02d}" + ("" if temp is None else f"_t{temp:g}")
    low, high = guess
    for _ in range(RUNS):
        step, hold, stop = timing(low, high, len(values), cycles)
        text = deck(band, values[0], temp, supply).replace(f"VTUNE VTUNE 0 {values[0]}",
                                                   f"VTUNE VTUNE 0 {staircase(values, START, hold)}")
        waves = run(name, text, ["v(CK0)"], stop, step=step)
        windows = [(START + i * hold + SETTLE, START + (i + 1) * hold) for i in range(len(values))]
        seen = rough_frequencies(waves["time"], waves["v(CK0)"], windows)
        if min(seen) >= low * 0.98 and max(seen) <= high * 1.02:
            try:
                return level_figures(waves["time"], waves["v(CK0)"], windows, cycles)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{name}: {error}") from None
        low, high = min(low, 0.9 * min(seen)), max(high, 1.1 * max(seen))
    raise measure.MeasureError(f"{name}: the step and hold did not fit the band after {RUNS} runs")


def rough_frequencies(time, clock, windows):
    """A frequency for each window from whatever rising edges it holds, a third of the window's own if none."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2 or not np.all(np.isfinite(clock)):
        raise measure.MeasureError("the clock waveform is garbled")
    late = clock[time >= windows[0][0]]
    if late.size < 2 or late.max() - late.min() < 0.5 * abs(late.max()):
        raise measure.MeasureError("the clock does not swing after start-up")
    level = 0.5 * (late.max() + late.min())
    rises = measure.crossings(time, clock, level, "rise")
    seen = []
    for first, last in windows:
        inside = rises[(rises >= first) & (rises <= last)]
        seen.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else 1.0 / (3 * (last - first)))
    return seen


def received(band, vtune, temp=None, guess=LEVEL_GUESS):
    """Frequency (Hz) and duty of CK0 for one band and tuning voltage."""
    name = f"vco_b{band:02d}_v{round(vtune * 1000):03d}" + ("" if temp is None else f"_t{temp:g}")
    return tuning_run(band, [vtune], guess, temp, name)[0]


def gain(low, high, span):
    """Oscillator gain between two tuning voltages span apart, in the units of low and high per volt."""
    if span <= 0:
        raise ValueError("the tuning span must be positive")
    return (high - low) / span


def tuning_levels(vdd_level, kvco):
    """VTUNE levels of a band's run: the window's edges, with the gain points inside it for a gain band."""
    low, high = monitor.window(vdd_level)
    if not kvco:
        return [low, high]
    middle = monitor.middle(vdd_level)
    delta = (high - low) * EDGE_SHARE
    return [low, low + delta, middle - delta / 2, middle + delta / 2, high - delta, high]


def gains(values, frequencies):
    """Gain (Hz/V) at the window's lower edge, its middle and its upper edge, from a gain band's run."""
    if len(values) != 6 or len(frequencies) != 6:
        raise measure.MeasureError("a gain band needs six tuning levels")
    return tuple(gain(frequencies[i], frequencies[i + 1], values[i + 1] - values[i]) for i in (0, 2, 4))


def pushing_band(lows, highs, target=PUSH_TARGET):
    """The band whose frequency halfway between its window-edge frequencies lies nearest target."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.shape != (BANDS,) or highs.shape != (BANDS,) or not np.all(np.isfinite(lows + highs)):
        raise measure.MeasureError("pushing needs both window-edge frequencies of all 16 bands")
    if np.any(lows <= 0) or np.any(highs <= lows):
        raise measure.MeasureError("a band's frequency does not rise across the window")
    return int(np.argmin(np.abs(0.5 * (lows + highs) - target)))


def supply_figures(values, lower, upper, step=PUSH_STEP):
    """Supply pushing and Kvco (Hz/V) halfway between two VTUNE levels.

    lower and upper hold the frequencies at values with VDD moved by -step and +step. Each supply's
    frequency at the middle is the mean of its two levels, and Kvco is the mean of the two supplies'
    slopes, which puts both figures at the corner's own VDD.
    """
    values = np.asarray(values, dtype=float)
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    if values.shape != (2,) or lower.shape != (2,) or upper.shape != (2,):
        raise measure.MeasureError("pushing needs two VTUNE levels and two frequencies at each supply")
    if not np.all(np.isfinite(np.concatenate([values, lower, upper]))) or np.any(lower <= 0) or np.any(upper <= 0):
        raise measure.MeasureError("a pushing frequency is missing or not positive")
    if not step > 0 or not values[1] > values[0]:
        raise measure.MeasureError("the supply step and the VTUNE span must be positive")

    pushing = (upper.mean() - lower.mean()) / (2 * step)
    kvco = 0.5 * (gain(*lower, values[1] - values[0]) + gain(*upper, values[1] - values[0]))
    if not kvco > 0:
        raise measure.MeasureError(f"the frequency does not rise with VTUNE at the pushing point ({kvco:g} Hz/V)")
    return pushing, kvco


def pushing_point(level, lows, highs):
    """Band, VTUNE, supply pushing and Kvco at the window's middle, from one run at each shifted supply."""
    band = pushing_band(lows, highs)
    values = tuning_levels(level, True)[2:4]
    found = {}
    for step in (-PUSH_STEP, PUSH_STEP):
        name = f"vco_push_b{band:02d}_{'m' if step < 0 else 'p'}{round(abs(step) * 1000):02d}"
        found[step] = [f for f, _ in tuning_run(band, values, (lows[band], highs[band]), name=name, supply=step,
                                                cycles=BAND_CYCLES)]
        print(f"pushing band {band}, VDD {level + step:.4f} V: " + ", ".join(
            f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(values, found[step])), file=sys.stderr)
    pushing, kvco = supply_figures(values, found[-PUSH_STEP], found[PUSH_STEP])
    return band, float(np.mean(values)), pushing, kvco


def main():
    level = vdd()
    low_edge, high_edge = monitor.window(level)
    print(f"tuning window {low_edge:.4f} to {high_edge:.4f} V", file=sys.stderr)
    lows, highs, duties, kvco, table = [], [], [], {}, ["band,vtune,frequency,duty"]
    guess = FIRST_GUESS
    for b in range(BANDS):
        values = tuning_levels(level, b in KVCO_BANDS)
        found = tuning_run(b, values, guess, cycles=BAND_CYCLES)
        frequencies = [f for f, _ in found]
        table += [f"{b},{v:.5f},{f:.6e},{d:.5f}" for v, (f, d) in zip(values, found)]
        lows.append(frequencies[0])
        highs.append(frequencies[-1])
        duties += [d for _, d in found]
        if b in KVCO_BANDS:
            kvco[b] = gains(values, frequencies)
        print(f"band {b:2d}: {lows[-1] / 1e9:.4f} to {highs[-1] / 1e9:.4f} GHz", file=sys.stderr)
        guess = (frequencies[0], frequencies[-1] * 1.15)
    # for the datasheet's tuning plot
    (environment()[2] / "tuning.csv").write_text("\n".join(table) + "\n")
    fmin, fmax, overlap = measure.band_figures(lows, highs)

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"duty_min_pct = {min(duties) * 100:.3f}")
    print(f"duty_max_pct = {max(duties) * 100:.3f}")
    for b in KVCO_BANDS:
        for where, slope in zip(("low", "mid", "high"), kvco[b]):
            print(f"kvco_b{b}_{where}_ghz_per_v = {slope / 1e9:.4f}")
    spans = (np.array(highs) - np.array(lows)) / np.array(lows) * 100
    print(f"span_min_pct = {spans.min():.3f}")
    steps = (np.array(lows[1:]) / np.array(lows[:-1]) - 1) * 100
    print(f"step_max_pct = {steps.max():.3f}")

    # supply pushing beside Kvco, in MHz/mV (the same number as GHz/V)
    band, vtune, pushing, slope = pushing_point(level, lows, highs)
    print(f"pushing at band {band}, VTUNE {vtune:.4f} V: {pushing / 1e9:.4f} GHz/V against Kvco "
          f"{slope / 1e9:.4f} GHz/V, ratio {pushing / slope:.3f}", file=sys.stderr)
    print(f"pushing_mhz_per_mv = {pushing / 1e9:.4f}")
    print(f"kvco_mhz_per_mv = {slope / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError, ValueError) as error:
        sys.exit(f"vco: {error}")
