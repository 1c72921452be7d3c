"""Run ngspice decks for the command benches, inside signoff's run folder."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open input file|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find")


class SpiceError(RuntimeError):
    pass


def environment():
    """The header, netlist and folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SpiceError(f"{missing} is not set: run the bench through signoff sim or signoff run") from None


def levels(*names):
    """.include lines for the hand-written SPICE levels."""
    return "\n".join(f".include {ROOT / 'spice' / (name + '.spice')}" for name in names)


def run(name, body, signals, stop, folder=None, step=None, largest=None, temp=None, digital=(), hold=None):
    """Run one transient and return {signal: samples} with 'time' added.

    body holds the circuit and its sources; the .control part is written here. step is the first and
    printing step, largest the longest internal step. temp (deg C) replaces the corner's temperature
    where given. The XSPICE event nodes named in digital are written to NAME.vcd in the folder. The run
    fails unless it reaches its stop time and every signal comes back.

    hold is (time, signal, level, since): the run pauses at that time and goes on to stop only if the
    signal, one of signals, has been above level between since and then. Otherwise the waves end at the
    pause.
    """
    header, netlist, place = environment()
    folder = Path(folder or place)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    vcd = folder / f"{name}.vcd"
    vcd.unlink(missing_ok=True)
    step = step or stop / 20000
    deck = "\n".join([
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *([] if temp is None else [f"option temp={temp:g}"]),
        *([] if hold is None else [f"stop when time > {hold[0]:.6g}"]),
        f"tran {step:.6g} {stop:.6g}" + (f" 0 {largest:.6g}" if largest else ""),
        *([] if hold is None else [f"meas tran held_peak max {hold[1]} from={hold[3]:.6g} to={hold[0]:.6g}",
                                   f"if held_peak > {hold[2]:.6g}", "delete all", "resume", "end"]),
        f"wrdata {data} " + " ".join(signals),
        *([f"eprvcd {' '.join(digital)} > {vcd}"] if digital else []),
        ".endc",
        ".end",
    ])
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SpiceError(f"{name}: ngspice failed ({found[0] if found else 'exit code ' + str(done.returncode)}); see {folder / (name + '.log')}")
    if temp is not None:
        check_temperature(log, temp, name)
    waves = read(data, signals)
    if hold is not None and hold[0] <= waves["time"][-1] < stop * 0.999:
        since = waves["time"] >= hold[3]
        if waves[hold[1]][since].max() <= hold[2]:
            return waves
    if waves["time"][-1] < stop * 0.999:
        raise SpiceError(f"{name}: the run stopped at {waves['time'][-1]:g} s, before {stop:g} s")
    return waves


def check_temperature(log, temp, name="run"):
    """Every analysis in the log ran at temp, and there was one."""
    found = [float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log)]
    if not found or any(abs(value - float(temp)) > 1e-6 for value in found):
        raise SpiceError(f"{name}: ran at {found or 'no reported temperature'}, not {float(temp):g} C")


def read(path, signals):
    """Read a wrdata file written with one time column and vector names."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time" or len(names) != len(signals) + 1:
        raise SpiceError(f"{path}: header {lines[0][:80]!r} does not list time and {len(signals)} signals")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path}: a line is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 2:
        raise SpiceError(f"{path}: the table is cut short")
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    table = table[keep]
    waves = {"time": table[:, 0]}
    waves.update({signal: table[:, i + 1] for i, signal in enumerate(signals)})
    return waves


def stopped_short(error):
    """Whether a SpiceError is the simulator's timestep-too-small stop, which a shorter step may get past."""
    return "timestep too small" in str(error).lower()


def run_or_retry(name, body, signals, stop, step, largest, safe):
    """run at the longest step `largest`, and again at each step in `safe` (one step or several, longest
    first) while a run stops with a timestep too small."""
    steps = [largest, *(safe if isinstance(safe, (tuple, list)) else [safe])]
    for tried, following in zip(steps, [*steps[1:], None]):
        try:
            return run(name, body, signals, stop, step=step, largest=tried)
        except SpiceError as error:
            if following is None or not stopped_short(error):
                raise
            # signoff takes the simulator's failure text in a bench's output for a failed bench, so it is not echoed
            print(f"{name}: the {tried * 1e12:g} ps run stopped short, run again with {following * 1e12:g} ps steps",
                  file=sys.stderr)
