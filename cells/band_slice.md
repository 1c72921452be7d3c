# band_slice

The slice drives one band unit's capacitor node X. It is described with the ring in the note on the ring
(section Band drive), which also has its port table and the ring's measured figures. The ring places it
fifteen times, one per BAND_T line.

An inverter buffers BAND, and its output gates a CMOS switch pair (MDRVP, MDRVN) that sits between two
long limiters (MLIMP on PB, MLIMN on NB). X therefore follows BAND, and ramps at the limiter current into
CRAMP (0.8 pF). The switches are well below the limiters in resistance, so the limiters alone set the
slope.

## Hold

Once a unit is in, X must stay at VSS. The limiter alone holds it only through its own triode resistance,
about 1 MOhm at tt, so X settles over microseconds and is moved by the ring, and a unit that is in moves the
frequency by about 0.9 MHz for every mV on its node. The slice therefore has a hold that takes over once
the glide is done:

- MSENSE, an LVT device with its gate on X, keeps HOLD low while X is high.
- When X falls below about 0.13 V (tt), MHOLDLIM charges CHOLD (0.3 pF) from PB, so HOLD ramps at a
  limiter-sized current.
- MHOLD sits beside MLIMN, so with HOLD high it ties SINK to VSS, and X goes to VSS through MDRVN.

HOLD rises much more slowly than X falls, so MHOLD takes over gradually in the glide's last tens of mV, and
X never moves faster than its own ramp. Because HOLD charges from PB, this timing follows the glide over
corners, and BAND_FAST (which pulls PB to VSS) speeds the hold up as it does the glide.

When BAND goes high, MDRVN turns off and cuts MHOLD away from X at once, so a rising step starts as
before. HOLD then stays high until X has risen past the sense level. A falling step ordered before that
(within a few microseconds of a rising one) finds the hold already on and pulls X down quickly. The
controller's hold-off of 32.8 us between tracking steps keeps that from happening in lock, and in the
band search BAND_FAST is high anyway.

## Sizing

| Device | Size | Reason |
|---|---|---|
| MINVP, MINVN | 1 fin, l 20n | minimum inverter on BAND |
| MLIMP, MLIMN | 1 fin, l 400n | 1/32 of the ring's PB and NB diodes, tens of nA into 0.8 pF |
| MDRVP | 2 fins, l 20n | switch, well below MLIMP in resistance |
| MDRVN | 4 fins, l 20n | switch, and in series with MHOLD in lock |
| CRAMP | 0.8 pF | ramp of about 2 us over 0.25 V at ff |
| MHOLD | 4 fins, l 20n | with MDRVN about 3 kOhm from X to VSS |
| MSENSE | LVT, 1 fin, l 20n | lets HOLD rise only below about 0.13 V of X |
| MHOLDLIM | 1 fin, l 1u | about 16 nA at tt, under half of MLIMP's, so HOLD lags the X ramp |
| CHOLD | 0.3 pF | with MHOLDLIM, the hold engages after the glide's tail at every corner |

The hold resistance puts the node's pole near 70 MHz at tt, well above the loop bandwidth. A weaker hold
would put the pole near the loop bandwidth, where the node's thermal noise reaches the output most.

## Operating point at tt

From a DC run of the ring with VRING held at 0 V, band 9, on the netlists of commit 9119307:

| Quantity | Value |
|---|---|
| X with BAND high (unit out) | 0.690 V |
| X with BAND low (unit in) | 0.00 mV |
| HOLD, unit out and in | 0.09 mV, 0.694 V |
| NB, PB | 0.306 V, 0.395 V |
| I(MLIMP) with X held at 0.35 V | 35 nA |
| I(MLIMN) with X held at 0.35 V | 41 nA |
| X to VSS, unit in | 2.92 kOhm |

## Measured figures

See the note "Band unit nodes as a slow tuning input" for the glide, hold and noise figures before and
after the hold, at every corner.

Transients that start with a band edge stopped with "timestep too small" as the slice's buffer switched, so
the glide bench starts with the new code already applied and X at its old level. Every bench that starts
from a supply ramp sets X and HOLD with `.ic` where the band code holds them (`benches.vco.bank_levels`),
because HOLD would otherwise take microseconds to charge.
