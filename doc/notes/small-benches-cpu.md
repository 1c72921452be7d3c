# CPU of the smaller benches

The CI run at commit cdcfa0e spent about 2900 s of CPU on the noise, model, ramp, pump, vco, glide,
lock_window and offset benches. We went through each of them for runs whose result is not used, runs made
twice, runs longer than their window and attempts that always stop. Most of the waste was in runs that were
made only to be thrown away: a first attempt that stopped, or a first stop time that was always doubled.
Those we now skip, and their figures are identical to the CI run. Two further changes (the noise bench's
kick step and the glide bench's unit guess) move figures by a stated small amount.

Unless named CI, the CPU figures come from single `signoff sim` runs on schematic netlists on a machine
that carried other work, so the same deck varied by 10 to 25 % from run to run. "Before" is commit 5f4d1fe
(whose decks are those of cdcfa0e) run on the same machine, and "after" is this branch.

## What changed

| Bench | Change | Figures against the CI run |
|---|---|---|
| glide, ramp | Each slow drive starts at the stop time that it needed in the CI run, by corner, band and temperature (`DRIVE_STOPS`), and still doubles from there up to 96 us | identical |
| lock_window | The sweeps that stopped from their first lead (high at tt, low at ff) start half a step later, as their rerun did | identical |
| offset, offset_seeds | The runs at a held VTUNE start at 5 ps. At 10 ps 20 of 24 stopped and were made again at 5 ps | judged rows identical; 4 runs moved (below) |
| noise | The kick run's longest step is 1.25 ps (200 steps a cycle) instead of 1 ps | jitter_ps identical, parts within 0.0005 ps |
| noise | A .noise sweep that follows a solved operating point turns noopiter off, so its own operating point is one Newton solve from that solution instead of gmin stepping from scratch | densities within 1e-7 |
| glide, ramp | The unit run's frequency guess fits the corner (`UNIT_GUESSES`), which sets a longer step and a shorter hold | glide times within 0.4 %, ramp step error 0.016 deg lower |

The wasted attempts in the CI run, read from the deck and log times, were 26, 31 and 4 s in the glide bench
(tt, ss, ff), 8 and 14 s in the ramp bench (tt, ss), 22 s in lock_window at tt and at ff, 8 s in offset and
53 s in offset_seeds.

In offset and offset_seeds, the runs that had run through at 10 ps are now made at 5 ps like the others:
seed 1 at 0.4275 V moved from -2.39 to -2.31 ps, and seed 5 moved by +0.56, -0.04 and +0.08 ps at the three
VTUNE levels. The worst offsets (13.9 ps, seed 1; 93.32 ps, seed 4) were at 5 ps already and are unchanged.
The sigma over seeds 2 to 8 moved by at most 0.04 ps. The duty part of seed 1 at 0.4275 V now reads
-1.37 ps, as at the other two levels, instead of -2.16 ps.

Note that "unset noopiter" in a .control part crashed ngspice ("it's a US_SIMVAR!"), while
"option noopiter=0" works.

## Glide unit guess

| Figure | tt, CI | tt, after | ff, CI | ff, after |
|---|---|---|---|---|
| glide_us | 4.1644 | 4.1547 | 1.9408 | 1.9450 |
| glide_max_us | 7.1069 | 7.1113 | 3.6957 | 3.7092 |
| fast_ns | 80.319 | 80.458 | 34.792 | 34.846 |
| hold_low_mv, hold_high_mv, hold_ns | | identical | | identical |
| ramp band_step_error_deg | 4.935 | 4.919 | | not run |

At ss glide_us went from 8.1936 to 8.2051 us, glide_max_us from 12.408 to 12.444 us and fast_ns from 164.128
to 164.534 ns. The unit frequencies moved by up to 0.03 %, because each level now averages fewer cycles with coarser steps.
The glide row's limit is 1.5 us and the ramp's 45 degrees.

## CPU, one corner each

| Bench | Corner | CI, cdcfa0e (s) | Before (s) | After (s) |
|---|---|---|---|---|
| glide | tt | 189 | 171 | 121 |
| glide | ss | 130 | | 102 with the drives alone, 78 with both |
| glide | ff | 108 | | 91 |
| lock_window | tt | 83 | 90 | 61 |
| lock_window | ff | 91 | | 70 |
| offset | ss | 40 | 49 | 31 |
| offset_seeds | ss | 259 | | 215 |
| noise | tt | 318 | 297 | 251 |
| ramp | tt | 237 | 250 | 187 |

In the noise bench at tt the kick run took 75 s against 111 s in the CI run, and the band units' deck 2.5 s
against 17 s. The ring decks took 44 s against 62 s.

## Tried and left out

Three more guesses were fitted to the corner in the same way and then put back, because they saved little
and moved figures that matter more than the seconds.

| Bench | Change | CPU saved a corner | Figures |
|---|---|---|---|
| vco | band 0's first guess by corner | about 9 s | kvco_b0_low 2.4304 to 2.4108 GHz/V, overlap 15.000 to 14.972 % |
| pump | band 8's gain guess by corner | about 8 s | spurs up to 0.06 dB, Kvco up to 0.8 % |
| noise | search guess (3.0, 5.2) GHz | about 9 s | jitter_ps 2.2160 to 2.2185 |

The model bench, the pump's spur runs and the vco's band runs showed no stopped attempt, no repeated run
and no simulated time outside a measurement window.

## The ramp's event model

The ramps spend about 90 s a corner in Python, about 850 000 reference cycles of the controller in Icarus
around the event model. A cProfile of one shortened ramp (-40 to -10 C, 169 000 cycles) showed a flat
profile: the model's step (`Loop._advance`, `_cycles`, `_toggle_step`) and cocotb's per-cycle trigger and
signal handling. The plant lookups are cached per 0.01 C, and nothing grows with the length of the run.
Every cycle depends on the controller's reply to the one before, so the loop cannot be vectorized. We left
it as it is.
