# Pump bias still settling at the release of the whole-loop benches

The loop and cycles benches start the whole deck from a supply ramp, because the TSPC divider has no DC
operating point at full supply. The pump's bias (PBIAS and NBIAS, set by bias_cgm's output through MREF and
the replica loop) comes out of the ramp far from its working level and settles slowly, because a current of
about a microampere charges the gates of the 64-unit arrays. The cycles bench released the pump about 6 ns
after the ramp and the loop bench 20 ns after it.

In the cycles run at tt, N = 20 (commit 72443b0, schematic), PBIAS sat at 420.6 mV and NBIAS at 212.7 mV at
the release, against 263.7 and 374.1 mV at the pump's own operating point. The arrays run in weak
inversion, so the pump carried almost no current for three reference cycles, and the phase error stayed at
20.3 degrees until the fourth. The event-driven model, which has the pump at its DC current, fell to
16.2 degrees by then, and the two were 50 % of the imposed error apart. The bias settled with a time
constant of about 10 ns at tt and 12 ns at ss:

| Time after the ramp (ns) | 6 | 12 | 20 | 30 | 45 |
|---|---|---|---|---|---|
| PBIAS, tt, code 20 (mV) | 420.6 | 368.1 | 312.2 | 279.5 | 264.8 |
| NBIAS, tt, code 20 (mV) | 212.7 | 258.8 | 322.4 | 351.7 | 370.8 |
| PBIAS, ss, code 12 (mV) | 432.2 | 416.1 at 10 ns | 362.4 | 325.7 | 301.9 |

At ss, code 12 the operating point is 293.2 mV, so PBIAS was still 8.7 mV off after 45 ns. Under the
controller the bias runs for microseconds before CP_EN rises, so this is the benches' start, not the loop's.

## What did not work

Setting the bias and pump nodes by .ic from a DC run of bias_cgm and the pump alone did not hold. The
supply ramp lifted PBIAS from 264 to 501 mV through the arrays' gate capacitance, and with the ramp left out
(uic) the device models' internal nodes, which take no .ic, started at zero and kicked PBIAS to 528 mV within
10 ps. Waiting for the bias would have cost 40 ns at tt and over 60 ns at ss in every run.

## Fix

Both benches feed the bias and the pump from a second supply source that sits at full level from t = 0
(VDD_EARLY, through the per-block ammeters of the split top level), and BIAS_EN and CP_CODE follow that
supply. The transient's operating point then holds those two blocks at their own DC point while the rest
ramps. In a 12 ns whole-deck run PBIAS and NBIAS stayed within 0.05 mV of their operating point at tt,
code 20, and at ss, code 12. The supply power adds both sources.

The pump now carries its current from the first cycle. The supply power at 5.0 GHz rose from 0.858 to
0.871 mW at tt and the pump's share from 35.0 to 50.1 uW (cycles bench, tt, commits 72443b0 and 1cd6405),
since the earlier figure was taken while the pump's bias was still low.
