import json

import numpy as np
import pytest

from benches.ramp import figures, plant
from model.event import ModelError


# Slips

def test_no_slip_in_a_steady_lock():
    errors = 3.0 * np.sin(np.arange(500) / 20.0)
    assert figures.slips(errors, np.ones(500)) == 0


def test_a_fast_feedback_slips_once():
    # V gains 5 degrees a cycle for 100 cycles: the error runs to 270, then a cycle holds two rises
    lead = np.arange(100) * 5.0
    errors = (lead + 90.0) % 360.0 - 90.0
    rises = np.ones(100, dtype=int)
    rises[1:][np.diff(errors) < 0] = 2
    assert figures.unwrapped(errors, rises) == pytest.approx(lead)
    assert figures.slips(errors, rises) == 1


def test_a_slow_feedback_slips_the_other_way():
    lag = -np.arange(100) * 7.0
    errors = (lag + 90.0) % 360.0 - 90.0
    rises = np.ones(100, dtype=int)
    rises[1:][np.diff(errors) > 0] = 0
    phase = figures.unwrapped(errors, rises)
    assert phase == pytest.approx(lag)
    assert figures.slips(errors, rises) == 2


def test_an_excursion_past_half_a_cycle_and_back_counts_twice():
    phase = np.concatenate([np.linspace(0, 200, 50), np.linspace(200, 0, 50)])
    assert figures.slips(phase, np.ones(100)) == 2
    assert figures.slips(0.85 * phase, np.ones(100)) == 0


@pytest.mark.parametrize("errors, rises", [
    ([1.0, 2.0], [1]),
    ([1.0, np.nan], [1, 1]),
    ([], []),
    ([1.0, 2.0], [1, 1.5]),
    ([1.0, 2.0], [1, -1]),
])
def test_garbled_slip_input_fails(errors, rises):
    with pytest.raises(figures.FigureError):
        figures.slips(errors, rises)


# Unlocked time

def test_unlocked_time_counts_after_the_first_lock_only():
    locked = np.array([0] * 100 + [1] * 50 + [0] * 25 + [1] * 200)
    assert figures.unlocked_us(locked) == pytest.approx(25 * 4e-9 * 1e6)
    assert figures.unlocked_us(locked, period=8e-9) == pytest.approx(25 * 8e-9 * 1e6)


def test_unlocked_time_is_zero_when_lock_holds():
    assert figures.unlocked_us([0, 0, 1, 1, 1]) == 0.0


@pytest.mark.parametrize("locked", [[0, 0, 0], [], [1, np.nan]])
def test_no_lock_or_garbled_status_fails(locked):
    with pytest.raises(figures.FigureError):
        figures.unlocked_us(locked)


# Band steps

def step_record(peaks, length=400, offset=2.0):
    """Bands stepping up at 100, 200, ... with a triangular error bump of the given peak after each."""
    bands = np.full(length * len(peaks) + 100, 8)
    phase = np.full(bands.size, offset)
    for i, peak in enumerate(peaks):
        start = 100 + i * length
        bands[start:] += 1
        bump = peak * np.concatenate([np.linspace(0, 1, 40), np.linspace(1, 0, 120)])
        phase[start:start + bump.size] += bump
    temps = np.linspace(-40, 125, bands.size)
    return bands, phase, temps


def test_step_peaks_known_answer():
    bands, phase, temps = step_record([20.0, -35.0])
    steps = figures.band_steps(bands, phase, temps, window=4096)
    assert [(s["from"], s["to"]) for s in steps] == [(8, 9), (9, 10)]
    assert [s["cycle"] for s in steps] == [100, 500]
    assert steps[0]["peak_deg"] == pytest.approx(22.0)
    assert steps[0]["excursion_deg"] == pytest.approx(20.0)
    assert steps[1]["peak_deg"] == pytest.approx(33.0)
    assert steps[1]["temp"] == pytest.approx(temps[500])


@pytest.mark.parametrize("peaks, worst", [([10.0, 40.0], 1), ([40.0, 10.0], 0)])
def test_worst_step_in_both_orders(peaks, worst):
    bands, phase, temps = step_record(peaks, offset=0.0)
    steps = figures.band_steps(bands, phase, temps, window=4096)
    assert figures.worst_step(steps)["cycle"] == steps[worst]["cycle"]
    assert figures.worst_step(steps)["peak_deg"] == pytest.approx(40.0)


def test_step_down_is_seen_with_its_direction():
    bands, phase, temps = step_record([15.0])
    steps = figures.band_steps(bands[::-1].copy(), phase[::-1].copy(), temps, window=4096)
    assert [(s["from"], s["to"]) for s in steps] == [(9, 8)]


def test_window_stops_at_the_limit():
    bands, phase, temps = step_record([30.0])
    assert figures.band_steps(bands, phase, temps, window=10)[0]["peak_deg"] == pytest.approx(2.0 + 30.0 * 9 / 39)


def test_no_step_fails_the_worst():
    with pytest.raises(figures.FigureError):
        figures.worst_step(figures.band_steps(np.full(50, 8), np.zeros(50), np.zeros(50), window=100))


def test_garbled_step_record_fails():
    bands, phase, temps = step_record([10.0])
    with pytest.raises(figures.FigureError):
        figures.band_steps(bands, phase[:-1], temps, window=100)
    phase[3] = np.nan
    with pytest.raises(figures.FigureError):
        figures.band_steps(bands, phase, temps, window=100)
