import pytest

from vesra import flatten

GATES = """.subckt inv A Y VDD VSS nfn=1 nfp=1
M1 Y A VSS VSS nmos_rvt l=20n nfin={nfn}
M2 Y A VDD VDD pmos_rvt l=20n nfin=nfp
.ends
.subckt nand2 A B Y VDD VSS nfn=1 nfp=1
N1 Y A mid VSS nmos_rvt l=20n nfin={nfn}
N2 mid B VSS VSS nmos_rvt l=20n nfin={nfn}
N3 Y A VDD VDD pmos_rvt l=20n nfin={nfp}
N4 Y B VDD VDD pmos_rvt l=20n nfin={nfp}
C1 mid VSS {cwire}
.ends
.subckt cell VDD VSS A B C Q
x1 A B S VDD VSS nand2 nfn=3 nfp=2
x2 S Q VDD VSS inv nfn=4 nfp=5
NPASS T VDD S VSS nmos_rvt l=20n nfin=1
x3 T K VDD VSS inv
NKEEP S K VDD VDD pmos_rvt l=80n nfin=1
Cw_S S VSS {cwire}
.ends
.end
"""


def test_gates_expand_at_their_instance_sizes():
    flat = flatten.flatten(GATES, "cell")
    lines = flat.split("\n")
    assert lines[0] == ".subckt cell VDD VSS A B C Q"
    assert "Nx1_N1 S A x1/mid VSS nmos_rvt l=20n nfin=3" in lines
    assert "Nx1_N3 S A VDD VDD pmos_rvt l=20n nfin=2" in lines
    assert "Mx2_M1 Q S VSS VSS nmos_rvt l=20n nfin=4" in lines
    assert "Mx2_M2 Q S VDD VDD pmos_rvt l=20n nfin=5" in lines
    # an instance without sizes takes the gate's defaults
    assert "Mx3_M1 K T VSS VSS nmos_rvt l=20n nfin=1" in lines
    assert "Cx1_C1 x1/mid VSS {cwire}" in lines


def test_driving_group_finds_a_gate_inside_an_instance():
    flat = flatten.flatten(GATES, "cell")
    chosen, inputs, inner = flatten.driving_group(flat, "s")
    names = sorted(name for name, _, _, _ in chosen)
    # the NAND's four devices and its stack's capacitor, the pass gate and the keeper, but not the wire
    # on S itself, which the bench holds
    assert names == ["Cx1_C1", "NNKEEP", "NNPASS", "Nx1_N1", "Nx1_N2", "Nx1_N3", "Nx1_N4"]
    assert inputs == ["a", "b", "k", "t"]
    assert inner == ["x1/mid"]


def test_driving_group_of_a_plain_inverter_and_of_a_port():
    flat = flatten.flatten(GATES, "cell")
    chosen, inputs, inner = flatten.driving_group(flat, "Q")
    assert sorted(name for name, _, _, _ in chosen) == ["Mx2_M1", "Mx2_M2"]
    assert inputs == ["s"] and inner == []
    kinds = {name: (kind, terminals) for name, kind, terminals, _ in chosen}
    assert kinds["Mx2_M1"] == ("M", ["q", "s", "vss", "vss"])


def test_a_net_that_nothing_drives_fails():
    flat = flatten.flatten(GATES, "cell")
    with pytest.raises(flatten.NetlistError, match="no transistor"):
        flatten.driving_group(flat, "a")
    with pytest.raises(flatten.NetlistError, match="no element"):
        flatten.driving_group(flat, "nowhere")


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(flatten.NetlistError, match="no subcircuit"):
        flatten.flatten(GATES, "absent")
    with pytest.raises(flatten.NetlistError, match="does not define"):
        flatten.flatten(GATES.replace("inv nfn=4", "buf nfn=4"), "cell")
    with pytest.raises(flatten.NetlistError, match="does not exist"):
        flatten.flattened(tmp_path / "none.spice", "cell")
    with pytest.raises(flatten.NetlistError, match="cut short"):
        flatten.elements(".subckt cell A Y\nM1 Y A\n.ends\n")
    with pytest.raises(flatten.NetlistError, match="not a flat"):
        flatten.elements("M1 Y A VSS VSS nmos_rvt\n")


def test_flattened_reads_a_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(GATES)
    assert flatten.flattened(path, "cell") == flatten.flatten(GATES, "cell")


def test_a_subcircuit_defined_twice_the_same_way_is_read_once():
    gate = ".subckt inv A Y VDD VSS nfn=1 nfp=1\nM1 Y A VSS VSS nmos_rvt l=20n nfin={nfn}\n.ends\n"
    cell = ".subckt top VDD VSS A Y\nx1 A Y VDD VSS inv nfn=2\n.ends\n"
    library = flatten.subcircuits(gate + cell + gate)
    assert len(library["inv"][2]) == 1
    with pytest.raises(flatten.NetlistError):
        flatten.subcircuits(gate + cell + gate.replace("nfin={nfn}", "nfin=3"))
