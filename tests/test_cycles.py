import numpy as np
import pytest

from vesra import cycles
from vesra.measure import MeasureError

PERIOD = 4e-9


def edges(first, count, period):
    return first + period * np.arange(count)


def locked(n, lead_deg=90.0, count=12):
    """R, V and clock rises of a loop in lock with V lead_deg ahead of R."""
    r = edges(2e-9, count, PERIOD)
    v = r - PERIOD * lead_deg / 360.0
    ck = edges(v[0] - PERIOD / n / 3, count * n + 2 * n, PERIOD / n)
    return r, v, ck


# window

def test_window_starts_one_rise_before_the_release():
    r = edges(1e-9, 15, PERIOD)
    chosen = cycles.window(r, 9.5e-9, 10)
    assert chosen[0] == pytest.approx(5e-9) and chosen[1] == pytest.approx(9e-9)
    assert chosen.size == 12 and chosen[-1] == pytest.approx(49e-9)


def test_window_short_of_cycles_fails():
    with pytest.raises(MeasureError):
        cycles.window(edges(1e-9, 8, PERIOD), 9.5e-9, 10)
    with pytest.raises(MeasureError):
        cycles.window(edges(1e-9, 15, PERIOD), 2e-9, 10)


# counts

def test_counts_in_lock_are_clean():
    r, v, ck = locked(20)
    assert cycles.count_errors(r, v, ck, 20) == (0, 2 * (r.size - 2))


def test_count_against_the_wrong_ratio_fails_every_period():
    r, v, ck = locked(20)
    bad, judged = cycles.count_errors(r, v, ck, 10)
    assert bad == judged // 2 and bad == r.size - 2


def test_a_missing_clock_edge_is_one_error():
    r, v, ck = locked(15)
    inside = np.nonzero((ck > v[5]) & (ck <= v[6]))[0]
    assert cycles.count_errors(r, v, np.delete(ck, inside[3]), 15)[0] == 1


def test_a_slip_counts_the_cycle_and_the_periods():
    r, v, ck = locked(13)
    # V half as fast over the whole run: every cycle holds 0 or 2 V rises, and every period 26 edges
    bad, _ = cycles.count_errors(r, v[::2], ck, 13)
    assert bad >= r.size - 2


def test_counts_need_the_clock_before_v():
    r, v, ck = locked(20)
    with pytest.raises(MeasureError):
        cycles.count_errors(r, v, ck[ck > v[3]], 20)
    with pytest.raises(MeasureError):
        cycles.count_errors(r[:2], v, ck, 20)


# errors

def test_errors_by_cycle_sign_and_size():
    r = edges(2e-9, 6, PERIOD)
    ahead = cycles.errors_by_cycle(r, r - PERIOD * 110.0 / 360.0, PERIOD)
    behind = cycles.errors_by_cycle(r, r - PERIOD * 70.0 / 360.0, PERIOD)
    assert ahead == pytest.approx([20.0] * 5) and behind == pytest.approx([-20.0] * 5)


def test_mean_between_known_answer_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    x = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    assert cycles.mean_between(t, x, 0.5, 3.5) == pytest.approx(2.0)
    assert cycles.mean_between(t, 2 * x, 0.5, 3.5) == pytest.approx(4.0)


def test_mean_between_outside_the_waveform_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        cycles.mean_between(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        cycles.mean_between(t, t, 0.6, 0.4)


# correction

def test_correction_of_the_right_sign_passes_both_ways():
    assert cycles.corrects([20.0, 15.0, 9.0], -1e-3)
    assert cycles.corrects([-20.0, -15.0, -9.0], 1e-3)


def test_correction_of_the_wrong_sign_fails_both_ways():
    assert not cycles.corrects([20.0, 15.0, 9.0], 1e-3)
    assert not cycles.corrects([-20.0, -15.0, -9.0], -1e-3)


def test_a_growing_error_fails():
    assert not cycles.corrects([20.0, 25.0, 30.0], -1e-3)
    assert not cycles.corrects([-20.0, -25.0, -30.0], 1e-3)


def test_a_small_or_garbled_error_fails():
    with pytest.raises(MeasureError):
        cycles.corrects([2.0, 1.0], -1e-3)
    with pytest.raises(MeasureError):
        cycles.corrects([20.0, float("nan")], -1e-3)
    with pytest.raises(MeasureError):
        cycles.corrects([20.0], -1e-3)
    with pytest.raises(MeasureError):
        cycles.corrects([20.0, 10.0], float("nan"))


def test_v_rises_before_the_clock_starts_are_left_alone():
    r, v, ck = locked(20)
    early = np.concatenate([[0.1e-9, 0.3e-9], v])
    assert cycles.count_errors(r, early, ck, 20) == (0, 2 * (r.size - 2))


@pytest.mark.parametrize("corner, n, steps", [("tt", 20, [4.0, 3.0]), ("ff", 12, [3.0, 2.0])])
def test_a_run_that_stops_short_is_made_again_at_a_shorter_step(monkeypatch, corner, n, steps):
    from benches import cycles as bench
    from vesra import spice

    tried = []

    def fake_run(name, body, signals, stop, step=None, largest=None):
        tried.append(largest * 1e12)
        if len(tried) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1.4e-08)")
        return {"done": True}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert bench.simulate(f"cycles_n{n}", "", [], 5e-8, n) == {"done": True}
    assert tried == pytest.approx(steps)


def test_other_simulator_failures_are_not_retried(monkeypatch):
    from benches import cycles as bench
    from vesra import spice

    def fake_run(name, body, signals, stop, step=None, largest=None):
        raise spice.SpiceError(f"{name}: ngspice failed (unable to open input file)")

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SpiceError, match="unable to open"):
        bench.simulate("cycles_n20", "", [], 5e-8, 20)


@pytest.mark.parametrize("n, step", [(20, 4e-12), (17, 4.706e-12), (15, 5e-12), (12, 5e-12)])
def test_step_is_a_fiftieth_of_the_oscillator_cycle_up_to_five_picoseconds(n, step):
    from benches import cycles as bench

    assert bench.largest_step(n) == pytest.approx(step, rel=1e-3)


# Early supply

def test_bias_and_pump_run_from_the_early_supply():
    from benches import cycles as bench

    lines = bench.block_supplies()
    assert "VI_bias VDD_EARLY VDD_bias 0" in lines and "VI_pump VDD_EARLY VDD_pump 0" in lines
    assert "VI_vco VDD VDD_vco 0" in lines and "VI_div VDD VDD_div 0" in lines
    assert len(lines) == len(bench.BLOCKS)
    sources = bench.control_sources({"BIAS_EN": 1, "CP_CODE_4": 1, "CP_CODE_3": 0, "DIV_N_4": 1, "BAND_T_0": 1})
    assert sources.split("\n") == ["VBIAS_EN BIAS_EN VDD_EARLY 0", "VCP_CODE_4 CP_CODE_4 VDD_EARLY 0",
                                    "VCP_CODE_3 CP_CODE_3 0 0", "VDIV_N_4 DIV_N_4 VDD 0", "VBAND_T_0 BAND_T_0 VDD 0"]


def test_early_supply_needs_its_blocks(monkeypatch):
    from benches import cycles as bench

    monkeypatch.setattr(bench, "BLOCKS", [block for block in bench.BLOCKS if block != "pump"])
    with pytest.raises(MeasureError):
        bench.block_supplies()


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_slow_and_fast_corners_run_the_band_ends_with_both_signs(corner):
    from benches import cycles as bench

    runs = bench.runs(corner)
    assert sorted(n for n, _ in runs) == [12, 20]
    assert {error > 0 for _, error in runs} == {True, False}


def test_typical_runs_all_three_ratios_with_both_signs():
    from benches import cycles as bench

    runs = bench.runs("tt")
    assert sorted(n for n, _ in runs) == [12, 15, 20]
    assert {error > 0 for _, error in runs} == {True, False}
