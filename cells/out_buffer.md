# out_buffer

Four inverters in a taper of two take CK1 from its receiver to CLKOUT, which drives 20 fF at up to 5 GHz.
The first stage is sized like a TSPC clock pin, so CK1 sees the same load as CK0 sees from the divider.
A second copy sits on CK2 with its own 20 fF as a dummy load.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| IN | in | CK1 from a ring_receiver |
| CLKOUT | out | clock output, 20 fF |

## Sizing

| Stage | Fins (PMOS and NMOS) | Reason |
|---|---|---|
| MBUFP0, MBUFN0 | 4 | input near a TSPC clock pin |
| MBUFP1, MBUFN1 | 8 | taper 2 |
| MBUFP2, MBUFN2 | 16 | taper 2 |
| MBUFP3, MBUFN3 | 32 | drives 20 fF at 5 GHz |

The noise bench probes N1, N2 and N3 by name, so the three labels must stay.

The dummy copy must drive its 20 fF. Left open, its last stage switched in about a picosecond, and
oscillator runs with a longest step of 2 ps or more stopped with "timestep too small".

## Operating point at tt

From the runs under build/op on the netlists of commit 21a7318:

| Condition | State | I(VDD) |
|---|---|---|
| IN low (DC) | N1 and N3 high, N2 and CLKOUT low | 1.2 nA |
| CK1 of the running ring, band 9, VTUNE 0.35 V, 4.52 GHz | switching, 20 fF on CLKOUT | 91.9 uA mean |

## Measured figures

At tt in band 9 with VTUNE at 0.32 V (4.00 GHz) CLKOUT is high for 53.4 % of the period against the
50 +- 3 % it must hold, and at 5.0 GHz (band 11, 0.37 V) for 52.6 %. These were measured before the last
V-to-I and bank changes. The error comes from the ring waveform through the receiver (see the note on
ring_receiver), since the buffer itself only follows CK1, which was at 53.5 % and 52.7 % in those runs.
This is open.
