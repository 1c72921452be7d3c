import numpy as np
import pytest

from model import noise

PERIOD = 250e-12
CHARGE = 1e-15


def synthetic_oscillator(isf, kicks, cycles=140, drift=30e-15, spurious=True):
    """Crossing times of a three-node ring whose phase steps by isf(place) * charge at each kick.

    Returns the six kinds of edge and the place of each kick in the cycle, which counts the steps of
    the kicks before it and a slow quadratic drift.
    """
    start, span = 1e-9, cycles * PERIOD

    def wander(t):
        return drift * 4 * ((t - start - span / 2) / span) ** 2

    shifts, places, moved = [], [], 0.0
    for k in kicks:
        place = ((k - start - wander(k) + moved) / PERIOD) % 1.0
        shift = isf(place) * CHARGE / (2 * np.pi) * PERIOD
        places.append(place)
        shifts.append(shift)
        moved += shift
    edges = []
    for offset in np.arange(6) / 6 * PERIOD:
        t = start + np.arange(cycles) * PERIOD + offset
        t = t + wander(t)
        for k, shift in zip(kicks, shifts):
            t = np.where(t > k, t - shift, t)
        if spurious:
            # a kick that lands on a crossing can add a short glitch next to it
            t = np.sort(np.concatenate([t, kicks[:3] + 1e-12]))
        edges.append(t)
    return edges, np.array(places)


def kick_times(count=24, spacing=4):
    return 1e-9 + (np.arange(count) * spacing + 2 + (np.arange(count) + 0.5) / count) * PERIOD


def test_kicks_recover_a_known_sine_isf():
    isf = lambda place: 40e12 * np.sin(2 * np.pi * place) + 10e12
    kicks = kick_times()
    edges, expected = synthetic_oscillator(isf, kicks)
    period, places, sensitivity, residual = noise.kick_response(edges, kicks, CHARGE, PERIOD, degree=3)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert places == pytest.approx(expected, abs=1e-4)
    assert np.ptp(places) > 0.9
    assert sensitivity == pytest.approx(isf(places), abs=0.2e12)
    assert residual < 1e-15
    c = noise.isf_fit(places, sensitivity, 3)
    assert c[0] == pytest.approx(10e12, rel=1e-3)
    assert c[2] == pytest.approx(40e12, rel=1e-3)
    assert abs(c[1]) < 1e10


def test_folded_fit_of_a_shared_node():
    isf = lambda place: 30e12 + 12e12 * np.cos(6 * np.pi * place) + 0 * place
    # uneven places, bunched in the first half of the cycle
    places = np.sort(np.random.default_rng(1).uniform(0, 0.6, 9))
    c = noise.isf_fit(places, isf(places), 2, fold=3)
    assert c.size == 13
    assert c[0] == pytest.approx(30e12, rel=1e-9)
    assert c[5] == pytest.approx(12e12, rel=1e-9)
    assert noise.isf_eval(c, np.linspace(0, 1, 7)) == pytest.approx(isf(np.linspace(0, 1, 7)), rel=1e-9)


def test_kick_sign_and_charge_scale():
    isf = lambda place: 30e12 + 0 * place
    kicks = kick_times(8)
    edges, _ = synthetic_oscillator(isf, kicks, spurious=False)
    # a phase advance moves later crossings earlier and reads positive
    assert np.all(noise.kick_response(edges, kicks, CHARGE, PERIOD)[2] == pytest.approx(30e12, rel=1e-3))
    assert np.all(noise.kick_response(edges, kicks, 2 * CHARGE, PERIOD)[2] == pytest.approx(15e12, rel=1e-3))


def test_missing_edge_and_crowded_kicks_fail():
    kicks = kick_times(8)
    edges, _ = synthetic_oscillator(lambda place: 20e12 + 0 * place, kicks, spurious=False)
    gapped = [edges[0][np.arange(edges[0].size) != 100]] + edges[1:]
    with pytest.raises(noise.NoiseError, match="missing or doubled"):
        noise.kick_response(gapped, kicks, CHARGE, PERIOD)
    with pytest.raises(noise.NoiseError, match="too close"):
        noise.kick_response(edges, kicks, CHARGE, 4 * PERIOD)
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.kick_response([np.append(edges[0], np.nan)] + edges[1:], kicks, CHARGE, PERIOD)
    with pytest.raises(noise.NoiseError, match="before and after"):
        noise.kick_response(edges, np.append(kicks, edges[0][-1]), CHARGE, PERIOD)


def test_jitter_of_a_flat_spectrum():
    f = noise.grid()
    s_phi = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = np.sqrt(2 * 1e-10 * (125e6 - 1e6)) / (2 * np.pi * 4e9)
    assert noise.jitter(f, s_phi, 4e9) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(6.266e-12, rel=1e-3)


def test_jitter_refuses_a_short_or_garbled_spectrum():
    f = noise.grid()
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.jitter(f[5:], np.ones(f.size - 5), 4e9)
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.jitter(f, np.where(f > 1e7, np.nan, 1.0), 4e9)
    with pytest.raises(noise.NoiseError, match="non-negative"):
        noise.jitter(f, -np.ones_like(f), 4e9)


def test_oscillator_noise_through_a_first_order_loop():
    # A resistor as the filter makes the loop first order: G = K / (j f)
    icp, kvco, n, r = 16e-6, 3.6e9, 16, 3e3
    k = 2 * icp / np.pi * r * kvco / n
    f = noise.grid()
    shaping = noise.transfers(f, np.full(f.size, r, dtype=complex), icp, kvco, n, 250e6)
    a = 1e4
    shaped = a / f ** 2 * shaping["oscillator"]
    assert shaped == pytest.approx(a / (f ** 2 + k ** 2), rel=1e-9)
    power = a / k * (np.arctan(125e6 / k) - np.arctan(1e6 / k))
    assert noise.jitter(f, shaped, 4e9) == pytest.approx(np.sqrt(power) / (2 * np.pi * 4e9), rel=2e-3)
    assert shaping["vtune"] == pytest.approx(kvco ** 2 / (f ** 2 + k ** 2), rel=1e-9)
    assert shaping["reference"] == pytest.approx((2 * np.pi * 4e9) ** 2 * k ** 2 / (f ** 2 + k ** 2), rel=1e-9)


def test_oscillator_noise_weights_white_and_flicker():
    f = np.array([1e6, 1e7])
    places = np.arange(16) / 16
    sine = 30e12 * np.sin(2 * np.pi * places)
    flat = np.full(16, 1e-24)
    white, pink = noise.oscillator_noise(f, [sine], [flat], [flat], 1e6, [1.0], nodes=3)
    assert white == pytest.approx(3 * 0.5 * 900e24 * 1e-24 / (2 * np.pi * f) ** 2, rel=1e-9)
    assert pink == pytest.approx(0, abs=1e-30)
    offset = sine + 10e12
    _, pink = noise.oscillator_noise(f, [offset], [0 * flat], [flat], 1e6, [1.0], nodes=3)
    assert pink == pytest.approx(3 * 100e24 * 1e-24 * (1e6 / f) / (2 * np.pi * f) ** 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_noise(f, [offset], [-flat], [flat], 1e6, [1.0])


def test_supply_noise_uses_mean_for_flicker_and_mean_square_for_white():
    f = np.array([1e6])
    c = [20e12, 10e12, 0.0]
    assert noise.supply_noise(f, c, [1e-22], [0.0]) == pytest.approx(400e24 * 1e-22 / (2 * np.pi * 1e6) ** 2)
    assert noise.supply_noise(f, c, [0.0], [1e-22]) == pytest.approx(450e24 * 1e-22 / (2 * np.pi * 1e6) ** 2)


def test_tuning_node_noise_adds_own_devices_in_power_and_common_ones_in_amplitude():
    f = np.array([1e6, 1e7])
    gains = np.array([1e9, -3e9])
    own = np.array([[[1e-16, 1e-16], [0.0, 0.0]], [[0.0, 0.0], [2e-16, 2e-16]]])
    # 1e18 * 1e-16 + 9e18 * 2e-16 = 1900 Hz^2/Hz
    assert noise.tuning_node_noise(f, gains, own, [False, False]) == pytest.approx(1900 / f ** 2)
    # one device seen at both nodes with 1e-16 each: (1e9 + 3e9)^2 * 1e-16 = 1600 Hz^2/Hz
    common = np.full((1, 2, 2), 1e-16)
    assert noise.tuning_node_noise(f, gains, common, [True]) == pytest.approx(1600 / f ** 2)
    assert noise.tuning_node_noise(f, gains, common, [False]) == pytest.approx(1000 / f ** 2)
    with pytest.raises(noise.NoiseError):
        noise.tuning_node_noise(f, gains[:1], own, [False, False])
    with pytest.raises(noise.NoiseError):
        noise.tuning_node_noise(f, gains, -own, [False, False])
    with pytest.raises(noise.NoiseError):
        noise.tuning_node_noise(f, gains, own, [False])


def test_switched_pump_sources():
    harmonics = 201
    flat, none = np.ones(harmonics), np.zeros(harmonics)
    one, zero = np.array([1.0]), np.array([0.0])
    # white noise seen in UP only reaches the output for the time spent in UP
    assert noise.switched(one, zero, flat, none, 0.5) == pytest.approx(0.5, rel=1e-2)
    assert noise.switched(one, zero, flat, none, 0.3) == pytest.approx(0.3, rel=1e-2)
    assert noise.switched(zero, one, none, flat, 0.3) == pytest.approx(0.7, rel=1e-2)
    # a shared bias line: white noise stays whole, slow noise cancels at equal times
    assert noise.switched(one, one, flat, flat, 0.5) == pytest.approx(1.0, rel=1e-2)
    assert noise.switched(one, one, none, none, 0.5) == pytest.approx(0.0, abs=1e-12)
    # slow noise in UP only, nothing at the harmonics
    assert noise.switched(4 * one, zero, none, none, 0.3) == pytest.approx(0.09 * 4)
    with pytest.raises(noise.NoiseError):
        noise.switched(one, one, flat, flat, 1.5)
    with pytest.raises(noise.NoiseError):
        noise.switched(one, one, flat, flat[:-1], 0.5)


def test_edge_timing():
    low = noise.edge_timing(10e-12, 50e-6, 1e-22, 0.0, 1, 4e9)
    assert low == pytest.approx((10e-12 / 50e-6) ** 2 * 1e-22)
    both = noise.edge_timing(10e-12, 50e-6, 1e-22, 0.0, 2, 4e9)
    assert both == pytest.approx(low / 4)
    white = noise.edge_timing(10e-12, 50e-6, 0.0, 1e-24, 1, 500e6)
    assert white == pytest.approx((10e-12 / 50e-6) ** 2 * 1e-24 / 20e-12 / 250e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(10e-12, 0.0, 1e-22, 0.0, 1, 4e9)


def test_spectra_table_round_trip_and_garbled(tmp_path):
    f = noise.grid(points=5)
    path = tmp_path / "phase_noise.csv"
    noise.write_spectra(path, f, {"total": np.full(5, 2e-10), "ring": np.full(5, 2e-11)})
    offsets, table = noise.read_spectra(path)
    assert offsets == pytest.approx(f, rel=1e-5)
    assert table["total"] == pytest.approx(np.full(5, -100.0))
    assert table["ring"] == pytest.approx(np.full(5, -110.0))
    path.write_text(path.read_text().replace("-100.000", "x", 1))
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.read_spectra(path)
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_spectra(tmp_path / "absent.csv")
