import numpy as np
import pytest

from vesra import measure


def square(frequency, duty, stop, step=1e-12, delay=0.0, low=0.0, high=0.7, edge=10e-12):
    """A trapezoid clock with given frequency and duty, edges of `edge` seconds."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    period = 1.0 / frequency
    rise = edge / period
    high_part = duty - rise
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < rise + high_part, 1.0,
                             np.where(phase < 2 * rise + high_part, 1.0 - (phase - rise - high_part) / rise, 0.0)))
    return t, low + (high - low) * wave


def test_frequency_known_answer():
    t, v = square(4.0e9, 0.5, 5e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_is_not_half_or_double():
    t, v = square(2.0e9, 0.5, 5e-9)
    f = measure.frequency(t, v, 0.35)
    assert abs(f - 2.0e9) < 0.01e9 and abs(f - 4.0e9) > 1e9


def test_duty_known_answer_and_edge_sense():
    t, v = square(1.0e9, 0.3, 10e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(t, 0.7 - v, 0.35) == pytest.approx(0.7, abs=0.005)


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_too_few_edges_fails():
    t, v = square(1.0e9, 0.5, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35, least=5)


def test_garbled_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.duty([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_band_figures_known_answer():
    lows = [2.8, 3.1, 3.4]
    highs = [3.3, 3.6, 4.0]
    fmin, fmax, overlap = measure.band_figures(lows, highs)
    assert fmin == 2.8 and fmax == 4.0
    assert overlap == pytest.approx(min((3.3 - 3.1) / 3.1, (3.6 - 3.4) / 3.4) * 100)


def test_band_overlap_worst_in_either_order():
    small_first = measure.band_figures([1.0, 1.5, 2.0], [1.55, 2.2, 2.5])[2]
    small_last = measure.band_figures([1.0, 1.5, 2.0], [1.7, 2.02, 2.5])[2]
    assert small_first == pytest.approx(100 * 0.05 / 1.5)
    assert small_last == pytest.approx(100 * 0.02 / 2.0)


def test_band_gap_is_negative_overlap():
    assert measure.band_figures([1.0, 2.0], [1.8, 2.5])[2] == pytest.approx(-10.0)


def test_band_figures_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.band_figures([1.0], [2.0])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([1.0, float("nan")], [2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([1.0, 2.0], [0.9, 3.0])


def test_settled_known_answer():
    times = np.arange(100) * 4e-9
    error = 30.0 * np.exp(-times / 50e-9)
    locked, when = measure.settled(times, error, 5.0, np.ones(100), hold=32)
    expected = times[np.nonzero(error - error[-1] <= 5.0)[0][0]]
    assert locked and when == pytest.approx(expected)


def test_settled_sign_of_error_does_not_matter():
    times = np.arange(100) * 4e-9
    error = 30.0 * np.exp(-times / 50e-9)
    assert measure.settled(times, error, 5.0, hold=32) == measure.settled(times, -error, 5.0, hold=32)


def test_settled_fails_when_lock_flag_drops_or_late():
    times = np.arange(100) * 4e-9
    error = np.zeros(100)
    flag = np.ones(100)
    flag[90] = 0
    assert not measure.settled(times, error, 5.0, flag, hold=32)[0]
    late = np.zeros(100)
    late[80] = 20.0
    assert not measure.settled(times, late, 5.0, flag * 0 + 1, hold=32)[0]


def test_settled_rejects_short_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.settled(np.arange(10.0), np.zeros(10), 5.0, hold=32)
    with pytest.raises(measure.MeasureError):
        measure.settled(np.arange(40.0), np.zeros(40), 5.0, np.ones(39), hold=32)


def test_phase_errors_known_answer_and_sign():
    period = 4e-9
    r = np.arange(1, 11) * period
    ahead = r - period * (0.25 + 30 / 360)
    times, errors, slips = measure.phase_errors(r, ahead, period)
    assert errors == pytest.approx(np.full(9, 30.0)) and slips == 0
    behind = r - period * (0.25 - 30 / 360)
    assert measure.phase_errors(r, behind, period)[1] == pytest.approx(np.full(9, -30.0))


def test_phase_errors_counts_slips():
    period = 4e-9
    r = np.arange(1, 11) * period
    v = list(r - period / 4)
    v.insert(5, v[4] + period / 2)
    assert measure.phase_errors(r, np.array(v), period)[2] == 1
    del v[7]
    del v[7]
    assert measure.phase_errors(r, np.array(v), period)[2] == 3


def test_phase_errors_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [0.5e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9, 5e-9], [6e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9, 5e-9], [0.5e-9], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([5e-9, 1e-9], [0.5e-9], 4e-9)


def test_drift_known_answer():
    error = 5.0 - 0.04 * np.arange(100)
    final, slope = measure.drift(error, 32)
    assert slope == pytest.approx(-0.04) and final == pytest.approx(error[-1])
    rising = measure.drift(error[::-1], 32)
    assert rising[1] == pytest.approx(0.04) and rising[0] == pytest.approx(error[0])


def test_drift_of_a_still_error_with_ripple():
    error = np.full(64, 2.0) + 0.3 * (-1.0) ** np.arange(64)
    final, slope = measure.drift(error, 32)
    assert abs(slope) < 0.02 and final == pytest.approx(2.0, abs=0.3)


def test_drift_rejects_short_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.drift(np.zeros(20), 32)
    garbled = np.zeros(40)
    garbled[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.drift(garbled, 32)


def test_settled_against_a_given_final_value():
    times = np.arange(100) * 4e-9
    # an undershoot to -4 degrees that creeps back to 0 after the last sample
    error = 30.0 * np.exp(-times / 20e-9) - 4.0 * np.exp(-times / 400e-9)
    near_last = measure.settled(times, error, 5.0)[1]
    near_zero = measure.settled(times, error, 5.0, final=0.0)[1]
    assert near_zero == pytest.approx(28e-9)
    assert near_last == pytest.approx(times[np.nonzero(error <= error[-1] + 5.0)[0][0]]) == pytest.approx(32e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled(times, error, 5.0, final=float("nan"))


def test_trajectory_gap_known_answer_in_both_orders():
    times = np.arange(50) * 4e-9
    first = 30.0 * np.exp(-times / 40e-9)
    second = first.copy()
    second[10] += 3.0
    second[20] -= 1.5
    assert measure.trajectory_gap(times, first, times, second, 30.0, 4e-11) == pytest.approx(10.0)
    assert measure.trajectory_gap(times, second, times, first, 30.0, 4e-11) == pytest.approx(10.0)
    assert measure.trajectory_gap(times, first, times, second, -30.0, 4e-11) == pytest.approx(10.0)


def test_trajectory_gap_rejects_mismatched_or_garbled_input():
    times = np.arange(50) * 4e-9
    error = np.zeros(50)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_gap(times, error, times[:-1], error[:-1], 30.0, 4e-11)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_gap(times, error, times + 4e-9, error, 30.0, 4e-11)
    with pytest.raises(measure.MeasureError):
        measure.trajectory_gap(times, error, times, error, 0.0, 4e-11)
    garbled = error.copy()
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trajectory_gap(times, error, times, garbled, 30.0, 4e-11)
