"""Model bench: oscillator, pump and filter measured at the corner, then the linear and event-driven loop."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

from benches import noise, pump_dc, vco
from model import linear
from model.event import Controls, Loop, ModelError, Plant
from vesra import measure, monitor, spice

FREF = 250e6
PERIOD = 1.0 / FREF
DIVIDES = range(12, 21)
LOCK_DIVIDES = (12, 16, 20)
LOCK_PHASES = (90.0, -90.0)
BANDS = 16

# Oscillator staircases: the ring starts during the first level, and every later level is held long
# enough to settle and then be counted
START = 2.0e-9
HOLD = 1.1e-9
SKIP = 0.3e-9
# A band unit's node glides for 45 to 196 ns after a code change even with BAND_FAST high, so the bank
# is measured one band a run with every unit's node set where its code holds it.
BANK_STOP = 2.0e-9
# the ring is running at its own frequency from here on
FIRST = 0.8e-9
EDGE = 20e-12
# 2.5 ps gave frequencies within 0.02 % of the 1 ps runs at tt, for less than half the CPU. At ff the
# V-to-I's diode node stops runs of 2 ps and longer steps with a timestep too small, at random times,
# so such a run is made again at the vco bench's 1 ps.
LARGEST_STEP = 2.5e-12
SAFE_STEP = 1e-12

# Supply pushing: one bank-sized run at VDD -10 mV and one at +10 mV, VTUNE held in volts
PUSH_STEP = 0.01
# Supply ripple of 10 mV amplitude at each of these
RIPPLE = 0.01
RIPPLE_FREQUENCIES = (1e6, 10e6, 100e6)

# Tuning levels close either side of the window's edges, so that Kvco there is a central difference
NEAR = 0.01

# Lock runs, in reference cycles
SETTLE_BAND_DEG = 5.0
HOLD_CYCLES = 32
LEAST_CYCLES = 1000
MOST_CYCLES = 10000
STILL_CYCLES = 128
STILL_DEG = 0.1

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
FILTER_PARTS = ("R1", "C1", "C2", "R3", "C3")
# wire load of each filter node, added to the capacitor on that node
WIRE_LOADS = {"C2": "Cw_IN", "C1": "Cw_NZ", "C3": "Cw_VTUNE"}


class BenchError(RuntimeError):
    pass


# Netlist values

def spice_number(text):
    """A SPICE number such as 2.45k, 70p or 1e-12 as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, parameters):
    """A value as the netlist writes it: a number, or a product of numbers and parameters in braces."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if factor.lower() in parameters:
            value *= parameters[factor.lower()]
        else:
            value *= spice_number(factor)
    return value


def parameters(header):
    """.param values in the header and the non-model files it includes, lower-case names."""
    found = {}
    files = [Path(header)]
    for path in list(files):
        for line in path.read_text().split("\n"):
            words = line.split(None, 1)
            if len(words) == 2 and words[0].lower() == ".include" and not words[1].strip('"').endswith(".pm"):
                files.append(Path(words[1].strip().strip('"')))
    for path in files:
        for line in path.read_text().split("\n"):
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                    found[name.lower()] = spice_number(value)
    return found


def filter_parts(netlist, values):
    """(R1, C1, C2, R3, C3) of the loop_filter subcircuit at the corner, wire loads included."""
    match = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", netlist)
    if not match:
        raise BenchError("the netlist holds no loop_filter subcircuit")
    elements = {}
    for line in match.group(1).split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() in "RC":
            elements[words[0]] = evaluate(words[3], values)
    missing = [name for name in FILTER_PARTS + tuple(WIRE_LOADS.values()) if name not in elements]
    if missing:
        raise BenchError(f"loop_filter has no {', '.join(missing)}")
    parts = {name: elements[name] for name in FILTER_PARTS}
    for capacitor, wire in WIRE_LOADS.items():
        parts[capacitor] += elements[wire]
    if not all(np.isfinite(v) and v > 0 for v in parts.values()):
        raise BenchError(f"loop_filter values are not all positive: {parts}")
    return tuple(parts[name] for name in FILTER_PARTS)


# Oscillator

def staircase(levels, start, hold):
    """PWL text that holds levels[0] until start and then each later level for hold seconds.

    A level is a number or SPICE text such as {vdd}.
    """
    def text(level):
        return level if isinstance(level, str) else f"{level:.6g}"

    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:]):
        when = start + k * hold
        points += [(when, points[-1][1]), (when + EDGE, level)]
    return "PWL(" + " ".join(f"{t:.6g} {text(v)}" for t, v in points) + ")"


def windows(count, start, hold):
    """(from, to) of the counted part of each level of a staircase."""
    found = [(max(FIRST, start - hold + SKIP), start)]
    found += [(start + k * hold + SKIP, start + (k + 1) * hold) for k in range(count - 1)]
    return found


def level_frequencies(time, clock, spans, least=1):
    """Mean frequency over whole periods of clock inside each span, judged at the middle of its swing."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2 or not np.all(np.isfinite(clock)):
        raise BenchError("the clock waveform is garbled")
    late = clock[time >= spans[0][0]]
    if late.size < 2 or late.max() - late.min() < 0.5 * abs(late.max()):
        raise BenchError("the clock does not swing")
    rises = measure.crossings(time, clock, 0.5 * (late.max() + late.min()), "rise")
    found = []
    for first, last in spans:
        inside = rises[(rises >= first) & (rises <= last)]
        if inside.size < least + 1:
            raise BenchError(f"{inside.size} rising edges from {first:g} to {last:g} s, {least + 1} needed")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def oscillator_deck(band, vtune, supply=0.0):
    """The vco bench's deck, with VTUNE swapped for a staircase when vtune is a list of levels.

    supply moves VDD and the levels taken from it by that many volts.
    """
    deck = vco.deck(band, vtune if np.isscalar(vtune) else vtune[0], supply=supply)
    if np.isscalar(vtune):
        return deck
    old = f"VTUNE VTUNE 0 {vtune[0]}"
    if deck.count(old) != 1:
        raise BenchError(f"the vco bench's deck has no line {old!r} to replace")
    return deck.replace(old, f"VTUNE VTUNE 0 {staircase(vtune, START, HOLD)}")


def oscillator_run(name, deck, stop):
    try:
        return spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=LARGEST_STEP)
    except spice.SpiceError as error:
        if not spice.stopped_short(error):
            raise
        # signoff reads the simulator's failure text in a bench's output as a failed bench, so it is not echoed
        print(f"{name}: the {LARGEST_STEP * 1e12:g} ps run stopped short, run again with {SAFE_STEP * 1e12:g} ps "
              "steps", file=sys.stderr)
        return spice.run(name, deck, ["v(CK0)"], stop, step=1e-12, largest=SAFE_STEP)


def bank_at(vtune):
    """Every band's frequency at one VTUNE, from one short run a band."""
    found = []
    for band in range(BANDS):
        waves = oscillator_run(f"model_bank{band:02d}", oscillator_deck(band, vtune), BANK_STOP)
        found.append(level_frequencies(waves["time"], waves["v(CK0)"], [(FIRST, BANK_STOP)])[0])
    return np.array(found)


def supply_pushing(lower, upper, step=PUSH_STEP):
    """Kpush (Hz/V) from the frequencies with VDD moved by -step and +step."""
    lower, upper, step = float(lower), float(upper), float(step)
    if not all(np.isfinite(value) and value > 0 for value in (lower, upper, step)):
        raise BenchError(f"pushing needs two positive frequencies and a positive step ({lower:g}, {upper:g}, {step:g})")
    return (upper - lower) / (2 * step)


def pushing_at(band, vtune):
    """Kpush of one band at one VTUNE, from a bank-sized run at each shifted supply."""
    found = []
    for step in (-PUSH_STEP, PUSH_STEP):
        name = f"model_push{band:02d}_{'m' if step < 0 else 'p'}{round(abs(step) * 1000):02d}"
        waves = oscillator_run(name, oscillator_deck(band, vtune, step), BANK_STOP)
        found.append(level_frequencies(waves["time"], waves["v(CK0)"], [(FIRST, BANK_STOP)])[0])
        print(f"band {band:2d} at {vtune:.4f} V, VDD {step * 1000:+.0f} mV: {found[-1] / 1e9:.4f} GHz", file=sys.stderr)
    return supply_pushing(*found)


def ripple_jitter(row, n, parts, kpush, fref=FREF, amplitude=RIPPLE, frequencies=RIPPLE_FREQUENCIES):
    """Peak-to-peak period jitter (s) at the output from a supply ripple at each of frequencies.

    row is loop_point's result at the locked point, which sets the loop's 1 - H.
    """
    return [linear.ripple_period_jitter(fm, amplitude, kpush, n * fref,
                                        linear.error_transfer(fm, row["icp"], row["kvco"], n, parts))
            for fm in frequencies]


def tuning_curve(band, levels):
    """Frequencies of one band at each VTUNE level, in one staircase run."""
    deck = oscillator_deck(band, list(levels))
    stop = START + (len(levels) - 1) * HOLD
    waves = oscillator_run(f"model_band{band:02d}", deck, stop)
    curve = level_frequencies(waves["time"], waves["v(CK0)"], windows(len(levels), START, HOLD))
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band}: the frequency does not rise with VTUNE ({curve})")
    return curve


def tuning_levels(vt_lo, vmid, vt_hi):
    """VTUNE levels of a tuning curve: either side of the window's edges, and inside it."""
    step = (vt_hi - vt_lo) / 4
    return [vt_lo - NEAR, vt_lo + NEAR, vmid - step, vmid, vmid + step, vt_hi - NEAR, vt_hi + NEAR]


def calibrated_band(frequencies, target):
    """The band the search picks: binary search on the frequency at VMID, then the nearer neighbour."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (BANDS,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError("the bank needs a positive frequency for each of the 16 bands")
    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if frequencies[middle] < target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low) if band >= 0]
    return min(candidates, key=lambda band: abs(frequencies[band] - target))


class Tuning:
    """Measured tuning curves as cubic splines, with straight lines beyond the measured levels.

    A spline's slope is exact for a cubic curve. PCHIP was tried first and read Kvco 25 % low at a
    bend, where the gain falls off at the window's lower edge.
    """

    def __init__(self, levels, curves):
        self.levels = np.asarray(levels, dtype=float)
        self.curves = {band: interpolate.CubicSpline(self.levels, curve) for band, curve in curves.items()}
        self.ends = {}
        for band, curve in self.curves.items():
            low, high = self.levels[0], self.levels[-1]
            self.ends[band] = (low, float(curve(low)), float(curve(low, 1)), high, float(curve(high)),
                               float(curve(high, 1)))

    def frequency(self, band, vtune, temp=None):
        if band not in self.curves:
            raise ModelError(f"band {band} was not measured")
        low, f_low, k_low, high, f_high, k_high = self.ends[band]
        if vtune < low:
            return f_low + k_low * (vtune - low)
        if vtune > high:
            return f_high + k_high * (vtune - high)
        return float(self.curves[band](vtune))

    def gain(self, band, vtune):
        """Kvco in Hz/V."""
        return float(self.curves[band](vtune, 1))


class PumpTable:
    """Measured UP and DN currents at each code, linear between output levels and held beyond them."""

    def __init__(self, levels, table):
        self.levels = np.asarray(levels, dtype=float)
        self.table = {code: np.asarray(pairs, dtype=float) for code, pairs in table.items()}

    def current(self, code, vout, temp=None):
        if code not in self.table:
            raise ModelError(f"CP_CODE {code} was not measured")
        pairs = self.table[code]
        return float(np.interp(vout, self.levels, pairs[:, 0])), float(np.interp(vout, self.levels, pairs[:, 1]))

    def icp(self, code, vout):
        """The current that sets the detector's gain, (UP + DN) / 2."""
        return 0.5 * sum(self.current(code, vout))


# Gate delays in the loop

# CK0's receiver in the noise bench's divider run, driven from the ring's swing
RECEIVER_PATH = ("CK0 receiver", ("V rise", "V fall"), "rise", ("xrec.a", "xrec.b", "ck0"))


def path_delay(waves, nets, edge, start):
    """Median time from the first net's crossing to the last's, over every edge traced through the path."""
    rows, _ = noise.path_crossings(waves, nets, edge, start)
    delays = rows[:, -1] - rows[:, 0]
    if not np.all(delays > 0):
        raise BenchError(f"an edge reaches {nets[-1]} before it leaves {nets[0]}")
    return float(np.median(delays))


def gate_delays(f0, paths=noise.EDGE_PATHS):
    """Delays from the ring's edge to PD at oscillator frequency f0: CK0's receiver, the divider (CK0 to V)
    and the detector (V to PD), each the mean over V's rise and fall.

    The paths are the noise bench's, traced in its two runs: the divider clocked through a receiver, and the
    detector with R and V from 500 Ohm sources a quarter period apart, as in lock.
    """
    divider = [(edge, nets) for label, _, edge, nets in paths if label == "divider"]
    detector = [(edge, nets) for label, timed, edge, nets in paths if label == "detector" and timed[0].startswith("V")]
    if len(divider) != 2 or len(detector) != 2:
        raise BenchError(f"{len(divider)} divider and {len(detector)} detector paths for V's edges, 2 of each needed")
    clocked = noise.divider_run(f0, {net for _, nets in divider for net in nets} | set(RECEIVER_PATH[3]))
    reference = noise.reference_run({net for _, nets in detector for net in nets})
    return {
        "receiver": path_delay(clocked, RECEIVER_PATH[3], RECEIVER_PATH[2], noise.DIVIDER_SETTLE),
        "divider": float(np.mean([path_delay(clocked, nets, edge, noise.DIVIDER_SETTLE) for edge, nets in divider])),
        "detector": float(np.mean([path_delay(reference, nets, edge, noise.REFERENCE_SETTLE)
                                   for edge, nets in detector])),
    }


# Loop figures

def loop_point(parts, tuning, pump, n, band, vtune, delay=0.0):
    """Kvco, Icp, crossover, bandwidth and margin at one point, with delay (s) in the loop, and the margin
    without it."""
    kvco, icp = tuning.gain(band, vtune), pump.icp(n, vtune)
    if not kvco > 0 or not icp > 0:
        raise BenchError(f"N = {n}, band {band} at {vtune:.3f} V: Kvco {kvco:g} Hz/V, Icp {icp:g} A")
    return {
        "kvco": kvco,
        "icp": icp,
        "fc": linear.crossover(icp, kvco, n, parts, delay),
        "bandwidth": linear.bandwidth(icp, kvco, n, parts, delay),
        "margin": linear.phase_margin(icp, kvco, n, parts, delay),
        "margin_without_delay": linear.phase_margin(icp, kvco, n, parts),
    }


def lock_run(plant, n, band, vtune, phase_deg, temp):
    """Run the event-driven loop from the preset until its error stops moving; (locked, time, slips).

    Without lock the time is the whole run's.
    """
    controls = Controls(n=n, cp_code=n, band=band)
    loop = Loop(plant, controls, vtune=vtune, phase_deg=phase_deg, temp=temp)
    cycles = []
    while len(cycles) < MOST_CYCLES:
        cycles += [loop.cycle(controls, temp) for _ in range(250)]
        late = [c.phase_error_deg for c in cycles[-STILL_CYCLES:]]
        if len(cycles) >= LEAST_CYCLES and max(late) - min(late) < STILL_DEG:
            break
    return lock_figures(cycles)


def lock_figures(cycles):
    """(locked, settle time in s, slips before it) of a run that starts at t = 0.

    Lock is the loop bench's: the error within 5 degrees of its final value to the end, no slip from
    then on, LOCK high over the last 32 cycles, and the error no longer moving. Slips while the loop
    pulls in from a frequency error are counted, not barred.
    """
    times = np.array([c.time for c in cycles])
    errors = np.array([c.phase_error_deg for c in cycles])
    flags = np.array([0.0 if c.lock_low else 1.0 for c in cycles])
    slipped = np.array([c.slipped for c in cycles])
    late = errors[-STILL_CYCLES:]
    still = late.size == STILL_CYCLES and np.ptp(late) < STILL_DEG
    locked, when = measure.settled(times, errors, SETTLE_BAND_DEG, flags, hold=HOLD_CYCLES)
    locked = bool(locked and still and not np.any(slipped[times >= when]))
    if not locked:
        return False, float(times[-1]), int(slipped.sum())
    return True, when, int(slipped[times < when].sum())


# Event-driven runs beside a transistor run

def corner_plant(n, band, levels, curve, offset=0.0):
    """The event-driven plant at the corner for one band and CP_CODE = n.

    The filter is the netlist's at the corner, the oscillator the band's tuning curve measured at levels
    and moved by offset (Hz), and the pump its DC currents at five output levels.
    """
    header, netlist, _ = spice.environment()
    values = parameters(header)
    values.update({"rfac": float(os.environ["SIGNOFF_RFAC"]), "cfac": float(os.environ["SIGNOFF_CFAC"])})
    parts = filter_parts(Path(netlist).read_text(), values)
    tuning = Tuning(levels, {band: np.asarray(curve, dtype=float) + offset})

    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = monitor.window(vdd)
    outputs = [low - 0.05, low, monitor.middle(vdd), high, high + 0.05]
    pump = PumpTable(outputs, {n: pump_dc.currents(n, outputs)})
    for level, (up, down) in zip(outputs, pump.table[n]):
        print(f"model: CP_CODE {n} at {level:.4f} V UP {up * 1e6:.3f} uA DN {down * 1e6:.3f} uA", file=sys.stderr)
    return Plant(fref=FREF, filter=parts, vdd=vdd, oscillator=tuning.frequency, pump=pump.current)


def released_run(plant, n, band, nodes, phase_deg, cycles, temp):
    """The event-driven loop from the R rise at which a transistor run enables its pump.

    nodes holds the filter's IN, NZ and VTUNE there and phase_deg V's lead from its lock point. Returns
    (times after that rise, phase errors) at each of the next `cycles` R rises.
    """
    controls = Controls(n=n, cp_code=n, band=band)
    loop = Loop(plant, controls, vtune=nodes[2], phase_deg=phase_deg, temp=temp)
    loop.z0, loop.z1, loop.z2 = (float(x) for x in loop.filter.to_modes @ np.asarray(nodes, dtype=float))
    steps = [loop.cycle(controls, temp) for _ in range(cycles)]
    return np.array([c.time for c in steps]), np.array([c.phase_error_deg for c in steps])


def agreement(rises, errors, model_times, model_errors):
    """Largest gap between the transistors' and the model's phase errors, in percent of the imposed error.

    rises and errors are the transistor run's R rises and phase errors, the first being the rise at which
    the pump is enabled and the error imposed there. The model's times count from that rise.
    """
    rises, errors = np.asarray(rises, dtype=float), np.asarray(errors, dtype=float)
    model_times, model_errors = np.asarray(model_times, dtype=float), np.asarray(model_errors, dtype=float)
    if rises.shape != errors.shape or rises.ndim != 1 or rises.size < 2:
        raise measure.MeasureError("the transistor run needs its release and one cycle after it")
    if model_times.size != rises.size - 1:
        raise measure.MeasureError(f"{model_times.size} model cycles for {rises.size - 1} transistor cycles")
    return measure.trajectory_gap(rises[1:], errors[1:], model_times + rises[0], model_errors, errors[0],
                                  PERIOD / 100)


def main():
    header, netlist, _ = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vt_lo, vt_hi = monitor.window(vdd)
    vmid = monitor.middle(vdd)
    levels = tuning_levels(vt_lo, vmid, vt_hi)
    points = {"vt_lo": vt_lo, "vmid": vmid, "vt_hi": vt_hi}

    # filter at the corner
    values = parameters(header)
    values.update({"rfac": float(os.environ["SIGNOFF_RFAC"]), "cfac": float(os.environ["SIGNOFF_CFAC"])})
    parts = filter_parts(Path(netlist).read_text(), values)
    print("filter R1 {:.4g} ohm, C1 {:.4g} F, C2 {:.4g} F, R3 {:.4g} ohm, C3 {:.4g} F".format(*parts), file=sys.stderr)

    # band search and tuning curves of the bands in use
    bank = bank_at(vmid)
    for band, f in enumerate(bank):
        print(f"band {band:2d} at VMID {vmid:.4f} V: {f / 1e9:.4f} GHz", file=sys.stderr)
    chosen = {n: calibrated_band(bank, n * FREF) for n in DIVIDES}
    curves = {band: tuning_curve(band, levels) for band in sorted(set(chosen.values()))}
    for band, curve in curves.items():
        print(f"band {band:2d}: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(levels, curve)),
              file=sys.stderr)
    tuning = Tuning(levels, curves)

    # pump at every code in use
    outputs = [vt_lo - 0.05, vt_lo, vmid, vt_hi, vt_hi + 0.05]
    pump = PumpTable(outputs, {n: pump_dc.currents(n, outputs) for n in DIVIDES})
    for n in DIVIDES:
        print(f"CP_CODE {n}: " + ", ".join(f"{v:.4f} V UP {u * 1e6:.3f} DN {d * 1e6:.3f} uA"
                                          for v, (u, d) in zip(outputs, pump.table[n])), file=sys.stderr)

    # delays in the loop: the detector's update and the gates from the ring's edge to PD
    gates = gate_delays(16 * FREF)
    update = linear.update_delay(FREF)
    delay = update + sum(gates.values())
    print(f"loop delay {delay * 1e12:.1f} ps: update {update * 1e12:.1f} ps, " + ", ".join(
        f"{name} {value * 1e12:.1f} ps" for name, value in gates.items()), file=sys.stderr)

    # linear loop at the window's edges and middle
    table = {(n, name): loop_point(parts, tuning, pump, n, chosen[n], v, delay) for n in DIVIDES
             for name, v in points.items()}
    print("N  band point   Kvco GHz/V  Icp uA  fc MHz  bw MHz  margin deg  without delay", file=sys.stderr)
    for (n, name), row in table.items():
        print(f"{n:2d} {chosen[n]:4d} {name:6s} {row['kvco'] / 1e9:10.3f} {row['icp'] * 1e6:7.2f} "
              f"{row['fc'] / 1e6:7.2f} {row['bandwidth'] / 1e6:7.2f} {row['margin']:10.2f} "
              f"{row['margin_without_delay']:14.2f}", file=sys.stderr)

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for n in LOCK_DIVIDES:
        print(f"datasheet {corner} N = {n}: " + ", ".join(
            f"{name} bw {table[(n, name)]['bandwidth'] / 1e6:.2f} MHz pm {table[(n, name)]['margin']:.1f} deg"
            for name in points), file=sys.stderr)

    # supply ripple through the locked loop at N = 16
    kpush = pushing_at(chosen[16], vmid)
    jitter = ripple_jitter(table[(16, "vmid")], 16, parts, kpush)
    print(f"N = 16, band {chosen[16]} at VMID: Kpush {kpush / 1e9:.4f} GHz/V against Kvco "
          f"{table[(16, 'vmid')]['kvco'] / 1e9:.4f} GHz/V; " + ", ".join(
              f"{fm / 1e6:g} MHz ripple {j * 1e12:.4f} ps p-p period jitter"
              for fm, j in zip(RIPPLE_FREQUENCIES, jitter)), file=sys.stderr)

    # event-driven lock from the calibrated band at VMID
    plant = Plant(fref=FREF, filter=parts, vdd=vdd, oscillator=tuning.frequency, pump=pump.current,
                  delay=sum(gates.values()))
    lock_times = []
    for n in LOCK_DIVIDES:
        for phase in LOCK_PHASES:
            locked, when, slips = lock_run(plant, n, chosen[n], vmid, phase, temp)
            print(f"lock N = {n}, band {chosen[n]}, {phase:+.0f} deg: " + (f"settled at {when * 1e6:.3f} us"
                  if locked else f"no lock in {when * 1e6:.1f} us") + f", {slips} slips on the way", file=sys.stderr)
            lock_times.append(when * 1e6)

    for name, value in figures(table, lock_times, chosen[16]):
        print(f"{name} = {value:.5g}")
    for name, value in ripple_figures(kpush, jitter):
        print(f"{name} = {value:.5g}")
    print(f"loop_delay_ns = {delay * 1e9:.5g}")
    print(f"gate_delay_ns = {sum(gates.values()) * 1e9:.5g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: CPU {own.ru_utime + own.ru_stime:.0f} s in the bench, {spent.ru_utime + spent.ru_stime:.0f} s "
          "in ngspice", file=sys.stderr)


def figures(table, lock_times, band):
    """Printed figures: bandwidth at N = 16 and the least margin over N, at each window point, then the
    longest lock time. table maps (N, point) to loop_point's results."""
    names = list(dict.fromkeys(name for _, name in table))
    divides = sorted({n for n, _ in table})
    if 16 not in divides or not names or not lock_times:
        raise BenchError("the table needs N = 16, a window point and a lock time")
    found = [("bw_mhz", table[(16, name)]["bandwidth"] / 1e6) for name in names]
    found += [("pm_deg", min(table[(n, name)]["margin"] for n in divides)) for name in names]
    found.append(("lock_us", max(lock_times)))
    found.append(("band_n16", band))
    for name in names:
        found.append((f"kvco_n16_{name}_ghz_per_v", table[(16, name)]["kvco"] / 1e9))
        found.append((f"icp_n16_{name}_ua", table[(16, name)]["icp"] * 1e6))
    return found


def ripple_figures(kpush, jitter, frequencies=RIPPLE_FREQUENCIES):
    """Printed figures: Kpush at N = 16, then the ripple's period jitter at each ripple frequency."""
    if len(jitter) != len(frequencies) or not all(np.isfinite(j) and j >= 0 for j in jitter) or not np.isfinite(kpush):
        raise BenchError("the ripple jitter needs one finite figure for each ripple frequency")
    found = [("kpush_n16_vmid_ghz_per_v", kpush / 1e9)]
    found += [(f"ripple_jitter_{fm / 1e6:g}mhz_ps", j * 1e12) for fm, j in zip(frequencies, jitter)]
    return found


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, measure.MeasureError, spice.SpiceError, pump_dc.RunError, KeyError) as error:
        sys.exit(f"model: {error}")
