"""Whole loop on transistors at one corner: preset band and VTUNE, a 30 degree phase step, run to settling,
and the event-driven model from the same start."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import common, pump_dc, vco
from benches import model as model_bench
from model.event import Controls, Loop, ModelError, Plant
from vesra import measure, monitor, spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
# the oscillator and divider run at their own frequency about 8 ns after the supply ramp
RELEASE = 20e-9
AFTER = 360e-9
# 50 steps an oscillator cycle at 4 GHz. A run that still stops with a timestep too small is made again
# at the 2 ps that the whole deck ran at before.
LARGEST_STEP = 5e-12
SAFE_STEP = 2e-12
CURVE_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
# The model starts from the transistors' state at the first R rise this long after the release. The pump's
# current builds up over about 25 ns after CP_EN rises (to 93 % after 24 ns at tt), and the model's pump
# switches on at once.
MODEL_START = 24e-9
FILTER_NODES = ("v(xpll.cpout)", "v(xpll.xfilter.nz)", "v(xpll.vtune)")


def deck(band, vtune):
    controls = common.bits("DIV_N", N, 5) | common.bits("CP_CODE", N, 5) | common.band_bits(band)
    controls |= {"BIAS_EN": 1, "PRESET": 0, "BAND_FAST": 0}
    # DIV_RSTB on the RSTB net: the divider and detector leave reset together, as with a manual band
    ports = " ".join(["REF", "RSTB", "RSTB", "BIAS_EN", "PRESET", "CP_EN",
                      *(f"DIV_N_{i}" for i in range(4, -1, -1)), *(f"CP_CODE_{i}" for i in range(4, -1, -1)),
                      common.BAND_NAMES, "BAND_FAST", "CLKOUT", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO",
                      "FB_MON"])

    def with_delay(ref_delay):
        return "\n".join([
            spice.levels("vco", "divider", "pump", "vesra_pll"),
            *common.stimulus(ref_delay, RELEASE),
            common.logic_sources(controls, ramp=common.SUPPLY_RAMP),
            f"Xpll VDD 0 {ports} vesra_pll",
            "Cout CLKOUT 0 20f",
            f".ic v(xpll.cpout)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.xfilter.nz)={vtune:.5f} v(xpll.xvco.p1)=0.3",
            vco.bank_levels(band, common.vdd(), ring="xpll.xvco.xring"),
            # Trapezoidal steps of 5 ps leave nodes that rest near 0 V ringing by about 10 uV from step to
            # step, and with the default 1 uV node tolerance Newton's method then failed at such a node
            # until the step collapsed. 10 uV is still far below reltol on every moving node.
            ".option vntol=1e-5",
        ])

    return with_delay


def model_response(band, points, curve, nodes, phase_deg, cycles):
    """Event-driven loop from an R rise at t = 0, at the corner: (times, phase errors) of each cycle.

    nodes holds the filter's IN, NZ and VTUNE at the start. The oscillator is the band's measured tuning
    curve, the pump its UP and DN currents at CP_CODE = N, and the filter its netlist values at the corner.
    """
    header, netlist, _ = spice.environment()
    values = model_bench.parameters(header)
    values.update({"rfac": float(os.environ["SIGNOFF_RFAC"]), "cfac": float(os.environ["SIGNOFF_CFAC"])})
    parts = model_bench.filter_parts(Path(netlist).read_text(), values)
    tuning = model_bench.Tuning(points, {band: curve})

    vdd = common.vdd()
    low, high = monitor.window(vdd)
    outputs = [low - 0.05, low, monitor.middle(vdd), high, high + 0.05]
    pump = model_bench.PumpTable(outputs, {N: pump_dc.currents(N, outputs)})
    for level, (up, down) in zip(outputs, pump.table[N]):
        print(f"model: pump at {level:.4f} V UP {up * 1e6:.3f} uA DN {down * 1e6:.3f} uA", file=sys.stderr)

    plant = Plant(fref=common.FREF, filter=parts, vdd=vdd, oscillator=tuning.frequency, pump=pump.current)
    controls = Controls(n=N, cp_code=N, band=band)
    temp = float(os.environ["SIGNOFF_TEMP"])
    loop = Loop(plant, controls, vtune=nodes[2], phase_deg=phase_deg, temp=temp)
    loop.z0, loop.z1, loop.z2 = (float(x) for x in loop.filter.to_modes @ np.asarray(nodes, dtype=float))
    steps = [loop.cycle(controls, temp) for _ in range(cycles)]
    return np.array([c.time for c in steps]), np.array([c.phase_error_deg for c in steps])


def closed_run(band, vtune):
    for largest in (LARGEST_STEP, SAFE_STEP):
        try:
            return common.step_response("loop", deck(band, vtune), RELEASE, AFTER, STEP_DEG, "v(xpll.r)",
                                        "v(xpll.v)", "v(lock)", ["i(vdd)", *FILTER_NODES], largest=largest)
        except spice.SpiceError as error:
            if largest == SAFE_STEP or "timestep too small" not in str(error).lower():
                raise
            # signoff reads the simulator's failure text in a bench's output as a failed bench, so it is not echoed
            print(f"loop: the {largest * 1e12:g} ps run stopped short, run again with {SAFE_STEP * 1e12:g} ps steps",
                  file=sys.stderr)


def write_response(path, times, errors, first, model):
    """Phase error at every R rise after the release, the model's beside it from its start on."""
    if model.size != times.size - first - 1:
        raise measure.MeasureError(f"{model.size} model cycles for {times.size - first - 1} transistor cycles")
    with Path(path).open("w") as handle:
        handle.write("time_ns,transistors_deg,model_deg\n")
        for k, (when, error) in enumerate(zip(times, errors)):
            other = f"{model[k - first - 1]:.4f}" if k > first else ""
            handle.write(f"{when * 1e9:.4f},{error:.4f},{other}\n")


def main():
    band = common.find_band(TARGET)
    curve = common.tuning_curve(band, CURVE_POINTS)
    vtune = common.vtune_for(curve, CURVE_POINTS, TARGET)
    figures, waves, response = closed_run(band, vtune)

    # model from the transistors' state at an R rise once the pump has settled
    rises = np.concatenate([[response["start_time"]], response["times"]])
    errors = np.concatenate([[response["start_error"]], response["errors"]])
    first = int(np.argmax(rises >= RELEASE + MODEL_START))
    if rises[first] < RELEASE + MODEL_START or rises.size - first < 2:
        raise measure.MeasureError("the run is too short for the model's comparison")
    nodes = [float(np.interp(rises[first], waves["time"], waves[node])) for node in FILTER_NODES]
    times, model = model_response(band, CURVE_POINTS, curve, nodes, errors[first], rises.size - first - 1)
    for when, error, other in zip(rises[first + 1::8], errors[first + 1::8], model[::8]):
        print(f"loop: {(when - RELEASE) * 1e9:8.1f} ns transistors {error:8.2f} deg, model {other:8.2f} deg",
              file=sys.stderr)
    write_response(spice.environment()[2] / "response.csv", rises - RELEASE, errors, first, model)
    agreement = measure.trajectory_gap(rises[first + 1:], errors[first + 1:], times + rises[first], model, STEP_DEG,
                                       common.PERIOD / 100)

    late = waves["time"] > waves["time"][-1] - 100e-9
    figures |= {
        "agreement_pct": agreement,
        "model_start_ns": (rises[first] - RELEASE) * 1e9,
        "model_final_error_deg": float(model[-1]),
        "band": band,
        "vtune_preset_v": vtune,
        "vtune_model_start_v": nodes[2],
        "vtune_final_v": float(np.mean(waves["v(xpll.vtune)"][late])),
        "power_4ghz_mw": float(-common.vdd() * np.mean(waves["i(vdd)"][late]) * 1e3),
    }
    common.report(figures)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: ngspice CPU {spent.ru_utime + spent.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        common.guarded(main, "loop")
    except (model_bench.BenchError, ModelError, pump_dc.RunError) as error:
        sys.exit(f"loop: {error}")
