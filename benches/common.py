"""Pieces shared by the loop benches: control levels, the oscillator's tuning curve, the phase-step run."""

import functools
import os
import sys

import numpy as np

from vesra import measure, spice

FREF = 250e6
PERIOD = 1.0 / FREF
SETTLE_BAND_DEG = 5.0
HOLD_CYCLES = 32
SUPPLY_RAMP = 300e-12
# The error has stopped moving when a straight line through its last DRIFT_CYCLES samples rises or falls
# by less than this a reference cycle. The loop's slow tail (tau near R1 C1, about 40 cycles) then has
# under two degrees left to go, well inside the settling band.
DRIFT_CYCLES = 32
DRIFT_LIMIT_DEG = 0.05
BAND_NAMES = " ".join(f"BAND_T_{i}" for i in range(14, -1, -1))


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def bits(prefix, value, width):
    return {f"{prefix}_{i}": (value >> i) & 1 for i in range(width)}


def band_bits(band):
    return {f"BAND_T_{i}": int(i < band) for i in range(15)}


def logic_sources(levels, ramp=None):
    """Static control levels, as the controller's registers would hold them during the run.

    With ramp (s), a high level rises with the supply's ramp from zero instead of sitting at the full
    supply from the start.
    """
    def high():
        return "{vdd}" if ramp is None else f"PWL(0 0 {ramp:.6g} {{vdd}})"

    return "\n".join(f"V{name} {name} 0 {high() if level else 0}" for name, level in levels.items())


def supply_and_reference(ref_delay, edge=20e-12):
    """Supply ramp and the reference through its source resistance."""
    level = vdd()
    return [
        # The supply ramps from zero, since the TSPC divider has no DC operating point of its own
        f"VDD VDD 0 PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})",
        f"VREFSRC REFSRC 0 PULSE(0 {level} {ref_delay:.6g} {edge} {edge} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})",
        "RREF REFSRC REF 500",
    ]


def stimulus(ref_delay, release, edge=20e-12):
    """Supply ramp, reference through its source resistance, reset and pump enable at the release."""
    level = vdd()
    return [
        *supply_and_reference(ref_delay, edge),
        f"VRSTB RSTB 0 PWL(0 0 1n 0 {1e-9 + edge:.6g} {level})",
        f"VCPEN CP_EN 0 PWL(0 0 {release:.6g} 0 {release + edge:.6g} {level})",
        # Every node gets 1 GOhm to ground, since nodes between off devices have no DC path at -40 C
        ".option rshunt=1e9",
    ]


@functools.cache
def oscillator_frequency(vtune, band):
    """Free-running frequency of the vco level at one VTUNE and band, as the vco bench measures it."""
    from benches import vco
    return vco.received(band, vtune)[0]


def find_band(target, vtune=0.35, frequency=None):
    """The band whose frequency at vtune lies nearest the target, by binary search and a neighbour check.

    frequency(vtune, band) measures a band, oscillator_frequency unless given.
    """
    frequency = frequency or oscillator_frequency
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if frequency(vtune, middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
    return min(candidates, key=lambda band: abs(frequency(vtune, band) - target))


def tuning_curve(band, points):
    curve = np.array([oscillator_frequency(vtune, band) for vtune in points])
    for vtune, f in zip(points, curve):
        print(f"band {band} VTUNE {vtune:.3f} V: {f / 1e9:.4f} GHz", file=sys.stderr)
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasureError(f"band {band}: the frequency does not rise with VTUNE")
    return curve


def vtune_for(curve, points, target, window=(0.25, 0.45)):
    """VTUNE that gives the target, interpolated on a measured tuning curve, inside the tuning window."""
    vtune = float(np.interp(target, curve, points, left=np.nan, right=np.nan))
    if not window[0] <= vtune <= window[1]:
        raise measure.MeasureError(f"{target / 1e9:g} GHz lies outside the tuning window of this band")
    return vtune


def phase_step(name, deck, release, after, step_deg, r_node, v_node, lock_node, extra=(), largest=5e-12,
               digital=()):
    """Run the loop open up to the release, place the reference so that the step is step_deg, then close it.

    deck(ref_delay) gives the circuit with the pump enabled from `release`. Returns the figures and the
    closed run's waveforms. The event nodes in digital go to the closed run's VCD file.
    """
    figures, waves, _ = step_response(name, deck, release, after, step_deg, r_node, v_node, lock_node, extra,
                                      largest, digital)
    return figures, waves


def step_response(name, deck, release, after, step_deg, r_node, v_node, lock_node, extra=(), largest=5e-12,
                  digital=()):
    """phase_step, with the phase-error trajectory as a third result.

    The trajectory holds the error at each R rise after the first one past the release (times, errors)
    and the first such R rise with the error there (start_time, start_error).
    """
    level = vdd() / 2
    early = spice.run(f"{name}_open", deck(0.0), [r_node, v_node], release, step=1e-12, largest=largest)
    v_rises = measure.crossings(early["time"], early[v_node], level, "rise")
    r_rises = measure.crossings(early["time"], early[r_node], level, "rise")
    v_rises, r_rises = v_rises[v_rises > release / 2], r_rises[r_rises > release / 2]
    if v_rises.size < 2 or r_rises.size < 2:
        raise measure.MeasureError("too few feedback or reference edges before the release")
    buffer_delay = r_rises[0] % PERIOD
    ref_delay = (v_rises[-1] + PERIOD * (0.25 + step_deg / 360.0) - buffer_delay) % PERIOD
    print(f"{name}: feedback period before release {np.mean(np.diff(v_rises)) * 1e9:.4f} ns, "
          f"reference delay {ref_delay * 1e12:.1f} ps", file=sys.stderr)

    waves = spice.run(name, deck(ref_delay), [r_node, v_node, lock_node, *extra], release + after, step=1e-12,
                      largest=largest, **({"digital": digital} if digital else {}))
    t = waves["time"]
    r_rises = measure.crossings(t, waves[r_node], level, "rise")
    v_rises = measure.crossings(t, waves[v_node], level, "rise")
    r_rises = r_rises[r_rises > release]
    times, errors, slips = measure.phase_errors(r_rises, v_rises, PERIOD)
    start_error = measure.phase_errors(np.array([r_rises[0] - PERIOD, r_rises[0]]), v_rises, PERIOD)[1][0]
    flag = np.array([np.min(waves[lock_node][(t > a) & (t <= b)]) > level for a, b in zip(r_rises[:-1], r_rises[1:])])

    # settled value and settling time, once the error has stopped moving
    final, drift = measure.drift(errors, DRIFT_CYCLES)
    locked, settle = measure.settled(times, errors, SETTLE_BAND_DEG, flag, hold=HOLD_CYCLES, final=final)
    still = abs(drift) <= DRIFT_LIMIT_DEG
    for when, error in zip(times[::4], errors[::4]):
        print(f"{name}: {(when - release) * 1e9:8.1f} ns {error:8.2f} deg", file=sys.stderr)
    print(f"{name}: drift over the last {DRIFT_CYCLES} cycles {drift:+.4f} deg a cycle, limit {DRIFT_LIMIT_DEG} "
          f"deg; settled value {final:+.3f} deg", file=sys.stderr)
    if not still:
        print(f"{name}: the error is still moving, so the run does not show lock", file=sys.stderr)
    figures = {
        "locked": int(locked and still and slips == 0),
        "settle_ns": (settle - release) * 1e9,
        "slips": slips,
        "start_error_deg": errors[0],
        "final_error_deg": final,
        "drift_deg_per_cycle": drift,
    }
    response = {"times": times, "errors": errors, "start_time": float(r_rises[0]), "start_error": float(start_error)}
    return figures, waves, response


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


def guarded(main, name):
    try:
        main()
    except (measure.MeasureError, spice.SpiceError, KeyError) as error:
        sys.exit(f"{name}: {error}")
