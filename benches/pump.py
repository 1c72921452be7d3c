"""Reference spur: transistor detector, pump, filter, bias and monitor in lock around a behavioural oscillator."""

import resource
import sys

import numpy as np

from benches import common, vco
from vesra import measure, monitor, spice, spur

RATIOS = (12, 16, 20)
GAIN_BAND = 8
GAIN_STEP = 0.01
# Band 8 spans 3.80 to 4.76 GHz at tt and 4.53 to 5.80 GHz at ff over the window. A guess that proves
# short makes the vco bench's staircase run again with a wider one.
GAIN_GUESS = (3.0e9, 6.5e9)
PERIODS = 3
# A run whose last two periods still differ is made again this long, and judged on its own last two
LONG_PERIODS = 6
LARGEST_STEP = 40e-12
STEADY_TOLERANCE = 0.05
PHASE_LIMIT_DEG = 45.0

# V's first rise comes just after the middle of the reset state's UP quarter, so the pump's waveform is
# already the locked one from t = 0 and the filter starts on the middle of its ripple.
FIRST_RISE = common.PERIOD / 8 + 20e-12
BUFFER_DELAY = 40e-12


def points(vdd):
    low, high = monitor.window(vdd)
    return low, monitor.middle(vdd), high


def log_slopes(vtunes):
    """d(ln f)/dV of the transistor oscillator at each control voltage, in the gain band.

    Both sides of every point are levels of one staircase run, so the oscillator starts up once.
    """
    levels = [vtune + side * GAIN_STEP for vtune in vtunes for side in (-1, 1)]
    found = vco.tuning_run(GAIN_BAND, levels, GAIN_GUESS, name=f"vco_b{GAIN_BAND:02d}_gain")
    slopes = []
    for index, vtune in enumerate(vtunes):
        low, high = found[2 * index][0], found[2 * index + 1][0]
        slopes.append(spur.log_slope(low, high, 2 * GAIN_STEP))
        print(f"band {GAIN_BAND} at {vtune:.4f} V: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over "
              f"{2 * GAIN_STEP * 1e3:.0f} mV, {slopes[-1]:.3f} /V", file=sys.stderr)
    return slopes


def deck(n, vtune, slope):
    vdd = common.vdd()
    period = common.PERIOD
    controls = common.bits("CP_CODE", n, 5) | {"BIAS_EN": 1, "PRESET": 0, "CP_EN": 1}
    cp = " ".join(f"CP_CODE_{i}" for i in range(4, -1, -1))
    control = [vtune - 0.2, vtune, vtune + 0.2]
    frequency = [common.FREF * (1 + slope * (v - vtune)) for v in control]
    phase = 180.0 - 360.0 * FIRST_RISE / period
    edge = 20e-12
    ref_delay = FIRST_RISE + period / 4 - BUFFER_DELAY
    latches = " ".join(f"v(xmon.{name})={level}" for name, level in
                       (("hq", vdd), ("hqb", 0), ("lq", vdd), ("lqb", 0)))
    window_nodes = " ".join(f"v({node})={vdd / 2:.5f}" for node in ("pd_mean", "xwindow.s1", "xwindow.sd"))
    return "\n".join([
        spice.levels("pump"),
        f"VDD VDD 0 {vdd}",
        f"VREFSRC REFSRC 0 PULSE(0 {vdd} {ref_delay:.6g} {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "RREF REFSRC REF 500",
        f"VRSTB RSTB 0 PWL(0 0 100p 0 120p {vdd})",
        common.logic_sources(controls),
        "Xbias VDD 0 BIAS_EN IB_CP IB_VM IB_WIN bias_cgm",
        "NWINLOAD IB_WIN IB_WIN 0 0 nmos_rvt l=40n nfin=2",
        "Xref VDD 0 REF R ref_buffer",
        "Xpfd VDD 0 R V RSTB PD PDB LOCK pfd_kikkert",
        f"Xpump VDD 0 PD PDB CP_EN {cp} IB_CP CPOUT pump",
        "Xwindow VDD 0 PD PDB PD_MEAN lock_window",
        "Xfilter VDD 0 CPOUT VTUNE VMID PRESET loop_filter",
        "Xmon VDD 0 VTUNE R IB_VM VT_HI VT_LO VMID vmon",
        # The V-to-I's input device loads VTUNE as in the oscillator. VRING has no ring on it, which only
        # moves the gate-drain charge of the V-to-I's source device, a node that VTUNE does not see.
        "Xv2i VDD 0 VTUNE VRING v2i",
        "* behavioural oscillator and divider with the measured gain, locked at this VTUNE",
        "Aosc VTUNE DIVOUT oscillator",
        f".model oscillator d_osc(cntl_array=[{' '.join(f'{v:.5f}' for v in control)}] "
        f"freq_array=[{' '.join(f'{f:.6e}' for f in frequency)}] duty_cycle=0.5 init_phase={phase:.4f} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "Adac [DIVOUT] [VSRC] toanalog",
        f".model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "RV VSRC V 500",
        # The monitor's output latches would start balanced, and their fall stopped the run with a time
        # step too small, so they start set.
        f".ic v(cpout)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.nz)={vtune:.5f} {latches} {window_nodes}",
        ".option rshunt=1e9 chgtol=1e-16",
    ])


def case(n, vtune, slope):
    """Ripple harmonics at 250 and 500 MHz, and their spurs, for one ratio and control voltage."""
    name = f"spur_n{n}_v{round(vtune * 1e4):04d}"
    try:
        return judged(name, n, vtune, slope, PERIODS)
    except NotSteady as error:
        print(f"pump: {error}; run again over {LONG_PERIODS} periods", file=sys.stderr)
        return judged(f"{name}_long", n, vtune, slope, LONG_PERIODS)


class NotSteady(measure.MeasureError):
    pass


def judged(name, n, vtune, slope, periods):
    period = common.PERIOD
    waves = spice.run(name, deck(n, vtune, slope), ["v(vtune)", "v(r)", "v(v)", "v(lock)"], periods * period,
                      step=1e-12, largest=LARGEST_STEP)
    t, control = waves["time"], waves["v(vtune)"]

    level = common.vdd() / 2
    r_rises = measure.crossings(t, waves["v(r)"], level, "rise")
    v_rises = measure.crossings(t, waves["v(v)"], level, "rise")
    _, errors, slips = measure.phase_errors(r_rises, v_rises, period)
    late = t >= period
    if slips or np.max(np.abs(errors)) > PHASE_LIMIT_DEG or np.min(waves["v(lock)"][late]) < level:
        raise measure.MeasureError(f"{name}: not in lock (phase errors {np.round(errors, 1).tolist()} deg, "
                                   f"{slips} slips, LOCK low {np.min(waves['v(lock)'][late]) < level})")

    first = spur.ripple(t, control, (periods - 2) * period, period, 1)
    second = spur.ripple(t, control, (periods - 1) * period, period, 1)
    if not spur.steady(first, second, STEADY_TOLERANCE):
        raise NotSteady(f"{name}: the ripple is not periodic yet ({first * 1e6} and {second * 1e6} uV)")
    amplitudes = spur.ripple(t, control, (periods - 2) * period, period, 2)
    kvco = n * common.FREF * slope
    spurs = [spur.spur_dbc(kvco, a, h * common.FREF) for h, a in zip((1, 2), amplitudes)]
    result = {"n": n, "vtune": vtune, "kvco": kvco, "ripple_250": amplitudes[0], "ripple_500": amplitudes[1],
              "spur_250_dbc": spurs[0], "spur_500_dbc": spurs[1], "spur_dbc": max(spurs),
              "phase_error_deg": float(errors[-1])}
    print(f"N {n} VTUNE {vtune:.4f} V: Kvco {kvco / 1e9:.3f} GHz/V, ripple {amplitudes[0] * 1e6:.1f} uV at 250 MHz "
          f"and {amplitudes[1] * 1e6:.1f} uV at 500 MHz, spurs {spurs[0]:.2f} and {spurs[1]:.2f} dBc, "
          f"phase error {errors[-1]:.2f} deg", file=sys.stderr)
    return result


def main():
    vtunes = points(common.vdd())
    slopes = log_slopes(vtunes)
    cases = [case(n, vtune, slope) for n in RATIOS for vtune, slope in zip(vtunes, slopes)]
    worst = spur.worst(cases)
    common.report({
        "spur_dbc": worst["spur_dbc"],
        "spur_250_dbc": spur.worst(cases, "spur_250_dbc")["spur_250_dbc"],
        "spur_500_dbc": spur.worst(cases, "spur_500_dbc")["spur_500_dbc"],
        "worst_n": worst["n"],
        "worst_vtune_v": worst["vtune"],
        "kvco_worst_ghz_per_v": worst["kvco"] / 1e9,
    })
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    common.guarded(main, "pump")
