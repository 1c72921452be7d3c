"""Measurements of the pump bench."""

import numpy as np
import pytest

from benches.pump_dc import (ICP_R1_TT_UA, RunError, currents, icp_r1_error, mismatch_percent, parse_points,
                             point_lines, tag, window_levels, worst_mismatch)
from vesra import spice


def test_mismatch_sign_and_size():
    assert mismatch_percent(10.2e-6, 9.8e-6) == pytest.approx(4.0)
    assert mismatch_percent(9.8e-6, 10.2e-6) == pytest.approx(-4.0)
    assert mismatch_percent(2e-6, 1e-6) == pytest.approx(200.0 / 3.0)


@pytest.mark.parametrize("up, down", [(0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6)])
def test_mismatch_rejects_bad_currents(up, down):
    with pytest.raises(RunError):
        mismatch_percent(up, down)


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


def test_window_levels_span_the_monitor_window():
    levels = window_levels(0.7)
    assert len(levels) == 7
    assert levels[0] == pytest.approx(0.25) and levels[-1] == pytest.approx(0.45)
    assert levels[3] == pytest.approx(0.35)
    assert window_levels(0.665, 5)[-1] == pytest.approx(0.4275)


def test_window_levels_refuse_too_few_points_or_a_wrong_supply():
    with pytest.raises(RunError):
        window_levels(0.7, 3)
    with pytest.raises(ValueError):
        window_levels(7.0)


def test_worst_mismatch_finds_the_largest_magnitude_in_either_order():
    small = [(0.25, 16.0e-6, 16.0e-6), (0.35, 16.1e-6, 15.9e-6)]
    large = [(0.25, 19.0e-6, 20.0e-6), (0.45, 20.0e-6, 20.0e-6)]
    for table in ({16: small, 20: large}, {20: large, 16: small}):
        value, code, vout = worst_mismatch(table)
        assert value == pytest.approx(-200.0 / 39.0)
        assert (code, vout) == (20, 0.25)


def test_worst_mismatch_keeps_the_sign_of_a_high_up_current():
    value, code, vout = worst_mismatch({12: [(0.45, 12.6e-6, 12.0e-6), (0.25, 12.0e-6, 12.3e-6)]})
    assert value == pytest.approx(200.0 * 0.6 / 24.6) and vout == 0.45


def test_worst_mismatch_refuses_missing_or_bad_points():
    with pytest.raises(RunError):
        worst_mismatch({})
    with pytest.raises(RunError):
        worst_mismatch({16: []})
    with pytest.raises(RunError):
        worst_mismatch({16: [(0.35, 16e-6, -16e-6)]})


def test_icp_r1_error_against_the_tt_value():
    reference = ICP_R1_TT_UA * 1e-6
    assert icp_r1_error({27.0: reference}, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert icp_r1_error({-40.0: 1.1 * reference, 125.0: 0.95 * reference}, 1.0) == pytest.approx(10.0)
    assert icp_r1_error({125.0: 0.95 * reference, -40.0: 1.1 * reference}, 1.0) == pytest.approx(10.0)
    assert icp_r1_error({27.0: 2.0 * reference}, 1.0) == pytest.approx(100.0)


def test_icp_r1_error_scales_with_the_resistor_spread():
    reference = ICP_R1_TT_UA * 1e-6
    assert icp_r1_error({125.0: reference / 1.2}, 1.2) == pytest.approx(0.0, abs=1e-9)
    assert icp_r1_error({125.0: reference}, 0.8) == pytest.approx(20.0)


def test_icp_r1_error_refuses_missing_or_bad_currents():
    with pytest.raises(RunError):
        icp_r1_error({}, 1.0)
    with pytest.raises(RunError):
        icp_r1_error({27.0: float("nan")}, 1.0)
    with pytest.raises(RunError):
        icp_r1_error({27.0: 16e-6}, 0.0)


def test_temperature_tags():
    assert tag(-40.0) == "m40" and tag(125.0) == "125" and tag(27.0) == "27"
