"""Charge pump characterisation at tt on the schematic netlists, run by hand (not a signoff bench).

python3 -m benches.pump_dc [--folder build/pump_dc] [--skip-switching]
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from vesra import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"
VDD = 0.70
LEVELS = (0.15, 0.25, 0.35, 0.45, 0.55)
CODES = (12, 16, 20)
SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nosdi {MODELS / 'osdi/bsimcmg.osdi'}\n"


class RunError(RuntimeError):
    pass


def mismatch_percent(i_up, i_down):
    """UP minus DN over their mean, both given as positive magnitudes."""
    i_up, i_down = float(i_up), float(i_down)
    if not (np.isfinite(i_up) and np.isfinite(i_down)) or i_up <= 0 or i_down <= 0:
        raise RunError(f"UP {i_up:g} A and DN {i_down:g} A must both be positive")
    return 200.0 * (i_up - i_down) / (i_up + i_down)


def average_current(time, voltage, capacitance, start, end):
    """Mean current into a capacitor from its voltage change between start and end."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise RunError("time must rise and match the voltage samples")
    if not (time[0] <= start < end <= time[-1]):
        raise RunError(f"the window {start:g} to {end:g} s is not inside the run")
    v_start, v_end = np.interp([start, end], time, voltage)
    return capacitance * (v_end - v_start) / (end - start)


def code_sources(code):
    return "\n".join(f"Vcode{bit} CP_CODE_{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(5))


def header():
    return "\n".join([
        f".include {MODELS / 'ngspice/7nm_TT.pm'}",
        ".temp 27",
        f".param vdd={VDD} rfac=1 cfac=1",
        f".include {ROOT / 'spice/globals.spice'}",
        f".include {ROOT / 'build/netlists/cp_steer.spice'}",
        f".include {ROOT / 'build/netlists/cp_buffer.spice'}",
        f".include {ROOT / 'spice/pump.spice'}",
    ])


def simulate(folder, name, body, analysis, signals):
    """Run one deck and return its wrdata table as {signal: array}, with the swept or time axis first."""
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    deck = "\n".join([f"* {name}", header(), body, ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", analysis, f"wrdata {data.name} " + " ".join(signals), ".endc", ".end"])
    (folder / f"{name}.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or bad or not data.exists():
        raise RunError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}), see {folder / name}.log")
    lines = data.read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if table.ndim != 2 or table.shape[1] != len(signals) + 1:
        raise RunError(f"{name}: {data} does not hold {len(signals)} signals")
    return {"axis": table[:, 0], **{signal: table[:, i + 1] for i, signal in enumerate(signals)}}


def dc_sweep(folder, code, pd, enable=True):
    """Current into OUT (positive sources) and DUMMY at every output level, PD held."""
    body = "\n".join([
        f"Vdd VDD 0 {VDD}",
        "Ib VDD IB_CP DC 1u",
        f"Vpd PD 0 {VDD if pd else 0}",
        f"Vpdb PDB 0 {0 if pd else VDD}",
        f"Ven EN 0 {VDD if enable else 0}",
        code_sources(code),
        "Vout OUT 0 0.35",
        "Xpump VDD 0 PD PDB EN CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0 IB_CP OUT pump",
    ])
    levels = f"dc Vout {LEVELS[0]} {LEVELS[-1]} 0.1"
    name = f"dc_code{code}_pd{int(pd)}" + ("" if enable else "_off")
    waves = simulate(folder, name, body, levels, ["i(Vout)", "v(Xpump.DUMMY)", "i(Vdd)", "v(IB_CP)"])
    if waves["axis"].size != len(LEVELS) or np.max(np.abs(waves["axis"] - LEVELS)) > 1e-6:
        raise RunError(f"{name}: the sweep did not give the levels {LEVELS}")
    # ngspice's source current flows from + through the source, so current into OUT is i(Vout)
    return {"out": waves["i(Vout)"], "dummy": waves["v(Xpump.DUMMY)"], "supply": -waves["i(Vdd)"],
            "ib_node": waves["v(IB_CP)"]}


def switching(folder, code, high=1e-9, period=2e-9, cycles=15, settle=4):
    """Average current into a 50 pF load from 0.35 V with PD a square wave, over whole PD periods."""
    edge = 15e-12
    stop = (settle + cycles) * period
    drive = "\n".join([
        # PD and PDB each come out of a kit inverter fed by a pulse, for real edges and source impedance
        f"Va A 0 PULSE(0 {VDD} 0 {edge} {edge} {period - high - edge} {period})",
        f"Vab AB 0 PULSE({VDD} 0 0 {edge} {edge} {period - high - edge} {period})",
        "NPa PD A VDD VDD pmos_rvt l=20n nfin=4", "NNa PD A 0 0 nmos_rvt l=20n nfin=4",
        "NPb PDB AB VDD VDD pmos_rvt l=20n nfin=4", "NNb PDB AB 0 0 nmos_rvt l=20n nfin=4",
    ])
    body = "\n".join([
        f"Vdd VDD 0 {VDD}", "Ib VDD IB_CP DC 1u", f"Ven EN 0 {VDD}", code_sources(code), drive,
        "Cload OUT 0 50p", ".ic v(OUT)=0.35",
        "Xpump VDD 0 PD PDB EN CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0 IB_CP OUT pump",
    ])
    waves = simulate(folder, f"switch_code{code}_high{high * 1e12:.0f}ps", body, f"tran 1p {stop:g} 0 1p",
                     ["v(OUT)", "v(Xpump.DUMMY)", "v(PD)", "i(Vdd)"])
    time = waves["axis"]
    if time[-1] < stop * 0.999:
        raise RunError(f"switching run stopped at {time[-1]:g} s")
    start, end = settle * period, stop
    average = average_current(time, waves["v(OUT)"], 50e-12, start, end)
    window = (time >= start) & (time <= end)
    tracking = np.trapezoid((waves["v(Xpump.DUMMY)"] - waves["v(OUT)"])[window], time[window]) / (end - start)
    supply = -np.trapezoid(waves["i(Vdd)"][window], time[window]) / (end - start)
    return average, tracking, supply


POINT = "pump_point"


def point_lines(vouts, level):
    """Control lines that print UP and DN at each output level, each after a marker the parser looks for."""
    lines = []
    for index, vout in enumerate(vouts):
        lines.append(f"alter vout dc = {vout:.6g}")
        for side, pd, pdb in (("up", level, 0), ("dn", 0, level)):
            lines += [f"alter vpd dc = {pd}", f"alter vpdb dc = {pdb}", "op",
                      f"echo {POINT} {index} {side}", "print vout#branch"]
    return lines


def parse_points(log, count):
    """(i_up, i_dn) for each output level from the printed points; UP flows into OUT, DN out of it."""
    values = {}
    lines = log.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 3 or words[0] != POINT:
            continue
        following = lines[number + 1].split() if number + 1 < len(lines) else []
        if len(following) != 3 or following[0].lower() != "vout#branch" or following[1] != "=":
            raise RunError(f"the point {' '.join(words[1:])} has no current after it")
        try:
            values[int(words[1]), words[2]] = float(following[2])
        except ValueError:
            raise RunError(f"the point {' '.join(words[1:])} reads {following[2]!r}") from None
    pairs = []
    for index in range(count):
        if (index, "up") not in values or (index, "dn") not in values:
            raise RunError(f"output level {index} was not measured")
        i_up, i_dn = values[index, "up"], -values[index, "dn"]
        if not (np.isfinite(i_up) and np.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
            raise RunError(f"output level {index}: UP {i_up:g} A and DN {i_dn:g} A must both be positive")
        pairs.append((i_up, i_dn))
    if len({key[0] for key in values}) != count:
        raise RunError(f"{len({key[0] for key in values})} output levels were printed, not {count}")
    return pairs


def currents(code, vouts, temp=None):
    """UP and DN currents (A, both positive) at CP_CODE = code with OUT held at each voltage of vouts.

    Runs in signoff's folder on its header and netlist, which must hold cp_steer, cp_buffer and bias_cgm.
    The pump takes IB_CP from bias_cgm, whose IB_VM feeds a copy of the monitor's input diode. temp
    (deg C) replaces the corner's temperature where given.
    """
    header, netlist, folder = spice.environment()
    vouts = [float(v) for v in vouts]
    if not vouts or not 0 <= code < 32:
        raise RunError(f"code {code} and {len(vouts)} output levels cannot be measured")
    name = f"pump_code{code}" + ("" if temp is None else f"_t{temp:g}")
    code_lines = [f"VCODE{bit} CP_CODE_{bit} 0 " + ("{vdd}" if code >> bit & 1 else "0") for bit in range(5)]
    deck = "\n".join([
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        spice.levels("pump"),
        "VDD VDD 0 {vdd}",
        "VBIASEN BIAS_EN 0 {vdd}",
        "VCPEN CP_EN 0 {vdd}",
        *code_lines,
        "VPD PD 0 {vdd}",
        "VPDB PDB 0 0",
        f"VOUT OUT 0 {vouts[0]}",
        "Xbias VDD 0 BIAS_EN IB_CP IB_VM bias_cgm",
        "NVMLOAD IB_VM IB_VM 0 0 nmos_rvt l=40n nfin=2",
        "Xpump VDD 0 PD PDB CP_EN CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0 IB_CP OUT pump",
        ".control",
        *([] if temp is None else [f"option temp={temp:g}"]),
        *point_lines(vouts, float(os.environ["SIGNOFF_VDD"])),
        ".endc",
        ".end",
    ])
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if spice.ERROR.search(line)]
    if done.returncode != 0 or found:
        raise RunError(f"{name}: ngspice failed ({found[0] if found else 'exit code ' + str(done.returncode)})")
    if temp is not None and f"TEMP = {float(temp):.6f}" not in log:
        raise RunError(f"{name}: the run did not report a temperature of {temp:g} C")
    return parse_points(log, len(vouts))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=ROOT / "build/pump_dc")
    parser.add_argument("--skip-switching", action="store_true")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / ".spiceinit").write_text(SPICEINIT)

    try:
        middle = LEVELS.index(0.35)
        for code in CODES:
            up, down = dc_sweep(args.folder, code, True), dc_sweep(args.folder, code, False)
            for level, i_up, i_down, d_up, d_down in zip(LEVELS, up["out"], down["out"], up["dummy"], down["dummy"]):
                tag = f"code{code}_out{level * 100:.0f}"
                print(f"i_up_{tag}_ua = {i_up * 1e6:.4f}")
                print(f"i_dn_{tag}_ua = {-i_down * 1e6:.4f}")
                print(f"dummy_error_pd1_{tag}_mv = {(d_up[()] - level) * 1e3:.3f}")
                print(f"dummy_error_pd0_{tag}_mv = {(d_down[()] - level) * 1e3:.3f}")
            i_up, i_down = up["out"][middle], -down["out"][middle]
            print(f"mismatch_code{code}_pct = {mismatch_percent(i_up, i_down):.4f}")
            print(f"supply_code{code}_ua = {up['supply'][middle] * 1e6:.3f}")
            print(f"ib_cp_node_code{code}_v = {up['ib_node'][middle]:.4f}")
        off = dc_sweep(args.folder, 16, True, enable=False)
        print(f"i_off_max_na = {np.max(np.abs(off['out'])) * 1e9:.4f}")

        if not args.skip_switching:
            for high in (1e-9, 1.25e-9):
                average, tracking, supply = switching(args.folder, 16, high=high)
                print(f"switch_avg_code16_high{high * 1e12:.0f}ps_ua = {average * 1e6:.4f}")
                print(f"switch_dummy_error_code16_high{high * 1e12:.0f}ps_mv = {tracking * 1e3:.3f}")
                print(f"switch_supply_code16_high{high * 1e12:.0f}ps_ua = {supply * 1e6:.3f}")
    except RunError as error:
        sys.exit(f"pump_dc: {error}")


if __name__ == "__main__":
    main()
