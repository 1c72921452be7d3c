import math

import numpy as np
import pytest
from scipy import optimize

from model.event import Controls, Loop, ModelError, Window, elapsed_at, pd_share
from test_event import LOCK_VOLTAGE, PERIOD, plant, run

THIRDS = (5 / 14, 9 / 14)


def locked_loop(**changes):
    controls = Controls(n=16, cp_code=16, band=9)
    loop = Loop(plant(**changes), controls, vtune=LOCK_VOLTAGE)
    run(loop, controls, 300)
    return loop, controls


# Divider reset

def test_held_divider_gives_no_v_and_no_fb_mon():
    loop, controls = locked_loop()
    held = Controls(n=16, cp_code=16, band=9, cp_en=False, div_rstb=False)
    level = loop.v
    cycles = run(loop, held, 400)
    assert all(not c.v_rises and not c.fb_mon_rises and c.slipped for c in cycles[1:])
    assert loop.v == level
    # the detector still sees R, so LOCK and PD follow the column that V holds
    assert all(c.pd_mean == pytest.approx(1.0) for c in cycles[2:])


@pytest.mark.parametrize("n", [16, 13])
def test_release_restarts_the_divider_at_its_spacing(n):
    controls = Controls(n=n, cp_code=n, band=9, cp_en=False)
    loop = Loop(plant(), controls, vtune=LOCK_VOLTAGE, phase_deg=60.0)
    run(loop, Controls(n=n, cp_code=n, band=9, cp_en=False, div_rstb=False), 50)
    release, level = loop.t, loop.v
    cycles = run(loop, controls, 200)
    rises = np.array([t for c in cycles for t in c.v_rises])
    monitor = np.array([t for c in cycles for t in c.fb_mon_rises])
    f = plant().oscillator(9, LOCK_VOLTAGE, 27.0)

    # the first toggle comes N/2 oscillator cycles after the release, and V rises on it if it was held low
    assert rises[0] - release == pytest.approx((n / 2 if level == 0 else n) / f, rel=1e-6)
    assert np.diff(rises) == pytest.approx(n / f, rel=1e-6)
    assert np.diff(monitor) == pytest.approx(8 * n / f, rel=1e-6)
    assert len(monitor) >= 2


def test_release_gives_the_first_rise_one_period_on_from_a_high_v():
    loop, controls = locked_loop()
    held = Controls(n=16, cp_code=16, band=9, cp_en=False, div_rstb=False)
    run(loop, held, 20)
    assert loop.v == 1
    release = loop.t
    free = Controls(n=16, cp_code=16, band=9, cp_en=False)
    rises = [t for c in run(loop, free, 4) for t in c.v_rises]
    f = plant().oscillator(9, loop.vtune, 27.0)
    # V falls N/2 cycles after the release and rises N/2 after that
    assert rises[0] - release == pytest.approx(16 / f, rel=2e-3)


# PD's mean

@pytest.mark.parametrize("phase", [-30.0, 0.0, 25.0])
def test_pd_mean_follows_the_lead(phase):
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(), controls, vtune=LOCK_VOLTAGE, phase_deg=phase)
    cycles = run(loop, controls, 6)
    for cycle in cycles[1:]:
        theta = 90.0 + cycle.phase_error_deg
        assert cycle.pd_mean == pytest.approx(pd_share(theta), abs=2e-3)


def test_pd_share_known_values():
    assert pd_share(90.0) == 0.5
    assert pd_share(60.0) == pytest.approx(2 / 3)
    assert pd_share(120.0) == pytest.approx(1 / 3)
    with pytest.raises(ModelError):
        pd_share(200.0)


# Window

def settled(theta, taus=(10e-9, 10e-9)):
    window = Window(taus, THIRDS, level=0.5)
    flags = None
    for _ in range(200):
        flags = window.sample(pd_share(theta), PERIOD)
    return flags


@pytest.mark.parametrize("theta, flags", [(60.0, (True, False)), (90.0, (False, False)), (120.0, (False, True)),
                                          (64.0, (True, False)), (65.0, (False, False)),
                                          (115.0, (False, False)), (116.0, (False, True))])
def test_window_at_a_held_lead(theta, flags):
    assert settled(theta) == flags


def crossing(start, final, threshold, tau):
    """Time at which two equal sections reach threshold after a step from start to final."""
    share = (threshold - final) / (start - final)
    u = optimize.brentq(lambda u: (1 + u) * math.exp(-u) - share, 1e-9, 50)
    return u * tau


@pytest.mark.parametrize("taus", [(10e-9, 10e-9), (20e-9, 20e-9), (5e-9, 5e-9)])
def test_window_delay_from_reset(taus):
    # from reset PD sat at VDD, then it holds the lock point's half
    window = Window(taus, THIRDS, level=1.0)
    count = window.cycles_to_cross(0.5, PERIOD)
    assert count == math.ceil(crossing(1.0, 0.5, 9 / 14, taus[0]) / PERIOD)


def test_window_catches_a_factor_of_two_in_its_time_constants():
    normal = Window((10e-9, 10e-9), THIRDS).cycles_to_cross(0.5, PERIOD)
    slow = Window((20e-9, 20e-9), THIRDS).cycles_to_cross(0.5, PERIOD)
    assert normal == 7
    assert slow == 13


@pytest.mark.parametrize("taus", [(8e-9, 12e-9), (12e-9, 8e-9)])
def test_unequal_sections_in_either_order_give_the_same_output(taus):
    first = Window(taus, THIRDS, level=1.0)
    second = Window(taus[::-1], THIRDS, level=1.0)
    for share in (0.5,) * 5 + (0.2,) * 5:
        assert first.step(share, PERIOD) == pytest.approx(second.step(share, PERIOD), rel=1e-12)


def test_window_step_matches_the_matrix_exponential():
    from scipy import linalg
    t1, t2, u, dt = 7e-9, 13e-9, 0.3, 4e-9
    window = Window((t1, t2), THIRDS, level=0.9)
    window.first = 0.8
    a = np.array([[-1 / t1, 0, 1 / t1], [1 / t2, -1 / t2, 0], [0, 0, 0]])
    expected = linalg.expm(a * dt) @ np.array([0.8, 0.9, u])
    window.step(u, dt)
    assert (window.first, window.second) == pytest.approx(tuple(expected[:2]), rel=1e-12)


@pytest.mark.parametrize("taus, shares", [((10e-9,), THIRDS), ((10e-9, -1e-9), THIRDS),
                                          ((10e-9, 10e-9), (9 / 14, 5 / 14)), ((10e-9, 10e-9), (0.2, 1.2))])
def test_garbled_window_fails(taus, shares):
    with pytest.raises(ModelError):
        Window(taus, shares)


@pytest.mark.parametrize("share", [math.nan, -0.1, 1.5])
def test_window_refuses_a_missing_pd(share):
    with pytest.raises(ModelError):
        Window((10e-9, 10e-9), THIRDS).sample(share, PERIOD)


# Glide with BAND_FAST

def linear(length):
    return lambda t: min(1.0, max(0.0, t / length))


def step_with_hold(hold, fast=100e-9, slow=1e-6):
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(glide=linear(slow), fast_glide=linear(fast)), controls, vtune=LOCK_VOLTAGE)
    loop.cycle(controls)
    bands = [c.band for c in run(loop, Controls(n=16, cp_code=16, band=10, band_fast=True, cp_en=False), hold)]
    bands += [c.band for c in run(loop, Controls(n=16, cp_code=16, band=10, cp_en=False), 400)]
    return np.array(bands)


def test_fast_step_held_long_enough_ends_fast():
    bands = step_with_hold(64)
    # 100 ns is 25 cycles, each glide sampled mid-cycle
    assert bands[11] == pytest.approx(9.0 + 11.5 * 4e-9 / 100e-9, abs=1e-9)
    assert bands[25] == 10.0 and np.all(bands[25:] == 10.0)


def test_fast_step_cut_short_goes_on_at_the_slow_rate():
    bands = step_with_hold(3)
    assert 9.05 < bands[2] < 9.15
    # the rest, 0.9 of the step, glides at 1 us a step: 225 cycles
    assert bands[100] == pytest.approx(bands[3] + 97 * 4e-9 / 1e-6, abs=0.005)
    assert bands[200] < 10.0
    assert bands[-1] == 10.0
    ends = np.argmax(bands == 10.0)
    assert 220 < ends < 235


def test_slow_step_speeds_up_when_band_fast_rises():
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(glide=linear(1e-6), fast_glide=linear(100e-9)), controls, vtune=LOCK_VOLTAGE)
    run(loop, Controls(n=16, cp_code=16, band=8, cp_en=False), 50)
    partway = loop.band_now
    assert 8.75 < partway < 8.85
    bands = [c.band for c in run(loop, Controls(n=16, cp_code=16, band=8, band_fast=True, cp_en=False), 30)]
    assert bands[-1] == 8.0
    assert 8.0 < bands[10] < partway


def test_no_fast_glide_means_an_instant_fast_step():
    controls = Controls(n=16, cp_code=16, band=9, cp_en=False)
    loop = Loop(plant(glide=linear(1e-6)), controls, vtune=LOCK_VOLTAGE)
    assert loop.cycle(Controls(n=16, cp_code=16, band=10, band_fast=True, cp_en=False)).band == 10.0


def test_elapsed_at_inverts_a_glide():
    curve = linear(200e-9)
    assert elapsed_at(curve, 0.25) == pytest.approx(50e-9, rel=1e-9)
    assert elapsed_at(curve, 0.0) == 0.0
    with pytest.raises(ModelError):
        elapsed_at(lambda t: 0.5, 0.9)
