# Vesra datasheet

Vesra is a 3.0 to 5.0 GHz integer-N clock PLL for ASAP7 at 0.7 V ±5 % and -40 to 125 °C, locking to a
250 MHz reference with N = 12 to 20. Kikkert's XOR-type phase-frequency detector drives a switched current
pump into a third-order passive filter, and a ring oscillator with sixteen bands of fifteen switched units
covers the range. A small controller selects the band and watches lock. The figures below come from the
project's benches, run on the leaf cells' schematic netlists with an estimated wire load on every local
net, or from the phase-domain model where marked. Nothing analog is drawn on ASAP7, so no figure comes from
an extracted layout.

## Pins

The IP is the analog top level vesra_pll (spice/vesra_pll.spice) and the controller vesra_ctrl
(rtl/vesra_ctrl.sv), which the integrator places beside it in the digital rows and connects as below.

| Pin | Dir | Block | Use |
|---|---|---|---|
| VDD, VSS | supply | vesra_pll | 0.665 to 0.735 V, one supply for every block |
| REF | in | vesra_pll, vesra_ctrl | 250 MHz reference, rail to rail |
| CLKOUT | out | vesra_pll | N x 250 MHz, drives up to 20 fF |
| RST_N | in | vesra_ctrl | Reset, active low, asynchronous assertion |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | vesra_ctrl | Register writes, clocked by REF |
| reg_rdata[7:0] | out | vesra_ctrl | Register read, one REF cycle after reg_addr |

Between the two blocks, the controller drives BIAS_EN, PRESET, CP_EN, RSTB (the detector's reset), DIV_RSTB
(the divider's own reset), DIV_N[4:0], CP_CODE[4:0], BAND_T[14:0] and BAND_FAST, and reads LOCK, VT_HI, VT_LO, WIN_HI, WIN_LO and FB_MON. The controller's description gives
each of them.

## Registers

| Address | Register | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 band_manual, 2 cp_manual, 3 track_enable | 0 | Clearing enable returns to idle and clears STATUS, except bad_n |
| 1 | DIV_N | 4:0 | 16 | N, 12 to 20. Any other value is refused, sets bad_n and keeps the old N |
| 2 | CP_CODE | 4:0 | 16 | Manual pump code (uA), clamped to 12 to 20. Reads the code in use, which is DIV_N unless cp_manual is set |
| 3 | BAND | 3:0 | 8 | Band override, used when band_manual is set. Reads the band in use |
| 4 | STATUS | 0 locked, 1 lol, 2 ref_lost, 3 cal_done, 4 cal_fail, 5 bad_n | 0 | Read only |
| 5 | COUNT | 7:0 | 0 | Read only. FB_MON rises in the last completed search count (32 on target) |

A normal start writes DIV_N, then CTRL = 0x09 (enable and track_enable). The controller turns on the bias,
holds the filter at VMID for 256 reference cycles, searches the sixteen bands for the one whose count is
nearest the target (each trial takes 384 reference cycles, 1.54 us), closes the loop and sets
STATUS.locked after 64 cycles with LOCK high and the phase inside the lock window. Drift tracking then steps
the band by one when VTUNE leaves its window, so the loop stays locked from -40 to 125 °C.

## Calibration

After CTRL.enable the controller holds the filter at VMID and the divider in reset for 256 reference
cycles, then finds the band in five settle-and-count trials of 128 + 256 cycles, holds BAND_FAST for 64
cycles so that the last band step ends fast, and closes the loop. STATUS.locked follows once the phase has
stayed inside the lock window (±25.7° around the lock point) for 64 cycles, after the window filter has
left the detector's reset. Without the window filter and the loop's pull-in that makes 2307 cycles
(9.23 us).

From the REF edge that takes the enable to STATUS.locked at the register port, the logic bench (signoff
sim at commit 6be2e45, controller RTL around the event-driven model with the vco bench's band tables)
gave the figures below, and the CI runs at cdcfa0e and b3658e2 gave the same:

| Corner | N = 12 | N = 16 | N = 20 | Bands chosen |
|---|---|---|---|---|
| tt | 9.332 us | 9.296 us | 9.472 us | 2, 7, 10 |
| ss | 9.300 us | 9.560 us | 9.344 us | 5, 10, 15 |
| ff | 9.488 us | 9.284 us | 9.404 us | 0, 4, 7 |

Every chosen band holds N x 250 MHz between its frequencies at VT_LO and VT_HI (band_choice), and the
longest time is 9.56 us against the goal of 10 us (calibration_time). The plant's pump is ideal and no
transistor run has yet been made from enable.

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 0.665 | 0.70 | 0.735 | V |
| Junction temperature | -40 | 27 | 125 | °C |
| Reference frequency | | 250 | | MHz |
| N | 12 | | 20 | |
| Output frequency | 3.0 | | 5.0 | GHz |
| Load on CLKOUT | | | 20 | fF |

The corners of every table are tt (0.70 V, 27 °C, passives nominal), ss (0.665 V, 125 °C, passives +20 %)
and ff (0.735 V, -40 °C, passives -20 %).

## Loop dynamics

<!-- dynamics: written by scripts/datasheet.py, do not edit -->

Bandwidth (closed-loop -3 dB of the phase transfer) and phase margin from the model bench at each corner (the CI run at b3658e2), each at the three tuning points VT_LO, VMID and VT_HI of the N's band. A cell gives the bandwidth range in MHz and the least phase margin.

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 6.08 to 7.24 MHz, 65.6° | 5.34 to 6.88 MHz, 66.0° | 6.83 to 7.92 MHz, 62.4° |
| 16 | 8.42 to 10.04 MHz, 65.3° | 7.51 to 9.75 MHz, 63.7° | 8.67 to 10.26 MHz, 64.3° |
| 20 | 10.79 to 13.13 MHz, 63.6° | 9.12 to 12.01 MHz, 61.5° | 11.44 to 13.83 MHz, 64.6° |

<!-- end of dynamics -->

## Supply sensitivity

The V-to-I has two gates tied to VDD, so the oscillator moves with the supply as well as with VTUNE. The loop
follows slow supply changes, but ripple near and above the loop bandwidth reaches the output as jitter.

<!-- supply: written by scripts/datasheet.py, do not edit -->

Kvco and supply pushing from the vco bench, and the period jitter that a 10 mV sinusoidal supply ripple would cause through the closed loop at N = 16, from the model bench (the CI run at b3658e2).

| Corner | Kvco (MHz/mV) | Pushing (MHz/mV of VDD) | Ripple at 1 MHz (ps) | 10 MHz (ps) | 100 MHz (ps) |
|---|---|---|---|---|---|
| tt | 4.19 | 8.46 | 1.22 | 11.5 | 10.8 |
| ss | 4.15 | 9.25 | 1.69 | 13.7 | 11.8 |
| ff | 4.22 | 6.98 | 0.713 | 9.01 | 9.01 |

<!-- end of supply -->

Pushing is from the schematic and the ripple jitter from the model, which takes Kvco, the pump current and
the pushing from the same corner. The period jitter is the peak-to-peak deviation of the period from its
mean, and it scales with the ripple's amplitude. At tt, 10 mV at 10 MHz gives 11.5 ps, so the supply must
keep its ripple near the loop bandwidth under about 0.9 mV for 1 ps. Only the oscillator's pushing is
modelled here. The pump, divider and detector see the same ripple and are left out (see the note on supply
pushing).

## Lock detector

LOCK from the detector is high anywhere in its forward sequence, that is for any lead of V over R between 0
and 180°. The lock window narrows this to the lock point. PD's mean over a reference cycle is
VDD·(1 - θ/180) for a lead of θ degrees, and a second monitor compares it, after two 10 ns RC sections,
with 9/14 and 5/14 of VDD. WIN_HI is high when V leads by less than 64.3° or R runs fast, and WIN_LO when V
leads by more than 115.7° or V runs fast. The controller counts its 64 lock cycles only with both low, and
clears STATUS.locked after four cycles in a row with either high, keeping the band.

From the lock_window bench in the CI runs at cdcfa0e and b3658e2 (schematic), with the filter's lag taken out, and the
filter's lag in ns from the same bench at commit 8facfb1:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lower edge, WIN_HI (deg of lead) | 65.02 | 66.20 | 64.84 |
| Upper edge, WIN_LO (deg of lead) | 116.12 | 116.04 | 116.11 |
| Half-widths from 90° (deg) | 24.98, 26.12 | 23.80, 26.04 | 25.16, 26.11 |
| Flag change after the lead crossed an edge (cycles) | 8.2 | 11.7 | 5.5 |
| Filter lag behind a phase ramp at 8facfb1 (ns) | 30.0 | 43.2 | 19.2 |

The edges are resolved to ±0.4°, and comparator mismatch, which the bench does not draw, adds about 1.8°
sigma to each. By the step response of the ideal sections, a held 60° error reaches its flag 4.7 cycles
after it starts at tt (6.7 at ss, 3.0 at ff), so with the sampling, the synchroniser and the four cycles
STATUS.locked clears within about 12 reference cycles at tt and 14 at ss. The window's monitor takes 105 uA
at tt, most of it in its ladder.

## Power by block

<!-- power: written by scripts/datasheet.py, do not edit -->

Supply power by block at 5.0 GHz (N = 20) over ten reference cycles in lock, from the cycles bench (the CI run at b3658e2, schematic). Each block's VDD pin is fed through its own ammeter in a copy of the top level; the total is the supply's own current, which also feeds the bench's control levels.

| Block | Cells | tt (uW) | ss (uW) | ff (uW) |
|---|---|---|---|---|
| bias | bias_cgm | 4.3 | 4.1 | 5.1 |
| ref | ref_buffer | 0.7 | 0.6 | 0.9 |
| pfd | pfd_kikkert | 4.8 | 4.1 | 5.9 |
| pump | cp_steer and cp_buffer | 49.9 | 38.1 | 71.9 |
| filter | loop_filter | 0.0 | 0.0 | 0.0 |
| mon | vmon | 73.1 | 55.9 | 99.8 |
| window | lock_window | 1.5 | 1.2 | 2.0 |
| window_mon | vmon of the lock window | 73.0 | 55.8 | 99.7 |
| vco | v2i, ring, bank and receivers | 653.4 | 447.2 | 1023.0 |
| div | div23 and div_out | 13.7 | 12.5 | 16.3 |
| out | out_buffer (20 fF load) | 72.8 | 64.5 | 84.8 |
| sum of blocks | | 947.3 | 684.2 | 1409.4 |
| supply | | 947.2 | 684.2 | 1410.0 |

<!-- end of power -->

## Settling with the controller

<!-- settle: written by scripts/datasheet.py, do not edit -->

The settling run with the controller in d_cosim (the CI run at b3658e2): transistor detector, pump, filter, bias, monitor and lock window, behavioural oscillator and divider fitted at the corner. The bench writes the band through the register port, and the divider obeys DIV_RSTB.

| Figure | tt | ss | ff |
|---|---|---|---|
| loop locked and held | 1 | 1 | 1 |
| controller's STATUS.locked | 1 | 1 | 1 |
| STATUS.locked set (ns after the release) | 280.3 | 272.5 | 284.5 |
| settled (ns after the release) | 52.32 | 308.5 | 176.5 |
| band changes | 0 | 0 | 0 |
| unknown controller outputs | 0 | 0 | 0 |

<!-- end of settle -->

## Controller layout

<!-- flow: written by scripts/datasheet.py, do not edit -->

The controller through the stock OpenROAD flow for ASAP7 (the CI run at b3658e2), timed one corner at a time with a 5 % derate.

| Figure | Value |
|---|---|
| violations after detailed routing | 0 |
| setup slack, slow (ns) | 1.835 |
| hold slack, slow (ns) | 0.05321 |
| setup slack, fast (ns) | 1.925 |
| hold slack, fast (ns) | 0.0187 |

<!-- end of flow -->

The block holds 1848 standard cells (215.3 um2 of cells) in the CI run. Setup is tightest on the FB_MON
count's Gray-code crossing, and hold at the fast corner on the lock catcher's synchroniser, which the flow
repairs with a 20 ps margin. The controller's description gives the constraints.

![Routed controller](plots/controller_routed.png)

## Plots

The plots are drawn by scripts/plots.py from the bench folders of the CI run at commit b3658e2: the
tuning curves from the vco bench, the lock transient from the loop bench (transistors, with the event-driven
model started at the release from the preset state), the phase noise from the noise
bench (an estimate from simulated device noise, with BSIM-CMG's default noise parameters, since the kit's
model cards have none), all at tt, and the routed controller from the flow bench's GDS.

```
python3 scripts/plots.py --vco RUN/vco/tt --loop RUN/loop/tt --noise RUN/noise/tt
python3 scripts/plots.py routed RUN/flow/tt/orfs/results/asap7/vesra_ctrl/base/6_final.gds
```

![Tuning curves at tt](plots/tuning_tt.png)

![Lock after a phase step at tt, transistors and model](plots/lock_tt.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

## Margins with doubled wire loads

The layout step of this IP is a second netlist set with every local net's wire load doubled, from 0.15 fF
to 0.3 fF (`make wire-loads`, which runs every bench at tt, ss and ff on that set outside CI). The table
gives every row of the specification at each corner on both sets. The oscillator gain that the model
uses comes from the oscillator bench on the same set.

The 0.15 fF figures come from the clean-clone CI run at fba1953, before this design's divider reset, lock window and unit arrays (the README gives the later run at cdcfa0e). The 0.3 fF figures come from a
second whole run of every bench on the doubled set at commit d91e0b1, after the redraw and every circuit
change (`signoff run` with netlists-wire2 and `--only spec`, 76 minutes of wall time on 3 workers, 236
minutes of CPU). In that run the pump bench stopped at tt in one case whose ripple was still settling after
three periods; the bench now runs such a case again over six periods, and its tt figure on the doubled set
comes from `signoff sim` at commit 40b5fda (see the note on the pump spur at doubled loads). The settle
bench on the doubled set was run again with the controller in it, at each corner with `signoff sim` at
commit 8f7a430, and the flow rows have no doubled-load figure, since the controller is standard cells routed by the
flow. The faults were not planted on the doubled set.

### What the doubled loads moved

In the latest run on the doubled set (d91e0b1) every row is met at every corner except offset_seeds, which
misses on both sets (101.8 ps on the doubled set against 94.5 ps). The run's only other stop, the pump bench's one case at tt, was a bench that judged its ripple too early, not a
circuit miss.

An earlier whole run, at 023cf1b, failed four rows at ss, all in the detector and the divider, whose nodes carry a
few femtofarads so that 0.15 fF more is a large share:

| Row at ss | 0.15 fF, before the repair | 0.3 fF, before the repair | 0.3 fF, after it |
|---|---|---|---|
| detector_glitches | 0 | 32 | 0 |
| detector_settle | 159.1 ps | 205.3 ps | 189.6 ps |
| divider_count | 0 | 24 periods | 0 |
| divider_duty | 0.41 % | 3.55 % | 0.36 % |

The detector's LOCK output left through two slow inverters, and the second of them, which only added
delay, left LOCK undecided at the end of the slowest flow-table steps. It is now a plain 2-fin inverter.
In the divider, the toggle T must reach P0 before cell 0 reads it, and at ss the minimum-size path from T
through the cb NAND, the c inverter and the P0 mux lost that race, so every odd N counted one cycle too
many. That path is now 2 fins. Both changes are in both netlist sets (see the notes on the detector's
LOCK and on the divider at doubled wire loads). In the same run the offset and offset_seeds benches stopped
with a timestep too small and gave no figure, before those benches retried at a smaller step. Their 0.3 fF
figures come from the later runs.

The detector's settling at ss keeps about 10 ps of its 200 ps limit on the doubled loads, against 46 ps on
the estimated ones, which is the largest margin lost. It is now set by the state variable F in the step
from state 10 to 9 on a V edge. Sizing F's gates for more margin has not been tried. The other rows moved
little, because the nodes that set them carry far more than 0.15 fF of device capacitance: the ring's
phases drive 96-fin stages, and the filter's capacitors are picofarads.

<!-- margins: written by scripts/margins.py, do not edit -->

Figures as value (margin to the nearer limit, in the row's unit) at each corner, from the CI run at commit fba1953 (0.15 fF on every local net) and the wire-load run at d91e0b1 (pump at ss and ff read from that run's bench logs, since its tt stop left the row without values), with pump at tt run again at 40b5fda and settle at 8f7a430 (0.3 fF). A figure marked * has lost more than half its margin with the doubled loads.

| Row | Limit | Unit | Source | tt 0.15 fF | tt 0.3 fF | ss 0.15 fF | ss 0.3 fF | ff 0.15 fF | ff 0.3 fF |
|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 3 | GHz | schematic | 2.377 (+0.623) | 2.367 (+0.633) | 2.049 (+0.951) | 2.038 (+0.962) | 2.714 (+0.286) | 2.705 (+0.295) |
| range_high | at least 5 | GHz | schematic | 6.96 (+1.96) | 6.888 (+1.89) | 5.386 (+0.386) | 5.324 (+0.324) | 9.017 (+4.02) | 8.938 (+3.94) |
| band_overlap | at least 5 | % | schematic | 15.25 (+10.2) | 15.28 (+10.3) | 13.62 (+8.62) | 13.65 (+8.65) | 16.85 (+11.9) | 16.89 (+11.9) |
| bandwidth_low | at least 5 | MHz | model | 8.026 (+3.03) | 8.032 (+3.03) | 7.188 (+2.19) | 7.159 (+2.16) | 8.482 (+3.48) | 8.427 (+3.43) |
| bandwidth_high | at most 15 | MHz | model | 9.533 (+5.47) | 9.448 (+5.55) | 9.226 (+5.77) | 9.187 (+5.81) | 9.876 (+5.12) | 9.81 (+5.19) |
| phase_margin | at least 50 | deg | model | 66.71 (+16.7) | 66.77 (+16.8) | 64.37 (+14.4) | 64.49 (+14.5) | 64.47 (+14.5) | 64.44 (+14.4) |
| lock_time | at most 2 | us | model | 0.292 (+1.71) | 0.328 (+1.67) | 0.472 (+1.53) | 0.536 (+1.46) | 0.252 (+1.75) | 0.248 (+1.75) |
| ramp_slips | at most 0 | cycles | model with the RTL | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| ramp_unlocked | at most 0 | us | model with the RTL | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| jitter | at most 4 | ps | estimate | 2.226 (+1.77) | 2.204 (+1.8) | 2.946 (+1.05) | 2.917 (+1.08) | 1.734 (+2.27) | 1.721 (+2.28) |
| jitter_stretch (stretch) | at most 3 | ps | estimate | 2.226 (+0.774) | 2.204 (+0.796) | – | – | – | – |
| reference_spur | at most -35 | dBc | schematic | -45.12 (+10.1) | -45.15 (+10.1) | -52.16 (+17.2) | -52.19 (+17.2) | -36.61 (+1.61) | -36.6 (+1.6) |
| static_offset | at most 60 | ps | schematic | – | – | 9.167 (+50.8) | 10.5 (+49.5) | – | – |
| power | at most 20 | mW | schematic | 0.858 (+19.1) | 0.8785 (+19.1) | – | – | – | – |
| detector_transitions | at most 0 | transitions | schematic | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| detector_glitches | at most 0 | glitches | schematic | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| lock_typical | at least 1 |  | schematic | 1 (+0) | 1 (+0) | – | – | – | – |
| model_agreement | at most 20 | % | schematic | 5.722 (+14.3) | 5.542 (+14.5) | – | – | – | – |
| lock_settle | at least 1 |  | schematic, behavioural oscillator and divider | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| lock_count | at most 0 | cycles | schematic | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| lock_correction | at least 1 |  | schematic | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| logic_bench | at most 0 | checks | RTL and model | 0 (+0) | 0 (+0) | – | – | – | – |
| logic_reset | at most 0 | outputs | RTL and model | 0 (+0) | 0 (+0) | – | – | – | – |
| flow_violations | at most 0 | violations | flow | 0 (+0) | – | – | – | – | – |
| setup_slack_slow | at least 0 | ns | flow | 1.836 (+1.84) | – | – | – | – | – |
| hold_slack_slow | at least 0 | ns | flow | 0.05635 (+0.0563) | – | – | – | – | – |
| setup_slack_fast | at least 0 | ns | flow | 1.925 (+1.93) | – | – | – | – | – |
| hold_slack_fast | at least 0 | ns | flow | 0.01776 (+0.0178) | – | – | – | – | – |
| divider_count | at most 0 | periods | schematic | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| divider_duty | at most 0.5 | % | schematic | 0.2002 (+0.3) | 0.2265 (+0.273) | 0.2966 (+0.203) | 0.3558 (+0.144) | 0.1381 (+0.362) | 0.1537 (+0.346) |
| divider_monitor | at most 0 | periods | schematic | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| divider_duty_cold | at most 0.5 | % | schematic | – | – | 0.2457 (+0.254) | 0.2976 (+0.202) | – | – |
| glide_time | at least 1.5 | us | schematic | 4.153 (+2.65) | 4.159 (+2.66) | 8.187 (+6.69) | 8.19 (+6.69) | 1.933 (+0.433) | 1.934 (+0.434) |
| detector_settle | at most 200 | ps | schematic | 111.3 (+88.7) | 134.6 (+65.4) | 154.2 (+45.8) | 189.6 (+10.4) * | 83.1 (+117) | 98.6 (+101) |
| band_step_error | at most 45 | deg | model with the RTL | 4.947 (+40.1) | 4.914 (+40.1) | 3.704 (+41.3) | 3.549 (+41.5) | 6.69 (+38.3) | 6.48 (+38.5) |
| pump_mismatch | at most 2 | % | schematic | 0.0614 (+1.94) | 0.0614 (+1.94) | 0.2209 (+1.78) | 0.2209 (+1.78) | 0.0584 (+1.94) | 0.0584 (+1.94) |
| icp_r1_error | at most 15 | % | schematic | 1.275 (+13.7) | 1.275 (+13.7) | 3.906 (+11.1) | 3.906 (+11.1) | 3.638 (+11.4) | 3.638 (+11.4) |
| offset_seeds | at most 60 | ps | schematic | – | – | 94.52 (-34.5) missed | 101.8 (-41.8) missed | – | – |

<!-- end of margins -->

## Crossings

The crossings are the corners' extremes taken apart: ss transistors at -40 °C, ff transistors at 125 °C and
0.665 V, and each process corner with the passives spread the other way. At ss and -40 °C the divider's
duty at N = 12 was 0.71 % from 50 %, against 0.5 %, because VF, idle at even N, floated up by charge
sharing and slowed V's falling edge. VF is now held low at even N and the NOR that makes VPRE was
rebalanced, and the case is kept as the row divider_duty_cold, which CI runs at ss and -40 °C. The model
bench's bandwidth and phase margin at the crossings are the first since R3 was halved and C3 raised.

<!-- crossings: written by scripts/crossings.py (make crossings), do not edit -->

Each block's shortest bench at the four crossings, one `signoff sim` run each (commit 4738447, e31b631, ec60275, f6cd35c; the runs of each bench are listed below), on the schematic netlists with the 0.15 fF wire loads. A figure marked (missed) fails its row there.

| Bench | Row | ss, -40 °C, 0.665 V | ff, 125 °C, 0.665 V | ss, passives -20 % | ff, passives +20 % |
|---|---|---|---|---|---|
| divider | divider_count | 0 periods | 0 periods | 0 periods | 0 periods |
| divider | divider_duty | 0.2457 % | 0.2017 % | 0.2966 % | 0.1381 % |
| divider | divider_monitor | 0 periods | 0 periods | 0 periods | 0 periods |
| model | bandwidth_low | 6.8196 MHz | 6.9614 MHz | 6.7904 MHz | 8.7368 MHz |
| model | bandwidth_high | 11.709 MHz | 8.7246 MHz | 8.7184 MHz | 10.258 MHz |
| model | phase_margin | 61.107 deg | 61.806 deg | 62.103 deg | 62.875 deg |
| model | lock_time | 0.572 us | 0.248 us | 0.256 us | 0.548 us |
| noise | jitter | 2.7809 ps | 2.2886 ps | 2.7356 ps | 1.9104 ps |
| noise | jitter_stretch | 2.7809 ps | 2.2886 ps | 2.7356 ps | 1.9104 ps |
| pfd_flow | detector_transitions | 0 transitions | 0 transitions | 0 transitions | 0 transitions |
| pfd_flow | detector_glitches | 0 glitches | 0 glitches | 0 glitches | 0 glitches |
| pfd_flow | detector_settle | 129.4 ps | 112.4 ps | 154.2 ps | 83.1 ps |
| pump_dc | pump_mismatch | 0.0376 % | 0.2009 % | 0.5796 % | 0.0122 % |
| pump_dc | icp_r1_error | 3.906 % | 2.5465 % | 7.1834 % | 1.8778 % |
| vco | range_low | 2.1462 GHz | 2.2345 GHz | 2.0024 GHz | 2.7247 GHz |
| vco | range_high | 5.7852 GHz | 6.8008 GHz | 5.3788 GHz | 9.0031 GHz |
| vco | band_overlap | 13.243 % | 13.036 % | 14.609 % | 16.494 % |

Benches by block and the commit of their runs: divider for div23, div_out (e31b631); model for loop_filter (4738447); noise for vmon (ec60275); pfd_flow for ref_buffer, pfd_kikkert (e31b631); pump_dc for cp_steer, cp_buffer, bias_cgm (f6cd35c); vco for v2i, ring, band_slice, ring_receiver, out_buffer (4738447).

<!-- end of crossings -->
