# vmon

The monitor tells the controller when VTUNE leaves its tracking window. A resistor ladder (2.5k, 1k, 1k,
2.5k) sets VH at 9/14 of VDD (0.45 V), VMID at VDD/2 and VL at 5/14 of VDD (0.25 V), and since every
resistor follows rfac the taps hold their ratios. Two clocked comparators compare VTUNE with VH and with
VL once per rising edge of CLK (the reference). Each has a resistively loaded preamp, a latch with a
clocked tail, a NAND set-reset latch that holds the decision through the precharge half, and an inverter.
VT_HI is high while VTUNE is above VH and VT_LO is high while VTUNE is below VL. VMID also drives the loop
filter's preset.

The top level places a second, identical instance (Xwindow_mon) for the lock window. It compares PD's mean
from lock_window instead of VTUNE, takes its bias from IB_WIN and is clocked by R as well, and its VT_HI and
VT_LO become WIN_HI and WIN_LO (see lock_window).

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VTUNE | in | loop filter output |
| CLK | in | reference clock, 250 MHz |
| IB_VM | in | 1 uA from bias_cgm, into the MD diode |
| VT_HI | out | VTUNE above 9/14 VDD, to the controller |
| VT_LO | out | VTUNE below 5/14 VDD, to the controller |
| VMID | out | VDD/2 from the ladder, for the filter preset |

## Sizing

| Device | Size | Reason |
|---|---|---|
| RL4, RL3, RL2, RL1 | 2.5k, 1k, 1k, 2.5k | taps at 9/14, 1/2 and 5/14 of VDD, 1.75 kOhm at the VMID tap |
| MHA, MHB, MLA, MLB | 16 units of 1 SLVT fin | pair offset of about 7 mV sigma |
| MHT, MLT | 4 fins, l 40n | twice MD, 2 uA tail |
| RHA, RHB, RLA, RLB | 200 kOhm | preamp gain near 5 with 0.2 V across the load |
| MH1, MH2, ML1, ML2 | 4 units of 2 fins | latch offset divided by the preamp gain |
| MH7 to MH10, ML7 to ML10 | 1 fin | precharge, including the inner nodes, so no decision is remembered |

The VT_HI comparator feeds VTUNE to MHA and VH to MHB, and the VT_LO comparator feeds VL to MLA and VTUNE to
MLB, so both outputs are low inside the window. The set-reset latches (HQ, HQB and LQ, LQB) and the ladder
taps VH and VL are probed by name, so their labels must stay.

## Operating point at tt

From a 400 ns transient under build/op (netlists of commit 21a7318) with bias_cgm supplying IB_VM, VTUNE
held at 0.35 V and CLK at 250 MHz, averaged from 250 to 400 ns:

| Quantity | Value |
|---|---|
| VH, VMID, VL | 0.450 V, 0.350 V, 0.250 V |
| Ladder current | 100 uA |
| I(MD), IB_VM node | 1.00 uA, 0.322 V |
| I(MHT), I(MLT) | 1.99 uA, 1.93 uA |
| Preamp outputs, VT_HI comparator | 0.676 V (MHA side), 0.326 V (MHB side) |
| Preamp outputs, VT_LO comparator | 0.688 V (MLA side), 0.326 V (MLB side) |
| I(MHS), I(MLS), mean | 0.25 uA each |
| Monitor supply current | 104 uA |
| VT_HI, VT_LO | low |

The ladder takes almost all of the monitor's current.

## Measured figures

From benches/blocks_dc.py (monitor step) at tt, with VTUNE ramped slowly across each threshold:

| Figure | Before the redraw (023cf1b) | After (efd6ae9) |
|---|---|---|
| VT_HI threshold | 0.4507 V | 0.4507 V |
| VT_LO threshold | 0.2487 V | 0.2487 V |
| Offset from VH, VL | +0.72 mV, -1.30 mV | +0.72 mV, -1.30 mV |
| VTUNE kickback | 0.41 mV | 0.41 mV |

The pump bench, which runs the monitor in the loop's deck, gives a reference spur of -45.13 dBc at tt both
before and after the redraw (commits 023cf1b and 21a7318, schematic).

## Simulating the monitor

- With CLK low both set inputs of each NAND latch sit at VDD, so an operating point at full supply puts the
  latches on their balance points and the first steps regenerate faster than the step control follows.
  Any deck that starts the monitor that way must start the latches set (`.ic` on HQ and LQ at VDD, HQB and
  LQB at 0 V), as the pump bench does.
- The monitor decks give ngspice no explicit maximum step and a 5 ps time step. With tran 2p 400n 0 10p
  they stopped with "timestep too small" at the first clock edges. ngspice exits 0 on such a stop, so the
  benches read the log and the last time point as well.
