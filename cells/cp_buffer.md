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

- The tails (MTN 8 fins at l = 100 nm, MTP 8 fins at l = 60 nm) take their gates from the pump's arrays, so
  the buffer's current follows Icp. More tail current only costs headroom at the window edges.
- The input pairs are slvt (4 fins) to widen the input range at both ends of the window, and 100 nm long to
  keep the offset from their unequal drain voltages small.
- The mirror loads are lvt with 8 fins at l = 60 nm. The wide loads run at a low VSG, which leaves the pairs
  drain voltage where one half's tail runs out of headroom.

## Operating point at tt

From a DC deck outside the benches (bias_cgm, cp_steer and cp_buffer on the netlist), code 16, OUT held at
0.350 V, CP_EN low so that both array currents go into DUMMY and cancel.

| Quantity | Value |
|---|---|
| DUMMY against IN | 0.3497 V against 0.350 V |
| TN, I(MTN) | 0.079 V, 11.5 uA |
| TP, I(MTP) | 0.654 V, 11.3 uA |
| LN, LP | 0.404 V, 0.279 V |
| I(MIN1), I(MIN2) | 5.82 uA, 5.69 uA |
| I(MIP1), I(MIP2) | 5.68 uA, 5.59 uA |

With PD held still and CP_EN high the buffer carries a whole array current, and DUMMY sits well off IN
(66 mV below it with PD high and 69 mV above it with PD low, before the change below). The benches never
hold PD still in lock, and the offset bench starts DUMMY near its switching level for that reason.

## Figures

The buffer has no row of its own. Its error shows in the pump's mismatch while PD switches. DUMMY - OUT
with CP_EN low (static) and with PD switching at 500 MHz (mean over 15 to 21 ns, code 16, OUT held), from
decks outside the benches on the schematic netlists:

| Corner, level | static | switching | mean current into OUT while switching |
|---|---|---|---|
| ss, VT_LO 0.2375 V | +4.8 mV | +5.2 mV | +15.9 nA (UP - DN +0.23 %) |
| ss, VT_HI 0.4275 V | -3.2 mV | -2.1 mV | +13.0 nA (+0.22 %) |
| tt, VT_LO 0.25 V | +3.7 mV | +4.0 mV | -9.0 nA (-0.11 %) |
| tt, VT_HI 0.45 V | -2.8 mV | -2.3 mV | +11.3 nA (+0.14 %) |
| ff, VT_LO and VT_HI | +2.9 and -2.3 mV | not run | not run |

Before the mirror loads were widened and the pairs lengthened, the same decks gave +16.2 and -12.5 mV
switching at ss (UP - DN +1.00 % and -0.49 %). pump_dc, which holds PD still, gives 0.2209 % at ss and
0.0614 % at tt with this buffer, and 0.0607 %, 0.2282 % and 0.0228 % at tt, ss and ff with the former one
(CI at 5ee15f1). The note "Pump buffer offset at the window edges" has the variants that were tried.
