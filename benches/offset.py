"""Static offset at ss under seeded mismatch: transistor divider, reference buffer, detector, pump and bias."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import common, pump_dc
from vesra import lockpoint, measure, mismatch, monitor, spice

N = 16
SEED = 1
RAMP = 300e-12
RESET = 0.5e-9
CLOCK_EDGE = 13e-12
REF_EDGE = 20e-12
BUFFER_DELAY = 40e-12
# R's first whole period after its first rise reads about 2 ps off the second, so the second is measured
PERIODS = 2
# The recorded-period runs of V use 10 ps, which took 40 % less CPU than 5 ps; 20 ps stopped at a bench clock
# edge. Of the held-VTUNE runs that ran through at 10 ps, seed 5 read up to 0.56 ps off its 5 ps run.
LARGEST_STEP = 10e-12
# Seed 4 at VT_HI stopped at 10 ps with a timestep too small at node ref; such a run is made again at 5 ps
SAFE_STEP = 5e-12
# The runs at a held VTUNE start at SAFE_STEP: at 10 ps 20 of the 24 (seeds 1 to 8, ss, CI run at cdcfa0e)
# stopped late in the run and were made again, which cost about 60 s of CPU for nothing
HELD_STEP = SAFE_STEP
# The recorded period of V starts this long before its rise, where V is low and flat
LEAD_IN = common.PERIOD / 8
# The replayed V keeps every recorded sample that a straight line would miss by more than this
REPLAY_TOLERANCE = 0.5e-3
# Low is below this share of the supply at both ends of the recorded period
FLAT_SHARE = 0.02
CODE = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))
RATIO = " ".join(f"DIV_N_{i}" for i in range(4, -1, -1))

# Bench stand-in for the oscillator and its receiver: a pulse through two inverters, as in the divider bench.
# These and the monitors' input diodes on IB_VM and IB_WIN are bench devices and carry no mismatch.
CLOCK = [
    "NRX1P CKB CKSRC VDDD VDDD pmos_rvt l=20n nfin=2",
    "NRX1N CKB CKSRC 0 0 nmos_rvt l=20n nfin=2",
    "NRX2P CK CKB VDDD VDDD pmos_rvt l=20n nfin=4",
    "NRX2N CK CKB 0 0 nmos_rvt l=20n nfin=4",
]
MONITOR_LOAD = "NVMLOAD IB_VM IB_VM 0 0 nmos_rvt l=40n nfin=2\nNWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2"
BIAS = "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm"
PUMP = f"Xpump VDD 0 PD PDB CP_EN {CODE} IB_CP OUT pump"


def library():
    _, cells, _ = spice.environment()
    levels = [(spice.ROOT / "spice" / f"{name}.spice").read_text() for name in ("pump", "divider")]
    return mismatch.library(cells.read_text(), *levels)


def drawn(seed, name, lines, subcircuits):
    """Write the instances under lines, drawn with the seed, to a netlist of the run folder."""
    _, _, folder = spice.environment()
    definitions, top = mismatch.uniquify(lines, subcircuits, seed)
    path = Path(folder) / f"{name}_seed{seed}.spice"
    path.write_text(f"* every transistor drawn with seed {seed}, sigma {mismatch.SIGMA * 1e3:g} mV\n"
                    + "\n".join(definitions) + "\n")
    return path, top


def currents(seed, vtunes, subcircuits):
    """The drawn pump's UP and DN currents at each held output voltage, from its DC operating points.

    The bias and pump keep the transient's instance names, so they carry the same draws.
    """
    header, _, folder = spice.environment()
    path, top = drawn(seed, "pump", [BIAS, PUMP], subcircuits)
    vdd = common.vdd()
    name = f"offset_currents_seed{seed}"
    deck = "\n".join([
        f"* {name}",
        f".include {header}",
        f".include {path}",
        f"VDD VDD 0 {vdd}",
        common.logic_sources(common.bits("CP_CODE", N, 5) | {"BIAS_EN": 1, "CP_EN": 1}),
        f"VPD PD 0 {vdd}",
        "VPDB PDB 0 0",
        f"VOUT OUT 0 {vtunes[0]}",
        MONITOR_LOAD,
        *top,
        ".option rshunt=1e9",
        ".control",
        *pump_dc.point_lines(vtunes, vdd),
        ".endc",
        ".end",
    ])
    log = control_run(name, deck, folder)
    try:
        return pump_dc.parse_points(log, len(vtunes))
    except pump_dc.RunError as error:
        raise measure.MeasureError(f"{name}: {error}") from None


def deck(path, top, rises, vtune, stop, feedback=None):
    """The drawn circuit with the reference rising at each time of rises and OUT held at vtune.

    With vtune None the circuit has no pump, and nothing is held. With feedback (a PWL text) V is replayed
    from that source and the deck has no divider, clock or divider supply.
    """
    vdd = common.vdd()
    clock_period = common.PERIOD / N
    half = common.PERIOD / 2
    edges = [(0.0, 0.0)]
    for rise in rises:
        edges += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + half, vdd), (rise + half + REF_EDGE, 0.0)]
    reference = " ".join(f"{t:.6e} {v:.4g}" for t, v in edges if t < stop)
    controls = common.bits("CP_CODE", N, 5) | {"BIAS_EN": 1, "CP_EN": 1}
    if feedback is None:
        controls |= common.bits("DIV_N", N, 5)
        # The divider's supply ramps from zero, since the TSPC divider has no DC operating point of its own.
        # Everything else starts from its operating point at full supply: the bias and the pump's mirror
        # arrays took tens of ns to settle after a ramp. Both supplies are ideal, so after the ramp the two
        # nets are one supply.
        source = [
            f"VDDD VDDD 0 PWL(0 0 {RAMP:.6g} {vdd})",
            f"VCK CKSRC 0 PULSE(0 {vdd} {RAMP + clock_period / 4:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
            f"{clock_period / 2 - CLOCK_EDGE:.6g} {clock_period:.6g})",
            *CLOCK,
        ]
    else:
        source = [f"VFB V 0 {feedback}"]
    return "\n".join([
        f".include {path}",
        f"VDD VDD 0 {vdd}",
        *source,
        f"VREFSRC REFSRC 0 PWL({reference})",
        "RREF REFSRC REF 500",
        f"VRSTB RSTB 0 PWL(0 0 {RESET:.6g} 0 {RESET + REF_EDGE:.6g} {vdd})",
        common.logic_sources(controls),
        *top,
        *([] if vtune is None else [
            f"VHOLD OUT 0 {vtune:.5f}",
            MONITOR_LOAD,
            # With PD static at the operating point the buffer carries a whole pump current, and DUMMY sat 55
            # to 90 mV from OUT and took tens of ns to settle. PD and PDB are held at mid-supply for the
            # operating point, so each pair of switches splits its current and DUMMY starts near its
            # settled level, where it carries the mean of UP and DN in turn.
            f".ic v(pd)={vdd / 2:.5f} v(pdb)={vdd / 2:.5f}",
        ]),
        ".option rshunt=1e9",
    ])


def circuit():
    return [
        BIAS,
        "Xref VDD 0 REF R ref_buffer",
        "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
        PUMP,
    ]


def control_run(name, deck, folder):
    """Run a deck that carries its own .control part; return its log, or fail on any error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if spice.ERROR.search(line)]
    if done.returncode != 0 or found:
        raise spice.SpiceError(f"{name}: ngspice failed ({found[0] if found else 'exit code ' + str(done.returncode)})")
    return log


def simulate(name, body, signals, stop, largest=LARGEST_STEP):
    if largest <= SAFE_STEP:
        return spice.run(name, body, signals, stop, step=1e-12, largest=largest)
    return spice.run_or_retry(name, body, signals, stop, 1e-12, largest, SAFE_STEP)


def simplified(t, v, tolerance):
    """Indices of the samples that keep a piecewise-linear curve within tolerance of every sample.

    Fewer corners in a PWL source mean fewer forced time points in the run that replays it.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise measure.MeasureError("a curve to simplify needs two or more finite samples")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the samples' times must rise")
    if not tolerance > 0:
        raise measure.MeasureError(f"the tolerance must be positive, not {tolerance}")
    keep = {0, t.size - 1}
    spans = [(0, t.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = np.arange(first + 1, last)
        line = v[first] + (v[last] - v[first]) * (t[inside] - t[first]) / (t[last] - t[first])
        miss = np.abs(v[inside] - line)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            middle = int(inside[worst])
            keep.add(middle)
            spans += [(first, middle), (middle, last)]
    return np.array(sorted(keep))


def recorded_period(t, v, rise, vdd):
    """V's samples over one reference period from LEAD_IN before a regular rise, as times from the period's start.

    V must be low at both ends of the period, so that whole periods can be joined end to end.
    """
    period = common.PERIOD
    start, stop = rise - LEAD_IN, rise - LEAD_IN + period
    if start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"the period from {start:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    samples = np.interp(times, t, v)
    if max(samples[0], samples[-1]) > FLAT_SHARE * vdd or min(samples[0], samples[-1]) < -FLAT_SHARE * vdd:
        raise measure.MeasureError(f"V is not low at both ends of the period from {start:g} s "
                                   f"({samples[0]:.3f} and {samples[-1]:.3f} V)")
    kept = simplified(times, samples, REPLAY_TOLERANCE)
    return times[kept] - start, samples[kept]


def replay(times, samples, start, count):
    """A PWL source text that repeats one recorded period count times from start, low before it."""
    times, samples = np.asarray(times, dtype=float), np.asarray(samples, dtype=float)
    if times.size < 2 or times[0] != 0 or times.shape != samples.shape or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("a recorded period needs rising times from 0")
    if int(count) != count or count < 1 or start <= 0:
        raise measure.MeasureError(f"a replay needs a whole count of 1 or more and a positive start, not {count}, {start}")
    period = common.PERIOD
    if times[-1] > period * (1 + 1e-9):
        raise measure.MeasureError(f"the recorded period lasts {times[-1]:g} s, longer than {period:g} s")
    points = [(0.0, samples[0])]
    for k in range(int(count)):
        # each period's last corner is dropped, since the next period's first lies on it
        for when, level in zip(times[:-1], samples[:-1]):
            points.append((start + k * period + when, level))
    points.append((start + count * period, samples[-1]))
    return "PWL(" + " ".join(f"{when:.7e} {level:.5g}" for when, level in points) + ")"


def first_feedback(seed, subcircuits):
    """A regular period of V from the drawn divider with the detector as its load and R held low.

    Returns the period's samples (times from LEAD_IN before its rise) for replay. V's later periods
    repeat it, since the divider's clock is ideal. The first period after the reset depends on the draws
    (the divider's flops do not all start from the reset), so every seed gets this run.
    """
    lines = ["Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert", f"Xdiv VDDD 0 CK {RATIO} RSTB V FB_MON divider"]
    path, top = drawn(seed, "start", lines, subcircuits)
    vdd = common.vdd()
    stop = RESET + 2.5 * common.PERIOD - LEAD_IN
    waves = simulate(f"offset_start_seed{seed}", deck(path, top, [], None, stop), ["v(v)"], stop)
    rises = measure.crossings(waves["time"], waves["v(v)"], vdd / 2, "rise")
    rises = rises[(rises > RESET + common.PERIOD / 2) & (rises <= RESET + 1.5 * common.PERIOD)]
    if rises.size != 1:
        raise measure.MeasureError(f"seed {seed}: V rises {rises.size} times in the period after "
                                   f"{(RESET + common.PERIOD / 2) * 1e9:.1f} ns, once expected")
    return recorded_period(waves["time"], waves["v(v)"], float(rises[0]), vdd)


def run_offset(seed, path, top, vtune, currents, feedback, shift=0.0):
    """Offset and its parts at one held VTUNE, from the second whole period after R's first rise.

    V is replayed from the recorded period, with its first rise just after the detector's reset ends.
    """
    period = common.PERIOD
    times, samples = feedback
    start = RESET + REF_EDGE + 0.1e-9
    first = start + LEAD_IN + period / 4 - BUFFER_DELAY
    rises = first + shift + period * np.arange(PERIODS + 1)
    stop = rises[-1] + 0.1 * period
    source = replay(times, samples, start, int(np.ceil((stop - start) / period)))
    name = f"offset_seed{seed}_v{round(vtune * 1e4):04d}" + ("_check" if shift else "")
    waves = simulate(name, deck(path, top, rises, vtune, stop, source),
                     ["v(r)", "v(v)", "i(vhold)", "v(lock)", "v(xpump.dummy)"], stop, HELD_STEP)
    level = common.vdd() / 2
    start = rises[PERIODS - 1]
    window = (waves["time"] >= start) & (waves["time"] <= start + period)
    if np.min(waves["v(lock)"][window]) < level:
        raise measure.MeasureError(f"{name}: LOCK falls, so the detector is not in lock")
    tracking = float(np.mean(waves["v(xpump.dummy)"][window]) - vtune)
    parts = lockpoint.lock_offset(waves["time"], waves["v(r)"], waves["v(v)"], waves["i(vhold)"],
                                  start - 0.1 * period, period, *currents, level)
    print(f"seed {seed} VTUNE {vtune:.4f} V: offset {parts['offset'] * 1e12:.2f} ps (duty "
          f"{parts['duty'] * 1e12:.2f}, pump {parts['pump'] * 1e12:.2f}, rest {parts['rest'] * 1e12:.2f}); "
          f"UP {currents[0] * 1e6:.3f} DN {currents[1] * 1e6:.3f} uA, mean {parts['mean_current'] * 1e9:.1f} nA, "
          f"shift {parts['shift'] * 1e12:.2f} ps, V duty {parts['duty_v'] * 100:.3f} %, "
          f"R duty {parts['duty_r'] * 100:.3f} %, DUMMY {tracking * 1e3:+.2f} mV", file=sys.stderr)
    return parts | {"vtune": vtune, "seed": seed}


def seed_offsets(seed, subcircuits, vtunes, check=False):
    """Offsets at each held VTUNE for one seed, with R's first rise a quarter period after V's."""
    pairs = currents(seed, vtunes, subcircuits)
    feedback = first_feedback(seed, subcircuits)
    path, top = drawn(seed, "offset", circuit(), subcircuits)
    results = []
    for vtune, pair in zip(vtunes, pairs):
        parts = run_offset(seed, path, top, vtune, pair, feedback)
        if check:
            again = run_offset(seed, path, top, vtune, pair, feedback, parts["shift"])
            print(f"check seed {seed} VTUNE {vtune:.4f} V: offset {parts['offset'] * 1e12:.2f} ps from the first "
                  f"run, {again['offset'] * 1e12:.2f} ps with R moved to that point, where the mean current is "
                  f"{again['mean_current'] * 1e9:.2f} nA", file=sys.stderr)
        results.append(parts)
    return results


def seed_summary(results, corner):
    """Lines giving each seed's worst offset over VTUNE, and the spread over seeds at each VTUNE."""
    seeds = sorted({r["seed"] for r in results})
    vtunes = sorted({r["vtune"] for r in results})
    lines = []
    for seed in seeds:
        worst = lockpoint.worst([r["offset"] for r in results if r["seed"] == seed])
        where = next(r["vtune"] for r in results if r["seed"] == seed and r["offset"] == worst)
        lines.append(f"{corner} seed {seed}: worst offset {worst * 1e12:+.2f} ps at VTUNE {where:.4f} V")
    if len(seeds) > 1:
        for vtune in vtunes:
            values = np.array([r["offset"] for r in results if r["vtune"] == vtune])
            if values.size != len(seeds):
                raise measure.MeasureError(f"VTUNE {vtune:.4f} V has {values.size} offsets for {len(seeds)} seeds")
            lines.append(f"{corner} VTUNE {vtune:.4f} V over seeds {seeds[0]} to {seeds[-1]}: mean "
                         f"{values.mean() * 1e12:+.2f} ps, sigma {values.std(ddof=1) * 1e12:.2f} ps")
    return lines


def seeds_of(text):
    low, _, high = text.partition("-")
    return list(range(int(low), int(high or low) + 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=seeds_of, default=[SEED])
    parser.add_argument("--check", action="store_true", help="rerun each seed with R moved to its lock point")
    args = parser.parse_args()
    vdd = common.vdd()
    low, high = monitor.window(vdd)
    vtunes = (low, monitor.middle(vdd), high)
    subcircuits = library()

    results = []
    for seed in args.seeds:
        results += seed_offsets(seed, subcircuits, vtunes, args.check)
    for line in seed_summary(results, os.environ["SIGNOFF_CORNER"]):
        print(line, file=sys.stderr)
    total = lockpoint.worst([r["offset"] for r in results])
    parts = next(r for r in results if r["offset"] == total)
    common.report({
        "offset_ps": abs(total) * 1e12,
        "offset_signed_ps": total * 1e12,
        "duty_part_ps": parts["duty"] * 1e12,
        "pump_part_ps": parts["pump"] * 1e12,
        "rest_part_ps": parts["rest"] * 1e12,
        "worst_seed": parts["seed"],
        "worst_vtune_v": parts["vtune"],
    })
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    common.guarded(main, "offset")
