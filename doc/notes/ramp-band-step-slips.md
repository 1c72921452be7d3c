# Band steps slip the loop

The ramp bench steps the band once each way with the band override at -40 C, after both ramps, and
measures the phase error that follows. With the band bank as drawn, each unit's gate drive slews in well
under a nanosecond, so a band step moves the oscillator by a whole band (8 to 9 %, about 22 MHz at the
detector) within one reference cycle. The loop needs about 25 ns to respond, and the error passes 180
degrees long before it does.

The bench was run at tt, ss and ff with the step taken as sudden (a glide of 0.3 ns, in place of the
glide measurement, which did not exist yet). Every corner slipped (commits 16ca5aa and e6896b6). At tt
the two steps gave 30 slips, a peak error of 9,088 deg and 3.1 us with STATUS.locked low. At ss they gave
289 slips, lost lock and led to a new band search. At ff they gave 72 slips. The ramps themselves held
lock, since no ramp re-selected a band. The short cocotb ramp of the tests shows the same on its own
plant, and holds lock with a 2 us linear glide.

The fix is the glide of R8 and V2, made in the bank: each unit's node is now driven by a slew-limited
current, so the frequency glides over microseconds, and the bank was narrowed to steps near 6 %. The
bench takes the glide measured on that drive at -40 C in each direction. At commit 31204d8 the
override steps gave a peak error of 3.80 deg at tt, 2.90 deg at ss and 5.25 deg at ff, with no slip and
no time unlocked, against glides of 4.2 to 4.7 us at tt, 8.2 to 8.6 us at ss and 1.9 to 2.3 us at ff.
