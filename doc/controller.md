# Controller

The controller (rtl/vesra_ctrl.sv) is plain synthesisable SystemVerilog clocked by REF at 250 MHz. A small
part of it runs on FB_MON, the divider output divided by 8: an edge counter that the reference domain reads
in Gray code, and a watchdog that notices when REF stops. Reset is asserted asynchronously and released
synchronously in each domain.

## Operation

When CTRL.enable is set, the controller turns on BIAS_EN and holds PRESET, which keeps the filter's nodes at
VMID. PRESET stays high for 256 reference cycles (1.02 us) before the first count, because C1 settles to
VMID through the ladder tap in about 640 ns at ss. The pump stays off (CP_EN low) and the detector in reset
(RSTB low) for the whole band search, and BAND_FAST is high so the bank follows each trial band at once.

The search is a binary search over bands 0 to 15. Each step waits 128 cycles (0.51 us) for the oscillator to settle, since even with
BAND_FAST a unit of the bank takes up to 196 ns (ss) to move,
then counts FB_MON rises over 512 reference cycles. At lock FB_MON runs at fref/8 for every N, so the target
is 64 counts. A trial band counting below 64 is kept and the next bit is tried on top of it. After the
fourth step the search counts the neighbouring band as well and keeps whichever of the two is nearer 64.
For example, with the logic bench's bank at N = 16, band 8 counts 60 and band 9 counts 65 or 66; the
binary search alone ends in band 8 and the neighbour count moves it to band 9, where the loop locks at
VTUNE = 0.32 V instead of 0.42 V.

The chosen band is accepted when its count is within END_TOLERANCE (5 counts, 7.8 %) of 64. The bank gives
each band at least 18 % of span over the tuning window, so 5 counts keeps the target inside the band's
window with some room for the lower Kvco at the bottom of the window. This matters only for bands 0 and 15,
since two neighbouring bands always straddle the target elsewhere. Beyond the tolerance cal_fail is set and
the loop stays open with PRESET held.

Once a band is accepted, PRESET and BAND_FAST are released, RSTB goes high and the pump is enabled, all on
the same edge. locked is set after 64 consecutive cycles with LOCK high. If that does not happen within
2048 cycles (8.2 us), lol is set and the sequence starts again from the preset.

### While locked

Drift tracking runs when CTRL.track_enable is set and CTRL.band_manual is clear. VT_HI held for 16 cycles
steps the band one faster, and VT_LO one slower, with BAND_FAST low so the bank glides. After a step the
tracker waits HOLDOFF_CYCLES (8192 cycles, 32.8 us). The slowest band step measured on the bank, a falling
step at ss and 125 C, takes about 28 us from the code change to the end of its glide, most of it spent
waiting for the unit's node to reach the varactor's range, so the hold-off covers it.

Lock is lost when either of these is seen:

- LOCK was low at some point in 4 of the last 16 cycles. A flop set asynchronously by LOCK low and cleared
  by every REF edge catches dips shorter than a reference period.
- FB_MON counts other than 63, 64 or 65 over a 512-cycle window. This catches a stopped V, for which the
  detector alternates between two states and LOCK can read high at every REF edge.

Loss of lock clears locked, sets lol and restarts from the preset, including a new band search.

The watchdog in the FB_MON domain watches a heartbeat that the reference domain toggles every 128 REF
cycles. If the heartbeat stays still for 128 FB_MON cycles (1.3 us at the fastest FB_MON, 14 us at the
slowest), it raises ref_lost. When REF returns, the reference domain sees the flag, sets STATUS.ref_lost,
opens the loop and waits until the watchdog clears, which needs two more heartbeat changes, and then starts
again from the preset.

## Ports

| Port | Dir | Width | Domain | Use |
|---|---|---|---|---|
| REF | in | 1 | | Reference clock, 250 MHz |
| RST_N | in | 1 | async | Reset, active low |
| LOCK | in | 1 | async | Detector lock flag; dips are caught within a cycle |
| VT_HI, VT_LO | in | 1 each | async | Monitor comparators, synchronised |
| FB_MON | in | 1 | own clock | Divider output / 8 |
| BIAS_EN | out | 1 | REF | Bias on |
| PRESET | out | 1 | REF | Filter nodes held at VMID |
| CP_EN | out | 1 | REF | Pump enable |
| RSTB | out | 1 | REF | Detector reset, active low |
| DIV_N | out | 5 | REF | Divider ratio |
| CP_CODE | out | 5 | REF | Pump current in uA |
| BAND_T | out | 15 | REF | Band thermometer: band b drives BAND_T[0] to BAND_T[b-1] high |
| BAND_FAST | out | 1 | REF | Removes the bank's slew limit |
| reg_addr | in | 3 | REF | Register address |
| reg_wdata | in | 8 | REF | Write data |
| reg_we | in | 1 | REF | Write enable, one cycle a write |
| reg_rdata | out | 8 | REF | Read data, registered (one cycle after reg_addr) |

Every output comes straight from a flop. For ngspice's d_cosim, vesra_ctrl_cosim packs the inputs into
in_bits[17:0] (REF, RST_N, FB_MON, LOCK, VT_HI, VT_LO, reg_we, reg_addr[2:0], reg_wdata[7:0] from bit 0 up)
and the outputs into out_bits[37:0] (BIAS_EN, PRESET, CP_EN, RSTB, DIV_N[4:0], CP_CODE[4:0], BAND_T[14:0],
BAND_FAST, reg_rdata[7:0] from bit 0 up). Its parameters RESET_CTRL, RESET_DIV_N, RESET_BAND and
PRESET_CYCLES let a short transistor run start enabled in a manual band.

## Registers

| Address | Register | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 band_manual, 2 cp_manual, 3 track_enable | 0 | Clearing enable returns to idle and clears STATUS, except bad_n |
| 1 | DIV_N | 4:0 | 16 | N, 12 to 20. Any other value (all 8 bits count) is refused, sets bad_n and keeps the old N. A new legal N restarts from the preset |
| 2 | CP_CODE | 4:0 | 16 | Manual pump code, clamped to 12 to 20 when written. Reads the code in use, which is DIV_N unless cp_manual is set |
| 3 | BAND | 3:0 | 8 | Band override, used when band_manual is set. Reads the band in use |
| 4 | STATUS | 0 locked, 1 lol, 2 ref_lost, 3 cal_done, 4 cal_fail, 5 bad_n | 0 | Read only. lol and ref_lost are sticky until enable is cleared; bad_n until a legal DIV_N is written |

Addresses 5 to 7 read 0. With band_manual set, the search is skipped and cal_done stays low.

## Implementation

The controller is taken through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform asap7)
from synthesis to detailed routing and the final report. The flow folder holds config.mk, the constraints
(constraint.sdc), the script run after the clock tree (post_cts.tcl) and the timing script (slack.tcl).
The flow bench runs it:

```
signoff sim signoff/vesra.toml flow --corner tt
```

which calls `python3 -m benches.flow`. The bench runs `make finish` in the ORFS Makefile with WORK_HOME
in its own run folder (build/signoff/.../flow/tt/orfs), so nothing is written into $FLOW_HOME or the
repository. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang) and maps to
the slow library (CORNER = WC). Every later step loads both corners, slow with the SS NLDM libraries and
fast with the FF ones, so placement, the tree and global routing repair against both. NUM_CORES is 2.

The stock flow repairs timing after the tree against port delays taken before it. We skip that step
(SKIP_CTS_REPAIR_TIMING = 1) and do it in post_cts.tcl instead: it sets clock_tree_built, reads the
constraints again so that the port delays count from the built tree, and then runs repair_timing (at most
50 passes) and detailed placement. Hold is repaired with a 20 ps margin (HOLD_SLACK_MARGIN).

### Constraints

The SDC is in ps and fF, as the asap7 Liberty is.

| Item | Value |
|---|---|
| REF | 4000 ps (250 MHz) |
| FB_MON | 4000 ps, although it runs at fref/8 when locked |
| Uncertainty | 20 ps setup, 10 ps hold |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| reg_addr, reg_wdata, reg_we | input delay 0 to 1000 ps from REF |
| Every output | output delay 0 to 1000 ps from REF, 2 fF load |
| Input drive | BUFx2_ASAP7_75t_R, clocks included |
| RST_N, LOCK, VT_HI, VT_LO | nominal clock REF, max delay 2000 ps, no hold check |
| REF to FB_MON and back | max delay 2000 ps without clock latency, no hold check |

Once the tree is built, port delays count from the mean arrival of REF at the registers (at_mean_arrival
from signoff's sdc.tcl), so an input that meets its budget meets it at a typical register. The
asynchronous inputs go only to synchronisers, the two reset synchronisers and the lock catcher's set, so
they get a plain bound to keep their wires short. REF is given to them as a clock only so that every
endpoint has one and check_setup stays clean. The two clocks are unrelated and cross only through
synchronisers. The FB_MON count crosses in Gray code, which needs the skew between its bits to stay below
one FB_MON period, and the 2000 ps bound covers that with a wide margin.

### Timing script and figures

slack.tcl loads the routed 6_final.odb with the flow's SPEF in one OpenROAD session for each corner, reads
only that corner's Liberty and the committed constraints with the tree built, propagates the clocks, sets
the derate again and prints the worst setup and hold slack with recovery and removal included. The bench
converts them from the session's time unit to ns. It fails, and prints no figure, when the flow stops,
when a result or report is missing, when a slack line is absent or unreadable, or when nothing was timed.
The routing figure is the number of markers in 5_route_drc.rpt, which must agree with the router's last
violation count in its log.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 1.836 |
| hold_slack_slow_ns | 0.05635 |
| setup_slack_fast_ns | 1.925 |
| hold_slack_fast_ns | 0.01776 |

These come from the flow bench at commit 9e1abe5 (signoff sim, corner tt, run on 22 December 2026), from
the RTL through the flow, not from the model. The block has 1848 standard cells (221 registers, 160 tap
cells, 226 tie cells and 44 hold buffers among them), with 215.3 um2 of cell area in a 471 um2 core (46 %
used, die 669 um2). The slow corner's setup slack sits on the Gray-code crossing against its 2000 ps bound,
and the fast corner's hold slack on the second stage of the lock catcher's synchroniser, just under the
flow's 20 ps repair margin. The bench took 426 s of CPU (user and system, the flow and both timing runs)
and 4.8 minutes of wall time.

doc/plots/controller_routed.png shows the routed block, drawn from the run's 6_final.gds by
`python3 scripts/plots.py routed GDS` (metal 1 to 7 only).

The [[fault]] tests/faults/sdc_period_in_ns.patch writes the REF period as 4.0, in ns, into the ps
constraints. Applied to a copy of commit 87f4b03 and run once there (signoff sim, corner tt, 22 December
2026), the flow still finished, with setup slack of -1.540 ns at the slow corner and -1.266 ns at the fast
one, no routing violations and hold met. It is the longest case of the bench, 8.2 minutes of wall time
and 834 s of CPU, mostly in repair_timing after the tree (bounded at 50 passes, 56 s) and after global
routing (the stock step, which stops by itself, 125 s). The bench's 25 minutes are about three times this
run.

## Verification

tests/logic_units.py holds cocotb unit tests of the registers, the FB_MON count, the band search over 31
targets (13 bank scalings at N = 12, 16 and 20), the start-up sequence, loss of lock, drift tracking, the
watchdog and a change of N. They run under pytest (tests/test_logic.py).

The logic bench (`python3 -m benches.logic`) first runs the reset test on vesra_ctrl_cosim in Icarus: reset
is held with every data input unknown, then released, every register is read and FB_MON is started, and any
output bit that is ever X or Z is counted (unknown_outputs). It then closes the controller around the
event-driven model (model/event.py). Every reference cycle the outputs set the model's controls, the model
advances one period, and its Cycle drives FB_MON's edges at their times, LOCK (with a 300 ps dip inside a
cycle that had a low), VT_HI and VT_LO. Every failed check counts towards failures.

The plant is fixed and typed into tests/cases/logic_bench.toml: a geometric bank shaped after the vco bench
at tt, the tt filter, an ideal 1 uA a code pump and a 2 us linear glide. The cases are:

| Case | Checks |
|---|---|
| lock_n12, lock_n16, lock_n20 | Band found, cal_done, locked, PRESET held at least 256 cycles with the pump off, then 600 cycles of lock without a slip |
| neighbour_n15 | Target between bands 7 and 8, where the binary search alone ends in band 7 |
| beyond_top, beyond_bottom | Target outside the end band's window: cal_fail and the loop left open for 1000 cycles |
| inside_top, inside_bottom | Target just inside the end band's window: lock in band 15 or 0 |
| v_stuck_low, v_stuck_high | V stops after lock (the detector's flow table with V held, in place of the model): lol within 64 cycles, no new lock, loop left open |
| ref_stopped | REF stops for 10 us: ref_lost, then a new lock in the same band |
| drift_slower, drift_faster | The table drifts while locked: three single steps the right way, at least a hold-off apart, VTUNE back in the window 6 us after each, locked held throughout |
| reset_in_lock | Reset mid-cycle: outputs at reset values at once, registers at reset values after, lock again at N = 20 |
| illegal_n | DIV_N of 21, 11, 0, 31 and 255 refused with bad_n, lock kept |

The [[fault]] tests/faults/no_neighbour_check.patch removes the neighbour count, and the bench then reports
11 failed checks, in every case that locks at N = 15 or 16 and in inside_bottom.

### With the transistor blocks

Two benches run the RTL inside ngspice through d_cosim under Icarus. The settle bench closes the loop around
the transistor reference buffer, detector, pump, filter, bias and monitor with a behavioural oscillator and
divider, and the search_count bench runs the band search around the transistor oscillator and divider.

Both compile vesra_ctrl_ivlng into their run folder with the parameters they need. That wrapper only splits
out_bits into ports of at most 32 bits for ngspice's Icarus shim, so the deck still sees one input vector
(in_bits[19:0]) and one output vector (out_bits[38:0]). Inputs reach the controller through adc_bridges with
10 ps of delay, and d_cosim adds 20 ps of clock-to-output delay. An output that drives an analog node goes
through a dac_bridge with 20 ps edges, and its level is scaled by the supply, so that a high output follows
VDD while it ramps. The outputs are read back from the run's VCD file.

#### Settle

The controller is compiled with its register defaults and PRESET_CYCLES = 3, and the bench sets it up
through the register port as software would. RST_N rises half a period before a reference edge, and reset
is released on the second edge. BAND is written on the third edge and CTRL on the fourth, with enable,
band_manual and track_enable set (0b1011). Each write is set up on the falling REF edge before it and taken
away on the falling edge after it, as the cocotb drive does, and between writes reg_addr holds 4 so that
reg_rdata shows STATUS. The sequencer leaves IDLE on the fifth edge and closes the loop three edges later,
on the first reference edge at or after 35 ns. PRESET then falls and CP_EN, RSTB and DIV_RSTB rise, while
BIAS_EN has been high for three periods, which leaves IB_CP about 12 ns to come up.

| Controller pin | In the settle deck |
|---|---|
| REF | the reference pin, ahead of the reference buffer |
| RST_N, reg_we, reg_addr, reg_wdata | bench sources |
| LOCK, VT_HI, VT_LO | detector and monitor |
| FB_MON | behavioural divider |
| WIN_HI, WIN_LO | tied low, read as inside the lock window |
| BIAS_EN, PRESET, CP_EN, RSTB, CP_CODE | transistor blocks |
| DIV_RSTB | behavioural divider |

The behavioural divider is a d_osc at f/N, fitted to the oscillator bench's curve in the band the bench
found, followed by a transparent latch that DIV_RSTB (out_bits[38]) enables. While DIV_RSTB is low the latch
holds V, and the d_fdiv behind it that makes FB_MON gets no edges, so V and FB_MON stop at their levels and
nothing else is reset. This is what RST0 does to div_out's first chain cell. The d_osc runs on, so V takes
up the oscillator's phase at the release, where the real divider would resume its count. In a manual band
DIV_RSTB rises on the same edge as RSTB, so V is held until the loop closes. The open run therefore places
the reference on a probe (VFREE) that is the oscillator's own output before the release and V itself after
it. The latch holds V high, the oscillator's level at the release for the 30° step, and the bench fails if V
moves while held or moves first at the release itself.

WIN_HI and WIN_LO are tied in one place (window_lines in benches/settle.py), which the window detector's
outputs will replace.

The filter starts from the bench's .ic. PRESET, high from reset to the release, pulls C1 a few millivolts
towards VMID in that time, so the run continues 600 ns after the release. The bench reports STATUS.locked at
the end (ctrl_locked) and when it was set (ctrl_locked_ns, from the release), the changes of BAND_T after
the release (band_changes) and the number of output bits that were ever X or Z (unknown_outputs).
settle.locked needs the loop's own lock and ctrl_locked, with no band change and no unknown output.

A single-bench run at tt (`signoff sim signoff/vesra.toml settle --corner tt`, commit 79d79c5, schematic
with the behavioural oscillator and divider) met lock_settle. The loop closed on the reference edge at
35.27 ns in band 7 with VTUNE preset to 0.3422 V. The deck was not run at ss or ff.

| Corner | settle_ns | start_error_deg | final_error_deg | drift_deg_per_cycle | ctrl_locked_ns | band_changes | unknown_outputs | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 56.3 | 30.23 | 0.458 | 0.0031 | 272.3 | 0 | 0 | 825 |

#### Band search counts

The search_count bench takes the Xvco, Xdiv and Xout lines of vesra_pll from spice/vesra_pll.spice at run
time and places them in a subcircuit with vesra_pll's own ports, plus VTUNE and V, which they share with
the blocks left out. A wiring slip in the top level therefore shows in this bench. VTUNE is held at VMID by a
bench source, as PRESET holds it during the search, V carries 1 fF in place of the detector's inputs, and
the bank starts in band 8, the first trial.

The controller is compiled with RESET_CTRL = enable, so the band is left to the search, and with
RESET_DIV_N = 12, PRESET_CYCLES = 1, SETTLE_CYCLES = 12 and COUNT_CYCLES = 16, which makes the search
target 2 counts. N = 12 gives the fastest FB_MON and so the most counts for the simulated time. reg_addr is
tied to 5, so reg_rdata shows COUNT, and LOCK, VT_HI, VT_LO and the window inputs are tied low. The
controller drives every control port of vesra_pll, each through 1 kOhm. The bench prints these settings.

A count is made of the FB_MON rises that reach the sequencer during the COUNT state. They pass the Gray
synchroniser first, so they are the rises between the state's first and last reference edges, each taken
two edges earlier. The bench takes CK0's mean frequency f over that window of T = 64 ns from the same run and
expects f·T/(8N) counts. It reads each count from COUNT one period after the trial ends. A trial passes when
the count lies within one count of the expected value, the count's own resolution. count_errors is the
number of trials that miss, plus one for each of the first two trials that the run does not reach, and the
row search_count needs 0 at tt, ss and ff.

The FB_MON domain leaves reset on the second FB_MON rise after RST_N, so the first two rises after the
divider's release are never counted. In the real search they fall in the first SETTLE of 512 ns. With the
bench's 12 cycles they must come within 36 ns of the release, and the bench prints a line when they do not.

| Corner | Trial | Band | f (GHz) | Count | Expected | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 8 | 4.2581 | 3 | 2.839 | 414 |
| tt | 2 | 4 | 4.1593 | 3 | 2.773 | |
| ss | 1 | 8 | 3.4920 | 2 | 2.328 | 302 |
| ss | 2 | 4 | 3.4893 | 2 | 2.326 | |
| ff | 1 | 8 | 5.1418 | 4 | 3.428 | 510 |
| ff | 2 | 4 | 4.3373 | 3 | 2.892 | |

These come from `signoff sim signoff/vesra.toml search_count --corner C` at commit 79d79c5 (schematic, RTL in
d_cosim), each with count_errors 0, two trials and no unknown output bit. In the second trial the bank has
hardly left band 8 at ss, since a unit takes up to 196 ns to move there even with BAND_FAST, and the count
follows whatever CK0 does in its window. The run is 245 ns of the transistor oscillator and divider, which
takes 5 to 8.5 minutes of CPU a corner (see the note on the search count bench).

The [[fault]] tests/faults/divider_reset_on_rstb.patch ties the divider's reset back to RSTB in
vesra_pll, so the divider is held through the whole search. Applied to a copy of commit 79d79c5 and run
with `signoff sim` at each corner, it left FB_MON still, every count read 0, and the search took the second
trial up to band 12, so the row missed at every corner:

| Corner | Trial 1, band 8 | Trial 2, band 12 | count_errors | CPU (s) |
|---|---|---|---|---|
| tt | 0 against 2.839 | 0 against 3.358 | 2 | 408 |
| ss | 0 against 2.328 | 0 against 2.514 | 2 | 296 |
| ff | 0 against 3.428 | 0 against 4.434 | 2 | 524 |
