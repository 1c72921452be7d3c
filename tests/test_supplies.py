import pytest

from vesra import spice, supplies

TOP = """* two blocks
.subckt top VDD VSS IN
+ OUT
Xa VDD VSS IN MID a_cell
Xb VDD VSS MID OUT b_cell
.ends top
"""


def test_each_block_gets_its_own_supply_pin():
    text, pins = supplies.split_supplies(TOP, "top")
    assert pins == {"Xa": "VDD_a", "Xb": "VDD_b"}
    lines = text.split("\n")
    assert lines[0] == ".subckt top_split VDD_a VDD_b VSS IN OUT"
    assert lines[1] == "Xa VDD_a VSS IN MID a_cell" and lines[2] == "Xb VDD_b VSS MID OUT b_cell"
    assert lines[-1] == ".ends top_split"


def test_the_product_top_splits_into_eleven_blocks():
    text, pins = supplies.split_supplies((spice.ROOT / "spice" / "vesra_pll.spice").read_text())
    assert len(pins) == 11 and pins["Xvco"] == "VDD_vco" and pins["Xwindow_mon"] == "VDD_window_mon"
    assert text.split("\n")[0].split()[1:4] == ["vesra_pll_split", "VDD_bias", "VDD_ref"]


@pytest.mark.parametrize("broken", [
    TOP.replace("Xb VDD VSS", "Xb VSS VDD"),
    TOP.replace(".ends top\n", ""),
    TOP.replace("top", "other"),
    TOP.replace("Xb VDD VSS MID OUT b_cell", "Rleak VDD VSS 1e9"),
])
def test_a_top_that_cannot_be_split_is_refused(broken):
    with pytest.raises(supplies.SupplyError):
        supplies.split_supplies(broken, "top")
