# Band unit nodes as a slow tuning input

A band unit that is in has its node X at VSS, and the unit's three capacitors then load the ring in
proportion to how far each phase rises above X. The slice held that node only through its limiter
(MLIMN, 1 fin at 400 nm with its gate on NB), which near VSS sits in deep triode at nearly 1 MOhm at tt.
With CRAMP that is a time constant of about 0.6 us, so X starts from wherever the supply ramp or a glide
left it and drifts toward a level set by the ring's own pull on the node, while every mV on the engaged
units' nodes moves the frequency by several MHz. The loop sees that as a frequency ramp at constant
VTUNE, which the phase-domain model does not have, and the gap to the model grew with the number of units
that are in.

## Cause, measured

We ran the vco bench's deck (`benches.vco.deck`, schematic, netlists of commit 26f4aed) in band 0 (every
unit in) and band 15 (every unit out) with VTUNE at 0.35 V, stepped to 0.40 V at 300 ns, to 900 ns. The
frequency of CK0 was taken over 10 ns windows. In the what-if runs every X was held at its rail by an
ideal source, as a probe only.

| Corner | Band | X | Drift, 55 to 295 ns | Drift, 325 to 885 ns | X0 at 55, 325, 885 ns | CPU |
|---|---|---|---|---|---|---|
| tt | 0 | limiter only | -9.70 MHz | -8.46 MHz | +3.54, +1.45, -0.35 mV | 417 s |
| tt | 0 | held (what-if) | +0.01 MHz | +0.02 MHz | 0 | 418 s |
| tt | 15 | limiter only | 0.00 MHz | 0.00 MHz | 697 to 694 mV | 1055 s |
| ff | 0 | limiter only | -24.47 MHz | -16.04 MHz | +6.16, +2.18, -0.51 mV | 456 s |
| ff | 0 | held (what-if) | -0.40 MHz | +0.13 MHz | 0 | 462 s |
| ff | 15 | limiter only | -0.03 MHz | -0.05 MHz | 732 to 730 mV | 1126 s |

X14 moved about 0.4 times as far as X0. VRING stayed within 0.1 mV after each VTUNE level had settled, so
the drift came from the bank and not from the V-to-I. At tt the frequency moved 4.7 MHz for every mV of
X0 (6.0 MHz at ff), against 2.8 MHz per mV of VTUNE in band 0. A unit that is out does nothing, because
its capacitors barely turn on with X near VDD.

The other figures carried the same error. The vco bench's range runs last a few nanoseconds from the
supply ramp, when every engaged node still sat some mV above VSS, so band 0 read fast (fmin 2.7138 GHz at
ff before and 2.6776 GHz with the hold, in the results below). At 125 C the limiter left the nodes 3.2 to 3.5 mV above VSS
for good, from leakage.

## Where the hold may engage

The glide bench's f(X) for unit 7 at tt (27 C, commit 26f4aed) is, in GHz:

| X (V) | 0 | 0.04 | 0.08 | 0.12 | 0.16 | 0.20 | 0.24 | 0.28 | 0.32 | 0.36 | 0.42 | 0.70 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f | 4.0296 | 4.0668 | 4.1038 | 4.1395 | 4.1728 | 4.2029 | 4.2281 | 4.2474 | 4.2599 | 4.2659 | 4.2681 | 4.2683 |

The slope is at its steepest, 0.93 MHz per mV, right at VSS, and the capacitance stops changing only
above about 0.4 V. So there is no level near VSS where a hold could snap X without moving the frequency,
and a hold that switches on at a threshold would step the frequency by the slope times the remaining
voltage. The hold has to take over gradually instead, in the last tens of mV of the glide, and no faster
than the glide itself moves X.

## The hold

Each slice now has a hold beside MLIMN, described in the note on band_slice:

- MSENSE (LVT, gate on X) keeps HOLD low while X is above about 0.13 V at tt (0.05 V at ss 125 C,
  0.18 V at ff -40 C).
- Below that, MHOLDLIM (1 fin, 1 um, gate on PB) charges CHOLD (0.3 pF) at about 16 nA at tt.
- MHOLD (4 fins) ties MLIMN's drain to VSS as HOLD rises, and MDRVN went from 2 to 4 fins, so X sees
  2.9 kOhm to VSS at tt (2.1 kOhm at ff -40 C, 4.4 kOhm at ss 125 C).

HOLD charges from PB as the limiters do, so its delay follows the glide over corners, and BAND_FAST speeds
it up with the glide. MDRVN cuts MHOLD off as soon as BAND goes high, so a rising step is unchanged.

In the drive deck of the glide bench (unit 7, falling step), X never fell faster than the linear part of
its own ramp. The steepest fall below 0.15 V was 0.80 to 0.89 of the ramp's slope at tt, ss and ff at
both temperature ends. A first try with CHOLD at 0.2 pF and a 1-fin MHOLD engaged earlier, and at ff -40 C pulled the last
80 mV down at 1.8 times the ramp's slope, so CHOLD went to 0.3 pF.

The hold's resistance matters for noise as well as drift. The node's thermal noise reaches the output
most when the pole of R and CRAMP sits near the loop bandwidth (8 to 10 MHz). The limiter put it near
0.2 MHz, and a 10 to 20 kOhm hold would have put it right at the bandwidth, so MHOLD and MDRVN are wide
enough to put it near 70 MHz.

## Results

Drift in band 0 with the hold, the same deck as above (netlists of commit 9119307, schematic):

| Corner | Drift, 55 to 295 ns | Drift, 325 to 885 ns | X0 | CPU |
|---|---|---|---|---|
| tt | -0.01 MHz | +0.00 MHz | -0.014 to -0.006 mV | 532 s |
| ff | -0.32 MHz | +0.03 MHz | -0.007 to -0.004 mV | 636 s |

That is the what-if's result (the small drift before the step at ff is there with ideal sources too).

Benches through `signoff sim`, schematic. Before is commit 26f4aed. After is commit 46d22fa for vco and
glide (six periods a level in those benches' own staircases, see below) and commit 9119307 for noise. The
CPU is the bench's own figure. The machine ran other work at the same time, so CPU differences of a tenth
mean little.

| Bench | Corner | Figure | Before | After | CPU before | CPU after |
|---|---|---|---|---|---|---|
| vco | tt | fmin, fmax, overlap | 2.3772 GHz, 6.9599 GHz, 15.248 % | 2.3637 GHz, 6.9599 GHz, 15.000 % | 131 s | 145 s |
| vco | ss | fmin, fmax, overlap | 2.0492 GHz, 5.3865 GHz, 13.616 % | 2.0449 GHz, 5.3862 GHz, 13.411 % | 116 s | 121 s |
| vco | ff | fmin, fmax, overlap | 2.7138 GHz, 9.0167 GHz, 16.850 % | 2.6776 GHz, 9.0167 GHz, 16.631 % | 142 s | 152 s |
| glide | tt | glide_time, hold_low, fast step | 4.1528 us, 3.354 mV, 95.7 ns | 4.1644 us, 0.015 mV, 80.3 ns | 151 s | 165 s |
| glide | ss | glide_time, hold_low, fast step | 8.1871 us, 3.433 mV, 196.2 ns | 8.1936 us, 0.010 mV, 164.1 ns | 114 s | 125 s |
| glide | ff | glide_time, hold_low, fast step | 1.9332 us, 3.192 mV, 45.3 ns | 1.9408 us, 0.020 mV, 34.8 ns | 95 s | 102 s |
| noise | tt | jitter, band units' share | 2.2258 ps, 0.3189 ps | 2.2129 ps, 0.3261 ps | 196 s | 255 s |

The glide bench now also prints hold_ns, the time constant of an engaged node after a 5 mV step off VSS:
2.35 ns at tt, 4.17 ns at ss and 1.37 ns at ff. The same measurement on the old slice (netlists of
commit 26f4aed) gave 627 ns at tt.

The shortest glide is still the rising one, which the hold does not touch, so glide_time barely moved.
The falling glides got shorter by up to 0.9 us at ss 125 C, since the hold finishes the tail that the
limiter took microseconds over. The band units' jitter term rose by 0.007 ps, from the hold's thermal
noise. The bank's free-running L(f) fell from -88.0 to -99.3 dBc/Hz at 1 MHz and rose from -127.8 to
-119.4 dBc/Hz at 10 MHz, as the node's noise moved from below the loop bandwidth to above it. Noise was
run at tt only, with BSIM-CMG's default noise parameters.

The range rows moved because the old figures carried the drift. Band 0 now reads 0.2 to 1.3 % slower,
which widens range_low's margin, and the gain of band 0 at the window's lower edge fell from 3.20 to
3.05 GHz/V at ff. The model and loop benches take their tuning curves from runs as short as these, so
their figures will move by the same order.

## Whole loop at tt, N = 12

The loop bench's deck was run with N = 12 in a scratch copy (band 2, the 30 degree step, schematic,
netlists of commit 46d22fa), once as drawn and once with every X held at its rail by an ideal source as a
what-if. The model is the loop bench's own, started as the bench starts it.

| X | Transistors, peak | Model, peak | At 351 ns, transistors and model | Agreement | CPU |
|---|---|---|---|---|---|
| with the hold | -7.13 deg | -4.08 deg | -0.68, -0.58 deg | 11.77 % | 1801 s |
| held (what-if) | -6.49 deg | -4.18 deg | -0.65, -0.60 deg | 9.55 % | 1682 s |

Both runs still drift by about 0.07 degrees a cycle at the end, above the bench's 0.05 limit, so neither
shows lock by the bench's rule. With the hold the loop is within about 2 points of the what-if. The
remaining gap of about 10 % to the model is there with ideal nodes too, so it comes from another part of
the loop, not from the bank. N = 12 was not run at ff or ss.

## Cost and open points

The hold adds three transistors to each of the 15 slices, 45 in all, about a quarter more devices in the
oscillator alone. The oscillator runs cost about 27 % more CPU for it (the vco bench at tt went from 131
to 166 s, the glide bench from 151 to 187 s, at commit 9119307), and every bench that holds the ring pays
a share, the noise bench 30 % at tt. Counting six periods a level instead of eight in the vco and glide
benches' own staircases moved no range figure by more than 0.03 % at tt, and left those two benches 4 to
11 % over their old CPU.

A falling step ordered while a unit is still rising under the sense level finds its hold on and pulls X
down at once. The controller's hold-off between tracking steps (32.8 us) is far longer than that window.
The hold's delay rests on one limiter-sized device against another, and was not run with mismatch.
