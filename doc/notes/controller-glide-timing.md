# Controller timing against the gliding bank

The controller was written while the band bank still stepped in under a nanosecond. It waited 16 reference
cycles (64 ns) after each BAND_FAST step of the band search before counting, and held off drift tracking
for 4096 cycles (16.4 us) after a band step.

The glide bench then measured the slew-limited bank (doc/notes/vco-band-glide.md). With BAND_FAST high a
unit takes 45 ns at ff, 96 ns at tt and 196 ns at ss to move, so a 64 ns wait let the first part of the
512-cycle count run in the old band at ss. Without BAND_FAST a falling step at ss and 125 C waits 14.7 us
for the unit's node to reach the varactor's range and glides for 13.3 us more, about 28 us in all, so a
second step could be ordered while the first was still under way.

Fix: SETTLE_CYCLES is 128 (0.51 us) and HOLDOFF_CYCLES is 8192 (32.8 us). The logic unit tests and the
logic bench check both timings from the RTL's own parameters; the ramp bench reads the hold-off from the
RTL.

With the longer hold-off the logic bench's two drift cases failed (four checks: VTUNE still outside the
window 6 us after a step), because their drift coordinate moved a band's worth in about 15 us, faster than
one step per hold-off can follow. That rate had been picked only to keep the cases short. It is now 0.25 %
a us, a band in about 36 us, just slower than the tracker's own step rate and still about 40 times faster
than the ring moves during the 0.1 C/us ramp (5 to 7 % over 165 C, from the ramp bench).
