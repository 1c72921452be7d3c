"""Each leaf cell, as drawn now, is the circuit it was before the redraw: netgen finds the same devices,
sizes and connections in its netlist as in tests/cases/cells_before."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vesra.flatten import NetlistError, flattened

ROOT = Path(__file__).resolve().parent.parent
BEFORE = ROOT / "tests/cases/cells_before"
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
KIT_DEVICES = [f"{kind}mos_{flavour}" for kind in "np" for flavour in ("rvt", "lvt", "slvt", "sram")]

# Sizes compare exactly, and parallel devices are never merged into one of more fins, so a split or merged
# device is a change. netgen still reads identical parallel devices as one device with their count as m.
# netgen goes on past an error in a setup file, so compare() fails when the log reports one.
SETUP = """
foreach model {%s} {
  foreach circuit {-circuit1 -circuit2} {
    if {[lsearch [cells list -all $circuit] $model] >= 0} {
      permute "$circuit $model" drain source
      property "$circuit $model" parallel none
      property "$circuit $model" series none
      property "$circuit $model" tolerance {nfin 0} {l 0}
    }
  }
}
""" % " ".join(KIT_DEVICES)


class CompareError(RuntimeError):
    pass


def raw_netlist(schematic, folder):
    """xschem's netlist of a schematic, as scripts/netlist.py --raw writes it."""
    done = subprocess.run([sys.executable, str(ROOT / "scripts/netlist.py"), "--raw", "--out", str(folder), str(schematic)],
                          capture_output=True, text=True, cwd=ROOT)
    out = Path(folder) / (Path(schematic).stem + ".spice")
    if done.returncode != 0 or not out.exists():
        raise CompareError(f"netlisting {schematic} failed: {done.stderr.strip()[:300]}")
    return out


def passives(path):
    """Sorted (kind, value) of every resistor, capacitor and inductor, since netgen does not compare
    values written as expressions."""
    found = []
    for line in Path(path).read_text().split("\n"):
        words = [word for word in line.split() if word.lower() != "m=1"]
        if len(words) >= 4 and words[0][0].upper() in "RCL":
            found.append((words[0][0].upper(), " ".join(words[3:])))
    return sorted(found)


def compare(cell, before, after, folder):
    """netgen's verdict on two netlists of one cell: None when they match, else the reason."""
    if shutil.which("netgen") is None:
        raise CompareError("netgen is not on PATH")
    for path in (before, after):
        if not Path(path).exists():
            raise CompareError(f"{path} does not exist")
    folder = Path(folder)
    (folder / "setup.tcl").write_text(SETUP)
    # netgen flattens gate instances itself but keeps each parameter's default, so it would read every
    # gate at its default size
    try:
        (folder / "before.spice").write_text(flattened(before, cell))
        (folder / "after.spice").write_text(flattened(after, cell))
    except NetlistError as error:
        raise CompareError(str(error)) from None
    before, after = folder / "before.spice", folder / "after.spice"
    report = folder / f"{cell}.out"
    report.unlink(missing_ok=True)
    done = subprocess.run(["netgen", "-batch", "lvs", f"{before.name} {cell}", f"{after.name} {cell}", "setup.tcl", report.name],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    if "errors reading the setup file" in done.stdout + done.stderr:
        raise CompareError(f"netgen could not read the comparison setup: {(done.stdout + done.stderr).strip()[-300:]}")
    if not report.exists():
        raise CompareError(f"netgen wrote no report for {cell}")
    text = report.read_text()
    finals = [line for line in text.split("\n") if line.startswith("Final result:")]
    if not finals:
        raise CompareError(f"netgen's report for {cell} has no final result")
    if finals[-1].strip() != "Final result: Circuits match uniquely.":
        return finals[-1].strip()
    if passives(before) != passives(after):
        return f"passive values differ: {passives(before)} against {passives(after)}"
    if "Property errors were found" in text:
        return "property errors: " + " ".join(line.strip() for line in text.split("\n") if "circuit1:" in line)[:300]
    return None


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_the_circuit_it_was_before_the_redraw(cell, tmp_path):
    after = raw_netlist(ROOT / "cells" / f"{cell}.sch", tmp_path)
    assert compare(cell, BEFORE / f"{cell}.spice", after, tmp_path) is None


# The comparison itself, on a netlist with a known answer

CELL = """.subckt pair VDD VSS A Y
C1 B VSS {2p*cfac} m=1
M1 B A VSS VSS nmos_rvt l=20n nfin=2
M2 B A VDD VDD pmos_rvt l=20n nfin=3
M3 Y B VSS VSS nmos_rvt l=20n nfin=4
M4 Y B VDD VDD pmos_rvt l=20n nfin=4
.ends
.end
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_renamed_nets_and_reordered_devices_match(tmp_path):
    renamed = CELL.replace(" B ", " mid ").replace("M3 Y", "M9 Y")
    lines = renamed.split("\n")
    reordered = "\n".join([lines[0], *reversed(lines[1:6]), *lines[6:]])
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", reordered), tmp_path) is None


@pytest.mark.parametrize("change", [
    ("nfin=3", "nfin=6"),                                  # a size doubled
    ("l=20n nfin=2", "l=40n nfin=2"),                      # a length doubled
    ("M3 Y B VSS", "M3 B Y VSS"),                          # drain and gate swapped
    ("pmos_rvt l=20n nfin=3", "pmos_lvt l=20n nfin=3"),    # another flavour
    ("{2p*cfac}", "{4p*cfac}"),                            # a capacitor doubled
    ("M4 Y B VDD VDD pmos_rvt l=20n nfin=4\n",
     "M4 Y B VDD VDD pmos_rvt l=20n nfin=2\nM5 Y B VDD VDD pmos_rvt l=20n nfin=2\n"),  # one device split in two
])
def test_a_changed_circuit_does_not_match(change, tmp_path):
    changed = CELL.replace(*change)
    assert changed != CELL
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", changed), tmp_path) is not None


def test_a_unit_array_matches_one_line_of_that_count(tmp_path):
    units = CELL.replace("M3 Y B VSS VSS nmos_rvt l=20n nfin=4\n",
                         "".join(f"M3_{i} Y B VSS VSS nmos_rvt l=20n nfin=1\n" for i in range(4)))
    one_line = CELL.replace("M3 Y B VSS VSS nmos_rvt l=20n nfin=4", "M3 Y B VSS VSS nmos_rvt l=20n nfin=1 m=4")
    assert compare("pair", write(tmp_path, "a.spice", units), write(tmp_path, "b.spice", one_line), tmp_path) is None
    short = one_line.replace("m=4", "m=3")
    assert compare("pair", write(tmp_path, "a.spice", units), write(tmp_path, "b.spice", short), tmp_path) is not None
    # four fins in one device are not four parallel devices
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", one_line), tmp_path) is not None


GATES = """.subckt inv A Y VDD VSS nfn=1 nfp=1
M1 Y A VSS VSS nmos_rvt l=20n nfin={nfn}
M2 Y A VDD VDD pmos_rvt l=20n nfin=nfp
.ends
.subckt pair VDD VSS A Y
C1 B VSS {2p*cfac} m=1
x1 A B VDD VSS inv nfn=2 nfp=3
x2 B Y VDD VSS inv nfn=4 nfp=4
.ends
.end
"""


def test_gates_placed_as_symbols_match_at_their_instance_sizes(tmp_path):
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", GATES), tmp_path) is None
    resized = GATES.replace("nfn=4 nfp=4", "nfn=4 nfp=2")
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", resized), tmp_path) is not None
    defaulted = GATES.replace("inv nfn=2 nfp=3", "inv nfp=3")
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", defaulted), tmp_path) is not None


def test_source_and_drain_may_be_swapped(tmp_path):
    swapped = CELL.replace("M2 B A VDD VDD", "M2 VDD A B VDD")
    assert compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", swapped), tmp_path) is None


def test_a_setup_that_netgen_can_not_read_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "SETUP", "no_such_command\n")
    with pytest.raises(CompareError, match="setup"):
        compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", CELL), tmp_path)


def test_a_missing_netlist_or_garbled_report_fails(tmp_path):
    with pytest.raises(CompareError):
        compare("pair", write(tmp_path, "a.spice", CELL), tmp_path / "none.spice", tmp_path)
    with pytest.raises(CompareError):
        compare("pair", write(tmp_path, "a.spice", CELL), write(tmp_path, "b.spice", "* nothing\n"), tmp_path)
