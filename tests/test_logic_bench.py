import math

import numpy as np
import pytest

from benches import logic
from benches.logic import __main__ as bench_main
from benches.logic import plant as bench
from model.event import Controls, Window, pd_share


@pytest.fixture(scope="module")
def spec():
    return bench.load()


def write_cases(path, text):
    path.write_text(text)
    return path


def test_case_file_loads(spec):
    settings, cases = spec
    assert all(len(settings["corner"][corner]["bands_ghz"]) == 16 for corner in bench.CORNERS)
    assert {case["kind"] for case in cases} == set(bench.KINDS)
    power_up = {(case["corner"], case["n"]) for case in cases if case["kind"] == "power_up"}
    assert power_up == {(corner, n) for corner in bench.CORNERS for n in (12, 16, 20)}


@pytest.mark.parametrize("text, complaint", [
    ("[plant\n", "Expected"),
    ("[[case]]\nname = 'a'\nkind = 'lock'\nn = 16\nband = 7\n", "needs a"),
])
def test_garbled_case_file_fails(tmp_path, text, complaint):
    with pytest.raises(bench.CaseError, match=complaint):
        bench.load(write_cases(tmp_path / "cases.toml", text))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(bench.CaseError):
        bench.load(tmp_path / "none.toml")


@pytest.mark.parametrize("change, complaint", [
    (("n = 16\nband = 7\nlevel = 0", "n = 22\nband = 7\nlevel = 0"), "outside 12 to 20"),
    (("n = 16\nband = 7\nlevel = 0", "n = 16\nlevel = 0"), "missing"),
    (("kind = \"lock\"", "kind = \"lok\""), "unknown kind"),
    (("[3.6204, 4.4462]", "[3.3204, 4.4462]"), "rise from band to band"),
    (("[3.6204, 4.4462]", "[4.4462, 3.6204]"), "two rising"),
    (("corner = \"ss\"", "corner = \"nokit\""), "not one of"),
    (("vtune_points = [0.2375, 0.4275]", "vtune_points = [0.25, 0.45]"), "not VT_LO and VT_HI"),
    (("window_tau_seconds = [10e-9, 10e-9]", "window_tau_seconds = [10e-9]"), "needs 2 positive"),
    (("window_shares = [0.35714285714285715, 0.6428571428571429]", "window_shares = [0.64, 0.36]"), "rising shares"),
    (("theta_deg = 60.0", "theta_deg = 200.0"), "forward sequence"),
    (("fast_glide_seconds = 120e-9", "fast_glide_seconds = -120e-9"), "positive"),
    (("[corner.ff]", "[corner.fff]"), "the corners are"),
])
def test_bad_case_fails(tmp_path, change, complaint):
    text = bench.CASES.read_text().replace(*change, 1)
    assert text != bench.CASES.read_text()
    with pytest.raises(bench.CaseError, match=complaint):
        bench.load(write_cases(tmp_path / "cases.toml", text))


def test_duplicate_case_name_fails(tmp_path):
    text = bench.CASES.read_text().replace('name = "lock_n16"', 'name = "lock_n12"')
    with pytest.raises(bench.CaseError, match="twice"):
        bench.load(write_cases(tmp_path / "cases.toml", text))


def test_rtl_parameters_read_from_source(tmp_path):
    parameters = bench.rtl_parameters()
    assert parameters["COUNT_CYCLES"] == 256 and parameters["HOLDOFF_CYCLES"] == 8192
    assert parameters["END_TOLERANCE"] == 2 and parameters["FAST_HOLD_CYCLES"] == 64
    assert bench.target(parameters) == 32
    assert parameters["PRESET_CYCLES"] * 4e-9 >= 1e-6
    broken = tmp_path / "ctrl.sv"
    broken.write_text(logic.ROOT.joinpath("rtl/vesra_ctrl.sv").read_text().replace("HOLDOFF_CYCLES = ", "HOLD = "))
    with pytest.raises(bench.CaseError, match="HOLDOFF_CYCLES"):
        bench.rtl_parameters(broken)


def test_table_known_values(spec):
    table = bench.table(spec[0])
    assert table(0, 0.25) == pytest.approx(2.3772e9)
    assert table(15, 0.45) == pytest.approx(6.9599e9)
    assert table(7, 0.35) == pytest.approx(0.5 * (3.6204e9 + 4.4462e9))
    assert table(7, 0.35, temp=37.0) == pytest.approx(table(7, 0.35) * math.exp(-0.1))
    assert bench.table(spec[0], scale=0.5)(4, 0.30) == pytest.approx(0.5 * table(4, 0.30))
    assert bench.table(spec[0], "ss")(15, 0.4275) == pytest.approx(5.3865e9)
    assert bench.table(spec[0], "ff")(0, 0.2625) == pytest.approx(2.7138e9)
    assert table.holds(7, 4.0e9) and not table.holds(7, 4.5e9) and not table.holds(8, 3.8e9)
    with pytest.raises(bench.CaseError):
        table(16, 0.35)


def test_corner_plants_follow_the_passives(spec):
    tt, ss, ff = (bench.make_plant(spec[0], corner) for corner in bench.CORNERS)
    assert np.array(ss.filter) == pytest.approx(1.2 * np.array(tt.filter))
    assert np.array(ff.filter) == pytest.approx(0.8 * np.array(tt.filter))
    assert (tt.vdd, ss.vdd, ff.vdd) == (0.70, 0.665, 0.735)
    taus = [spec[0]["corner"][corner]["window_tau_seconds"][0] for corner in bench.CORNERS]
    assert taus == pytest.approx([10e-9, 14.4e-9, 6.4e-9])
    assert tt.fast_glide(60e-9) == pytest.approx(0.5) and tt.glide(60e-9) < 0.02


def test_counts_and_band_choice(spec):
    table = bench.table(spec[0])
    counts = [table.count(band, 16, 0.70, 250e6, 256) for band in range(16)]
    assert counts[6] == pytest.approx(30.4, abs=0.05) and counts[7] == pytest.approx(32.27, abs=0.05)
    assert bench.search_band(counts, 32) == 6
    assert bench.nearest_band(counts, 32) == 7
    assert bench.nearest_band([25, 31, 34, 40], 32) == 1
    assert bench.nearest_band([25, 30, 33, 40], 32) == 2
    assert bench.search_band([40, 50], 32) == 0
    assert bench.search_band([10, 20], 32) == 1


def measured(count):
    """The counts a search can give for a rate of count a window: its floor or its ceiling."""
    return {math.floor(count), math.ceil(count)}


def candidates(counts, target):
    """Bands the search can end in: the nearest, and a neighbour that a count's resolution can tie with it."""
    best = bench.nearest_band(counts, target)
    found = {best}
    for other in (best - 1, best + 1):
        if 0 <= other < len(counts):
            worst = max(abs(c - target) for c in measured(counts[best]))
            least = min(abs(c - target) for c in measured(counts[other]))
            if least <= worst:
                found.add(other)
    return found


def test_cases_agree_with_the_table(spec):
    """Typed expectations must follow from the table, so a typo can't make a case pass for the wrong reason."""
    settings, cases = spec
    parameters = bench.rtl_parameters()
    tolerance, target = parameters["END_TOLERANCE"], bench.target(parameters)
    for case in cases:
        if "band" not in case:
            continue
        corner = case.get("corner", "tt")
        table = bench.table(settings, corner, case.get("scale", 1.0))
        vdd = settings["corner"][corner]["vdd"]
        counts = [table.count(b, case["n"], vdd, 250e6, parameters["COUNT_CYCLES"]) for b in range(16)]
        frequency = case["n"] * 250e6
        if case["kind"] == "cal_fail":
            best = bench.nearest_band(counts, target)
            assert min(abs(c - target) for c in measured(counts[best])) > tolerance, case["name"]
            assert not table.holds(best, frequency), case["name"]
            continue
        assert case["band"] in candidates(counts, target), case["name"]
        assert max(abs(c - target) for c in measured(counts[case["band"]])) <= tolerance, case["name"]
        assert table.holds(case["band"], frequency), case["name"]
        if case.get("neighbour"):
            assert bench.search_band(counts, target) != case["band"], case["name"]
    assert any(case.get("neighbour") for case in cases)
    assert sum(case["kind"] == "cal_fail" for case in cases) == 2


def test_cal_fail_cases_lie_beyond_the_end_bands(spec):
    settings, cases = spec
    for case in cases:
        if case["kind"] != "cal_fail":
            continue
        table = bench.table(settings, "tt", case["scale"])
        frequency = case["n"] * 250e6
        end = 15 if table(15, table.high) < frequency else 0
        assert not table.holds(end, frequency), case["name"]


def test_window_cases_agree_with_the_filter(spec):
    """The typed limits of the window cases follow from the window filter and the controller's pipeline."""
    settings, cases = spec
    parameters = bench.rtl_parameters()
    tt = settings["corner"]["tt"]
    for case in cases:
        if case["kind"] == "window_closed":
            window = Window(tt["window_tau_seconds"], settings["plant"]["window_shares"], level=1.0)
            inside = 5 / 14 < pd_share(case["theta_deg"]) < 9 / 14
            assert ("within" in case) == inside, case["name"]
            if inside:
                filtered = window.cycles_to_cross(pd_share(case["theta_deg"]), 4e-9)
                assert case["within"] == filtered + 1 + parameters["LOCK_CYCLES"] + 1, case["name"]
            else:
                assert window.cycles_to_cross(pd_share(case["theta_deg"]), 4e-9) is None, case["name"]
                assert case["cycles"] < parameters["ACQUIRE_CYCLES"], case["name"]
        elif case["kind"] == "window_leave":
            window = Window(tt["window_tau_seconds"], settings["plant"]["window_shares"], level=0.5)
            filtered = window.cycles_to_cross(pd_share(case["theta_deg"]), 4e-9)
            assert case["within"] == filtered + 2 + parameters["WINDOW_CYCLES"] + 1, case["name"]
    thetas = sorted(case["theta_deg"] for case in cases if case["kind"].startswith("window"))
    assert thetas[0] < 64.3 and thetas[-1] > 115.7 and 60.0 in thetas


def test_controls_from_outputs():
    levels = {"DIV_N": 15, "CP_CODE": 12, "band": 7, "BAND_FAST": 1, "PRESET": 0, "CP_EN": 1, "DIV_RSTB": 0}
    assert bench.controls(levels) == Controls(n=15, cp_code=12, band=7, band_fast=True, preset=False, cp_en=True,
                                              div_rstb=False)
    assert bench.controls(levels | {"DIV_RSTB": 1}).div_rstb


@pytest.mark.parametrize("level, lock_at_rise", [(0, True), (1, False)])
def test_stuck_v_detector(spec, level, lock_at_rise):
    plant = bench.make_plant(spec[0])
    stuck = bench.StuckV(plant, level, 0.35, 0.0)
    closed = Controls(n=16, cp_code=16, band=9, preset=False, cp_en=True)
    cycles = [stuck.cycle(closed) for _ in range(4)]
    # the first cycle may still follow the forward sequence it left
    assert all(c.lock == lock_at_rise and c.lock_low for c in cycles[1:])
    assert all(c.slipped and not c.fb_mon_rises for c in cycles)
    # PD stays high with V stuck either way, so 16 uA charges the 64.57 pF total
    assert all(c.pd_mean == 1.0 for c in cycles[1:])
    assert cycles[-1].vtune - cycles[0].vtune == pytest.approx(3 * 16e-6 * 4e-9 / 64.57e-12, rel=1e-6)
    assert cycles[-1].time == pytest.approx(16e-9)
    preset = stuck.cycle(Controls(n=16, cp_code=16, band=9, preset=True, cp_en=False))
    assert preset.vtune == pytest.approx(0.35)


@pytest.mark.parametrize("theta", [60.0, 90.0, 130.0])
def test_held_phase_stand_in(spec, theta):
    plant = bench.make_plant(spec[0])
    held = bench.HeldPhase(plant, theta, 0.34, 1e-6, band=7)
    running = Controls(n=16, cp_code=16, band=7)
    cycles = [held.cycle(running) for _ in range(16)]
    assert all(c.pd_mean == pytest.approx(1 - theta / 180) and c.lock and not c.lock_low for c in cycles)
    assert all(c.time - c.v_rises[0] == pytest.approx(theta / 360 * 4e-9) for c in cycles)
    assert sum(len(c.fb_mon_rises) for c in cycles) == 2
    assert cycles[-1].phase_error_deg == pytest.approx(theta - 90)
    stopped = held.cycle(Controls(n=16, cp_code=16, band=7, div_rstb=False))
    assert not stopped.v_rises and not stopped.fb_mon_rises


def one_case(tmp_path, text):
    head = bench.CASES.read_text()
    head = head[:head.index("[[case]]")]
    return write_cases(tmp_path / "cases.toml", head + text)


def test_bench_reports_a_wrong_band(tmp_path):
    cases = one_case(tmp_path, "[[case]]\nname = \"right\"\nkind = \"lock\"\nn = 16\nband = 7\n\n"
                               "[[case]]\nname = \"wrong\"\nkind = \"lock\"\nn = 16\nband = 6\n")
    result = logic.simulate("benches.logic.cases", "vesra_ctrl", tmp_path / "run",
                            env={bench.CASES_ENV: str(cases)})
    entries = {entry["name"]: entry for entry in result["cases"]}
    assert entries["right"]["completed"] and entries["right"]["failures"] == []
    assert entries["wrong"]["completed"]
    assert entries["wrong"]["failures"] == ["locked in band 7, expected 6"]


@pytest.mark.parametrize("hold, gliding", [(3, True), (64, False)])
def test_band_fast_hold_covers_the_last_step(tmp_path, hold, gliding):
    # lock_n16's last band step comes in DECIDE, so only the hold decides whether it ends fast
    cases = one_case(tmp_path, "[[case]]\nname = \"step\"\nkind = \"power_up\"\ncorner = \"tt\"\nn = 16\n"
                               "band = 7\ndecide_step = true\n")
    result = logic.simulate("benches.logic.cases", "vesra_ctrl", tmp_path / "run",
                            parameters={"FAST_HOLD_CYCLES": hold}, env={bench.CASES_ENV: str(cases)})
    entry = result["cases"][0]
    assert entry["completed"]
    glides = [failure for failure in entry["failures"] if "still gliding" in failure]
    assert bool(glides) == gliding, entry["failures"]
    assert len(entry["failures"]) == len(glides)


def test_bench_fails_without_its_case_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv(bench.CASES_ENV, str(tmp_path / "none.toml"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert bench_main.main() == 1
    assert "failures =" not in capsys.readouterr().out
