"""Pump bench: UP against DN over the tuning window, and the pump current times R1 over temperature."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from vesra import monitor, spice

CODES = (12, 16, 20)
LEVELS = 7
TEMPERATURES = (-40.0, 125.0)
# Icp*R1 at tt and 27 C, code 16, OUT at VDD/2, in uA with R1 at its nominal value. From this bench at tt
# on the schematic (commit 46be448).
ICP_R1_TT_UA = 16.50


class RunError(RuntimeError):
    pass


def mismatch_percent(i_up, i_down):
    """UP minus DN over their mean, both given as positive magnitudes."""
    i_up, i_down = float(i_up), float(i_down)
    if not (np.isfinite(i_up) and np.isfinite(i_down)) or i_up <= 0 or i_down <= 0:
        raise RunError(f"UP {i_up:g} A and DN {i_down:g} A must both be positive")
    return 200.0 * (i_up - i_down) / (i_up + i_down)


def window_levels(vdd, count=LEVELS):
    """Output levels evenly spaced from VT_LO to VT_HI at this supply, both edges included."""
    if count < 5:
        raise RunError(f"{count} levels are too few to judge the window")
    low, high = monitor.window(vdd)
    return list(np.linspace(low, high, count))


def worst_mismatch(table):
    """(percent, code, vout) of the largest |UP - DN| over {code: [(vout, i_up, i_dn), ...]}."""
    worst = None
    for code, points in table.items():
        if not points:
            raise RunError(f"code {code} has no points")
        for vout, i_up, i_dn in points:
            value = mismatch_percent(i_up, i_dn)
            if worst is None or abs(value) > abs(worst[0]):
                worst = (value, code, vout)
    if worst is None:
        raise RunError("no code was measured")
    return worst


def icp_r1_error(icps, rfac, reference=ICP_R1_TT_UA * 1e-6):
    """Largest |Icp*R1 / reference - 1| in percent over {temperature: Icp}, with R1 spread by rfac."""
    if not icps:
        raise RunError("no temperature was measured")
    if not (np.isfinite(rfac) and rfac > 0 and reference > 0):
        raise RunError(f"rfac {rfac:g} and reference {reference:g} A must be positive")
    worst = 0.0
    for temperature, icp in icps.items():
        if not (np.isfinite(icp) and icp > 0):
            raise RunError(f"Icp at {temperature:g} C is {icp:g} A")
        worst = max(worst, abs(icp * rfac / reference - 1.0))
    return 100.0 * worst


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
    The pump takes IB_CP from bias_cgm, whose IB_VM and IB_WIN feed copies of the monitors' input diodes. temp
    (deg C) replaces the corner's temperature where given.
    """
    header, netlist, folder = spice.environment()
    vouts = [float(v) for v in vouts]
    if not vouts or not 0 <= code < 32:
        raise RunError(f"code {code} and {len(vouts)} output levels cannot be measured")
    name = f"pump_code{code}_n{len(vouts)}" + ("" if temp is None else f"_t{temp:g}")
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
        "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
        "NVMLOAD IB_VM IB_VM 0 0 nmos_rvt l=40n nfin=2",
        "NWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2",
        "Xpump VDD 0 PD PDB CP_EN CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0 IB_CP OUT pump",
        # 1 GOhm on every node keeps the matrix regular where cold devices carry leakage alone
        ".option rshunt=1e9",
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


def tag(value):
    return f"m{-value:g}" if value < 0 else f"{value:g}"


def main():
    vdd, rfac = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_RFAC"])
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    levels = window_levels(vdd)
    table = {}
    for code in CODES:
        pairs = currents(code, levels)
        table[code] = [(vout, up, dn) for vout, (up, dn) in zip(levels, pairs)]
        for vout, up, dn in table[code]:
            print(f"code {code} OUT {vout:.4f} V: UP {up * 1e6:.3f} uA, DN {dn * 1e6:.3f} uA, "
                  f"{mismatch_percent(up, dn):+.2f} %", file=sys.stderr)

    value, code, vout = worst_mismatch(table)
    print(f"pump_mismatch_pct = {abs(value):.4f}")
    print(f"pump_mismatch_signed_pct = {value:.4f}")
    print(f"pump_mismatch_code = {code}")
    print(f"pump_mismatch_vout_v = {vout:.4f}")
    print(f"vt_lo_v = {levels[0]:.4f}")
    print(f"vt_hi_v = {levels[-1]:.4f}")
    for edge, (_, up, dn) in (("lo", table[16][0]), ("hi", table[16][-1])):
        print(f"i_up_code16_{edge}_ua = {up * 1e6:.4f}")
        print(f"i_dn_code16_{edge}_ua = {dn * 1e6:.4f}")

    middle = monitor.middle(vdd)
    icps = {corner_temperature: np.mean(currents(16, [middle])[0])}
    for temperature in TEMPERATURES:
        if temperature != corner_temperature:
            icps[temperature] = np.mean(currents(16, [middle], temp=temperature)[0])
    for temperature, icp in sorted(icps.items()):
        print(f"icp_code16_t{tag(temperature)}_ua = {icp * 1e6:.4f}")
    print(f"icp_r1_error_pct = {icp_r1_error(icps, rfac):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, spice.SpiceError, KeyError, ValueError) as error:
        sys.exit(f"pump_dc: {error}")
