"""Divider on transistors: cycles per V period, V's duty and the FB_MON ratio for N = 12 to 20."""

import sys
from concurrent.futures import ThreadPoolExecutor

from vesra import spice
from vesra.divider import cycle_counts, level_of, monitor_errors, worst_duty_error
from vesra.measure import period_duties
from vesra.measure import MeasureError, crossings

FREQUENCY = 5.0e9
EDGE = 13e-12
RAMP = 300e-12
SETTLE = 2
# In the CI run at cdcfa0e every V period from the second on gave the same count and duty to 0.001 % (all
# corners, N = 12 to 20), so two judged periods see what six saw. In practice the runs leave three.
PERIODS = 2
# two FB_MON rises come at most 16 V periods after the settling ones
MONITOR_PERIODS = 16
MONITOR_N = 12
WORKERS = 2
# 100 steps a clock cycle. At 50 (4 ps) V's duty moved by 0.02 to 0.06 % from the 1 ps runs, at 100 by 0.001 %.
# A run that stops with a timestep too small is made again at 1.25 ps and then at 1 ps. At ff six of the nine
# 2 ps runs stop at the first clock edge, and 1.25 ps gives V's duty within 0.001 % of 1 ps for 10 to 17 % less
# CPU.
LARGEST_STEP = 1.0 / (100 * FREQUENCY)
SAFE_STEPS = (1.25e-12, 1e-12)

# Bench clock: a PULSE with real edges through a receiver-like inverter pair, and a detector-like load on V.
CLOCK = """
.subckt bench_inverter A Y VDD VSS nfin_n=2 nfin_p=2
Np Y A VDD VDD pmos_rvt l=20n nfin={nfin_p}
Nn Y A VSS VSS nmos_rvt l=20n nfin={nfin_n}
.ends
"""


def deck(n, stop):
    period = 1.0 / FREQUENCY
    bits = " ".join("VDD" if (n >> i) & 1 else "0" for i in range(4, -1, -1))
    return "\n".join([
        spice.levels("divider"),
        CLOCK,
        # the supply ramps from zero, so the divider powers up from whatever state it falls into
        f"VDD VDD 0 PWL(0 0 {RAMP:.6g} {{vdd}})",
        f"VCK CKSRC 0 PULSE(0 {{vdd}} {RAMP + period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})",
        "Xrx1 CKSRC CKB VDD 0 bench_inverter nfin_n=2 nfin_p=2",
        "Xrx2 CKB CK VDD 0 bench_inverter nfin_n=4 nfin_p=4",
        f"Xdiv VDD 0 CK {bits} VDD V FB_MON divider",
        "Xload V VLOAD VDD 0 bench_inverter nfin_n=4 nfin_p=4",
    ])


def measure(n, waves):
    t, ck, v, monitor = waves["time"], waves["v(ck)"], waves["v(v)"], waves["v(fb_mon)"]
    level = level_of(t, ck, t[-1] / 2)

    # V may step once while the supply ramps, before the clock runs
    running = crossings(t, ck, level, "rise")[0]
    first = cycle_counts(t, ck, v, level, running, least=SETTLE + 1)
    if first.size < SETTLE + PERIODS:
        raise MeasureError(f"N = {n}: {first.size} V periods, {SETTLE + PERIODS} needed")
    counts = first[SETTLE:]

    # duty from the periods after start-up only
    rises = crossings(t, v, level, "rise")
    start = rises[rises >= running][SETTLE]
    duties = period_duties(t, v, level, start, least=PERIODS)
    return counts, duties, level, start


def simulate(n):
    # V's first rise can come up to one V period after the clock starts
    v_periods = 1 + SETTLE + (MONITOR_PERIODS if n == MONITOR_N else PERIODS)
    stop = RAMP + (v_periods + 0.5) * n / FREQUENCY
    signals = ["v(ck)", "v(v)", "v(fb_mon)"]
    return spice.run_or_retry(f"divider_n{n}", deck(n, stop), signals, stop, 1e-12, LARGEST_STEP, SAFE_STEPS)


def main():
    count_errors, worst, checked = 0, 0.0, 0
    monitor_bad, monitor_periods = 0, 0
    ratios = list(range(12, 21))
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = dict(zip(ratios, pool.map(simulate, ratios)))
        for n in ratios:
            waves = runs[n]
            counts, duties, level, start = measure(n, waves)
            bad = int((counts != n).sum())
            error = worst_duty_error(duties)
            count_errors += bad
            worst = max(worst, error)
            checked += counts.size
            print(f"N {n}: counts {counts.tolist()}, worst duty error {error:.3f} %", file=sys.stderr)
            if n == MONITOR_N:
                monitor_bad, monitor_periods = monitor_errors(waves["time"], waves["v(v)"], waves["v(fb_mon)"],
                                                              level, 8, start)
    except (spice.SpiceError, MeasureError) as error:
        sys.exit(f"divider: {error}")
    if monitor_periods < 1:
        sys.exit("divider: no whole FB_MON period was measured")
    print(f"count_errors = {count_errors}")
    print(f"duty_error_pct = {worst:.4f}")
    print(f"fb_mon_errors = {monitor_bad}")
    print(f"{checked} V periods and {monitor_periods} FB_MON periods checked", file=sys.stderr)


if __name__ == "__main__":
    main()
