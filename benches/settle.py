"""Settling run: transistor detector, pump, filter, bias and monitor around a behavioural oscillator
and divider fitted to the oscillator's own transistor bench at the corner."""

from benches import common
from vesra import spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
RELEASE = 20e-9
AFTER = 500e-9
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
# 50 ps gave the 10 ps run's phase errors within 0.02 degrees over the first 40 ns after the release
LARGEST_STEP = 50e-12


def deck(curve, vtune):
    vdd = common.vdd()
    controls = common.bits("CP_CODE", N, 5) | {"BIAS_EN": 1, "PRESET": 0}
    cp = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))
    control = " ".join(f"{v:.3f}" for v in FIT_POINTS)
    frequency = " ".join(f"{f / N:.6e}" for f in curve)

    def with_delay(ref_delay):
        return "\n".join([
            spice.levels("pump"),
            *common.stimulus(ref_delay, RELEASE),
            common.logic_sources(controls),
            "Xbias VDD 0 BIAS_EN IB_CP IB_VM bias_cgm",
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
            f".model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
            "RV VSRC V 500",
            f".ic v(cpout)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.nz)={vtune:.5f}",
            # A tight charge tolerance keeps the steps short at every edge; with the default the
            # transient failed with a timestep too small at a reference edge. Between edges the steps
            # may then grow to LARGEST_STEP.
            ".option chgtol=1e-16",
        ])

    return with_delay


def main():
    band = common.find_band(TARGET)
    curve = common.tuning_curve(band, FIT_POINTS)
    vtune = common.vtune_for(curve, FIT_POINTS, TARGET)
    figures, _ = common.phase_step("settle", deck(curve, vtune), RELEASE, AFTER, STEP_DEG, "v(r)", "v(v)", "v(lock)",
                                       largest=LARGEST_STEP)
    common.report(figures | {"band": band, "vtune_preset_v": vtune})


if __name__ == "__main__":
    common.guarded(main, "settle")
