# ref_buffer

The reference buffer squares up the reference clock (REF) for the detector. It is four static inverters in a
row, so R has the polarity of REF. The first two are small to keep the load on REF light and to restore a slow
edge from the pad, and the last two have 4 fins so that R is driven like V, which leaves div_out through an
inverter of the same size. pfd_flow drives the detector's V input through a second copy of this cell, so R
and V reach the detector alike there.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| REF | in | 250 MHz reference clock |
| R | out | buffered reference, to pfd_kikkert |

## Sizing

| Net | Gate | nfn/nfp | Reason |
|---|---|---|---|
| ra | inv | 2/2 | input stage, light load on REF |
| rb | inv | 2/2 | restores the edge from the pad |
| rc | inv | 4/4 | matches div_out output stage |
| R | inv | 4/4 | matches div_out output stage |

The noise estimate reads the buffer's stages by their nets (xref.ra, xref.rb, xref.rc), so these names must
stay.

## Operating point

From a transient of the netlist at tt (commit 4e221a6, schematic), with REF driven through 1 kOhm by a
20 ps edge and R loaded by pfd_kikkert, as in pfd_flow.

| Condition | ra | rb | rc | R | I(VDD) |
|---|---|---|---|---|---|
| REF low | 0.70 V | 0 V | 0.70 V | 0 V | 1.0 nA |
| REF high | 0 V | 0.70 V | 0 V | 0.70 V | 1.0 nA |

| Figure | Value |
|---|---|
| Delay REF to R, rising | 25.2 ps |
| Delay REF to R, falling | 24.9 ps |
| Supply charge per REF rise | 2.0 fC |
| Supply charge per REF fall | 0.9 fC |

The delays run from mid-rail at REF to mid-rail at R. The rise and fall differ by 0.4 ps, so the buffer adds
almost nothing to the detector's static offset.

## Measured figures

The cell has no bench of its own. pfd_flow runs it twice (R and V paths) with the detector.

| Run | Corner | Wrong transitions | Glitches | Worst settling | CPU |
|---|---|---|---|---|---|
| CI at 5ee15f1, drawn device by device | tt, ss, ff | 0 | 0 | 111.3, 159.1, 83.1 ps | 69, 67, 68 s |
| `signoff sim` at 023cf1b, drawn device by device | tt | 0 | 0 | 111.3 ps | 66 s |
| `signoff sim` at 8d7c04e, drawn from gates | tt | 0 | 0 | 111.3 ps | 66 s |

## Simulation hazards

Short benches stop with "timestep too small" at node ref or xref.ra when the longest step is too long (10 ps
at tt, 5 ps at ff in pfd_flow), and in the whole loop the named node can move to xref.rb. These nodes rest at
a rail, where a device of the stage has almost no drain-source voltage. The likely cause, not checked, is
that the kit's BSIM-CMG model swaps source and drain as VDS changes sign. Neither a lower source resistance
nor Gear integration helped, so the benches that hold this cell use a shorter longest step (2.5 ps in
pfd_flow) or a node tolerance of 10 uV in the loop decks.
