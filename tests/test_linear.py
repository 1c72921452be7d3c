import numpy as np
import pytest

from model import linear


ICP, KVCO, N = 16e-6, 3.6e9, 16


def test_placement_puts_crossover_where_asked():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    assert linear.crossover(ICP, KVCO, N, parts) == pytest.approx(5.6e6, rel=1e-3)
    r1, c1, c2, r3, c3 = parts
    assert 1 / (2 * np.pi * r1 * c1) == pytest.approx(5.6e6 / 6, rel=1e-6)
    assert 1 / (2 * np.pi * r3 * c3) == pytest.approx(16 * 5.6e6, rel=1e-6)


def test_gain_scales_crossover_and_sign():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    double = linear.crossover(2 * ICP, KVCO, N, parts)
    assert 1.5 * 5.6e6 < double < 2.2 * 5.6e6
    assert linear.crossover(ICP, KVCO, 2 * N, parts) < 5.6e6


def test_margin_and_bandwidth_of_the_placement():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    margin = linear.phase_margin(ICP, KVCO, N, parts)
    assert 60 < margin < 75
    assert 5.6e6 < linear.bandwidth(ICP, KVCO, N, parts) < 2.5 * 5.6e6


def test_integrator_alone_has_ninety_degrees():
    # A bare capacitor filter is a double integrator: margin zero
    parts = (1e-3, 1e-9, 1e-30, 1e-3, 1e-30)
    assert abs(linear.phase_margin(ICP, KVCO, N, parts)) < 2


def test_phase_step_settles_to_zero_with_right_sign():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    times, error = linear.phase_step(ICP, KVCO, N, parts, 30.0, 1e-6)
    assert error[0] == pytest.approx(30.0)
    assert abs(error[-1]) < 0.1
    assert linear.phase_step(ICP, KVCO, N, parts, -30.0, 1e-6)[1][0] == pytest.approx(-30.0)


def test_ripple_jitter_open_loop_by_hand():
    # 8 GHz/V and 10 mV move the frequency 80 MHz either way at 4 GHz, so the period moves
    # 80e6 / 4e9^2 = 5 ps either way, 10 ps peak to peak
    assert linear.ripple_period_jitter(1e6, 0.01, 8e9, 4e9, 1.0) == pytest.approx(10e-12, rel=1e-6)
    assert linear.ripple_period_jitter(1e6, 0.02, 8e9, 4e9, 1.0) == pytest.approx(20e-12, rel=1e-6)
    assert linear.ripple_period_jitter(1e6, 0.01, -8e9, 4e9, 1.0) == pytest.approx(10e-12, rel=1e-6)


def test_ripple_jitter_falls_as_the_ripple_nears_the_output():
    # a period averages the ripple over a quarter of its cycle at f0/4, so sin(x)/x of the slow figure
    near = linear.ripple_period_jitter(1e9, 0.01, 8e9, 4e9, 1.0)
    assert near == pytest.approx(10e-12 * np.sin(np.pi / 4) / (np.pi / 4), rel=1e-9)


def test_ripple_jitter_scales_with_the_loop_error():
    assert linear.ripple_period_jitter(1e6, 0.01, 8e9, 4e9, 0.25j) == pytest.approx(2.5e-12, rel=1e-6)


def test_error_transfer_is_one_minus_closed_loop():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    f = np.array([1e5, 1e6, 1e7, 1e8])
    g = linear.open_loop(f, ICP, KVCO, N, parts)
    assert linear.error_transfer(f, ICP, KVCO, N, parts) == pytest.approx(1 - g / (1 + g))
    magnitude = abs(linear.error_transfer(f, ICP, KVCO, N, parts))
    assert magnitude[0] < 0.01
    assert magnitude[-1] == pytest.approx(1.0, abs=0.05)


def test_supply_phase_is_an_integrator_with_sign():
    assert linear.supply_phase(1e6, 8e9, 1.0) == pytest.approx(-8e3j)
    assert linear.supply_phase(2e6, -8e9, 1.0) == pytest.approx(4e3j)


@pytest.mark.parametrize("fm, amplitude, kpush, f0, error", [
    (0.0, 0.01, 8e9, 4e9, 1.0),
    (3e9, 0.01, 8e9, 4e9, 1.0),
    (1e6, -0.01, 8e9, 4e9, 1.0),
    (1e6, 0.01, np.nan, 4e9, 1.0),
    (1e6, 0.01, 8e9, 4e9, complex(np.inf, 0)),
    (1e6, 0.01, 8e9, 0.0, 1.0),
])
def test_ripple_jitter_fails_on_garbled_input(fm, amplitude, kpush, f0, error):
    with pytest.raises(ValueError):
        linear.ripple_period_jitter(fm, amplitude, kpush, f0, error)


# Delays in the loop

def test_update_delay_is_a_quarter_reference_period():
    assert linear.update_delay(250e6) == pytest.approx(1e-9, rel=1e-12)
    assert linear.update_delay(125e6) == pytest.approx(2e-9, rel=1e-12)
    for fref in (0.0, -250e6, np.nan):
        with pytest.raises(ValueError):
            linear.update_delay(fref)


@pytest.mark.parametrize("delay", [0.3e-9, 1e-9, 1.3e-9])
def test_pure_delay_costs_its_phase_at_the_crossover(delay):
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    fc = linear.crossover(ICP, KVCO, N, parts)
    # a delay leaves the gain alone, so the crossover stays and the margin loses 360 fc delay degrees
    assert linear.crossover(ICP, KVCO, N, parts, delay) == pytest.approx(fc, abs=2.0)
    loss = linear.phase_margin(ICP, KVCO, N, parts) - linear.phase_margin(ICP, KVCO, N, parts, delay)
    assert loss == pytest.approx(360 * fc * delay, abs=1e-4)


def test_update_delay_costs_two_degrees_at_this_crossover():
    # 360 x 5.6 MHz x 1 ns = 2.016 degrees, where half or twice the delay would give 1.0 or 4.0
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    delay = linear.update_delay(250e6)
    loss = linear.phase_margin(ICP, KVCO, N, parts) - linear.phase_margin(ICP, KVCO, N, parts, delay)
    assert loss == pytest.approx(2.016, abs=0.01)


def test_delay_raises_the_peaking_and_the_bandwidth():
    parts = linear.place(ICP, KVCO, N, 5.6e6)
    assert linear.bandwidth(ICP, KVCO, N, parts, 1.3e-9) > linear.bandwidth(ICP, KVCO, N, parts)
    assert linear.bandwidth(ICP, KVCO, N, parts, 1.3e-9) < 1.1 * linear.bandwidth(ICP, KVCO, N, parts)


def test_step_with_the_update_delay_follows_the_event_model_closer():
    from model.event import Controls, Loop, Plant

    fref = 250e6
    kvco = 4.7e9
    parts = linear.place(ICP, kvco, N, 5.6e6)
    plant = Plant(fref=fref, filter=parts, vdd=0.7, oscillator=lambda band, v, temp: N * fref + kvco * (v - 0.35),
                  pump=lambda code, v, temp: (ICP, ICP))
    controls = Controls(n=N, cp_code=N, band=9)
    loop = Loop(plant, controls, vtune=0.35)
    base = np.mean([loop.cycle(controls).phase_error_deg for _ in range(600)][-100:])
    loop.shift(5.0)
    errors = np.array([5.0] + [loop.cycle(controls).phase_error_deg - base for _ in range(500)])
    gaps = {}
    for delay in (0.0, linear.update_delay(fref)):
        _, expected = linear.phase_step(ICP, kvco, N, parts, 5.0, 501 / fref, delay=delay)
        gaps[delay] = np.max(np.abs(errors - expected))
    # 6.0 % of the step without the delay, 3.7 % with it
    assert gaps[linear.update_delay(fref)] < 0.7 * gaps[0.0]
