#!/usr/bin/env python3
"""Slow settling tail of the loop and what candidate filters would do to it, from the linear model.

Usage: scripts/loop_tail.py SPEC_DIR, where SPEC_DIR holds the model and noise benches' runs
(model/CORNER/command.log, noise/CORNER/command.log and noise/CORNER/phase_noise.csv).
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear, noise  # noqa: E402
from vesra import measure  # noqa: E402

FREF = 250e6
STEP_DEG = 30.0
DRIFT_CYCLES = 32
DRIFT_LIMIT_DEG = 0.05
CORNERS = ("tt", "ss", "ff")
POINTS = ("vt_lo", "vmid", "vt_hi")

# The loop bench releases the loop with VTUNE at its preset, 1.2 mV below where it locks at tt
# (0.3448 V against 0.3460 V), so the oscillator starts slow as well as 30 degrees ahead.
PRESET_GAP_V = 1.2e-3

SPUR_HARMONIC = 2 * FREF


class TailError(ValueError):
    pass


# model bench log

def read_model_log(path):
    """Filter parts, loop delay and the table of (N, point) -> (Kvco, Icp) from the model bench's log."""
    text = Path(path).read_text()
    found = re.search(r"filter R1 (\S+) ohm, C1 (\S+) F, C2 (\S+) F, R3 (\S+) ohm, C3 (\S+) F", text)
    delay = re.search(r"^loop_delay_ns = (\S+)$", text, re.M)
    if not found or not delay:
        raise TailError(f"{path}: no filter line or loop delay")
    table = {}
    for n, point, kvco, icp in re.findall(r"^\s*(\d+)\s+\d+\s+(vt_lo|vmid|vt_hi)\s+(\S+)\s+(\S+)", text, re.M):
        table[(int(n), point)] = (float(kvco) * 1e9, float(icp) * 1e-6)
    if not table:
        raise TailError(f"{path}: no Kvco and Icp table")
    return tuple(float(value) for value in found.groups()), float(delay.group(1)) * 1e-9, table


def read_noise_lock_point(path):
    """Kvco and Icp at the noise bench's lock point (N = 16)."""
    found = re.search(r"Kvco (\S+) GHz/V, Icp (\S+) uA", Path(path).read_text())
    if not found:
        raise TailError(f"{path}: no lock point line")
    return float(found.group(1)) * 1e9, float(found.group(2)) * 1e-6


# tail

def slow_pole(icp, kvco, n, parts, delay):
    """The closed loop's slowest pole (1/s): the one with the least decay rate."""
    _, den = linear._error_transfer(icp, kvco, n, parts, delay)
    poles = np.roots(den)
    slowest = poles[np.argmin(np.abs(poles.real))]
    if slowest.real >= 0:
        raise TailError(f"the closed loop has a pole at {slowest:g} 1/s")
    return -slowest


def step_error(icp, kvco, n, parts, delay, cycles, step_deg=STEP_DEG, frequency_gap=0.0):
    """Phase error (deg, once a reference cycle) after a phase step and an oscillator frequency gap (Hz)."""
    num, den = linear._error_transfer(icp, kvco, n, parts, delay)
    times = np.arange(cycles) / FREF
    _, step = signal.step(signal.lti(num, den), T=times)
    _, ramp = signal.step(signal.lti(num, np.polymul(den, [1.0, 0.0])), T=times)

    # an oscillator slow by frequency_gap puts V behind R by 360 * gap / N degrees a second
    return times, step_deg * step - 360.0 * frequency_gap / n * ramp


def drift_time(error, cycles=DRIFT_CYCLES, limit=DRIFT_LIMIT_DEG):
    """Time (s) from the step after which the drift over the last `cycles` samples stays within limit."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < cycles + 1 or not np.all(np.isfinite(error)):
        raise TailError("the phase error is too short or holds a value that is not a number")
    slopes = np.abs([measure.drift(error[: k + 1], cycles)[1] for k in range(cycles - 1, error.size)])
    if slopes[-1] > limit:
        raise TailError("the drift is still above the limit at the end of the run")
    above = np.nonzero(slopes > limit)[0]
    last = cycles - 1 if above.size == 0 else above[-1] + cycles
    return last / FREF


# candidates

def keep_bandwidth(parts, c1, icp, kvco, delay, target, n=16):
    """Parts with C1 set and R1 solved for the same bandwidth, C2, R3 and C3 kept."""
    _, _, c2, r3, c3 = parts

    def miss(r1):
        return linear.bandwidth(icp, kvco, n, (r1, c1, c2, r3, c3), delay) - target

    r1 = optimize.brentq(miss, 0.3 * parts[0], 3.0 * parts[0], xtol=0.01)
    return (r1, c1, c2, r3, c3)


def at_corner(parts, tt_parts, corner_parts):
    """Candidate parts scaled as the corner scales the drawn ones (rfac and cfac)."""
    return tuple(value * corner / typical for value, typical, corner in zip(parts, tt_parts, corner_parts))


def loop_rows(parts, delay, table, icp_scale=1.0):
    """Bandwidth at N = 16 over the window, and the least margin over N = 12 to 20."""
    bandwidths = [linear.bandwidth(table[(16, p)][1] * icp_scale, table[(16, p)][0], 16, parts, delay)
                  for p in POINTS]
    margins = [linear.phase_margin(icp * icp_scale, kvco, n, parts, delay) for (n, _), (kvco, icp) in table.items()]
    return min(bandwidths), max(bandwidths), min(margins)


def z_node_transfers(f, parts):
    """VTUNE per amp injected into IN, and VTUNE per amp of R1's and of R3's Norton noise current."""
    r1, c1, c2, r3, c3 = parts
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g1, g3 = 1.0 / r1, 1.0 / r3
    out = {"in": [], "r1": [], "r3": []}
    for sk in s:
        # nodes IN, NZ (R1 to C1), VTUNE
        y = np.array([[sk * c2 + g1 + g3, -g1, -g3],
                      [-g1, g1 + sk * c1, 0.0],
                      [-g3, 0.0, g3 + sk * c3]])
        z = np.linalg.inv(y)
        out["in"].append(z[2, 0])
        out["r1"].append(z[2, 0] - z[2, 1])
        out["r3"].append(z[2, 0] - z[2, 2])
    return {name: np.array(values) for name, values in out.items()}


def reshaped_jitter(csv_path, old_parts, new_parts, kvco, icp, icp_scale=1.0, n=16, f0=16 * FREF):
    """Jitter (s) of the noise bench's spectra moved from the old filter to the new one.

    Every source keeps its own density. Sources at the oscillator follow 1 / (1 + G), sources at VTUNE
    follow their path to VTUNE times Kvco / (jf (1 + G)), and the detector's inputs follow G / (1 + G).
    R1 and R3 also scale their density by 1/R as Norton currents.
    """
    f, levels = noise.read_spectra(csv_path)
    spectra = {name: 2.0 * 10 ** (level / 10) for name, level in levels.items() if name != "total"}
    shapes = {}
    for key, parts, current in (("old", old_parts, icp), ("new", new_parts, icp * icp_scale)):
        nodes = z_node_transfers(f, parts)
        g = noise.loop_gain(f, nodes["in"], current, kvco, n)
        high = np.abs(1.0 / (1.0 + g)) ** 2
        # the pump's noise power is taken to grow with its current
        shapes[key] = {"oscillator": high, "reference": np.abs(g) ** 2 * high,
                       "r1": np.abs(nodes["r1"]) ** 2 / parts[0] * high,
                       "r3": np.abs(nodes["r3"]) ** 2 / parts[3] * high,
                       "vtune": np.abs(nodes["in"]) ** 2 * high * current, "other": high}
    oscillator = ("ring thermal", "ring flicker", "band units", "V-to-I")
    reference = ("reference path", "detector", "divider", "CK0 receiver")
    total = np.zeros_like(f)
    for name, density in spectra.items():
        if name in oscillator:
            kind = "oscillator"
        elif name in reference:
            kind = "reference"
        elif name == "resistor xfilter.r1":
            kind = "r1"
        elif name == "resistor xfilter.r3":
            kind = "r3"
        elif name in ("pump", "bias into pump"):
            kind = "vtune"
        elif name == "output path":
            total += density
            continue
        else:
            kind = "other"
        total += density * shapes["new"][kind] / shapes["old"][kind]
    return noise.jitter(f, total, f0), noise.jitter(f, sum(spectra.values()), f0)


def spur_change_db(old_parts, new_parts, icp_scale=1.0):
    """Change of the 500 MHz spur, from the pump ripple current into the filter."""
    old, new = (abs(z_node_transfers([SPUR_HARMONIC], parts)["in"][0]) for parts in (old_parts, new_parts))
    return 20 * np.log10(icp_scale * new / old)


def main(spec):
    spec = Path(spec)
    logs = {corner: read_model_log(spec / "model" / corner / "command.log") for corner in CORNERS}
    tt_parts, tt_delay, tt_table = logs["tt"]
    kvco, icp = tt_table[(16, "vmid")]
    target = linear.bandwidth(icp, kvco, 16, tt_parts, tt_delay)

    candidates = {
        "now": (tt_parts, 1.0),
        "C1 42 pF": (keep_bandwidth(tt_parts, 42e-12, icp, kvco, tt_delay, target), 1.0),
        "C1 31.5 pF": (keep_bandwidth(tt_parts, 31.5e-12, icp, kvco, tt_delay, target), 1.0),
        "C1 94.5 pF": (keep_bandwidth(tt_parts, 94.5e-12, icp, kvco, tt_delay, target), 1.0),
        "C1 126 pF": (keep_bandwidth(tt_parts, 126e-12, icp, kvco, tt_delay, target), 1.0),
        "Icp x1.25, C1 50.4 pF": ((tt_parts[0], 50.4e-12, *tt_parts[2:]), 1.25),
    }

    print("| Filter | R1 (kOhm) | C1 (pF) | Corner | Tail (ns) | Drift under 0.05 (ns) | Undershoot (deg) "
          "| Bandwidth at N = 16 (MHz) | Least margin (deg) | Jitter (ps) | Spur change (dB) |")
    print("|---" * 11 + "|")
    for name, (parts, scale) in candidates.items():
        for corner in CORNERS:
            corner_parts, delay, table = logs[corner]
            scaled = at_corner(parts, tt_parts, corner_parts)
            kvco, icp = table[(16, "vmid")]
            pole = slow_pole(icp * scale, kvco, 16, scaled, delay)
            _, error = step_error(icp * scale, kvco, 16, scaled, delay, 600)
            tail = f"{1e9 / pole.real:.0f}" + (" (complex)" if abs(pole.imag) > 1e-6 * pole.real else "")
            low, high, margin = loop_rows(scaled, delay, table, scale)
            noise_dir = spec / "noise" / corner
            lock_kvco, lock_icp = read_noise_lock_point(noise_dir / "command.log")
            jitter, _ = reshaped_jitter(noise_dir / "phase_noise.csv", corner_parts, scaled, lock_kvco, lock_icp, scale)
            print(f"| {name} | {scaled[0] / 1e3:.2f} | {scaled[1] * 1e12:.1f} | {corner} | {tail} | "
                  f"{drift_time(error) * 1e9:.0f} | {error.min():.2f} | {low / 1e6:.2f} to {high / 1e6:.2f} | "
                  f"{margin:.1f} | {jitter * 1e12:.2f} | {spur_change_db(corner_parts, scaled, scale):+.2f} |")

    # the loop bench's start at tt: the phase step plus the oscillator slow by the preset gap
    kvco, icp = tt_table[(16, "vmid")]
    print("\nAt tt with the preset gap as in the loop bench:")
    for name, (parts, scale) in candidates.items():
        times, error = step_error(icp * scale, kvco, 16, parts, tt_delay, 600, frequency_gap=kvco * PRESET_GAP_V)
        print(f"  {name}: drift under {DRIFT_LIMIT_DEG} after {drift_time(error) * 1e9:.0f} ns, "
              f"undershoot {error.min():.2f} deg at {times[np.argmin(error)] * 1e9:.0f} ns")

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-2])
    main(sys.argv[1])
