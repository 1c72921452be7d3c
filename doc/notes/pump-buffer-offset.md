# Pump buffer offset at the window edges

cp_buffer held DUMMY 22 mV below OUT at VT_HI and 11 mV above it at VT_LO at ss while PD switched, so the
pump's array drains were recharged at every steering edge and UP - DN reached -1.27 % and +0.58 % there.
Most of it is a static offset, not slewing. With CP_EN low, so that the buffer carries no load at all, a
DC run at ss put DUMMY 16.8 mV above OUT at VT_LO and 14.1 mV below it at VT_HI, against 0.5 mV in the
middle. At the edges one half of the buffer loses its tail headroom (TN falls to 48 mV at VT_LO, TP rises to
45 mV under VDD at VT_HI) and with it most of its gain. The other half then sets DUMMY alone, with its own
systematic offset, because its mirror diode node and its pair's diode side sit at other voltages than
DUMMY (LN at 0.27 V against DUMMY at 0.41 V at VT_HI). The short pairs (l = 40 nm) and the narrow lvt
mirrors (2 fins, high VSG) made that offset large.

Doubling the tails made it worse (24.7 and -34.4 mV static, -33 and +24 mV switching), because the larger
current needs more VGS and takes more headroom. Longer mirror loads (l = 200 nm) were worse still.

## Fix

The mirror loads MLN1, MLN2, MLP1 and MLP2 went from 2 to 8 fins (l = 60 nm), which lowers their VSG and
VGS and leaves the pairs more drain voltage, and the input pairs MIN1, MIN2, MIP1 and MIP2 went from
l = 40 nm to 100 nm, which lowers their drain-induced offset. The tails are unchanged.

Static DUMMY - OUT in mV with CP_EN low, code 16, OUT held at VT_LO, the middle and VT_HI (DC decks on the
schematic netlists, bias_cgm and cp_steer included):

| Variant | ss | tt | ff |
|---|---|---|---|
| before | 16.8, -0.5, -14.1 | 9.6, -0.4, -8.2 | 5.9, -0.2, -4.7 |
| pairs l = 100 nm | 11.8, -1.0, -12.4 | | |
| loads 4 fins | 9.5, -0.2, -6.4 | | |
| loads 4 fins, pairs 100 nm | 7.3, -0.2, -5.9 | | |
| loads 8 fins, pairs 100 nm (built) | 4.8, 0.1, -3.2 | 3.7, -0.3, -2.8 | 2.9, -0.4, -2.3 |
| loads 16 fins, pairs 100 nm | 3.3, 0.2, -1.8 | | |

We kept 8 fins, since 16 gains only 1.5 mV more and doubles the mirrors' capacitance on DUMMY.

## Switching

A transient deck of bias_cgm, cp_steer and cp_buffer outside the benches: code 16, OUT held by a source,
PD and PDB at 500 MHz and 50 % duty with 20 ps edges, DUMMY started at OUT with .ic, 1 ps maximum step,
21 ns. The figures are averages over 15 to 21 ns. The output current is UP minus DN over half a period, so
2 times its mean over Icp is UP - DN. The runs take about 75 s of CPU each.

| Corner, level | DUMMY - OUT before | after | mean current into OUT before | after |
|---|---|---|---|---|
| ss, VT_HI 0.4275 V | -12.5 mV | -2.1 mV | -29.7 nA (-0.49 %) | +13.0 nA (+0.22 %) |
| ss, VT_LO 0.2375 V | +16.2 mV | +5.2 mV | +68.2 nA (+1.00 %) | +15.9 nA (+0.23 %) |
| tt, VT_HI 0.45 V | -7.9 mV | -2.3 mV | -7.8 nA (-0.10 %) | +11.3 nA (+0.14 %) |
| tt, VT_LO 0.25 V | +9.7 mV | +4.0 mV | +6.9 nA (+0.08 %) | -9.0 nA (-0.11 %) |

At VT_HI DUMMY was still drifting at 21 ns (by 2.4 mV before and 1.2 mV after between the first and the
second half of the window), so the settled offset there is somewhat larger than listed. The earlier figures
of 22 and 11 mV came from a longer run with a 50 pF load on OUT, which this deck does not repeat. At tt
the remaining error of about 10 nA no longer follows DUMMY and changes sign with the fix, so it comes from
the switches rather than from the buffer.

## Cost

The longer PMOS pair needs more VSG, so TP rises from 0.626 to 0.654 V at tt in the middle of the window
and the tails carry less: MTN 11.5 uA and MTP 11.3 uA instead of 13.2 and 16.4 uA (CP_EN low). The buffer
draws about 6 uA less.

pump_dc, schematic: 0.2288 % and 3.9045 % at ss before (commit 6ef4cb2), 0.2209 % and 3.906 % after;
0.0613 % and 1.2754 % at tt before (commit 8c3cc5c), 0.0614 % and 1.2753 % after (pump_mismatch and icp_r1_error). The pump
bench at tt gave -45.12 dBc after (commit 0bbe5bc) against -45.13 dBc before (commit 8c3cc5c), with the
250 MHz spur at -62.43 dBc against -64.40 dBc. The offset, offset_seeds and noise benches and the pump bench
at ss and ff were not rerun with the new buffer.
