# Settle run at ss stopped during the supply ramp

With the controller driving the settle deck's controls, the ss run stopped in its open part with "timestep
too small" at 0.343 ns, just after the 300 ps supply ramp, and ngspice named no node. The tt run of the same
deck went through. The controller's reset drives PRESET high, and the first dac_bridges put it at the full
0.665 V 20 ps into the run, while VDD was still near zero and BIAS_EN was low, so the bias was off.

Short runs of the deck to 0.6 ns at ss (band 10, VTUNE 0.368 V, reference edge at 0 ps, schematic, commit
35852ee plus the change named) showed that any one of these gets past the ramp:

| Change | Result |
|---|---|
| none | stopped at 0.343 ns |
| PRESET held low by a source | through |
| BIAS_EN held at VDD by a source | through |
| PRESET from a source that ramps with VDD | through |
| every controller output scaled by v(VDD)/VDD after its dac_bridge | through, and the open part to 28 ns too |

The old deck had PRESET low and BIAS_EN high from the start, which is why it never met this. We kept the
last change. A high output now follows the supply while it ramps, as a flop on VDD would, and is exactly the
dac_bridge's level once the ramp has ended.
