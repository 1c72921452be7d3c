# Jitter estimate

The jitter row is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise bench (`benches/noise.py`, with the arithmetic in `model/noise.py`) measures
sensitivities and device noise densities on the schematic at the corner, and the model shapes each source
through the closed loop and integrates the sum. The kit's model cards have no noise section, so every
density comes from BSIM-CMG's default flicker and thermal parameters (NOIA = 6.25e39). A transient without
noise sources is never used as a jitter figure.

## Lock point

The bench picks the band as the controller would, by the count at VMID, measures the oscillator at VMID
and 50 mV beside it with the vco bench's own run (sized for 2.5 to 6.5 GHz, which holds every band the
search visits), and interpolates the VTUNE that gives 4.0 GHz (N = 16).
The slope between the two points is Kvco. Icp comes from the pump bench's `currents` at that VTUNE, and the
filter's transimpedance from an AC run of the filter with the monitor, the V-to-I and the pump as its loads.
The integral runs from 1 to 125 MHz: jitter = sqrt(2 * integral of L(f)) / (2 pi f0).

## Sources and their transfers

| Source | Measured as | Shaped by |
|---|---|---|
| Ring devices | ISF of a ring node from 24 charge kicks and of VRING from 12 (fitted with the threefold symmetry of a node that feeds every stage), in one transient; each device's noise current into P0 by .noise at 24 places of the cycle with the ring's nodes held | 1 / (1 + G) |
| V-to-I | its output noise current into VRING, held at its mean; frequency per amp from the mean of the VRING ISF | 1 / (1 + G) |
| Band units' nodes (X0 to X14) | each node's noise voltage from .noise with the ring held at one place; frequency per volt of each node from one run with every node held by a source | 1 / (1 + G) |
| R1, R3, every monitor resistor, filter switches | noise voltage at VTUNE with the pump as the filter's load | Kvco / (jf (1 + G)) |
| Pump devices, bias core | output current in UP and in DN, at the offsets and at 15 harmonics of 500 MHz, folded by the UP window | Z(f) Kvco / (jf (1 + G)) |
| Reference buffer | each inverter's noise current at its crossing, times its delay over its drive current | N G / (1 + G), as timing |
| Detector, from R and V to PD | the same for each gate on the path of each edge of R and V (see below) | N G / (1 + G), as timing |
| Divider, CK0 to V | the same for div_out's retiming flop, NOR and driver | N G / (1 + G), as timing |
| CK0's receiver | the same, for the rising edge of CK0 that clocks V | N G / (1 + G), as timing |
| CK1's receiver and output buffer | the same, for the edges that make CLKOUT rise | none |

For a ring node, white noise weighs in with the cycle mean of h^2 S and flicker with the square of the cycle
mean of h sqrt(S), where h is the phase step per coulomb and S the device's density at that place. The
three ring nodes are taken as identical, so the devices that drive P0 are counted three times. A PMOS of
the ring takes its noise current out of VRING and puts it into P0, so it meets the difference of the two
ISFs. The VRING ISF's mean, read as Hz per amp, is printed beside Kvco over the V-to-I's gm as a check.

Each band unit is a varactor between the three phases and its own node X, which its drive holds at VSS
(unit in) or VDD (unit out) through a long limiter, with 0.8 pF on the node. At DC the limiter sits in
deep triode and carries only leakage, so its thermal noise, filtered by the 0.8 pF, is the node's noise
(26 nV/rtHz at 1 MHz at tt, falling as 1/f above a pole near 200 kHz). A slow change of X moves the unit's
capacitance, and so the frequency. That is a parametric path, which .noise at a held place of the cycle
does not see, so the units get a term of their own. One transient holds every unit node with a source at
its operating level, then moves the units that are in by +10 mV and -10 mV together, then the units that
are out, six cycles a level. The units of one group sit at one level and are the same device in different
widths, so each unit's gain is its group's gain shared by fins. A device of one unit adds in power over the
units, and a device shared by all of them (the limiters' reference) adds in amplitude, taken in phase. At
tt the eight units that are in give 6.02 GHz/V together, 0.92 GHz/V for unit 7, where the glide bench's
f(X) table for unit 7 gives about 1 GHz/V near 0 V. The units that are out give under 0.01 GHz/V. The
drive's noise that reaches the phases directly, through the varactor's own capacitance, is in the ring
term, since the unit nodes stay free in every .noise run.

The pump runs in UP and DN alternately at 500 MHz in lock. Noise at baseband from a device seen in one
state counts by its mean amplitude over the cycle, and noise near each harmonic folds down by the square of
the UP window's Fourier coefficient. A device seen in both states reaches the output through the shared
bias, which raises UP and DN together, so its two paths are taken with opposite signs. At equal UP and DN
times the slow noise of the bias core then cancels.

## Edge paths

Every timing term uses the same first-order model of a switching stage. A slow noise current i into the
net that a stage drives moves its edge by i times the stage's delay over the current that drives the net
at its crossing, and white noise is integrated over one delay. We get the drive current and the noise from
.noise on the stage's own devices, with the net held at mid-swing and every net the stage reads held where
the transient had it when the net crossed. A gate with several inputs is therefore biased as it is on that
edge, with its other inputs at their rails or wherever they happen to be.

In lock PD rises on every edge of R and falls on every edge of V, and each edge reaches PD through its own
gates. The bench names each path by the nets its stages drive (ref_buffer has an rb of its own):

| Edge | Reference buffer or CK0 receiver | Divider (div_out) | Detector |
|---|---|---|---|
| R rises | ra, rb, rc, R | | hc, H, pn, PD |
| R falls | ra, rb, rc, R | | rb, ha, H, pn, PD |
| V rises | b, CK0 | r_y, vr, vpre, V | vb, hd, H, pn, PD |
| V falls | b, CK0 | vr, vpre, V | he, H, pn, PD |

R's rising edge reaches hc directly, so the detector's own rb inverter is only on R's falling edge, and vb
only on V's rising edge. Both inverters used to be counted on both edges. The paths were found from the
transients below by walking back from each PD edge to the input that crossed last, leaving out PDB and
pt, which cross with PD through the pass gate. The bench checks them on every run. A stage must read the net before it, and each net must cross no more than 100 ps after
the one before, or the bench stops.

A stage is found by its net and not by its devices. The bench flattens the netlists of the detector, the
divider and the receiver with every gate instance expanded at its own sizes (nfn and nfp), and takes as
the stage every transistor and resistor that can be reached from the net through channels and through nets
that no gate reads, such as a stack's inner nodes. PD's stage, for example, holds the driver from pn and
the weak inverter from PDB, and H's stage holds the NAND5 and the pass gate to pt. A redraw into gate cells
keeps the paths working as long as the gates' output nets keep their names.

The loop compares the mean of R's two edges with the mean of V's two. A stage on one edge therefore counts
with half its timing, and a stage on both edges (pn, PD and CK0's receiver) counts with all of it, since a
slow current moves both edges alike. Stages on different edges are taken as independent. H falls through
the same five-high NMOS stack on both of V's edges, so that stack's flicker may be up to 1.4 times low.

The div23 chain and div_out's toggle are on no path. At even N both edges of V leave the retiming flop VR
on a rising edge of CK0, so the chain's edges only have to meet VR's setup time, and their noise never
reaches V. At odd N, V's falling edge comes from the half-cycle stage on CK0's falling edge. The bench runs
N = 16 only.

The edges come from three transients. The reference buffer and the detector run with REF and V from 500 Ohm
sources, V a quarter period ahead of R and RSTB released before the first edge, so the detector runs the
forward sequence from state 5 (2.3 reference periods). The divider runs at N = 16, clocked at f0 through a
receiver fed by a sine, with V loading the detector (two V periods after 1.5 ns). CK0's receiver is taken
from the kick transient, where the ring drives it and CK0 carries 1.5 fF for the divider.

## What the estimate leaves out

The edge model is good to a factor of about two. Each of the timing terms is under 0.15 ps at tt, ss and
ff, so that error does not move the total. Supply and substrate noise are not modelled, since every supply
is ideal. V reaches the detector's transient from a 500 Ohm source and not from the divider, so the first
detector gates on V's path see a bench edge.

## Results

From `signoff sim signoff/vesra.toml noise --corner C` on the schematic netlists, tt at commit 4f62918 and
ss and ff at commit 0740ce3 (the same bench, with tests added), one run at a time on a machine shared with
other work. Jitter is in ps rms from 1 to 125 MHz, and every figure is an estimate as described above.

| | tt | ss | ff |
|---|---|---|---|
| Band, VTUNE (V) | 7, 0.3425 | 11, 0.3174 | 4, 0.3705 |
| Kvco (GHz/V), Icp (uA) | 4.235, 16.55 | 4.146, 13.31 | 4.333, 21.36 |
| Free-running L(1 MHz), dBc/Hz: ring, V-to-I, band units | -90.2, -83.9, -88.0 | -87.1, -82.6, -95.1 | -92.6, -85.6, -82.8 |
| V-to-I | 1.60 | 2.08 | 1.18 |
| R3 | 0.98 | 1.27 | 0.76 |
| Ring, thermal | 0.94 | 1.44 | 0.67 |
| R1 | 0.52 | 0.66 | 0.41 |
| Pump | 0.36 | 0.40 | 0.33 |
| Band units | 0.32 | 0.16 | 0.54 |
| Detector, R and V to PD | 0.088 | 0.143 | 0.057 |
| Ring, flicker | 0.086 | 0.113 | 0.073 |
| Divider, CK0 to V | 0.073 | 0.088 | 0.064 |
| CK1's receiver and output buffer | 0.063 | 0.089 | 0.039 |
| CK0's receiver | 0.053 | 0.070 | 0.035 |
| Reference buffer | 0.028 | 0.040 | 0.020 |
| Bias into pump | 0.027 | 0.009 | 0.021 |
| **Total** | **2.227** | **2.947** | **1.735** |
| CPU time of the bench (s of one core) | 213 | 187 | 227 |

The detector, the divider and CK0's receiver together give 0.125 ps at tt, 0.182 ps at ss and 0.093 ps at
ff, which adds under 0.01 ps to each total in power. At tt the largest detector stages are pn on R's edges
and H rising from hc and from ha (0.030 to 0.034 ps each), and the largest divider stage is vpre rising on
V's falling edge (0.062 ps), whose drive is only 9 uA because VF floats up to 0.31 V at even N (see the
note "Divider: VF floats up at even N"). Without that, the divider's stages give 0.011 to 0.020 ps each.

The four crossings were run once outside CI at commit 33ff6ba, before the detector, divider and CK0 receiver
were counted (`--at temp=-40`, `--at temp=125 --at vdd=0.665`, and `--at rfac=0.8 --at cfac=0.8` and
`--at rfac=1.2 --at cfac=1.2`). The row below "Output path" then held the reference buffer with both of the
detector's input inverters on both edges. At that commit tt, ss and ff gave 2.22, 2.95 and 1.73 ps.

| | ss, -40 C | ff, 125 C, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|
| Band, VTUNE (V) | 10, 0.318 | 8, 0.311 | 11, 0.324 | 4, 0.370 |
| Kvco (GHz/V), Icp (uA) | 3.53, 13.7 | 4.16, 20.2 | 4.25, 19.0 | 4.27, 14.0 |
| Crossover (MHz), margin (deg), from the measured filter | 5.18, 67.1 | 6.19, 67.0 | 5.90, 66.9 | 6.31, 65.5 |
| Free-running L(1 MHz), dBc/Hz: ring, V-to-I, band units | -89.6, -81.5, -92.9 | -88.5, -85.0, -84.8 | -86.9, -82.4, -91.4 | -92.7, -86.0, -85.6 |
| V-to-I | 2.30 | 1.53 | 2.01 | 1.25 |
| R3 | 0.87 | 1.00 | 1.04 | 0.96 |
| Ring, thermal | 1.12 | 1.14 | 1.40 | 0.72 |
| R1 | 0.46 | 0.53 | 0.55 | 0.50 |
| Pump | 0.34 | 0.36 | 0.33 | 0.41 |
| Band units | 0.23 | 0.43 | 0.21 | 0.45 |
| Ring, flicker | 0.12 | 0.07 | 0.11 | 0.08 |
| Output path | 0.08 | 0.07 | 0.09 | 0.05 |
| Reference path and detector inputs | 0.04 | 0.04 | 0.06 | 0.03 |
| Bias into pump | 0.03 | 0.01 | 0.01 | 0.03 |
| **Total** | **2.78** | **2.29** | **2.75** | **1.91** |
| CPU time of the bench (s of one core) | 172 | 176 | 169 | 181 |

The crossing runs were made two at a time on a machine shared with other work. The monitor's resistors and
the other devices seen at VTUNE give under 0.02 ps everywhere.

The row is met everywhere, with the least margin at ss (2.95 ps), and tt meets the 3 ps stretch goal with
2.23 ps. At 98d70bf, before the V-to-I's mirror was brought near 1:1 and R3 halved, ss gave 4.128 ps
(V-to-I 3.34, R3 1.80, ring 1.41). The V-to-I still leads in the slow cases. Its noise into VRING is 11.7
pA/rtHz at 1 MHz at ss (14.8 at tt, 19.0 at ff), and the ring's frequency per VRING current is larger there
(9.2 MHz/uA at ss against 6.1 at tt). At 1 MHz the floor device gives 44 to 56 % of the V-to-I's noise
power, most of it flicker, and at 30 MHz MSOURCE leads with 47 or 48 %, all of it thermal. MSOURCE carries
the ring's current at the gm/Id that the 0.19 V across it at ss allows, so the next cut would have to come
from the ring's own current. R3 and the ring's thermal noise come next, at 0.9 to 1.4 ps each.

The band units give 0.16 to 0.54 ps. They weigh most at ff, where band 4 leaves eleven units in and the
nodes' noise is largest (38 nV/rtHz at 1 MHz). Their free-running noise falls as 1/f^4 above the nodes'
pole, so the loop removes most of it, and what is left sits near the crossover.
