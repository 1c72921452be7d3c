"""Whole loop on transistors at one corner: preset band and VTUNE, a 30 degree phase step, run to settling,
and the event-driven model from the same release."""

import os
import resource
import sys

import numpy as np

from benches import common, pump_dc, vco
from benches import cycles as cycles_bench
from benches import model as model_bench
from model.event import ModelError
from vesra import measure, spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
# The oscillator runs at its own frequency 2 ns after the supply ramp and the divider from its first V rise
# after reset, near 4 ns. The bias and the pump start from their operating point on their own supply.
SETTLED = 4e-9
RELEASE = 12e-9
AFTER = 360e-9
EDGE = 20e-12
# 50 steps an oscillator cycle at 4 GHz. A run that still stops with a timestep too small is made again
# at the 2 ps that the whole deck ran at before.
LARGEST_STEP = 5e-12
SAFE_STEP = 2e-12
CURVE_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
FILTER_NODES = ("v(xpll.cpout)", "v(xpll.xfilter.nz)", "v(xpll.vtune)")
SIGNALS = ["v(xpll.r)", "v(xpll.v)", "v(lock)", "i(vdd)", "i(vearly)", *FILTER_NODES]


def deck(band, vtune):
    controls = common.bits("DIV_N", N, 5) | common.bits("CP_CODE", N, 5) | common.band_bits(band)
    controls |= {"BIAS_EN": 1, "PRESET": 0, "BAND_FAST": 0}
    # DIV_RSTB on the RSTB net: the divider and detector leave reset together, as with a manual band
    ports = " ".join(["REF", "RSTB", "RSTB", "BIAS_EN", "PRESET", "CP_EN",
                      *(f"DIV_N_{i}" for i in range(4, -1, -1)), *(f"CP_CODE_{i}" for i in range(4, -1, -1)),
                      common.BAND_NAMES, "BAND_FAST", "CLKOUT", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO",
                      "FB_MON"])

    def with_delay(ref_delay, release):
        return "\n".join([
            spice.levels("vco", "divider", "pump"),
            *common.stimulus(ref_delay, release, EDGE),
            "VEARLY VDD_EARLY 0 {vdd}",
            cycles_bench.control_sources(controls),
            cycles_bench.TOP,
            *cycles_bench.block_supplies(),
            f"Xpll {' '.join(f'VDD_{block}' for block in cycles_bench.BLOCKS)} 0 {ports} vesra_pll_split",
            "Cout CLKOUT 0 20f",
            f".ic v(xpll.cpout)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.xfilter.nz)={vtune:.5f} v(xpll.xvco.p1)=0.3",
            vco.bank_levels(band, common.vdd(), ring="xpll.xvco.xring"),
            # Trapezoidal steps of 5 ps leave nodes that rest near 0 V ringing by about 10 uV from step to
            # step, and with the default 1 uV node tolerance Newton's method then failed at such a node
            # until the step collapsed. 10 uV is still far below reltol on every moving node.
            ".option vntol=1e-5",
            # KLU gave V's edges within 0.01 ps and VTUNE within 0.1 uV of the default solver over 30 ns of
            # this deck at tt, in 0.77 of the CPU
            ".option klu",
        ])

    return with_delay


def simulate(name, body, signals, stop):
    return spice.run_or_retry(name, body, signals, stop, 1e-12, LARGEST_STEP, SAFE_STEP)


def open_figures(waves, period=common.PERIOD):
    """V's last rise, V's period and R's delay behind its source, from the open run.

    The run has the reference source's first edge at t = 0. Only edges after SETTLED are used, where the
    oscillator and divider run at their own frequency.
    """
    t = waves["time"]
    level = common.vdd() / 2
    late = SETTLED
    v_rises = measure.crossings(t, waves["v(xpll.v)"], level, "rise")
    r_rises = measure.crossings(t, waves["v(xpll.r)"], level, "rise")
    v_rises, r_rises = v_rises[v_rises > late], r_rises[r_rises > late]
    if v_rises.size < 2 or r_rises.size < 2:
        raise measure.MeasureError("too few feedback or reference edges before the release")
    return {
        "v_last": float(v_rises[-1]),
        "v_period": float(np.mean(np.diff(v_rises))),
        "buffer_delay": float(np.median(r_rises % period)),
    }


def placement(found, step_deg, release=RELEASE, period=common.PERIOD):
    """(reference source delay, R rise at which the pump is enabled) for an imposed error of step_deg.

    The R rise comes at or after release with V's last rise 90 + step_deg degrees ahead of it. V keeps its
    open-run period up to there.
    """
    lead = period * (0.25 + step_deg / 360.0)
    first = found["v_last"] + lead
    count = max(0, int(np.ceil((release - first) / found["v_period"] - 1e-9)))
    rise = first + count * found["v_period"]
    return float((rise - found["buffer_delay"]) % period), float(rise)


def judge(waves, release, period=common.PERIOD):
    """Figures and the trajectory of the closed run, whose pump is enabled at the R rise at release.

    The trajectory holds that R rise and every later one with the phase error there, the imposed error
    first.
    """
    t = waves["time"]
    level = common.vdd() / 2
    r_rises = measure.crossings(t, waves["v(xpll.r)"], level, "rise")
    v_rises = measure.crossings(t, waves["v(xpll.v)"], level, "rise")
    index = int(np.argmin(np.abs(r_rises - release)))
    if abs(r_rises[index] - release) > period / 20 or index < 1:
        raise measure.MeasureError(f"no R rise at the release ({release:g} s)")
    rises = r_rises[index:]
    _, errors, _ = measure.phase_errors(r_rises[index - 1:], v_rises, period)
    times, after, slips = measure.phase_errors(rises, v_rises, period)
    flag = np.array([np.min(waves["v(lock)"][(t > a) & (t <= b)]) > level for a, b in zip(rises[:-1], rises[1:])])

    # settled value and settling time, once the error has stopped moving
    final, drift = measure.drift(after, common.DRIFT_CYCLES)
    locked, settle = measure.settled(times, after, common.SETTLE_BAND_DEG, flag, hold=common.HOLD_CYCLES,
                                     final=final)
    still = abs(drift) <= common.DRIFT_LIMIT_DEG
    for when, error in zip(rises[::4], errors[::4]):
        print(f"loop: {(when - release) * 1e9:8.1f} ns {error:8.2f} deg", file=sys.stderr)
    print(f"loop: drift over the last {common.DRIFT_CYCLES} cycles {drift:+.4f} deg a cycle, limit "
          f"{common.DRIFT_LIMIT_DEG} deg; settled value {final:+.3f} deg", file=sys.stderr)
    if not still:
        print("loop: the error is still moving, so the run does not show lock", file=sys.stderr)
    figures = {
        "locked": int(locked and still and slips == 0),
        "settle_ns": (settle - release) * 1e9,
        "slips": slips,
        "start_error_deg": float(errors[0]),
        "final_error_deg": final,
        "drift_deg_per_cycle": drift,
    }
    return figures, rises, errors


def write_response(path, times, errors, first, model):
    """Phase error at every R rise after the release, the model's beside it from its start on."""
    if model.size != times.size - first - 1:
        raise measure.MeasureError(f"{model.size} model cycles for {times.size - first - 1} transistor cycles")
    with open(path, "w") as handle:
        handle.write("time_ns,transistors_deg,model_deg\n")
        for k, (when, error) in enumerate(zip(times, errors)):
            other = f"{model[k - first - 1]:.4f}" if k > first else ""
            handle.write(f"{when * 1e9:.4f},{error:.4f},{other}\n")


def main():
    band = common.find_band(TARGET)
    curve = common.tuning_curve(band, CURVE_POINTS)
    vtune = common.vtune_for(curve, CURVE_POINTS, TARGET)
    body = deck(band, vtune)

    # open run: V's phase and period, and R's delay behind its source
    early = simulate("loop_open", body(0.0, 2 * RELEASE), SIGNALS[:2], RELEASE)
    found = open_figures(early)
    ref_delay, release = placement(found, STEP_DEG)
    print(f"loop: V period before the release {found['v_period'] * 1e9:.4f} ns, "
          f"R {found['buffer_delay'] * 1e12:.1f} ps behind REF; release at {release * 1e9:.3f} ns",
          file=sys.stderr)

    # closed run: the pump is enabled at the R rise with the imposed error
    waves = simulate("loop", body(ref_delay, release), SIGNALS, release + AFTER)
    figures, rises, errors = judge(waves, release)

    # model from the release: the filter where the transistors hold it, the oscillator moved to the deck's own
    # frequency, V's phase as imposed
    nodes = [float(np.interp(release, waves["time"], waves[node])) for node in FILTER_NODES]
    deck_frequency = N / found["v_period"]
    offset = deck_frequency - model_bench.Tuning(CURVE_POINTS, {band: curve}).frequency(band, vtune)
    print(f"loop: filter at the release IN {nodes[0]:.5f} V, NZ {nodes[1]:.5f} V, VTUNE {nodes[2]:.5f} V "
          f"(preset {vtune:.5f} V); oscillator {deck_frequency / 1e9:.5f} GHz in the deck, "
          f"{offset / 1e6:+.3f} MHz from its curve", file=sys.stderr)
    plant = model_bench.corner_plant(N, band, CURVE_POINTS, curve, offset)
    times, model = model_bench.released_run(plant, N, band, nodes, errors[0], rises.size - 1,
                                            float(os.environ["SIGNOFF_TEMP"]))
    for when, error, other in zip(rises[1::8], errors[1::8], model[::8]):
        print(f"loop: {(when - release) * 1e9:8.1f} ns transistors {error:8.2f} deg, model {other:8.2f} deg",
              file=sys.stderr)
    write_response(spice.environment()[2] / "response.csv", rises - release, errors, 0, model)
    agreement = model_bench.agreement(rises, errors, times, model)

    late = waves["time"] > waves["time"][-1] - 100e-9
    figures |= {
        "agreement_pct": agreement,
        "model_final_error_deg": float(model[-1]),
        "band": band,
        "vtune_preset_v": vtune,
        "vtune_final_v": float(np.mean(waves["v(xpll.vtune)"][late])),
        "power_4ghz_mw": float(-common.vdd() * np.mean((waves["i(vdd)"] + waves["i(vearly)"])[late]) * 1e3),
    }
    common.report(figures)
    own = resource.getrusage(resource.RUSAGE_SELF)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: CPU {own.ru_utime + own.ru_stime:.0f} s in the bench, {spent.ru_utime + spent.ru_stime:.0f} s "
          "in ngspice", file=sys.stderr)


if __name__ == "__main__":
    try:
        common.guarded(main, "loop")
    except (model_bench.BenchError, ModelError, pump_dc.RunError) as error:
        sys.exit(f"loop: {error}")
