import numpy as np
import pytest

from benches import common, loop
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


def test_closed_run_falls_back_to_the_safe_step(monkeypatch):
    steps = []

    def response(*arguments, largest):
        steps.append(largest)
        if largest == loop.LARGEST_STEP:
            raise spice.SpiceError("loop: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-9)")
        return "done"

    monkeypatch.setattr(common, "step_response", response)
    assert loop.closed_run(7, 0.35) == "done"
    assert steps == [loop.LARGEST_STEP, loop.SAFE_STEP]


def test_closed_run_stops_on_other_failures(monkeypatch):
    def response(*arguments, largest):
        raise spice.SpiceError("loop: ngspice failed (could not find include file)")

    monkeypatch.setattr(common, "step_response", response)
    with pytest.raises(spice.SpiceError):
        loop.closed_run(7, 0.35)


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
