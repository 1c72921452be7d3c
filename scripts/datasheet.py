#!/usr/bin/env python3
"""Loop dynamics, supply sensitivity, power by block, settling with the controller and the controller's
layout, from one signoff run's bench folders, written into doc/datasheet.md."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vesra import sections  # noqa: E402

DATASHEET = ROOT / "doc/datasheet.md"
CORNERS = ("tt", "ss", "ff")
NS = (12, 16, 20)
POINTS = ("vt_lo", "vmid", "vt_hi")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
DYNAMICS = re.compile(r"^datasheet (\w+) N = (\d+): " + ", ".join(
    rf"{point} bw ([0-9.]+) MHz pm ([0-9.]+) deg" for point in POINTS) + "$")
BLOCKS = {"bias": "bias_cgm", "ref": "ref_buffer", "pfd": "pfd_kikkert", "pump": "cp_steer and cp_buffer",
          "filter": "loop_filter", "mon": "vmon", "window": "lock_window", "window_mon": "vmon of the lock window",
          "vco": "v2i, ring, bank and receivers", "div": "div23 and div_out", "out": "out_buffer (20 fF load)"}


class DatasheetError(RuntimeError):
    pass


def log(folder):
    path = Path(folder) / "command.log"
    if not path.exists():
        raise DatasheetError(f"{path} does not exist")
    return path.read_text()


def figures(folder):
    """{name: [values]} from the 'name = value' lines that a bench printed into its log."""
    found = {}
    for line in log(folder).split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise DatasheetError(f"{folder}: figure {match[1]} reads {match[2]!r}") from None
    if not found:
        raise DatasheetError(f"{folder}: the log holds no figures")
    return found


def one(found, name, folder):
    values = found.get(name)
    if not values or len(values) != 1:
        raise DatasheetError(f"{folder}: {len(values or [])} values of {name}")
    return values[0]


def dynamics(spec):
    """{(corner, n): {point: (bw_mhz, pm_deg)}} from the model bench's datasheet lines at every corner."""
    found = {}
    for corner in CORNERS:
        for line in log(Path(spec) / "model" / corner).split("\n"):
            if line.startswith("datasheet "):
                match = DYNAMICS.match(line.strip())
                if not match or match[1] != corner:
                    raise DatasheetError(f"model {corner}: unread line {line!r}")
                numbers = [float(word) for word in match.groups()[2:]]
                found[(corner, int(match[2]))] = {point: (numbers[2 * k], numbers[2 * k + 1])
                                                  for k, point in enumerate(POINTS)}
        missing = [n for n in NS if (corner, n) not in found]
        if missing:
            raise DatasheetError(f"model {corner}: no datasheet line for N = {missing}")
    return found


def dynamics_table(found, run):
    lines = [f"Bandwidth (closed-loop -3 dB of the phase transfer) and phase margin from the model bench at each "
             f"corner ({run}), each at the three tuning points VT_LO, VMID and VT_HI of the N's band. A cell "
             "gives the bandwidth range in MHz and the least phase margin.", "",
             "| N | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in NS:
        cells = []
        for corner in CORNERS:
            points = found[(corner, n)].values()
            bws = [bw for bw, _ in points]
            cells.append(f"{min(bws):.2f} to {max(bws):.2f} MHz, {min(pm for _, pm in points):.1f}°")
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def supply_table(spec, run):
    lines = [f"Kvco and supply pushing from the vco bench, and the period jitter that a 10 mV sinusoidal supply "
             f"ripple would cause through the closed loop at N = 16, from the model bench ({run}).", "",
             "| Corner | Kvco (MHz/mV) | Pushing (MHz/mV of VDD) | Ripple at 1 MHz (ps) | 10 MHz (ps) | 100 MHz (ps) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        oscillator = figures(Path(spec) / "vco" / corner)
        model = figures(Path(spec) / "model" / corner)
        cells = [one(oscillator, "kvco_mhz_per_mv", f"vco {corner}"), one(oscillator, "pushing_mhz_per_mv", f"vco {corner}")]
        cells += [one(model, f"ripple_jitter_{f}mhz_ps", f"model {corner}") for f in (1, 10, 100)]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3g}" for value in cells) + " |")
    return "\n".join(lines)


def power_table(spec, run):
    columns = {}
    for corner in CORNERS:
        found = figures(Path(spec) / "cycles" / corner)
        columns[corner] = {block: one(found, f"power_{block}_uw", f"cycles {corner}") for block in BLOCKS}
        columns[corner]["total"] = one(found, "power_mw", f"cycles {corner}") * 1e3
    lines = [f"Supply power by block at 5.0 GHz (N = 20) over ten reference cycles in lock, from the cycles bench "
             f"({run}, schematic). Each block's VDD pin is fed through its own ammeter in a copy of the top "
             "level; the total is the supply's own current, which also feeds the bench's control levels.", "",
             "| Block | Cells | " + " | ".join(f"{c} (uW)" for c in CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for block, cells in BLOCKS.items():
        lines.append(f"| {block} | {cells} | " + " | ".join(f"{columns[c][block]:.1f}" for c in CORNERS) + " |")
    lines.append("| sum of blocks | | " + " | ".join(f"{sum(columns[c][b] for b in BLOCKS):.1f}" for c in CORNERS) + " |")
    lines.append("| supply | | " + " | ".join(f"{columns[c]['total']:.1f}" for c in CORNERS) + " |")
    return "\n".join(lines)


def settle_table(spec, run):
    names = {"locked": "loop locked and held", "ctrl_locked": "controller's STATUS.locked",
             "ctrl_locked_ns": "STATUS.locked set (ns after the release)", "settle_ns": "settled (ns after the release)",
             "band_changes": "band changes", "unknown_outputs": "unknown controller outputs"}
    found = {corner: figures(Path(spec) / "settle" / corner) for corner in CORNERS}
    lines = [f"The settling run with the controller in d_cosim ({run}): transistor detector, pump, filter, "
             "bias, monitor and lock window, behavioural oscillator and divider fitted at the corner. The bench "
             "writes the band through the register port, and the divider obeys DIV_RSTB.", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label in names.items():
        lines.append(f"| {label} | " + " | ".join(f"{one(found[c], name, f'settle {c}'):.4g}" for c in CORNERS) + " |")
    return "\n".join(lines)


def flow_table(spec, run):
    folder = Path(spec) / "flow" / "tt"
    found = figures(folder)
    names = {"route_violations": "violations after detailed routing", "setup_slack_slow_ns": "setup slack, slow (ns)",
             "hold_slack_slow_ns": "hold slack, slow (ns)", "setup_slack_fast_ns": "setup slack, fast (ns)",
             "hold_slack_fast_ns": "hold slack, fast (ns)"}
    lines = [f"The controller through the stock OpenROAD flow for ASAP7 ({run}), timed one corner at a time with "
             "a 5 % derate.", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {label} | {one(found, name, 'flow'):.4g} |" for name, label in names.items()]
    for name in sorted(found):
        if name not in names and len(found[name]) == 1:
            lines.append(f"| {name} | {found[name][0]:.4g} |")
    return "\n".join(lines)


PARTS = {"dynamics": lambda spec, run: dynamics_table(dynamics(spec), run), "supply": supply_table,
         "power": power_table, "settle": settle_table, "flow": flow_table}


def begin(part):
    return f"<!-- {part}: written by scripts/datasheet.py, do not edit -->"


def end(part):
    return f"<!-- end of {part} -->"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="a signoff run's spec folder (build/signoff/vesra/spec)")
    parser.add_argument("--run", required=True, help="how the datasheet names the run")
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=list(PARTS))
    args = parser.parse_args()
    text = DATASHEET.read_text()
    for part in args.parts:
        section = "\n".join([begin(part), "", PARTS[part](args.spec, args.run), "", end(part)])
        text = sections.replaced(text, begin(part), end(part), section)
    DATASHEET.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, sections.SectionError) as error:
        sys.exit(f"datasheet: {error}")
