# lock_window

The lock window tells the controller whether the loop is near its lock point or only somewhere in the
detector's ±90° range. In the forward sequence PD is XNOR(R, V), so its mean over a reference cycle is
VDD·(1 - θ/180), θ being V's lead over R in degrees. That is VDD/2 in lock, and PD sits at a rail in the
frequency states. This cell averages PD through two RC sections into PD_MEAN, and a second vmon, clocked by
R, compares PD_MEAN with 9/14 and 5/14 of VDD. Both PD and the ladder scale with VDD, so the window is θ from
64.3° to 115.7° (±25.7°) at every corner.

PD and PDB each drive one 1-fin inverter, so the pump still sees equal loads on them. The PDB inverter's
output (PDI, which has PD's sense) feeds the filter, and the PD inverter's output (PDBI) drives a dummy
first section of the same R and C, so both inverters switch the same load.

| Flag (second vmon) | Meaning |
|---|---|
| WIN_HI (its VT_HI) | PD_MEAN above 9/14 VDD: V leads by less than 64.3°, or R runs fast (PD held high) |
| WIN_LO (its VT_LO) | PD_MEAN below 5/14 VDD: V leads by more than 115.7°, or V runs fast (PD held low) |

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| PD | in | detector output, to the dummy inverter |
| PDB | in | detector output, to the inverter that feeds the filter |
| PD_MEAN | out | PD's mean, to the VTUNE input of the window's vmon |

In vesra_pll the window's vmon is `Xwindow_mon VDD VSS PD_MEAN R IB_WIN WIN_HI WIN_LO WINDOW_MID vmon`, with
its own 1 uA bias line IB_WIN from bias_cgm. WINDOW_MID, its ladder's middle tap, is left open.

## Sizing

| Device | Size | Reason |
|---|---|---|
| MPA, MNA, MPB, MNB | 1 fin, l 20n | least load on PD and PDB, equal on both |
| R1, R2 | 200 kOhm times rfac | 10 ns sections, far above the inverters' 4 to 6 kOhm |
| C1, C2 | 50 fF times cfac | 10 ns sections |
| RD, CD | as R1, C1 | dummy load for the PD inverter |

The sections ride on each other, so the two poles sit at 3.8 ns and 26.2 ns at tt, and PD_MEAN lags a steady
phase ramp by R1·(C1 + C2) + R2·C2 = 30 ns (7.5 reference cycles). The 500 MHz ripple that the filter leaves
on PD_MEAN is 0.9 mV peak to peak, and the comparator kicks it by about 1 mV at each clock edge. The inverters'
output resistance (about 4 kOhm low and 6 kOhm high) is 2 to 3 % of R1. With the detector's own delays it
puts PDI's mean at 90° 0.31 mV below VDD/2, which is 0.08°.

The bench and the probes read PDI, S1 and SD by name, so those labels must stay.

## Operating point at tt

From a transient of the lock_window bench's deck with V's lead held at 90° (commit 8facfb1, schematic),
averaged over the last eight reference cycles of 25:

| Quantity | Value |
|---|---|
| PDI mean, range | 0.3497 V, 7 mV to 689 mV |
| PDBI mean | 0.3474 V |
| S1 | 0.333 to 0.367 V |
| PD_MEAN mean, range | 0.3500 V, 348.6 to 352.4 mV (ripple and kickback) |
| Cell supply current | 1.79 uA |
| Window vmon supply current | 104.6 uA (its ladder) |
| IB_WIN | 1.016 uA, node at 0.322 V |
| WIN_HI, WIN_LO | low |

## Measured figures

From the lock_window bench at commit 8facfb1 (schematic). V's lead is swept at 0.75° a cycle across each
edge, and the edge is where the settled PD mean meets the threshold that the comparator showed, so the
filter's lag is left out. The sweep resolves the threshold to ±0.375°.

| Corner | Lower edge (WIN_HI) | Upper edge (WIN_LO) | Half-widths | Thresholds (x VDD/14) | Lag (cycles) | CPU |
|---|---|---|---|---|---|---|
| tt | 64.93° | 116.43° | 25.07°, 26.43° | 8.982, 4.963 | 8.2 | 79 s |
| ss | 66.08° | 115.93° | 23.92°, 25.93° | 8.906, 5.005 | 11.6 | 75 s |
| ff | 65.15° | 116.02° | 24.85°, 26.02° | 8.956, 4.993 | 5.5 | 87 s |

The lag column is the time from the lead passing the edge to the first changed decision. It includes up to
one cycle of sampling.

In the whole deck (cycles bench at tt, commit d1ae840, schematic) the cell draws 1.5 uW and its monitor
73.1 uW at 5.0 GHz.
