"""Static offset of the XOR-type detector's lock point, from one reference period near lock."""

import numpy as np

from vesra.measure import MeasureError, _check, crossings


def lock_offset(t, r, v, current, start, period, i_up, i_dn, level):
    """Offset (s) of V's lead over R from a quarter period, at the phase where the pump's mean current is zero.

    The window is the reference period that starts at the first rise of R at or after start. current is the
    pump's output current (positive for UP) with the output held, i_up and i_dn its plateau currents (both
    positive). Shifting R later by d takes d off both UP quarters and adds it to both DN quarters, so the mean
    current falls by 2 d (i_up + i_dn) / period, and the zero lies at d = mean * period / (2 (i_up + i_dn)).

    Returns the offset and its parts: V's and R's duty ((Dv - Dr) period / 2), the pump's UP/DN mismatch
    ((i_up - i_dn) / (i_up + i_dn) period / 4), and the rest (detector, buffer and switching skew).
    """
    t, r = _check(t, r)
    _, v = _check(t, v)
    _, current = _check(t, current)
    i_up, i_dn, period = float(i_up), float(i_dn), float(period)
    if not (np.isfinite(i_up) and np.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
        raise MeasureError(f"the pump's UP {i_up:g} A and DN {i_dn:g} A must both be positive")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError("the reference period must be positive")

    r_rises, r_falls = crossings(t, r, level, "rise"), crossings(t, r, level, "fall")
    v_rises, v_falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    later = r_rises[r_rises >= start]
    if later.size < 2:
        raise MeasureError(f"two rises of R after {start:g} s are needed, {later.size} found")
    first, second = later[0], later[1]
    if abs(second - first - period) > 0.01 * period or second > t[-1]:
        raise MeasureError(f"R's period from {first:g} s is {second - first:g} s, not {period:g} s")
    leads = v_rises[(v_rises < first) & (v_rises > first - period / 2)]
    if leads.size != 1:
        raise MeasureError(f"{leads.size} rises of V in the half period before R's rise at {first:g} s, 1 needed")
    v_rise = leads[0]
    v_next = v_rises[(v_rises > v_rise + period / 2)]
    v_fall = v_falls[(v_falls > v_rise)]
    r_fall = r_falls[(r_falls > first) & (r_falls < second)]
    if v_next.size < 1 or v_fall.size < 1 or v_fall[0] > v_next[0] or r_fall.size != 1:
        raise MeasureError("V or R does not make one whole period in the window")
    duty_v = (v_fall[0] - v_rise) / (v_next[0] - v_rise)
    duty_r = (r_fall[0] - first) / (second - first)

    inside = (t > first) & (t < second)
    times = np.concatenate([[first], t[inside], [second]])
    samples = np.interp(times, t, current)
    mean = np.trapezoid(samples, times) / (second - first)
    shift = mean * period / (2.0 * (i_up + i_dn))

    total = (first - v_rise) + shift - period / 4
    duty = (duty_v - duty_r) * period / 2
    pump = (i_up - i_dn) / (i_up + i_dn) * period / 4
    return {"offset": total, "duty": duty, "pump": pump, "rest": total - duty - pump, "shift": shift,
            "mean_current": mean, "lead": first - v_rise, "duty_v": duty_v, "duty_r": duty_r}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no offsets, or one that is not a number")
    return float(values[np.argmax(np.abs(values))])
