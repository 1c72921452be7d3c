"""Noise bench: random jitter of the output clock in lock at N = 16, estimated from simulated device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is built
from sensitivities (the ring's ISF from charge kicks, stage delays) and .noise densities at bias points.
The kit's model cards have no noise section, so BSIM-CMG's default flicker and thermal parameters apply.
"""

import functools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import common, pump_dc, vco
from model import noise
from vesra import flatten, measure, monitor, spice

N = 16
TARGET = N * common.FREF
CODE = N
TUNE_STEP = 0.05
# the bands that the search visits lie within this at every corner, so no run has to be made again
TUNE_GUESS = (2.5e9, 6.5e9)
CAVEAT = ("estimate from simulated sensitivities and .noise densities (ngspice has no periodic noise analysis); "
          "BSIM-CMG default noise parameters (NOIA = 6.25e39), since the kit's cards have no noise section")

# charge kicks
RING_KICKS = 24
SUPPLY_KICKS = 12
RING_CHARGE = 1e-15
SUPPLY_CHARGE = 2e-15
KICK_WIDTH = 1e-12
KICK_CYCLES = 3
KICK_SPREAD = 1.25
SETTLE_CYCLES = 1.0
FIRST_KICK = 4e-9
# 200 steps a cycle at 4 GHz. Against 1 ps (tt, the noise bench at cdcfa0e) every jitter part moved by under
# 0.001 ps and the total not at all, for about 15 % less CPU in the kick run.
KICK_STEP = 1.25e-12
FIT_FROM = 3e-9
DRIFT_DEGREE = 3
RING_HARMONICS = 7
SUPPLY_HARMONICS = 2

# bias points and .noise sweeps
POINTS = 24
RING_SWEEP = "dec 1 1e6 1e10"
FLICKER_AT = (1e6, 1e7)
FLICKER_FLOOR = 1e-40
LOOP_SWEEP = "dec 20 5e5 2e8"
EDGE_SWEEP = "dec 1 1e6 1e10"
HOLD_HENRY = 1e3
# the XOR detector toggles the pump at twice the reference frequency
SWITCHING = 2 * common.FREF
HARMONICS = 15
REFERENCE_SETTLE = 0.5e-9
REFERENCE_PERIODS = 2.3
DIVIDER_SETTLE = 1.5e-9
DIVIDER_PERIODS = 2

# band units
UNITS = vco.BANDS - 1
UNIT_STEP = 0.01
UNIT_SETTLE_CYCLES = 2
UNIT_CYCLES = 6
UNIT_SPREAD = 0.01
UNIT_DEVICE = re.compile(r"(?im)^n?munit(\d+)_([0-2])\s[^\n]*?\bnfin=(\d+)")
UNIT_OWN = re.compile(r"\.xband\d+\.|\.nmunit\d+_")

RING_NODES = ("xvco.p0", "xvco.p1", "xvco.p2", "xvco.vring")
OUTPUT_PATH = ("xvco.xreceiver1.a", "xvco.xreceiver1.b", "ck1", "xbuffer.n1", "xbuffer.n2", "xbuffer.n3", "clkout")
OUTPUT_FORCED = ("xrec.a", "xrec.b", "ck", "xbuffer.n1", "xbuffer.n2", "xbuffer.n3", "clkout")
REFERENCE_PATH = ("ref", "xref.ra", "xref.rb", "xref.rc", "r")
DIVIDER_BITS = tuple("vdd" if N >> i & 1 else "0" for i in range(4, -1, -1))

# Edge paths to PD, each named by the nets its stages drive, the first net being the path's input. Each path
# times one or both edges of R or V and starts from the given edge of its first net, and every stage inverts.
# The div23 chain is left out because VR retimes its output on CK0, so its edges never reach V.
EDGE_PATHS = (
    ("detector", ("R rise",), "rise", ("r", "xpfd.hc", "xpfd.h", "xpfd.pn", "pd")),
    ("detector", ("R fall",), "fall", ("r", "xpfd.rb", "xpfd.ha", "xpfd.h", "xpfd.pn", "pd")),
    ("detector", ("V rise",), "rise", ("v", "xpfd.vb", "xpfd.hd", "xpfd.h", "xpfd.pn", "pd")),
    ("detector", ("V fall",), "fall", ("v", "xpfd.he", "xpfd.h", "xpfd.pn", "pd")),
    ("divider", ("V rise",), "rise", ("ck0", "xdiv.xout.r_y", "xdiv.xout.vr", "xdiv.xout.vpre", "v")),
    ("divider", ("V fall",), "rise", ("ck0", "xdiv.xout.vr", "xdiv.xout.vpre", "v")),
    # both of V's edges leave VR on a rising edge of CK0
    ("CK0 receiver", ("V rise", "V fall"), "rise", ("xvco.xreceiver0.a", "xvco.xreceiver0.b", "ck0")),
)
# instances of each run whose devices drive the paths' nets: cell, instance path and nets in port order
BLOCKS = {
    "detector": ("pfd_kikkert", "xpfd", ("vdd", "0", "r", "v", "rstb", "pd", "pdb", "lock")),
    "divider": ("divider", "xdiv", ("vdd", "0", "ck0", *DIVIDER_BITS, "vdd", "v", "fb_mon")),
    "CK0 receiver": ("ring_receiver", "xvco.xreceiver0", ("vdd", "0", "xvco.p0", "ck0")),
}
LONGEST_STAGE = 100e-12
CP_PORTS = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))
# ngspice runs .noise with the sparse solver only. With its defaults the forced ring's operating point
# failed at some points of the cycle (singular matrix); gmin stepping from the start and a larger pivot
# ratio found every one.
OPTIONS = ".options sparse noopiter pivrel=0.1"
# The seed operating point runs no .noise, so it can use KLU, which held where the sparse solver found a
# singular matrix at one place of the cycle at ss, -40 C
SEED_OPTIONS = ".options klu"
# .noise goes on after a failed operating point and prints only these lines
FAILED_POINT = re.compile(r"(?i)operating point failed|dc solution failed|could not be simulated")


# ngspice decks with their own control part

def simulate(name, body, control, options=OPTIONS):
    """Run a deck whose .control part writes ASCII raw files; fail on any ngspice error."""
    header, netlist, folder = spice.environment()
    deck = "\n".join([f"* {name}", f".include {header}", f".include {netlist}", body,
                      options,
                      ".control", "set filetype=ascii", *control, ".endc", ".end"])
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if spice.ERROR.search(line) or FAILED_POINT.search(line)]
    if done.returncode != 0 or found:
        raise spice.SpiceError(f"{name}: ngspice failed ({found[0] if found else 'exit code ' + str(done.returncode)}); "
                               f"see {folder / (name + '.log')}")
    return folder


def read_raw(path, plot):
    """The one plot of an ASCII raw file: {vector: values}, complex where the plot is."""
    path = Path(path)
    if not path.exists():
        raise spice.SpiceError(f"{path} was not written")
    lines = path.read_text().split("\n")
    fields = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    else:
        raise spice.SpiceError(f"{path}: no variable list")
    if fields.get("Plotname") != plot:
        raise spice.SpiceError(f"{path}: plot {fields.get('Plotname')!r}, not {plot!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [lines[index + 1 + k].split()[1] for k in range(count)]
        if lines[index + 1 + count].strip() != "Values:":
            raise ValueError("no value list after the variables")
        words = " ".join(lines[index + 2 + count:]).split()
        complex_plot = "complex" in fields.get("Flags", "")
        table = []
        for p in range(points):
            chunk = words[p * (count + 1):(p + 1) * (count + 1)]
            if len(chunk) != count + 1 or int(chunk[0]) != p:
                raise ValueError(f"point {p} is cut short")
            if complex_plot:
                table.append([complex(*map(float, word.split(","))) for word in chunk[1:]])
            else:
                table.append([float(word) for word in chunk[1:]])
    except (KeyError, IndexError, ValueError, TypeError) as error:
        raise spice.SpiceError(f"{path}: garbled raw file ({error})") from None
    table = np.array(table)
    if len(words) != points * (count + 1) or not np.all(np.isfinite(table)):
        raise spice.SpiceError(f"{path}: the values do not match {points} points of {count} vectors")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_densities(vectors):
    """Per-device noise densities of a .noise plot: {device: (total, flicker)}, each squared (unit^2/Hz)."""
    devices = {}
    for name in vectors:
        if name.startswith("onoise_") and name + "_1overf" in vectors:
            devices[name[len("onoise_"):]] = (vectors[name] ** 2, vectors[name + "_1overf"] ** 2)
    if not devices:
        raise spice.SpiceError("the noise plot lists no device")
    return devices


def noise_control(output, source, sweep, raw, solved=True):
    """Control lines of one .noise sweep written to raw.

    With solved, the deck has found its operating point already, so noopiter is turned off and the sweep's
    own operating point starts with Newton from that solution. Gmin stepping from scratch took half the CPU
    of a ring deck, and the densities came out within 1e-7 of it (noise_ring_00 and 02, tt). Note that
    "unset noopiter" crashed ngspice.
    """
    lines = ["option noopiter=0"] if solved else []
    return lines + [f"noise {output} {source} {sweep} 1", "setplot previous", f"write {raw}", "destroy all"]


# Oscillator: tuning, kicks and the cycle's bias points

@functools.cache
def oscillator_frequency(vtune, band):
    """CK0's frequency from the vco bench's own run, sized for the bands near the target."""
    name = f"noise_b{band:02d}_v{round(vtune * 1e4):04d}"
    return vco.tuning_run(band, [vtune], TUNE_GUESS, name=name)[0][0]


def tuning():
    """Band, VTUNE for the target and Kvco, from the vco bench's own runs at VMID and one step beside it."""
    vdd = common.vdd()
    middle = monitor.middle(vdd)
    low, high = monitor.window(vdd)
    band = common.find_band(TARGET, vtune=middle, frequency=oscillator_frequency)
    f_middle = oscillator_frequency(middle, band)
    other = middle + (TUNE_STEP if f_middle < TARGET else -TUNE_STEP)
    f_other = oscillator_frequency(other, band)
    kvco = (f_other - f_middle) / (other - middle)
    if kvco <= 0:
        raise measure.MeasureError(f"band {band}: the frequency does not rise with VTUNE")
    vtune = middle + (TARGET - f_middle) / kvco
    if not low <= vtune <= high:
        raise measure.MeasureError(f"band {band} reaches {TARGET / 1e9:g} GHz at {vtune:.3f} V, outside the window "
                                   f"{low:.3f} to {high:.3f} V")
    print(f"band {band}: {f_middle / 1e9:.4f} GHz at {middle:.4f} V, {f_other / 1e9:.4f} GHz at {other:.4f} V",
          file=sys.stderr)
    return band, vtune, kvco


def kick_schedule(period):
    """Kick times, nodes and charges: ring kicks at evenly spread places in the cycle, every third on VRING.

    The places span KICK_SPREAD cycles rather than one. The period is known only from the tuning runs, and
    an error of 0.1 % moves the last kick by a tenth of a cycle, which would leave a gap in a single cycle.
    """
    kicks, ring, supply = [], 0, 0
    total = RING_KICKS + SUPPLY_KICKS
    for k in range(total):
        on_supply = k % 3 == 2 and supply < SUPPLY_KICKS
        if on_supply:
            place, node, charge = KICK_SPREAD * (supply + 0.5) / SUPPLY_KICKS, "xvco.vring", SUPPLY_CHARGE
            supply += 1
        else:
            place, node, charge = KICK_SPREAD * ring / RING_KICKS, "xvco.p0", RING_CHARGE
            ring += 1
        kicks.append((FIRST_KICK + (k * KICK_CYCLES + place) * period, node, charge))
    return kicks


def kick_sources(kicks):
    lines = []
    for node in sorted({node for _, node, _ in kicks}):
        points = ["0 0"]
        for time, kicked, charge in kicks:
            if kicked == node:
                peak = charge / KICK_WIDTH
                points += [f"{time:.6g} 0", f"{time + KICK_WIDTH:.6g} {peak:.6g}", f"{time + 2 * KICK_WIDTH:.6g} 0"]
        lines.append(f"IKICK_{node.replace('.', '_')} 0 {node} PWL({' '.join(points)})")
    return lines


def oscillator_edges(waves, start):
    """Crossing times of P0, P1 and P2 at mid-swing, rising and falling; P0 rising first."""
    edges = []
    for node in RING_NODES[:3]:
        signal = waves[f"v({node})"][waves["time"] >= start]
        level = 0.5 * (signal.max() + signal.min())
        for edge in ("rise", "fall"):
            times = measure.crossings(waves["time"], waves[f"v({node})"], level, edge)
            edges.append(times[times >= start])
    return edges


def kick_run(band, vtune, period, extra=()):
    kicks = kick_schedule(period)
    stop = kicks[-1][0] + (KICK_CYCLES + 1) * period
    body = "\n".join([vco.deck(band, vtune), *kick_sources(kicks)])
    nodes = RING_NODES + OUTPUT_PATH
    signals = [f"v({node})" for node in nodes + tuple(sorted(set(extra) - set(nodes)))]
    waves = spice.run("noise_kicks", body, signals, stop, step=1e-12, largest=KICK_STEP)

    edges = oscillator_edges(waves, FIT_FROM)
    times = np.array([k[0] + KICK_WIDTH for k in kicks])
    charges = np.array([k[2] for k in kicks])
    period, places, sensitivity, residual = noise.kick_response(edges, times, charges, SETTLE_CYCLES * period,
                                                                DRIFT_DEGREE)
    on_supply = np.array([k[1] == "xvco.vring" for k in kicks])
    for name, chosen in (("ring node", ~on_supply), ("VRING", on_supply)):
        order = np.argsort(places[chosen])
        print(f"ISF {name}: " + " ".join(f"{p:.3f}:{h / 1e12:.1f}" for p, h in
                                          zip(places[chosen][order], sensitivity[chosen][order])) + " (1e12 rad/C)",
              file=sys.stderr)
        gaps = np.diff(np.concatenate([np.sort(places[chosen]), [np.sort(places[chosen])[0] + 1]]))
        if gaps.max() > 3.0 / chosen.sum():
            raise measure.MeasureError(f"the {name} kicks leave {gaps.max():.2f} of the cycle unsampled")
    print(f"kick fit: period {period * 1e12:.3f} ps, rms residual {residual * 1e15:.1f} fs", file=sys.stderr)
    ring = noise.isf_fit(places[~on_supply], sensitivity[~on_supply], RING_HARMONICS)
    # VRING feeds all three stages alike, so its ISF repeats three times a cycle
    supply = noise.isf_fit(places[on_supply], sensitivity[on_supply], SUPPLY_HARMONICS, fold=3)
    return period, ring, supply, waves, edges


def cycle_points(waves, edges, period):
    """Node voltages at POINTS places of one kick-free cycle, from a P0 rising crossing."""
    rises = edges[0][edges[0] < FIRST_KICK - period]
    if rises.size < 1:
        raise measure.MeasureError("no kick-free cycle before the first kick")
    places = np.arange(POINTS) / POINTS
    when = rises[-1] + places * period
    return places, {node: np.interp(when, waves["time"], waves[f"v({node})"]) for node in RING_NODES}


def dc_deck(band, vtune):
    """The vco bench's deck on a steady supply, with no initial conditions, for operating points."""
    lines = vco.deck(band, vtune).split("\n")
    supply = [k for k, line in enumerate(lines) if line.startswith("VDD ")]
    if len(supply) != 1:
        raise measure.MeasureError("the vco bench deck has no single VDD line")
    lines[supply[0]] = "VDD VDD 0 {vdd}"
    return "\n".join(line for line in lines if not line.startswith(".ic"))


def forced_ring(band, vtune, levels, units=None):
    """The oscillator's DC deck with P0, P1, P2 and VRING held at the given levels, their currents sensed.

    units, where given, holds every band unit's node at its level too.
    """
    body = [dc_deck(band, vtune)]
    if units is not None:
        body += [f"VFX{k} {unit_node(k)} 0 {level:.6f}" for k, level in enumerate(units)]
    body += [f"VF_{node.split('.')[-1].upper()} {node} 0 {levels[node]:.6f}" for node in RING_NODES]
    body += ["HSENSE_P SENSE_P 0 VF_P0 1", "HSENSE_R SENSE_R 0 VF_VRING 1", "VNIN NIN 0 DC 0 AC 1", "RNIN NIN 0 1k"]
    return "\n".join(body)


def seeded_ring(name, band, vtune, levels):
    """forced_ring with a .nodeset on every node, from an operating point with the unit nodes at their rails.

    With the band units' nodes free, the operating point failed from a cold start at some places of the
    cycle and not at others, and which ones moved with a tenth of a millivolt on the ring's nodes. With
    the unit nodes held it converged at every place, and the free circuit converges from that solution.
    """
    rails = [common.vdd() if high else 0.0 for high in vco.thermometer(band)]
    folder = simulate(f"{name}_seed", forced_ring(band, vtune, levels, rails), ["op", f"write {name}_seed.raw"],
                      SEED_OPTIONS)
    op = read_raw(folder / f"{name}_seed.raw", "Operating Point")
    seeds = [f".nodeset {node}={values[0]:.6g}" for node, values in op.items() if node_voltage(node)]
    if not seeds:
        raise measure.MeasureError(f"{name}: the seed operating point lists no node")
    return "\n".join([forced_ring(band, vtune, levels), *seeds])


def node_voltage(name):
    """Whether an operating point vector is a circuit node's voltage, not a branch or device node."""
    return name.startswith("v(") and name.endswith(")") and "#" not in name


def ring_noise(band, vtune, places, voltages, f0):
    """Per-device thermal and flicker densities into P0 (and VRING) at each bias point of the cycle."""
    # One deck a point, each from a fresh start, since an operating point reached by alter from the
    # previous point failed to converge at some points
    folder = None
    for p in range(places.size):
        body = seeded_ring(f"noise_ring_{p:02d}", band, vtune, {node: voltages[node][p] for node in RING_NODES})
        control = noise_control("v(SENSE_P)", "VNIN", RING_SWEEP, f"ring_p{p:02d}.raw", solved=False)
        control += noise_control("v(SENSE_R)", "VNIN", RING_SWEEP, f"ring_r{p:02d}.raw")
        folder = simulate(f"noise_ring_{p:02d}", body, control)

    points = {"p": [], "r": []}
    for p in range(places.size):
        for sense in points:
            vectors = read_raw(folder / f"ring_{sense}{p:02d}.raw", "Noise Spectral Density Curves")
            points[sense].append((vectors["frequency"], device_densities(vectors)))
    names = sorted(points["p"][0][1])
    frequency = points["p"][0][0]

    def at(f, values):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(values, 1e-300))))

    shape = (len(names), places.size)
    thermal = {sense: np.zeros(shape) for sense in points}
    flicker = {sense: np.zeros(shape) for sense in points}
    low = {sense: np.zeros(shape) for sense in points}
    for sense, series in points.items():
        for p, (_, densities) in enumerate(series):
            for d, name in enumerate(names):
                total, pink = densities[name]
                thermal[sense][d, p] = max(at(f0, total) - at(f0, pink), 0.0)
                flicker[sense][d, p] = at(FLICKER_AT[0], pink)
                low[sense][d, p] = at(FLICKER_AT[1], pink)
    return names, thermal, flicker, low


def flicker_exponents(first, second):
    """Each device's flicker exponent from its largest densities over the cycle at FLICKER_AT, 1 where tiny.

    A device that carries no current, such as a band unit's capacitor, reports flicker densities of
    1e-100 A^2/Hz or less, which are rounding residue and can give any exponent at all.
    """
    exponents = []
    for a, b in zip(np.max(first, axis=1), np.max(second, axis=1)):
        real = a > FLICKER_FLOOR and b > FLICKER_FLOOR
        exponents.append(noise.flicker_exponent(FLICKER_AT[0], a, FLICKER_AT[1], b) if real else 1.0)
    return np.array(exponents)


def ring_phase_noise(f, names, thermal, flicker, low, isf_p, isf_r, places):
    """Free-running phase PSD of the ring from every device that injects into P0, times three by symmetry.

    A device between VRING and P0 takes its noise current out of VRING and puts it into P0, so it meets
    the difference of the two ISFs. Devices seen only at VRING belong to P1 and P2 or to the V-to-I,
    which the symmetry and the V-to-I's own term cover.
    """
    h_p, h_r = noise.isf_eval(isf_p, places), noise.isf_eval(isf_r, places)
    at_p = (thermal["p"] + flicker["p"]).sum(axis=1)
    at_r = (thermal["r"] + flicker["r"]).sum(axis=1)
    chosen = at_p > 0
    bridge = at_r[chosen] > 0.5 * at_p[chosen]
    sensitivity = np.where(bridge[:, None], (h_p - h_r)[None, :], h_p[None, :])
    white_rows, flicker_rows = thermal["p"][chosen], flicker["p"][chosen]
    exponents = flicker_exponents(flicker_rows, low["p"][chosen])
    white, pink = noise.oscillator_noise(f, sensitivity, white_rows, flicker_rows, FLICKER_AT[0], exponents)
    shares = [sum(noise.oscillator_noise(f[:1], sensitivity[k], white_rows[k], flicker_rows[k], FLICKER_AT[0],
                                         exponents[k])) for k in range(sensitivity.shape[0])]
    shares = np.array(shares).ravel() / (white[0] + pink[0])
    listed = np.array(names)[chosen]
    print(f"ring: {chosen.sum()} devices inject into P0; largest shares of the phase noise at 1 MHz: " + ", ".join(
        f"{listed[k]}{' (from VRING)' if bridge[k] else ''} {shares[k]:.2f}" for k in np.argsort(-shares)[:6]),
        file=sys.stderr)
    return white, pink


# Band units: slow noise on each unit's node moves its capacitance, and so the frequency

def unit_node(unit):
    return f"xvco.xring.x{unit}"


def unit_sizes(text):
    """Fins of each band unit's capacitors, from the ring's netlist, one value a unit."""
    found = {}
    for unit, phase, fins in UNIT_DEVICE.findall(text):
        found.setdefault(int(unit), {}).setdefault(int(phase), []).append(int(fins))
    if sorted(found) != list(range(UNITS)) or any(
            sorted(phases) != [0, 1, 2] or len({fins for each in phases.values() for fins in each}) != 1
            for phases in found.values()):
        raise measure.MeasureError(f"the netlist does not hold three equal capacitors for each of {UNITS} band units")
    return np.array([found[k][0][0] for k in range(UNITS)])


def unit_noise(band, vtune, levels):
    """Each unit node's level and its noise density from every device, with the ring held at one place.

    Returns the node levels (V), the sweep's frequencies and {device: (nodes, frequencies) in V^2/Hz}.
    """
    control = ["op", "write units_op.raw", "destroy all"]
    for k in range(UNITS):
        control += noise_control(f"v({unit_node(k)})", "VNIN", LOOP_SWEEP, f"unit_{k:02d}.raw")
    folder = simulate("noise_units", seeded_ring("noise_units", band, vtune, levels), control)
    op = read_raw(folder / "units_op.raw", "Operating Point")
    found = np.array([op[f"v({unit_node(k)})"][0] for k in range(UNITS)])
    sweeps = [read_raw(folder / f"unit_{k:02d}.raw", "Noise Spectral Density Curves") for k in range(UNITS)]
    frequency = sweeps[0]["frequency"]
    densities = [device_densities(vectors) for vectors in sweeps]
    if any(not np.allclose(vectors["frequency"], frequency) for vectors in sweeps) or \
            any(set(d) != set(densities[0]) for d in densities):
        raise measure.MeasureError("the band units' noise sweeps differ in frequencies or devices")
    return found, frequency, {name: np.array([d[name][0] for d in densities]) for name in densities[0]}


def unit_groups(levels, vdd):
    """Units whose node sits low (the unit is in) and high (out), each group's nodes at one level."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (UNITS,) or not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"{UNITS} unit node levels are needed")
    low = levels < vdd / 2
    groups = [np.nonzero(low)[0], np.nonzero(~low)[0]]
    for group in groups:
        if group.size and np.ptp(levels[group]) > UNIT_SPREAD:
            raise measure.MeasureError(f"units {group.tolist()} sit {np.ptp(levels[group]) * 1e3:.1f} mV apart")
    return [group for group in groups if group.size]


def unit_staircase(levels, groups):
    """Every unit node's level in each window: as found, then each group UNIT_STEP up and UNIT_STEP down."""
    rows = [np.array(levels, dtype=float)]
    for group in groups:
        for sign in (1, -1):
            row = rows[0].copy()
            row[group] += sign * UNIT_STEP
            rows.append(row)
    return np.array(rows)


def group_gains(frequencies, groups):
    """Frequency gain (Hz/V) of each group's nodes moved together, from the staircase's frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (1 + 2 * len(groups),) or not np.all(frequencies > 0):
        raise measure.MeasureError(f"the staircase needs {1 + 2 * len(groups)} frequencies")
    return (frequencies[1::2] - frequencies[2::2]) / (2 * UNIT_STEP)


def unit_gains(gains, groups, sizes):
    """Each unit's gain, its group's gain shared by the fins of its capacitors.

    The units of a group sit at one level and are the same device in different widths, so each one
    carries its share of the group's fins.
    """
    sizes = np.asarray(sizes, dtype=float)
    if len(gains) != len(groups) or sizes.shape != (UNITS,) or np.any(sizes <= 0):
        raise measure.MeasureError("one gain a group and one size a unit are needed")
    each = np.zeros(UNITS)
    for gain, group in zip(gains, groups):
        each[group] = gain * sizes[group] / sizes[group].sum()
    return each


def unit_timing(count, period):
    """Hold of each level, the window measured in each and the stop time of a staircase of count levels."""
    hold = (UNIT_SETTLE_CYCLES + UNIT_CYCLES + 1.5) * period
    windows = [(vco.START + i * hold + UNIT_SETTLE_CYCLES * period, vco.START + (i + 1) * hold) for i in range(count)]
    return hold, windows, vco.START + count * hold


def unit_run(band, vtune, rows, period):
    """Frequency of the ring in each window of one run, with every unit node held by a source at rows."""
    lines = vco.deck(band, vtune).split("\n")
    bank = vco.bank_levels(band, common.vdd())
    if bank not in lines:
        raise measure.MeasureError("the vco bench deck does not set the band units' nodes")
    hold, windows, stop = unit_timing(len(rows), period)
    lines = [line for line in lines if line != bank]
    lines += [f"VX{k} {unit_node(k)} 0 {vco.staircase(list(rows[:, k]), vco.START, hold)}" for k in range(UNITS)]
    waves = spice.run("noise_units_tran", "\n".join(lines), ["v(xvco.p0)"], stop, step=1e-12, largest=2e-12)
    return np.array([f for f, _ in vco.level_figures(waves["time"], waves["v(xvco.p0)"], windows, UNIT_CYCLES)])


def units_phase_noise(f, band, vtune, levels, period):
    """Free-running phase PSD of the band units' nodes, each unit's gain measured on the ring."""
    sizes = unit_sizes(spice.environment()[1].read_text())
    found, frequency, densities = unit_noise(band, vtune, levels)
    groups = unit_groups(found, common.vdd())
    frequencies = unit_run(band, vtune, unit_staircase(found, groups), period)
    gains = unit_gains(group_gains(frequencies, groups), groups, sizes)
    names = sorted(densities)
    stack = np.array([[on_grid(f, frequency, row) for row in densities[name]] for name in names])
    shared = [not UNIT_OWN.search(name) for name in names]
    for group, gain in zip(groups, group_gains(frequencies, groups)):
        print(f"band units {group.tolist()}: nodes at {found[group].min() * 1e3:.1f} to {found[group].max() * 1e3:.1f} mV, "
              f"{gain / 1e9:.4f} GHz/V together", file=sys.stderr)
    at = np.argmin(np.abs(frequency - 1e6))
    print(f"band unit nodes at 1 MHz: {np.sqrt(sum(d[:, at] for d in densities.values()).max()) * 1e9:.2f} nV/rtHz "
          f"at most; shared devices {np.sqrt(sum(densities[n][:, at] for n, s in zip(names, shared) if s).max()) * 1e9:.3f}"
          f" nV/rtHz at most", file=sys.stderr)
    return noise.tuning_node_noise(f, gains, stack, shared)


# Pump, filter, monitor, V-to-I and bias at the lock point

def control_levels(up):
    levels = common.bits("CP_CODE", CODE, 5) | {"BIAS_EN": 1, "PRESET": 0, "CP_EN": 1, "CLK": 0}
    return common.logic_sources(levels | {"PD": int(up), "PDB": int(not up)})


def pump_noise(vtune):
    """The pump's output current and its noise in each state, fed by the bias core, OUT held at VTUNE."""
    result = {}
    for state in ("up", "dn"):
        body = "\n".join([
            spice.levels("pump"),
            "VDD VDD 0 {vdd}",
            control_levels(state == "up"),
            "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
            "NWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2",
            f"Xpump VDD 0 PD PDB CP_EN {CP_PORTS} IB_CP OUT pump",
            "Xmon VDD 0 VTUNE CLK IB_VM VT_HI VT_LO VMID vmon",
            f"VTUNE VTUNE 0 {vtune:.6f}",
            f"VF_OUT OUT 0 {vtune:.6f}",
            "HSENSE SENSE 0 VF_OUT 1",
            "VNIN NIN 0 DC 0 AC 1",
            "RNIN NIN 0 1k",
        ])
        control = ["op", f"write pump_op_{state}.raw", "destroy all"]
        control += noise_control("v(SENSE)", "VNIN", LOOP_SWEEP, f"pump_{state}.raw")
        control += noise_control("v(SENSE)", "VNIN", harmonic_sweep(), f"pump_harmonics_{state}.raw")
        folder = simulate(f"noise_pump_{state}", body, control)
        op = read_raw(folder / f"pump_op_{state}.raw", "Operating Point")
        baseband = read_raw(folder / f"pump_{state}.raw", "Noise Spectral Density Curves")
        harmonics = read_raw(folder / f"pump_harmonics_{state}.raw", "Noise Spectral Density Curves")
        if not np.allclose(harmonics["frequency"], SWITCHING * np.arange(1, HARMONICS + 1), rtol=1e-6):
            raise measure.MeasureError("the harmonic sweep did not land on the switching harmonics")
        result[state] = {"current": abs(op["i(vf_out)"][0]), "frequency": baseband["frequency"],
                         "baseband": device_densities(baseband), "harmonics": device_densities(harmonics)}
    return result


def harmonic_sweep():
    return f"lin {HARMONICS} {SWITCHING:g} {HARMONICS * SWITCHING:g}"


def loop_deck(vtune, vring):
    return "\n".join([
        spice.levels("pump"),
        "VDD VDD 0 {vdd}",
        control_levels(True),
        "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
        "NWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2",
        f"Xpump VDD 0 PD PDB CP_EN {CP_PORTS} IB_CP IN pump",
        "Xfilter VDD 0 IN VTUNE VMID PRESET loop_filter",
        "Xmon VDD 0 VTUNE CLK IB_VM VT_HI VT_LO VMID vmon",
        "Xv2i VDD 0 VTUNE VRING v2i",
        # VRING is held at the ring's mean; the current into it is the V-to-I's output
        f"VF_VRING VRING 0 {vring:.6f}",
        "HSENSE_R SENSE_R 0 VF_VRING 1",
        # The inductor holds the filter's input at the lock voltage at DC and is open over the band
        f"LHOLD IN HOLD {HOLD_HENRY:g}",
        f"VHOLD HOLD 0 {vtune:.6f}",
        "IAC 0 IN DC 0 AC 1",
    ])


def loop_noise(vtune, vring):
    """Filter transimpedance, and the noise at VTUNE and into VRING, with the pump in UP as the filter's load."""
    control = ["op", "write loop_op.raw", "destroy all", f"ac {LOOP_SWEEP}", "write loop_ac.raw", "destroy all"]
    control += noise_control("v(VTUNE)", "IAC", LOOP_SWEEP, "loop_vtune.raw")
    control += noise_control("v(SENSE_R)", "IAC", LOOP_SWEEP, "loop_vring.raw")
    folder = simulate("noise_loop", loop_deck(vtune, vring), control)
    op = read_raw(folder / "loop_op.raw", "Operating Point")
    ac = read_raw(folder / "loop_ac.raw", "AC Analysis")
    at_vtune = read_raw(folder / "loop_vtune.raw", "Noise Spectral Density Curves")
    at_vring = read_raw(folder / "loop_vring.raw", "Noise Spectral Density Curves")
    if abs(op["v(vtune)"][0] - vtune) > 5e-3:
        raise measure.MeasureError(f"VTUNE sits at {op['v(vtune)'][0]:.4f} V, not {vtune:.4f} V")
    # ngspice's noise sweep places its points a little off the AC sweep's
    frequency = at_vtune["frequency"]
    return {
        "frequency": frequency,
        "impedance": complex_on_grid(frequency, ac["frequency"].real, ac["v(vtune)"]),
        "gm": on_grid(frequency, ac["frequency"].real, np.abs(ac["i(vf_vring)"] / ac["v(vtune)"])),
        "vtune": device_densities(at_vtune),
        "vring": device_densities(at_vring),
    }


def stage_delays(waves, path, edge, start):
    """Delay of each inverter in a path, and its input's voltage as its output crosses mid-swing.

    edge is the direction of the path's first node; every stage inverts it.
    """
    delays, inputs = [], []
    times = waves["time"]
    direction = edge
    for a, b in zip(path[:-1], path[1:]):
        signal_a, signal_b = waves[f"v({a})"], waves[f"v({b})"]
        level_a = 0.5 * (signal_a[times >= start].max() + signal_a[times >= start].min())
        level_b = 0.5 * (signal_b[times >= start].max() + signal_b[times >= start].min())
        leaving = "fall" if direction == "rise" else "rise"
        first = measure.crossings(times, signal_a, level_a, direction)
        second = measure.crossings(times, signal_b, level_b, leaving)
        first = first[first >= start]
        if first.size < 1 or second.size < 1:
            raise measure.MeasureError(f"no {direction} edge of {a} followed by one of {b}")
        pairs = [(t, second[second > t][0]) for t in first if np.any(second > t)]
        delay = float(np.median([u - t for t, u in pairs]))
        # the input's voltage when the output crosses its middle
        at = np.array([u for _, u in pairs])
        inputs.append(float(np.median(np.interp(at, times, signal_a))))
        delays.append(delay)
        direction = leaving
    return np.array(delays), np.array(inputs)


def reference_run(signals):
    """The reference buffer driving the detector, and V into the detector, each from a 500 Ohm source.

    V leads R by a quarter period, and RSTB is released before the first edge, so the detector runs the
    forward sequence from state 5 as it does in lock.
    """
    vdd = common.vdd()
    edge = 20e-12
    period = common.PERIOD
    body = "\n".join([
        "VDD VDD 0 PWL(0 0 300p {vdd})",
        f"VREFSRC REFSRC 0 PULSE(0 {vdd} {3 * period / 4:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "RREF REFSRC REF 500",
        f"VVSRC VSRC 0 PULSE(0 {vdd} {period / 2:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "RV VSRC V 500",
        f"VRSTB RSTB 0 PWL(0 0 {period / 4:.6g} 0 {period / 4 + edge:.6g} {vdd})",
        "Xref VDD 0 REF R ref_buffer",
        "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
        ".option rshunt=1e9",
    ])
    signals = sorted(set(signals) | set(REFERENCE_PATH))
    return spice.run("noise_reference", body, [f"v({node})" for node in signals], REFERENCE_PERIODS * period,
                     step=1e-12, largest=2e-12)


def divider_run(f0, signals):
    """The divider at N = 16 clocked at f0 through a receiver fed by a sine, V loaded by the detector."""
    vdd = common.vdd()
    bits = " ".join(DIVIDER_BITS)
    body = "\n".join([
        spice.levels("divider"),
        "VDD VDD 0 PWL(0 0 300p {vdd})",
        f"VPIN PIN 0 SIN({vdd / 2:.6g} {vdd / 2:.6g} {f0:.6g})",
        "Xrec VDD 0 PIN CK0 ring_receiver",
        f"Xdiv VDD 0 CK0 {bits} VDD V FB_MON divider",
        "VR R 0 0",
        "VRSTB RSTB 0 0",
        "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
        ".option rshunt=1e9",
    ])
    stop = DIVIDER_SETTLE + DIVIDER_PERIODS * N / f0
    return spice.run("noise_divider", body, [f"v({node})" for node in sorted(signals)], stop, step=1e-12,
                     largest=0.01 / f0)


def edge_noise(stages, f0):
    """Current noise into each stage's output, held at mid-supply with its input where the transient had it.

    Returns per stage the net current, the sweep's frequencies, the flicker density on them and the
    white density at f0.
    """
    vdd = common.vdd()
    nodes = sorted({s["input"] for s in stages} | {s["output"] for s in stages})
    sources = {node: f"VF{k}" for k, node in enumerate(nodes)}
    folder = None
    for k, stage in enumerate(stages):
        levels = {node: 0.0 for node in nodes} | {stage["input"]: stage["level"], stage["output"]: vdd / 2}
        body = ["VDD VDD 0 {vdd}", "VRSTB RSTB 0 {vdd}",
                "Xref VDD 0 REF R ref_buffer", "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
                "VPIN PIN 0 0", "Xrec VDD 0 PIN CK ring_receiver", "Xbuffer VDD 0 CK CLKOUT out_buffer",
                "CLOAD CLKOUT 0 20f", "VNIN NIN 0 DC 0 AC 1", "RNIN NIN 0 1k",
                f"HSENSE SENSE 0 {sources[stage['output']]} 1",
                # the detector's stacks need a path to ground at -40 C, as in its own bench
                ".option rshunt=1e9"]
        body += [f"{sources[node]} {node} 0 {level:.6f}" for node, level in levels.items()]
        control = ["op", f"write edge_op{k:02d}.raw", "destroy all"]
        control += noise_control("v(SENSE)", "VNIN", EDGE_SWEEP, f"edge_{k:02d}.raw")
        folder = simulate(f"noise_edge_{k:02d}", "\n".join(body), control)

    result = []
    for k, stage in enumerate(stages):
        op = read_raw(folder / f"edge_op{k:02d}.raw", "Operating Point")
        vectors = read_raw(folder / f"edge_{k:02d}.raw", "Noise Spectral Density Curves")
        frequency = vectors["frequency"]
        total = vectors["onoise_spectrum"] ** 2
        pink = sum(pair[1] for pair in device_densities(vectors).values())
        white = np.exp(np.interp(np.log(f0), np.log(frequency), np.log(np.maximum(total - pink, 1e-300))))
        result.append((abs(op[f"i({sources[stage['output']].lower()})"][0]), frequency, pink, white))
    return result


# Paths traced through the detector, the divider and CK0's receiver

def netlist_text():
    """The leaf netlists that signoff gives the bench, with the divider level above its cells."""
    return spice.environment()[1].read_text() + "\n" + (spice.ROOT / "spice" / "divider.spice").read_text()


def flat_block(name, text):
    """One of BLOCKS flattened: its flat netlist, instance path and {port: net outside}."""
    cell, prefix, nets = BLOCKS[name]
    try:
        flat = flatten.flatten(text, cell)
        ports, _ = flatten.elements(flat)
    except flatten.NetlistError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    if len(ports) != len(nets):
        raise measure.MeasureError(f"{cell} has {len(ports)} ports, and {len(nets)} nets are given for it")
    return {"flat": flat, "prefix": prefix, "ports": dict(zip(ports, nets))}


def local_net(block, net):
    """A net of the bench deck by its name inside the block."""
    inside = [port for port, outside in block["ports"].items() if outside == net and net not in ("0", "vdd")]
    if inside:
        return inside[0]
    if net.startswith(block["prefix"] + "."):
        return net[len(block["prefix"]) + 1:].replace(".", "/")
    raise measure.MeasureError(f"{net} is not a net of {block['prefix']}")


def deck_net(block, net):
    return block["ports"].get(net, f"{block['prefix']}.{net.replace('/', '.')}")


def plan_paths(text, paths=EDGE_PATHS):
    """Each path's stages with the devices that drive them, and the nets each label's run must record.

    A stage must read the net before it on its path, so a path that names a net no stage reads fails.
    """
    if not paths:
        raise measure.MeasureError("no edge path is named")
    blocks = {}
    plans, signals = [], {}
    for label, timed, edge, nets in paths:
        if label not in BLOCKS or len(nets) < 2 or edge not in ("rise", "fall") or not timed or \
                any(not re.fullmatch(r"[RV] (rise|fall)", name) for name in timed):
            raise measure.MeasureError(f"garbled edge path {label!r} {timed} {edge} {nets}")
        block = blocks.setdefault(label, flat_block(label, text))
        stages = []
        for before, net in zip(nets[:-1], nets[1:]):
            output, driver = local_net(block, net), local_net(block, before)
            try:
                chosen, inputs, _ = flatten.driving_group(block["flat"], output)
            except flatten.NetlistError as error:
                raise measure.MeasureError(f"{label}: {error}") from None
            if driver not in inputs:
                raise measure.MeasureError(f"{label}: the devices that drive {net} do not read {before}")
            stages.append({"output": output, "input": driver, "elements": chosen,
                           "reads": {name: deck_net(block, name) for name in inputs}})
        recorded = signals.setdefault(label, set())
        recorded |= set(nets) | {outside for stage in stages for outside in stage["reads"].values()}
        plans.append({"label": label, "timed": timed, "edge": edge, "nets": nets, "stages": stages})
    return plans, {label: sorted(names - {"0", "vdd"}) for label, names in signals.items()}


def middle(waves, net, start):
    signal = waves[f"v({net})"][waves["time"] >= start]
    return 0.5 * (signal.max() + signal.min())


def path_crossings(waves, nets, edge, start, longest=LONGEST_STAGE):
    """Crossing times along a path, one row for each edge that runs through all of it.

    A row starts from a crossing of the last net after start and takes, for each net before it, that
    net's last crossing (in the direction the inversions give) no more than longest earlier.
    """
    times = waves["time"]
    directions = [edge if k % 2 == 0 else ("fall" if edge == "rise" else "rise") for k in range(len(nets))]
    found = [measure.crossings(times, waves[f"v({net})"], middle(waves, net, start), direction)
             for net, direction in zip(nets, directions)]
    rows = []
    for end in found[-1][found[-1] >= start]:
        row = [end]
        for earlier in reversed(found[:-1]):
            before = earlier[(earlier < row[0]) & (earlier >= row[0] - longest)]
            if before.size == 0:
                break
            row.insert(0, before[-1])
        else:
            if row[0] >= start:
                rows.append(row)
    if not rows:
        raise measure.MeasureError(f"no {edge} edge of {nets[0]} runs through {', '.join(nets[1:])} "
                                   f"within {longest * 1e12:g} ps a stage")
    return np.array(rows), directions


def traced_stages(plans, runs, starts):
    """Delay, drive levels and weight of every stage on the paths, a stage shared by paths taken once.

    Paths share a stage where they pass the same output in the same direction from the same input. A
    stage on both edges of R (or of V) moves both by the same slow current, so its flicker counts at
    full weight, and a stage on one edge at half.
    """
    merged = {}
    for plan in plans:
        waves, start = runs[plan["label"]], starts[plan["label"]]
        rows, directions = path_crossings(waves, plan["nets"], plan["edge"], start)
        for k, stage in enumerate(plan["stages"], start=1):
            levels = {name: level_at(waves, outside, rows[:, k]) for name, outside in stage["reads"].items()}
            key = (plan["label"], plan["nets"][k], directions[k], plan["nets"][k - 1])
            entry = merged.setdefault(key, {**stage, "label": plan["label"], "net": plan["nets"][k],
                                            "direction": directions[k], "timed": set(), "delays": [],
                                            "levels": [], "middle": middle(waves, plan["nets"][k], start)})
            entry["timed"] |= set(plan["timed"])
            entry["delays"].append(float(np.median(rows[:, k] - rows[:, k - 1])))
            entry["levels"].append(levels)
    stages = []
    for entry in merged.values():
        sides = {name.split()[0] for name in entry["timed"]}
        if len(sides) != 1:
            raise measure.MeasureError(f"{entry['net']} is on paths of both R and V")
        entry["chains"] = 2 // len(entry["timed"])
        entry["delay"] = float(np.mean(entry["delays"]))
        entry["levels"] = {name: float(np.mean([each[name] for each in entry["levels"]])) for name in entry["reads"]}
        stages.append(entry)
    return stages


def level_at(waves, net, when):
    if net == "0":
        return 0.0
    if net == "vdd":
        return common.vdd()
    return float(np.median(np.interp(when, waves["time"], waves[f"v({net})"])))


def group_node(net):
    if net == "vdd":
        return "VDD"
    if net in flatten.SUPPLIES:
        return "0"
    return "G_" + re.sub(r"\W", "_", net)


def group_deck(stage):
    """A stage's own devices with every net they read held where the transient had it as the output
    crossed, and the output held at its mid-swing."""
    body = ["VDD VDD 0 {vdd}"]
    for name, kind, terminals, rest in stage["elements"]:
        body.append(" ".join([name, *(group_node(net) for net in terminals), *rest]))
    body.append(f"VFOUT {group_node(stage['output'])} 0 {stage['middle']:.6f}")
    body += [f"VFIN{k} {group_node(name)} 0 {stage['levels'][name]:.6f}" for k, name in enumerate(stage["reads"])]
    body += ["HSENSE SENSE 0 VFOUT 1", "VNIN NIN 0 DC 0 AC 1", "RNIN NIN 0 1k", ".option rshunt=1e9"]
    return "\n".join(body)


def group_noise(stages, f0):
    """Drive current, flicker density and white density at f0 of each traced stage, as edge_noise gives them."""
    result = []
    for k, stage in enumerate(stages):
        control = ["op", f"write group_op{k:02d}.raw", "destroy all"]
        control += noise_control("v(SENSE)", "VNIN", EDGE_SWEEP, f"group_{k:02d}.raw")
        folder = simulate(f"noise_group_{k:02d}", group_deck(stage), control)
        op = read_raw(folder / f"group_op{k:02d}.raw", "Operating Point")
        vectors = read_raw(folder / f"group_{k:02d}.raw", "Noise Spectral Density Curves")
        frequency = vectors["frequency"]
        total = vectors["onoise_spectrum"] ** 2
        pink = sum(pair[1] for pair in device_densities(vectors).values())
        white = np.exp(np.interp(np.log(f0), np.log(frequency), np.log(np.maximum(total - pink, 1e-300))))
        result.append((abs(op["i(vfout)"][0]), frequency, pink, white))
    return result


# The estimate

def grouped(densities, pick):
    """Summed (white, flicker) densities of the devices whose names pass pick."""
    chosen = [pair for name, pair in densities.items() if pick(name)]
    if not chosen:
        raise measure.MeasureError("no device of a noise group was found in the .noise results")
    total, pink = sum(p[0] for p in chosen), sum(p[1] for p in chosen)
    return np.maximum(total - pink, 0.0), pink


def switched_group(pump, pick, share):
    """Baseband output current PSD of a group of pump or bias devices, each folded on its own."""
    up, down = pump["up"], pump["dn"]
    names = [name for name in up["baseband"] if pick(name)]
    if not names or any(name not in part for name in names for part in
                        (down["baseband"], up["harmonics"], down["harmonics"])):
        raise measure.MeasureError("a pump or bias device is missing from one of the pump's runs")
    return sum(noise.switched(up["baseband"][name][0], down["baseband"][name][0], up["harmonics"][name][0],
                              down["harmonics"][name][0], share) for name in names)


def complex_on_grid(f, frequency, values):
    f, frequency = np.log(f), np.log(frequency)
    return np.interp(f, frequency, values.real) + 1j * np.interp(f, frequency, values.imag)


def on_grid(f, frequency, values):
    values = np.asarray(values, dtype=float) * np.ones_like(frequency, dtype=float)
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def main():
    plans, recorded = plan_paths(netlist_text())
    band, vtune, kvco = tuning()
    period, isf_p, isf_r, waves, edges = kick_run(band, vtune, 1.0 / TARGET, recorded["CK0 receiver"])
    f0 = 1.0 / period
    places, voltages = cycle_points(waves, edges, period)
    vring = float(np.mean(voltages["xvco.vring"]))
    f = noise.grid()
    spectra = {}

    # ring
    names, thermal, flicker, low = ring_noise(band, vtune, places, voltages, f0)
    white, red = ring_phase_noise(f, names, thermal, flicker, low, isf_p, isf_r, places)

    units = units_phase_noise(f, band, vtune, {node: voltages[node][0] for node in RING_NODES}, period)

    # loop blocks at the lock point
    pump = pump_noise(vtune)
    loop = loop_noise(vtune, vring)
    (up, down), = pump_dc.currents(CODE, [vtune])
    for state, current in (("up", up), ("dn", down)):
        if abs(pump[state]["current"] / current - 1) > 0.03:
            raise measure.MeasureError(f"the pump noise deck drives {pump[state]['current'] * 1e6:.2f} uA in its {state} "
                                       f"state, the pump bench {current * 1e6:.2f} uA")
    icp = 0.5 * (up + down)
    share = down / (up + down)
    frequency = loop["frequency"]
    impedance = loop["impedance"]
    if not np.allclose(pump["up"]["frequency"], frequency, rtol=1e-9):
        raise measure.MeasureError("the pump and loop sweeps differ")
    shaping = noise.transfers(f, complex_on_grid(f, frequency, impedance), icp, kvco, N, common.FREF)
    gain = noise.loop_gain(f, complex_on_grid(f, frequency, impedance), icp, kvco, N)
    crossing = np.nonzero(np.abs(gain) < 1)[0]
    if crossing.size and crossing[0] > 0:
        k = crossing[0]
        fc = np.exp(np.interp(0.0, [np.log(abs(gain[k])), np.log(abs(gain[k - 1]))], [np.log(f[k]), np.log(f[k - 1])]))
        margin = 180 + np.degrees(np.angle(noise.loop_gain(np.array([fc]), complex_on_grid(
            np.array([fc]), frequency, impedance), icp, kvco, N)[0]))
        print(f"loop from the measured filter: crossover {fc / 1e6:.2f} MHz, phase margin {margin:.1f} deg",
              file=sys.stderr)

    spectra["ring thermal"] = white * shaping["oscillator"]
    spectra["ring flicker"] = red * shaping["oscillator"]
    spectra["band units"] = units * shaping["oscillator"]
    v2i_white, v2i_pink = (on_grid(f, frequency, part) for part in grouped(loop["vring"], lambda name: ".xv2i." in name))
    v2i = noise.supply_noise(f, isf_r, v2i_pink, v2i_white)
    spectra["V-to-I"] = v2i * shaping["oscillator"]
    free = {"ring": white + red, "V-to-I": v2i, "band units": units}
    print("free-running L(f), dBc/Hz at 1 and 10 MHz: " + ", ".join(
        f"{name} {10 * np.log10(np.interp(1e6, f, s_phi) / 2):.1f} and {10 * np.log10(np.interp(1e7, f, s_phi) / 2):.1f}"
        for name, s_phi in free.items()), file=sys.stderr)
    print(f"V-to-I noise into VRING: {np.sqrt(v2i_white[0] + v2i_pink[0]) * 1e12:.2f} pA/rtHz at 1 MHz, "
          f"{np.sqrt(v2i_white[-1] + v2i_pink[-1]) * 1e12:.2f} pA/rtHz at 125 MHz", file=sys.stderr)
    for at in (1e6, 3e7):
        parts = {name[len("n.xv2i."):]: (on_grid(at, frequency, total), on_grid(at, frequency, pink))
                 for name, (total, pink) in loop["vring"].items() if ".xv2i." in name}
        whole = sum(total for total, _ in parts.values())
        print(f"V-to-I devices' shares at {at / 1e6:g} MHz (flicker part in brackets): " + ", ".join(
            f"{name} {total / whole:.2f} ({pink / whole:.2f})" for name, (total, pink) in
            sorted(parts.items(), key=lambda item: -item[1][0])), file=sys.stderr)

    # Devices seen as a voltage at VTUNE through the filter's own transimpedance
    def in_pump(name):
        return ".xpump." in name

    def in_bias(name):
        return ".xbias." in name

    at_vtune = {}
    for name in sorted(loop["vtune"]):
        if name.startswith("r.") and not in_bias(name):
            at_vtune[f"resistor {name[2:]}"] = sum(grouped(loop["vtune"], lambda other: other == name))
    at_vtune["other devices at VTUNE"] = sum(grouped(
        loop["vtune"], lambda name: not (name.startswith("r.") or in_pump(name) or in_bias(name))))
    pump_current = switched_group(pump, in_pump, share)
    bias_current = switched_group(pump, in_bias, share)
    at_vtune["pump"] = pump_current * np.abs(impedance) ** 2
    at_vtune["bias into pump"] = bias_current * np.abs(impedance) ** 2
    print(f"pump output noise in lock at 1 MHz: pump devices {np.sqrt(on_grid(1e6, frequency, pump_current)) * 1e12:.3f}, "
          f"bias core {np.sqrt(on_grid(1e6, frequency, bias_current)) * 1e12:.3f} pA/rtHz", file=sys.stderr)
    for name, density in at_vtune.items():
        spectra[name] = on_grid(f, frequency, density) * shaping["vtune"]

    # reference and output paths
    reference = reference_run(recorded["detector"])
    stages = []
    for label, path, forced, source, chains, rate in (
            ("reference", REFERENCE_PATH, REFERENCE_PATH, reference, 2, 2 * common.FREF),
            ("output", OUTPUT_PATH, OUTPUT_FORCED, waves, 1, f0)):
        start = REFERENCE_SETTLE if source is reference else FIT_FROM
        for edge in ("rise", "fall")[:chains]:
            delays, inputs = stage_delays(source, path, edge, start)
            for k, (delay, level) in enumerate(zip(delays, inputs)):
                stages.append({"label": label, "input": forced[k], "output": forced[k + 1], "level": level,
                               "delay": delay, "chains": chains, "rate": rate})
    measured = edge_noise(stages, f0)
    timing = {}
    for label in ("reference", "output"):
        rows = [(stage, result) for stage, result in zip(stages, measured) if stage["label"] == label]
        timing[label] = sum(noise.edge_timing(stage["delay"], current, on_grid(f, sweep, pink), white,
                                              stage["chains"], stage["rate"])
                            for stage, (current, sweep, pink, white) in rows)
    spectra["reference path"] = timing["reference"] * shaping["reference"]
    spectra["output path"] = timing["output"] * (2 * np.pi * f0) ** 2

    # detector, divider and CK0's receiver, traced stage by stage; every one times R or V
    runs = {"detector": reference, "divider": divider_run(f0, recorded["divider"]), "CK0 receiver": waves}
    starts = {"detector": REFERENCE_SETTLE, "divider": DIVIDER_SETTLE, "CK0 receiver": FIT_FROM}
    traced = traced_stages(plans, runs, starts)
    for stage, (current, sweep, pink, white) in zip(traced, group_noise(traced, f0)):
        part = noise.edge_timing(stage["delay"], current, on_grid(f, sweep, pink), white, stage["chains"],
                                 2 * common.FREF)
        timing[stage["label"]] = timing.get(stage["label"], 0) + part
        print(f"stage {stage['label']} {stage['net']} {stage['direction']} from {stage['input']} "
              f"({', '.join(sorted(stage['timed']))}): delay {stage['delay'] * 1e12:.1f} ps, drive "
              f"{current * 1e6:.1f} uA, flicker {np.sqrt(on_grid(1e6, sweep, pink)) * 1e12:.3f} pA/rtHz at 1 MHz, "
              f"{noise.jitter(f, part * shaping['reference'], f0) * 1e12:.4f} ps at the output", file=sys.stderr)
    for label in ("detector", "divider", "CK0 receiver"):
        spectra[label] = timing[label] * shaping["reference"]

    total = sum(spectra.values())
    jitter = noise.jitter(f, total, f0)
    noise.write_spectra(spice.environment()[2] / "phase_noise.csv", f, {"total": total, **spectra})

    print(f"noise: {CAVEAT}", file=sys.stderr)
    print(f"lock point at N of {N}: band {band}, VTUNE {vtune:.4f} V, f0 {f0 / 1e9:.4f} GHz, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"Icp {icp * 1e6:.2f} uA (UP {up * 1e6:.2f}, DN {down * 1e6:.2f}), "
          f"UP share {share:.3f}, VRING {vring:.4f} V", file=sys.stderr)
    gm = float(np.interp(1e6, frequency, loop["gm"]))
    print(f"frequency per VRING current: {isf_r[0] / (2 * np.pi) * 1e-12:.3f} MHz/uA from the VRING kicks, "
          f"{kvco / gm * 1e-12:.3f} MHz/uA from Kvco over the V-to-I's gm", file=sys.stderr)
    print(f"integrated from {noise.BAND[0] / 1e6:g} to {noise.BAND[1] / 1e6:g} MHz, rms jitter by source (ps):",
          file=sys.stderr)
    for name, spectrum in sorted(spectra.items(), key=lambda item: -noise.jitter(f, item[1], f0)):
        print(f"  {name:44s} {noise.jitter(f, spectrum, f0) * 1e12:8.4f}", file=sys.stderr)
    print(f"  {'all, summed in power':44s} {jitter * 1e12:8.4f}", file=sys.stderr)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, noise.NoiseError, spice.SpiceError, pump_dc.RunError, KeyError) as error:
        sys.exit(f"noise: {error}")
