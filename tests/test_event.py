import math

import numpy as np
import pytest
from scipy import linalg

from model import linear
from model.event import Controls, Cycle, Filter, Loop, ModelError, Plant
from vesra import measure

FREF = 250e6
PERIOD = 1 / FREF
KVCO = 4.7e9
ICP = 16e-6
LOCK_VOLTAGE = 0.35
PARTS = linear.place(ICP, KVCO, 16, 5.6e6)


def straight_oscillator(kvco=KVCO, band_step=0.08):
    """Each band 8 % above the one below; N = 16 locks at 0.35 V in band 9."""
    def f(band, vtune, temp):
        return (16 * FREF + kvco * (vtune - LOCK_VOLTAGE)) * (1 + band_step) ** (band - 9)
    return f


def flat_pump(up=ICP, down=ICP):
    def i(code, vtune, temp):
        return up * code / 16, down * code / 16
    return i


def plant(**changes):
    settings = dict(fref=FREF, filter=PARTS, vdd=0.70, oscillator=straight_oscillator(), pump=flat_pump())
    settings.update(changes)
    return Plant(**settings)


def run(loop, controls, count, temp=27.0):
    return [loop.cycle(controls, temp=temp) for _ in range(count)]


# Filter

def test_filter_step_matches_the_matrix_exponential():
    parts = (2.45e3, 70e-12, 1.45e-12, 17e3, 0.104e-12)
    filt = Filter(*parts)
    a, b = filt.matrices()
    x = np.array([0.31, 0.36, 0.33])
    for current, dt in [(16e-6, 1e-9), (-12e-6, 0.37e-9), (0.0, 5e-9), (20e-6, 200e-9)]:
        # augmented matrix: the current is a fourth state that stays constant
        big = np.zeros((4, 4))
        big[:3, :3], big[:3, 3] = a, b
        expected = (linalg.expm(big * dt) @ np.append(x, current))[:3]
        assert filt.step(x, current, dt) == pytest.approx(expected, abs=1e-12)


def test_filter_keeps_charge_and_shares_it():
    parts = (2.45e3, 70e-12, 1.45e-12, 17e3, 0.104e-12)
    filt = Filter(*parts)
    capacitance = np.array([parts[2], parts[1], parts[4]])
    x = np.array([0.35, 0.30, 0.40])
    after = filt.step(x, 16e-6, 3e-9)
    assert capacitance @ after - capacitance @ x == pytest.approx(16e-6 * 3e-9, rel=1e-9)
    # with no current the nodes end at the charge-weighted mean
    rest = filt.step(x, 0.0, 100e-6)
    assert rest == pytest.approx([capacitance @ x / capacitance.sum()] * 3, abs=1e-9)
    assert filt.step([0.35] * 3, -16e-6, 10e-9)[2] < 0.35 < filt.step([0.35] * 3, 16e-6, 10e-9)[2]


@pytest.mark.parametrize("parts", [(1e3, 1e-12, 1e-12, 1e3), (1e3, -1e-12, 1e-12, 1e3, 1e-13),
                                   (1e3, 1e-12, float("nan"), 1e3, 1e-13)])
def test_garbled_filter_fails(parts):
    with pytest.raises((ModelError, TypeError)):
        Filter(*parts)


# Lock point and phase step

def test_lock_point_is_ninety_degrees_at_zero_average_current():
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(), controls, vtune=LOCK_VOLTAGE, phase_deg=0.0)
    cycles = run(loop, controls, 400)
    late = cycles[-50:]
    assert max(abs(c.phase_error_deg) for c in late) < 0.05
    assert all(c.lock and not c.lock_low and not c.slipped for c in cycles)
    # V's rise leads R's by a quarter period
    rise = late[-1].v_rises[0]
    assert (late[-1].time - rise) / PERIOD == pytest.approx(0.25, abs=2e-4)
    assert np.mean([c.vtune for c in late]) == pytest.approx(LOCK_VOLTAGE, abs=2e-3)


@pytest.mark.parametrize("up, down", [(17e-6, 15e-6), (15e-6, 17e-6)])
def test_unequal_currents_move_the_lock_point_by_an_eighth_of_the_mismatch(up, down):
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(pump=flat_pump(up, down)), controls, vtune=LOCK_VOLTAGE)
    cycles = run(loop, controls, 800)
    # UP runs for 1 - 2 lead of a period and DN for 2 lead, so lead = up / (2 (up + down))
    mismatch = 2 * (up - down) / (up + down)
    expected = mismatch / 8 * 360
    assert cycles[-1].phase_error_deg == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("step", [5.0, -5.0])
def test_small_step_follows_the_linear_model(step):
    # settle in lock first, so that the filter's ripple is in its steady state when the step comes
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(), controls, vtune=LOCK_VOLTAGE)
    base = np.mean([c.phase_error_deg for c in run(loop, controls, 600)[-100:]])
    loop.shift(step)
    errors = np.array([step] + [c.phase_error_deg - base for c in run(loop, controls, 500)])
    _, expected = linear.phase_step(ICP, KVCO, 16, PARTS, step, 501 / FREF)
    # the detector acts on edges, which the continuous model leads by part of a cycle at first
    assert np.max(np.abs(errors - expected)) < 0.07 * abs(step)
    assert np.max(np.abs(errors - expected)[20:]) < 0.01 * abs(step)
    # a loop of half the gain is told apart
    _, slower = linear.phase_step(ICP / 2, KVCO, 16, PARTS, step, 501 / FREF)
    assert np.max(np.abs(errors - slower)) > 0.1 * abs(step)


def test_step_of_the_other_sign_is_corrected_the_other_way():
    controls = Controls(n=16, cp_code=16, band=9)
    ahead = run(Loop(plant(), controls, vtune=LOCK_VOLTAGE, phase_deg=20.0), controls, 5)
    behind = run(Loop(plant(), controls, vtune=LOCK_VOLTAGE, phase_deg=-20.0), controls, 5)
    # V ahead: DN wins and VTUNE falls
    assert ahead[-1].vtune < LOCK_VOLTAGE < behind[-1].vtune
    assert 0 < ahead[-1].phase_error_deg < 20 and -20 < behind[-1].phase_error_deg < 0


@pytest.mark.parametrize("vtune", [0.31, 0.39])
def test_frequency_step_pulls_in(vtune):
    # 188 MHz off at the oscillator, beyond what one reference period of phase covers in a few cycles
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(), controls, vtune=vtune, phase_deg=0.0)
    cycles = run(loop, controls, 1500)
    times = np.array([c.time for c in cycles])
    errors = np.array([c.phase_error_deg for c in cycles])
    flags = np.array([not c.lock_low for c in cycles], dtype=float)
    locked, when = measure.settled(times, errors, 5.0, flags, hold=32)
    assert locked and when < 3e-6
    assert np.mean([c.vtune for c in cycles[-50:]]) == pytest.approx(LOCK_VOLTAGE, abs=2e-3)


@pytest.mark.parametrize("n, sign", [(8, -1), (32, 1)])
def test_frequency_states_hold_the_pump(n, sign):
    # V at twice R's rate makes the detector pump down on average, and at half R's rate up. The
    # filter is made large so that the oscillator barely moves.
    controls = Controls(n=n, cp_code=16, band=9)
    slow = plant(filter=(100.0, 1e-9, 1e-9, 100.0, 1e-9))
    cycles = run(Loop(slow, controls, vtune=LOCK_VOLTAGE), controls, 400)
    assert sum(c.lock_low for c in cycles) > len(cycles) / 2
    assert sign * (cycles[-1].vtune - LOCK_VOLTAGE) > 1e-3


def test_same_arguments_give_the_same_run():
    controls = Controls(n=13, cp_code=13, band=9)
    first = run(Loop(plant(delay=30e-12), controls, vtune=0.33, phase_deg=-40.0), controls, 300)
    second = run(Loop(plant(delay=30e-12), controls, vtune=0.33, phase_deg=-40.0), controls, 300)
    assert first == second


# Controls

def test_preset_holds_vmid_and_cp_en_holds_the_charge():
    controls = Controls(n=16, cp_code=16, band=9, preset=True)
    loop = Loop(plant(), controls, vtune=0.30, phase_deg=45.0)
    held = run(loop, controls, 10)
    assert held[-1].vtune == pytest.approx(0.35, abs=1e-12)
    assert loop.nodes == pytest.approx([0.35] * 3, abs=1e-12)
    idle = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(), idle, vtune=0.30, phase_deg=45.0)
    assert run(loop, idle, 10)[-1].vtune == pytest.approx(0.30, abs=1e-12)


def test_divider_and_monitor_edges():
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(), controls, vtune=LOCK_VOLTAGE)
    cycles = run(loop, controls, 64)
    rises = [t for c in cycles for t in c.v_rises]
    monitor = [t for c in cycles for t in c.fb_mon_rises]
    assert np.diff(rises) == pytest.approx(PERIOD, rel=1e-9)
    assert len(monitor) == 8
    assert np.diff(monitor) == pytest.approx(8 * PERIOD, rel=1e-9)
    assert all(isinstance(c, Cycle) and c.time == pytest.approx((k + 1) * PERIOD) for k, c in enumerate(cycles))


@pytest.mark.parametrize("n", [12, 15, 20])
def test_v_period_is_n_oscillator_cycles_with_half_duty(n):
    controls = Controls(n=n, cp_code=n, band=9, cp_en=False)
    loop = Loop(plant(), controls, vtune=0.30)
    f = straight_oscillator()(9, 0.30, 27.0)
    rises = [t for c in run(loop, controls, 20) for t in c.v_rises]
    assert np.mean(np.diff(rises)) == pytest.approx(n / f, rel=1e-9)


def test_window_flags():
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    low, high = 5 / 14 * 0.7, 9 / 14 * 0.7
    for vtune, flags in [(low - 0.005, (False, True)), (0.35, (False, False)), (high + 0.005, (True, False))]:
        cycle = Loop(plant(), controls, vtune=vtune).cycle(controls)
        assert (cycle.vt_hi, cycle.vt_lo) == flags


def test_band_glide_follows_the_measured_share():
    def glide(t):
        return min(1.0, max(0.0, t / 1e-6))

    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(glide=glide), controls, vtune=LOCK_VOLTAGE)
    loop.cycle(controls)
    step = Controls(n=16, cp_code=16, band=10, cp_en=False)
    cycles = run(loop, step, 400)
    bands = np.array([c.band for c in cycles])
    assert bands[124] == pytest.approx(9.5, abs=0.01)
    assert bands[-1] == 10.0 and np.all(np.diff(bands) >= 0)
    fast = Loop(plant(glide=glide), controls, vtune=LOCK_VOLTAGE)
    assert fast.cycle(Controls(n=16, cp_code=16, band=10, band_fast=True, cp_en=False)).band == 10.0


def test_stopped_oscillator_fails():
    def dead(band, vtune, temp):
        return -1.0 if vtune < 0.2 else 4e9

    controls = Controls(n=16, cp_code=16, band=9)
    with pytest.raises(ModelError):
        Loop(plant(oscillator=dead), controls, vtune=0.1)


def test_bad_controls_fail():
    with pytest.raises(ModelError):
        Loop(plant(), Controls(n=16, band=16), vtune=0.35)
    with pytest.raises(ModelError):
        Loop(plant(delay=2e-9), Controls(), vtune=0.35)


def test_phase_error_is_what_the_bench_measure_gives():
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(), controls, vtune=0.33, phase_deg=60.0)
    cycles = run(loop, controls, 300)
    r_rises = np.array([0.0] + [c.time for c in cycles])
    v_rises = np.array([loop_start_rise(60.0)] + [t for c in cycles for t in c.v_rises])
    times, errors, slips = measure.phase_errors(r_rises, v_rises, PERIOD)
    assert times == pytest.approx([c.time for c in cycles])
    assert errors == pytest.approx([c.phase_error_deg for c in cycles], abs=1e-6)
    assert slips == sum(c.slipped for c in cycles)


def loop_start_rise(phase_deg):
    return -(0.25 + phase_deg / 360.0) * PERIOD


@pytest.mark.parametrize("delay", [0.0, 40e-12])
def test_delay_keeps_the_lock_point_at_the_detector(delay):
    # the lock point is judged at the detector's inputs, so a divider delay only adds loop lag
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(delay=delay), controls, vtune=LOCK_VOLTAGE, phase_deg=20.0)
    cycles = run(loop, controls, 600)
    assert cycles[-1].phase_error_deg == pytest.approx(0.0, abs=0.02)
    assert cycles[0].phase_error_deg == pytest.approx(20.0, abs=3.0)
