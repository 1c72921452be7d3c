import numpy as np
import pytest

from benches import offset
from vesra.measure import MeasureError

PERIOD = 4e-9
VDD = 0.665


def pulse(t, rise, width=2e-9, edge=20e-12):
    """A 0 to VDD pulse with linear edges, rising at rise (mid-swing) and falling width later."""
    up = np.clip((t - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((t - rise - width) / edge + 0.5, 0.0, 1.0)
    return VDD * (up - down)


def test_simplified_keeps_the_corners_of_a_trapezoid_and_drops_the_rest():
    t = np.arange(0.0, 4e-9, 1e-12)
    v = pulse(t, 1e-9)
    kept = offset.simplified(t, v, 0.5e-3)
    assert 4 <= kept.size <= 8
    assert kept[0] == 0 and kept[-1] == t.size - 1
    assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= 0.5e-3


def test_simplified_follows_a_curve_within_the_tolerance():
    t = np.linspace(0.0, 1e-9, 2001)
    v = 0.3 * np.sin(2 * np.pi * t / 1e-9)
    for tolerance in (1e-3, 0.1e-3):
        kept = offset.simplified(t, v, tolerance)
        assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= tolerance
    assert offset.simplified(t, v, 0.1e-3).size > offset.simplified(t, v, 1e-3).size


@pytest.mark.parametrize("t, v, tolerance", [
    (np.array([0.0]), np.array([0.0]), 1e-3),
    (np.array([0.0, 1.0, 0.5]), np.zeros(3), 1e-3),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0]), 1e-3),
    (np.array([0.0, 1.0, 2.0]), np.zeros(3), 0.0),
])
def test_simplified_refuses_bad_curves(t, v, tolerance):
    with pytest.raises(MeasureError):
        offset.simplified(t, v, tolerance)


def test_recorded_period_starts_a_lead_in_before_the_rise():
    t = np.arange(0.0, 12e-9, 1e-12)
    rise = 3.3e-9
    v = pulse(t, rise) + pulse(t, rise + PERIOD)
    times, samples = offset.recorded_period(t, v, rise, VDD)
    assert times[0] == 0 and times[-1] == pytest.approx(PERIOD)
    level = np.interp(offset.LEAD_IN, times, samples)
    assert level == pytest.approx(VDD / 2, abs=0.01)
    assert np.interp(offset.LEAD_IN + 2e-9, times, samples) == pytest.approx(VDD / 2, abs=0.01)


def test_recorded_period_fails_where_v_is_not_low_at_its_ends_or_outside_the_run():
    t = np.arange(0.0, 12e-9, 1e-12)
    rise = 3.3e-9
    wide = pulse(t, rise, width=3.8e-9)
    with pytest.raises(MeasureError):
        offset.recorded_period(t, wide, rise, VDD)
    with pytest.raises(MeasureError):
        offset.recorded_period(t, pulse(t, 9e-9), 9e-9, VDD)


def test_replay_repeats_the_period_with_rises_a_period_apart():
    t = np.arange(0.0, PERIOD, 1e-12)
    times = t[offset.simplified(t, pulse(t, 0.5e-9), 0.5e-3)]
    samples = pulse(times, 0.5e-9)
    text = offset.replay(times, samples, 0.6e-9, 3)
    words = text[len("PWL("):-1].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    grid = np.arange(0.0, 0.6e-9 + 3 * PERIOD, 1e-12)
    wave = np.interp(grid, points[:, 0], points[:, 1])
    rises = grid[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert rises.size == 3
    assert np.diff(rises) == pytest.approx([PERIOD, PERIOD], abs=2e-12)
    assert rises[0] == pytest.approx(1.1e-9, abs=2e-12)


@pytest.mark.parametrize("times, count, start", [
    (np.array([0.0]), 1, 1e-9),
    (np.array([1e-12, 2e-9]), 1, 1e-9),
    (np.array([0.0, 5e-9]), 1, 1e-9),
    (np.array([0.0, 2e-9]), 0, 1e-9),
    (np.array([0.0, 2e-9]), 1.5, 1e-9),
    (np.array([0.0, 2e-9]), 1, 0.0),
])
def test_replay_refuses_a_garbled_period_or_count(times, count, start):
    with pytest.raises(MeasureError):
        offset.replay(times, np.zeros_like(times), start, count)


def test_a_run_that_stops_short_is_made_again_at_five_picoseconds(monkeypatch):
    from vesra import spice

    steps = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        steps.append((step, largest))
        if len(steps) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1.22e-09)")
        return {"done": True}

    monkeypatch.setattr(spice, "run", fake_run)
    assert offset.simulate("offset_seed4_v0550", "", [], 9e-9) == {"done": True}
    assert steps == [(1e-12, 10e-12), (1e-12, 5e-12)]


def always_stopping(monkeypatch):
    """Make every run stop with a timestep too small; returns the longest steps asked for."""
    from vesra import spice

    steps = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        steps.append(largest)
        raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1.22e-09)")

    monkeypatch.setattr(spice, "run", fake_run)
    return steps


def test_a_run_that_stops_short_twice_fails(monkeypatch):
    from vesra import spice

    steps = always_stopping(monkeypatch)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        offset.simulate("offset_seed4_v0550", "", [], 9e-9)
    assert steps == [10e-12, 5e-12]


def test_other_simulator_failures_are_not_retried(monkeypatch):
    from vesra import spice

    steps = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        steps.append(largest)
        raise spice.SpiceError(f"{name}: ngspice failed (unable to open input file)")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match="unable to open"):
        offset.simulate("offset_seed4_v0550", "", [], 9e-9)
    assert steps == [10e-12]


def summary_results():
    # seed 2 worst at the high end, seed 3 worst (negative) at the low end
    return [{"seed": 2, "vtune": 0.24, "offset": 10e-12}, {"seed": 2, "vtune": 0.43, "offset": 30e-12},
            {"seed": 3, "vtune": 0.24, "offset": -50e-12}, {"seed": 3, "vtune": 0.43, "offset": 20e-12}]


def test_seed_summary_names_each_seed_its_worst_and_the_corner():
    lines = offset.seed_summary(summary_results(), "ss")
    assert lines[0] == "ss seed 2: worst offset +30.00 ps at VTUNE 0.4300 V"
    assert lines[1] == "ss seed 3: worst offset -50.00 ps at VTUNE 0.2400 V"
    # sigma of (10, -50) and of (30, 20) with one degree of freedom
    assert lines[2] == "ss VTUNE 0.2400 V over seeds 2 to 3: mean -20.00 ps, sigma 42.43 ps"
    assert lines[3] == "ss VTUNE 0.4300 V over seeds 2 to 3: mean +25.00 ps, sigma 7.07 ps"
    # the same results in the other order give the same lines
    assert offset.seed_summary(summary_results()[::-1], "ss") == lines


def test_seed_summary_one_seed_has_no_sigma():
    assert offset.seed_summary(summary_results()[:2], "tt") == ["tt seed 2: worst offset +30.00 ps at VTUNE 0.4300 V"]


def test_seed_summary_missing_offset_fails():
    with pytest.raises(MeasureError):
        offset.seed_summary(summary_results()[:3], "ss")
    with pytest.raises(MeasureError):
        offset.seed_summary([{"seed": 2, "vtune": 0.24, "offset": float("nan")}], "ss")


def test_a_run_at_the_safe_step_is_made_once(monkeypatch):
    from vesra import spice

    steps = always_stopping(monkeypatch)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        offset.simulate("offset_seed4_v0550", "", [], 9e-9, offset.HELD_STEP)
    assert steps == [5e-12]
