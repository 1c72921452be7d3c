import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("netlist", Path(__file__).resolve().parent.parent / "scripts/netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

RAW = """** sch_path: cells/cell.sch
**.subckt cell VDD VSS A
*+ Y
*.ipin A
MN1[1] Y A VSS VSS nmos_rvt l=20n
+ nfin=2 m=1
MN1[0] Y A VSS VSS nmos_rvt l=20n nfin=2 m=1
MP1 Y A MID VDD pmos_rvt l=20n nfin=2 m=1
MPU MID A VDD VDD pmos_rvt l=1u nfin=1 m=16
C1 MID VSS {1f*cfac} m=1
**.ends
.end
"""


def test_continuations_are_joined_and_devices_renamed():
    text = netlist.with_wire_load(RAW, "cell")
    assert ".subckt cell VDD VSS A Y" in text
    assert "NMN1_1 Y A VSS VSS nmos_rvt l=20n nfin=2" in text
    assert "NMP1 Y A MID VDD pmos_rvt l=20n nfin=2" in text
    assert "C1 MID VSS {1f*cfac}" in text and "m=1 " not in text and not text.count("m=1\n")


def test_a_unit_array_keeps_its_count():
    text = netlist.with_wire_load(RAW, "cell")
    assert "NMPU MID A VDD VDD pmos_rvt l=1u nfin=1 m=16" in text


def test_every_local_net_and_port_gets_wire_load_but_supplies_do_not():
    text = netlist.with_wire_load(RAW, "cell")
    loads = sorted(line.split()[1] for line in text.split("\n") if line.startswith("Cw_"))
    assert loads == ["A", "MID", "Y"]
    assert all(line.split()[2] == "VSS" and line.split()[3] == "{cwire}" for line in text.split("\n") if line.startswith("Cw_"))


def test_inner_subcircuit_ports_are_not_loaded_twice():
    raw = RAW.replace("**.ends\n.end\n", "**.ends\n.subckt unit IN OUT VSS\nMN2 OUT IN X VSS nmos_rvt l=20n nfin=1\n.ends\n")
    text = netlist.with_wire_load(raw, "cell")
    inner = text.split(".subckt unit")[1]
    assert [line.split()[1] for line in inner.split("\n") if line.startswith("Cw_")] == ["X"]


def test_a_child_that_is_a_leaf_of_its_own_is_left_out():
    raw = RAW.replace("**.ends\n.end\n", "**.ends\n.subckt unit IN OUT VSS\nMN2 OUT IN X VSS nmos_rvt l=20n nfin=1\n.ends\n"
                      ".subckt other IN VSS\nMN3 IN IN VSS VSS nmos_rvt l=20n nfin=1\n.ends\n")
    text = netlist.with_wire_load(raw, "cell", {"cell", "unit"})
    assert ".subckt unit" not in text and "MN2" not in text
    assert ".subckt cell" in text and ".subckt other" in text and "NMN3" in text
    assert text.count(".ends") == 2


def test_a_leaf_placed_in_another_leaf_leaves_its_ports_to_the_parent():
    text = netlist.with_wire_load(RAW, "cell", child=True)
    assert sorted(line.split()[1] for line in text.split("\n") if line.startswith("Cw_")) == ["MID"]


def test_a_set_with_its_own_wire_load_writes_the_value():
    text = netlist.with_wire_load(RAW, "cell", cwire="0.3f")
    loads = [line for line in text.split("\n") if line.startswith("Cw_")]
    assert len(loads) == 3 and all(line.split()[3] == "0.3f" for line in loads) and "{cwire}" not in text


def test_raw_netlist_keeps_devices_as_drawn_without_loads():
    text = netlist.for_netgen(RAW)
    assert text.startswith(".subckt cell VDD VSS A Y\n")
    assert "MN1[1] Y A VSS VSS nmos_rvt l=20n nfin=2 m=1" in text and "Cw_" not in text and text.endswith(".ends\n.end\n")
