# Gate cells move the offset bench's mismatch draws

The offset bench gives every transistor a threshold shift drawn from the seed and a hash of the transistor's
instance path. When div_out was redrawn from gate cells, its transistors moved one level down and got new
names (xdiv.xout.mntm became xdiv.xout.xtm.mn), so seed 1 now draws a different shift for each of them. The
circuit is the same (netgen matches it with the netlist before the redraw, and the divider bench at tt gives
the same counts and duty to four digits), but the offset at ss with seed 1 moved from 7.397 ps at VTUNE
0.2375 V to 5.752 ps at 0.3325 V. div23 was redrawn with its device names kept and gave 7.397 ps unchanged.

Nothing in the cell needs fixing. Figures of the offset and offset_seeds benches from before the gate cells
are not comparable seed by seed with later ones, and the same will happen in the detector when it is placed
from gates. Keying the draw on the old flat device names would keep the seeds, but the gates have no such
names. The path key therefore stays, and both offset benches need a new run once the redraws are in.
