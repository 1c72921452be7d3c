"""logic bench: the Icarus reset test, then every case of the case file around the model."""

import os
import resource
import sys
from pathlib import Path

from benches.logic import SimulationError, simulate
from benches.logic import plant as bench


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        names = [case["name"] for case in bench.load(os.environ.get(bench.CASES_ENV, bench.CASES))[1]]
        reset = simulate("benches.logic.reset_test", "vesra_ctrl_cosim", work / "reset")
        print(f"reset test: {reset['unknown_outputs']} of {reset['outputs']} output bits unknown after reset"
              + (f" (out_bits {reset['unknown_bits']})" if reset["unknown_bits"] else ""))
        print(f"unknown_outputs = {reset['unknown_outputs']}")
        result = simulate("benches.logic.cases", "vesra_ctrl", work / "cases")
    except (SimulationError, bench.CaseError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    cases = {entry["name"]: entry for entry in result.get("cases", [])}
    broken = [name for name in names if name not in cases or not cases[name]["completed"]]
    failures = 0
    for name in names:
        entry = cases.get(name)
        if entry is None:
            continue
        failures += len(entry["failures"])
        verdict = "pass" if not entry["failures"] else f"{len(entry['failures'])} failed"
        if not entry["completed"]:
            verdict = "did not finish"
        if entry.get("miss"):
            verdict += f" (listed miss: {entry['miss']})"
        print(f"case {name} ({entry['kind']}, {entry['cycles']} cycles): {verdict}")
        for note in entry.get("notes", []):
            print(f"    {note}")
        for failure in entry["failures"]:
            print(f"    FAILED: {failure}")
        if entry.get("error"):
            print(entry["error"], file=sys.stderr)
    if broken:
        print(f"logic: cases that did not finish: {', '.join(broken)}", file=sys.stderr)
        return 1

    # power-up from enable
    power_up = [cases[name]["figures"] for name in names if cases[name]["kind"] == "power_up"]
    if not power_up or any(not figures for figures in power_up):
        print("logic: the power-up cases gave no figures", file=sys.stderr)
        return 1
    print("power-up from enable: corner, N, band chosen, its window holds N fREF, time to STATUS.locked")
    for figures in power_up:
        band = "none" if figures["band"] is None else figures["band"]
        time = f"{figures['calibration_us']:.3f} us" if figures["locked"] else \
            f"no lock within {figures['calibration_us']:.3f} us"
        print(f"    {figures['corner']} N {figures['n']:2d}: band {band}, "
              f"{'no' if figures['band_error'] else 'yes'}, {time}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: CPU {used.ru_utime + used.ru_stime:.1f} s in the simulators")
    print(f"failures = {failures}")
    print(f"band_errors = {sum(figures['band_error'] for figures in power_up)}")
    # a case without lock gives the time it waited, which bounds its calibration time from below
    print(f"calibration_us = {max(figures['calibration_us'] for figures in power_up):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
