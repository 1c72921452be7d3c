#!/usr/bin/env python3
"""Every row's figure and margin at each corner on two netlist sets, from two signoff runs' values.csv,
written into doc/datasheet.md."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vesra import sections  # noqa: E402
DATASHEET = ROOT / "doc/datasheet.md"
BEGIN = "<!-- margins: written by scripts/margins.py, do not edit -->"
END = "<!-- end of margins -->"
CORNERS = ("tt", "ss", "ff")
# where a bench's figures come from, where that is not the transistor schematics alone
SOURCES = {"model": "model", "ramp": "model with the RTL", "noise": "estimate", "logic": "RTL and model",
           "settle": "schematic, behavioural oscillator and divider", "flow": "flow"}


class MarginError(RuntimeError):
    pass


def rows(*configurations):
    """[(name, figure, min, max, unit, stretch)] of every [[spec]] row with a figure, in file order."""
    found = []
    for path in configurations:
        for entry in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "figure" in entry:
                found.append((entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                              entry.get("unit", ""), bool(entry.get("stretch"))))
    if not found:
        raise MarginError("no [[spec]] rows with a figure")
    return found


def margin(value, low, high):
    """Distance to the nearer limit, positive when the value is inside."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise MarginError("a row needs min or max")
    return min(distances)


def values(path):
    """{(row, corner): [values]} from a values.csv, a corner's values taken over its every 'at' setting."""
    path = Path(path)
    if not path.exists():
        raise MarginError(f"{path} does not exist")
    found = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} has no row, where and value columns")
        for line in reader:
            if not line["value"]:
                continue
            corner = line["where"].split()[0] if line["where"] else ""
            try:
                found.setdefault((line["row"], corner), []).append(float(line["value"]))
            except ValueError:
                raise MarginError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
    if not found:
        raise MarginError(f"{path} holds no values")
    return found


def combined(paths):
    """values() of several files, a later file's row at a corner replacing an earlier one's, so that a
    bench run again alone takes the place of its figures in the whole run."""
    found = {}
    for path in paths:
        found.update(values(path))
    return found


def worst(found, name, corner, low, high):
    """The value nearest its limit at a corner, or None where the row was not measured there."""
    numbers = found.get((name, corner))
    return None if not numbers else min(numbers, key=lambda v: margin(v, low, high))


def cell(value, low, high):
    if value is None:
        return "–"
    room = margin(value, low, high)
    return f"{value:.4g} ({room:+.3g})" + ("" if room >= 0 else " missed")


def shrunk(base, doubled, low, high):
    """True where the margin with doubled wire loads is less than half the margin with the estimated ones."""
    if base is None or doubled is None:
        return False
    before, after = margin(base, low, high), margin(doubled, low, high)
    return before > 0 and after < before / 2


def table(spec, base, doubled, names):
    lines = [BEGIN, "",
             f"Figures as value (margin to the nearer limit, in the row's unit) at each corner, from {names[0]} "
             f"(0.15 fF on every local net) and {names[1]} (0.3 fF). A figure marked * has lost more than half "
             "its margin with the doubled loads.",
             "",
             "| Row | Limit | Unit | Source | " + " | ".join(f"{c} 0.15 fF | {c} 0.3 fF" for c in CORNERS) + " |",
             "|---|---|---|---|" + "---|---|" * len(CORNERS)]
    for name, figure, low, high, unit, stretch in spec:
        limit = " and ".join(([] if low is None else [f"at least {low:g}"]) + ([] if high is None else [f"at most {high:g}"]))
        source = SOURCES.get(figure.split(".")[0], "schematic")
        cells = []
        for corner in CORNERS:
            one, two = worst(base, name, corner, low, high), worst(doubled, name, corner, low, high)
            cells += [cell(one, low, high), cell(two, low, high) + " *" * shrunk(one, two, low, high)]
        lines.append(f"| {name}{' (stretch)' * stretch} | {limit} | {unit} | {source} | " + " | ".join(cells) + " |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", type=Path, nargs="+", required=True,
                        help="values.csv of the runs on the 0.15 fF set, later ones replacing earlier ones")
    parser.add_argument("--doubled", type=Path, nargs="+", required=True, help="the same on the 0.3 fF set")
    parser.add_argument("--names", nargs=2, default=("the CI run", "the wire-load run"),
                        help="how the datasheet names the two runs")
    args = parser.parse_args()
    spec = rows(ROOT / "signoff/vesra.limits.toml", ROOT / "signoff/vesra.toml")
    section = table(spec, combined(args.base), combined(args.doubled), args.names)
    DATASHEET.write_text(sections.replaced(DATASHEET.read_text(), BEGIN, END, section))


if __name__ == "__main__":
    try:
        main()
    except (MarginError, sections.SectionError) as error:
        sys.exit(f"margins: {error}")
