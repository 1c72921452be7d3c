import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent.parent / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def model_log(folder, corner, skip=None, pm_ss=64.4):
    lines = ["model: something else = not a figure", "bw_mhz = 8.4"]
    for n, bw in zip(datasheet.NS, (6.0, 8.0, 11.0)):
        if n != skip:
            lines.append(f"datasheet {corner} N = {n}: vt_lo bw {bw - 1:.2f} MHz pm 67.6 deg, "
                         f"vmid bw {bw + 1:.2f} MHz pm {pm_ss if n == 16 else 68.0} deg, vt_hi bw {bw:.2f} MHz pm 67.5 deg")
    path = Path(folder) / "model" / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_figures_are_read_by_name_and_repeats_kept(tmp_path):
    (tmp_path / "command.log").write_text("noise: text\nbw_mhz = 8.4\nbw_mhz = 9.5\njitter_ps = 2.2258\n")
    found = datasheet.figures(tmp_path)
    assert found == {"bw_mhz": [8.4, 9.5], "jitter_ps": [2.2258]}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.one(found, "bw_mhz", "model")
    assert datasheet.one(found, "jitter_ps", "noise") == 2.2258


@pytest.mark.parametrize("text", ["", "jitter_ps = two\n"])
def test_a_log_without_readable_figures_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "nothing")


def test_nine_point_table_gives_range_and_least_margin(tmp_path):
    for corner in datasheet.CORNERS:
        model_log(tmp_path, corner, pm_ss=61.2 if corner == "ss" else 68.0)
    found = datasheet.dynamics(tmp_path)
    assert found[("tt", 16)]["vmid"] == (9.0, 68.0) and found[("ss", 16)]["vmid"] == (9.0, 61.2)
    table = datasheet.dynamics_table(found, "a run")
    row = next(line for line in table.split("\n") if line.startswith("| 16 |"))
    assert row == "| 16 | 7.00 to 9.00 MHz, 67.5° | 7.00 to 9.00 MHz, 61.2° | 7.00 to 9.00 MHz, 67.5° |"


def test_nine_point_table_needs_every_n(tmp_path):
    for corner in datasheet.CORNERS:
        model_log(tmp_path, corner, skip=20 if corner == "ff" else None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dynamics(tmp_path)


def test_a_garbled_datasheet_line_fails(tmp_path):
    for corner in datasheet.CORNERS:
        model_log(tmp_path, corner)
    path = tmp_path / "model" / "ss" / "command.log"
    path.write_text(path.read_text().replace("vmid bw", "vmid bandwidth", 1))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dynamics(tmp_path)
