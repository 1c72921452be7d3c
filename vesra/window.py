"""Lock window edges from a slow sweep of V's lead across one of the window monitor's thresholds."""

from dataclasses import dataclass

import numpy as np

from vesra.measure import MeasureError, _check, crossings

# PD_MEAN is read this long before the clock crossing, ahead of the comparator's kickback
SAMPLE_BEFORE = 10e-12
# the comparator's decision is read this far into the cycle after its clock edge
DECISION_AT = 0.45
# the settled PD mean's slope may differ from its ideal VDD/180 a degree by at most this factor either way
SLOPE_FACTOR = 1.25


@dataclass
class Edge:
    lead: float         # degrees of V's lead at which the settled PD mean meets the threshold
    threshold: float    # V, PD_MEAN between the last sample on one side and the first on the other
    slope: float        # V a degree, of the settled PD mean
    lag_cycles: float   # cycles from the lead passing the edge to the first changed decision


def figures(low, high):
    """The bench's figures from its lower (WIN_HI) and upper (WIN_LO) edges, the lag the longer of the two."""
    if not low.lead < 90.0 < high.lead:
        raise MeasureError(f"the edges at {low.lead:.2f} and {high.lead:.2f} deg do not lie either side of 90")
    return {
        "low_edge_deg": low.lead,
        "high_edge_deg": high.lead,
        "low_half_deg": 90.0 - low.lead,
        "high_half_deg": high.lead - 90.0,
        "lag_cycles": max(low.lag_cycles, high.lag_cycles),
    }


def ideal_mean(lead, vdd):
    """PD's mean in the forward sequence: XNOR of R and V is low for 2 x lead of every 360 degrees."""
    return vdd * (1.0 - lead / 180.0)


def edge_leads(t, r, v, vdd, period):
    """(times, leads in degrees) at every R edge, each from the last V edge of the same direction."""
    level = vdd / 2
    times, leads = [], []
    for direction in ("rise", "fall"):
        r_edges, v_edges = crossings(t, r, level, direction), crossings(t, v, level, direction)
        for when in r_edges:
            before = v_edges[v_edges < when]
            if before.size == 0:
                continue
            lead = (when - before[-1]) / period * 360.0
            if lead >= 180.0:
                raise MeasureError(f"V leads R by {lead:.1f} deg at {when:g} s, outside the forward sequence")
            times.append(when)
            leads.append(lead)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} R edges with a V edge before them, 4 at least needed")
    order = np.argsort(times)
    return np.array(times)[order], np.array(leads)[order]


def decision(t, flag, when, vdd):
    value = float(np.interp(when, t, flag))
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise MeasureError(f"the window flag sits at {value:.3f} V at {when:g} s, between the rails")


def edge(t, r, v, pdi, pd_mean, flag, vdd, period, high_when="above", skip=0):
    """Where one window flag switches, from a sweep of V's lead that crosses its threshold once.

    At each R rise after the first `skip` the flag's decision and PD_MEAN just before the edge are read.
    The threshold lies halfway between PD_MEAN at the last decision of one kind and the first of the
    other. The filter's lag is left out by comparing that threshold with the settled PD mean, the mean of
    the filter's input (pdi) over each whole reference cycle, fitted as a straight line in the cycle's lead.
    high_when says on which side of the threshold the flag is high ("above" for WIN_HI, "below" for WIN_LO).
    """
    if high_when not in ("above", "below"):
        raise MeasureError(f"high_when must be above or below, not {high_when!r}")
    t, r = _check(t, r)
    for signal in (v, pdi, pd_mean, flag):
        _check(t, signal)
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(period) and period > 0):
        raise MeasureError("the supply and the period must be positive numbers")

    rises = crossings(t, r, vdd / 2, "rise")
    rises = rises[rises + period <= t[-1]]
    sampled = rises[skip:]
    if sampled.size < 4:
        raise MeasureError(f"{sampled.size} whole reference cycles after the first {skip}, 4 at least needed")
    decisions = np.array([decision(t, flag, when + DECISION_AT * period, vdd) for when in sampled])
    samples = np.interp(sampled - SAMPLE_BEFORE, t, pd_mean)
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise MeasureError(f"the flag changes {changes.size} times over the sweep, once expected")
    last = changes[0]
    threshold = 0.5 * (samples[last] + samples[last + 1])
    above = samples[0] > threshold
    if bool(decisions[0]) != (above if high_when == "above" else not above):
        raise MeasureError(f"the flag is {decisions[0]} with PD_MEAN {'above' if above else 'below'} its "
                           f"threshold, against a flag high {high_when} it")

    times, leads = edge_leads(t, r, v, vdd, period)
    means, cycle_leads = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = (times > first) & (times <= second)
        if np.count_nonzero(inside) != 2:
            raise MeasureError(f"the cycle from {first:g} s holds {np.count_nonzero(inside)} R edges with a lead, 2 expected")
        keep = (t >= first) & (t <= second)
        span = np.concatenate([[first], t[keep], [second]])
        means.append(np.trapezoid(np.interp(span, t, pdi), span) / (second - first))
        cycle_leads.append(np.mean(leads[inside]))
    slope, intercept = np.polyfit(cycle_leads, means, 1)
    ideal = vdd / 180.0
    if not ideal / SLOPE_FACTOR <= -slope <= ideal * SLOPE_FACTOR:
        raise MeasureError(f"the PD mean moves {slope * 1e3:.3f} mV a degree, against {-ideal * 1e3:.3f}")
    lead = (threshold - intercept) / slope
    if not min(cycle_leads) <= lead <= max(cycle_leads):
        raise MeasureError(f"the edge at {lead:.2f} deg lies outside the swept leads "
                           f"{min(cycle_leads):.2f} to {max(cycle_leads):.2f} deg")

    rate = np.polyfit(times, leads, 1)[0] * period
    if rate == 0:
        raise MeasureError("the lead does not move over the sweep")
    switched = float(np.interp(sampled[last + 1], times, leads))
    return Edge(lead=float(lead), threshold=float(threshold), slope=float(slope),
                lag_cycles=float((switched - lead) / rate))
