"""Whole loop on transistors for ten reference cycles from an imposed phase error at N = 20, 15 and 12 (20 and
12 at ss and ff), with the event-driven model beside each run."""

import os
import resource
import sys

import numpy as np

from benches import common, pump_dc, vco
from benches import model as model_bench
from model.event import ModelError
from vesra import cycles, measure, spice, supplies

# Imposed error of V's lead from the 90 degree lock point, alternating so both signs are judged. N = 12 and 20
# put the model beside the transistors in the lowest and highest bands the loop uses, where the band units'
# slow nodes part them most and least, and N = 15 keeps an odd ratio through the half-cycle stage at tt.
# At ss and ff only the band ends run, with N = 20 taking the negative error, to keep the bench CPU under
# its cap. The divider bench judges odd N through the half-cycle stage at every corner, at 5 GHz.
RUNS = ((20, 20.0), (15, -20.0), (12, 20.0))
BAND_END_RUNS = ((20, -20.0), (12, 20.0))
BAND_END_CORNERS = ("ss", "ff")
CYCLES = 10
POWER_N = 20
RAMP = 300e-12
RSTB_RISE = 0.5e-9
EDGE = 20e-12
# the open run only needs the oscillator started and V's first rise after the divider's reset
OPEN_STOP = RSTB_RISE + 1.4 * common.PERIOD
TRIM_FROM = 2e-9
# 50 steps of the oscillator's cycle at N x fref, 4 ps at N = 20, but no longer than the loop bench's 5 ps: at
# 6.7 ps the closed run at tt, N = 12 stopped with a timestep too small
STEPS_PER_CYCLE = 50
LONGEST_STEP = 5e-12
# Some runs at ff stop with a timestep too small at a REF edge, at times that move with any change of the
# deck; such a run is made again at 3 ps and then at 2 ps. At ff, N = 15, 3 ps ran through in 359 s of CPU
# where 3.5 ps stopped at 8.6 ns.
SAFE_STEP = (3e-12, 2e-12)
# At ff every first attempt at 4 and 5 ps but N = 20's open run stopped, at a REF edge 2.6 to 12.8 ns in
# (the CI run at cdcfa0e, and its closed decks made again at 5 and 4 ps), so ff starts at the first safe step
SAFE_FIRST = ("ff",)
POINTS = (0.25, 0.35, 0.45)
SIGNALS = ["v(xpll.r)", "v(xpll.v)", "v(xpll.ck0)", "v(xpll.vtune)", "v(xpll.xfilter.nz)", "v(lock)", "i(vdd)",
           "i(vearly)", "v(xpll.cpout)", "v(xpll.xpump.pbias)", "v(xpll.xpump.nbias)"]
FILTER_NODES = ("v(xpll.cpout)", "v(xpll.xfilter.nz)", "v(xpll.vtune)")
# The top level with a supply pin for each block, each fed from VDD through an ammeter, for power by block
TOP, BLOCK_PINS = supplies.split_supplies((spice.ROOT / "spice" / "vesra_pll.spice").read_text())
BLOCKS = [pin.removeprefix("VDD_") for pin in BLOCK_PINS.values()]
# The bias and the pump take their supply at full level from t = 0, so they start from their own operating
# point. From the supply ramp, the pump's bias settles with a time constant of about 10 ns at tt and 12 ns
# at ss (PBIAS still 8.7 mV off at ss, code 12, 45 ns in), and the pump carried almost no current for the
# first three reference cycles after the release. Under the controller the bias runs for microseconds first.
EARLY_BLOCKS = ("bias", "pump")
EARLY_CONTROLS = ("BIAS_EN", "CP_CODE")


def start(ref_delay, release):
    """Supply ramp, the divider and detector held reset up to RSTB_RISE, the pump enabled at the release."""
    level = common.vdd()
    enable = f"PWL(0 0 {release:.6g} 0 {release + EDGE:.6g} {level})" if release else "0"
    return [
        # The supply ramps from zero, since the TSPC divider has no operating point at full supply: at ss
        # every gmin and source stepping failed there.
        f"VDD VDD 0 PWL(0 0 {RAMP:.6g} {{vdd}})",
        "VEARLY VDD_EARLY 0 {vdd}",
        f"VREFSRC REFSRC 0 PULSE(0 {level} {ref_delay:.6g} {EDGE} {EDGE} {common.PERIOD / 2 - EDGE:.6g} "
        f"{common.PERIOD:.6g})",
        "RREF REFSRC REF 500",
        f"VRSTB RSTB 0 PWL(0 0 {RSTB_RISE:.6g} 0 {RSTB_RISE + EDGE:.6g} {level})",
        f"VCPEN CP_EN 0 {enable}",
        # a 1 GOhm shunt on every node keeps the cold corner's operating point regular
        ".option rshunt=1e9",
        # KLU gives the same edges as the default solver on this deck in 0.7 of the time
        ".option klu",
    ]


def control_sources(levels):
    """Static control levels that follow their block's supply, so no input sits above it while it ramps."""
    def high(name):
        return "VDD_EARLY" if name.startswith(EARLY_CONTROLS) else "VDD"

    return "\n".join(f"V{name} {name} {high(name) if level else 0} 0" for name, level in levels.items())


def block_supplies():
    """Each block's ammeter, from the early supply for the bias and the pump and from VDD for the rest."""
    missing = set(EARLY_BLOCKS) - set(BLOCKS)
    if missing:
        raise measure.MeasureError(f"the top level places no {', '.join(sorted(missing))} block")
    return [f"VI_{block} {'VDD_EARLY' if block in EARLY_BLOCKS else 'VDD'} VDD_{block} 0" for block in BLOCKS]


def deck(n, band, vtune, ref_delay, release):
    controls = common.bits("DIV_N", n, 5) | common.bits("CP_CODE", n, 5) | common.band_bits(band)
    controls |= {"BIAS_EN": 1, "PRESET": 0, "BAND_FAST": 0}
    # DIV_RSTB on the RSTB net: the divider and detector leave reset together, as with a manual band
    ports = " ".join(["REF", "RSTB", "RSTB", "BIAS_EN", "PRESET", "CP_EN",
                      *(f"DIV_N_{i}" for i in range(4, -1, -1)), *(f"CP_CODE_{i}" for i in range(4, -1, -1)),
                      common.BAND_NAMES, "BAND_FAST", "CLKOUT", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO",
                      "FB_MON"])
    return "\n".join([
        spice.levels("vco", "divider", "pump"),
        TOP,
        *start(ref_delay, release),
        control_sources(controls),
        *block_supplies(),
        f"Xpll {' '.join(f'VDD_{block}' for block in BLOCKS)} 0 {ports} vesra_pll_split",
        "Cout CLKOUT 0 20f",
        f".ic v(xpll.cpout)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.xfilter.nz)={vtune:.5f} v(xpll.xvco.p1)=0.3",
        vco.bank_levels(band, common.vdd(), ring="xpll.xvco.xring"),
    ])


def preset(n):
    """Band and VTUNE that put the free-running oscillator on N x fref at this corner."""
    target = n * common.FREF
    band = common.find_band(target)
    curve = common.tuning_curve(band, POINTS)
    return band, curve, common.vtune_for(curve, POINTS, target)


def largest_step(n):
    return min(1.0 / (STEPS_PER_CYCLE * n * common.FREF), LONGEST_STEP)


def simulate(name, body, signals, stop, n):
    if os.environ["SIGNOFF_CORNER"] in SAFE_FIRST:
        return spice.run_or_retry(name, body, signals, stop, 1e-12, SAFE_STEP[0], SAFE_STEP[1:])
    return spice.run_or_retry(name, body, signals, stop, 1e-12, largest_step(n), SAFE_STEP)


def run(n, imposed):
    band, curve, vtune = preset(n)
    target = n * common.FREF
    level = common.vdd() / 2

    # open run: V's first rise, R's buffer delay and the oscillator's own frequency inside the deck
    probe = RSTB_RISE + 0.5e-9
    early = simulate(f"cycles_n{n}_open", deck(n, band, vtune, probe, 0.0), SIGNALS[:3], OPEN_STOP, n)
    t = early["time"]
    v_rises = measure.crossings(t, early["v(xpll.v)"], level, "rise")
    r_rises = measure.crossings(t, early["v(xpll.r)"], level, "rise")
    # R's cycle before the imposed one must start after the reset
    v_rises = v_rises[v_rises > RSTB_RISE + 0.8 * common.PERIOD]
    if v_rises.size < 1 or r_rises.size < 1:
        raise measure.MeasureError(f"N = {n}: no V rise or no R rise in the open run")
    free = measure.frequency(t, early["v(xpll.ck0)"], level, start=TRIM_FROM)
    buffer_delay = r_rises[0] - probe
    release = v_rises[0] + common.PERIOD * (0.25 + imposed / 360.0)
    ref_delay = release - common.PERIOD - buffer_delay
    if ref_delay < RSTB_RISE + EDGE:
        raise measure.MeasureError(f"N = {n}: V's first rise at {v_rises[0]:g} s leaves no R rise before it")

    # The oscillator runs a little off the vco bench's curve inside the deck (0.2 % at most so far), and over
    # ten cycles that drift is as large as the pump's answer, so VTUNE is trimmed on the deck's own
    # frequency. V's first rise moves by under a degree, and the imposed error is measured anyway.
    trimmed = vtune + (target - free) / float(np.interp(vtune, POINTS, np.gradient(curve, POINTS)))
    print(f"N {n}: band {band}, VTUNE {vtune:.4f} V gives {free / 1e9:.4f} GHz in the deck, trimmed to "
          f"{trimmed:.4f} V; first V rise {v_rises[0] * 1e9:.3f} ns, release {release * 1e9:.3f} ns", file=sys.stderr)

    stop = release + (CYCLES + 0.1) * common.PERIOD
    waves = simulate(f"cycles_n{n}", deck(n, band, trimmed, ref_delay, release),
                     SIGNALS + [f"i(vi_{block})" for block in BLOCKS], stop, n)
    t = waves["time"]
    r_rises = measure.crossings(t, waves["v(xpll.r)"], level, "rise")
    v_rises = measure.crossings(t, waves["v(xpll.v)"], level, "rise")
    ck_rises = measure.crossings(t, waves["v(xpll.ck0)"], level, "rise")
    # the R rise at the release may fall a hair either side of it
    bounds = cycles.window(r_rises, release + common.PERIOD / 4, CYCLES)
    if abs(bounds[1] - release) > 0.05 * common.PERIOD:
        raise measure.MeasureError(f"N = {n}: R rose at {bounds[1]:g} s, not at the release {release:g} s")
    before = ck_rises[(ck_rises > TRIM_FROM) & (ck_rises < release)]
    if before.size < 2:
        raise measure.MeasureError(f"N = {n}: CK0 does not run before the release")
    held = (before.size - 1) / (before[-1] - before[0])
    errors = cycles.errors_by_cycle(bounds, v_rises, common.PERIOD)
    bad, judged = cycles.count_errors(bounds, v_rises, ck_rises, n)

    # C1's voltage stands for the pump's net charge
    def move(node):
        return (cycles.mean_between(t, waves[node], bounds[-2], bounds[-1])
                - cycles.mean_between(t, waves[node], bounds[0], bounds[1]))

    c1_move, vtune_move = move("v(xpll.xfilter.nz)"), move("v(xpll.vtune)")
    ok = cycles.corrects(errors, c1_move)
    power = -common.vdd() * cycles.mean_between(t, waves["i(vdd)"] + waves["i(vearly)"], bounds[1], bounds[-1])
    by_block = {block: common.vdd() * cycles.mean_between(t, waves[f"i(vi_{block})"], bounds[1], bounds[-1])
                for block in BLOCKS}
    print(f"N {n}: CK0 {held / 1e9:.4f} GHz before the release; error by cycle "
          + " ".join(f"{e:.2f}" for e in errors) + " deg", file=sys.stderr)
    c1 = [cycles.mean_between(t, waves["v(xpll.xfilter.nz)"], a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    print(f"N {n}: C1 by cycle " + " ".join(f"{(v - c1[0]) * 1e3:.3f}" for v in c1) + " mV", file=sys.stderr)
    print(f"N {n}: {bad} count errors in {judged} checks, C1 moved {c1_move * 1e3:.3f} mV, "
          f"VTUNE moved {vtune_move * 1e3:.3f} mV, supply power {power * 1e3:.3f} mW", file=sys.stderr)
    print(f"N {n}: power by block " + ", ".join(f"{block} {value * 1e6:.1f} uW" for block, value in by_block.items())
          + f", {sum(by_block.values()) * 1e3:.3f} mW in all", file=sys.stderr)

    # model from the release: the filter where the transistors hold it, the oscillator moved to the deck's own
    # frequency before the release, V's phase as imposed
    nodes = [float(np.interp(bounds[1], t, waves[node])) for node in FILTER_NODES]
    offset = held - model_bench.Tuning(POINTS, {band: curve}).frequency(band, trimmed)
    plant = model_bench.corner_plant(n, band, POINTS, curve, offset)
    times, model = model_bench.released_run(plant, n, band, nodes, errors[0], CYCLES, float(os.environ["SIGNOFF_TEMP"]))
    agreement = model_bench.agreement(bounds[1:], errors, times, model)
    print(f"N {n}: model from IN {nodes[0]:.5f} V, NZ {nodes[1]:.5f} V, VTUNE {nodes[2]:.5f} V, oscillator "
          f"{offset / 1e6:+.3f} MHz from its curve; error by cycle " + " ".join(f"{e:.2f}" for e in model)
          + f" deg, {agreement:.2f} % of the imposed error apart", file=sys.stderr)
    return {"errors": bad, "ok": ok, "power": power, "by_block": by_block, "imposed": errors[0], "final": errors[-1],
            "c1_move": c1_move, "vtune_move": vtune_move, "agreement": agreement, "model_final": model[-1]}


def runs(corner):
    """(N, imposed error) of each run at the corner."""
    return BAND_END_RUNS if corner in BAND_END_CORNERS else RUNS


def main():
    results = {n: run(n, imposed) for n, imposed in runs(os.environ["SIGNOFF_CORNER"])}
    figures = {
        "count_errors": sum(r["errors"] for r in results.values()),
        "correction_ok": int(all(r["ok"] for r in results.values())),
        "power_mw": results[POWER_N]["power"] * 1e3,
        "agreement_pct": max(r["agreement"] for r in results.values()),
    }
    figures |= {f"power_{block}_uw": value * 1e6 for block, value in results[POWER_N]["by_block"].items()}
    for n, r in results.items():
        figures |= {f"imposed_n{n}_deg": r["imposed"], f"final_n{n}_deg": r["final"],
                    f"c1_move_n{n}_mv": r["c1_move"] * 1e3, f"vtune_move_n{n}_mv": r["vtune_move"] * 1e3,
                    f"agreement_n{n}_pct": r["agreement"], f"model_final_n{n}_deg": r["model_final"]}
    common.report(figures)
    own = resource.getrusage(resource.RUSAGE_SELF)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cycles: CPU {own.ru_utime + own.ru_stime:.0f} s in the bench, {spent.ru_utime + spent.ru_stime:.0f} s "
          "in ngspice", file=sys.stderr)


if __name__ == "__main__":
    try:
        common.guarded(main, "cycles")
    except (model_bench.BenchError, ModelError, pump_dc.RunError) as error:
        sys.exit(f"cycles: {error}")
