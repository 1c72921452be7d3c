"""Noise part of the phase-domain model: oscillator ISF and phase noise, loop shaping, jitter integral.

Every figure here is an estimate built from simulated sensitivities and .noise densities, since ngspice
has no periodic noise analysis and its devices are silent in transient. Spectra are one-sided phase
PSDs S_phi (rad^2/Hz); L(f) = S_phi / 2.
"""

import csv
from pathlib import Path

import numpy as np

BAND = (1e6, 125e6)
GRID_POINTS = 61


class NoiseError(ValueError):
    pass


def grid(band=BAND, points=GRID_POINTS):
    """Offset frequencies (Hz) for the integral, log-spaced with both ends exact."""
    low, high = band
    if not 0 < low < high or points < 2:
        raise NoiseError(f"the band {low:g} to {high:g} Hz cannot be gridded")
    return np.geomspace(low, high, points)


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a value that is not a number")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} must be positive")
    return values


# Impulse sensitivity from charge kicks

def kick_response(edges, kicks, charges, settle, degree=4, guard=5e-12):
    """Phase step left by each charge kick, from the oscillator's crossing times.

    edges holds one array of crossing times per kind of edge, each kind once a cycle. Crossings from
    `guard` before a kick to `settle` after it are skipped. The fit holds one offset per kind, the
    period, a slow drift (a polynomial in time from x^2 up to x^degree) and one step per kick. Returns
    the period, each kick's place in the cycle (0 to 1, from the first kind of edge), its phase step per
    unit charge (rad/C, positive for an advance) and the fit's rms residual (s).
    """
    kicks = _finite("the kick times", kicks)
    charges = np.broadcast_to(_finite("the kick charges", charges), kicks.shape).astype(float)
    if np.any(charges == 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be in time order and carry charge")
    edges = [_finite("an edge list", e) for e in edges]
    if not edges or min(e.size for e in edges) < 4 or any(np.any(np.diff(e) <= 0) for e in edges):
        raise NoiseError("every kind of edge needs rising crossing times, four at least")
    period = float(np.median(np.concatenate([np.diff(e) for e in edges])))
    if kicks[0] <= max(e[0] for e in edges) + period or kicks[-1] >= min(e[-1] for e in edges) - period:
        raise NoiseError("every kick needs oscillator cycles before and after it")

    times = np.concatenate(edges)
    span = times.max() - times.min()
    middle = 0.5 * (times.max() + times.min())
    rows, values = [], []
    for kind, crossing in enumerate(edges):
        near = (crossing[:, None] > kicks[None, :] - guard) & (crossing[:, None] < kicks[None, :] + settle)
        kept = crossing[~near.any(axis=1)]
        index = np.round((kept - crossing[0]) / period).astype(int)
        jumps = np.diff(index)
        bridged = [np.any((kicks > a) & (kicks < b)) for a, b in zip(kept[:-1], kept[1:])]
        if np.any(jumps < 1) or np.any((jumps > 1) & ~np.array(bridged, dtype=bool)):
            raise NoiseError("an oscillator edge is missing or doubled away from the kicks")
        x = (kept - middle) / span
        for m, t, position in zip(index, kept, x):
            rows.append(np.concatenate([np.eye(len(edges))[kind], [m], position ** np.arange(2, degree + 1),
                                        (t > kicks).astype(float)]))
            values.append(t)
    rows, values = np.array(rows), np.array(values)
    passed = rows[:, -kicks.size:].sum(axis=1)
    for k in range(kicks.size + 1):
        if np.count_nonzero(passed == k) < 2:
            raise NoiseError(f"fewer than two usable crossings after kick {k}: kicks are too close")
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    residual = values - rows @ solution
    kinds = len(edges)
    period = solution[kinds]
    drift = (((kicks - middle) / span)[:, None] ** np.arange(2, degree + 1)) @ solution[kinds + 1:kinds + degree]
    steps = solution[-kicks.size:]
    before = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    place = ((kicks - solution[0] - drift - before) / period) % 1.0
    sensitivity = -2 * np.pi * steps / period / charges
    return float(period), place, sensitivity, float(np.sqrt(np.mean(residual ** 2)))


def isf_fit(places, sensitivity, harmonics, fold=1):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a periodic sensitivity sampled at places (0 to 1).

    With fold > 1 the sensitivity is taken to repeat fold times a cycle (a node shared by every stage of
    a ring), and only the harmonics that are multiples of fold are fitted; the others are zero.
    """
    places, sensitivity = _finite("the kick places", places), _finite("the sensitivities", sensitivity)
    if places.shape != sensitivity.shape or places.size < 2 * harmonics + 2 or fold < 1:
        raise NoiseError(f"{places.size} kicks cannot fit {harmonics} harmonics")
    solution, *_ = np.linalg.lstsq(_fourier(places * fold, harmonics), sensitivity, rcond=None)
    coefficients = np.zeros(1 + 2 * fold * harmonics)
    coefficients[0] = solution[0]
    for k in range(harmonics):
        coefficients[1 + 2 * (fold * (k + 1) - 1):3 + 2 * (fold * (k + 1) - 1)] = solution[1 + 2 * k:3 + 2 * k]
    return coefficients


def isf_eval(coefficients, places):
    coefficients = np.asarray(coefficients, dtype=float)
    return _fourier(np.asarray(places, dtype=float), (coefficients.size - 1) // 2) @ coefficients


def _fourier(places, harmonics):
    angle = 2 * np.pi * np.outer(places, np.arange(1, harmonics + 1))
    columns = [np.ones_like(places)]
    for k in range(harmonics):
        columns += [np.cos(angle[:, k]), np.sin(angle[:, k])]
    return np.column_stack(columns)


# Device noise

def flicker_exponent(f1, s1, f2, s2):
    """Exponent of a 1/f^ef density from its values (A^2/Hz) at two frequencies."""
    s1, s2 = _finite("a flicker density", s1, positive=True), _finite("a flicker density", s2, positive=True)
    if not 0 < f1 < f2:
        raise NoiseError("the two frequencies must rise")
    return np.log(s1 / s2) / np.log(f2 / f1)


def oscillator_noise(f, sensitivity, thermal, flicker, reference, exponents, nodes=3):
    """Free-running phase PSD (rad^2/Hz) of a ring, white and flicker parts, from its ISF and device noise.

    Every argument but f and reference is (devices, P), at P points spread evenly over a cycle:
    sensitivity is the phase per unit charge (rad/C) that each device's noise current meets, thermal
    its white current PSD (A^2/Hz), flicker its flicker PSD at the reference frequency. exponents gives
    each device's flicker exponent. nodes counts identical nodes, by the ring's symmetry.
    White noise is cyclostationary, so its weight is the cycle mean of h^2 S. A device's flicker noise
    is one slow process modulated along the cycle, so it enters as the square of the cycle mean of
    h sqrt(S). Devices add in power.
    """
    f = _finite("the offsets", f, positive=True)
    h = np.atleast_2d(_finite("the sensitivity", sensitivity))
    thermal = np.atleast_2d(_finite("the thermal densities", thermal))
    flicker = np.atleast_2d(_finite("the flicker densities", flicker))
    exponents = np.broadcast_to(_finite("the flicker exponents", exponents), h.shape[:1])
    if thermal.shape != h.shape or flicker.shape != h.shape or np.any(thermal < 0) or np.any(flicker < 0):
        raise NoiseError("the noise densities must be non-negative, one for each device and point of the cycle")
    omega = 2 * np.pi * f
    white = nodes * np.sum(np.mean(h ** 2 * thermal, axis=1)) / omega ** 2
    weights = np.mean(h * np.sqrt(flicker), axis=1) ** 2
    pink = nodes * np.sum(weights[:, None] * (reference / f[None, :]) ** exponents[:, None], axis=0) / omega ** 2
    return white, pink


def supply_noise(f, coefficients, flicker, white):
    """Phase PSD of a current noise into the ring's supply node, whose ISF has the given coefficients.

    Slow noise moves the frequency through the ISF's mean (c0 / 2 pi Hz per amp); white noise meets the
    cycle mean of h^2.
    """
    f = _finite("the offsets", f, positive=True)
    c = _finite("the ISF coefficients", coefficients)
    mean_square = c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)
    return (c[0] ** 2 * _finite("the flicker density", flicker) + mean_square * _finite("the white density", white)) \
        / (2 * np.pi * f) ** 2


def tuning_node_noise(f, gains, densities, common):
    """Phase PSD (rad^2/Hz) of noise voltages on nodes that tune the oscillator's frequency.

    gains (Hz/V) holds one value a node and densities (V^2/Hz) is (devices, nodes, offsets). common marks
    the devices that reach every node, such as a shared bias. A device of one node adds in power. A
    common device adds in amplitude over the nodes with every gain taken as positive, which bounds it
    from above.
    """
    f = _finite("the offsets", f, positive=True)
    gains = np.abs(_finite("the node gains", gains))
    densities = _finite("the node densities", densities)
    common = np.asarray(common, dtype=bool)
    if densities.ndim != 3 or densities.shape[1:] != (gains.size, f.size) or common.shape != densities.shape[:1]:
        raise NoiseError("the node densities must be (devices, nodes, offsets), with one flag a device")
    if np.any(densities < 0):
        raise NoiseError("noise densities must be non-negative")
    own = np.sum(gains[None, :, None] ** 2 * densities[~common], axis=(0, 1))
    shared = np.sum(np.sum(gains[None, :, None] * np.sqrt(densities[common]), axis=1) ** 2, axis=0)
    return (own + shared) / f ** 2


def switched(up, down, up_harmonics, down_harmonics, share):
    """Baseband PSD of a pump source whose path to the output depends on the pump's state.

    up and down are the source's output densities in the UP and DN states at the baseband offsets;
    up_harmonics and down_harmonics are the same at 1, 2, 3, ... times the switching frequency, and
    share is the time in UP. The switching window w(t) (1 in UP) has Fourier coefficients
    sin(pi k share) / (pi k), and noise at each harmonic k is carried down by the coefficient's square,
    on both sides of it. At k = 0 the two states' noise adds as mean amplitudes. A source seen in both
    states reaches the output through the shared bias, which raises UP and DN together, so there its
    two paths have opposite signs.
    """
    if not 0 <= share <= 1:
        raise NoiseError(f"a share of {share:g} is not a fraction of the time")
    up, down = _finite("a density in UP", up), _finite("a density in DN", down)
    up_harmonics = _finite("a harmonic density in UP", up_harmonics)
    down_harmonics = _finite("a harmonic density in DN", down_harmonics)
    if np.any(up < 0) or np.any(down < 0) or np.any(up_harmonics < 0) or np.any(down_harmonics < 0):
        raise NoiseError("noise densities must be non-negative")
    if up_harmonics.shape != down_harmonics.shape or up_harmonics.ndim != 1:
        raise NoiseError("the two states need densities at the same harmonics")
    k = np.arange(1, up_harmonics.size + 1)
    window = (np.sin(np.pi * k * share) / (np.pi * k)) ** 2
    folded = 2 * np.sum(window * (np.sqrt(up_harmonics) + np.sqrt(down_harmonics)) ** 2)
    return (share * np.sqrt(up) - (1 - share) * np.sqrt(down)) ** 2 + folded


def edge_timing(delay, current, flicker, white, chains, rate):
    """Timing PSD (s^2/Hz) at low offsets that one switching stage adds to a clock.

    A slow noise current i in a stage whose output is driven by `current` at its crossing moves the
    edge by i*delay/current. `chains` kinds of edge (rising and falling) take turns and are averaged,
    so flicker enters with 1/chains^2. The white part is integrated over the edge (variance S*delay/2
    an edge) and sampled at `rate` edges a second, so it spreads flat up to rate/2.
    """
    delay = _finite("a stage delay", delay, positive=True)
    current = _finite("a stage current", current, positive=True)
    gain = delay / current
    return (gain ** 2 * _finite("a flicker density", flicker) / chains ** 2
            + gain ** 2 * _finite("a white density", white) / (2 * delay) / chains / (rate / 2))


# Loop shaping

def loop_gain(f, impedance, icp, kvco, n):
    """Open-loop gain with the filter's measured transimpedance; Kpd = 2 Icp / pi for the XOR detector."""
    f = _finite("the offsets", f, positive=True)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != f.shape or not np.all(np.isfinite(impedance)):
        raise NoiseError("the filter impedance must be finite, one value an offset")
    _finite("Icp and Kvco", [icp, kvco], positive=True)
    return 2 * icp / np.pi * impedance * 2 * np.pi * kvco / (n * 2j * np.pi * f)


def transfers(f, impedance, icp, kvco, n, fref):
    """Squared magnitudes of each kind of source's transfer to the output phase.

    oscillator: phase noise of the free-running ring (high pass). vtune: voltage at VTUNE (V^2/Hz to
    rad^2/Hz). reference: timing of the detector's inputs (s^2/Hz to rad^2/Hz at the output, N times
    the reference phase through the low pass).
    """
    g = loop_gain(f, impedance, icp, kvco, n)
    high = 1.0 / (1.0 + g)
    vtune = kvco / (1j * f) * high
    return {
        "oscillator": np.abs(high) ** 2,
        "vtune": np.abs(vtune) ** 2,
        "reference": np.abs(2 * np.pi * n * fref * g * high) ** 2,
    }


def jitter(f, s_phi, f0, band=BAND):
    """Rms jitter (s) of a phase PSD integrated over the band: sqrt(2 * integral of L) / (2 pi f0)."""
    f = _finite("the offsets", f, positive=True)
    s_phi = _finite("the phase PSD", s_phi)
    if f.shape != s_phi.shape or np.any(np.diff(f) <= 0) or np.any(s_phi < 0):
        raise NoiseError("the phase PSD needs one non-negative value at each rising offset")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum from {f[0]:g} to {f[-1]:g} Hz does not cover the band")
    inside = np.geomspace(*band, 2001)
    log_s = np.interp(np.log(inside), np.log(f), np.log(np.maximum(s_phi, 1e-300)))
    power = np.trapezoid(np.exp(log_s), inside)
    return float(np.sqrt(power) / (2 * np.pi * f0))


# Plot-ready table

def write_spectra(path, f, spectra):
    """Write L(f) in dBc/Hz for every source, one row an offset."""
    names = list(spectra)
    with Path(path).open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["offset_hz", *names])
        for k, offset in enumerate(f):
            out.writerow([f"{offset:.6g}", *(f"{10 * np.log10(max(spectra[n][k] / 2, 1e-300)):.3f}" for n in names)])


def read_spectra(path):
    """The table that write_spectra wrote: (offsets in Hz, {source: L in dBc/Hz})."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or len(rows[0]) < 2:
        raise NoiseError(f"{path}: not a phase noise table")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number ({error})") from None
    if table.shape[1] != len(rows[0]) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: the table is cut short or garbled")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(rows[0][1:])}
