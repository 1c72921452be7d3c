import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parent.parent / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """\
pump_dc ss temp=-40.0: pump_mismatch_pct=0.0361, icp_r1_error_pct=3.9043
row pump_mismatch, met on the schematic: 0.0361 % (at most 2) at ss temp=-40.0
row icp_r1_error, missed on the schematic: 23.5 % (at most 15) at ss temp=-40.0
Not a sign-off. Schematic of cp_steer, cp_buffer, bias_cgm; runs in build/signoff/vesra.sim.pump_dc/spec
"""


def test_figures_and_rows_are_read():
    figures, rows = crossings.parse("pump_dc", OUTPUT)
    assert figures == {"pump_mismatch_pct": 0.0361, "icp_r1_error_pct": 3.9043}
    assert rows == [("pump_mismatch", "met", "0.0361 %"), ("icp_r1_error", "missed", "23.5 %")]


def test_a_figure_printed_more_than_once_is_a_range():
    text = OUTPUT.replace("icp_r1_error_pct=3.9043", "bw_mhz=6.8196..11.709")
    assert crossings.parse("pump_dc", text)[0]["bw_mhz"] == (6.8196, 11.709)


def test_a_missed_row_is_a_figure_and_a_silent_failure_is_not():
    assert "error" not in crossings.outcome("pump_dc", OUTPUT, 1, "abc")
    assert "error" in crossings.outcome("pump_dc", OUTPUT.replace("missed on", "met on"), 1, "abc")
    assert "error" in crossings.outcome("pump_dc", "Traceback: something broke\n", 1, "abc")


def test_a_row_that_was_not_measured_is_a_miss():
    text = OUTPUT.replace("row icp_r1_error, missed on the schematic: 23.5 % (at most 15) at ss temp=-40.0",
                          "row icp_r1_error, not measured: the bench printed no icp_r1_error_pct")
    assert crossings.parse("pump_dc", text)[1][1] == ("icp_r1_error", "missed", "not measured")


@pytest.mark.parametrize("text", [
    "",                                                              # nothing printed
    OUTPUT.replace("=0.0361,", "=fast,"),                            # a figure that is not a number
    OUTPUT.replace("row pump_mismatch, met", "row pump_mismatch met"),  # a row line out of form
    OUTPUT.replace("pump_dc ss", "vco ss"),                          # another bench's figures
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse("pump_dc", text)


def test_table_marks_misses_and_failed_runs():
    rows = [("pump_mismatch", "met", "0.04 %"), ("icp_r1_error", "missed", "23.5 %")]
    results = {(bench, key): {"commit": "abc1234", "figures": {"x": 1.0}, "rows": rows}
               for bench in set(crossings.BLOCKS.values()) for key, *_ in crossings.CROSSINGS}
    results[("pump_dc", "ff-hot-low")] = {"error": "no figures in the output"}
    text = crossings.table(results)
    line = next(line for line in text.split("\n") if line.startswith("| pump_dc | icp_r1_error |"))
    assert line.count("23.5 % (missed)") == 3 and "no figure" in line
    assert "- pump_dc at ff, 125 °C, 0.665 V: no figures in the output" in text
    assert "pump_dc for cp_steer, cp_buffer, bias_cgm (abc1234, unknown)" in text
