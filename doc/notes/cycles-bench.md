# Ten reference cycles on transistors

The cycles bench runs the whole deck (every analog block as transistors, no controller) for ten reference
cycles from a start in lock, at N = 20, 15 and 12. It checks that every V period holds N oscillator cycles
and that the pump answers an imposed phase error in the right direction, gives the supply power at
5.0 GHz, and runs the event-driven model beside each run. N = 12 and 20 put the model against the
transistors in the lowest and highest bands the loop uses at each corner, and N = 15 keeps an odd ratio,
which goes through the divider's half-cycle stage.

## Start in lock

For each N the bench picks the band and VTUNE for N x 250 MHz from the oscillator's tuning curve at the
corner (three points of the vco level alone), and the filter's nodes and the band units start there by .ic.
The supply ramps from zero with the control levels following it, and RSTB holds the divider and detector
reset up to 0.5 ns. The bias and the pump take a supply of their own that is at full level from t = 0, so
they start from their operating point (see the note on the pump's bias in the whole-loop benches).

An open run of 6.1 ns with CP_EN low gives three things: the time of V's first regular rise, the reference
buffer's delay, and the oscillator's frequency inside the deck. The deck runs a little off the oscillator
alone (up to 0.07 % either way over the corners and N, and 0.2 % slow at tt in a first cut that started at
full supply), and over ten cycles a 0.2 % error drifts the phase by about 7°, as much as the pump corrects. VTUNE is therefore trimmed by the frequency error over the tuning curve's
slope before the closed run. The closed run repeats the start with the trimmed VTUNE and places the
reference so that V leads R by 90° plus the imposed error at the first R rise of the window. CP_EN rises at
that edge, and the run goes on for ten reference periods.

The imposed error is +20° at N = 20 and 13 and -20° at N = 15 (positive when V is further ahead), so both
signs are judged. It is measured, not assumed: V's first rise moves by under a degree with the trim.

## Figures

| Figure | Meaning |
|---|---|
| count_errors | Reference cycles holding other than one V rise, plus V periods ending in the window that hold other than N rises of CK0, summed over the three runs |
| correction_ok | 1 when in every run C1's voltage (the pump's net charge) moves against the imposed error and the last error is smaller than the imposed one |
| power_mw | Supply power at N = 20 over the ten closed cycles, output buffer into 20 fF |
| imposed_nN_deg, final_nN_deg | Error at the window's first and last R rise |
| c1_move_nN_mv, vtune_move_nN_mv | Mean over the last cycle less the mean over the cycle before CP_EN rose |
| agreement_nN_pct, agreement_pct | Largest gap between the model's and the transistors' error over the ten cycles, in percent of the imposed error, and the worst over N |
| model_final_nN_deg | The model's error at the last R rise |

The model starts at the R rise where CP_EN rises, with the filter's three nodes where the transistors hold
them there, V's phase as imposed, the pump's DC currents at CP_CODE = N and the band's tuning curve. The
curve is moved to the frequency CK0 ran at in the closed run before the release, because the deck's
oscillator runs up to 0.1 % off the vco bench's and the bench trims VTUNE for that. The comparison is the
loop bench's (`benches.model.agreement`).

An imposed error under 5° fails the bench, since it can't show a sign. Up to commit 824da95 the pump's bias
took about 20 ns to recover after CP_EN rose, so the first cycles carried a net UP charge. The enable now
only steers the currents and leaves the bias running (see the note on the pump's enable), and at tt the
error left after ten cycles fell from 10.6° to 8.9° at N = 20, -8.5° to -6.7° at N = 15 and 11.2° to 10.3°
at N = 13 (cycles bench, tt, commits 824da95 and a4db38d, schematic). Those runs still released the pump
about 6 ns after the supply ramp, while its bias was far from its working level. With the bias and pump on
their own supply the errors after ten cycles are 0.5°, -1.6° and 4.5° at N = 20, 15 and 12 at tt (commit
1cd6405).
