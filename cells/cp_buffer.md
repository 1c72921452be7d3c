# cp_buffer

The buffer holds DUMMY at OUT's level, so the pump's arrays see the same drain voltage whichever way the
switches steer them. It is a unity-gain follower built from two complementary halves whose outputs are summed
at DUMMY. The NMOS half (MIN1, MIN2 with the PMOS mirror MLN1, MLN2 and the tail MTN on NBIAS) works near the
bottom of the tuning window, and the PMOS half (MIP1, MIP2 with the NMOS mirror MLP1, MLP2 and the tail MTP
on PBIAS) near the top, and both work in the middle. DUMMY is fed back to the second input of each pair.
The tails take their gates from the pump's own NBIAS and PBIAS, so the buffer's current scales with Icp.
CDUM (1 pF) holds DUMMY through each 500 MHz steering edge, when the buffer must take over a whole array
current at once.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| IN | in | OUT of the pump, the level to copy |
| DUMMY | inout | the pump's dump node, driven to IN |
| NBIAS, PBIAS | in | tail gates from cp_steer |

## Sizing

- The tails (MTN 8 fins at l = 100 nm, MTP 8 fins at l = 60 nm) carry about 1.2 Icp, so each half can absorb
  a whole array current when PD holds still.
- The input pairs are slvt (4 fins, l = 40 nm) to widen the input range at both ends of the window.
- The mirror loads are lvt with 2 fins at l = 60 nm.

## Operating point at tt

From the DC deck build/op/op_tt.sp (bias_cgm, cp_steer and cp_buffer on the netlist, commits 7e0e65d and
8c3cc5c give the same values), code 16, OUT held at 0.350 V, CP_EN low so that both array currents go into
DUMMY and cancel.

| Quantity | Value |
|---|---|
| DUMMY against IN | 0.3496 V against 0.350 V |
| TN, I(MTN) | 0.110 V, 13.2 uA |
| TP, I(MTP) | 0.626 V, 16.4 uA |
| LN, LP | 0.300 V, 0.375 V |
| I(MIN1), I(MIN2) | 6.55 uA, 6.66 uA |
| I(MIP1), I(MIP2) | 8.11 uA, 8.26 uA |

With PD held high and CP_EN high the buffer sinks the whole DN current (16.5 uA), and DUMMY sits 66 mV below
IN (0.284 V). With PD held low it sources the UP current and DUMMY sits 69 mV above IN. The benches never
hold PD still in lock, and the offset bench starts DUMMY near its switching level for that reason.

## Figures

The buffer has no row of its own. Its error shows in the pump's mismatch while PD switches. In a transient
with PD at 500 MHz and 50 % duty into 50 pF (ss, code 16, schematic, a script outside the benches) DUMMY sat
22 mV below OUT at VT_HI and 11 mV above it at VT_LO, where UP - DN averaged -1.27 % and +0.58 % against
-0.17 % in the middle of the window. pump_dc, which holds PD still, gives 0.0607 % at tt (CI at 5ee15f1) and
0.0613 % at tt after the drawing (commit 8c3cc5c).

## Open

At 0.665 V the complementary pairs run short of tail headroom at the window edges, which gives the DUMMY
offsets above (pump_buffer_offset).
