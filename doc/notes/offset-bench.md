# Static offset bench

The XOR-type detector locks where the pump's mean current is zero. With UP and DN currents Iup and Idn and
duties Dv and Dr at the detector's inputs, that point lies at a lead of V over R of

    Tref/4 + (Dv - Dr)·Tref/2 + (Iup - Idn)/(Iup + Idn)·Tref/4 + skew,

where the skew collects the detector's and the reference buffer's unequal delays and the pump's switching
charge. The offset bench (`benches/offset.py`) finds that point on transistors at ss, N = 16 (CP_CODE 16),
with every transistor of the bias, reference buffer, detector, pump and divider drawn from a seed
(`vesra/mismatch.py`, delvtrand with a 20 mV sigma), and reports the worst offset over VTUNE at VT_LO, the
middle and VT_HI of the window at the corner's supply. The offset is the time from V's rise to R's rise at
the detector's inputs, less Tref/4.

## Finding the lock point

We hold the pump's output at the chosen VTUNE with a voltage source and read the source's current. In lock
the filter's capacitors carry no mean current, so the closed loop settles exactly where this mean current is
zero at that VTUNE. The filter only adds its ripple to OUT, a triangle that is equal in the UP and DN
quarters, so it is left out.

The divider is clocked at 4 GHz by a pulse through two inverters, which stand for the oscillator's receiver.
It runs from its own supply, ramped from zero because TSPC flops have no operating point. A first run per
seed, with R held low and the detector as V's load, records one regular period of V, from 0.5 ns before the
first rise that follows the divider's first whole period. Since the clock is ideal, V's later periods repeat
it, so the held-VTUNE runs replay that period from a PWL source (samples kept where a straight line would
miss by more than 0.5 mV) and carry no divider. This halves the devices of those runs and drops the
divider's start-up from each of them. The replay moved V's duty by 0.008 % (0.3 ps of duty part).

The bias, reference buffer, detector and pump start from their operating point at full supply, because after
a ramp the bias and the pump's 64-instance mirror arrays took tens of ns to settle. With PD static at the
operating point the buffer carries a whole pump current, and DUMMY sat 55 to 90 mV from OUT and took tens of
ns to recover, which moved the offset by several ps. PD and PDB are therefore held at mid-supply for the
operating point (an .ic), where each pair of switches splits its current and DUMMY starts near its settled
level.

V's first replayed rise comes 0.6 ns after the detector's reset ends, and R starts a quarter period later
through 500 Ω with 20 ps edges. The second whole reference period after R's first rise is measured. Moving R
later by d takes d off both UP quarters and adds it to both DN quarters, so the mean current falls by
2d(Iup + Idn)/Tref with Iup and Idn from the same drawn pump's DC operating points, and the zero follows from
one run. The bench fails if LOCK falls in the window, if V or R misses an edge, if V is not low at both ends
of its recorded period, or if a run stops early. `python3 -m benches.offset --check`, run by hand, repeats
each run with R moved to the point found.

The circuit still drifts slowly after the second period. Runs of eight periods for seed 1 at ss (by hand,
same decks) settled at 7.40, -2.58 and 6.60 ps at VT_LO, the middle and VT_HI, against 5.63, -4.35 and 4.01
ps from the bench, so the bench reads about 2 ps low. The bench as it was before (divider in every run, no
.ic) read 3.71, -5.20 and 3.15 ps. A 20 ps longest step stopped at the reference's source node, so the runs
keep 10 ps.

## Parts of the offset

The bench prints the duty part from the measured duties of V and R, the pump part from the drawn pump's DC
currents, and the rest. The rest moves with VTUNE (20, 14 and 9 ps for seed 1) together with the pump
buffer's error: DUMMY sat 18 mV above OUT at VT_LO and 25 mV below it at VT_HI, so the array drains are
recharged at each steering edge.

## Results before the pump's repair

Schematic at ss, N = 16, with the pump and bias as they were before their repair branch was merged (bench
commit to follow this note's commit):

| Seed | VT_LO | Middle | VT_HI | Pump part at the worst | CPU |
|---|---|---|---|---|---|
| 1 | +44.3 ps | -12.5 ps | -78.7 ps | -81.2 ps | 93 s |
| 2 to 8, worst | +118.4 ps (seed 3) | | | +103.8 ps | 833 s for the seven |

Both miss 60 ps, and the pump's mismatch over the window is most of it, as the review of the first landing
expected (UP falls short of DN at the top of the window at ss). Across the seeds the pump current itself
ranges from 11 to 23 uA at code 16, because the bias is drawn too.

## Results after the pump's repair

Schematic at ss, N = 16, after the replica loop and the bias repair. "Old bench" is the bench at commit
98d70bf (divider in every run), "new bench" the bench at commit 6cb7ab9.

| Seeds | Bench | Worst offset | At | Pump part there | CPU |
|---|---|---|---|---|---|
| 1 | old | 5.20 ps | middle | -15.18 ps | 90.5 s |
| 1 | new | 5.63 ps | VT_LO | -11.15 ps | 50.2 s |
| 2 to 8 | old | 89.93 ps | seed 4, VT_HI | 81.20 ps | 665.3 s |
| 2 to 8 | new | 89.07 ps | seed 4, VT_HI | 81.20 ps | 331.0 s |

Seed 1 passes, but the seeds row misses 60 ps at seeds 2 (62.4 ps), 3 (70.4 ps) and 4 (89.1 ps), all at
VT_HI. The pump part is most of it: UP runs 8 to 16 % above DN in those seeds. For seed 4 we drew the pump
again with only one group of devices drawn at a time (DC operating points, same script as the bench's
currents). UP - DN over the mean came out as follows:

| Drawn | VT_LO | Middle | VT_HI |
|---|---|---|---|
| all | +13.56 % | +13.58 % | +16.24 % |
| output arrays MUP, MDN | +6.46 % | +6.65 % | +6.70 % |
| replica arrays MPM, MND | +5.36 % | +5.82 % | +5.94 % |
| replica loop's OTA | +2.33 % | +1.68 % | +4.11 % |
| switches, buffer, bias and code DAC, each | under 0.2 % | | |

So the four 64-instance arrays set the spread, each about as much as the others, and the OTA adds to it at
the top of the window, where the UP side is short of headroom. 1 % of UP - DN is 5 ps of offset.

At ss and 0.19 uA an instance (code 16 over 64), a DC sweep in a scratch deck gave gm/Id of 8.3 /V for
pmos_lvt at l = 1 um and 9.8 /V for nmos_slvt at l = 2 um, so one instance's current has a sigma of 17 % and
20 % for 20 mV, and each 64-instance array 2.1 % and 2.4 %. The four arrays and the OTA (1.9 %) give about
4.6 % of UP - DN, or 23 ps of offset, against the 20 ps that R2 of the design review set. The eight seeds'
pump parts at the middle of the window spread by about 30 ps. Longer arrays (pmos_lvt at l = 2 um gave
5.8 /V at a VSG of 0.49 V, nmos_slvt at l = 4 um 6.9 /V) cut that by about 0.7, and the rest has to come from
more instances an array or a smaller OTA offset. Neither is in this change.

## Seed 4 at VT_HI stopped short

In the CI run at commit 5ee15f1, after the pump's enable change, the offset_seeds bench stopped 1.22 ns
into the held-VTUNE run of seed 4 at VT_HI with "timestep too small" at node ref, after seed 3 had given
72.97 ps at VT_HI and seed 4 84.67 ps at VT_LO, so the bench printed no figure. The same kind of stop met
seed 1 at ss with the first cut of the enable gates and went away when PD and PDB were moved to the rail
end of the gate stacks (see the note on the pump's enable).

Every run of the bench now goes through `vesra.spice.run_or_retry`, as in the divider and cycles benches.
A run that stops with a timestep too small at 10 ps is made once more at 5 ps, and any other failure, or a
second stop, still fails the bench. In the run below five of the 21 held-VTUNE runs were made again, and
every one finished at 5 ps. Note that a retried run reads the duty part about 0.6 ps apart from a 10 ps
run of the same seed (seed 4 gave -2.05 ps at 5 ps and -2.69 ps at 10 ps).

With the retry, offset_seeds at ss on the schematic at commit bfdcd30 gave the following (ngspice CPU
427.6 s):

| Seed | VT_LO | Middle | VT_HI |
|---|---|---|---|
| 2 | 42.82 ps | 40.70 ps | 60.28 ps |
| 3 | 63.17 ps | 50.28 ps | 72.97 ps |
| 4 | 84.67 ps | 77.42 ps | 89.76 ps |
| 5 | 29.84 ps | 42.76 ps | 34.89 ps |
| 6 | -28.11 ps | -26.08 ps | -35.94 ps |
| 7 | 24.24 ps | 18.11 ps | 21.86 ps |
| 8 | 16.47 ps | 10.16 ps | 1.71 ps |

The row read 89.76 ps (seed 4, VT_HI, pump part 81.00 ps). The pump's arrays were then resized, as the
note on the pump arrays' matching describes.
