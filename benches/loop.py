"""Whole loop on transistors at one corner: preset band and VTUNE, a 30 degree phase step, run to settling."""

import numpy as np

from benches import common, vco
from vesra import spice

N = 16
TARGET = N * common.FREF
STEP_DEG = 30.0
RELEASE = 30e-9
AFTER = 300e-9
# The whole deck needs a 2 ps longest step: with 5 ps the transient stopped with a timestep too small
LARGEST_STEP = 2e-12


def deck(band, vtune):
    controls = common.bits("DIV_N", N, 5) | common.bits("CP_CODE", N, 5) | common.band_bits(band)
    controls |= {"BIAS_EN": 1, "PRESET": 0, "BAND_FAST": 0}
    ports = " ".join(["REF", "RSTB", "BIAS_EN", "PRESET", "CP_EN",
                      *(f"DIV_N_{i}" for i in range(4, -1, -1)), *(f"CP_CODE_{i}" for i in range(4, -1, -1)),
                      common.BAND_NAMES, "BAND_FAST", "CLKOUT", "LOCK", "VT_HI", "VT_LO", "FB_MON"])

    def with_delay(ref_delay):
        return "\n".join([
            spice.levels("vco", "divider", "pump", "vesra_pll"),
            *common.stimulus(ref_delay, RELEASE),
            common.logic_sources(controls),
            f"Xpll VDD 0 {ports} vesra_pll",
            "Cout CLKOUT 0 20f",
            f".ic v(xpll.cpout)={vtune:.5f} v(xpll.vtune)={vtune:.5f} v(xpll.xfilter.nz)={vtune:.5f} v(xpll.xvco.p1)=0.3",
            vco.bank_levels(band, common.vdd(), ring="xpll.xvco.xring"),
        ])

    return with_delay


def main():
    band = common.find_band(TARGET)
    points = (0.25, 0.35, 0.45)
    vtune = common.vtune_for(common.tuning_curve(band, points), points, TARGET)
    figures, waves = common.phase_step("loop", deck(band, vtune), RELEASE, AFTER, STEP_DEG,
                                       "v(xpll.r)", "v(xpll.v)", "v(lock)", ["v(xpll.vtune)", "i(vdd)"],
                                       largest=LARGEST_STEP)
    late = waves["time"] > waves["time"][-1] - 100e-9
    figures |= {
        "band": band,
        "vtune_preset_v": vtune,
        "vtune_final_v": float(np.mean(waves["v(xpll.vtune)"][late])),
        "power_4ghz_mw": float(-common.vdd() * np.mean(waves["i(vdd)"][late]) * 1e3),
    }
    common.report(figures)


if __name__ == "__main__":
    common.guarded(main, "loop")
