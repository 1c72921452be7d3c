# Jitter estimate

The jitter row is judged on an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise bench (`benches/noise.py`, with the arithmetic in `model/noise.py`) measures
sensitivities and device noise densities on the schematic at the corner, and the model shapes each source
through the closed loop and integrates the sum. The kit's model cards have no noise section, so every
density comes from BSIM-CMG's default flicker and thermal parameters (NOIA = 6.25e39). A transient without
noise sources is never used as a jitter figure.

## Lock point

The bench picks the band as the controller would, by the count at VMID, measures the oscillator at VMID
and 50 mV beside it with the vco bench's own run, and interpolates the VTUNE that gives 4.0 GHz (N = 16).
The slope between the two points is Kvco. Icp comes from the pump bench's `currents` at that VTUNE, and the
filter's transimpedance from an AC run of the filter with the monitor, the V-to-I and the pump as its loads.
The integral runs from 1 to 125 MHz: jitter = sqrt(2 * integral of L(f)) / (2 pi f0).

## Sources and their transfers

| Source | Measured as | Shaped by |
|---|---|---|
| Ring devices | ISF of a ring node from 24 charge kicks and of VRING from 12 (fitted with the threefold symmetry of a node that feeds every stage), in one transient; each device's noise current into P0 by .noise at 24 places of the cycle with the ring's nodes held | 1 / (1 + G) |
| V-to-I | its output noise current into VRING, held at its mean; frequency per amp from the mean of the VRING ISF | 1 / (1 + G) |
| R1, R3, every monitor resistor, filter switches | noise voltage at VTUNE with the pump as the filter's load | Kvco / (jf (1 + G)) |
| Pump devices, bias core | output current in UP and in DN, at the offsets and at 15 harmonics of 500 MHz, folded by the UP window | Z(f) Kvco / (jf (1 + G)) |
| Reference buffer, detector inputs | each inverter's noise current at its crossing, times its delay over its drive current | N G / (1 + G), as timing |
| Receiver and output buffer | the same, for the edges that make CLKOUT rise | none |

For a ring node, white noise weighs in with the cycle mean of h^2 S and flicker with the square of the cycle
mean of h sqrt(S), where h is the phase step per coulomb and S the device's density at that place. The
three ring nodes are taken as identical, so the devices that drive P0 are counted three times. A PMOS of
the ring takes its noise current out of VRING and puts it into P0, so it meets the difference of the two
ISFs. The VRING ISF's mean, read as Hz per amp, is printed beside Kvco over the V-to-I's gm as a check.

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

From `signoff sim signoff/vesra.toml noise` at commit 0e5412a, on the schematic netlists. Jitter is in ps
rms from 1 to 125 MHz; every figure is an estimate as described above. The two crossings were run once
outside CI (`--at temp=-40`, and `--at temp=125 --at vdd=0.665`).

| | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V |
|---|---|---|---|---|---|
| Band, VTUNE (V) | 9, 0.319 | 11, 0.321 | 7, 0.346 | 11, 0.312 | 9, 0.344 |
| Kvco (GHz/V), Icp (uA) | 4.69, 15.8 | 3.88, 16.2 | 5.04, 16.1 | 5.29, 9.8 | 3.40, 25.1 |
| Crossover (MHz), margin (deg), from the measured filter | 6.94, 68.7 | 6.81, 65.7 | 6.26, 69.1 | 5.78, 67.3 | 6.41, 69.4 |
| Free-running ring L(1 MHz), dBc/Hz | -89.5 | -87.0 | -92.2 | | |
| V-to-I | 1.91 | 2.09 | 1.68 | 2.78 | 1.50 |
| R3 | 1.60 | 1.71 | 1.40 | 1.92 | 1.22 |
| Ring, thermal | 0.97 | 1.35 | 0.72 | 1.11 | 1.14 |
| R1 | 0.56 | 0.58 | 0.51 | 0.67 | 0.43 |
| Pump | 0.38 | 0.36 | 0.37 | 0.43 | 0.29 |
| Ring, flicker | 0.09 | 0.11 | 0.08 | 0.12 | 0.08 |
| Output path | 0.06 | 0.09 | 0.04 | | |
| Bias into pump | 0.04 | 0.08 | 0.05 | | |
| Reference path and detector inputs | 0.04 | 0.06 | 0.03 | | |
| **Total** | **2.76** | **3.10** | **2.39** | **3.65** | **2.31** |
| CPU time of the bench (s of one core) | 181 | 173 | 174 | 195 | 181 |

The V-to-I's flicker noise and R3 lead everywhere, and most of all at ss and -40 C, where the PTAT pump
current (9.8 uA at code 16) lowers the loop gain. R3 (17 kOhm) sits in series with VTUNE, so its noise
reaches the oscillator almost whole up to the R3 C3 pole. A smaller R3 with a larger C3 at the same pole,
or longer devices in the V-to-I, would lower the two largest terms. The tt figure meets the 3 ps stretch
goal. Moving the kicks' places changed the tt total by up to 3 % (2.75 to 2.85 ps over three schedules),
which is the spread to expect from the ISF's sampling.
