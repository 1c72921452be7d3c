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


# Plant

LEVELS = [0.22, 0.285, 0.35, 0.415, 0.48]
TEMPS = [-40.0, 27.0, 125.0]


def ring(band, vtune, temp):
    """A bank that slows 0.05 % a degree and bends in temperature, for known answers."""
    return 3.0e9 * 1.09 ** (band - 7) * (1 + 0.9 * (vtune - 0.35)) * (1 - 5e-4 * (temp - 27) + 1e-6 * (temp - 27) ** 2)


def settings(pump_pairs=None, up=None, down=None):
    curves = {str(b): [[ring(b, v, t) for v in LEVELS] for t in TEMPS] for b in (7, 8, 9, 10)}
    pairs = pump_pairs or [[[12e-6, 12.5e-6]] * 5, [[16e-6, 16e-6]] * 5, [[21e-6, 20e-6]] * 5]
    return {
        "fref": 250e6, "vdd": 0.7, "vmid": 0.35, "filter": [2.45e3, 70e-12, 1.45e-12, 17e3, 0.104e-12],
        "oscillator": {"temps": TEMPS, "levels": LEVELS, "curves": curves,
                       "bank": {"-40.0": [ring(b, 0.35, -40) for b in range(16)]}},
        "pump": {"code": 16, "temps": TEMPS, "levels": [0.2, 0.25, 0.35, 0.45, 0.5], "pairs": pairs},
        "glide": [{"temp": -40.0, "up": up or [[0, 1e-6, 2e-6], [0, 0.3, 1]], "down": down or [[0, 3e-6], [0, 1]]},
                  {"temp": 125.0, "up": [[0, 4e-6], [0, 1]], "down": [[0, 5e-6], [0, 1]]}],
    }


def test_oscillator_at_the_measured_points_and_between():
    osc, _ = plant.make_plant(settings())
    oscillator = osc.oscillator
    for temp in TEMPS:
        assert oscillator(8, 0.285, temp) == pytest.approx(ring(8, 0.285, temp), rel=1e-9)
    # quadratic in temperature, so a quadratic drift is exact between the points
    assert oscillator(9, 0.35, 80.0) == pytest.approx(ring(9, 0.35, 80.0), rel=1e-9)
    assert oscillator(9, 0.30, -10.0) == pytest.approx(ring(9, 0.30, -10.0), rel=1e-6)


def test_oscillator_temperature_runs_the_right_way():
    osc, _ = plant.make_plant(settings())
    assert osc.oscillator(8, 0.35, 125.0) < osc.oscillator(8, 0.35, 27.0) < osc.oscillator(8, 0.35, -40.0)


def test_bank_band_away_from_vmid_is_estimated_from_the_gain():
    osc, _ = plant.make_plant(settings())
    assert osc.oscillator(3, 0.35, -40.0) == pytest.approx(ring(3, 0.35, -40.0))
    assert not osc.oscillator.estimated
    assert osc.oscillator(3, 0.30, -40.0) == pytest.approx(ring(3, 0.30, -40.0), rel=1e-9)
    assert osc.oscillator.estimated


def test_bank_band_not_measured_is_estimated():
    data = settings()
    data["oscillator"]["bank_measured"] = [3, 4, 5, 6, 7, 8]
    osc, _ = plant.make_plant(data)
    osc.oscillator(4, 0.35, -40.0)
    assert not osc.oscillator.estimated
    osc.oscillator(12, 0.35, -40.0)
    assert osc.oscillator.estimated


def test_bank_band_away_from_the_cold_end_is_estimated_from_the_drift():
    osc, _ = plant.make_plant(settings())
    # the test ring drifts alike in every band, so the estimate is exact
    assert osc.oscillator(3, 0.35, 60.0) == pytest.approx(ring(3, 0.35, 60.0), rel=1e-9)
    assert osc.oscillator.estimated


def test_oscillator_outside_the_measured_temperatures_fails():
    osc, _ = plant.make_plant(settings())
    with pytest.raises(ModelError):
        osc.oscillator(8, 0.35, 130.0)


def test_pump_interpolates_in_temperature_and_keeps_up_and_down_apart():
    osc, _ = plant.make_plant(settings())
    assert osc.pump(16, 0.35, -40.0) == pytest.approx((12e-6, 12.5e-6))
    assert osc.pump(16, 0.35, 125.0) == pytest.approx((21e-6, 20e-6))
    up, down = osc.pump(16, 0.35, 60.0)
    assert 16e-6 < up < 21e-6 and 16e-6 < down < 20e-6
    with pytest.raises(ModelError):
        osc.pump(20, 0.35, 27.0)


def test_glide_follows_the_direction_and_temperature_set():
    _, glide = plant.make_plant(settings())
    glide.direction, glide.temp = 1, -30.0
    assert glide(0.5e-6) == pytest.approx(0.15)
    assert glide(1.5e-6) == pytest.approx(0.65)
    assert glide(5e-6) == 1.0
    glide.direction = -1
    assert glide(1.5e-6) == pytest.approx(0.5)
    glide.temp = 100.0
    assert glide(1.5e-6) == pytest.approx(0.3)
    glide.direction = 1
    assert glide(1.5e-6) == pytest.approx(0.375)
    assert glide.length(1, -40.0) == pytest.approx(2e-6) and glide.length(-1, -40.0) == pytest.approx(3e-6)
    assert glide.length(1, 125.0) == pytest.approx(4e-6) and glide.length(-1, 60.0) == pytest.approx(5e-6)


def test_glide_span_known_answer():
    times = np.linspace(0, 2e-6, 201)
    assert bench.glide_span(times, times / 2e-6) == pytest.approx(1.6e-6)
    assert bench.glide_span(times, (times / 2e-6) ** 2) == pytest.approx((0.9 ** 0.5 - 0.1 ** 0.5) * 2e-6, rel=1e-3)
    with pytest.raises(Exception):
        bench.glide_span(times, 0.5 * times / 2e-6)


@pytest.mark.parametrize("change", [
    lambda s: s["oscillator"]["curves"]["8"][1].reverse(),
    lambda s: s["oscillator"].pop("bank"),
    lambda s: s["oscillator"]["bank"]["-40.0"].pop(),
    lambda s: s["glide"][0].update(up=[[0, 1e-6], [0, 0.5]]),
    lambda s: s["glide"][1].update(down=[[1e-6, 0], [0, 1]]),
    lambda s: s.update(glide=[]),
    lambda s: s["glide"][0].pop("down"),
    lambda s: s.update(fref="fast"),
    lambda s: s["pump"].update(pairs=[[[1e-6, 1e-6]] * 5] * 2),
])
def test_garbled_plant_fails(change):
    data = settings()
    change(data)
    with pytest.raises(plant.PlantError):
        osc, _ = plant.make_plant(data)
        osc.pump(16, 0.35, 27.0)


def test_plant_file_round_trip(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(settings()))
    osc, glide = plant.load(path)
    assert osc.oscillator(10, 0.415, 27.0) == pytest.approx(ring(10, 0.415, 27.0))
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "bad.json")
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "none.json")


# Staircase runs

from benches.ramp import __main__ as bench, grid  # noqa: E402


def test_staircase_levels_and_windows():
    starts = grid.times(2e-9, [1e-9, 1e-9, 2e-9, 0.5e-9])
    assert starts == pytest.approx([2e-9, 3e-9, 5e-9])
    text = grid.staircase([0.2, 0.3, 0.4, 0.1], starts)
    assert text == "PWL(0 0.2 2e-09 0.2 2.02e-09 0.3 3e-09 0.3 3.02e-09 0.4 5e-09 0.4 5.02e-09 0.1)"
    spans = grid.windows(2e-9, starts, 5.5e-9)
    assert np.array(spans) == pytest.approx(np.array([(grid.FIRST, 2e-9), (2e-9 + grid.SKIP, 3e-9),
                                                      (3e-9 + grid.SKIP, 5e-9), (5e-9 + grid.SKIP, 5.5e-9)]))


def test_one_level_is_counted_from_the_start_up_to_the_stop():
    assert grid.times(2.6e-9, [0.8e-9]) == []
    assert grid.windows(2.6e-9, [], 2.6e-9) == [(grid.FIRST, 2.6e-9)]


def test_levels_cover_two_periods():
    assert grid.hold_for(4e9) == grid.HOLD
    assert grid.hold_for(1e9) == pytest.approx(grid.SKIP + 2e-9)
    assert grid.first_level(1e9) == pytest.approx(grid.FIRST + 2.5e-9)
    assert grid.first_level(8e9) == grid.START
    assert grid.guess(0) < grid.guess(8) < grid.guess(15)


def test_deck_holds_the_band_and_steps_the_tuning(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    deck = grid.staircase_deck(9, [0.3, 0.4], grid.times(2e-9, [1e-9, 1e-9]))
    assert "VTUNE VTUNE 0 PWL(0 0.3 2e-09 0.3 2.02e-09 0.4)" in deck
    assert "VBAND8 BAND_T_8 0 {vdd}" in deck and "VBAND9 BAND_T_9 0 0" in deck
    assert "VFAST BAND_FAST 0 0" in deck
    assert "VTUNE VTUNE 0 0.35" in grid.staircase_deck(9, [0.35], [])


@pytest.mark.parametrize("levels", [[], [0.3, 0.3]])
def test_measure_needs_distinct_levels(levels):
    with pytest.raises(Exception, match="distinct"):
        grid.measure("none", 8, levels, 27.0)


# Band choice

BANK = {band: 2.0e9 * 1.09 ** band for band in range(16)}


@pytest.mark.parametrize("target", [3.0e9, 3.9e9, 4.0e9, 4.4e9])
def test_nearest_band_known_answer(target):
    near = {band: f for band, f in BANK.items() if 4 <= band <= 12}
    assert bench.nearest_band(near, target) == (min(BANK, key=lambda b: abs(BANK[b] - target)), False)


def test_nearest_band_at_the_edge_of_the_measured_says_so():
    near = {band: BANK[band] for band in (7, 8, 9)}
    assert bench.nearest_band(near, BANK[7] * 0.97) == (7, True)
    assert bench.nearest_band(near, BANK[9] * 1.03) == (9, True)
    assert bench.nearest_band({band: BANK[band] for band in (0, 1, 2)}, 1e9) == (0, False)


def test_garbled_bands_fail():
    with pytest.raises(Exception):
        bench.nearest_band({7: 3e9, 9: 4e9, 10: 4.5e9}, 4e9)
    with pytest.raises(Exception):
        bench.nearest_band({7: 3e9, 8: 2.9e9, 9: 4e9}, 3.5e9)


def test_search_bands_follow_the_binary_search():
    # target between bands 5 (3.08 GHz) and 6 (3.35 GHz), far from both: trials 8, 4, 6, 5 and the
    # neighbours of the last trial
    asked = []

    def frequency(band):
        asked.append(band)
        return BANK[band]
    target = 0.5 * (BANK[5] + BANK[6])
    assert bench.search_bands(frequency, target) == [4, 5, 6, 8]
    assert asked[:4] == [8, 4, 6, 5]
    assert bench.model.calibrated_band([BANK[b] for b in range(16)], target) in bench.search_bands(BANK.get, target)


def test_search_bands_take_both_ways_near_the_target():
    # band 6 lies 1 % above the target, so the search may keep it or not
    target = BANK[6] / 1.01
    tried = bench.search_bands(BANK.get, target)
    assert {4, 5, 6, 7, 8} <= set(tried)
    far = bench.search_bands(BANK.get, BANK[6] / 1.04)
    assert 7 not in far


def test_search_bands_at_the_ends():
    assert bench.search_bands(BANK.get, 1e9) == [0, 1, 2, 4, 8]
    assert bench.search_bands(BANK.get, 1e11) == [8, 12, 14, 15]


def test_fill_bank_keeps_the_measured_and_fills_the_rest():
    measured = {band: BANK[band] for band in (4, 5, 6, 8)}
    filled = bench.fill_bank(measured)
    assert len(filled) == 16
    assert filled[4] == BANK[4] and filled[8] == BANK[8]
    # the test bank is geometric, so the log-linear fill is exact
    assert filled == pytest.approx([BANK[b] for b in range(16)], rel=1e-9)
    with pytest.raises(Exception):
        bench.fill_bank({4: BANK[4]})


@pytest.mark.parametrize("cold, hot, bands", [(8, 9, [7, 8, 9, 10]), (9, 8, [7, 8, 9, 10]), (8, 8, [7, 8, 9]),
                                              (0, 1, [0, 1, 2]), (15, 15, [14, 15])])
def test_grid_bands_in_both_orders(cold, hot, bands):
    assert bench.grid_bands(cold, hot) == bands


def test_tuning_levels_hold_vmid_exactly():
    vt_lo, vt_hi = 5 / 14 * 0.735, 9 / 14 * 0.735
    levels = bench.tuning_levels(vt_lo, 0.3675, vt_hi)
    assert levels[2] == 0.3675
    assert levels[0] == pytest.approx(vt_lo - bench.BEYOND) and levels[-1] == pytest.approx(vt_hi + bench.BEYOND)
    assert np.diff(levels) == pytest.approx(np.full(4, (vt_hi - vt_lo + 2 * bench.BEYOND) / 4))


# Report of a run

def run_record(bump_ramp=10.0, bump_override=30.0, slip_at=None, dip=0):
    """Lock at 100, ramps to 3100 with one step at 1000, override steps at 3200 and 3600, end at 4000."""
    total = 4000
    error = np.full(total, 1.0, dtype=np.float32)
    rises = np.ones(total, dtype=np.int8)
    band = np.full(total, 8, dtype=np.int8)
    band[1000:] = 9
    band[3200:3600] = 10
    for start, peak in ((1000, bump_ramp), (3200, bump_override), (3600, -bump_override / 2)):
        error[start:start + 50] += peak * np.sin(np.linspace(0, np.pi, 50))
    if slip_at is not None:
        rises[slip_at] = 2
    locked = np.ones(total, dtype=np.int8)
    locked[:100] = 0
    locked[2000:2000 + dip] = 0
    temp = np.full(total, -40.0)
    temp[100:1600] = np.linspace(-40, 125, 1500)
    temp[1600:3100] = np.linspace(125, -40, 1500)
    record = {"temp": temp, "error": error, "rises": rises, "locked": locked, "band": band}
    result = {"cold": -40.0, "hot": 125.0, "lock_cycle": 100, "fall_cycle": 1600, "end_cycle": 3100, "cycles": total, "lock_band": 8,
              "hot_band": 9, "end_band": 9}
    return result, record


def test_report_known_answers():
    found = bench.report(*run_record(), window=4096)
    assert found["slips"] == 0 and found["unlocked_us"] == 0
    assert found["band_steps"] == 1
    assert found["band_step_error_deg"] == pytest.approx(31.0, abs=0.05)
    assert found["step_slips"] == 0


@pytest.mark.parametrize("ramp, override", [(50.0, 20.0), (20.0, 50.0)])
def test_report_takes_the_worst_step_in_both_orders(ramp, override):
    found = bench.report(*run_record(ramp, override), window=4096)
    assert found["band_step_error_deg"] == pytest.approx(51.0, abs=0.05)


def test_report_counts_ramp_slips_and_lost_lock_apart_from_the_override():
    found = bench.report(*run_record(slip_at=2500, dip=250), window=4096)
    assert found["slips"] == 1 and found["step_slips"] == 0
    assert found["unlocked_us"] == pytest.approx(1.0)
    found = bench.report(*run_record(slip_at=3300), window=4096)
    assert found["slips"] == 0 and found["step_slips"] == 1


def test_report_of_a_short_record_fails():
    result, record = run_record()
    record["band"] = record["band"][:-1]
    with pytest.raises(figures.FigureError):
        bench.report(result, record, window=4096)
    result, record = run_record()
    result["end_cycle"] = 5000
    with pytest.raises(figures.FigureError):
        bench.report(result, record, window=4096)


def test_report_of_a_ramp_that_stopped_short_fails():
    result, record = run_record()
    record["temp"][1400:1600] = record["temp"][1399]
    with pytest.raises(figures.FigureError, match="reached"):
        bench.report(result, record, window=4096)
