# Loop bench: the model against the transistors

The loop bench runs the event-driven model next to the whole transistor deck and prints agreement_pct, the
largest gap between the two phase-error trajectories over the closed run, in percent of the 30 degree step.
The model's oscillator is the band's tuning curve from the vco bench at the corner (five points, 0.25 to
0.45 V, cubic spline), its pump the DC UP and DN currents of the pump at CP_CODE = 16 (pump_dc, five output
levels), and its filter the loop_filter netlist values at the corner with the wire loads. The two are
compared cycle by cycle at the same R rises (vesra.measure.trajectory_gap).

## First comparison: 32 %

Started at the first R rise after the release with every filter node at the transistors' VTUNE, the model
fell from 29.5 to 15 degrees in the first 16 ns, while the transistors fell only to 24.5 degrees. Later
the two ran within 1.5 degrees of each other. The gap was 9.6 degrees, 32 % of the step (loop bench, tt,
commit fc4d5cb, schematic).

Two things caused it:

- The pump's current builds up slowly after CP_EN rises. In a scratch deck at tt (bias_cgm and the pump
  at code 16, PD switching at 50 % and 250 MHz, OUT held at 0.341 V), the current in each half cycle was
  4.0 uA 3 to 7 ns after the enable, 8.4 uA at 7 to 11 ns, 11.4 uA at 11 to 15 ns, 14.7 uA at 19 to 23 ns
  (89 %) and 16.0 uA at 27 to 31 ns, against 16.5 uA settled. The model's pump switches on at once.
- VTUNE alone is a poor start state. It carries the pump's ripple and the proportional part of the
  filter's response, while NZ holds the integrated charge. Started later in the run from VTUNE alone, the
  model was 38 % off.

## Fix

The bench now saves IN (the pump's output), NZ and VTUNE, and starts the model from all three at the first
R rise at least 24 ns after the release, when the pump is within about 7 % of its current. From a scratch
run of the same deck to 80 ns (tt, commit f347533, schematic, VTUNE preset 0.3409 V) the gap over those
80 ns was:

| Model started after the release | Gap (% of the step) |
|---|---|
| 0 ns | 31.0 |
| 8 ns | 11.7 |
| 16 ns | 4.7 |
| 24 ns | 5.9 |

Over the rest of the run the transistors settle about 1 degree below the model. The loop bench then gave
agreement_pct = 6.16 % (loop bench, tt, commit f347533, schematic), with the model started 26.45 ns after
the release at 21.3 degrees and a largest gap of 1.85 degrees. At the end of the 360 ns the transistors sat at
-1.41 degrees and the model at -0.48 degrees.

The pump's slow start cost the loop about two cycles of correction after every enable, and the model did
not know of it. The pump's enable has since been changed to leave the bias running while CP_EN is low (see
the note on the pump's enable). The model still started 24 ns after the release until the change below.

## Model from the release

Starting the model 24 ns after the release left most of the comparison to the tail, when two thirds of the
step was already corrected, so the figure could not tell a wrong pump or oscillator gain from a right one.
With the event-driven model standing in for the transistors in the bench's own comparison code
(tests/test_loop_bench.py), a model with half the pump current or half the oscillator gain, started from the
release, is 32.4 % of the step away, and one with twice the pump current 36.9 %. The same loop with 0.3 ns
of divider delay, which the model leaves out, is 0.96 % away.

The loop bench now places the step on an R rise. Its open run (12 ns, pump disabled) gives V's phase and
period and R's delay behind its source, and the closed run puts the reference so that V's last rise is
90 + 30 degrees ahead of the first R rise at or after 12 ns. CP_EN rises at that R rise. The model starts
there with:

- the filter's three nodes where the transistors hold them at that instant, 0.3 mV under the bench's .ic
  at tt after 14.7 ns with the pump disabled,
- V's phase as the transistors have it at that R rise,
- the band's tuning curve moved to the deck's own frequency, taken from V's period in the open run
  (-2.4 MHz at tt, band 7),
- the pump's DC currents at CP_CODE = 16 and the filter's netlist values at the corner.

Both trajectories are then compared at every R rise from the release to the end of the run, as a share of
the imposed error. The cycles bench makes the same comparison over its ten cycles at each N.

The first runs with this start showed the transistor pump doing almost nothing for three cycles after the
release (see the note on the pump's bias in the whole-loop benches). With the bias and pump on their own
supply from t = 0 the two agree:

| Run | Corner | N | Band | Imposed (deg) | Agreement (% of the imposed error) |
|---|---|---|---|---|---|
| loop, 90 cycles | tt | 16 | 7 | 29.91 | 3.33 |
| cycles, 10 cycles | tt | 20 | 11 | 20.34 | 0.62 |
| | tt | 15 | 6 | -19.62 | 4.19 |
| | tt | 12 | 2 | 20.09 | 2.38 |
| | ss | 20 | 15 | 20.12 | 1.21 |
| | ss | 15 | 9 | -19.93 | 4.15 |
| | ss | 12 | 5 | 20.28 | 1.09 |
| | ff | 20 | 8 | 20.53 | 2.50 |
| | ff | 15 | 3 | -20.10 | 2.99 |
| | ff | 12 | 0 | 20.16 | 13.94 |

Each figure compares a transistor run (schematic) with the model started from it. The loop run is the loop
bench at tt on commit 0c6b4e1 (3.329 % on commit 1cd6405 with the default solver), and the cycles runs are
the cycles bench at tt, ss and ff on commit af78f71. The loop locked (drift 0.034 degree a cycle, settled
40 ns after the release), with the transistors settling at -1.40 degrees and the model at -0.54 degrees.
Its largest gap is in the tail, where the transistors creep back about one degree behind the model.

At ff, N = 12 (band 0, every band unit engaged) the transistors pull in faster than the model from the
second cycle on, and the gap grows by about 0.3 degree a cycle, to 2.8 degrees at the tenth. That is the
slow second tuning input of the engaged units' X nodes, which the design review measured at ff (finding
W13), seen as a frequency ramp. It stays inside the 20 % row over ten cycles, but the same loop run for
360 ns was 44.6 % away in the review's run, so the row does not show that the fault is mended.
