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
| Reference buffer, detector inputs | each inverter's noise current at its crossing, times its delay over its drive current | N G / (1 + G), as timing |
| Receiver and output buffer | the same, for the edges that make CLKOUT rise | none |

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

## What the estimate leaves out

The divider's own timing noise is not counted, nor the detector's gates beyond its input inverters. The
edge terms use a first-order model (a slow current i moves an edge by i times the stage delay over its
drive current, and white noise is integrated over one delay), which is good to a factor of about two; at tt
these terms are under 0.1 ps each. Supply and substrate noise are not modelled, since every supply is ideal.

## Results

From `signoff sim signoff/vesra.toml noise` at commit 33ff6ba, on the schematic netlists. Jitter is in ps
rms from 1 to 125 MHz, and every figure is an estimate as described above. The four crossings were run
once outside CI (`--at temp=-40`, `--at temp=125 --at vdd=0.665`, and `--at rfac=0.8 --at cfac=0.8` and
`--at rfac=1.2 --at cfac=1.2`).

| | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|---|---|---|
| Band, VTUNE (V) | 7, 0.343 | 11, 0.317 | 4, 0.370 | 10, 0.318 | 8, 0.311 | 11, 0.324 | 4, 0.370 |
| Kvco (GHz/V), Icp (uA) | 4.24, 16.5 | 4.15, 13.2 | 4.33, 21.3 | 3.53, 13.7 | 4.16, 20.2 | 4.25, 19.0 | 4.27, 14.0 |
| Crossover (MHz), margin (deg), from the measured filter | 6.30, 67.9 | 5.78, 66.4 | 6.82, 67.5 | 5.18, 67.1 | 6.19, 67.0 | 5.90, 66.9 | 6.31, 65.5 |
| Free-running L(1 MHz), dBc/Hz: ring, V-to-I, band units | -90.2, -83.9, -88.0 | -87.1, -82.6, -95.1 | -92.6, -85.6, -82.8 | -89.6, -81.5, -92.9 | -88.5, -85.0, -84.8 | -86.9, -82.4, -91.4 | -92.7, -86.0, -85.6 |
| V-to-I | 1.61 | 2.08 | 1.18 | 2.30 | 1.53 | 2.01 | 1.25 |
| R3 | 0.98 | 1.27 | 0.76 | 0.87 | 1.00 | 1.04 | 0.96 |
| Ring, thermal | 0.94 | 1.44 | 0.67 | 1.12 | 1.14 | 1.40 | 0.72 |
| R1 | 0.52 | 0.66 | 0.41 | 0.46 | 0.53 | 0.55 | 0.50 |
| Pump | 0.36 | 0.40 | 0.33 | 0.34 | 0.36 | 0.33 | 0.41 |
| Band units | 0.32 | 0.16 | 0.54 | 0.23 | 0.43 | 0.21 | 0.45 |
| Ring, flicker | 0.09 | 0.11 | 0.07 | 0.12 | 0.07 | 0.11 | 0.08 |
| Output path | 0.06 | 0.09 | 0.04 | 0.08 | 0.07 | 0.09 | 0.05 |
| Reference path and detector inputs | 0.04 | 0.06 | 0.03 | 0.04 | 0.04 | 0.06 | 0.03 |
| Bias into pump | 0.03 | 0.01 | 0.02 | 0.03 | 0.01 | 0.01 | 0.03 |
| **Total** | **2.22** | **2.95** | **1.73** | **2.78** | **2.29** | **2.75** | **1.91** |
| CPU time of the bench (s of one core) | 173 | 161 | 175 | 172 | 176 | 169 | 181 |

The runs were made two at a time on a machine shared with other work. The monitor's resistors and the other
devices seen at VTUNE give under 0.02 ps everywhere.

The row is met everywhere, with the least margin at ss (2.95 ps), and tt meets the 3 ps stretch goal with
2.22 ps. At 98d70bf, before the V-to-I's mirror was brought near 1:1 and R3 halved, ss gave 4.128 ps
(V-to-I 3.34, R3 1.80, ring 1.41). The V-to-I still leads in the slow cases. Its noise into VRING is 11.7
pA/rtHz at 1 MHz at ss (14.8 at tt, 19.0 at ff), and the ring's frequency per VRING current is larger there
(9.2 MHz/uA at ss against 6.1 at tt). At 1 MHz the floor device gives 44 to 56 % of the V-to-I's noise
power, most of it flicker, and at 30 MHz MSOURCE leads with 47 or 48 %, all of it thermal. MSOURCE carries
the ring's current at the gm/Id that the 0.19 V across it at ss allows, so the next cut would have to come
from the ring's own current. R3 and the ring's thermal noise come next, at 0.9 to 1.4 ps each.

The band units give 0.16 to 0.54 ps. They weigh most at ff, where band 4 leaves eleven units in and the
nodes' noise is largest (38 nV/rtHz at 1 MHz). Their free-running noise falls as 1/f^4 above the nodes'
pole, so the loop removes most of it, and what is left sits near the crossover.
