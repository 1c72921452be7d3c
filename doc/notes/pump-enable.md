# Pump enable at the switch gates

CP_EN no longer touches the pump's bias. The reference branch, the two 64-unit arrays and the replica
loop that sets NBIAS run whenever IB_CP flows, and CP_EN only decides where the array currents go. While
CP_EN is low, both the UP and the DN current are steered into DUMMY, which the buffer holds at OUT, so OUT
sees almost no charge and the arrays' gates stay at their working levels. As soon as CP_EN rises, the
switches follow PD and PDB again.

## Gate logic

Each of the four output switches now has its own gate, formed in cp_steer from PD or PDB and the enable:

| switch | role | gate | when CP_EN is low |
|---|---|---|---|
| MUO | UP into OUT | GUO = NAND(PD, EN) | held high, off |
| MUD | UP into DUMMY | GUD = NOR(PDB, ENB) | held low, on |
| MDO | DN out of OUT | GDO = NOR(PD, ENB) | held low, off |
| MDD | DN out of DUMMY | GDD = NAND(PDB, EN) | held high, on |

With CP_EN high the four gates follow PDB, PD, PDB and PD as before, one gate later. PD and PDB each drive
one NAND and one NOR input, so the detector sees equal loads on both outputs. In every arm the pair of
switches changes on edges of the same kind (both from series stacks or both from single devices), so
the make-before-break timing of the arm is kept. The series pairs have twice the fins of the parallel
devices. PD and PDB drive the device at the rail end of each stack and the enable drives the one next to
the output (see the stall below).

The enable switch in series with the reference diode and the two devices that parked PBIAS at VDD and
NBIAS at VSS are gone. The code switches now feed PBIAS directly, which takes one small drop out of the
reference branch.

## Results

A scratch transient of bias_cgm and the pump alone was run outside the benches (schematic, code 16, OUT
held at VDD/2, PD at 250 MHz and 50 % duty, CP_EN rising at 30 ns, 70 ns run, gear integration). Before is
commit 824da95, after is commit a4db38d. The working levels are those at the end of the run after the
change. The runs with the former pump stopped with a timestep too small at the source driving PD or PDB,
10.5 ns (tt) and 4.1 ns (ss) after CP_EN rose, so their figures end there.

| corner | | PBIAS at CP_EN rise | NBIAS at CP_EN rise | within 10 % after | net charge into OUT, 20 ns with CP_EN low | first cycle, DN and UP half |
|---|---|---|---|---|---|---|
| tt | before | 0.700 V | 0.000 V | over 10.5 ns | -2.89 fC | -0.07 fC, +6.70 fC |
| tt | after | 0.286 V | 0.354 V | at once | -0.021 fC | -32.49 fC, +32.50 fC |
| ss | before | 0.665 V | 0.000 V | over 4.1 ns | -0.82 fC | +0.09 fC, +3.34 fC |
| ss | after | 0.260 V | 0.356 V | at once | -0.019 fC | -25.96 fC, +25.98 fC |

Before the change the two halves of the first cycle carried a net UP charge of 6.6 fC at tt and 3.4 fC at
ss, and at tt the second cycle still carried 13 fC. With the bias running, every cycle from the first
nets within 0.03 fC of zero. The charge while disabled was the coupling of the toggling switch gates into
OUT and is now about a hundredth of it, because the gates of MUO and MDO stay still. The ff corner was not
run in this deck.

Benches on the schematic. Before is commit 824da95. After is commit a4db38d, except pump_dc, which ran at
commit 1042f62 (the two differ only in the order of the gate-logic stacks, which sets no static level).

| bench | corner | figure | before | after |
|---|---|---|---|---|
| pump_dc | tt | pump_mismatch, icp_r1_error | 0.06 %, 1.2 % | 0.061 %, 1.28 % |
| pump_dc | ss | pump_mismatch, icp_r1_error | 0.26 %, 4.3 % | 0.228 %, 3.87 % |
| pump_dc | ff | pump_mismatch, icp_r1_error | 0.02 %, 3.5 % | 0.023 %, 3.64 % |
| pump | ff | reference_spur | -36.61 dBc | -36.60 dBc |
| offset | ss | static_offset | 5.6 ps | 7.40 ps |
| cycles | tt | lock_count, lock_correction, power | 0, 1, 0.858 mW | 0, 1, 0.862 mW |

In the cycles bench the ten cycles now end closer to lock: the error fell from 20.1 to 10.6 degrees before
and from 20.3 to 8.9 degrees after at N = 20, from -19.9 to -8.5 and from -19.7 to -6.7 at N = 15, and from
19.6 to 11.2 and from 19.9 to 10.3 at N = 13. C1 moved by -0.48 mV before and -0.71 mV after at N = 20.

The offset at ss grew by 1.8 ps and stays far inside its 60 ps limit. The worst held level is VTUNE
0.2375 V with seed 1, where the pump's own part is -11.0 ps. The offset over mismatch seeds 2 to 8 was not
run, and neither were the other corners of pump, offset and cycles.

## Stall in the offset deck at ss

With the signal at the output end of each stack, the offset bench at ss stopped 1.22 ns into its first
held level (seed 1, VTUNE 0.2375 V) with a timestep too small, at the first falling edge of PD. The same
deck ran to the end with the former cp_steer and with the stacks turned round, and gear integration did
not help, so the stall follows the circuit rather than the integration method. We did not find which node
the solver could not settle. Taking PD and PDB at the rail end of each stack costs a little speed on the
gate edges, because the inner node now follows the signal, but it removed the stall.
