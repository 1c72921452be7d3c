"""Checks of the glide bench's own measurements."""

import numpy as np
import pytest

from benches import glide, vco
from vesra.measure import MeasureError

VX = np.array([0.0, 0.1, 0.2, 0.3, 0.7])
# the unit's frequency rises linearly to 0.3 V and is flat above
F = np.array([4.0e9, 4.1e9, 4.2e9, 4.3e9, 4.3e9])


def ramp(start, end, rate, stop=10e-6, points=4001):
    """A node slewing at rate (V/s) from start until it reaches end, then holding."""
    time = np.linspace(0.0, stop, points)
    step = np.sign(end - start) * rate * time
    node = start + np.where(np.abs(step) < abs(end - start), step, end - start)
    return time, node


def test_temperatures_are_each_taken_once():
    assert glide.temperatures(27) == [27.0, -40.0, 125.0]
    assert glide.temperatures(125) == [125.0, -40.0]
    assert glide.temperatures(-40.0) == [-40.0, 125.0]


def test_known_rising_glide():
    # 0.1 V/us: the frequency moves from 0 to 0.3 V, so 10 to 90 % takes 2.4 us and starts at 0.3 us
    time, node = ramp(0.0, 0.7, 0.1e6)
    span, start = glide.glide_time(time, glide.shares(node, VX, F))
    assert span == pytest.approx(2.4e-6, rel=1e-2)
    assert start == pytest.approx(0.3e-6, rel=1e-2)


def test_falling_glide_waits_for_the_node_to_reach_the_varactor():
    # from 0.7 V the node must fall 0.4 V before the frequency moves
    time, node = ramp(0.7, 0.0, 0.1e6)
    share = glide.shares(node, VX, F)
    span, start = glide.glide_time(time, share)
    assert span == pytest.approx(2.4e-6, rel=1e-2)
    assert start == pytest.approx(4.3e-6, rel=1e-2)
    assert share[0] == 0.0 and share[-1] == pytest.approx(1.0)


def test_slower_slew_gives_longer_glide_in_either_order():
    fast = glide.glide_time(*(lambda t, n: (t, glide.shares(n, VX, F)))(*ramp(0.0, 0.7, 0.2e6)))[0]
    slow = glide.glide_time(*(lambda t, n: (t, glide.shares(n, VX, F)))(*ramp(0.0, 0.7, 0.1e6)))[0]
    assert slow == pytest.approx(2 * fast, rel=2e-2)


def test_a_glide_that_stops_short_fails():
    time, node = ramp(0.0, 0.7, 0.01e6)
    with pytest.raises(MeasureError, match="does not pass"):
        glide.glide_time(time, glide.shares(node, VX, F) * 0.5)


def test_a_step_that_moves_nothing_fails():
    time, node = ramp(0.0, 0.7, 0.1e6)
    with pytest.raises(MeasureError, match="does not move"):
        glide.shares(node, VX, np.full(5, 4.0e9))


def test_garbled_inputs_fail():
    time, node = ramp(0.0, 0.7, 0.1e6)
    with pytest.raises(MeasureError):
        glide.shares(node, VX[::-1], F)
    with pytest.raises(MeasureError):
        glide.shares(node, VX, np.array([4.0e9, np.nan, 4.2e9, 4.3e9, 4.3e9]))
    share = glide.shares(node, VX, F)
    share[10] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        glide.glide_time(time, share)
    with pytest.raises(MeasureError, match="garbled"):
        glide.finished(time[:-1], node)


def test_finished_only_when_the_node_has_settled():
    time, node = ramp(0.0, 0.7, 0.1e6)
    assert glide.finished(time, node)
    time, node = ramp(0.0, 0.7, 0.07e6)
    assert not glide.finished(time, node)


def test_drive_deck_starts_the_unit_where_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    text = glide.drive_deck(glide.UNIT + 1, 0.0021, -40)
    assert f"v(xring.x{glide.UNIT})=0.0021" in text
    assert text.count(f"v(xring.x{glide.UNIT})") == 1
    assert f"v(xring.x{glide.UNIT - 1})=0.7" in text
    assert f"v(xring.x{glide.UNIT + 1})=0 " in text
    assert f"VBAND{glide.UNIT} BAND_T_{glide.UNIT} 0 {{vdd}}" in text
    assert ".temp -40" in text and "VFAST BAND_FAST 0 0" in text
    assert "VFAST BAND_FAST 0 {vdd}" in glide.drive_deck(glide.UNIT, 0.7, 125, fast=True)


def test_bank_levels_follow_the_thermometer_code():
    text = vco.bank_levels(3, 0.7)
    assert text.startswith(".ic ")
    assert "v(xvco.xring.x2)=0.7" in text and "v(xvco.xring.x3)=0 " in text
    assert "x7" not in vco.bank_levels(3, 0.7, ring="xring", skip=(7,))


def test_bank_levels_hold_only_the_units_that_are_in():
    text = vco.bank_levels(3, 0.7)
    assert "v(xvco.xring.xband2.hold)=0 " in text and "v(xvco.xring.xband3.hold)=0.7" in text
    assert text.count(".hold)=") == 15
    assert "xband7" not in vco.bank_levels(3, 0.7, ring="xring", skip=(7,))


def decay(tau, start=5e-3, stop=100e-9, points=2001):
    time = np.linspace(0.0, stop, points)
    return time, start * np.exp(-time / tau)


def test_known_hold_time_constant():
    assert glide.time_constant(*decay(5e-9)) == pytest.approx(5e-9, rel=1e-2)
    # a node held from below settles the same way
    time, node = decay(8e-9)
    assert glide.time_constant(time, -node) == pytest.approx(8e-9, rel=1e-2)


def test_hold_time_constant_is_measured_from_the_final_level():
    time, node = decay(5e-9)
    assert glide.time_constant(time, node + 0.3) == pytest.approx(5e-9, rel=1e-2)


def test_a_slower_hold_gives_a_longer_time_constant_in_either_order():
    assert glide.time_constant(*decay(10e-9)) == pytest.approx(2 * glide.time_constant(*decay(5e-9)), rel=2e-2)


def test_a_node_that_has_not_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        glide.time_constant(*decay(600e-9))


def test_garbled_hold_waveforms_fail():
    time, node = decay(5e-9)
    with pytest.raises(MeasureError, match="garbled"):
        glide.time_constant(time[:-1], node)
    bad = node.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        glide.time_constant(time, bad)
    with pytest.raises(MeasureError, match="starts where it ends"):
        glide.time_constant(time, np.zeros_like(time))


def fake_drive_runs(monkeypatch, needed):
    """glide.run replaced by a node that finishes only in a run at least `needed` long; returns the stops run."""
    stops = []

    def run(name, text, signals, stop, step):
        stops.append(stop)
        # still slewing to the run's end when the run is short, settled when it is long enough
        time, node = ramp(0.7, 0.0, 0.7 / (stop if stop < needed else 0.5 * stop), stop=stop)
        return {"time": time, signals[0]: node}

    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(glide, "run", run)
    return stops


def test_listed_drive_starts_at_its_stop(monkeypatch):
    stops = fake_drive_runs(monkeypatch, 48e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    glide.drive(glide.UNIT, 0.7, -40)
    assert stops == [48e-6]
    stops.clear()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    glide.drive(glide.UNIT, 0.7, -40)
    assert stops == [12e-6, 24e-6, 48e-6]


def test_drive_never_runs_past_the_longest_stop(monkeypatch):
    stops = fake_drive_runs(monkeypatch, 1e-3)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(MeasureError, match="96 us"):
        glide.drive(glide.UNIT + 1, 0.0, 125)
    assert stops == [96e-6]
    stops.clear()
    with pytest.raises(MeasureError):
        glide.drive(glide.UNIT + 1, 0.0, 125, fast=True)
    assert stops == [1e-6, 2e-6, 4e-6, 8e-6]
