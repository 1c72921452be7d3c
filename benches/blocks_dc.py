"""Characterise bias_cgm, loop_filter and vmon on their schematics, outside signoff.

Run by hand from the project root after make netlists:
    python3 -m benches.blocks_dc [tt|sscold|ffhot|...] [--only bias,filter,vmon]
Figures go to stdout as name = number lines, and every run lands in build/blocks_dc/CORNER/.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from vesra import measure, spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 27, 1.0),
    "ss": ("SS", 0.665, 125, 1.2),
    "ff": ("FF", 0.735, -40, 0.8),
    "sscold": ("SS", 0.665, -40, 1.2),
    "ffhot": ("FF", 0.735, 125, 0.8),
    "ffhotlow": ("FF", 0.665, 125, 0.8),
}
SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS / 'osdi/bsimcmg.osdi'}\n"

# stimulus shared by the decks
SUPPLY = """
VDD vdd 0 PWL(0 0 50n {vdd})
VEN en 0 PWL(0 0 50n {vdd})
XB vdd 0 en cp vm win bias_cgm
NLCP cp cp 0 0 nmos_rvt l=20n nfin=1
NLWIN win win 0 0 nmos_rvt l=40n nfin=2
"""
CLOCK = """
VCK ck0 0 PULSE(0 {vdd} 61n 15p 15p 1.985n 4n)
NCKP ckb ck0 vdd vdd pmos_rvt l=20n nfin=2
NCKN ckb ck0 0 0 nmos_rvt l=20n nfin=2
NCKP2 ck ckb vdd vdd pmos_rvt l=20n nfin=4
NCKN2 ck ckb 0 0 nmos_rvt l=20n nfin=4
"""


class BenchError(RuntimeError):
    pass


def simulate(folder, corner, name, cells, body, signals, tran):
    """One transient at a corner; returns {signal: samples} with 'time'."""
    kit, vdd, temp, spread = CORNERS[corner]
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = "\n".join([
        f"* {name} at {corner}",
        f".include {MODELS / 'ngspice' / ('7nm_' + kit + '.pm')}",
        f".temp {temp}",
        f".param vdd={vdd} rfac={spread} cfac={spread} cwire=0.15f",
        *[f".include {ROOT / 'build/netlists' / (cell + '.spice')}" for cell in cells],
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {tran}",
        f"wrdata {data} " + " ".join(signals),
        ".endc",
        ".end",
    ])
    (folder / f"{name}.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "aborted" in log or "too small" in log or not data.exists():
        raise BenchError(f"{name} at {corner} failed; see {folder / (name + '.log')}")
    try:
        waves = spice.read(data, signals)
    except spice.SpiceError as error:
        raise BenchError(f"{name} at {corner}: {error}") from None
    stop = float(tran.split()[1].replace("u", "e-6").replace("n", "e-9"))
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} at {corner} stopped short of {stop:g} s")
    return waves


def at(waves, signal, time):
    return float(np.interp(time, waves["time"], waves[signal]))


def bias(folder, corner):
    """Start-up from a supply ramp, then both output currents into diode loads."""
    body = SUPPLY.replace("XB vdd 0 en cp vm win", "XB vdd 0 en cpo vmo wino") + """
VMCP cpo cp 0
VMVM vmo vmd 0
VMWIN wino win 0
NLVM vmd vmd 0 0 nmos_rvt l=20n nfin=1
"""
    waves = simulate(folder, corner, "bias", ["bias_cgm"], body, ["i(VMCP)", "i(VMVM)", "i(VMWIN)", "v(xb.su)"], "0.1n 1u")
    figures = {"ib_cp_ua": at(waves, "i(VMCP)", 1e-6) * 1e6, "ib_vm_ua": at(waves, "i(VMVM)", 1e-6) * 1e6,
               "ib_win_ua": at(waves, "i(VMWIN)", 1e-6) * 1e6,
               "startup_node_v": at(waves, "v(xb.su)", 1e-6)}
    if figures["ib_cp_ua"] < 0.2:
        raise BenchError(f"bias at {corner} did not start ({figures['ib_cp_ua']:.3f} uA)")
    return figures


def preset(folder, corner):
    """Filter nodes start at 0 V, PRESET holds them to VMID, then opens at 1.5 us."""
    body = SUPPLY + """
VPR pr0 0 PWL(0 0 1500n 0 1500.02n {vdd})
NPRP pr pr0 vdd vdd pmos_rvt l=20n nfin=2
NPRN pr pr0 0 0 nmos_rvt l=20n nfin=2
CIN in 0 1f
XF vdd 0 in vtune vmid pr loop_filter
XM vdd 0 vtune 0 vm hi lo vmid vmon
.ic v(in)=0 v(xf.nz)=0 v(vtune)=0
"""
    waves = simulate(folder, corner, "preset", ["bias_cgm", "loop_filter", "vmon"], body,
                     ["v(in)", "v(xf.nz)", "v(vtune)", "v(vmid)", "v(pr)"], "0.1n 1.6u")
    vmid = at(waves, "v(vmid)", 1.49e-6)
    figures = {"vmid_v": vmid}
    for node, label in [("v(xf.nz)", "c1"), ("v(in)", "in"), ("v(vtune)", "vtune")]:
        inside = np.abs(waves[node] - waves["v(vmid)"]) <= 1e-3
        late = np.nonzero(~inside[waves["time"] < 1.5e-6])[0]
        if late.size and late[-1] >= np.count_nonzero(waves["time"] < 1.5e-6) - 1:
            raise BenchError(f"{label} is not within 1 mV of VMID when PRESET opens")
        figures[f"preset_{label}_1mv_ns"] = float(waves["time"][late[-1] + 1] * 1e9) if late.size else 0.0
    figures["preset_release_step_mv"] = (at(waves, "v(vtune)", 1.6e-6) - at(waves, "v(vtune)", 1.499e-6)) * 1e3
    return figures


def threshold(waves, signal, start, stop, rising):
    """VTUNE at the first clock edge whose decision shows the new state."""
    missing = [name for name in ("time", "v(ck)", "v(vdd)", "v(vtune)", signal) if name not in waves]
    if missing:
        raise BenchError(f"the ramp run has no {', '.join(missing)}")
    t = waves["time"]
    window = (t >= start) & (t <= stop)
    level = waves[signal][window] > 0.5 * waves["v(vdd)"][window]
    flips = np.nonzero(level != level[0])[0]
    if level[0] == rising or flips.size == 0:
        raise BenchError(f"{signal} never changed state on the ramp")
    moment = t[window][flips[0]]
    edges = measure.crossings(t, waves["v(ck)"], 0.5 * at(waves, "v(vdd)", moment), "rise")
    edge = edges[edges < moment][-1]
    return at(waves, "v(vtune)", edge)


def monitor(folder, corner):
    """Slow VTUNE ramps across both thresholds, then a flat stretch for kickback."""
    body = SUPPLY + CLOCK + """
VIN in 0 PWL(0 0.35 100n 0.35 110n 0.435 410n 0.465 420n 0.265 720n 0.235 730n 0.35 900n 0.35)
XF vdd 0 in vtune vmid 0 loop_filter
XM vdd 0 vtune ck vm hi lo vmid vmon
"""
    waves = simulate(folder, corner, "monitor", ["bias_cgm", "loop_filter", "vmon"], body,
                     ["v(vdd)", "v(in)", "v(vtune)", "v(ck)", "v(hi)", "v(lo)", "v(xm.vh)", "v(xm.vl)"], "5p 900n")
    figures = {
        "vt_hi_threshold_v": threshold(waves, "v(hi)", 110e-9, 410e-9, True),
        "vt_lo_threshold_v": threshold(waves, "v(lo)", 420e-9, 720e-9, True),
        "ladder_hi_v": at(waves, "v(xm.vh)", 400e-9),
        "ladder_lo_v": at(waves, "v(xm.vl)", 700e-9),
    }
    figures["vt_hi_offset_mv"] = (figures["vt_hi_threshold_v"] - figures["ladder_hi_v"]) * 1e3
    figures["vt_lo_offset_mv"] = (figures["vt_lo_threshold_v"] - figures["ladder_lo_v"]) * 1e3
    t = waves["time"]
    flat = (t > 780e-9) & (t < 900e-9)
    figures["kickback_vtune_mv"] = float(np.max(np.abs(waves["v(vtune)"][flat] - waves["v(in)"][flat])) * 1e3)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--only", default="bias,filter,vmon")
    args = parser.parse_args()
    folder = ROOT / "build/blocks_dc" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    steps = {"bias": bias, "filter": preset, "vmon": monitor}
    try:
        for part in args.only.split(","):
            for name, value in steps[part](folder, args.corner).items():
                print(f"{name} = {value:.6g}")
    except (BenchError, measure.MeasureError, KeyError) as error:
        sys.exit(f"blocks_dc: {error}")


if __name__ == "__main__":
    main()
