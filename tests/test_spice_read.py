import numpy as np
import pytest

from vesra import spice


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 0.1 0.7\n1e-12 0.2 0.6\n2e-12 0.3 0.5\n")
    waves = spice.read(path, ["v(a)", "v(b)"])
    assert waves["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert waves["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["v(b)"] == pytest.approx([0.7, 0.6, 0.5])


def test_repeated_time_points_are_dropped(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0\n1e-12 1\n1e-12 1\n2e-12 2\n")
    assert spice.read(path, ["v(a)"])["time"].size == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read(tmp_path / "none.dat", ["v(a)"])


def test_wrong_header_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read(write(tmp_path, "time v(a)\n0 0\n1 1\n"), ["v(a)", "v(b)"])


def test_garbled_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read(write(tmp_path, "time v(a)\n0 0\n1 x\n"), ["v(a)"])


def test_cut_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read(write(tmp_path, "time v(a)\n0 0\n1\n"), ["v(a)"])


def test_run_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        spice.run("x", "", ["v(a)"], 1e-9)


def test_temperature_of_a_run():
    spice.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", -40)
    with pytest.raises(spice.SpiceError):
        spice.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", -40)
    with pytest.raises(spice.SpiceError):
        spice.check_temperature("no analysis\n", 125)
