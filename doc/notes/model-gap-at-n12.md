# Cycles bench: the model's gap at N = 12

In the cycles bench the event-driven model follows the transistors within 2 to 4 % at N = 20 and 15, but
only within 15.08 % (tt), 12.04 % (ss) and 11.68 % (ff) at N = 12 (cycles bench, commit cdcfa0e,
schematic). At tt the transistors' error falls from 20.14° to 2.42° in ten cycles and the model's only to
5.46°. The pump, the detector and the filter are not the cause. The deck's oscillator runs about 4 MHz
(tt) below the frequency that the model is given, because the engaged band units' nodes are still
settling from the supply ramp when the bench measures the oscillator before the release. The fix belongs in the bench.

Everything below comes from the CI run's saved waveforms and logs at cdcfa0e, from the Python model rerun
from the logged start state, and from three scratch decks at tt that are copies of that run's decks.

## Charge and filter

The charge that the pump puts into the filter in each reference cycle is C2 ΔIN + C1 ΔNZ + C3 ΔVTUNE
between R rises, with the netlist's filter values (R1 = 2.34 kOhm, C1 = 63 pF, C2 = 1.31 pF,
R3 = 7.35 kOhm, C3 = 0.26 pF). Divided by the error that set it (V's rise inside that cycle), it gives the
detector and pump gain. At tt, N = 12:

| Cycle | Error, transistors (°) | Error, model (°) | Charge, transistors (fC) | Charge, model (fC) | fC/°, transistors | fC/°, model | C1 moved, transistors (mV) | C1 moved, model (mV) | VTUNE moved, transistors (mV) | VTUNE moved, model (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 19.93 | 20.28 | -10.71 | -11.18 | 0.538 | 0.551 | -0.015 | -0.012 | -1.59 | -1.69 |
| 2 | 18.74 | 19.51 | -10.46 | -10.95 | 0.558 | 0.561 | -0.131 | -0.132 | -4.42 | -4.71 |
| 4 | 14.04 | 15.73 | -8.03 | -8.98 | 0.572 | 0.571 | -0.402 | -0.421 | -5.37 | -5.95 |
| 6 | 9.32 | 11.68 | -5.24 | -6.71 | 0.562 | 0.574 | -0.617 | -0.671 | -4.32 | -5.23 |
| 8 | 5.45 | 8.25 | -3.04 | -4.74 | 0.557 | 0.575 | -0.758 | -0.859 | -3.12 | -4.27 |
| 10 | 2.42 | 5.49 | -1.32 | -3.16 | 0.546 | 0.575 | -0.836 | -0.990 | -2.09 | -3.41 |

C1 and VTUNE are taken at R rises and counted from the release. The transistors' charge per degree is
within 5 % of the model's and mostly below it (the ideal figure is Icp × T / 90°, 0.557 fC/° with
12.53 uA and 4 ns). At ss and ff it is 2 to 7 % below the model's. So the pump current at CP_CODE 12, the
detector's gain and the charge per cycle are right, or slightly generous, in the model. The transistors' C1
and VTUNE move less than the model's, which follows from their smaller error and can't make them correct
faster.

## Oscillator

We fed the transistors' own VTUNE waveform through the model's oscillator (the band 2 tuning curve moved by
the bench's offset), integrated its phase from V's rise before the release, and placed a V rise every 12
cycles. If the oscillator in the model were right, that would land on the transistors' errors. It does not.

| Cycle | 1 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|
| Transistors (°) | 19.93 | 18.74 | 14.04 | 9.32 | 5.45 | 2.42 |
| Tuning curve on the deck's VTUNE (°) | 20.27 | 19.50 | 15.89 | 12.25 | 9.43 | 7.45 |
| The same, 4 MHz lower from the release (°) | 19.79 | 18.54 | 13.95 | 9.34 | 5.56 | 2.61 |

A slope change does not do it: a Kvco of 3.40 GHz/V instead of the curve's 3.04 GHz/V still ends at 5.89°.
Measured over each V period, CK0 runs below the model's oscillator at the mean VTUNE of that period by a
nearly constant amount from the second cycle on (mean over cycles 2 to 10, range at tt, N = 12):

| Corner | N = 12 (MHz) | N = 15 (MHz) | N = 20 (MHz) |
|---|---|---|---|
| tt | -4.51 (-4.74 to -4.35) | -2.52 | -2.92 |
| ss | -2.42 | -0.08 | -0.76 |
| ff | -3.98 | -2.61 | -2.55 |

An offset moves V's phase by 360° × Δf / (N × 250 MHz) per cycle, so -4.5 MHz is 0.54° a cycle at N = 12
and -2.9 MHz only 0.21° at N = 20. Over nine cycles that is the whole gap at N = 12. At N = 15 and 20 the
model also corrects faster than the tuning curve on the deck's VTUNE would (0.45° against 1.69° after ten
cycles at tt, N = 20), which covers most of the offset there. We did not trace that smaller part.

## Cause

The bench's open run stops at 6.1 ns, so we ran the same open deck (tt, N = 12, CP_EN low) to 40 ns and
saved VTUNE, VRING and the units' X nodes. A second copy held X2 to X14, the 13 engaged units' nodes, at
VSS with ideal sources, as a probe only.

| Window (ns) | CK0 less the model's curve (MHz) | X2 (mV) | X14 (mV) | CK0 less the model's curve, X held (MHz) |
|---|---|---|---|---|
| 1 to 4 | +3.61 | 1.442 | 0.698 | -2.49 |
| 4 to 7 | -2.10 | 0.406 | 0.194 | -2.89 |
| 7 to 10 | -3.47 | 0.110 | 0.052 | -3.12 |
| 10 to 13 | -3.92 | 0.028 | 0.013 | -3.21 |
| 16 to 19 | -4.31 | -0.003 | -0.001 | -3.04 |
| 34 to 37 | -4.13 | -0.006 | -0.003 | not run |

VTUNE stayed within 0.5 mV and VRING within 0.2 mV. The engaged nodes come out of the supply ramp about
1.4 mV above VSS and fall back through the hold with a time constant of 2.4 ns (the glide bench's hold_ns
is 2.35 ns at tt). At about 5 MHz per mV of X2, that takes the ring 7.7 MHz down in the first 10 ns. The
bench measures CK0 from 2 ns to the release at 5.85 ns, in the middle of that fall, and moves both the
trim and the model's curve to that figure. From then on the ring runs about 4 MHz below what the model is
given. The transistors' lower start (19.93° against 20.28° in the first cycle) is the same offset.

N = 12 uses band 2 with 13 units in, against 9 at N = 15 and 4 at N = 20, and the phase moved by an
offset goes as 1/N, which is why the gap shows at N = 12.

The decisive run was the closed deck at tt, N = 12 with X2 to X14 held the same way, with the trim and the
reference placement left as in the CI run. The bench's own procedure then gives a held frequency of
2.99743 GHz (3.00062 GHz without the hold), an imposed error of 19.22°, and the model within 0.55 % of the
transistors. The tuning curve on that run's VTUNE lands within 0.12° of the transistors in every cycle, so
the model's Kvco is right as well. An earlier scratch run that held every unit node ideally left 9.6 %.
Its deck was not kept, so we can't say which nodes it held or from when.

| Scratch deck (tt, netlists of cdcfa0e, schematic) | Stop | CPU |
|---|---|---|
| Open run, N = 12 | 40 ns | 153 s |
| Open run, N = 12, X2 to X14 held | 22 ns | 70 s |
| Closed run, N = 12, X2 to X14 held | 46.3 ns | 161 s |

Moving the model's oscillator down by hand confirms it (CI waveforms, model only):

| Shift | tt N = 12 | ss N = 12 | ff N = 12 | tt N = 20 | tt N = 15 |
|---|---|---|---|---|---|
| 0 | 15.26 % | 11.78 % | 11.81 % | 3.21 % | 3.68 % |
| -2 MHz | 7.83 % | 3.75 % | 5.16 % | 0.53 % | 1.70 % |
| -3 MHz | 4.12 % | 1.28 % | 1.89 % | 2.13 % | 4.36 % |
| -4 MHz | 0.80 % | 4.29 % | 1.50 % | 3.73 % | 7.01 % |

The unshifted figures differ from the CI's by up to 0.3 points because the model starts from the logged,
rounded state.

## Fix

The model needs no change. Its pump table, filter and tuning curve hold, and under the controller the
oscillator has run for microseconds before the loop is closed. The bench must let the engaged nodes settle
before it measures the oscillator. The open and closed runs should keep CP_EN low until at least five hold
time constants at the slowest corner have passed (4.17 ns at ss, so about 21 ns), and take the trim and
the model's offset from CK0 over the last few nanoseconds before the release. That adds about 15 ns to each
closed run and 20 ns to each open run. The bench should also take the curve's offset at the mean VTUNE of
that window rather than at the trimmed level. At tt, N = 12 VTUNE sat 0.14 mV below the trimmed level over
the window, which put the model's oscillator 0.4 MHz low.
