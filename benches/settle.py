"""Settling run: transistor detector, pump, filter, bias and monitor around a behavioural oscillator
and divider fitted to the oscillator's own transistor bench at the corner, with the controller's RTL
in ngspice's d_cosim driving their controls."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import common
from vesra import cosim, measure, spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
RELEASE = 35e-9
# PRESET is high from reset to the release and pulls C1 a few mV towards VMID. The tail that leaves follows
# R1 C1, so where the passives are slow (ss, 1.44 times) the loop still drifted by 0.06 degrees a cycle 500 ns
# after the release. Elsewhere it settled in 52 ns (tt) and 173 ns (ff), but at ff the tail still drifted by
# 0.058 degrees a cycle over the 32 cycles up to 350 ns, so those corners run 450 ns, which holds the drift
# fit and the controller's lock at about 285 ns.
AFTER = 600e-9
AFTER_FAST_PASSIVES = 450e-9
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
# 50 ps gave the 10 ps run's phase errors within 0.02 degrees over the first 40 ns after the release
LARGEST_STEP = 50e-12
# Charge tolerance of the open and closed runs, by attempt. With the default the transient stopped with a
# timestep too small at a reference edge, and 5e-16 stopped 50 ns after the release at tt. 3e-16 kept the
# phase error within 0.04 degrees of the 1e-16 run at tt and ss for a third less CPU. At ff it moved it by
# 0.11 degrees, but a tighter 1e-16 run (40 ps longest step) moved the 1e-16 run by 0.13 degrees, so that is
# the run's own accuracy there (doc/notes/settle-cpu.md). A run that stops is made again at 1e-16.
CHARGE_TOLERANCES = (3e-16, 1e-16)

# controller set-up, written through the register port after reset
ENABLE, BAND_MANUAL, TRACK_ENABLE = 0b0001, 0b0010, 0b1000
CTRL = ENABLE | BAND_MANUAL | TRACK_ENABLE
CTRL_ADDRESS, BAND_ADDRESS, STATUS_ADDRESS = 0, 3, 4
# BIAS_EN rises PRESET_CYCLES reference periods before the pump is enabled, and IB_CP takes about 10 ns
# to come up at tt. A longer preset would pull the filter away from its .ic towards VMID.
PRESET_CYCLES = 3
# reset is released on the second reference edge after RST_N rises, BAND is written on the third and
# CTRL on the fourth, the fifth leaves IDLE, and the loop closes one edge after the preset
FIRST_WRITE_EDGE = 3
RELEASE_EDGE = FIRST_WRITE_EDGE + 3 + PRESET_CYCLES
# clock to output of the controller's flops, and the input buffers in front of them
OUTPUT_DELAY = 20e-12
INPUT_DELAY = 10e-12
EDGE = 20e-12

# controller outputs that drive the transistor blocks, by out_bits index; DIV_RSTB also switches the probe
DRIVEN = {0: "BIAS_EN", 1: "PRESET", 2: "CP_EN", 3: "RSTB", **{9 + i: f"CP_CODE_{i}" for i in range(5)},
          38: "DIV_RSTB"}


def run_length():
    """Time run after the release: longer where R1 C1 is slower than typical."""
    rc = float(os.environ["SIGNOFF_RFAC"]) * float(os.environ["SIGNOFF_CFAC"])
    return AFTER if rc > 1.0 + 1e-9 else AFTER_FAST_PASSIVES


def reset_release(ref_delay):
    """Time at which RST_N rises: half a period before the edge RELEASE_EDGE reference edges ahead of
    the first reference rise at or after RELEASE."""
    first = ref_delay + math.ceil((RELEASE - ref_delay) / common.PERIOD - 1e-9) * common.PERIOD
    return first - (RELEASE_EDGE - 0.5) * common.PERIOD


def writes(ref_delay, band):
    """(REF rise, address, data) of the bench's register writes: BAND, then CTRL on the next edge."""
    first = reset_release(ref_delay) + (FIRST_WRITE_EDGE - 0.5) * common.PERIOD + EDGE / 2
    return [(first, BAND_ADDRESS, band), (first + common.PERIOD, CTRL_ADDRESS, CTRL)]


def controller_lines(vvp, library, ref_delay, band):
    vdd = common.vdd()
    start = reset_release(ref_delay)
    port, port_bits = cosim.register_writes(writes(ref_delay, band), common.PERIOD, vdd, EDGE, INPUT_DELAY,
                                            STATUS_ADDRESS)
    sensed = {name: cosim.INPUTS[name][0] for name in ("REF", "RST_N", "LOCK", "VT_HI", "VT_LO", "WIN_HI", "WIN_LO")}
    return [
        f"VRSTN RST_N 0 PWL(0 0 {start:.6g} 0 {start + EDGE:.6g} {vdd})",
        *cosim.sensed(sensed, vdd, INPUT_DELAY),
        *port,
        *cosim.controller_instance(vvp, library, OUTPUT_DELAY),
        *cosim.driven(DRIVEN, vdd, EDGE),
    ]


def divider_lines(curve, reset, fb_mon):
    """Behavioural oscillator at f/N, fitted on the oscillator bench, and the divider's V and FB_MON.

    reset is the event node of DIV_RSTB. While it is low, V and FB_MON stop and hold their levels, as
    div_out's first chain cell does under RST0, and nothing else is reset. The oscillator runs on, so V
    takes up its phase at the release. VFREE_D is the oscillator's own output, for the probe.
    """
    level = common.vdd()
    control = " ".join(f"{v:.3f}" for v in FIT_POINTS)
    frequency = " ".join(f"{f / N:.6e}" for f in curve)
    return [
        "Aosc VTUNE DIVOSC oscillator",
        f".model oscillator d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        # V is held high, the level the oscillator has at the release with the step placed 30 degrees late
        f"Ahold DIVOSC {reset} NULL NULL DIVOUT NULL hold",
        ".model hold d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12 ic=1)",
        "Adac [DIVOUT DIVOSC] [VSRC_D VFREE_D] toanalog",
        f".model toanalog dac_bridge(out_low=0 out_high={level} t_rise=20p t_fall=20p)",
        f"BVSRC VSRC 0 V=v(VSRC_D)*v(VDD)/{level}",
        "RV VSRC V 500",
        f"Afbmon DIVOUT {fb_mon} fbmon",
        f".model fbmon d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={INPUT_DELAY} "
        f"fall_delay={INPUT_DELAY})",
    ]


def deck(curve, vtune, vvp, library, band, chgtol):
    cp = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))

    def with_delay(ref_delay):
        return "\n".join([
            spice.levels("pump"),
            *common.supply_and_reference(ref_delay, EDGE),
            ".option rshunt=1e9",
            *controller_lines(vvp, library, ref_delay, band),
            "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
            "Xref VDD 0 REF R ref_buffer",
            "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
            f"Xpump VDD 0 PD PDB CP_EN {cp} IB_CP CPOUT pump",
            "Xfilter VDD 0 CPOUT VTUNE VMID PRESET loop_filter",
            "Xmon VDD 0 VTUNE R IB_VM VT_HI VT_LO VMID vmon",
            "Xwindow VDD 0 PD PDB PD_MEAN lock_window",
            "Xwindow_mon VDD 0 PD_MEAN R IB_WIN WIN_HI WIN_LO WINDOW_MID vmon",
            *divider_lines(curve, cosim.out_node(cosim.FIELDS["DIV_RSTB"][0]), cosim.in_node(cosim.INPUTS["FB_MON"][0])),
            # V is held until the loop closes, so the open run places the reference on the oscillator's
            # own phase. From the release on the probe is V itself.
            f"BVFREE VFREE 0 V=v(DIV_RSTB) > {common.vdd() / 2} ? v(V) : v(VFREE_D)",
            f".ic v(cpout)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.nz)={vtune:.5f}",
            # A tight charge tolerance keeps the steps short at every edge. Between edges the steps may
            # then grow to LARGEST_STEP.
            f".option chgtol={chgtol:g}",
        ])

    return with_delay


def rise_time(outputs, name):
    """The first time an output field reads 1, or None."""
    values = outputs.field(name)
    return float(outputs.times[values.index(1)]) if 1 in values else None


def controller_figures(folder, band, stop):
    """The controller's own view of the closed run, read back from the outputs that d_cosim drove."""
    signals = cosim.read_vcd(Path(folder) / "settle.vcd")
    outputs = cosim.Outputs(signals, stop)
    unknown = outputs.unknown_bits()
    locked, when = cosim.set_time(outputs, "reg_rdata", bit=0)
    release = rise_time(outputs, "CP_EN")
    if release is None:
        raise measure.MeasureError("the controller never enabled the pump")
    if not RELEASE <= release < RELEASE + common.PERIOD + 2 * OUTPUT_DELAY:
        raise measure.MeasureError(f"the controller enabled the pump at {release * 1e9:.2f} ns, "
                                   f"not in the period after {RELEASE * 1e9:g} ns")
    if rise_time(outputs, "DIV_RSTB") != release:
        raise measure.MeasureError("the controller released the divider and enabled the pump on different edges")
    return {
        "ctrl_locked": locked,
        "ctrl_locked_ns": math.nan if when is None else (when - RELEASE) * 1e9,
        "band_changes": cosim.band_changes(outputs, RELEASE, band),
        "unknown_outputs": len(unknown),
    }, release


def check_divider_start(time, v, release):
    """V must hold through the release and move first on the oscillator's own edge, not on the latch's."""
    level = common.vdd() / 2
    moves = np.sort(np.concatenate([measure.crossings(time, v, level, "rise"),
                                    measure.crossings(time, v, level, "fall")]))
    before = moves[(moves > common.SUPPLY_RAMP) & (moves < release)]
    after = moves[moves >= release]
    if before.size:
        raise measure.MeasureError(f"V moved at {before[0] * 1e9:.3f} ns while the divider was held")
    if after.size == 0 or after[0] - release < 0.1 * common.PERIOD:
        raise measure.MeasureError("V moved at the divider's release, so the held level was not the oscillator's")


def main():
    band = common.find_band(TARGET)
    curve = common.tuning_curve(band, FIT_POINTS)
    vtune = common.vtune_for(curve, FIT_POINTS, TARGET)
    _, _, folder = spice.environment()
    vvp = cosim.build_controller(folder, {"PRESET_CYCLES": PRESET_CYCLES})
    library = cosim.ivlng_folder()
    digital = [cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)]
    after = run_length()
    for chgtol, following in zip(CHARGE_TOLERANCES, [*CHARGE_TOLERANCES[1:], None]):
        try:
            figures, waves = common.phase_step("settle", deck(curve, vtune, vvp, library, band, chgtol), RELEASE,
                                               after, STEP_DEG, "v(r)", "v(vfree)", "v(lock)", extra=["v(v)"],
                                               largest=LARGEST_STEP, digital=digital)
            break
        except spice.SpiceError as error:
            if following is None or not spice.stopped_short(error):
                raise
            # the simulator's failure text is not echoed, since signoff would take it for a failed bench
            print(f"settle: the run at chgtol {chgtol:g} stopped short, run again at {following:g}", file=sys.stderr)
    for name in ("settle_open", "settle"):
        cosim.check_log(folder, name)
    controller, release = controller_figures(folder, band, RELEASE + after)
    check_divider_start(waves["time"], waves["v(v)"], release)
    print(f"settle: controller reset with its register defaults (PRESET_CYCLES {PRESET_CYCLES}), then BAND = {band} "
          f"and CTRL = {CTRL:#06b} (enable, band_manual, track_enable) written through the register port; "
          f"WIN_HI and WIN_LO from the transistor lock window", file=sys.stderr)
    print(f"settle: controller set locked {controller['ctrl_locked_ns']:.1f} ns after the release", file=sys.stderr)
    figures["locked"] = int(figures["locked"] == 1 and controller["ctrl_locked"] == 1
                            and controller["band_changes"] == 0 and controller["unknown_outputs"] == 0)
    common.report(figures | controller | {"band": band, "vtune_preset_v": vtune})


if __name__ == "__main__":
    common.guarded(main, "settle")
