"""lock_window: the leads at which WIN_HI and WIN_LO switch, on the detector, window filter and monitor."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import common
from benches import model as model_bench
from vesra import measure, spice, window

SOURCE_OHMS = 500
EDGE = 20e-12
RESET_HIGH = 200e-12
FIRST_R_RISE = 2e-9
LARGEST_STEP = 40e-12
LOAD_PD = "3f"
# V's lead sweeps slowly across each edge. The rate sets how far PD_MEAN moves between two samples of the
# comparator, so it sets the resolution of the threshold (0.75 degrees a cycle is 2.9 mV at 0.7 V).
RATE_DEG = 0.75
CYCLES = 20
# the flag that switches at each edge, the side of its threshold on which it is high, and the ideal edge
SWEEPS = {"low": ("WIN_HI", "above", 180.0 * 5 / 14), "high": ("WIN_LO", "below", 180.0 * 9 / 14)}
# cycles left out at the start, while the comparator latches and the bias settle
SKIP_CYCLES = 3
# Sweeps that stopped with a timestep too small from their first lead in the CI run at cdcfa0e (high at tt,
# low at ff) and ran through when moved by half a step. They start moved, so the stopped run is not repeated.
MOVED = {("tt", "high"), ("ff", "low")}
SIGNALS = ["v(r)", "v(v)", "v(xwindow.pdi)", "v(pd_mean)", "v(win_hi)", "v(win_lo)"]
FILTER_PARTS = ("R1", "C1", "R2", "C2")


def filter_parts():
    """R1, C1, R2 and C2 of lock_window at the corner, from signoff's netlist."""
    header, netlist, _ = spice.environment()
    values = model_bench.parameters(header)
    values.update({"rfac": float(os.environ["SIGNOFF_RFAC"]), "cfac": float(os.environ["SIGNOFF_CFAC"])})
    match = re.search(r"(?ims)^\.subckt\s+lock_window\b(.*?)^\.ends", Path(netlist).read_text())
    if not match:
        raise measure.MeasureError("the netlist holds no lock_window subcircuit")
    parts = {}
    for line in match.group(1).split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0] in FILTER_PARTS:
            parts[words[0]] = model_bench.evaluate(words[3], values)
    if sorted(parts) != sorted(FILTER_PARTS) or not all(value > 0 for value in parts.values()):
        raise measure.MeasureError(f"lock_window's filter reads {parts}")
    return tuple(parts[name] for name in FILTER_PARTS)


def lag(parts):
    """Delay of the two sections behind a steady ramp, R1 (C1 + C2) + R2 C2, and of S1 alone."""
    r1, c1, r2, c2 = parts
    return r1 * (c1 + c2) + r2 * c2, r1 * (c1 + c2)


def first_lead(name, parts):
    """The sweep's first lead, placed so that the comparator's samples centre on the ideal edge.

    The comparator sees the lead of about lag cycles before, and the settled mean is measured on the
    swept leads themselves, so both ranges must hold the edge.
    """
    delay = lag(parts)[0] / common.PERIOD
    return SWEEPS[name][2] - RATE_DEG * (CYCLES - delay) / 2


def edges(first_lead):
    """R and V edge times at the bench sources: V's lead over R rises by RATE_DEG at every R edge."""
    period = common.PERIOD
    r_times = FIRST_R_RISE + period / 2 * np.arange(2 * CYCLES + 2)
    leads = first_lead + RATE_DEG / 2 * np.arange(r_times.size)
    v_times = r_times - leads / 360.0 * period
    # the detector leaves reset in state 5, from which V's rise starts the forward sequence
    if v_times[0] < RESET_HIGH + 2 * EDGE:
        raise measure.MeasureError(f"V's first rise at {v_times[0]:g} s comes before the reset ends")
    return r_times, v_times, leads


def square(times, vdd):
    """PWL corners of a square wave that rises at times[0] and toggles at every later time."""
    points, level = ["0 0"], 0.0
    for time in times:
        points += [f"{time:.7e} {level:.4g}", f"{time + EDGE:.7e} {vdd - level:.4g}"]
        level = vdd - level
    return " ".join(points)


def filter_start(lead, vdd, parts):
    """S1 and PD_MEAN on their steady trajectory for the sweep, from the ideal PD mean."""
    slope = -vdd / 180.0 * RATE_DEG / common.PERIOD
    mean = window.ideal_mean(lead, vdd)
    output, middle = lag(parts)
    return mean - slope * middle, mean - slope * output


def deck(first_lead, parts):
    vdd = common.vdd()
    r_times, v_times, _ = edges(first_lead)
    s1, pd_mean = filter_start(first_lead, vdd, parts)
    dummy = vdd - window.ideal_mean(first_lead, vdd)
    latches = " ".join(f"v(xmon.{name})={level}" for name, level in
                       (("hq", vdd), ("hqb", 0), ("lq", vdd), ("lqb", 0)))
    return "\n".join([
        f"VDD VDD 0 {vdd}",
        "VEN BIAS_EN 0 {vdd}",
        f"VREFSRC REFSRC 0 PWL({square(r_times, vdd)})",
        f"VFBSRC FBSRC 0 PWL({square(v_times, vdd)})",
        f"RREF REFSRC REF {SOURCE_OHMS}",
        f"RFB FBSRC FB {SOURCE_OHMS}",
        f"VRSTB RSTB 0 PWL(0 0 {RESET_HIGH:.6g} 0 {RESET_HIGH + EDGE:.6g} {vdd})",
        "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
        "NCPLOAD IB_CP IB_CP 0 0 nmos_rvt l=20n nfin=1",
        "NVMLOAD IB_VM IB_VM 0 0 nmos_rvt l=40n nfin=2",
        "* V through the same buffer as R, so both reach the detector alike",
        "Xref VDD 0 REF R ref_buffer",
        "Xfb VDD 0 FB V ref_buffer",
        "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
        f"Cpd PD 0 {LOAD_PD}",
        f"Cpdb PDB 0 {LOAD_PD}",
        "Xwindow VDD 0 PD PDB PD_MEAN lock_window",
        "Xmon VDD 0 PD_MEAN R IB_WIN WIN_HI WIN_LO WINDOW_MID vmon",
        f".ic v(pd_mean)={pd_mean:.5f} v(xwindow.s1)={s1:.5f} v(xwindow.sd)={dummy:.5f} {latches}",
        # Gear, because trap stopped with a timestep too small while the comparator regenerated from near its
        # threshold. Trap at a 5 ps longest step gave the same edge within 0.01 degrees for 1.5 times the CPU.
        ".option rshunt=1e9 chgtol=1e-16 method=gear",
    ])


def sweep(name, parts):
    flag, high_when, _ = SWEEPS[name]
    lead = first_lead(name, parts)
    vdd = common.vdd()
    stop = FIRST_R_RISE + (CYCLES + 1) * common.PERIOD
    moved = (os.environ.get("SIGNOFF_CORNER", ""), name) in MOVED
    if moved:
        lead += RATE_DEG / 2
    try:
        waves = spice.run(f"window_{name}" + ("_moved" if moved else ""), deck(lead, parts), SIGNALS, stop,
                          step=1e-12, largest=LARGEST_STEP)
    except spice.SpiceError as error:
        if moved or not spice.stopped_short(error):
            raise
        # A comparator sample within a fraction of a mV of its threshold regenerates slowly, and the run
        # can stop there. Half a step later every sample lands at least 1.4 mV from where it was.
        print(f"window_{name}: the run stopped short, run again with the sweep moved by half a step",
              file=sys.stderr)
        lead += RATE_DEG / 2
        waves = spice.run(f"window_{name}_moved", deck(lead, parts), SIGNALS, stop, step=1e-12,
                          largest=LARGEST_STEP)
    found = window.edge(waves["time"], waves["v(r)"], waves["v(v)"], waves["v(xwindow.pdi)"], waves["v(pd_mean)"],
                        waves[f"v({flag.lower()})"], vdd, common.PERIOD, high_when, skip=SKIP_CYCLES)
    print(f"{name} edge: {flag} switches at {found.lead:.2f} deg (swept from {lead:.2f}), threshold "
          f"{found.threshold * 1e3:.2f} mV ({found.threshold / vdd * 14:.4f} x VDD/14), PD mean "
          f"{found.slope * 1e3:.3f} mV a degree, lag {found.lag_cycles:.2f} cycles", file=sys.stderr)
    return found


def main():
    parts = filter_parts()
    print(f"filter lag {lag(parts)[0] * 1e9:.1f} ns behind a steady ramp", file=sys.stderr)
    low, high = sweep("low", parts), sweep("high", parts)
    common.report(window.figures(low, high))


if __name__ == "__main__":
    common.guarded(main, "lock_window")
