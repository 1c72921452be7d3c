# loop_filter

The filter is a passive third-order network. The pump drives IN, where C2 sits to ground and R1 with C1
forms the zero. R3 and C3 add a pole ahead of the oscillator's VTUNE input to hold the 500 MHz ripple that
the XOR detector makes in lock, since it pumps for half of every reference period. The model bench reads
R1, C1, C2, R3 and C3 from this netlist by name, with the wire loads on IN, NZ and VTUNE, so those names
must stay.

The preset connects IN, NZ and VTUNE to VMID through three transmission gates while PRESET is high, so that
the band search and the first lock start from the middle of the window. MPRI and MNRI make PRESETB.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| IN | inout | pump output (CPOUT) |
| VTUNE | out | oscillator control voltage |
| VMID | in | middle of the window, from the monitor's ladder tap |
| PRESET | in | high holds every node at VMID |

## Values

| Part | Value | Sets |
|---|---|---|
| R1 | 2.34 kOhm times rfac | zero at fc/6 with C1 |
| C1 | 63 pF times cfac | zero at fc/6 |
| C2 | 1.31 pF times cfac | pole at 8 fc |
| R3 | 7.35 kOhm times rfac | pole at 13 fc with C3 (83 MHz) |
| C3 | 0.26 pF times cfac | the switch gates on VTUNE add about 2 % |

The filter was placed with `model.linear.place` for tt's measured Icp (16.50 uA) and Kvco (4.324 GHz/V, band
7) at N = 16 and VMID, for a 6.5 MHz crossover. Over the corners and crossings the model bench's bandwidth
then spans 6.62 to 11.44 MHz, with about 1.3 times of room to each end of the 5 to 15 MHz row. R3 was later
halved to 7.35 kOhm for its thermal noise at VTUNE, and C3 raised to 0.26 pF, which moves the pole from
104 MHz to 83 MHz for 1.7 dB more attenuation of the 500 MHz spur. Note that the placement follows the V-to-I's gain over the window, so it must be checked with the
model bench whenever the oscillator changes.

The C1 switch (MNZ, MPZ, 64 fins each) is near 250 Ohm. The C2 switch has 4 fins and the C3 switch 1 fin, to
keep their charge injection small at release. The PRESET inverter has 2 fins and drives the 64-fin gates in
about 50 ps.

## Operating point at tt

With PRESET high all three nodes sit at VMID (0.350 V at tt) and no current flows in R1 or R3. After PRESET
opens they hold that level until the pump moves them.

## Preset timing

benches/blocks_dc.py at tt (commit 2390b80) starts every node at 0 V with PRESET high and opens PRESET at 1.5 us.

| Figure | Value |
|---|---|
| VMID | 0.3500 V |
| NZ (C1) within 1 mV of VMID | 398 ns |
| IN within 1 mV | 336 ns |
| VTUNE within 1 mV | 294 ns |
| VTUNE step at release | -0.005 mV |

C1 charges through the ladder tap's 1.75 kOhm source resistance, so the preset takes about 0.4 us at tt and
583 ns at ss. The controller holds PRESET for 1.02 us, and a bench that starts the loop from preset voltages
must either hold PRESET that long or set the filter nodes with .ic.

## Figures

The pump bench runs the filter with the pump and the transistor oscillator. Its reference spur is -45.13 dBc
at tt, -52.23 dBc at ss and -36.6 dBc at ff (CI at 5ee15f1, schematic), worst at N = 20 and VT_LO, and
-45.13 dBc at tt both before (commit 7e0e65d) and after the drawing (commit 8c3cc5c).
