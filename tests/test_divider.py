import numpy as np
import pytest

from vesra.divider import cycle_counts, level_of, monitor_errors, worst_duty_error
from vesra.measure import period_duties
from vesra.measure import MeasureError

CK = 200e-12
STEP = 1e-12


def square(t, edges_high):
    """0.7 V between each (rise, fall) pair, 0 elsewhere, with 2 ps ramps."""
    v = np.zeros_like(t)
    for rise, fall in edges_high:
        v += np.clip((t - rise) / 2e-12, 0, 1) * np.clip((fall - t) / 2e-12, 0, 1)
    return 0.7 * np.clip(v, 0, 1)


def divided(counts, high_share=0.5, offset=50e-12):
    """A clock of period CK and a divided signal whose periods hold `counts` clock cycles."""
    total = sum(counts) + 2
    t = np.arange(0, total * CK, STEP)
    clock = square(t, [(k * CK + 10e-12, k * CK + 110e-12) for k in range(total)])
    start, pairs = offset, []
    for count in counts + [1]:
        pairs.append((start, start + high_share * count * CK))
        start += count * CK
    return t, clock, square(t, pairs)


def test_counts_known_answer():
    t, clock, v = divided([16, 16, 16])
    assert cycle_counts(t, clock, v, 0.35).tolist() == [16, 16, 16]


def test_off_by_one_period_is_caught():
    t, clock, v = divided([15, 16, 17])
    counts = cycle_counts(t, clock, v, 0.35)
    assert counts.tolist() == [15, 16, 17]
    assert int((counts != 16).sum()) == 2


def test_duty_known_answer_and_sign():
    t, _, v = divided([20, 20, 20], high_share=0.4)
    duties = period_duties(t, v, 0.35)
    assert duties[:2] == pytest.approx([0.4, 0.4], abs=1e-3)
    assert worst_duty_error(duties) == pytest.approx(10.0, abs=0.1)


def test_worst_duty_either_order():
    assert worst_duty_error([0.5, 0.52, 0.49]) == pytest.approx(2.0)
    assert worst_duty_error([0.49, 0.52, 0.5]) == pytest.approx(2.0)
    assert worst_duty_error([0.47, 0.51]) == pytest.approx(3.0)
    assert worst_duty_error([0.51, 0.47]) == pytest.approx(3.0)


def test_monitor_ratio():
    t, _, v = divided([12] * 18)
    edges = [80e-12 + 12 * CK * k for k in range(19)]
    good = square(t, [(edges[0], edges[4]), (edges[8], edges[12]), (edges[16], edges[18])])
    assert monitor_errors(t, v, good, 0.35) == (0, 2)
    short = square(t, [(edges[0], edges[4]), (edges[7], edges[11]), (edges[15], edges[18])])
    assert monitor_errors(t, v, short, 0.35) == (1, 2)


def test_level_from_swing():
    t, clock, _ = divided([8, 8])
    assert level_of(t, clock) == pytest.approx(0.35, abs=1e-6)


def test_flat_signal_fails():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        level_of(t, np.full_like(t, 0.7))


def test_too_few_periods_fail():
    t, clock, v = divided([16])
    with pytest.raises(MeasureError):
        cycle_counts(t, clock, v, 0.35, least=3)


def test_garbled_input_fails():
    t, clock, v = divided([16, 16])
    with pytest.raises(MeasureError):
        cycle_counts(t, clock[:-5], v, 0.35)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        period_duties(t, bad, 0.35)
    with pytest.raises(MeasureError):
        worst_duty_error([])


def test_runs_are_stepped_from_the_clock(monkeypatch):
    from benches import divider
    from vesra import spice

    asked = {}

    def fake_run(name, body, signals, stop, step=None, largest=None):
        asked[name] = (stop, largest)
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    divider.simulate(20)
    divider.simulate(12)
    assert asked["divider_n20"][1] == pytest.approx(2e-12)
    assert asked["divider_n12"][1] == pytest.approx(2e-12)
    # the monitor's ratio runs longer
    assert asked["divider_n12"][0] > asked["divider_n20"][0]


def test_a_run_that_stops_short_is_made_again_at_one_picosecond(monkeypatch):
    from benches import divider
    from vesra import spice

    steps = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        steps.append(largest)
        if len(steps) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 2e-08)")
        return {"done": True}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert divider.simulate(15) == {"done": True}
    assert steps == [pytest.approx(2e-12), pytest.approx(1e-12)]


def test_other_run_failures_are_not_retried(monkeypatch):
    from benches import divider
    from vesra import spice

    def fake_run(name, body, signals, stop, step=None, largest=None):
        raise spice.SpiceError(f"{name}: ngspice failed (could not find model)")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(spice.SpiceError, match="could not find"):
        divider.simulate(15)
