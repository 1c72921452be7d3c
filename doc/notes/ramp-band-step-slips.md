# Band steps slip the loop

The ramp bench steps the band once each way with the band override at -40 C, after both ramps, and
measures the phase error that follows. With the band bank as drawn, each unit's gate drive slews in well
under a nanosecond, so a band step moves the oscillator by a whole band (8 to 9 %, about 22 MHz at the
detector) within one reference cycle. The loop needs about 25 ns to respond, and the error passes 180
degrees long before it does.

The bench was run at tt, ss and ff with the step taken as sudden (a glide of 0.3 ns, the stand-in for
the drawn bank until its glide is measured). Every corner slipped: at tt the step from band 8 to 9 gave
30 slips and 3.1 us with STATUS.locked low, at ss the step from band 11 to 12 gave 281 slips, lost lock
and led to a new band search. The short cocotb ramp of the tests shows the same on its own plant, and
holds lock with a 2 us linear glide.

The fix is the glide of R8 and V2: the unit gates must be driven so that the frequency, not the gate,
glides over at least 1.5 us, measured on the transistor bank. The bench takes that glide from the
oscillator's glide measurement, in each direction, as soon as it exists, and band_step_error stays
pending until then.
