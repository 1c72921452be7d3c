from dataclasses import replace

import numpy as np
import pytest

from benches import common, loop
from benches import model as model_bench
from model.event import Plant
from vesra import measure, spice

PERIOD = common.PERIOD
RELEASE = 20e-9
AFTER = 360e-9


def clock(time, rises, level=0.7, edge=10e-12):
    points = []
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - edge, 0.0), (rise + edge, level), (fall - edge, level), (fall + edge, 0.0)]
    when, value = zip(*points)
    return np.interp(time, when, value, left=0.0, right=0.0)


def fake_run(error):
    """A spice.run stand-in: R rises every period, V leads R by a quarter period plus error(t) degrees."""
    def run(name, body, signals, stop, **options):
        time = np.arange(0.0, stop, 5e-12)
        r_rises = np.arange(0.3e-9, stop + PERIOD, PERIOD)
        v_rises = r_rises - PERIOD * (0.25 + error(r_rises) / 360.0)
        waves = {"time": time, signals[0]: clock(time, r_rises), signals[1]: clock(time, v_rises)}
        for signal in signals[2:]:
            waves[signal] = np.full(time.size, 0.7)
        return waves
    return run


def respond(monkeypatch, error):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(spice, "run", fake_run(error))
    return common.step_response("test", lambda delay: "", RELEASE, AFTER, 30.0, "r", "v", "lock")


def test_settling_known_answer(monkeypatch):
    figures, _, response = respond(monkeypatch, lambda t: 30.0 * np.exp(-np.maximum(t - RELEASE, 0) / 20e-9))
    times = response["times"]
    expected = times[np.nonzero(30.0 * np.exp(-(times - RELEASE) / 20e-9) <= 5.0)[0][0]]
    assert figures["locked"] == 1 and figures["slips"] == 0
    assert figures["settle_ns"] == pytest.approx((expected - RELEASE) * 1e9, abs=0.01)
    first = response["start_time"]
    assert response["start_error"] == pytest.approx(30.0 * np.exp(-(first - RELEASE) / 20e-9), abs=0.01)
    assert figures["start_error_deg"] == pytest.approx(30.0 * np.exp(-(times[0] - RELEASE) / 20e-9), abs=0.01)
    assert abs(figures["drift_deg_per_cycle"]) < 1e-3 and abs(figures["final_error_deg"]) < 0.01


def test_error_still_moving_is_not_lock(monkeypatch):
    def error(t):
        x = np.maximum(t - RELEASE, 0)
        return 30.0 * np.exp(-x / 20e-9) - 0.1 * x / PERIOD

    figures, _, _ = respond(monkeypatch, error)
    assert figures["drift_deg_per_cycle"] == pytest.approx(-0.1, abs=0.005)
    assert figures["locked"] == 0


def test_settled_value_is_the_end_of_the_drift_line(monkeypatch):
    # a slow creep under the drift limit: the settled value is the line's end, not the mean
    def error(t):
        x = np.maximum(t - RELEASE, 0)
        return 30.0 * np.exp(-x / 20e-9) + 0.04 * x / PERIOD

    figures, _, response = respond(monkeypatch, error)
    assert figures["locked"] == 1
    assert figures["drift_deg_per_cycle"] == pytest.approx(0.04, abs=0.002)
    assert figures["final_error_deg"] == pytest.approx(error(response["times"][-1]), abs=0.05)


def test_logic_sources_follow_the_supply_ramp():
    constant = common.logic_sources({"BIAS_EN": 1, "PRESET": 0})
    assert constant.split("\n") == ["VBIAS_EN BIAS_EN 0 {vdd}", "VPRESET PRESET 0 0"]
    ramped = common.logic_sources({"BIAS_EN": 1, "PRESET": 0}, ramp=300e-12)
    assert ramped.split("\n") == ["VBIAS_EN BIAS_EN 0 PWL(0 0 3e-10 {vdd})", "VPRESET PRESET 0 0"]


def test_too_few_cycles_for_the_drift_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(spice, "run", fake_run(lambda t: np.zeros(np.shape(t))))
    with pytest.raises(measure.MeasureError):
        common.step_response("test", lambda delay: "", RELEASE, 60e-9, 30.0, "r", "v", "lock")


def test_response_table_puts_model_beside_its_cycles(tmp_path):
    times = np.array([0.0, 4e-9, 8e-9, 12e-9])
    errors = np.array([30.0, 20.0, 10.0, 5.0])
    path = tmp_path / "response.csv"
    loop.write_response(path, times, errors, 1, np.array([11.0, 6.0]))
    rows = [line.split(",") for line in path.read_text().split("\n")[1:] if line]
    assert [row[2] for row in rows] == ["", "", "11.0000", "6.0000"]
    assert float(rows[1][0]) == pytest.approx(4.0) and float(rows[3][1]) == 5.0


def test_response_table_refuses_a_model_of_the_wrong_length(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.write_response(tmp_path / "response.csv", np.zeros(4), np.zeros(4), 1, np.zeros(3))


def test_response_table_starts_the_model_after_the_release(tmp_path):
    path = tmp_path / "response.csv"
    loop.write_response(path, np.array([0.0, 4e-9, 8e-9]), np.array([30.0, 12.0, 4.0]), 0, np.array([11.5, 3.0]))
    rows = [line.split(",") for line in path.read_text().split("\n")[1:] if line]
    assert [row[2] for row in rows] == ["", "11.5000", "3.0000"]


# Placing the step

def open_waves(buffer_delay, v_first, v_period, stop=20e-9):
    time = np.arange(0.0, stop, 2e-12)
    return {"time": time, "v(xpll.r)": clock(time, np.arange(buffer_delay, stop, PERIOD)),
            "v(xpll.v)": clock(time, np.arange(v_first, stop, v_period))}


@pytest.mark.parametrize("step", [30.0, -30.0])
def test_placement_puts_the_release_on_an_r_rise_with_the_step(monkeypatch, step):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    v_period = PERIOD * 1.001
    found = loop.open_figures(open_waves(45e-12, 1.3e-9, v_period))
    assert found["buffer_delay"] == pytest.approx(45e-12, abs=1e-13)
    assert found["v_period"] == pytest.approx(v_period, rel=1e-6)
    ref_delay, release = loop.placement(found, step)
    assert release >= loop.RELEASE
    assert (release - found["buffer_delay"] - ref_delay) / PERIOD == pytest.approx(round((release - 45e-12 - ref_delay)
                                                                                          / PERIOD), abs=1e-6)
    # V's last rise before the release, where V keeps running at its own period
    v_rises = 1.3e-9 + v_period * np.arange(10)
    last = v_rises[v_rises < release][-1]
    assert ((release - last) / PERIOD - 0.25) * 360 == pytest.approx(step, abs=1e-6)


def test_open_run_without_edges_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    waves = open_waves(45e-12, 1.3e-9, PERIOD)
    waves["v(xpll.v)"] = np.zeros(waves["time"].size)
    with pytest.raises(measure.MeasureError):
        loop.open_figures(waves)


def closed_waves(release, error, stop):
    """R rises on a grid through release, V leading by a quarter period plus error(t) degrees."""
    time = np.arange(0.0, stop, 5e-12)
    r_rises = release + PERIOD * np.arange(-int(release / PERIOD), int((stop - release) / PERIOD) + 1)
    v_rises = r_rises - PERIOD * (0.25 + error(r_rises) / 360.0)
    return {"time": time, "v(xpll.r)": clock(time, r_rises), "v(xpll.v)": clock(time, v_rises),
            "v(lock)": np.full(time.size, 0.7)}


def test_judge_takes_the_imposed_error_at_the_release(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    release = 20.1e-9

    def error(t):
        return 30.0 * np.exp(-np.maximum(t - release, 0) / 20e-9)

    figures, rises, errors = loop.judge(closed_waves(release, error, release + AFTER), release)
    assert rises[0] == pytest.approx(release, abs=1e-13)
    assert errors[0] == pytest.approx(30.0, abs=0.01) and figures["start_error_deg"] == pytest.approx(30.0, abs=0.01)
    assert errors == pytest.approx(error(rises), abs=0.01)
    expected = rises[np.nonzero(error(rises) <= 5.0)[0][0]]
    assert figures["locked"] == 1 and figures["settle_ns"] == pytest.approx((expected - release) * 1e9, abs=0.01)


def test_judge_without_an_r_rise_at_the_release_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    waves = closed_waves(20.1e-9, lambda t: np.zeros(np.shape(t)), 20.1e-9 + AFTER)
    with pytest.raises(measure.MeasureError):
        loop.judge(waves, 20.1e-9 + PERIOD / 2)


def test_a_run_that_stops_short_is_made_again_at_two_picoseconds(monkeypatch):
    steps = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        steps.append(largest)
        if len(steps) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-9)")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    assert loop.simulate("loop", "", [], 1e-7) == "done"
    assert steps == [loop.LARGEST_STEP, loop.SAFE_STEP]


def test_other_failures_are_not_run_again(monkeypatch):
    def fake_run(name, body, signals, stop, step=None, largest=None):
        raise spice.SpiceError(f"{name}: ngspice failed (could not find include file)")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match="include"):
        loop.simulate("loop", "", [], 1e-7)


# The model's agreement, with the event-driven model standing in for the transistors

# loop_filter at tt with 0.15 fF of wire on each node, Kvco and Icp near band 7's at tt
FILTER = (2.34e3, 63.00015e-12, 1.31015e-12, 7.35e3, 0.26015e-12)
KVCO = 4.3e9
ICP = 16e-6


def oscillator(kvco):
    return lambda band, vtune, temp=None: 16 * common.FREF + kvco * (vtune - 0.35)


def pump(current):
    return lambda code, vout, temp=None: (current, current)


TRANSISTORS = Plant(fref=common.FREF, filter=FILTER, vdd=0.7, oscillator=oscillator(KVCO), pump=pump(ICP))


def stand_in(plant, step=loop.STEP_DEG):
    """A loop bench trajectory from the release, made by the event-driven model."""
    times, errors = model_bench.released_run(plant, 16, 7, [0.35] * 3, step, int(AFTER / PERIOD), 27.0)
    return np.concatenate([[0.0], times]) + 20e-9, np.concatenate([[step], errors])


@pytest.mark.parametrize("model", [replace(TRANSISTORS, pump=pump(ICP / 2)),
                                   replace(TRANSISTORS, oscillator=oscillator(KVCO / 2)),
                                   replace(TRANSISTORS, pump=pump(2 * ICP))])
def test_agreement_catches_a_factor_of_two(model):
    rises, errors = stand_in(TRANSISTORS)
    times, found = model_bench.released_run(model, 16, 7, [0.35] * 3, errors[0], rises.size - 1, 27.0)
    # 32.4 % for half the pump or half the gain, 36.9 % for twice the pump
    assert model_bench.agreement(rises, errors, times, found) > 30.0


def test_agreement_passes_the_same_loop():
    rises, errors = stand_in(TRANSISTORS)
    times, found = model_bench.released_run(TRANSISTORS, 16, 7, [0.35] * 3, errors[0], rises.size - 1, 27.0)
    assert model_bench.agreement(rises, errors, times, found) == pytest.approx(0.0, abs=1e-9)
    # 0.3 ns of divider and detector delay, which the model leaves out, moves the response by about 1 %
    times, found = model_bench.released_run(replace(TRANSISTORS, delay=0.3e-9), 16, 7, [0.35] * 3, errors[0],
                                            rises.size - 1, 27.0)
    assert 0.5 < model_bench.agreement(rises, errors, times, found) < 2.0


@pytest.mark.parametrize("step", [30.0, -20.0])
def test_agreement_is_a_share_of_the_imposed_error(step):
    rises = 20e-9 + PERIOD * np.arange(6)
    errors = step * np.array([1.0, 0.6, 0.3, 0.1, 0.0, 0.0])
    model = errors[1:] + np.array([0.0, 0.1, -0.25, 0.0, 0.05]) * abs(step)
    assert model_bench.agreement(rises, errors, rises[1:] - rises[0], model) == pytest.approx(25.0)


def test_agreement_refuses_a_garbled_or_short_trajectory():
    rises = 20e-9 + PERIOD * np.arange(6)
    errors = np.array([30.0, 20.0, 10.0, 5.0, 2.0, 1.0])
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(rises, errors, rises[2:] - rises[0], errors[2:])
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(rises, np.where(errors == 5.0, np.nan, errors), rises[1:] - rises[0], errors[1:])
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(rises, np.concatenate([[0.0], errors[1:]]), rises[1:] - rises[0], errors[1:])
    # the model sampled a quarter period off the transistors
    with pytest.raises(measure.MeasureError):
        model_bench.agreement(rises, errors, rises[1:] - rises[0] + PERIOD / 4, errors[1:])
