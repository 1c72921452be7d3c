#!/usr/bin/env python3
"""Netlist xschem leaf cells into build/netlists, with the wire load cwire on every local net.

--cwire 0.3f writes that value in place of the {cwire} parameter, for the set with doubled wire loads.
--raw writes xschem's own netlist of each cell without wire loads, as netgen reads it, for the
comparison of a redrawn cell with its netlist before the redraw.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICE = re.compile(r"(?i)[np]mos_(rvt|lvt|slvt|sram)")
SUPPLY = re.compile(r"(?i)^(vdd\w*|vss\w*|gnd|0)$")


def xschem(schematic, folder):
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
               "--tcl", "set top_subckt 1; set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True)
    out = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not out.exists():
        sys.exit(f"netlist: xschem failed on {schematic}: {done.stderr.strip()[:400]}")
    text = out.read_text()
    if "IS MISSING" in text:
        sys.exit(f"netlist: {schematic} uses a symbol that xschem can't find")
    return text


def clean_name(word):
    """A[3] becomes A_3, since bracketed names are fragile in ngspice probes."""
    return re.sub(r"\[(\d+)\]", r"_\1", word)


def joined(text):
    """Lines with their continuations (+, or *+ after the commented top .subckt) joined on."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if lines and (line.startswith("+") or line.startswith("*+") and lines[-1].startswith("**.subckt")):
            lines[-1] += " " + line.lstrip("*+").strip()
        else:
            lines.append(line)
    return lines


def with_wire_load(text, leaf, others=(), child=False, cwire="{cwire}"):
    """Each subcircuit gets cwire on its internal nets, and the leaf on its ports too.

    A child that is a leaf cell of its own (in others) is left out, since its own netlist defines it. A
    leaf that is itself such a child (child) leaves its ports to the parent, which loads them as its own
    local nets.
    """
    out, body, ports, name, skip = [], [], [], None, False
    for line in joined(text):
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if not line or line.startswith("*") or line.lower() == ".end":
            continue
        words = line.split()
        if skip:
            skip = words[0].lower() != ".ends"
            continue
        if words[0].lower() == ".subckt" and words[1] != leaf and words[1] in others:
            skip = True
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], [clean_name(w) for w in words[2:] if "=" not in w], []
            out.append(" ".join([".subckt", name, *ports, *[w for w in words[2:] if "=" in w]]))
            continue
        if words[0].lower() == ".ends":
            nets = []
            for element in body:
                parts = element.split()
                kind = parts[0][0].upper()
                count = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "M": 4, "N": 4}.get(kind)
                if kind == "X":
                    count = len([p for p in parts[1:] if "=" not in p]) - 1
                for net in parts[1:1 + (count or 0)]:
                    if net not in nets:
                        nets.append(net)
            top = leaf and name == leaf and not child
            loaded = [n for n in nets if not SUPPLY.match(n) and (top or n not in ports)]
            if top:
                loaded += [p for p in ports if p not in loaded and not SUPPLY.match(p)]
            ground = next((p for p in ports if re.fullmatch(r"(?i)vss", p)), "0")
            out += body
            out += [f"Cw_{re.sub(r'[^A-Za-z0-9_]', '_', n)} {n} {ground} {cwire}" for n in loaded]
            out.append(".ends")
            name = None
            continue
        if name is None:
            continue
        words = [clean_name(w) for w in words]
        if words[0][0] in "Mm" and KIT_DEVICE.fullmatch(words[5] if len(words) > 5 else ""):
            words[0] = "N" + words[0]
        if words[0][0] in "RrCcNn":
            words = [w for w in words if w.lower() != "m=1"]
        body.append(" ".join(words))
    return "\n".join(out) + "\n"


def for_netgen(text):
    """xschem's netlist with the top .subckt uncommented and comments dropped: devices as drawn."""
    lines = []
    for line in joined(text):
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line and not line.startswith("*") and line.lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n.end\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build/netlists")
    parser.add_argument("--cwire", default="{cwire}", help="wire load of every local net (default: the parameter)")
    parser.add_argument("--raw", action="store_true", help="xschem's netlist without wire loads, for netgen")
    args = parser.parse_args()
    if args.cwire != "{cwire}" and not re.fullmatch(r"\d+(\.\d+)?f", args.cwire):
        sys.exit(f"netlist: --cwire {args.cwire!r} is not a value in fF such as 0.3f")
    args.out.mkdir(parents=True, exist_ok=True)
    leaves = {path.stem for path in (ROOT / "cells").glob("*.sch")}
    placed = {name for path in (ROOT / "cells").glob("*.sch")
              for name in re.findall(r"(?m)^C \{(\w+)\.sym\}", path.read_text()) if name in leaves}
    with tempfile.TemporaryDirectory(prefix="xschem-") as folder:
        for schematic in args.schematics:
            write(schematic, Path(folder), args, leaves, placed)


def write(schematic, raw, args, leaves, placed):
    """One cell's netlist into args.out."""
    cell = schematic.stem
    if args.raw:
        header = f"* {cell}: generated by scripts/netlist.py --raw from {schematic.as_posix()}, do not edit\n"
        (args.out / f"{cell}.spice").write_text(header + for_netgen(xschem(schematic.resolve(), raw)))
        return
    text = with_wire_load(xschem(schematic.resolve(), raw), cell, leaves, cell in placed, args.cwire)
    if f".subckt {cell} " not in text and f".subckt {cell}\n" not in text:
        sys.exit(f"netlist: {schematic} gave no .subckt {cell}")
    loads = "" if args.cwire == "{cwire}" else f", wire load {args.cwire} on every local net"
    header = f"* {cell}: generated by scripts/netlist.py from {schematic.as_posix()}{loads}, do not edit\n"
    (args.out / f"{cell}.spice").write_text(header + text)


if __name__ == "__main__":
    main()
