# div23

div23 is the extended-range 2/3 prescaler cell of the divider chain, built from two TSPC flip-flops that
share the input clock CKI. The count flop takes D = !(CKO | RST | MODO & P), so on its own it toggles CKO on
every rising CKI edge and divides by 2. The modulus flop takes D = !(CKO & (MODI | EXT)) and drives
MODO = CKO & (MODI | EXT) one CKI cycle later. Once per chain cycle the modulus from the next cell (MODI)
reaches this cell, MODO goes high for one input cycle, and if P is high the count flop holds CKO low for
one extra cycle, which makes that output period 3 input cycles long. Three cells are placed in the divider,
the first clocked by CK at up to 5 GHz, and the first cell's MODO is the chain output MOD that clocks
div_out's toggle.

EXT makes a cell behave as the last of the chain whatever MODI does. The divider drives it from EXTB on the
second cell, and the same signal holds the third cell reset, so the chain runs two or three cells (ratios 4
to 7 or 8 to 15) without a third cell running freely in the two-cell cycles.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| CKI | in | clock (CK for the first cell, the previous cell's CKO for the others) |
| MODI | in | modulus from the next cell's MODO (VDD on the third cell) |
| P | in | program bit, 1 adds one input cycle in the modulus cycle |
| EXT | in | 1 ends the chain at this cell (EXTB on the second cell) |
| RST | in | 1 forces CKO low (RST0 on the first cell, EXTB on the third) |
| CKO | out | divided clock to the next cell |
| MODO | out | modulus to the previous cell, MOD from the first cell |

## Circuit and sizing

The count flop's first stage is a clocked complex gate. Its PMOS stack (CKO, RST, then MODO parallel to P)
has the clocked PMOS MPAC next to the output node a_x. With the clocked device at VDD instead, the stack's
internal nodes stayed charged while CKI was high and shared that charge onto a_x when CKO fell, which gave a
false output edge and made N = 16 count 12. All devices on the count path have 2 fins for 5 GHz, except the
single pull-downs of the first stage.

The second-stage node a_y has a weak keeper, MPKA (1 fin, l = 80 nm, gated by a_q). At ss and 125 C with
mismatch, a_x floats up to about 0.2 V by MPAC's leakage while CKO falls with CKI high, and the 2-fin stack
then sagged a_y far enough in the third cell (clocked at 1 GHz) to make a false edge. The keeper holds a_y
while a_q is low and is easily overcome by the stack. The modulus flop has no keeper because its 1-fin stack
could not win against one in time at ff (N = 16 to 20 counted half their ratio there).

The third stage output a_q floats while CKI is low and drooped to about 0.47 V on a light load by charge
sharing with the node under it. It is therefore buffered through two inverters (a_qb, then CKO with 2 fins),
so the next cell's clock and the cell's own feedback see a static level. The modulus flop runs once per
chain cycle and is kept at minimum size. Its output inverter drives the four MODO gates of the count flop
and the previous cell.

## Operating point at tt

Taken from a transient of the whole divider at N = 16 on the schematic netlists (commit 5c93fd2), with CK at
5 GHz through the bench's two receiver-like inverters for 100 cycles and then held low for 4 ns. Each cell
has its own supply source. The held state is the first cell's.

| Condition | I(VDD) |
|---|---|
| first cell, CKI at 5 GHz | 8.8 uA |
| second cell, CKI at 2.5 GHz | 4.6 uA |
| third cell, CKI at 1.25 GHz | 2.1 uA |
| first cell, 4 ns after CKI stops low | 151 nA |

| Node | Held state |
|---|---|
| a_x, a_y, a_qb | 0.70 V |
| a_q, CKO | 0.00 V |
| b_x, b_y | 0.70 V |
| modb | 0.46 V, floating and leaking down |
| MODO | 0.00 V |

## Measured

The divider bench clocks the chain and div_out from a 5 GHz pulse through two inverters and counts CK cycles
per V period for N = 12 to 20 (`signoff sim signoff/vesra.toml divider --corner CORNER`, schematic).

| Run | Count errors | Worst duty error | FB_MON errors | CPU |
|---|---|---|---|---|
| CI run at commit 5ee15f1, tt | 0 | 0.3188 % | 0 | 711 s |
| CI run at commit 5ee15f1, ss | 0 | 0.4082 % | 0 | 643 s |
| CI run at commit 5ee15f1, ff | 0 | 0.2781 % | 0 | 685 s |
| tt, commit 7e0e65d, before the redraw | 0 | 0.3188 % | 0 | 583 s |
| tt, commit 5c93fd2, div23 and div_out redrawn | 0 | 0.3188 % | 0 | 518 s |

The offset bench at ss (seed 1) gave 7.397 ps both before and after this cell's redraw (commits 7e0e65d and
4784241), since the redraw keeps every device name and so every mismatch draw.
