"""The gate library in cells/gates: each gate, placed at its own sizes, is the transistor circuit it names."""

import re
from pathlib import Path

import pytest

from tests.test_redraw import CompareError, compare, raw_netlist

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "cells/gates"
CASES = ROOT / "tests/cases"

# Each gate written out flat at nfn=2 nfp=3 (inv also at l=40n), stacks in the order the gate must keep.
# Pins: inputs A to E, then Y, VDD, VSS.
FLAT = {
    "inv": """
M1 Y A VDD VDD pmos_rvt l=40n nfin=3
M2 Y A VSS VSS nmos_rvt l=40n nfin=2
""",
    "nand2": """
M1 Y A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B VDD VDD pmos_rvt l=20n nfin=3
M3 Y A n1 VSS nmos_rvt l=20n nfin=2
M4 n1 B VSS VSS nmos_rvt l=20n nfin=2
""",
    "nand3": """
M1 Y A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B VDD VDD pmos_rvt l=20n nfin=3
M3 Y C VDD VDD pmos_rvt l=20n nfin=3
M4 Y A n1 VSS nmos_rvt l=20n nfin=2
M5 n1 B n2 VSS nmos_rvt l=20n nfin=2
M6 n2 C VSS VSS nmos_rvt l=20n nfin=2
""",
    "nand4": """
M1 Y A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B VDD VDD pmos_rvt l=20n nfin=3
M3 Y C VDD VDD pmos_rvt l=20n nfin=3
M4 Y D VDD VDD pmos_rvt l=20n nfin=3
M5 Y A n1 VSS nmos_rvt l=20n nfin=2
M6 n1 B n2 VSS nmos_rvt l=20n nfin=2
M7 n2 C n3 VSS nmos_rvt l=20n nfin=2
M8 n3 D VSS VSS nmos_rvt l=20n nfin=2
""",
    "nand5": """
M1 Y A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B VDD VDD pmos_rvt l=20n nfin=3
M3 Y C VDD VDD pmos_rvt l=20n nfin=3
M4 Y D VDD VDD pmos_rvt l=20n nfin=3
M5 Y E VDD VDD pmos_rvt l=20n nfin=3
M6 Y A n1 VSS nmos_rvt l=20n nfin=2
M7 n1 B n2 VSS nmos_rvt l=20n nfin=2
M8 n2 C n3 VSS nmos_rvt l=20n nfin=2
M9 n3 D n4 VSS nmos_rvt l=20n nfin=2
M10 n4 E VSS VSS nmos_rvt l=20n nfin=2
""",
    "nor2": """
M1 p1 A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B p1 VDD pmos_rvt l=20n nfin=3
M3 Y A VSS VSS nmos_rvt l=20n nfin=2
M4 Y B VSS VSS nmos_rvt l=20n nfin=2
""",
    "aoi21": """
M1 p1 A VDD VDD pmos_rvt l=20n nfin=3
M2 p1 B VDD VDD pmos_rvt l=20n nfin=3
M3 Y C p1 VDD pmos_rvt l=20n nfin=3
M4 Y A n1 VSS nmos_rvt l=20n nfin=2
M5 n1 B VSS VSS nmos_rvt l=20n nfin=2
M6 Y C VSS VSS nmos_rvt l=20n nfin=2
""",
    "aoi21_ctop": """
M1 p1 C VDD VDD pmos_rvt l=20n nfin=3
M2 Y A p1 VDD pmos_rvt l=20n nfin=3
M3 Y B p1 VDD pmos_rvt l=20n nfin=3
M4 Y A n1 VSS nmos_rvt l=20n nfin=2
M5 n1 B VSS VSS nmos_rvt l=20n nfin=2
M6 Y C VSS VSS nmos_rvt l=20n nfin=2
""",
    "oai31": """
M1 p1 A VDD VDD pmos_rvt l=20n nfin=3
M2 p2 B p1 VDD pmos_rvt l=20n nfin=3
M3 Y C p2 VDD pmos_rvt l=20n nfin=3
M4 Y D VDD VDD pmos_rvt l=20n nfin=3
M5 Y D n1 VSS nmos_rvt l=20n nfin=2
M6 n1 A VSS VSS nmos_rvt l=20n nfin=2
M7 n1 B VSS VSS nmos_rvt l=20n nfin=2
M8 n1 C VSS VSS nmos_rvt l=20n nfin=2
""",
    "oai311": """
M1 p1 A VDD VDD pmos_rvt l=20n nfin=3
M2 p2 B p1 VDD pmos_rvt l=20n nfin=3
M3 Y C p2 VDD pmos_rvt l=20n nfin=3
M4 Y D VDD VDD pmos_rvt l=20n nfin=3
M5 Y E VDD VDD pmos_rvt l=20n nfin=3
M6 Y D n1 VSS nmos_rvt l=20n nfin=2
M7 n1 E n2 VSS nmos_rvt l=20n nfin=2
M8 n2 A VSS VSS nmos_rvt l=20n nfin=2
M9 n2 B VSS VSS nmos_rvt l=20n nfin=2
M10 n2 C VSS VSS nmos_rvt l=20n nfin=2
""",
    "oai2111": """
M1 p1 A VDD VDD pmos_rvt l=20n nfin=3
M2 Y B p1 VDD pmos_rvt l=20n nfin=3
M3 Y C VDD VDD pmos_rvt l=20n nfin=3
M4 Y D VDD VDD pmos_rvt l=20n nfin=3
M5 Y E VDD VDD pmos_rvt l=20n nfin=3
M6 Y C n1 VSS nmos_rvt l=20n nfin=2
M7 n1 D n2 VSS nmos_rvt l=20n nfin=2
M8 n2 E n3 VSS nmos_rvt l=20n nfin=2
M9 n3 A VSS VSS nmos_rvt l=20n nfin=2
M10 n3 B VSS VSS nmos_rvt l=20n nfin=2
""",
    "aoai222": """
M1 p1 B VDD VDD pmos_rvt l=20n nfin=3
M2 p1 C VDD VDD pmos_rvt l=20n nfin=3
M3 p2 D p1 VDD pmos_rvt l=20n nfin=3
M4 p2 E p1 VDD pmos_rvt l=20n nfin=3
M5 Y D p2 VDD pmos_rvt l=20n nfin=3
M6 Y B p2 VDD pmos_rvt l=20n nfin=3
M7 Y A VDD VDD pmos_rvt l=20n nfin=3
M8 Y A n1 VSS nmos_rvt l=20n nfin=2
M9 n1 B n2 VSS nmos_rvt l=20n nfin=2
M10 n2 C VSS VSS nmos_rvt l=20n nfin=2
M11 n1 D n3 VSS nmos_rvt l=20n nfin=2
M12 n3 E VSS VSS nmos_rvt l=20n nfin=2
M13 n1 D n4 VSS nmos_rvt l=20n nfin=2
M14 n4 B VSS VSS nmos_rvt l=20n nfin=2
""",
    "aoai222_dbtop": """
M1 p1 D VDD VDD pmos_rvt l=20n nfin=3
M2 p1 B VDD VDD pmos_rvt l=20n nfin=3
M3 p2 B p1 VDD pmos_rvt l=20n nfin=3
M4 p2 C p1 VDD pmos_rvt l=20n nfin=3
M5 Y D p2 VDD pmos_rvt l=20n nfin=3
M6 Y E p2 VDD pmos_rvt l=20n nfin=3
M7 Y A VDD VDD pmos_rvt l=20n nfin=3
M8 Y A n1 VSS nmos_rvt l=20n nfin=2
M9 n1 B n2 VSS nmos_rvt l=20n nfin=2
M10 n2 C VSS VSS nmos_rvt l=20n nfin=2
M11 n1 D n3 VSS nmos_rvt l=20n nfin=2
M12 n3 E VSS VSS nmos_rvt l=20n nfin=2
M13 n1 D n4 VSS nmos_rvt l=20n nfin=2
M14 n4 B VSS VSS nmos_rvt l=20n nfin=2
""",
    "tgate": """
M1 Y C A VDD pmos_rvt l=20n nfin=3
M2 Y B A VSS nmos_rvt l=20n nfin=2
""",
}
NAMES = sorted(path.stem for path in GATES.glob("*.sch"))


def gate_ports(name):
    """Pin names of a gate's symbol, in the order of its subcircuit."""
    return re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=", (GATES / f"{name}.sym").read_text())


def placed(name, gate_netlist):
    """A cell that places the gate once at nfn=2 nfp=3, with the gate's own subcircuit after it."""
    ports = gate_ports(name)
    sizes = "nfn=2 nfp=3" + (" l=40n" if name == "inv" else "")
    gate = Path(gate_netlist).read_text()
    return "\n".join([f".subckt cell {' '.join(ports)}", f"x1 {' '.join(ports)} {name} {sizes}", ".ends", gate])


def flat(name, body):
    return f".subckt cell {' '.join(gate_ports(name))}\n{body.strip()}\n.ends\n.end\n"


def test_every_gate_has_a_flat_circuit_and_a_symbol():
    assert NAMES == sorted(FLAT)
    for name in NAMES:
        ports = gate_ports(name)
        inputs = ports[:-3]
        assert ports[-3:] == ["Y", "VDD", "VSS"], name
        assert inputs == list("ABCDE"[:len(inputs)]), name


@pytest.mark.parametrize("name", NAMES)
def test_gate_is_its_flat_circuit(name, tmp_path):
    gate = raw_netlist(GATES / f"{name}.sch", tmp_path)
    after = tmp_path / "placed.spice"
    after.write_text(placed(name, gate))
    before = tmp_path / "flat.spice"
    before.write_text(flat(name, FLAT[name]))
    assert compare("cell", before, after, tmp_path) is None


def test_two_gates_at_their_own_sizes_match_the_circuit_written_flat(tmp_path):
    after = raw_netlist(CASES / "gate_pair.sch", tmp_path)
    assert compare("gate_pair", CASES / "gate_pair.spice", after, tmp_path) is None


@pytest.mark.parametrize("change", [
    ("M10 Y mid n3 VSS nmos_rvt l=20n nfin=1\nM11 n3 A n4", "M10 Y A n3 VSS nmos_rvt l=20n nfin=1\nM11 n3 mid n4"),  # stack swapped
    ("M4 mid A n1 VSS nmos_rvt l=20n nfin=3", "M4 mid A n1 VSS nmos_rvt l=20n nfin=1"),                          # sizes of x2
    ("M7 Y mid VDD VDD pmos_rvt l=20n nfin=4", "M7 Y mid VDD VDD pmos_rvt l=20n nfin=2"),                        # sizes of x1
])
def test_the_pair_fails_against_a_changed_flat_circuit(change, tmp_path):
    text = (CASES / "gate_pair.spice").read_text()
    changed = text.replace(*change)
    assert changed != text
    reference = tmp_path / "changed.spice"
    reference.write_text(changed)
    after = raw_netlist(CASES / "gate_pair.sch", tmp_path)
    assert compare("gate_pair", reference, after, tmp_path) is not None


def test_a_gate_with_the_wrong_stack_order_fails(tmp_path):
    gate = raw_netlist(GATES / "aoai222.sch", tmp_path)
    after = tmp_path / "placed.spice"
    after.write_text(placed("aoai222", gate))
    before = tmp_path / "flat.spice"
    before.write_text(flat("aoai222", FLAT["aoai222_dbtop"]))
    assert compare("cell", before, after, tmp_path) is not None


def test_a_missing_gate_netlist_fails(tmp_path):
    with pytest.raises(CompareError):
        raw_netlist(GATES / "none.sch", tmp_path)
