import re
import shutil

import numpy as np
import pytest

from benches import common, search_count
from tests.test_cosim import field_changes, write_vcd
from vesra import cosim, measure, spice

TOP_TEXT = (spice.ROOT / "spice" / "vesra_pll.spice").read_text()
TOOLS = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                           reason="needs iverilog and ngspice")


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* digital only\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def instance_line(text, name):
    joined = text.replace("\n+", " ")
    return next(" ".join(line.split()) for line in joined.split("\n") if line.split()[:1] == [name])


def test_the_part_holds_the_top_levels_own_lines():
    text, added = search_count.part_of_top(TOP_TEXT, ("xvco", "xdiv", "xout"))
    header = text.split("\n")[0].split()
    assert header[:2] == [".subckt", "vesra_pll_part"]
    assert header[2:] == search_count.top_ports() + ["V", "VTUNE"] and added == ["V", "VTUNE"]
    for name in ("Xvco", "Xdiv", "Xout"):
        assert instance_line(text, name) == instance_line(TOP_TEXT, name)
    assert "Xpfd" not in text and "Xfilter" not in text and text.endswith(".ends vesra_pll_part")


def test_a_wiring_slip_in_the_top_level_reaches_the_part():
    slipped = TOP_TEXT.replace("DIV_N_0 DIV_RSTB V FB_MON divider", "DIV_N_0 RSTB V FB_MON divider")
    assert slipped != TOP_TEXT
    text, _ = search_count.part_of_top(slipped, ("xvco", "xdiv", "xout"))
    assert instance_line(text, "Xdiv").split()[9] == "RSTB"


def test_a_garbled_top_level_fails():
    with pytest.raises(measure.MeasureError, match="places no xnone"):
        search_count.part_of_top(TOP_TEXT, ("xvco", "xnone"))
    with pytest.raises(measure.MeasureError, match="2 definitions"):
        search_count.part_of_top(TOP_TEXT + TOP_TEXT, ("xvco",))
    with pytest.raises(measure.MeasureError, match="no .ends"):
        search_count.part_of_top(TOP_TEXT.replace(".ends", "*"), ("xvco",))
    with pytest.raises(measure.MeasureError, match="parameters"):
        search_count.part_of_top(TOP_TEXT.replace("CK2 vco", "CK2 vco w=1"), ("xvco",))
    with pytest.raises(measure.MeasureError, match="CLOAD is not an instance"):
        search_count.part_of_top(TOP_TEXT.replace(".ends vesra_pll", "CLOAD CLKOUT VSS 20f\n.ends vesra_pll"), ("xvco",))


def test_schedule_known_answer(monkeypatch):
    # REF rises at 2.51 ns and every 4 ns, RST_N at 4.5 ns: reset leaves on the edge at 10.51 ns and IDLE on
    # the next
    plan = search_count.schedule()
    start = 3 + search_count.PRESET_CYCLES
    count = start + search_count.SETTLE_CYCLES
    assert plan["divider"] == start + 1
    assert plan["trials"][0] == {"window": (count - 2, count - 2 + 16), "read": count + 17}
    count += search_count.SETTLE_CYCLES + search_count.COUNT_CYCLES
    assert plan["trials"][1] == {"window": (count - 2, count - 2 + 16), "read": count + 17}
    monkeypatch.setattr(search_count, "RESET_RISE", 7.5e-9)
    assert search_count.schedule()["divider"] == plan["divider"] + 1


def test_cycles_between_known_answer():
    rises = np.arange(0, 100e-9, 0.25e-9)
    assert search_count.cycles_between(rises, 1.1e-9, 2.6e-9) == pytest.approx(6.0)
    assert search_count.cycles_between(rises, 1.0e-9, 3.0e-9) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError, match="does not run"):
        search_count.cycles_between(rises, 1e-9, 120e-9)
    with pytest.raises(measure.MeasureError, match="does not run"):
        search_count.cycles_between(rises[5:], 1e-9, 20e-9)


@pytest.mark.parametrize("counts, errors", [
    ([(4, 4.26), (4, 3.9)], 0),
    ([(3, 3.9), (5, 4.1)], 0),
    ([(0, 2.2), (0, 2.0)], 2),
    ([(3, 4.2), (4, 4.2)], 1),
    ([(4, 3.0), (5, 3.9)], 1),
    ([(4, 4.26)], 1),
    ([], 2),
])
def test_judge(counts, errors):
    assert search_count.judge([{"count": count, "expected": expected} for count, expected in counts]) == errors


def fb_deck(first_rise, period):
    return "\n".join([
        "VDD VDD 0 0.7",
        f"VREF REF 0 PULSE(0 0.7 {search_count.REF_DELAY} 20p 20p 1.98n 4n)",
        f"VFB FB_MON 0 PULSE(0 0.7 {first_rise} 20p 20p {period / 2} {period})",
    ])


def fb_run(corner, first_rise, period):
    """The controller alone, FB_MON from a pulse source; returns the trials and the plan."""
    vvp = cosim.build_controller(corner, {"RESET_CTRL": search_count.ENABLE, "RESET_DIV_N": search_count.N,
                                          "PRESET_CYCLES": search_count.PRESET_CYCLES,
                                          "SETTLE_CYCLES": search_count.SETTLE_CYCLES,
                                          "COUNT_CYCLES": search_count.COUNT_CYCLES})
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    body = "\n".join([fb_deck(first_rise, period),
                      *search_count.controller_lines(vvp, cosim.ivlng_folder(), 0.7)])
    waves = spice.run("counts", body, ["v(fb_mon)"], stop, step=10e-12, largest=100e-12,
                      digital=[cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)])
    cosim.check_log(corner, "counts")
    outputs = cosim.Outputs(cosim.read_vcd(corner / "counts.vcd"), stop)
    fb_rises = measure.crossings(waves["time"], waves["v(fb_mon)"], 0.35, "rise")
    ck0_rises = np.arange(0, stop + 1e-9, period / (8 * search_count.N))
    return search_count.trials(outputs, ck0_rises, fb_rises, plan, stop), outputs, fb_rises, plan


@TOOLS
def test_each_count_is_the_fb_mon_rises_in_the_benchs_window(corner):
    # FB_MON every five reference periods, rising 1 ns after a reference edge, at each of the five phases.
    # A window one or two edges early or late holds a different number of rises at some phase.
    period = 5 * common.PERIOD
    times = search_count.edges()
    missed = {shift: 0 for shift in (-2, -1, 1, 2)}
    for phase in range(5):
        found, outputs, fb_rises, plan = fb_run(corner, search_count.REF_DELAY + 1e-9 + phase * common.PERIOD,
                                                period)
        assert len(found) == 2 and outputs.unknown_bits() == []
        for trial in found:
            assert trial["count"] == trial["seen"] and trial["count"] in (3, 4)
            assert trial["expected"] == pytest.approx(3.2, abs=1e-3)
        for shift in missed:
            for trial, window in zip(found, (t["window"] for t in plan["trials"])):
                first, last = times[window[0] + shift], times[window[1] + shift]
                missed[shift] += int(np.count_nonzero((fb_rises > first) & (fb_rises <= last))) != trial["count"]
    assert all(missed.values()), missed


@TOOLS
def test_a_stopped_fb_mon_counts_zero_and_fails(corner):
    found, *_ = fb_run(corner, 1.0, 5 * common.PERIOD)
    assert [trial["count"] for trial in found] == [0, 0]
    assert search_count.judge(found) == 2


def vcd_outputs(tmp_path, changes, stop):
    return cosim.Outputs(cosim.read_vcd(write_vcd(tmp_path / "run.vcd", changes)), stop)


def good_changes(plan):
    """DIV_RSTB released on its edge, band 8 and 4 over the two trials, counts 4 and 3 read back."""
    times = search_count.edges() + search_count.OUTPUT_DELAY
    changes = field_changes(times[plan["divider"]], "DIV_RSTB", 1)
    changes += field_changes(times[plan["divider"] - 2], "BAND_T", cosim.band_code(8))
    first, second = plan["trials"]
    changes += field_changes(times[first["read"] - 1], "BAND_T", cosim.band_code(4))
    changes += field_changes(times[first["read"]], "reg_rdata", 4)
    changes += field_changes(times[second["read"] - 1], "BAND_T", cosim.band_code(6))
    changes += field_changes(times[second["read"]], "reg_rdata", 3)
    return changes


def test_trials_from_the_vcd(tmp_path):
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    ck0 = np.arange(0, stop, 1 / 4.2e9)
    found = search_count.trials(vcd_outputs(tmp_path, good_changes(plan), stop), ck0, np.array([]), plan, stop)
    assert [trial["band"] for trial in found] == [8, 4]
    assert [trial["count"] for trial in found] == [4, 3]
    assert found[0]["f"] == pytest.approx(4.2e9, rel=1e-3)
    assert found[0]["expected"] == pytest.approx(4.2e9 * 64e-9 / 96, rel=1e-3)
    # a run that stops before the second read sees one trial
    early = search_count.edges()[plan["trials"][1]["read"]] - common.PERIOD
    changes = [change for change in good_changes(plan) if change[0] < early]
    assert len(search_count.trials(vcd_outputs(tmp_path, changes, early), ck0, np.array([]), plan, early)) == 1


def test_a_wrong_or_missing_divider_release_fails(tmp_path):
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    ck0 = np.arange(0, stop, 1 / 4.2e9)
    never = [change for change in good_changes(plan) if change[1] != 38]
    with pytest.raises(measure.MeasureError, match="DIV_RSTB rose at"):
        search_count.trials(vcd_outputs(tmp_path, never, stop), ck0, np.array([]), plan, stop)
    late = never + field_changes(search_count.edges()[plan["divider"] + 1], "DIV_RSTB", 1)
    with pytest.raises(measure.MeasureError, match="DIV_RSTB rose at"):
        search_count.trials(vcd_outputs(tmp_path, late, stop), ck0, np.array([]), plan, stop)


def test_an_unknown_count_or_band_fails(tmp_path):
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    ck0 = np.arange(0, stop, 1 / 4.2e9)
    read = search_count.edges()[plan["trials"][0]["read"]]
    unknown = good_changes(plan) + [(read + 1e-9, 31, "x")]
    with pytest.raises(measure.MeasureError, match="COUNT register is unknown"):
        search_count.trials(vcd_outputs(tmp_path, unknown, stop), ck0, np.array([]), plan, stop)
    middle = search_count.edges()[plan["trials"][0]["window"][0] + 8]
    moved = good_changes(plan) + field_changes(middle, "BAND_T", cosim.band_code(9))
    with pytest.raises(measure.MeasureError, match="not one band"):
        search_count.trials(vcd_outputs(tmp_path, moved, stop), ck0, np.array([]), plan, stop)


def test_the_deck_wires_the_controller_to_the_top_level(corner):
    text = search_count.deck("c.vvp", corner)
    instance = next(line for line in text.split("\n") if line.startswith("Xpll "))
    assert len(instance.split()) == len(search_count.TOP.split("\n")[0].split())
    assert instance.split()[-3:] == ["V", "VTUNE", "vesra_pll_part"]
    assert "VVTUNE VTUNE 0 0.35" in text
    drive = text.split("Adrive [")[1]
    sources, nodes = drive.split("]")[0].split(), drive.split("[")[1].split("]")[0].split()
    pairs = dict(zip(sources, nodes))
    assert pairs["out_38"] == "DIV_RSTB_D" and pairs["out_3"] == "RSTB_D" and pairs["out_29"] == "BAND_FAST_D"
    assert pairs["out_4"] == "DIV_N_0_D" and pairs["out_28"] == "BAND_T_14_D" and len(pairs) == 31
    # COUNT is address 5: reg_addr = in_bits[9:7]
    assert "Atie7 in_7 tie_high" in text and "Atie8 in_8 tie_low" in text and "Atie9 in_9 tie_high" in text
    assert "Atie18 in_18 tie_low" in text and "Atie3 in_3 tie_low" in text
    assert "xpll.xvco.xring.x7)=0.7" in text and "xpll.xvco.xring.x8)=0" in text


def test_a_stopped_run_is_made_again_at_a_shorter_step(corner, monkeypatch):
    asked = []

    def fake_run(name, body, signals, stop, step=None, largest=None, digital=(), hold=None):
        asked.append(largest)
        if len(asked) == 1:
            raise spice.SpiceError("search_count: ngspice failed (doAnalyses: TRAN:  Timestep too small; ...)")
        return {"time": np.zeros(2)}

    monkeypatch.setattr(spice, "run", fake_run)
    search_count.simulate("* deck", 100e-9, 4e-12)
    assert asked == [4e-12, pytest.approx(4e-12 * search_count.SAFE_SHARE)]

    def other_failure(*args, **options):
        raise spice.SpiceError("search_count: ngspice failed (exit code 1)")

    monkeypatch.setattr(spice, "run", other_failure)
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        search_count.simulate("* deck", 100e-9, 4e-12)


def square(time, period, first):
    return np.where(((time - first) % period) < period / 2, 0.7, 0.0)


@pytest.mark.parametrize("counts, errors", [((3, 3), 0), ((3, 0), 1), ((0, 0), 2), ((6, 3), 1)])
def test_main_reports_each_trial(corner, monkeypatch, capsys, counts, errors):
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    time = np.arange(0, stop, 20e-12)
    changes = [change for change in good_changes(plan) if change[1] < 30 or change[1] > 37]
    times = search_count.edges() + search_count.OUTPUT_DELAY
    for trial, count in zip(plan["trials"], counts):
        changes += field_changes(times[trial["read"]], "reg_rdata", count)

    def fake_simulate(body, stop_time, largest, hold=None):
        assert stop_time == stop and largest == pytest.approx(1 / (50 * 4.2e9))
        assert hold == (search_count.first_read(plan), "v(fb_mon)", 0.35, search_count.edges()[plan["divider"]])
        write_vcd(corner / "search_count.vcd", changes)
        return {"time": time, "v(xpll.ck0)": square(time, 1 / 4.2e9, 0.0),
                "v(fb_mon)": square(time, 96 / 4.2e9, 1e-9)}

    run_main(corner, monkeypatch, fake_simulate)
    captured = capsys.readouterr()
    assert f"count_errors = {errors}" in captured.out and "trials = 2" in captured.out
    assert re.search(r"trial 1 band 8, CK0 4\.(199|200)\d GHz over 64 ns, count \d, expected 2\.80", captured.err)
    assert "SETTLE_CYCLES 12 and COUNT_CYCLES 16" in captured.err


def run_main(corner, monkeypatch, fake_simulate):
    """main with the controller build, the oscillator run and the simulator replaced."""
    monkeypatch.setattr(cosim, "build_controller", lambda folder, parameters: corner / "controller.vvp")
    monkeypatch.setattr(cosim, "ivlng_folder", lambda: corner)
    monkeypatch.setattr(cosim, "check_log", lambda folder, name: None)
    monkeypatch.setattr(common, "oscillator_frequency", lambda vtune, band: 4.2e9)
    monkeypatch.setattr(search_count, "simulate", fake_simulate)
    search_count.main()


def held_run(corner, monkeypatch, frequency):
    """main on a run that ended at the first read with FB_MON flat, CK0 at frequency; returns the runs asked."""
    plan = search_count.schedule()
    stop = search_count.edges()[plan["trials"][-1]["read"]] + 0.6 * common.PERIOD
    times = search_count.edges() + search_count.OUTPUT_DELAY
    asked = []

    def fake_simulate(body, stop_time, largest, hold=None):
        asked.append(hold)
        end = hold[0] + 3e-12 if hold else stop
        changes = [change for change in good_changes(plan) if change[1] < 30 or change[1] > 37]
        changes += field_changes(times[plan["trials"][0]["read"]], "reg_rdata", 0)
        write_vcd(corner / "search_count.vcd", [change for change in changes if change[0] <= end])
        time = np.arange(0, end, 20e-12)
        return {"time": time, "v(xpll.ck0)": square(time, 1 / frequency, 0.0), "v(fb_mon)": np.zeros(time.size)}

    run_main(corner, monkeypatch, fake_simulate)
    return asked


def test_a_run_held_at_the_first_read_fails_both_trials(corner, monkeypatch, capsys):
    asked = held_run(corner, monkeypatch, 4.2e9)
    captured = capsys.readouterr()
    assert len(asked) == 1 and "count_errors = 2" in captured.out and "trials = 1" in captured.out
    assert "did not rise by 136.9 ns" in captured.err


def test_a_held_run_whose_zero_count_is_right_runs_again_to_the_end(corner, monkeypatch, capsys):
    # CK0 at 1 GHz counts 0.67 over a window, so a count of 0 is within one and the second trial decides
    asked = held_run(corner, monkeypatch, 1e9)
    captured = capsys.readouterr()
    assert len(asked) == 2 and asked[1] is None
    assert "count_errors = 0" in captured.out and "trials = 2" in captured.out
