"""logic: the controller's RTL in Icarus under cocotb, closed around the phase-domain model."""

import hashlib
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ["rtl/vesra_sync.sv", "rtl/vesra_reset_sync.sv", "rtl/vesra_lock_catch.sv", "rtl/vesra_fb_domain.sv",
       "rtl/vesra_ctrl.sv", "rtl/vesra_ctrl_cosim.sv"]
RESULT_ENV = "VESRA_LOGIC_RESULT"


class SimulationError(RuntimeError):
    pass


def simulate(module, toplevel, work, sources=None, parameters=None, env=None):
    """Build the RTL with Icarus, run one cocotb module on it and return the JSON it wrote.

    The module writes its result to the file named by VESRA_LOGIC_RESULT, and every cocotb test in it must
    pass, so a crash, an assertion or a missing result raises SimulationError.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
        from cocotb_tools.check_results import get_results
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error

    # The simulator's Python gets this process's sys.path, which must hold the project
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [Path(source) if Path(source).is_absolute() else ROOT / source for source in (sources or RTL)]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
    parameters = dict(parameters or {})
    tag = hashlib.sha1(json.dumps([toplevel, sorted(parameters.items()), [str(s) for s in sources]],
                                  default=str).encode()).hexdigest()[:8]
    build_dir = work / f"build_{toplevel}_{tag}"
    result_file = work / f"{module.rsplit('.', 1)[-1]}.json"
    result_file.unlink(missing_ok=True)
    results_xml = work / f"{module.rsplit('.', 1)[-1]}.xml"
    log_file = work / f"{module.rsplit('.', 1)[-1]}.log"

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir, parameters=parameters,
                     always=True, timescale=("1ns", "1ps"), log_file=work / f"build_{tag}.log")
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build_dir, test_dir=work,
                    results_xml=str(results_xml), seed=1, extra_env={RESULT_ENV: str(result_file), **(env or {})},
                    log_file=log_file)
        tests, failed = get_results(results_xml)
    except (RuntimeError, SystemExit, OSError) as error:
        raise SimulationError(f"{module} on {toplevel} did not run: {error!r}; see {log_file}") from error
    if tests == 0 or failed:
        raise SimulationError(f"{module} on {toplevel}: {failed} of {tests} cocotb tests failed; see {log_file}")
    if not result_file.is_file():
        raise SimulationError(f"{module} wrote no result; see {log_file}")
    try:
        return json.loads(result_file.read_text())
    except ValueError as error:
        raise SimulationError(f"{result_file} is garbled: {error}") from error
