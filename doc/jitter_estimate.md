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
| Ring devices | ISF of a ring node from 24 charge kicks and of VRING from 8, in one transient; each device's noise current into P0 by .noise at 24 places of the cycle with the ring's nodes held | 1 / (1 + G) |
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
