# ring

The oscillator is a three-stage inverter ring fed from VRING, the current that v2i delivers. Each stage is a
96-fin RVT pair at twice the minimum length (l = 40n), with its PMOS source and body on VRING. The frequency
is set by that current and by the load on the three phases. A fixed MOS load (MFIXED0 to MFIXED2) sits on
every phase and sets the top band, and fifteen band units add load below it. Each unit is three SLVT MOS
capacitors, one per phase, with the gate on the phase and source and drain tied to the unit's own node X,
plus a band_slice that drives X. With X at VSS a capacitor is in inversion whenever its phase is a threshold
above X, so the unit is in. With X near VDD it adds almost nothing. This note also covers band_slice.

The band code is a thermometer code. Band b drives BAND_T_0 to BAND_T_(b-1) high, and a high BAND_T_k takes
unit k out, so band 0 (every unit in) is the slowest and band 15 (every unit out) the fastest. The units run
from 52 fins (unit 0) down to 21 fins (unit 14), about 6.6 % of frequency apart, so every step is about one
band width.

## Band drive

A band change must glide over microseconds, since a sudden step of 6 to 10 % would slip cycles while the
loop is locked. Each slice buffers its BAND_T line and drives X through a 1-fin, 400 nm limiter on each
side into its own 0.8 pF capacitor (CRAMP), so X ramps at a constant current. Over the first 0.3 V of X the
frequency moves almost linearly, so the glide is close to a straight line in frequency. A rising step
(unit going out) starts at once. A falling step first waits while X comes down from VDD to about 0.35 V,
and the controller's hold-off covers that wait.

The limiters mirror one reference. MREF (1 fin, 1 um, gate on VSS) feeds the 32-fin NB diode, MPBMIRROR
copies it into the 32-fin PB diode, and each limiter is 1/32 of its diode. Every unit has its own limiters,
so no unit shares charge with another. BAND_FAST opens both diodes (MNBCUT, MPBCUT) and pulls NB to VDD and
PB to VSS, which turns every limiter fully on for the band search.

Once a unit's node is down, a hold in its slice ties it to VSS through a few kOhm, because the limiter alone
left the node as a slow second tuning input in lock. The note on band_slice describes the hold.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VRING | inout | ring supply, fed by v2i's MSOURCE |
| BAND_T_14 to BAND_T_0 | in | thermometer band code, high takes the unit out |
| BAND_FAST | in | high turns every limiter fully on |
| P0, P1, P2 | out | ring phases, each to a ring_receiver |

The port order above is the order of the subcircuit line, which spice/vco.spice places by position.

### band_slice

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| NB, PB | in | limiter bias from the ring's mirror |
| BAND | in | one BAND_T line |
| X | inout | the unit's capacitor node, follows BAND |

## Sizing

| Device | Size | Reason |
|---|---|---|
| MRINGP0-2, MRINGN0-2 | 96 fins, l 40n | flicker sets the ring's noise, so twice the minimum length |
| MFIXED0-2 | SLVT, 100 fins, l 100n | sets band 15, cut from 130 fins to lift the top band about 6 % |
| MUNITk_0-2 | SLVT, 52 to 21 fins, l 100n | SLVT at 100 nm turns on early in the 0.5 V swing and holds more charge per fin |
| MDECAP | SLVT, 200 fins, l 100n | about 25 fF on VRING |
| MREF | 1 fin, l 1u | reference current with its gate on a rail |
| MLIMP, MLIMN (slice) | 1 fin, l 400n | 1/32 of the diodes, tens of nA into 0.8 pF |
| CRAMP (slice) | 0.8 pF | ramp of about 2 us over 0.25 V at ff |
| MHOLD, MSENSE, MHOLDLIM, CHOLD (slice) | see band_slice | hold of a unit that is in |

## Operating point at tt

From a deck of our own under build/op on the netlists of commit 21a7318: a 6 ns transient of v2i, ring,
receivers and buffers at band 9 with VTUNE at 0.35 V (VMID), averaged over the last 3 ns, and a DC run of
the ring with VRING held at 0 V for the band drive.

| Quantity | Value |
|---|---|
| Frequency | 4.52 GHz |
| VRING, mean | 0.512 V |
| Ring current, mean | 387 uA |
| P0 swing | 0 to 0.521 V |
| I(MREF), I(MPBDIODE) | 1.09 uA, 1.17 uA |
| NB, PB | 0.306 V, 0.395 V |
| X of a unit that is out, in | 0.698 V, 0.04 mV |
| Limiter current of one unit, X held at 0.35 V | 39 nA up, 36 nA down |

The reference runs near 1.1 uA at tt, so each limiter carries 36 to 39 nA rather than the 40 to 80 nA that
its sizing aimed at. The glide times below are measured with this current.

## Measured figures

vco bench at tt on the schematic, run once before the redraw (commit 023cf1b) and once after (21a7318),
with the same result:

| Figure | Value |
|---|---|
| fmin (band 0, window's lower edge) | 2.3772 GHz |
| fmax (band 15, window's upper edge) | 6.9599 GHz |
| Least overlap of adjacent bands | 15.248 % |
| Least band span | 22.627 % |
| Largest band step | 6.402 % |
| Gain, band 0 (low edge, middle, high edge) | 2.547, 2.800, 2.567 GHz/V |
| Gain, band 8 | 4.144, 4.571, 4.193 GHz/V |
| Gain, band 15 | 6.270, 6.917, 6.357 GHz/V |
| Received duty on CK0 | 50.85 to 54.81 % |

From the CI run at commit 5ee15f1 (schematic):

| Row | tt | ss | ff |
|---|---|---|---|
| range_low | 2.377 GHz | 2.049 GHz | 2.714 GHz |
| range_high | 6.96 GHz | 5.386 GHz | 9.017 GHz |
| band_overlap | 15.25 % | 13.62 % | 16.85 % |
| glide_time (shortest over temperature) | 4.153 us | 8.187 us | 1.933 us |

The tightest range margins are band 0 at ff (9 % under 3.0 GHz) and band 15 at ss (8 % over 5.0 GHz). The
glide spreads about seven times from ff at -40 C to ss at 125 C, because the reference has its gate on a
rail and CRAMP follows cfac. With BAND_FAST high a band step takes about 45 ns at ff, 96 ns at tt and
196 ns at ss, so a new band should settle for about 0.5 us before the search counts.

## Simulating the ring

- A three-stage ring can sit at its balance point. The benches ramp VDD from 0 V and hold P1 at 0.3 V for
  the operating point, and add `.option rshunt=1e9` so that cold unit nodes do not leave the matrix
  singular.
- A unit node moves over microseconds and its slice's HOLD charges after it, so every transient that starts
  from a supply ramp sets the X and HOLD nodes with `.ic` where the band code holds them
  (`benches.vco.bank_levels`). The noise bench solves a deck with
  the X nodes held first and uses that solution as a `.nodeset`.
- The benches probe X0 to X14 and P0 to P2 by name, and the noise bench names MRINGN2 and MUNIT4_0, so
  these names must stay.
- The ring has 22 ports, and xschem continues the subcircuit line on a `*+` line, which the netlist script
  joins.
