import numpy as np
import pytest

from vesra import window
from vesra.measure import MeasureError

VDD = 0.7
PERIOD = 4e-9
EDGE = 20e-12
STEP = 2e-12
FIRST_RISE = 2e-9
RATE = 0.75
CYCLES = 18
TAU = 10e-9


def square(t, times):
    corners_t, corners_v, level = [0.0], [0.0], 0.0
    for when in times:
        corners_t += [when, when + EDGE]
        corners_v += [level, VDD - level]
        level = VDD - level
    return np.interp(t, corners_t, corners_v)


def sweep(first_lead, threshold, high_when, rate=RATE):
    """R, V, an XNOR of R and V, its mean through two ideal 10 ns RC sections and a clocked comparator."""
    t = np.arange(0, FIRST_RISE + (CYCLES + 1) * PERIOD, STEP)
    r_times = FIRST_RISE + PERIOD / 2 * np.arange(2 * CYCLES + 2)
    leads = first_lead + rate / 2 * np.arange(r_times.size)
    r = square(t, r_times)
    v = square(t, r_times - leads / 360 * PERIOD)
    pdi = (r * v + (VDD - r) * (VDD - v)) / VDD

    # filter started on its steady trajectory, as the bench starts it
    slope = -VDD / 180 * rate / PERIOD
    start = window.ideal_mean(first_lead, VDD)
    first, second = start - slope * 2 * TAU, start - slope * 3 * TAU
    pd_mean = np.empty_like(t)
    for index, level in enumerate(pdi):
        pd_mean[index] = second
        first += STEP / TAU * (level - first - (first - second))
        second += STEP / TAU * (first - second)

    flag = np.zeros_like(t)
    for when in r_times[::2]:
        sample = np.interp(when, t, pd_mean)
        high = sample > threshold if high_when == "above" else sample < threshold
        flag[t >= when + 100e-12] = VDD * high
    return t, r, v, pdi, pd_mean, flag


@pytest.fixture(scope="module")
def low_sweep():
    return sweep(61.0, 9 / 14 * VDD, "above")


@pytest.fixture(scope="module")
def high_sweep():
    return sweep(111.3, 5 / 14 * VDD, "below")


def test_ideal_mean_is_half_the_supply_at_ninety_degrees():
    assert window.ideal_mean(90, VDD) == pytest.approx(VDD / 2)
    assert window.ideal_mean(0, VDD) == pytest.approx(VDD)
    assert window.ideal_mean(180, VDD) == pytest.approx(0)


def test_leads_come_from_the_edges_of_the_same_direction(low_sweep):
    t, r, v, *_ = low_sweep
    times, leads = window.edge_leads(t, r, v, VDD, PERIOD)
    assert leads[0] == pytest.approx(61.0, abs=0.05)
    assert np.diff(leads) == pytest.approx(np.full(leads.size - 1, RATE / 2), abs=0.05)


def test_lower_edge_lies_where_the_mean_meets_nine_fourteenths(low_sweep):
    found = window.edge(*low_sweep, VDD, PERIOD, "above", skip=3)
    assert found.lead == pytest.approx(180 * 5 / 14, abs=RATE / 2)
    assert found.threshold == pytest.approx(9 / 14 * VDD, abs=VDD / 180 * RATE / 2)
    assert found.slope == pytest.approx(-VDD / 180, rel=0.02)
    # two 10 ns sections lag by 30 ns, 7.5 cycles, and the switch comes up to a cycle later
    assert 7.0 < found.lag_cycles < 9.0


def test_upper_edge_lies_where_the_mean_meets_five_fourteenths(high_sweep):
    found = window.edge(*high_sweep, VDD, PERIOD, "below", skip=3)
    assert found.lead == pytest.approx(180 * 9 / 14, abs=RATE / 2)


def test_the_figures_take_each_edge_from_its_own_side_and_the_longer_lag():
    low = window.Edge(lead=64.0, threshold=0.45, slope=-0.0039, lag_cycles=8.0)
    high = window.Edge(lead=116.5, threshold=0.25, slope=-0.0039, lag_cycles=8.5)
    figures = window.figures(low, high)
    assert figures["low_half_deg"] == pytest.approx(26.0)
    assert figures["high_half_deg"] == pytest.approx(26.5)
    assert figures["lag_cycles"] == 8.5
    other = window.figures(window.Edge(64.0, 0.45, -0.0039, 8.5), window.Edge(116.5, 0.25, -0.0039, 8.0))
    assert other["lag_cycles"] == 8.5
    with pytest.raises(MeasureError):
        window.figures(high, low)


def test_a_flag_of_the_wrong_sense_fails(low_sweep):
    with pytest.raises(MeasureError, match="against a flag high below"):
        window.edge(*low_sweep, VDD, PERIOD, "below", skip=3)


def test_a_flag_that_never_switches_or_switches_twice_fails(low_sweep):
    t, r, v, pdi, pd_mean, flag = low_sweep
    with pytest.raises(MeasureError, match="0 times"):
        window.edge(t, r, v, pdi, pd_mean, np.full_like(t, VDD), VDD, PERIOD, "above", skip=3)
    chatter = flag.copy()
    chatter[t > t[-1] - 2.5 * PERIOD] = VDD
    with pytest.raises(MeasureError, match="2 times"):
        window.edge(t, r, v, pdi, pd_mean, chatter, VDD, PERIOD, "above", skip=3)


def test_a_filter_input_of_the_wrong_sign_or_half_swing_fails(low_sweep):
    t, r, v, pdi, pd_mean, flag = low_sweep
    with pytest.raises(MeasureError, match="a degree"):
        window.edge(t, r, v, VDD - pdi, pd_mean, flag, VDD, PERIOD, "above", skip=3)
    with pytest.raises(MeasureError, match="a degree"):
        window.edge(t, r, v, pdi / 2, pd_mean, flag, VDD, PERIOD, "above", skip=3)


def test_an_edge_outside_the_swept_leads_fails():
    early = sweep(66.5, 9 / 14 * VDD, "above")
    with pytest.raises(MeasureError, match="outside the swept leads"):
        window.edge(*early, VDD, PERIOD, "above", skip=3)


def test_garbled_or_short_waveforms_fail(low_sweep):
    t, r, v, pdi, pd_mean, flag = low_sweep
    broken = pd_mean.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        window.edge(t, r, v, pdi, broken, flag, VDD, PERIOD, "above", skip=3)
    with pytest.raises(MeasureError, match="between the rails"):
        window.edge(t, r, v, pdi, pd_mean, flag / 2, VDD, PERIOD, "above", skip=3)
    short = t < FIRST_RISE + 5 * PERIOD
    with pytest.raises(MeasureError, match="whole reference cycles"):
        window.edge(*(x[short] for x in low_sweep), VDD, PERIOD, "above", skip=3)
    with pytest.raises(MeasureError):
        window.edge(t, r, v[:-1], pdi, pd_mean, flag, VDD, PERIOD, "above", skip=3)
