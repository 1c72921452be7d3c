from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = (CASES / "slack_slow.txt").read_text()


def report(corner="slow", unit="1e-12", endpoints="499", setup="1835.98", hold="56.35"):
    lines = [("corner", corner), ("time_unit_s", unit), ("endpoints", endpoints), ("setup", setup), ("hold", hold)]
    return "\n".join(f"vesra_slack {key} {value}" for key, value in lines if value is not None)


# slack report

def test_slack_of_the_routed_report():
    timing = flow.slack(SLOW, "slow")
    assert timing["setup"] == pytest.approx(1.83598, abs=1e-5)
    assert timing["hold"] == pytest.approx(0.05635, abs=1e-5)


def test_slack_follows_the_time_unit():
    assert flow.slack(report(unit="1e-9", setup="1.5", hold="0.02"), "slow") == pytest.approx(
        {"setup": 1.5, "hold": 0.02})
    assert flow.slack(report(unit="1e-12", setup="1.5", hold="0.02"), "slow") == pytest.approx(
        {"setup": 0.0015, "hold": 0.00002})


def test_slack_keeps_its_sign_and_its_check():
    timing = flow.slack(report(corner="fast", setup="-250", hold="30"), "fast")
    assert timing == pytest.approx({"setup": -0.25, "hold": 0.03})
    timing = flow.slack(report(corner="fast", setup="30", hold="-250"), "fast")
    assert timing == pytest.approx({"setup": 0.03, "hold": -0.25})


@pytest.mark.parametrize("text", [
    "",
    report(setup=None),
    report(hold=None),
    report(unit=None),
    report(endpoints=None),
    report(hold="nan"),
    report(setup="1.0e+30"),
    report(setup="1835.98ps"),
    report(unit="ps"),
    report(unit="1"),
    report(endpoints="0"),
    "\n".join(SLOW.splitlines()[:4]),
])
def test_slack_refuses_a_missing_or_garbled_report(text):
    with pytest.raises(FlowError):
        flow.slack(text, "slow")


def test_slack_refuses_the_other_corner():
    with pytest.raises(FlowError, match="corner slow"):
        flow.slack(SLOW, "fast")


# routing violations

def test_violations_counted_from_the_report():
    drc = (CASES / "route_drc.rpt").read_text()
    assert flow.route_violations(drc, (CASES / "route.log").read_text()) == 2


def test_clean_route_is_zero():
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("drc, log", [
    ("", ""),
    ("", "[INFO DRT-0199]   Number of violations = 3.\n"),
    ((CASES / "route_drc.rpt").read_text(), "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("detailed routing aborted\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_violations_refuse_a_missing_or_disagreeing_report(drc, log):
    with pytest.raises(FlowError):
        flow.route_violations(drc, log)


# final report

def test_block_size_from_metrics():
    metrics = {"finish__design__instance__count__stdcell": 1848, "finish__design__instance__area__stdcell": 215.274,
               "finish__design__instance__count": 4137}
    assert flow.block_size(metrics) == (1848, pytest.approx(215.274))


@pytest.mark.parametrize("metrics", [{}, {"finish__design__instance__count__stdcell": 1848},
                                     {"finish__design__instance__count__stdcell": "many",
                                      "finish__design__instance__area__stdcell": 215.3}])
def test_block_size_refuses_missing_metrics(metrics):
    with pytest.raises(FlowError):
        flow.block_size(metrics)


# routed block plot

def plots():
    import importlib.util

    spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "scripts/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_routed_plot_of_a_small_layout(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("vesra_ctrl")
    top.shapes(layout.layer(20, 0)).insert(db.Box(0, 0, 2000, 500))
    layout.write(str(tmp_path / "block.gds"))
    plots().routed(tmp_path / "block.gds", tmp_path / "block.png", size=100)
    assert (tmp_path / "block.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_routed_plot_refuses_a_missing_layout(tmp_path):
    module = plots()
    with pytest.raises(module.measure.MeasureError):
        module.routed(tmp_path / "6_final.gds", tmp_path / "block.png")
