import numpy as np
import pytest

from vesra import spur
from vesra.measure import MeasureError

PERIOD = 4e-9


def control(first, second, drift=0.0, stop=3 * PERIOD, step=1e-12, phase=0.3):
    """A control voltage with harmonics at 250 and 500 MHz on a level and a straight drift."""
    t = np.arange(0.0, stop + step / 2, step)
    v = (0.35 + drift * t / stop + first * np.sin(2 * np.pi * t / PERIOD + phase)
         + second * np.cos(4 * np.pi * t / PERIOD))
    return t, v


def test_ripple_known_answer():
    t, v = control(100e-6, 800e-6)
    assert spur.ripple(t, v, PERIOD, PERIOD, 2) == pytest.approx([100e-6, 800e-6], rel=1e-3)


def test_ripple_keeps_the_harmonics_apart():
    t, v = control(800e-6, 100e-6)
    first, second = spur.ripple(t, v, PERIOD, PERIOD, 2)
    assert first == pytest.approx(800e-6, rel=1e-3) and second == pytest.approx(100e-6, rel=1e-3)


def test_ripple_takes_off_a_drift():
    t, v = control(100e-6, 800e-6, drift=5e-3)
    assert spur.ripple(t, v, PERIOD, PERIOD, 2) == pytest.approx([100e-6, 800e-6], rel=1e-3)
    assert spur.ripple(t, v, 0.0, PERIOD, 1) == pytest.approx([100e-6, 800e-6], rel=1e-3)


def test_ripple_of_a_square_current_into_a_capacitor():
    # +-16 uA alternating every 1 ns into 1.45 pF: a triangle whose 500 MHz term is 8 I / (pi^2 C f)
    t = np.arange(0.0, 8e-9 + 0.5e-12, 1e-12)
    current = np.where((t % 2e-9) < 1e-9, 16e-6, -16e-6)
    v = np.concatenate([[0.0], np.cumsum(current[1:] * np.diff(t))]) / 1.45e-12
    expected = 4 * 16e-6 / np.pi / (2 * np.pi * 500e6 * 1.45e-12)
    first, second = spur.ripple(t, v, 0.0, PERIOD, 2)
    assert second == pytest.approx(expected, rel=0.01) and first < 0.01 * second


def test_ripple_rejects_a_window_outside_the_run():
    t, v = control(100e-6, 800e-6)
    with pytest.raises(MeasureError):
        spur.ripple(t, v, 2 * PERIOD, PERIOD, 2)
    with pytest.raises(MeasureError):
        spur.ripple(t, v, PERIOD, PERIOD, 1.5)


def test_ripple_rejects_garbled_input():
    t, v = control(100e-6, 800e-6)
    with pytest.raises(MeasureError):
        spur.ripple(t[::-1], v, PERIOD, PERIOD, 1)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        spur.ripple(t, bad, PERIOD, PERIOD, 1)
    with pytest.raises(MeasureError):
        spur.ripple(t, v[:-1], PERIOD, PERIOD, 1)


def test_spur_known_answer():
    assert spur.spur_dbc(4e9, 1e-3, 500e6) == pytest.approx(20 * np.log10(4e-3))
    assert spur.spur_dbc(4e9, 1e-3, 250e6) == pytest.approx(20 * np.log10(8e-3))
    assert spur.spur_dbc(8e9, 1e-3, 500e6) - spur.spur_dbc(4e9, 1e-3, 500e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude, offset", [(0.0, 1e-3, 5e8), (4e9, -1e-3, 5e8), (4e9, 1e-3, 0.0),
                                                     (4e9, float("nan"), 5e8)])
def test_spur_rejects_bad_input(kvco, amplitude, offset):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, offset)


def test_log_slope_known_answer_and_sign():
    assert spur.log_slope(3.0e9, 3.0e9 * np.exp(0.02), 0.02) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        spur.log_slope(3.1e9, 3.0e9, 0.02)
    with pytest.raises(MeasureError):
        spur.log_slope(0.0, 3.0e9, 0.02)


def test_steady_compares_against_the_largest():
    assert spur.steady([100e-6, 800e-6], [110e-6, 790e-6], 0.05)
    assert not spur.steady([100e-6, 800e-6], [100e-6, 700e-6], 0.05)
    with pytest.raises(MeasureError):
        spur.steady([100e-6], [100e-6, 800e-6], 0.05)


def test_worst_in_both_orders():
    low, high = {"spur_dbc": -50.0, "n": 12}, {"spur_dbc": -40.0, "n": 20}
    assert spur.worst([low, high])["n"] == 20
    assert spur.worst([high, low])["n"] == 20
    with pytest.raises(MeasureError):
        spur.worst([])
    with pytest.raises(MeasureError):
        spur.worst([low, {"n": 16}])


def test_pump_case_runs_again_longer_only_when_the_ripple_still_moves(monkeypatch):
    from benches import pump

    calls = []

    def judged(name, n, vtune, slope, periods):
        calls.append((name, periods))
        if periods == pump.PERIODS:
            raise pump.NotSteady(f"{name}: the ripple is not periodic yet")
        return {"periods": periods}

    monkeypatch.setattr(pump, "judged", judged)
    assert pump.case(20, 0.25, 1.0) == {"periods": pump.LONG_PERIODS}
    assert calls == [("spur_n20_v2500", pump.PERIODS), ("spur_n20_v2500_long", pump.LONG_PERIODS)]


def test_pump_case_does_not_retry_a_run_out_of_lock(monkeypatch):
    from benches import pump

    def judged(name, n, vtune, slope, periods):
        raise MeasureError(f"{name}: not in lock")

    monkeypatch.setattr(pump, "judged", judged)
    with pytest.raises(MeasureError):
        pump.case(20, 0.25, 1.0)
