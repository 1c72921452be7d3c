# band_slice

The slice drives one band unit's capacitor node X. It is described with the ring in the note on the ring
(section Band drive), which also has its port table, its sizing and the ring's measured figures. The ring
places it fifteen times, one per BAND_T line.

An inverter buffers BAND, and its output gates a CMOS switch pair (MDRVP, MDRVN) that sits between two
long limiters (MLIMP on PB, MLIMN on NB). X therefore follows BAND, and ramps at the limiter current into
CRAMP (0.8 pF). The switches are 2 fins at the minimum length, well below the limiters in resistance, so
the limiters alone set the slope.

## Operating point at tt

From the DC run of the ring under build/op (netlists of commit 21a7318), band 9, VRING held at 0 V:

| Quantity | Value |
|---|---|
| X with BAND high (unit out) | 0.698 V |
| X with BAND low (unit in) | 0.04 mV |
| NB, PB | 0.306 V, 0.395 V |
| I(MLIMP) with X held at 0.35 V | 39 nA |
| I(MLIMN) with X held at 0.35 V | 36 nA |

## Measured figures

The glide bench measures the slice through the ring (glide_time, CI run at commit 5ee15f1, schematic):
4.153 us at tt, 8.187 us at ss and 1.933 us at ff, each the shortest over the corner's temperatures. The
node holds within 3.4 mV of VSS at 125 C, where leakage is largest, which is 1.3 % of a band step.
Transients that start with a band edge stopped with "timestep too small" as the slice's buffer switched, so
the glide bench starts with the new code already applied and X at its old level.
