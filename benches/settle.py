"""Settling run: transistor detector, pump, filter, bias and monitor around a behavioural oscillator
and divider fitted to the oscillator's own transistor bench at the corner, with the controller's RTL
in ngspice's d_cosim driving their controls."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

from benches import common
from vesra import cosim, measure, spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
RELEASE = 28e-9
# PRESET is high from reset to the release and pulls C1 a few mV towards VMID, so at ss the loop still
# drifted by 0.06 degrees a cycle 500 ns after the release.
AFTER = 600e-9
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
# 50 ps gave the 10 ps run's phase errors within 0.02 degrees over the first 40 ns after the release
LARGEST_STEP = 50e-12

# controller set-up: enable, band_manual and track_enable from reset
CTRL = 0b1011
# BIAS_EN rises PRESET_CYCLES reference periods before the pump is enabled, and IB_CP takes about 10 ns
# to come up at tt. A longer preset would pull the filter away from its .ic towards VMID.
PRESET_CYCLES = 3
STATUS_ADDRESS = 4
# the reference edge that closes the loop is this many edges after reset is released
RELEASE_EDGE = 4 + PRESET_CYCLES
# clock to output of the controller's flops, and the input buffers in front of them
OUTPUT_DELAY = 20e-12
INPUT_DELAY = 10e-12
EDGE = 20e-12

RTL = ["vesra_sync.sv", "vesra_reset_sync.sv", "vesra_lock_catch.sv", "vesra_fb_domain.sv", "vesra_ctrl.sv",
       "vesra_ctrl_cosim.sv", "vesra_ctrl_ivlng.sv"]
TOP = "vesra_ctrl_ivlng"
# in_bits of vesra_ctrl_cosim
IN_WIDTH = 20
REF_BIT, RST_N_BIT, FB_MON_BIT, LOCK_BIT, VT_HI_BIT, VT_LO_BIT = range(6)
ADDR_LOW = 7
# controller outputs that drive the transistor blocks, by out_bits index
DRIVEN = {0: "BIAS_EN", 1: "PRESET", 2: "CP_EN", 3: "RSTB", **{9 + i: f"CP_CODE_{i}" for i in range(5)}}


def ivlng_folder():
    """ngspice's own library folder, which holds the Icarus shim (ivlng.so, ivlng.vpi) and libvvp."""
    found = shutil.which("ngspice")
    if found is None:
        raise spice.SpiceError("ngspice is not on PATH")
    folder = Path(found).resolve().parent.parent / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"):
        if not (folder / name).is_file():
            raise spice.SpiceError(f"{folder / name} is missing, so d_cosim cannot run Icarus")
    return folder


def build_controller(folder, band):
    """Compile the controller for d_cosim into folder/controller.vvp and return its path."""
    if shutil.which("iverilog") is None:
        raise spice.SpiceError("iverilog is not on PATH")
    rtl = spice.ROOT / "rtl"
    sources = [rtl / name for name in RTL]
    for source in sources:
        if not source.is_file():
            raise spice.SpiceError(f"{source} is missing")
    # Icarus takes 1 s as its unit without a timescale, and the shim advances in whole units
    commands = Path(folder) / "controller.f"
    commands.write_text("+timescale+1ps/1ps\n")
    output = Path(folder) / "controller.vvp"
    output.unlink(missing_ok=True)
    parameters = {"RESET_CTRL": CTRL, "RESET_DIV_N": N, "RESET_BAND": band, "PRESET_CYCLES": PRESET_CYCLES}
    command = ["iverilog", "-g2012", "-c", str(commands), "-s", TOP, "-o", str(output),
               *[f"-P{TOP}.{key}={value}" for key, value in parameters.items()], *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / "controller_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise spice.SpiceError(f"iverilog failed on the controller (exit code {done.returncode}): "
                               f"{(done.stderr or done.stdout).strip()[:200]}")
    return output


def reset_release(ref_delay):
    """Time at which RST_N rises: half a period before the edge RELEASE_EDGE reference edges ahead of
    the first reference rise at or after RELEASE."""
    first = ref_delay + math.ceil((RELEASE - ref_delay) / common.PERIOD - 1e-9) * common.PERIOD
    return first - (RELEASE_EDGE - 0.5) * common.PERIOD


def controller_lines(vvp, library, ref_delay):
    vdd = common.vdd()
    inputs = " ".join(f"in_{bit}" for bit in range(IN_WIDTH - 1, -1, -1))
    outputs = " ".join(cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH - 1, -1, -1))
    driven = sorted(DRIVEN)
    start = reset_release(ref_delay)
    fixed = {ADDR_LOW + i: (STATUS_ADDRESS >> i) & 1 for i in range(3)}
    fixed |= {bit: 0 for bit in range(VT_LO_BIT + 1, IN_WIDTH) if bit not in fixed}
    return [
        f"VRSTN RST_N 0 PWL(0 0 {start:.6g} 0 {start + EDGE:.6g} {vdd})",
        "Asense [REF RST_N LOCK VT_HI VT_LO] "
        f"[in_{REF_BIT} in_{RST_N_BIT} in_{LOCK_BIT} in_{VT_HI_BIT} in_{VT_LO_BIT}] sense",
        f".model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={INPUT_DELAY} "
        f"fall_delay={INPUT_DELAY})",
        # FB_MON stands for the divider's own output divided by 8
        f"Afbmon DIVOUT in_{FB_MON_BIT} fbmon",
        f".model fbmon d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={INPUT_DELAY} "
        f"fall_delay={INPUT_DELAY})",
        *[f"Atie{bit} in_{bit} {'high' if level else 'low'}" for bit, level in sorted(fixed.items())],
        ".model high d_pullup",
        ".model low d_pulldown",
        f"Actrl [{inputs}] [{outputs}] controller",
        f'.model controller d_cosim(simulation="{library / "ivlng.so"}" sim_args=["{vvp}"] '
        f'lib_args=["{library / "libvvp.so"}" "{library / "ivlng"}"] delay={OUTPUT_DELAY})',
        f"Adrive [{' '.join(cosim.out_node(bit) for bit in driven)}] [{' '.join(DRIVEN[bit] + '_D' for bit in driven)}] "
        "drive",
        f".model drive dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})",
        # A high output follows the supply while it ramps, as a flop on VDD would. With PRESET at the full
        # level from 20 ps and the bias still off, the ss run stopped at 0.34 ns with a timestep too small.
        *[f"B{name} {name} 0 V=v({name}_D)*v(VDD)/{vdd}" for name in (DRIVEN[bit] for bit in driven)],
    ]


def deck(curve, vtune, vvp, library):
    cp = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))
    control = " ".join(f"{v:.3f}" for v in FIT_POINTS)
    frequency = " ".join(f"{f / N:.6e}" for f in curve)

    def with_delay(ref_delay):
        level = common.vdd()
        return "\n".join([
            spice.levels("pump"),
            *common.supply_and_reference(ref_delay, EDGE),
            ".option rshunt=1e9",
            *controller_lines(vvp, library, ref_delay),
            "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
            "NWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2",
            "Xref VDD 0 REF R ref_buffer",
            "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
            f"Xpump VDD 0 PD PDB CP_EN {cp} IB_CP CPOUT pump",
            "Xfilter VDD 0 CPOUT VTUNE VMID PRESET loop_filter",
            "Xmon VDD 0 VTUNE R IB_VM VT_HI VT_LO VMID vmon",
            "* behavioural oscillator and divider, fitted to the oscillator bench at this corner",
            "Aosc VTUNE DIVOUT oscillator",
            f".model oscillator d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 "
            "rise_delay=1e-12 fall_delay=1e-12)",
            "Adac [DIVOUT] [VSRC] toanalog",
            f".model toanalog dac_bridge(out_low=0 out_high={level} t_rise=20p t_fall=20p)",
            "RV VSRC V 500",
            f".ic v(cpout)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.nz)={vtune:.5f}",
            # A tight charge tolerance keeps the steps short at every edge; with the default the
            # transient failed with a timestep too small at a reference edge. Between edges the steps
            # may then grow to LARGEST_STEP.
            ".option chgtol=1e-16",
        ])

    return with_delay


def check_cosim_log(folder, name):
    """d_cosim reports a failed load or a port count mismatch only as a warning."""
    log = (Path(folder) / f"{name}.log").read_text()
    for text in ("d_cosim failed", "mismatched XSPICE/co-simulator", "Icarus shim failed", "no entry function",
                 "time reversal", "requested output in the past"):
        if text in log:
            raise spice.SpiceError(f"{name}: the controller's co-simulation failed ({text})")


def controller_figures(folder, band, stop):
    """The controller's own view of the closed run, read back from the outputs that d_cosim drove."""
    signals = cosim.read_vcd(Path(folder) / "settle.vcd")
    outputs = cosim.Outputs(signals, stop)
    unknown = outputs.unknown_bits()
    locked, when = cosim.set_time(outputs, "reg_rdata", bit=0)
    release = outputs.times[[value == 1 for value in outputs.field("CP_EN")].index(True)] \
        if 1 in outputs.field("CP_EN") else None
    if release is None:
        raise measure.MeasureError("the controller never enabled the pump")
    if not RELEASE <= release < RELEASE + common.PERIOD + 2 * OUTPUT_DELAY:
        raise measure.MeasureError(f"the controller enabled the pump at {release * 1e9:.2f} ns, "
                                   f"not in the period after {RELEASE * 1e9:g} ns")
    return {
        "ctrl_locked": locked,
        "ctrl_locked_ns": math.nan if when is None else (when - RELEASE) * 1e9,
        "band_changes": cosim.band_changes(outputs, RELEASE, band),
        "unknown_outputs": len(unknown),
    }


def main():
    band = common.find_band(TARGET)
    curve = common.tuning_curve(band, FIT_POINTS)
    vtune = common.vtune_for(curve, FIT_POINTS, TARGET)
    _, _, folder = spice.environment()
    vvp = build_controller(folder, band)
    library = ivlng_folder()
    digital = [cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)]
    figures, _ = common.phase_step("settle", deck(curve, vtune, vvp, library), RELEASE, AFTER, STEP_DEG, "v(r)",
                                   "v(v)", "v(lock)", largest=LARGEST_STEP, digital=digital)
    for name in ("settle_open", "settle"):
        check_cosim_log(folder, name)
    controller = controller_figures(folder, band, RELEASE + AFTER)
    print(f"settle: controller set locked {controller['ctrl_locked_ns']:.1f} ns after the release", file=sys.stderr)
    figures["locked"] = int(figures["locked"] == 1 and controller["ctrl_locked"] == 1
                            and controller["band_changes"] == 0 and controller["unknown_outputs"] == 0)
    common.report(figures | controller | {"band": band, "vtune_preset_v": vtune})


if __name__ == "__main__":
    common.guarded(main, "settle")
