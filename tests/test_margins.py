import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("margins", Path(__file__).resolve().parent.parent / "scripts/margins.py")
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

CSV = """row,where,value,unit,netlist
range_low,tt,2.4,GHz,schematic
range_low,ss,2.0,GHz,schematic
range_low,ff,2.7,GHz,schematic
glide_time,tt temp=-40,4.0,us,schematic
glide_time,tt temp=125,2.0,us,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margin_is_signed_to_the_nearer_limit():
    assert margins.margin(2.4, None, 3.0) == pytest.approx(0.6)
    assert margins.margin(3.5, None, 3.0) == pytest.approx(-0.5)
    assert margins.margin(7.0, 5.0, 15.0) == pytest.approx(2.0)
    assert margins.margin(14.0, 5.0, 15.0) == pytest.approx(1.0)
    with pytest.raises(margins.MarginError):
        margins.margin(1.0, None, None)


def test_the_worst_of_a_corners_settings_is_taken_in_either_order(tmp_path):
    found = margins.values(write(tmp_path, "a.csv", CSV))
    assert margins.worst(found, "glide_time", "tt", 1.5, None) == 2.0
    swapped = CSV.replace("temp=-40,4.0", "temp=-40,2.0").replace("temp=125,2.0", "temp=125,4.0")
    assert margins.worst(margins.values(write(tmp_path, "b.csv", swapped)), "glide_time", "tt", 1.5, None) == 2.0
    assert margins.worst(found, "glide_time", "ss", 1.5, None) is None


def test_a_halved_margin_is_marked_and_a_small_loss_is_not():
    assert margins.shrunk(2.4, 2.75, None, 3.0)          # 0.6 to 0.25
    assert not margins.shrunk(2.4, 2.6, None, 3.0)       # 0.6 to 0.4
    assert not margins.shrunk(7.0, 9.0, 5.0, 15.0)       # the margin grew


def test_table_carries_both_sets_and_a_miss(tmp_path):
    base = margins.values(write(tmp_path, "a.csv", CSV))
    doubled = margins.values(write(tmp_path, "b.csv", CSV.replace("ff,2.7", "ff,3.1")))
    text = margins.table([("range_low", "vco.fmin_ghz", None, 3.0, "GHz", False)], base, doubled, ("run A", "run B"))
    line = next(line for line in text.split("\n") if line.startswith("| range_low"))
    assert "| 2.7 (+0.3) | 3.1 (-0.1) missed * |" in line and "schematic" in line


@pytest.mark.parametrize("text", ["", "row,value\nrange_low,2\n", CSV.replace("2.4,GHz", "fast,GHz"),
                                  "row,where,value,unit,netlist\n"])
def test_missing_or_garbled_values_fail(tmp_path, text):
    with pytest.raises(margins.MarginError):
        margins.values(write(tmp_path, "bad.csv", text))
    with pytest.raises(margins.MarginError):
        margins.values(tmp_path / "none.csv")


def test_the_project_rows_are_read():
    spec = margins.rows(margins.ROOT / "signoff/vesra.limits.toml", margins.ROOT / "signoff/vesra.toml")
    names = [row[0] for row in spec]
    assert "range_low" in names and "divider_duty" in names and len(names) == len(set(names))


def test_a_later_run_replaces_only_its_own_rows(tmp_path):
    whole = write(tmp_path, "whole.csv", CSV)
    again = write(tmp_path, "again.csv", "row,where,value,unit,netlist\nrange_low,ss,2.2,GHz,schematic\n")
    found = margins.combined([whole, again])
    assert found[("range_low", "ss")] == [2.2] and found[("range_low", "tt")] == [2.4]
    assert margins.combined([again, whole])[("range_low", "ss")] == [2.0]
