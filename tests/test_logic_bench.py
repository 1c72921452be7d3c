import math
import tomllib

import pytest

from benches import logic
from benches.logic import __main__ as bench_main
from benches.logic import plant as bench
from model.event import Controls
from vesra import monitor


@pytest.fixture(scope="module")
def spec():
    return bench.load()


def write_cases(path, text):
    path.write_text(text)
    return path


def test_case_file_loads(spec):
    plant, cases = spec
    assert len(plant["bands_ghz"]) == 16
    assert {case["kind"] for case in cases} == set(bench.KINDS)


@pytest.mark.parametrize("text, complaint", [
    ("[plant\n", "Expected"),
    ("[[case]]\nname = 'a'\nkind = 'lock'\nn = 16\nband = 9\n", "needs a"),
])
def test_garbled_case_file_fails(tmp_path, text, complaint):
    with pytest.raises(bench.CaseError, match=complaint):
        bench.load(write_cases(tmp_path / "cases.toml", text))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(bench.CaseError):
        bench.load(tmp_path / "none.toml")


@pytest.mark.parametrize("change, complaint", [
    (("n = 16\nband = 9\n", "n = 22\nband = 9\n"), "outside 12 to 20"),
    (("n = 16\nband = 9\n", "n = 16\n"), "missing"),
    (("kind = \"lock\"", "kind = \"lok\""), "unknown kind"),
    (("[3.7354, 4.4743]", "[3.3354, 4.4743]"), "rise from band to band"),
    (("[3.7354, 4.4743]", "[4.4743, 3.7354]"), "two rising"),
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
    assert parameters["COUNT_CYCLES"] == 512 and parameters["HOLDOFF_CYCLES"] == 8192
    assert parameters["PRESET_CYCLES"] * 4e-9 >= 1e-6
    broken = tmp_path / "ctrl.sv"
    broken.write_text(logic.ROOT.joinpath("rtl/vesra_ctrl.sv").read_text().replace("HOLDOFF_CYCLES = ", "HOLD = "))
    with pytest.raises(bench.CaseError, match="HOLDOFF_CYCLES"):
        bench.rtl_parameters(broken)


def test_table_known_values(spec):
    plant, _ = spec
    table = bench.table(plant)
    assert table(0, 0.25) == pytest.approx(1.7199e9)
    assert table(15, 0.45) == pytest.approx(7.5039e9)
    assert table(9, 0.35) == pytest.approx(0.5 * (3.7354e9 + 4.4743e9))
    assert table(9, 0.35, temp=37.0) == pytest.approx(table(9, 0.35) * math.exp(-0.1))
    assert bench.table(plant, scale=0.5)(4, 0.30) == pytest.approx(0.5 * table(4, 0.30))
    with pytest.raises(bench.CaseError):
        table(16, 0.35)


def test_counts_and_band_choice(spec):
    plant, _ = spec
    table = bench.table(plant)
    counts = [table.count(band, 16, plant["vdd"], plant["fref_hz"], 512) for band in range(16)]
    assert counts[8] == pytest.approx(60.3, abs=0.05) and counts[9] == pytest.approx(65.7, abs=0.05)
    assert bench.search_band(counts, 64) == 8
    assert bench.nearest_band(counts, 64) == 9
    assert bench.nearest_band([50, 63, 66, 80], 64) == 1
    assert bench.nearest_band([50, 62, 65, 80], 64) == 2
    assert bench.search_band([70, 80], 64) == 0
    assert bench.search_band([10, 20], 64) == 1


def test_cases_agree_with_the_table(spec):
    """Typed expectations must follow from the table, so a typo can't make a case pass for the wrong reason."""
    plant, cases = spec
    tolerance = bench.rtl_parameters()["END_TOLERANCE"]
    for case in cases:
        table = bench.table(plant, case.get("scale", 1.0))
        counts = [table.count(b, case["n"], plant["vdd"], plant["fref_hz"], 512) for b in range(16)]
        best = bench.nearest_band(counts, 64)
        distances = sorted(abs(count - 64) for count in counts)
        target = case["n"] * plant["fref_hz"]
        low, high = monitor.window(plant["vdd"])
        reach = table(best, low) <= target <= table(best, high)
        if case["kind"] == "cal_fail":
            assert abs(counts[best] - 64) > tolerance + 1 and not reach, case["name"]
            continue
        assert best == case["band"], case["name"]
        assert distances[1] - distances[0] > 1.5, case["name"]
        assert abs(counts[best] - 64) < tolerance - 0.5 and reach, case["name"]
        if case.get("neighbour"):
            assert bench.search_band(counts, 64) != best, case["name"]
    assert any(case.get("neighbour") for case in cases)


def test_controls_from_outputs():
    levels = {"DIV_N": 15, "CP_CODE": 12, "band": 7, "BAND_FAST": 1, "PRESET": 0, "CP_EN": 1}
    assert bench.controls(levels) == Controls(n=15, cp_code=12, band=7, band_fast=True, preset=False, cp_en=True)


@pytest.mark.parametrize("level, lock_at_rise", [(0, True), (1, False)])
def test_stuck_v_detector(spec, level, lock_at_rise):
    plant = bench.make_plant(spec[0])
    stuck = bench.StuckV(plant, level, 0.35, 0.0)
    closed = Controls(n=16, cp_code=16, band=9, preset=False, cp_en=True)
    cycles = [stuck.cycle(closed) for _ in range(4)]
    # the first cycle may still follow the forward sequence it left
    assert all(c.lock == lock_at_rise and c.lock_low for c in cycles[1:])
    assert all(c.slipped and not c.fb_mon_rises for c in cycles)
    # PD stays high with V stuck either way, so 16 uA charges the 71.55 pF total
    assert cycles[-1].vtune - cycles[0].vtune == pytest.approx(3 * 16e-6 * 4e-9 / 71.554e-12, rel=1e-6)
    assert cycles[-1].time == pytest.approx(16e-9)
    preset = stuck.cycle(Controls(n=16, cp_code=16, band=9, preset=True, cp_en=False))
    assert preset.vtune == pytest.approx(0.35)


def test_bench_reports_a_wrong_band(tmp_path, monkeypatch):
    text = bench.CASES.read_text()
    head = text[:text.index("[[case]]")]
    cases = write_cases(tmp_path / "cases.toml", head + (
        "[[case]]\nname = \"right\"\nkind = \"lock\"\nn = 16\nband = 9\n\n"
        "[[case]]\nname = \"wrong\"\nkind = \"lock\"\nn = 16\nband = 8\n"))
    result = logic.simulate("benches.logic.cases", "vesra_ctrl", tmp_path / "run",
                            env={bench.CASES_ENV: str(cases)})
    entries = {entry["name"]: entry for entry in result["cases"]}
    assert entries["right"]["completed"] and entries["right"]["failures"] == []
    assert entries["wrong"]["completed"]
    assert entries["wrong"]["failures"] == ["locked in band 9, expected 8"]


def test_bench_fails_without_its_case_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv(bench.CASES_ENV, str(tmp_path / "none.toml"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert bench_main.main() == 1
    assert "failures =" not in capsys.readouterr().out
