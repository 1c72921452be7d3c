"""Checks of the oscillator bench's own measurements."""

import numpy as np
import pytest

from benches import vco
from vesra.measure import MeasureError


def square(frequency, duty, stop=6e-9, high=0.7, points=60000, delay=0.0):
    time = np.linspace(0.0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def chirp(frequencies, hold, start, duty=0.5, points_per_ns=2000):
    """A clock at frequencies[0] until start + hold, then each next one for hold, phase continuous."""
    stop = start + hold * len(frequencies)
    time = np.linspace(0.0, stop, int(stop * 1e9 * points_per_ns))
    index = np.clip(((time - start) // hold).astype(int), 0, len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * (time[1] - time[0])
    return time, np.where(phase % 1.0 < duty, 0.7, 0.0)


def test_known_clock():
    time, clock = square(4.0e9, 0.40)
    frequency, duty = vco.clock_figures(time, clock)
    assert frequency == pytest.approx(4.0e9, rel=2e-3)
    assert duty == pytest.approx(0.40, abs=0.005)


def test_high_and_low_phases_not_swapped():
    time, clock = square(2.5e9, 0.70, delay=37e-12)
    frequency, duty = vco.clock_figures(time, clock)
    assert frequency == pytest.approx(2.5e9, rel=2e-3)
    assert duty == pytest.approx(0.70, abs=0.005)


def test_start_up_is_ignored():
    time, clock = square(3.0e9, 0.5)
    clock[time < vco.START] = 0.35
    frequency, _ = vco.clock_figures(time, clock)
    assert frequency == pytest.approx(3.0e9, rel=2e-3)


def test_dead_clock_fails():
    time = np.linspace(0.0, 6e-9, 1000)
    with pytest.raises(MeasureError, match="does not swing"):
        vco.clock_figures(time, np.full_like(time, 0.35))
    with pytest.raises(MeasureError, match="does not swing"):
        vco.rough_frequencies(time, np.full_like(time, 0.35), [(1e-9, 6e-9)])


def test_garbled_clock_fails():
    time, clock = square(4.0e9, 0.5)
    clock[5000] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        vco.clock_figures(time, clock)
    with pytest.raises(MeasureError):
        vco.clock_figures(time[:-1], clock)


def test_too_few_periods_fail():
    time, clock = square(0.5e9, 0.5)
    with pytest.raises(MeasureError):
        vco.clock_figures(time, clock)


def test_each_level_gets_its_own_frequency_in_order():
    hold, start = 4e-9, 1.5e-9
    time, clock = chirp([3.0e9, 3.3e9, 2.7e9], hold, start)
    windows = [(start + i * hold + 0.5e-9, start + (i + 1) * hold) for i in range(3)]
    found = vco.level_figures(time, clock, windows)
    assert [f for f, _ in found] == pytest.approx([3.0e9, 3.3e9, 2.7e9], rel=2e-3)
    assert [d for _, d in found] == pytest.approx([0.5] * 3, abs=0.01)
    rough = vco.rough_frequencies(time, clock, windows)
    assert rough == pytest.approx([3.0e9, 3.3e9, 2.7e9], rel=1e-2)


def test_a_window_short_of_cycles_fails():
    time, clock = chirp([3.0e9], 2e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        vco.level_figures(time, clock, [(2.0e-9, 3.5e-9)])


def test_staircase_holds_each_level_for_its_window():
    text = vco.staircase([0.25, 0.3, 0.45], 1.5e-9, 4e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.25)
    assert points[1:3] == [(pytest.approx(5.5e-9), 0.25), (pytest.approx(5.52e-9), 0.3)]
    assert points[3:] == [(pytest.approx(9.5e-9), 0.3), (pytest.approx(9.52e-9), 0.45)]


def test_timing_from_the_band_frequencies():
    step, hold, stop = vco.timing(2.0e9, 5.0e9, 2)
    assert step == pytest.approx(1 / (50 * 5.0e9))
    assert hold == pytest.approx(vco.SETTLE + (vco.CYCLES + 1) / 2.0e9)
    assert stop == pytest.approx(vco.START + 2 * hold)
    with pytest.raises(ValueError):
        vco.timing(5.0e9, 2.0e9, 2)


def test_levels_follow_the_monitor_window():
    assert vco.tuning_levels(0.665, False) == pytest.approx([0.2375, 0.4275])
    assert vco.tuning_levels(0.735, False) == pytest.approx([0.2625, 0.4725])
    levels = vco.tuning_levels(0.70, True)
    assert levels == pytest.approx([0.25, 0.275, 0.3375, 0.3625, 0.425, 0.45])


def test_gains_at_the_edges_and_middle_are_not_swapped():
    values = vco.tuning_levels(0.70, True)
    # 2 GHz/V in the lower part, 4 in the middle, 6 at the top
    frequencies = [4.0e9, 4.05e9, 4.2e9, 4.3e9, 4.5e9, 4.65e9]
    low, middle, high = vco.gains(values, frequencies)
    assert low == pytest.approx(2.0e9)
    assert middle == pytest.approx(4.0e9)
    assert high == pytest.approx(6.0e9)
    with pytest.raises(MeasureError):
        vco.gains(values[:4], frequencies[:4])


def test_thermometer_code():
    assert vco.thermometer(0) == [False] * 15
    assert vco.thermometer(15) == [True] * 15
    assert vco.thermometer(5) == [True] * 5 + [False] * 10
    with pytest.raises(ValueError):
        vco.thermometer(16)


def test_gain_sign_and_scale():
    assert vco.gain(4.0e9, 4.2e9, 0.1) == pytest.approx(2.0e9)
    assert vco.gain(4.2e9, 4.0e9, 0.1) == pytest.approx(-2.0e9)
    with pytest.raises(ValueError):
        vco.gain(4.0e9, 4.2e9, 0.0)


def test_deck_drives_the_band_lines_and_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    text = vco.deck(3, 0.3)
    assert "VBAND2 BAND_T_2 0 {vdd}" in text
    assert "VBAND3 BAND_T_3 0 0" in text
    assert "VTUNE VTUNE 0 0.3" in text
    assert ".temp" not in text
    assert ".temp -40" in vco.deck(3, 0.3, temp=-40)
    assert "v(xvco.xring.x2)=0.7 v(xvco.xring.x3)=0 " in text
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        vco.deck(3, 0.3)


class FakeRun:
    """Stands in for ngspice: a staircase run of a band whose frequencies are set by the test."""

    def __init__(self, frequencies):
        self.frequencies, self.steps = frequencies, []

    def __call__(self, name, body, signals, stop, step=None):
        self.steps.append(step)
        hold = (stop - vco.START) / len(self.frequencies)
        time, clock = chirp(self.frequencies, hold, vco.START, points_per_ns=int(0.5 / step / 1e9) + 1)
        return {"time": time, "v(CK0)": clock}


def test_a_short_guess_is_run_again(monkeypatch):
    fake = FakeRun([3.0e9, 3.6e9])
    monkeypatch.setattr(vco, "run", fake)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    found = vco.tuning_run(4, [0.25, 0.45], (2.0e9, 3.0e9))
    assert [f for f, _ in found] == pytest.approx([3.0e9, 3.6e9], rel=2e-3)
    assert len(fake.steps) == 2
    assert fake.steps[1] < fake.steps[0]


def test_fewer_cycles_a_level_give_a_shorter_run_with_the_same_frequencies(monkeypatch):
    stops = {}
    for cycles in (vco.CYCLES, vco.BAND_CYCLES):
        fake = FakeRun([3.0e9, 3.6e9])

        def recorded(name, body, signals, stop, step=None, fake=fake, cycles=cycles):
            stops[cycles] = stop
            return fake(name, body, signals, stop, step)

        monkeypatch.setattr(vco, "run", recorded)
        monkeypatch.setenv("SIGNOFF_VDD", "0.7")
        found = vco.tuning_run(4, [0.25, 0.45], (2.9e9, 3.7e9), cycles=cycles)
        # the fake clock is sampled at the run's own step, about 11 ps, so a few periods read to 0.5 %
        assert [f for f, _ in found] == pytest.approx([3.0e9, 3.6e9], rel=5e-3)
    # two levels of SETTLE and cycles + 1 periods at 2.9 GHz
    assert stops[vco.CYCLES] - stops[vco.BAND_CYCLES] == pytest.approx(2 * (vco.CYCLES - vco.BAND_CYCLES) / 2.9e9)


def test_a_level_short_of_its_cycles_fails():
    time, clock = chirp([4.0e9], 1.2e-9, 0.0)
    with pytest.raises(MeasureError, match="rising edges"):
        vco.level_figures(time, clock, [(0.0, 1.2e-9)], least=vco.CYCLES)
    assert vco.level_figures(time, clock, [(0.0, 1.2e-9)], least=3)[0][0] == pytest.approx(4.0e9, rel=2e-3)


def test_a_guess_that_never_fits_fails(monkeypatch):
    class Runaway(FakeRun):
        def __call__(self, *args, **kwargs):
            self.frequencies = [f * 2 for f in self.frequencies]
            return super().__call__(*args, **kwargs)

    monkeypatch.setattr(vco, "run", Runaway([3.0e9, 3.6e9]))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(MeasureError, match="did not fit"):
        vco.tuning_run(4, [0.25, 0.45], (2.0e9, 3.0e9))


def test_a_single_level_is_sized_for_the_loop_range(monkeypatch):
    fake = FakeRun([4.0e9])
    monkeypatch.setattr(vco, "run", fake)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    frequency, _ = vco.received(7, 0.35)
    assert frequency == pytest.approx(4.0e9, rel=2e-3)
    assert fake.steps == [pytest.approx(1.0 / (50 * 6.5e9))]


def test_a_slow_band_at_a_single_level_is_run_again(monkeypatch):
    fake = FakeRun([1.6e9])
    monkeypatch.setattr(vco, "run", fake)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    frequency, _ = vco.received(0, 0.35)
    assert frequency == pytest.approx(1.6e9, rel=2e-3)
    assert len(fake.steps) == 2


def test_deck_moves_the_supply_and_its_levels_but_not_vtune(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    low, high = vco.deck(3, 0.35, supply=-0.01), vco.deck(3, 0.35, supply=0.01)
    assert "VDD VDD 0 PWL(0 0 100p {vdd-0.01})" in low
    assert "VDD VDD 0 PWL(0 0 100p {vdd+0.01})" in high
    assert "VBAND2 BAND_T_2 0 {vdd+0.01}" in high
    assert "v(xvco.xring.x2)=0.71 v(xvco.xring.x3)=0 " in high
    assert "v(xvco.xring.x2)=0.69 " in low
    assert "VTUNE VTUNE 0 0.35" in low and "VTUNE VTUNE 0 0.35" in high
    assert "{vdd}" not in high


def edge_bank(middles, spread=0.2e9):
    middles = np.asarray(middles, dtype=float)
    return middles - spread, middles + spread


@pytest.mark.parametrize("middles, band", [
    (3.0e9 + 0.15e9 * np.arange(16), 7),
    (2.5e9 + 0.25e9 * np.arange(16), 6),
])
def test_pushing_band_is_nearest_four_gigahertz(middles, band):
    # 4.05 GHz beats 3.90 in the first bank, 4.00 is exact in the second
    assert vco.pushing_band(*edge_bank(middles)) == band


def test_pushing_band_picks_the_nearer_side_both_ways():
    below = 3.0e9 + 0.2e9 * np.arange(16)
    below[4], below[5] = 3.97e9, 4.1e9
    assert vco.pushing_band(*edge_bank(below)) == 4
    above = below.copy()
    above[4], above[5] = 3.9e9, 4.02e9
    assert vco.pushing_band(*edge_bank(above)) == 5


@pytest.mark.parametrize("lows, highs", [
    (np.full(15, 3.9e9), np.full(15, 4.1e9)),
    (np.full(16, 3.9e9), np.full(16, 3.8e9)),
    (np.r_[np.nan, np.full(15, 3.9e9)], np.full(16, 4.1e9)),
])
def test_pushing_band_fails_on_a_garbled_bank(lows, highs):
    with pytest.raises(MeasureError):
        vco.pushing_band(lows, highs)


def plane(values, pushing, kvco, step=0.01, f0=4.0e9, middle=0.35):
    """Frequencies of an oscillator that is linear in VTUNE and VDD, at both shifted supplies."""
    return [[f0 + kvco * (v - middle) + pushing * shift for v in values] for shift in (-step, step)]


def test_supply_figures_known_answer():
    values = [0.3375, 0.3625]
    lower, upper = plane(values, 7.0e9, 4.5e9)
    pushing, kvco = vco.supply_figures(values, lower, upper)
    assert pushing == pytest.approx(7.0e9)
    assert kvco == pytest.approx(4.5e9)


def test_supply_figures_catch_a_swapped_supply_and_the_step():
    values = [0.3375, 0.3625]
    lower, upper = plane(values, 7.0e9, 4.5e9)
    assert vco.supply_figures(values, upper, lower)[0] == pytest.approx(-7.0e9)
    # the runs are 2 steps apart, so a step twice as large halves the figure
    assert vco.supply_figures(values, lower, upper, step=0.02)[0] == pytest.approx(3.5e9)
    lower, upper = plane(values, -2.0e9, 4.5e9)
    assert vco.supply_figures(values, lower, upper)[0] == pytest.approx(-2.0e9)


def test_supply_figures_kvco_is_the_mean_of_both_supplies():
    values = [0.3375, 0.3625]
    lower = [4.0e9, 4.1e9]
    upper = [4.2e9, 4.35e9]
    assert vco.supply_figures(values, lower, upper)[1] == pytest.approx(5.0e9)


@pytest.mark.parametrize("values, lower, upper", [
    ([0.3375], [4.0e9], [4.1e9]),
    ([0.3375, 0.3625], [4.0e9, np.nan], [4.1e9, 4.2e9]),
    ([0.3375, 0.3625], [4.0e9, 4.1e9], [0.0, 4.2e9]),
    ([0.3625, 0.3375], [4.0e9, 4.1e9], [4.1e9, 4.2e9]),
    ([0.3375, 0.3625], [4.1e9, 4.0e9], [4.2e9, 4.1e9]),
    ([0.3375, 0.3625], [4.0e9, 4.1e9, 4.2e9], [4.1e9, 4.2e9]),
])
def test_supply_figures_fail_on_garbled_input(values, lower, upper):
    with pytest.raises(MeasureError):
        vco.supply_figures(values, lower, upper)


def test_pushing_point_runs_both_supplies_at_the_middle(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    middles = 3.0e9 + 0.15e9 * np.arange(16)
    lows, highs = edge_bank(middles)
    runs = []

    def fake_tuning_run(band, values, guess, temp=None, name=None, supply=0.0, cycles=vco.CYCLES):
        runs.append((band, tuple(values), supply, name))
        return [(f, 0.5) for f in plane(values, 8.0e9, 4.0e9, f0=middles[band])[supply > 0]]

    monkeypatch.setattr(vco, "tuning_run", fake_tuning_run)
    band, vtune, pushing, kvco = vco.pushing_point(0.7, lows, highs)
    assert band == 7
    assert vtune == pytest.approx(0.35)
    assert pushing == pytest.approx(8.0e9)
    assert kvco == pytest.approx(4.0e9)
    assert [r[2] for r in runs] == [-0.01, 0.01]
    assert runs[0][1] == pytest.approx((0.3375, 0.3625))
    assert runs[0][3] != runs[1][3]
