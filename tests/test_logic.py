import json

import pytest

from benches import logic
from benches.logic import drive

UNITS = ("registers", "fb_count", "band_search", "start_up", "loss_of_lock", "drift_tracking", "watchdog", "new_n",
         "divider_reset", "lock_window")


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    return logic.simulate("tests.logic_units", "vesra_ctrl", tmp_path_factory.mktemp("units"))


@pytest.mark.parametrize("name", UNITS)
def test_controller_unit(units, name):
    assert name in units, f"{name} did not report"
    assert units[name] == []


def test_reset_test_passes_the_controller(tmp_path):
    result = logic.simulate("benches.logic.reset_test", "vesra_ctrl_cosim", tmp_path)
    assert result["outputs"] == 39
    assert result["unknown_outputs"] == 0


def test_reset_test_counts_unknown_bits(tmp_path):
    result = logic.simulate("benches.logic.reset_test", "reset_unknown", tmp_path,
                            sources=[logic.ROOT / "tests/cases/reset_unknown.sv"])
    assert result["unknown_bits"] == [3, 5, 7]


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.SimulationError):
        logic.simulate("benches.logic.reset_test", "vesra_ctrl_cosim", tmp_path, sources=["rtl/missing.sv"])


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module vesra_ctrl_cosim (input logic [19:0] in_bits, output logic [38:0] out_bits)\n")
    with pytest.raises(logic.SimulationError):
        logic.simulate("benches.logic.reset_test", "vesra_ctrl_cosim", tmp_path / "run", sources=[broken])


def test_band_thermometer():
    assert drive.band_of(0) == 0
    assert drive.band_of(0b111) == 3
    assert drive.band_of((1 << 15) - 1) == 15
    for garbled in (0b101, 0b110, 1 << 15, -1):
        with pytest.raises(drive.PortError):
            drive.band_of(garbled)


def test_status_bits():
    assert drive.status_of(0b000001) == dict.fromkeys(drive.STATUS_BITS, False) | {"locked": True}
    assert drive.status_of(0b100000)["bad_n"] and not drive.status_of(0b100000)["locked"]
    with pytest.raises(drive.PortError):
        drive.status_of(0b1000000)
