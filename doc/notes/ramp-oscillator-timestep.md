# Oscillator staircases stopped at -40 C

The ramp bench measures the oscillator in staircase runs, the band and VTUNE stepped together with
BAND_FAST high. With a 2.5 ps longest step, the longest that the model bench used, the runs at -40 C
stopped with "timestep too small" at the V-to-I's node xvco.xv2i.d (tt bank run at 5.0 ns, ff at 0.32 ns)
and once at node vdd (tt grid run at 1.66 ns). A 5 ps longest step stopped at 27 C as well. At 2 ps the tt
grid ran through at -40 C, but the ff runs at -40 C still stopped and were made again at 1 ps, which took
the bench to 254 s of CPU at ff.

The cause lay in the oscillator level: the unused output buffer on CK2 had no load, and its last stage
switched in about a picosecond (see the note on the dummy buffer's load). With that buffer loaded by 20 fF
the bench runs at a 5 ps longest step, 50 points a cycle at 4 GHz, and makes a run again at 2 ps if it
stops. At tt the grid moved by 0.07 % at most against the 2 ps runs, and the transistor part of the bench
fell from 124 s to 72 s of CPU.
