import numpy as np
import pytest

from vesra import lockpoint
from vesra.measure import MeasureError

PERIOD = 4e-9
STEP = 0.5e-12


def clock(t, rise, duty, edge=10e-12):
    """A trapezoid clock rising at rise (mid-swing) with the given duty, 0 to 0.7 V."""
    phase = ((t - rise + edge / 2) / PERIOD) % 1.0
    ramp = edge / PERIOD
    high = duty
    wave = np.clip(np.minimum(phase / ramp, (high + ramp / 2 - phase) / ramp + 0.5), 0.0, 1.0)
    return 0.7 * wave


def ideal(lead, duty_v=0.5, duty_r=0.5, i_up=16e-6, i_dn=16e-6, stop=3 * PERIOD):
    """R and V of the given duties, V leading R by lead, and an ideal XOR detector's pump current."""
    t = np.arange(0.0, stop, STEP)
    r_rise = 1.5 * PERIOD / 2
    r = clock(t, r_rise, duty_r)
    v = clock(t, r_rise - lead, duty_v)
    same = (r > 0.35) == (v > 0.35)
    return t, r, v, np.where(same, i_up, -i_dn)


def expected(duty_v, duty_r, i_up, i_dn):
    return (duty_v - duty_r) * PERIOD / 2 + (i_up - i_dn) / (i_up + i_dn) * PERIOD / 4


def measure(lead, **kwargs):
    t, r, v, current = ideal(lead, **kwargs)
    return lockpoint.lock_offset(t, r, v, current, PERIOD, PERIOD, kwargs.get("i_up", 16e-6),
                                 kwargs.get("i_dn", 16e-6), 0.35)


def test_balanced_inputs_lock_at_a_quarter_period():
    for lead in (PERIOD / 4, PERIOD / 4 + 40e-12, PERIOD / 4 - 60e-12):
        assert measure(lead)["offset"] == pytest.approx(0.0, abs=1e-12)


def test_pump_mismatch_moves_the_lock_point_by_its_share():
    parts = measure(PERIOD / 4 + 30e-12, i_up=14e-6, i_dn=16e-6)
    assert parts["offset"] == pytest.approx(expected(0.5, 0.5, 14e-6, 16e-6), abs=1e-12)
    assert parts["offset"] == pytest.approx(-66.7e-12, abs=0.5e-12)
    assert parts["pump"] == pytest.approx(parts["offset"], abs=1e-12) and abs(parts["rest"]) < 1e-12


def test_pump_mismatch_of_the_other_sign():
    parts = measure(PERIOD / 4 - 30e-12, i_up=16e-6, i_dn=14e-6)
    assert parts["offset"] == pytest.approx(+66.7e-12, abs=0.5e-12)


def test_duty_moves_the_lock_point_by_half_a_period_per_unit():
    parts = measure(PERIOD / 4, duty_v=0.51, duty_r=0.5)
    assert parts["offset"] == pytest.approx(20e-12, abs=0.5e-12)
    assert parts["duty"] == pytest.approx(20e-12, abs=0.5e-12) and abs(parts["rest"]) < 0.5e-12
    parts = measure(PERIOD / 4, duty_v=0.5, duty_r=0.51)
    assert parts["offset"] == pytest.approx(-20e-12, abs=0.5e-12)


def test_both_together_and_far_from_lock():
    for lead in (PERIOD / 4 + 100e-12, PERIOD / 4 - 100e-12):
        parts = measure(lead, duty_v=0.505, duty_r=0.497, i_up=15e-6, i_dn=17e-6)
        assert parts["offset"] == pytest.approx(expected(0.505, 0.497, 15e-6, 17e-6), abs=0.5e-12)


def test_skew_lands_in_the_rest():
    # the pump's current follows the detector's inputs 15 ps late after V's edges only
    t, r, v, _ = ideal(PERIOD / 4)
    late_v = np.interp(t - 15e-12, t, v)
    current = np.where((r > 0.35) == (late_v > 0.35), 16e-6, -16e-6)
    parts = lockpoint.lock_offset(t, r, v, current, PERIOD, PERIOD, 16e-6, 16e-6, 0.35)
    assert parts["rest"] == pytest.approx(15e-12, abs=0.5e-12)


def test_missing_edges_and_bad_currents_fail():
    t, r, v, current = ideal(PERIOD / 4)
    with pytest.raises(MeasureError):
        lockpoint.lock_offset(t, r, np.zeros_like(v), current, PERIOD, PERIOD, 16e-6, 16e-6, 0.35)
    with pytest.raises(MeasureError):
        lockpoint.lock_offset(t, r, v, current, 2.5 * PERIOD, PERIOD, 16e-6, 16e-6, 0.35)
    with pytest.raises(MeasureError):
        lockpoint.lock_offset(t, r, v, current, PERIOD, PERIOD, 0.0, 16e-6, 0.35)
    with pytest.raises(MeasureError):
        lockpoint.lock_offset(t, r, v, current[:-1], PERIOD, PERIOD, 16e-6, 16e-6, 0.35)


def test_worst_keeps_the_sign_in_both_orders():
    assert lockpoint.worst([12e-12, -30e-12]) == -30e-12
    assert lockpoint.worst([-30e-12, 12e-12]) == -30e-12
    assert lockpoint.worst([40e-12, -30e-12]) == 40e-12
    with pytest.raises(MeasureError):
        lockpoint.worst([])
