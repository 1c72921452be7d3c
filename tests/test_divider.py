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
    # in picoseconds, since approx's absolute tolerance is 1 ps
    assert asked["divider_n20"][1] * 1e12 == pytest.approx(2)
    assert asked["divider_n12"][1] * 1e12 == pytest.approx(2)
    # the monitor's ratio runs longer
    assert asked["divider_n12"][0] > asked["divider_n20"][0]


def test_a_run_that_stops_short_is_made_again_at_a_shorter_step(monkeypatch):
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
    assert [step * 1e12 for step in steps] == pytest.approx([2, 1.25])


def test_other_run_failures_are_not_retried(monkeypatch):
    from benches import divider
    from vesra import spice

    def fake_run(name, body, signals, stop, step=None, largest=None):
        raise spice.SpiceError(f"{name}: ngspice failed (could not find model)")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(spice.SpiceError, match="could not find"):
        divider.simulate(15)


def bench_stop(monkeypatch, n):
    from benches import divider
    from vesra import spice

    asked = []
    monkeypatch.setattr(spice, "run", lambda name, body, signals, stop, step=None, largest=None: asked.append(stop))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    divider.simulate(n)
    return asked[0]


def late_start_waves(n, stop):
    """Bench-like waves in which V first rises a whole V period after the clock starts, and FB_MON rises
    (on a fall of V) just before the first judged period."""
    from benches import divider

    t = np.arange(0, stop, STEP)
    first_clock = divider.RAMP + CK / 4
    clock = square(t, [(first_clock + k * CK, first_clock + (k + 0.5) * CK) for k in range(int(stop / CK) + 1)])
    first_rise = first_clock + n * CK + 30e-12
    periods = int((stop - first_rise) / (n * CK)) + 2
    v = square(t, [(first_rise + k * n * CK, first_rise + (k + 0.5) * n * CK) for k in range(periods)])
    mark = first_rise + (divider.SETTLE - 0.5) * n * CK + 10e-12
    monitor = square(t, [(mark + 8 * k * n * CK, mark + (8 * k + 4) * n * CK) for k in range(periods // 8 + 2)])
    return {"time": t, "v(ck)": clock, "v(v)": v, "v(fb_mon)": monitor}


@pytest.mark.parametrize("n", [13, 16, 20])
def test_runs_hold_the_judged_periods_from_a_late_start(monkeypatch, n):
    from benches import divider

    stop = bench_stop(monkeypatch, n)
    counts, duties, _, _ = divider.measure(n, late_start_waves(n, stop))
    assert counts.size >= divider.PERIODS and np.all(counts == n)
    assert worst_duty_error(duties) < 0.5

    # a run one V period shorter would miss a judged period
    with pytest.raises(MeasureError):
        divider.measure(n, late_start_waves(n, stop - n * CK))


def test_monitor_run_holds_two_late_rises(monkeypatch):
    from benches import divider

    n = divider.MONITOR_N
    stop = bench_stop(monkeypatch, n)
    waves = late_start_waves(n, stop)
    _, _, level, start = divider.measure(n, waves)
    assert monitor_errors(waves["time"], waves["v(v)"], waves["v(fb_mon)"], level, 8, start) == (0, 1)

    short = late_start_waves(n, stop - n * CK)
    _, _, level, start = divider.measure(n, short)
    with pytest.raises(MeasureError):
        monitor_errors(short["time"], short["v(v)"], short["v(fb_mon)"], level, 8, start)
