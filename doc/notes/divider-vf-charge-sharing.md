# Divider: VF floats up at even N

At even N the half-cycle stage of div_out is idle, and its output VF should sit at VSS. It is a dynamic
node, though. While CK is high, f_y is precharged low, so the PMOS that f_y drives conducts while the
CK-gated PMOS above it is off, and VF is left joined to f_4, which was charged to VDD in the low half. The
charge is shared at every rising edge of CK. In the divider transient of the noise bench (N = 16, 4 GHz,
schematic, tt, commit 4f62918) VF rose to 0.2 V in every high half of CK, and to 0.34 V in the half where
V falls, where VPRE's rise couples into it. VR droops in the same way, from 0.7 V to about 0.56 V, while CK
is low and r_f3 shares its charge.

The NOR that makes VPRE reads VF on its series PMOS and on one of its NMOS. With 0.31 V on both gates as V
falls, VPRE rises from VR on 9 uA, where it falls on 31 uA at V's other edge, and takes 18 ps against 13 ps.
In the edge model that makes it the largest divider stage (0.062 ps at tt, 0.067 ps at ss, 0.059 ps at ff).
It also slows V's falling edge, and the NOR's sizes that bring N = 16 to 50 % duty were chosen with this in
place.

Fix (made since, see the note on the divider at doubled wire loads): hold VF low statically at even N, for example with a small NMOS from VF to VSS gated by
n0b, or give VF a clocked keeper as the toggle flop's nodes have. The divider and noise benches must be run
again afterwards, since V's falling edge will move.
