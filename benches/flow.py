"""flow bench: the controller through the kit's stock OpenROAD flow, then slack at each corner on its own."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from benches.common import report

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DESIGN = "vesra_ctrl"
VARIANT = "base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# A slack beyond a second is OpenSTA's infinity, which means that nothing was timed
LARGEST_SLACK_S = 1.0


class FlowError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Violations left by detailed routing: the markers in its DRC report, checked against its log.

    The report lists each marker under a "violation type:" line and is empty when routing is clean, so
    the log's last "Number of violations" line must be there and agree with it.
    """
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_report.strip() and not markers:
        raise FlowError("the DRC report has text but no violation markers")
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the routing log has no violation count")
    logged = int(counts[-1])
    if logged != markers:
        raise FlowError(f"the routing log counts {logged} violations but its DRC report lists {markers}")
    return markers


def slack(text, corner):
    """Worst setup and hold slack in ns from the 'vesra_slack' lines that flow/slack.tcl prints."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vesra_slack":
            found[fields[1]] = fields[2]
    missing = [key for key in ("corner", "time_unit_s", "endpoints", "setup", "hold") if key not in found]
    if missing:
        raise FlowError(f"{corner}: the timing report has no {', '.join(missing)}")
    if found["corner"] != corner:
        raise FlowError(f"the timing report is for corner {found['corner']}, not {corner}")
    try:
        unit = float(found["time_unit_s"])
        endpoints = int(found["endpoints"])
        times = {check: float(found[check]) * unit for check in ("setup", "hold")}
    except ValueError as error:
        raise FlowError(f"{corner}: unreadable timing report ({error})") from None
    if not 1e-15 <= unit <= 1e-9:
        raise FlowError(f"{corner}: time unit of {unit} s")
    if endpoints <= 0:
        raise FlowError(f"{corner}: no timing endpoints")
    for check, seconds in times.items():
        if not math.isfinite(seconds) or abs(seconds) > LARGEST_SLACK_S:
            raise FlowError(f"{corner}: no constrained {check} path")
    return {check: seconds * 1e9 for check, seconds in times.items()}


def block_size(metrics):
    """Standard cells (fill excluded) and their area in um2 from the final report's metrics."""
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (KeyError, TypeError, ValueError):
        raise FlowError("the final report's metrics have no cell count or area") from None


def make(work, target, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", target]
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"make {target} failed:\n" + "\n".join(tail))


def libraries(work, name):
    """The Liberty files that the flow read for one corner, as its own Makefile expands them."""
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"print-{name}"]
    done = subprocess.run(command, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", done.stdout, re.MULTILINE)
    if done.returncode or not match or not match.group(1).split():
        raise FlowError(f"the flow's Makefile gives no {name}")
    return match.group(1).strip()


def corner_slack(work, results, corner):
    environment = dict(os.environ,
                       VESRA_ODB=str(results / "6_final.odb"), VESRA_SPEF=str(results / "6_final.spef"),
                       VESRA_SDC=str(SDC), VESRA_LIBS=libraries(work, CORNERS[corner]), VESRA_CORNER=corner)
    log = work / f"slack_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
                              stdout=out, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"the timing script failed at {corner}, see {log}")
    return slack(log.read_text(), corner)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / "asap7" / DESIGN / VARIANT
    reports = work / "reports" / "asap7" / DESIGN / VARIANT
    logs = work / "logs" / "asap7" / DESIGN / VARIANT

    make(work, "finish", work / "make.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    try:
        violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
        cells, area = block_size(json.loads((logs / "6_report.json").read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"unreadable flow report: {error}") from None
    figures = {"route_violations": violations}
    for corner in CORNERS:
        timing = corner_slack(work, results, corner)
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {cells} standard cells, {area:.1f} um2, run folder {work}")
    print(f"flow: CPU {used.ru_utime + used.ru_stime:.0f} s in the flow and the timing runs")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
