import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop_tail", Path(__file__).resolve().parent.parent / "scripts/loop_tail.py")
loop_tail = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_tail)

CASES = Path(__file__).resolve().parent / "cases" / "loop_tail"
PARTS = (2340.0, 63e-12, 1.31e-12, 7350.0, 0.2602e-12)
ICP, KVCO = 16.47e-6, 4.294e9


def test_slow_pole_of_a_second_order_loop_by_hand():
    r1, c1 = 2340.0, 63e-12
    parts = (r1, c1, 1e-19, 1.0, 1e-19)
    k = 2 * ICP / np.pi * 2 * np.pi * KVCO / 16

    # s^2 + K R1 s + K / C1 = 0
    expected = min(-np.roots([1.0, k * r1, k / c1]).real)
    assert loop_tail.slow_pole(ICP, KVCO, 16, parts, 0.0).real == pytest.approx(expected, rel=1e-3)


def test_slow_pole_sits_just_above_the_zero():
    rate = loop_tail.slow_pole(ICP, KVCO, 16, PARTS, 1.1e-9).real
    assert 1.0 < rate * PARTS[0] * PARTS[1] < 1.5


def test_drift_time_of_a_line_under_and_over_the_limit():
    assert loop_tail.drift_time(0.04 * np.arange(100.0)) == pytest.approx(31 / loop_tail.FREF)
    with pytest.raises(loop_tail.TailError):
        loop_tail.drift_time(-0.06 * np.arange(100.0))


def test_drift_time_moves_by_one_time_constant_when_the_tail_grows_by_e():
    cycles = np.arange(600.0)
    small = loop_tail.drift_time(-5.0 * np.exp(-cycles / 30.0))
    large = loop_tail.drift_time(-5.0 * np.e * np.exp(-cycles / 30.0))
    assert (large - small) * loop_tail.FREF == pytest.approx(30.0, abs=1.0)
    assert loop_tail.drift_time(5.0 * np.exp(-cycles / 30.0)) == small


def test_drift_time_fails_on_garbled_input():
    error = -5.0 * np.exp(-np.arange(200.0) / 30.0)
    error[150] = np.nan
    with pytest.raises(loop_tail.TailError):
        loop_tail.drift_time(error)
    with pytest.raises(loop_tail.TailError):
        loop_tail.drift_time(np.zeros(20))


def test_step_error_starts_at_the_step_and_a_slow_oscillator_pulls_it_down():
    _, alone = loop_tail.step_error(ICP, KVCO, 16, PARTS, 1.1e-9, 200)
    _, slow = loop_tail.step_error(ICP, KVCO, 16, PARTS, 1.1e-9, 200, frequency_gap=5e6)
    assert alone[0] == pytest.approx(30.0)
    assert alone.min() < 0
    assert slow.min() < alone.min()


def test_spur_follows_the_pump_current():
    assert loop_tail.spur_change_db(PARTS, PARTS) == pytest.approx(0.0)
    assert loop_tail.spur_change_db(PARTS, PARTS, 2.0) == pytest.approx(6.02, abs=0.01)


def test_reshaped_jitter_is_unchanged_with_the_same_filter():
    new, old = loop_tail.reshaped_jitter(CASES / "phase_noise.csv", PARTS, PARTS, KVCO, ICP)
    assert new == pytest.approx(old, rel=1e-9)
    wider, _ = loop_tail.reshaped_jitter(CASES / "phase_noise.csv", PARTS, PARTS, KVCO, ICP, 1.5)
    assert wider < old


def test_model_log_without_a_filter_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("16    7 vmid        4.294   16.47    6.42   10.04      65.28          67.86\n")
    with pytest.raises(loop_tail.TailError):
        loop_tail.read_model_log(log)
