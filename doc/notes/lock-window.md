# Lock window

The detector's LOCK is high in all four states of the forward sequence, so on its own it says only that V
leads R by somewhere between 0 and 180°. A loop held 80° off its lock point keeps it high. The controller
therefore counts its 64 lock cycles only while the phase is also inside a window around 90°, and it leaves
LOCKED after four cycles in a row outside it.

## Derivation

In the forward sequence PD is XNOR(R, V). With V leading R by θ degrees, PD is low from V's rise to R's rise
and from V's fall to R's fall, so it is low for 2θ of every 360° and its mean is

    mean(PD) = VDD · (1 - θ/180)

At lock (θ = 90°) that is VDD/2. In the frequency states PD sits at a rail, VDD when R runs fast and 0 when
V runs fast. lock_window averages PD through two RC sections into PD_MEAN, and a second vmon compares
PD_MEAN with the taps of its own ladder at 9/14 and 5/14 of VDD. Setting the mean equal to each tap gives
the edges:

| Flag | Threshold | High when | Edge |
|---|---|---|---|
| WIN_HI | 9/14 VDD | V leads by less than the edge, or R runs fast | θ = 180 · 5/14 = 64.29° |
| WIN_LO | 5/14 VDD | V leads by more than the edge, or V runs fast | θ = 180 · 9/14 = 115.71° |

So the window is 90° ± 25.71°. VDD cancels, because PD swings rail to rail and the ladder divides the same
supply. For example, a loop that sits 60° off lock (θ = 30° or 150°) puts PD_MEAN at 0.833 VDD or 0.167 VDD,
which is 0.19 VDD beyond the nearer tap.

The window reuses vmon unchanged, which costs the 100 uA of its ladder (73 uW at tt). Its bias comes from a
new output of bias_cgm, IB_WIN, because each monitor's MD diode takes the whole 1 uA of its line. bias_cgm's
reference netlist for the redraw test was written again with the new output.

## Accuracy

One degree of lead is VDD/180 of PD_MEAN, 3.9 mV at 0.7 V.

**Comparator offset.** The lock_window bench (commit 8facfb1, schematic, no mismatch) found the thresholds
below, to ±1.5 mV (half the step of its sweep). VT_HI's threshold reads low at ss and ff, which is the
comparator's own offset at an input near 0.43 V. A what-if at ss with C1 and C2 ten times larger and R1 and
R2 ten times smaller (the same lag) moved it by 0.8 mV, inside the step, so the kickback into C2 is not the
cause. Mismatch adds vmon's pair offset of about 7 mV sigma (1.8°), which this
bench does not draw.

| Corner | VT_HI threshold against 9/14 VDD | VT_LO threshold against 5/14 VDD |
|---|---|---|
| tt | -0.9 mV (0.23°) | -1.9 mV (0.48°) |
| ss | -4.5 mV (1.21°) | +0.2 mV (0.06°) |
| ff | -2.3 mV (0.57°) | -0.4 mV (0.09°) |

**Ripple.** The filter leaves 0.9 mV peak to peak of 500 MHz ripple on PD_MEAN at tt. In lock the comparator
samples it at the same phase every cycle, so it can only shift an edge, by at most 0.12°. The comparator's
kickback (about 1 mV on C2 at each clock edge) is part of the thresholds above.

**PD's rise and fall delays.** PD falls after V's edges (73 to 80 ps at tt) and rises after R's edges (71 ps),
so each low interval of PD is a few ps shorter than the lead at the detector's pins. The inverter that feeds
the filter adds its own rise and fall difference. Together they put PDI's mean at 90° 0.31 mV below VDD/2,
which moves the window by 0.08°. The window is centred on PD's duty, which is where the pump is balanced,
so the pump's static offset (up to 60 ps, 5.4°, by the static_offset row) moves the loop inside the window and
not the window itself.

**The filter's lag.** The two sections lag a steady phase ramp by R1·(C1 + C2) + R2·C2, which is 30 ns at tt
(7.5 cycles), 43.2 ns at ss (10.8 cycles) and 19.2 ns at ff (4.8 cycles). A held phase error reaches a flag
later than that only when it is small. From lock, a step to a held 60° error crosses the threshold 18.7 ns
(4.7 cycles) later at tt, 27.0 ns (6.7 cycles) at ss and 12.0 ns (3.0 cycles) at ff, and a step into a
frequency state (PD at a rail) 3.2, 4.6 and 2.0 cycles later (step responses of the ideal sections). The
comparator then needs up to one cycle, the controller's synchroniser two more, and the controller clears
locked after four cycles outside, so a held 60° error clears locked within about 12 cycles at tt and 14 at ss.
The lag is also why the bench does not read an edge from the lead at which a flag changes. It takes the
threshold from PD_MEAN at the comparator's samples and finds the lead at which the settled PD mean (the
mean of PDI over each cycle) meets it.

## Measured edges

lock_window bench at commit 8facfb1, schematic:

| Corner | Lower edge | Upper edge | Half-widths | Centre |
|---|---|---|---|---|
| tt | 64.93° | 116.43° | 25.07°, 26.43° | 90.68° |
| ss | 66.08° | 115.93° | 23.92°, 25.93° | 91.01° |
| ff | 65.15° | 116.02° | 24.85°, 26.02° | 90.59° |

Each half-width lies between 15 and 45°, the limits of the window_low and window_high rows. Against 15°
the budget is the static offset (5.4°), the largest tracking band step (band_step_error, under 7°) and
jitter (4 ps, 0.4°). Against 45°, a held 60° error stays outside by more than three sigma of the comparator's
offset.

## Loads on PD and PDB

PD and PDB each gain one 1-fin inverter, and both inverters drive the same first RC section, so the pump's
two inputs stay balanced. pfd_flow and the pump bench now place the cell as the top level does.

| Run (tt, schematic) | Without the window | With it |
|---|---|---|
| pfd_flow: wrong transitions, glitches, worst settling | 0, 0, 111.3 ps (26f4aed) | 0, 0, 111.3 ps (8facfb1) |
| pfd_flow's deck: PDB fall after PD rise, mean over 61 edges | 1.30 ps | 1.25 ps |
| pfd_flow's deck: PDB rise after PD fall, mean over 62 edges | 4.63 ps | 4.92 ps |
| pump: reference spur (N = 20, VT_LO) | -45.12 dBc (26f4aed) | -45.12 dBc (8facfb1) |
| pump: 250 MHz spur | -62.44 dBc | -62.43 dBc |
| pump: bench CPU | 170 s | 180 s |

The skew rows come from pfd_flow's waveforms with and without the window's instance in the deck.

## Whole deck

The cycles bench at tt (commit d1ae840, schematic) runs the whole top level with the window. Its rows are
still met (lock_count 0, lock_correction 1), and the power at 5.0 GHz is 0.934 mW, of which the window cell
takes 1.5 uW and its monitor 73.1 uW. The bench took 959 s of CPU. The offset bench at ss (same commit) still
gives 9.167 ps, and pump_dc at tt an icp_r1_error of 1.2758 %.
