"""Linear phase-domain loop: filter impedance, open and closed loop, margin, bandwidth, placement."""

import numpy as np
from scipy import optimize, signal


def filter_impedance(s, r1, c1, c2, r3, c3):
    """Transimpedance from pump current to VTUNE of the third-order passive filter."""
    y_in = s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3))
    return (1.0 / y_in) / (1.0 + s * r3 * c3)


def update_delay(fref):
    """The delay with which the detector's pump current follows the phase, in seconds.

    The XOR-type detector acts on every edge of R and V, so the pump's drive is a train of pulses at twice
    the reference, each set by the phase at the edges that bound it. Averaged over its interval T = 1/(2
    fref), each pulse is a sample held for T, and a hold has the transfer (1 - exp(-sT)) / (sT), whose
    phase is that of a delay of T/2. Its magnitude is 1 within 0.1 % up to fref/10, so only the delay is
    kept: a quarter of the reference period.
    """
    fref = float(fref)
    if not np.isfinite(fref) or fref <= 0:
        raise ValueError(f"a reference of {fref} Hz has no update delay")
    return 0.25 / fref


def open_loop(f, icp, kvco, n, parts, delay=0.0):
    """Open-loop gain at frequencies f (Hz); kvco in Hz/V, icp in A, Kpd = 2 Icp / pi per radian.

    delay (s) sits anywhere in the loop: the detector's update, the divider and the detector's gates.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    kpd = 2.0 * icp / np.pi
    return kpd * filter_impedance(s, *parts) * 2.0 * np.pi * kvco / (n * s) * np.exp(-s * delay)


def crossover(icp, kvco, n, parts, delay=0.0):
    gain = lambda f: abs(open_loop(f, icp, kvco, n, parts, delay)) - 1.0
    return optimize.brentq(gain, 1e3, 5e9, xtol=1.0)


def phase_margin(icp, kvco, n, parts, delay=0.0):
    fc = crossover(icp, kvco, n, parts, delay)
    return 180.0 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, parts, delay)))


def bandwidth(icp, kvco, n, parts, delay=0.0):
    """-3 dB frequency of the closed-loop reference-to-output phase transfer."""
    def closed(f):
        g = open_loop(f, icp, kvco, n, parts, delay)
        return abs(g / (1.0 + g)) - 1.0 / np.sqrt(2.0)
    return optimize.brentq(closed, crossover(icp, kvco, n, parts, delay) / 10, 5e9, xtol=1.0)


def place(icp, kvco, n, fc, zero_ratio=6.0, pole2_ratio=8.0, pole3_ratio=16.0, c3=None):
    """Filter parts that put the crossover at fc with the zero at fc/zero_ratio and poles above.

    The pump-side pole sits at pole2_ratio*fc and the R3C3 pole at pole3_ratio*fc. c3 fixes C3
    (default 0.1 pF); R3 follows from it.
    """
    c3 = c3 or 0.1e-12
    r3 = 1.0 / (2 * np.pi * pole3_ratio * fc * c3)

    def parts_for(r1):
        c1 = zero_ratio / (2 * np.pi * r1 * fc)
        c2 = 1.0 / (2 * np.pi * r1 * pole2_ratio * fc)
        return (r1, c1, c2, r3, c3)

    def miss(log_r1):
        return np.log(abs(open_loop(fc, icp, kvco, n, parts_for(np.exp(log_r1)))))

    r1 = np.exp(optimize.brentq(miss, np.log(10.0), np.log(1e7)))
    return parts_for(r1)


def phase_step(icp, kvco, n, parts, step_deg, stop, fref=250e6, delay=0.0):
    """Phase error (degrees at the reference) after a step of the reference phase, sampled once a cycle.

    A delay enters as its first-order Pade form, which holds to a few percent of the step for delays
    under a tenth of the loop's time constant.
    """
    s = signal.lti(*_error_transfer(icp, kvco, n, parts, delay))
    times = np.arange(int(stop * fref)) / fref
    _, error = signal.step(s, T=times)
    return times, step_deg * error


def _error_transfer(icp, kvco, n, parts, delay=0.0):
    """E(s)/theta_ref(s) = 1 / (1 + G(s)) as a polynomial ratio."""
    r1, c1, c2, r3, c3 = parts
    kpd = 2.0 * icp / np.pi
    k = kpd * 2 * np.pi * kvco / n
    # Z(s) = num/den with the filter's admittances combined over a common denominator
    a = np.poly1d([r1 * c1, 1.0])
    b = np.poly1d([r3 * c3, 1.0])
    y_num = np.poly1d([c2, 0.0]) * a * b + np.poly1d([c1, 0.0]) * b + np.poly1d([c3, 0.0]) * a
    z_num, z_den = a * b, y_num * b
    g_num, g_den = k * z_num, z_den * np.poly1d([1.0, 0.0])
    g_num, g_den = g_num * np.poly1d([-delay / 2, 1.0]), g_den * np.poly1d([delay / 2, 1.0])
    return g_den.coeffs, (g_den + g_num).coeffs


def error_transfer(f, icp, kvco, n, parts):
    """1 - H(s) = 1 / (1 + G(s)): how much of a disturbance at the oscillator the loop leaves at the output."""
    return 1.0 / (1.0 + open_loop(f, icp, kvco, n, parts))


def supply_phase(f, kpush, error):
    """Output phase per volt of supply ripple (rad/V): Kpush/s through the loop's high-pass.

    kpush is the oscillator's supply pushing in Hz/V and error is 1 - H at f.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 2.0 * np.pi * kpush / s * error


def ripple_period_jitter(fm, amplitude, kpush, f0, error):
    """Peak-to-peak deviation of the output period from its mean (s) under a supply ripple of
    amplitude * sin(2 pi fm t).

    The output phase swings by phi = |Vdd(s) Kpush/s (1 - H)|, so each edge moves by x = phi / (2 pi f0)
    and a period, the difference of two edges 1/f0 apart, by 2 x sin(pi fm / f0) either way.
    """
    fm, amplitude, kpush, f0 = (float(value) for value in (fm, amplitude, kpush, f0))
    error = complex(error)
    if not all(np.isfinite(value) for value in (fm, amplitude, kpush, f0, error.real, error.imag)):
        raise ValueError("a ripple jitter input is not a number")
    if not 0 < fm < f0 / 2 or amplitude < 0:
        raise ValueError(f"a ripple of {amplitude:g} V at {fm:g} Hz on a {f0:g} Hz output cannot be judged")

    phase = amplitude * abs(supply_phase(fm, kpush, error))
    edge = phase / (2.0 * np.pi * f0)
    period = 2.0 * edge * np.sin(np.pi * fm / f0)
    return 2.0 * period
