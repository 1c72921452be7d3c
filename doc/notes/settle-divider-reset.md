# Settle deck: a divider held by DIV_RSTB, and registers written through the port

The settle deck's behavioural divider used to run whatever the controller did, so it could not show a
divider held in reset. It now obeys DIV_RSTB, and the bench sets the controller up through the register
port instead of compiling the set-up into the RTL. Two things went wrong on the way, and the release
had to move.

## The latch's own delay

V and FB_MON are held by a d_dlatch between the d_osc and the dac_bridge, enabled by DIV_RSTB. The first
unit test of the held divider failed: V lagged the oscillator by exactly 1 ns and so moved after the hold
had begun. The d_dlatch model has output rise and fall delays of its own besides its data and enable
delays, and they default to 1 ns. The deck now sets them to 1 ps, as it does for the d_osc.

## No V edge before the release

With a manual band the controller raises DIV_RSTB on the edge that raises RSTB and CP_EN, so V is held
until the loop closes. The bench places the reference from V's edges in its open run, and that run now saw
none. The open run and the phase errors now use a probe (VFREE) that is the oscillator's own output before
DIV_RSTB rises and V itself after, so the figures are still taken on V. The latch holds V high, which is the
oscillator's level at the release for the 30° step, and the bench fails if V moves while held or moves
first at the release itself.

## The release moved to 35 ns

Reset, two writes and the IDLE edge take five reference edges before the three preset cycles, against three
before, so the release cannot come at 28 ns with RST_N after the supply ramp. It now comes on the first
reference edge at or after 35 ns, and PRESET is high about 7 ns longer, which pulls C1 a little further
towards VMID before the release. The settling at ss, where that pull gave the slow tail (see the note on the
settle run at ss still drifting after 500 ns), has not been run with this change.

With these changes the bench met lock_settle at tt (commit 79d79c5, schematic): settled 56.3 ns after the
release, final error 0.458°, drift 0.0031° a cycle, STATUS.locked 272.3 ns after the release, no band
change and no unknown output, in 825 s of CPU on a shared machine.
