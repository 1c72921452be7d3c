"""Measurements of the pump characterisation script."""

import numpy as np
import pytest

from benches.pump_dc import RunError, average_current, currents, mismatch_percent, parse_points, point_lines
from vesra import spice


def test_mismatch_sign_and_size():
    assert mismatch_percent(10.2e-6, 9.8e-6) == pytest.approx(4.0)
    assert mismatch_percent(9.8e-6, 10.2e-6) == pytest.approx(-4.0)
    assert mismatch_percent(2e-6, 1e-6) == pytest.approx(200.0 / 3.0)


@pytest.mark.parametrize("up, down", [(0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6)])
def test_mismatch_rejects_bad_currents(up, down):
    with pytest.raises(RunError):
        mismatch_percent(up, down)


def test_average_current_of_a_ramp():
    time = np.linspace(0.0, 40e-9, 401)
    rising = 0.35 + 1e-6 / 50e-12 * time
    assert average_current(time, rising, 50e-12, 8e-9, 38e-9) == pytest.approx(1e-6, rel=1e-9)
    falling = 0.35 - 2e-6 / 50e-12 * time
    assert average_current(time, falling, 50e-12, 8e-9, 38e-9) == pytest.approx(-2e-6, rel=1e-9)


def test_average_current_over_whole_periods_of_a_square_wave():
    time = np.linspace(0.0, 8e-9, 8001)
    current = np.where((time % 2e-9) < 1.25e-9, 16e-6, -16e-6)
    voltage = 0.35 + np.concatenate([[0.0], np.cumsum(current[1:] * np.diff(time))]) / 50e-12
    assert average_current(time, voltage, 50e-12, 2e-9, 6e-9) == pytest.approx(4e-6, rel=1e-2)


def test_average_current_rejects_garbled_input():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(RunError):
        average_current(time, np.zeros(10), 50e-12, 0.1e-9, 0.9e-9)
    with pytest.raises(RunError):
        average_current(time[::-1], np.zeros(11), 50e-12, 0.1e-9, 0.9e-9)
    with pytest.raises(RunError):
        average_current(time, np.zeros(11), 50e-12, 0.5e-9, 2e-9)


def printed(points):
    """A log as ngspice prints the pump's points: the marker, then the source current."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index, side, value in points:
        lines += [f"pump_point {index} {side}", f"vout#branch = {value}", ""]
    return "\n".join(lines)


def test_points_give_up_and_dn_as_positive_currents():
    log = printed([(0, "up", "1.6e-05"), (0, "dn", "-1.5e-05"), (1, "up", "1.4e-05"), (1, "dn", "-1.7e-05")])
    assert parse_points(log, 2) == [pytest.approx((16e-6, 15e-6)), pytest.approx((14e-6, 17e-6))]


def test_points_in_any_order_keep_their_levels():
    log = printed([(1, "dn", "-1.7e-05"), (0, "up", "1.6e-05"), (1, "up", "1.4e-05"), (0, "dn", "-1.5e-05")])
    assert parse_points(log, 2) == [pytest.approx((16e-6, 15e-6)), pytest.approx((14e-6, 17e-6))]


def test_a_missing_point_fails():
    log = printed([(0, "up", "1.6e-05"), (0, "dn", "-1.5e-05"), (1, "up", "1.4e-05")])
    with pytest.raises(RunError, match="level 1"):
        parse_points(log, 2)


def test_a_garbled_current_fails():
    log = printed([(0, "up", "1.6e-05"), (0, "dn", "nan-ish")])
    with pytest.raises(RunError):
        parse_points(log, 1)


def test_a_marker_without_its_current_fails():
    with pytest.raises(RunError):
        parse_points("pump_point 0 up\nError: no such vector vout#branch\n", 1)


def test_a_current_of_the_wrong_sign_fails():
    with pytest.raises(RunError):
        parse_points(printed([(0, "up", "1.6e-05"), (0, "dn", "1.5e-05")]), 1)
    with pytest.raises(RunError):
        parse_points(printed([(0, "up", "-1.6e-05"), (0, "dn", "-1.5e-05")]), 1)


def test_extra_levels_fail():
    log = printed([(0, "up", "1e-05"), (0, "dn", "-1e-05"), (1, "up", "1e-05"), (1, "dn", "-1e-05")])
    with pytest.raises(RunError):
        parse_points(log, 1)


def test_control_lines_measure_both_sides_at_every_level():
    lines = point_lines([0.25, 0.45], 0.7)
    assert lines.count("op") == 4
    assert "alter vout dc = 0.25" in lines and "alter vout dc = 0.45" in lines
    up = lines.index("echo pump_point 0 up")
    assert lines[up - 3:up - 1] == ["alter vpd dc = 0.7", "alter vpdb dc = 0"]


def test_currents_need_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        currents(16, [0.35])
