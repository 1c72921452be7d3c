# Pump arrays sized for matching

This is an attempt at the offset_seeds row that was measured and not taken into the design yet. It gave
the pump's four current arrays (MUP and MDN at the output, MPM and MND in the replica) 256 instances each,
and the UP reference MREF 33, against 64 and 8 in the design. The unit device was unchanged (pmos_lvt at
l = 1 um, nmos_slvt at l = 2 um, one fin). The design keeps 64 and 8 for now, because every transistor
bench that holds the pump would run two to five times longer (see Cost) and the loop, cycles and settle
benches were not run with it. The attempt was made on branch commits 9e498a7 and 70e2b7c, whose cp_steer
differs from the design only in the five instance counts.

## Cause

The offset_seeds bench read 89.76 ps at ss (seed 4, VT_HI) against 60 ps, and seeds 2, 3 and 4 all missed,
with UP 8 to 16 % above DN (see the note on the static offset bench). The bench gives every transistor
instance its own 20 mV threshold draw whatever its size. In that model a larger array helps only through
its number of instances and the gm/Id of each one, and a longer device helps only through its gm/Id.

To find out which draws set UP - DN, we ran the bench's own DC operating-point deck for the drawn bias and
pump on seeds 1 to 40 at ss (a scratch script, schematic, CP_CODE 16), once with every device drawn and
once with only one group drawn. The table gives the spread (standard deviation over the 40 seeds) of UP -
DN over their mean. 1 % is 5 ps of offset.

| Drawn | Arrays | VT_LO | Middle | VT_HI |
|---|---|---|---|---|
| arrays and MREF | 64 | 4.47 % | 4.73 % | 4.71 % |
| arrays and MREF | 256 | 3.88 % | 3.93 % | 3.93 % |
| replica loop's OTA | 64 | 4.62 % | 2.16 % | 4.98 % |
| replica loop's OTA | 256 | 1.71 % | 1.20 % | 2.48 % |
| every device | 64 | 6.56 % | 5.51 % | 7.02 % |
| every device | 256 | 4.25 % | 4.18 % | 4.67 % |

The OTA's share at the window edges was more than twice the 1.9 % of the earlier budget. The OTA holds X
at OUT plus its offset, so UP - DN moves with the output conductance of the array and switch on each side.
At VT_HI the UP arrays had about 0.19 V across them and sat near triode (at VT_LO the DN arrays did), where
that conductance is large and does not fall with length. Making the arrays longer did not help, because
128 instances at twice the length left the OTA's share at 4.5 and 4.9 % at the edges. What helps is a
lower overdrive. Four times the instances at the same length gives four times the W/L at the same current,
so the arrays run closer to weak inversion and keep their drains out of triode further into the window.
The arrays' own share falls less (from 4.7 to 3.9 %), because each instance now runs at a higher gm/Id.

## Choice of size

All rows below come from the same DC script at ss, with the worst |UP - DN| over the window taken over
seeds 2 to 8 (the bench's seeds) and the spread at the middle of the window over seeds 1 to 40.

| PMOS arrays, NMOS arrays, MREF | Spread at the middle | Worst of seeds 2 to 8 |
|---|---|---|
| 64 × 1 um, 64 × 2 um, 8 × 1 um (before) | 5.51 % | 16.2 % |
| 128 × 2 um, 128 × 4 um, 16 × 2 um | 3.54 % | 11.8 % |
| 128 × 1 um, 128 × 2 um, 16 × 1 um | 4.28 % | 10.6 % |
| 256 × 2 um, 256 × 4 um, 32 × 2 um | 3.40 % | 11.4 % |
| 256 × 1 um, 256 × 2 um, 33 × 1 um (chosen) | 4.18 % | 10.3 % |
| 384 × 1 um, 384 × 2 um, 48 × 1 um (seeds 1 to 20) | 2.73 % | 7.1 % |
| 512 × 1 um, 512 × 2 um, 64 × 1 um | 2.83 % | 6.6 % |

The larger arrays would leave more margin, but every instance is simulated in every transistor bench that
contains the pump. At 256 the offset bench's deck has 1373 devices against 581 before, and the seed 1 run
went from 50 s to 130 s of CPU (384 instances took 174 s). We stopped at 256 because of this cost.

MREF has 33 instances rather than 32 to keep Icp. With 32, Icp at tt, 27 C, code 16 came out 17.15 uA,
3.8 % above the 16.5 uA that pump_dc takes as its Icp·R1 reference. With 33 it is 16.65 uA.

The gate load on PBIAS and NBIAS is four times larger. In a scratch AC deck (ff models, -40 C, 0.735 V,
passives at 0.8, no mismatch) the response from OUT to X of the replica loop peaked by 1.51 dB at code 12
against 0.95 dB before, and by 0.81 dB at code 20 against 0.36 dB, with its bandwidth down from about 65 to
53 MHz.

## Results

Schematic. pump_dc and offset ran at commit 9e498a7, offset_seeds at commit 70e2b7c (the same cp_steer).
The "before" runs of pump_dc and offset_seeds are at commit bfdcd30, and the seed 1 figure before is the
offset bench at commit 6cb7ab9, which was not rerun.

| Bench | Corner | Figure | Before | After | CPU after |
|---|---|---|---|---|---|
| pump_dc | tt | pump_mismatch_pct | 0.0607 % | 0.0216 % | 99 s |
| pump_dc | tt | icp_r1_error_pct | 1.28 % | 2.03 % | |
| pump_dc | ss | pump_mismatch_pct | 0.228 % | 0.193 % | 62 s |
| pump_dc | ss | icp_r1_error_pct | 3.90 % | 0.85 % | |
| pump_dc | ff | pump_mismatch_pct | 0.0228 % | 0.0203 % | 97 s |
| pump_dc | ff | icp_r1_error_pct | 3.64 % | 4.95 % | |
| offset | ss | offset_ps, seed 1 | 5.63 ps | 10.08 ps | 130 s |
| offset_seeds | ss | offset_ps, seeds 2 to 8 | 89.76 ps (427.6 s) | 59.30 ps | 1075 s |

The pump_dc runs before took 14 to 20 s. At ss and code 16 the UP current falls from 13.96 uA at VT_LO to
13.17 uA at VT_HI, against 13.64 and 12.10 uA before, so the output has more headroom across the window.

offset_seeds after the change, per seed:

| Seed | VT_LO | Middle | VT_HI |
|---|---|---|---|
| 2 | -13.45 ps | -13.14 ps | -6.51 ps |
| 3 | 34.49 ps | 33.85 ps | 52.33 ps |
| 4 | 53.18 ps | 51.34 ps | 59.30 ps |
| 5 | 24.97 ps | 26.09 ps | 27.77 ps |
| 6 | 7.16 ps | 4.95 ps | -1.13 ps |
| 7 | 36.76 ps | 35.72 ps | 39.62 ps |
| 8 | 43.09 ps | 41.32 ps | 40.02 ps |

The row is met, but only by 0.7 ps. Seed 4 at VT_HI has a pump part of 45.24 ps and a rest of 16.75 ps
(10.81 ps before), and we have not looked into why the rest grew there. The retried 5 ps runs read the
duty part about 0.6 ps apart from the 10 ps runs, which is the size of the margin.

## Cost

offset_seeds took 17 min 57 s of wall time, against its 17 minute time-out, and pump_dc rose from 20 s to
99 s. The loop, cycles, settle, ramp, noise, pump and model benches also carry the pump and were not run
with the larger arrays. The loop bench already takes 40 minutes of CPU at tt and cycles 34 minutes at ff,
so the arrays wait until those benches' run times are brought down.

## Still open

The matching budget is still not met. The DC script at tt (27 C, 0.7 V, seeds 1 to 40) gives a spread at
the middle of the window of 5.03 % with 256 instances against 6.50 % before, that is 25 ps against 20 ps.
At ss it gives 4.18 % (21 ps) against 5.51 % before. The arrays are now the larger share (3.9 % at ss) and
the OTA adds 2.5 % at VT_HI. More instances would close it at a further cost in simulation time, and a
smaller OTA offset (more instances in its input pair and loads) would take the rest at the window edges.
