# bias_cgm

The core is a constant-gm loop in weak inversion. MN1 (2 units, diode) and MN2 (16 units, K = 8)
share their gates on VN, MN2 runs over RGM, and the PMOS mirror MP2 (diode) and MP1 (4 units each)
forces the two branches to carry the same current. That current is close to n·kT·ln 8 / (q·RGM), about
1 uA at tt, and it rises in proportion to absolute temperature. IB_VM is a straight copy of it (MVM) for
the monitor, and IB_WIN a second one (MWIN) for the lock window's monitor. IB_CP is built from two shares that both go as 1/R. MCP, one MP2 instance, gives a quarter of
the core's PTAT current. MC1 carries a copy of one MN1 instance (MCS), and its VSG, which falls with
temperature, sits across RCT. The RCT current passes through the slvt cascode MC2 into IB_CP. The sum is flat
to a few percent over temperature, and since both shares scale as 1/R, Icp times R1 holds over the passive
spread too.

The start-up senses VN. MSU1 (l = 2 um) pulls SU up with about 0.5 uA, and MSU2 (four MN1 copies) pulls it down
with about 2 uA once the core runs. While VN is low, SU is high and MSU3 pulls current out of VP, which starts
the loop. With BIAS_EN low, MSU4 stops the kick, MOFFP pulls VP to VDD, MOFFN pulls VN to VSS and MOFFC parks
CG high, so every output is off. The CTAT branch needs no start-up of its own, because MCS pulls CG down as
soon as VN rises.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| BIAS_EN | in | high runs the bias |
| IB_CP | out | about 1 uA into the pump's MIB diode, flat over temperature |
| IB_VM | out | about 1 uA PTAT into the monitor |
| IB_WIN | out | about 1 uA PTAT into the lock window's monitor |

## Sizing

- RGM (65 kOhm times rfac) sets the core current, and RCT (320 kOhm times rfac) the CTAT share.
- MN1 has two units to average its offset. MP1 and MP2 use 2x the minimum length for output resistance.
- MSU1 is 2 um long. At 500 nm it carried about 2 uA, SU stayed at 0.25 to 0.37 V after start-up, MSU3 kept
  pulling current out of VP, and IB_CP read 2.1 uA at tt. Four MN1 copies in MSU2 now hold SU near 10 mV.
- MC2 is slvt to leave IB_CP headroom into the pump's diode at ss cold.
- MWIN matches MVM (four 1-fin units on VP). Each monitor has its own line because its MD diode takes
  the whole 1 uA, and two diodes on one line would halve it.

## Operating point at tt

From a DC deck outside the benches (bias_cgm, cp_steer and cp_buffer on the netlist, commit 7e0e65d),
BIAS_EN high, IB_CP into the pump at code 16, IB_VM into a 2-fin diode.

| Quantity | Value |
|---|---|
| VP, VN, VR | 0.406 V, 0.322 V, 0.064 V |
| I(MP2), I(MP1) | 0.99 uA, 1.02 uA |
| SU, I(MSU1) | 0.013 V, 0.57 uA |
| CX, CG | 0.441 V, 0.246 V |
| IB_CP | 1.07 uA (MCP 0.26 uA, MC2 0.81 uA) |
| IB_VM | 1.02 uA |

benches/blocks_dc.py at tt (commit 2390b80, same circuit) gives IB_CP 1.059 uA and IB_VM 1.002 uA into its
own diode loads after a supply ramp, with SU at 12.9 mV.

## Figures

pump_dc, schematic, Icp at code 16 with OUT at VDD/2 and its product with R1 against its value at tt and
27 C (16.50 uA with R1 nominal):

| Run | icp_r1_error |
|---|---|
| CI at 5ee15f1, tt, ss, ff | 1.275 %, 3.904 %, 3.638 % |
| tt at 7e0e65d (before the drawing) | 1.2753 % (16.71, 16.52, 16.388 uA at -40, 27, 125 C) |
| tt at 8c3cc5c (after the drawing) | 1.2754 % (16.71, 16.52, 16.388 uA) |

Before the CTAT share was added the pump current went from 12.4 uA at -40 C to 20.9 uA at 125 C at tt. The
worst case now is ss with passives at 0.8 and 125 C (8.4 %), where the larger current runs the pump's
reference mirror short of headroom. The start-up was checked with benches/blocks_dc.py at ss cold, tt, ss,
ff and ff hot at 0.665 V, where IB_CP came up to 0.87 to 1.36 uA and SU settled at 8 to 27 mV.

IB_WIN was added later (commit 8facfb1). It loads VP with four more gates and changes nothing else. pump_dc
at tt (signoff sim, schematic) gives 16.71, 16.52 and 16.388 uA at -40, 27 and 125 C and an icp_r1_error of
1.2758 %. In the lock_window bench's deck at tt IB_WIN carries 1.016 uA into the window monitor's diode at
0.322 V.
