# Settle run at ss still drifting after 500 ns

With the controller in the settle deck, the ss run (schematic, commit 7bf947e) missed lock_settle. The
controller set STATUS.locked 275 ns after the release and BAND_T never moved, but the phase error was still
creeping back at 0.062 degrees a cycle over the last 32 cycles, against the 0.05 that the bench needs. The
error went from the 25 degree step through zero to -14.3 degrees at 103 ns and was still at -1.5 degrees
at 487 ns. The run with fixed control sources gave -3.8 degrees at its lowest and 0.021 degrees a cycle.

The difference is PRESET. The controller holds it from reset until the reference edge that closes the loop,
which is 28 to 32 ns with a three-cycle preset, and in that time the 64-fin switch pulls C1 from the .ic
(0.368 V at ss) a few millivolts towards VMID. The loop then has to put that charge back through R1 at its
slowest time constant, about 170 ns here. At tt the .ic (0.342 V) lies close to VMID, so the run hardly
changed (settled in 59 ns, 0.008 degrees a cycle).

PRESET cannot be made much shorter, since it is high during reset and the controller releases the loop
five reference edges after reset at the earliest. We lengthened the run after the release from 500 ns to 600 ns,
which leaves the tail about 100 ns to fall below the drift limit. The ss run at commit 5892045 then ended
at 0.035 degrees a cycle and met lock_settle, with the error within 5 degrees of its settled value from
295 ns after the release.

## The shorter run at tt and ff

To save CPU, the run after the release was then cut to 350 ns wherever R1 C1 is not slower than typical,
since tt had settled in 52 ns and ff in 151 ns. The CI run at 62ff409 then missed lock_settle at ff. The
same run alone (schematic, commit 62ff409) settled in 172.5 ns and the controller set STATUS.locked at
284.5 ns, but the tail still drifted by 0.058 degrees a cycle over the last 32 cycles, with the error at
-0.11 degrees at 340 ns and its settled value at +0.16 degrees. We put the run at 450 ns there. The ff run
at 709ce50 then met lock_settle, settling in 176.5 ns with 0.017 degrees a cycle of drift, for 1076 s of
CPU against 977 s at 350 ns. The ss run stays at 600 ns.
