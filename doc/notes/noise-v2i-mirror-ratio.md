# Jitter at ss: the V-to-I's mirror ratio and R3

The noise bench gave 4.128 ps at ss on commit 98d70bf, over the 4 ps row. The V-to-I gave 3.34 ps of it,
R3 1.80 ps and the ring's thermal noise 1.41 ps. The V-to-I's noise current into VRING was 20.4 pA/rtHz at
1 MHz and 15.1 pA/rtHz at 125 MHz.

The V-to-I's tuning pair, floor device and diode sat in an input branch that carried a quarter of the
output current, and the 336-fin to 80-fin mirror multiplied their noise current by 4.2. In power that made
the input branch 4.2 times noisier than the same devices drawn at the output's current. At 30 MHz the diode, the floor
device and the tuning pair made up 82 % of the V-to-I's noise power, all of it thermal.

R3's thermal noise reaches VTUNE almost whole below the R3 C3 pole (about 100 MHz), so its term scales with
R3 alone.

## Fix

The input branch is four times wider (MDIODE 320 fins, MTUNEN and MTUNEP 12, MFLOOR 16) and MSOURCE stays
at 336 fins, so the mirror is 1.05 to 1. Every device of the branch keeps its current density, so the
current into VRING, its slope against VTUNE and the inversion level over the window are those of before.
The input branch now draws about 0.37 mA at tt instead of 0.09 mA, which adds about 0.19 mW. The load on
VTUNE rises from 0.3 fF to 1.2 fF.

R3 is halved to 7.35 kOhm. C3 first went to 0.208 pF, which keeps the pole, and then to 0.26 pF, which
moves the pole from 104 MHz to 83 MHz (about 13 fc) for 1.7 dB more attenuation of the spur at 500 MHz.

## Results

Noise bench at ss, schematic, before (98d70bf) and after (33ff6ba): 4.128 ps against 2.946 ps. The V-to-I
went from 3.34 to 2.08 ps, R3 from 1.80 to 1.27 ps, and the ring's thermal term stayed at 1.4 ps. The V-to-I's
noise into VRING fell from 20.4 to 11.7 pA/rtHz at 1 MHz and from 15.1 to 9.5 pA/rtHz at 125 MHz, and
MSOURCE now leads it at 30 MHz with 48 % of the power. Its noise is set by the ring's current, so a further
cut needs a lower gm/Id in MSOURCE, which the 0.19 V across it at ss does not leave room for. The other
corners and the crossings are in the jitter estimate's results.

The vco bench at bb3c20c gave the same V-to-I current and slope as before (the input branch's devices keep
their current density):

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) |
|---|---|---|---|
| tt | 2.377 | 6.960 | 15.25 |
| ss | 2.049 | 5.387 | 13.62 |
| ff | 2.714 | 9.017 | 16.85 |

The model bench at 62dc9ab (C3 at 0.26 pF):

| Corner | Bandwidth at N = 16 (MHz) | Least margin (deg) | Lock (us) |
|---|---|---|---|
| tt | 8.02 to 9.52 | 66.7 | 0.292 |
| ss | 7.16 to 9.18 | 64.4 | 0.472 |
| ff | 8.47 to 9.86 | 64.5 | 0.252 |

At ff the model bench gave 8.41 to 9.70 MHz, 65.5 degrees and 0.256 us at 98d70bf, so the larger C3 costs
about 1 degree of margin. The pump bench's reference spur at ff went from -34.82 dBc with C3 at 0.208 pF
(bb3c20c) to -36.56 dBc with C3 at 0.26 pF (62dc9ab), both at N = 20 and 0.2625 V.
