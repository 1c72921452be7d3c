# v2i

The V-to-I turns VTUNE into the ring's supply current. Its input branch is a complementary stage on the
diode node: MTUNEN (LVT) pulls current out of it, MTUNEP (RVT) pushes current into it, and MFLOOR, with its
gate on VDD, sets a floor. The diode MDIODE therefore carries the floor plus the NMOS current minus the
PMOS current, and both terms rise with VTUNE. Near the bottom of the tuning window the PMOS has 0.43 to
0.47 V of gate drive and supplies the gain, near the top the NMOS does, and in the middle they share it.
MSOURCE mirrors the diode current into VRING at 1.05 to 1.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VTUNE | in | loop filter output, 5/14 to 9/14 of VDD in tracking |
| VRING | out | current into the ring |

## Sizing

| Device | Size | Reason |
|---|---|---|
| MSOURCE | 336 fins, l 100n | ring current, long for flicker, saturated with about 0.2 V across it at the top of the range |
| MDIODE | 320 fins, l 100n | near 1:1 with MSOURCE, so the input branch's noise is not multiplied |
| MTUNEN | LVT, 12 fins, l 40n | gain in the upper half of the window |
| MTUNEP | RVT, 12 fins, l 40n | gain in the lower half, where no NMOS on VTUNE is in strong inversion at ss cold |
| MFLOOR | 16 fins, l 40n | keeps the diode current positive where the PMOS is strongest |

The input branch was first a quarter of the output, and the 4.2 to 1 mirror multiplied its noise current
by 4.2. It was widened four times at the same current density, so the current into VRING and its slope
did not move, and the V-to-I's jitter term at ss fell from 3.34 to 2.08 ps. The cost is about 0.28 mA
(0.19 mW) more supply current. A stage with one NMOS on VTUNE lost most of its gain at the bottom of the window (3.35
against 5.60 GHz/V at ff), which the complementary stage mends.

## Operating point at tt

From a 6 ns transient of v2i, ring, receivers and buffers under build/op (netlists of commit 21a7318), band 9,
VTUNE at 0.35 V (VMID), averaged over the last 3 ns with the ring running at 4.52 GHz:

| Quantity | Value |
|---|---|
| I(MDIODE) | 405 uA |
| I(MSOURCE), into VRING | 387 uA |
| I(MFLOOR) | 371 uA |
| I(MTUNEN) | 45.3 uA |
| I(MTUNEP) | 11.1 uA |
| Diode node | 0.279 V |
| VRING | 0.512 V |

## Measured figures

Gain at the window's lower edge, middle and upper edge, from the vco bench at tt on the schematic, the
same before (commit 023cf1b) and after (21a7318) the redraw:

| Band | Lower edge | Middle | Upper edge |
|---|---|---|---|
| 0 | 2.547 GHz/V | 2.800 GHz/V | 2.567 GHz/V |
| 8 | 4.144 GHz/V | 4.571 GHz/V | 4.193 GHz/V |
| 15 | 6.270 GHz/V | 6.917 GHz/V | 6.357 GHz/V |

The edge gains stay at 0.90 of the middle gain or more at tt, ss and ff. The widest case is ss at -40 C (0.82 at
the lower edge, 1.29 at the upper edge), where the NMOS is still near threshold in the lower half. The
PMOS term also takes some of the supply pushing away: at tt in band 8 the frequency moves 7.76 GHz per volt
of VDD against a tuning gain of 4.07 GHz/V. The vco bench now prints pushing beside Kvco at the band nearest
4 GHz (commit 96a3f18, schematic): 8.49 against 4.29 MHz/mV at tt, 9.25 against 4.19 at ss and 7.01
against 4.38 at ff. See the note on supply pushing for the jitter it causes through the loop.

The V-to-I is the largest jitter source at every corner (jitter estimate, CI run at commit 5ee15f1: 2.223,
2.941 and 1.732 ps in all at tt, ss and ff, an estimate from simulated device noise with BSIM-CMG's default
noise parameters). MSOURCE leads its noise, which is set by the ring current, so a further cut needs a
lower gm/Id in MSOURCE than its 0.19 V of headroom at ss allows.
