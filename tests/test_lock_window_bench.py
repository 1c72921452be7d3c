import pytest

from benches import lock_window as bench
from vesra.measure import MeasureError

CELL = """.subckt lock_window VDD VSS PD PDB PD_MEAN
NMPA PDI PDB VDD VDD pmos_rvt l=20n nfin=1
R1 PDI S1 {200k*rfac}
C1 S1 VSS {50f*cfac}
R2 S1 PD_MEAN {200k*rfac}
C2 PD_MEAN VSS {50f*cfac}
Cw_S1 S1 VSS {cwire}
.ends
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param cwire=0.15f\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RFAC", "1.2")
    monkeypatch.setenv("SIGNOFF_CFAC", "1.2")

    def netlist(text):
        path = tmp_path / "cells.spice"
        path.write_text(text)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return netlist


def test_filter_is_read_at_the_corner_and_its_lag_is_three_sections(signoff):
    signoff(CELL)
    parts = bench.filter_parts()
    assert parts == pytest.approx((240e3, 60e-15, 240e3, 60e-15))
    output, middle = bench.lag(parts)
    assert output == pytest.approx(3 * 14.4e-9) and middle == pytest.approx(2 * 14.4e-9)


def test_sweeps_centre_the_comparator_on_the_ideal_edges(signoff):
    signoff(CELL)
    parts = bench.filter_parts()
    delay = bench.lag(parts)[0] / 4e-9
    for name, edge in (("low", 180 * 5 / 14), ("high", 180 * 9 / 14)):
        first = bench.first_lead(name, parts)
        seen = (first + bench.RATE_DEG * (bench.SKIP_CYCLES - delay), first + bench.RATE_DEG * (bench.CYCLES - delay))
        assert first < edge < first + bench.RATE_DEG * bench.CYCLES
        assert seen[0] < edge < seen[1]


@pytest.mark.parametrize("broken", [CELL.replace("C2 PD_MEAN VSS {50f*cfac}\n", ""),
                                    CELL.replace(".subckt lock_window", ".subckt other"),
                                    CELL.replace("{200k*rfac}", "{-200k*rfac}", 1)])
def test_a_filter_that_is_missing_or_garbled_fails(signoff, broken):
    signoff(broken)
    with pytest.raises(MeasureError):
        bench.filter_parts()


def test_a_v_rise_before_the_reset_ends_is_refused():
    with pytest.raises(MeasureError, match="reset"):
        bench.edges(170.0)
    r_times, v_times, leads = bench.edges(90.0)
    assert v_times[0] == pytest.approx(r_times[0] - 1e-9)
    assert leads[-1] - leads[0] == pytest.approx(bench.RATE_DEG * (r_times.size - 1) / 2)


def runs_of_sweep(monkeypatch, corner, name, stops):
    """Names and leads of the runs that one sweep makes, with runs named in stops failing with a short step."""
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(bench, "first_lead", lambda name, parts: 100.0)
    monkeypatch.setattr(bench, "deck", lambda lead, parts: lead)
    monkeypatch.setattr(bench.common, "vdd", lambda: 0.7)
    made = []

    def run(run_name, lead, signals, stop, step, largest):
        made.append((run_name, lead))
        raise bench.spice.SpiceError(f"{run_name}: ngspice failed (doAnalyses: TRAN:  Timestep too small)"
                                     if run_name in stops else "done")
    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(bench.spice.SpiceError):
        bench.sweep(name, None)
    return made


def test_listed_sweep_starts_moved_and_others_move_only_after_a_stop(monkeypatch):
    half = bench.RATE_DEG / 2
    assert runs_of_sweep(monkeypatch, "tt", "high", set()) == [("window_high_moved", 100.0 + half)]
    assert runs_of_sweep(monkeypatch, "tt", "high", {"window_high_moved"}) == [("window_high_moved", 100.0 + half)]
    assert runs_of_sweep(monkeypatch, "tt", "low", set()) == [("window_low", 100.0)]
    assert runs_of_sweep(monkeypatch, "ss", "high", {"window_high"}) == [("window_high", 100.0),
                                                                          ("window_high_moved", 100.0 + half)]
