# Controller

The controller (rtl/vesra_ctrl.sv) is plain synthesisable SystemVerilog clocked by REF at 250 MHz. A small
part of it runs on FB_MON, the divider output divided by 8: an edge counter that the reference domain reads
in Gray code, and a watchdog that notices when REF stops. Reset is asserted asynchronously and released
synchronously in each domain.

## Operation

### Start-up and band search

When CTRL.enable is set, the controller turns on BIAS_EN and holds PRESET, which keeps the filter's nodes at
VMID. PRESET stays high for 256 reference cycles (1.02 us) before the first count, because C1 settles to
VMID through the ladder tap in about 640 ns at ss. The divider has its own reset, DIV_RSTB, which is low in
IDLE and for these 256 cycles. It holds the divider's first 2/3 cell, so the chain stops and V and FB_MON
keep their last level. DIV_RSTB rises with the first trial band and stays high from then on. The pump
stays off (CP_EN low) and the detector in reset (RSTB low) for the whole search, and BAND_FAST is high so
the bank follows each trial band quickly.

The search is a binary search over bands 0 to 15. Each trial waits 128 cycles (0.51 us) for the oscillator
to settle and then counts FB_MON rises over 256 cycles. FB_MON runs at fref/8 when the band is right for
N, so the target is 32 counts. A trial band counting below 32 is kept and the next bit is tried on top of
it. After the fourth trial the search counts the neighbouring band as well and keeps whichever of the two
is nearer 32. For example, on the vco bench's tt table at N = 16, band 6 counts 30.4 and band 7 counts
32.3. The binary search alone ends in band 6 and the neighbour count moves it to band 7. When the fourth
trial is band 15 and it is kept, there is no neighbour to count and the search ends after four trials.

A count resolves one FB_MON rise in 32 (3.1 %), and neighbouring bands lie about 6 % apart, so two bands
can measure the same distance from the target. The tie goes to the lower band. This is harmless because
neighbouring bands overlap by at least 13.6 % of their span (band_overlap at ss), so both hold the target
inside the tuning window. At ss and N = 16, for example, band 11 counts 32.5 and band 10 counts 30.9, and
the bench's search takes band 10, where the loop locks at VTUNE = 0.369 V.

The chosen band is accepted when its count is within END_TOLERANCE (2 counts, 6.25 %) of 32. This matters
only for bands 0 and 15, since two neighbouring bands straddle the target elsewhere. Beyond the tolerance
cal_fail is set and the loop stays open with PRESET held. The last count of the search can be read in the
COUNT register.

### Closing the loop

Once a band is accepted, BAND_FAST stays high for FAST_HOLD_CYCLES (64 cycles, 256 ns) more, because the
neighbour count can move the band one last time and even with BAND_FAST a unit takes up to 196 ns (ss) to
move. If BAND_FAST fell earlier, the rest of that step would glide at the slow rate for microseconds after
the loop closed. Then PRESET and BAND_FAST fall and RSTB and CP_EN rise, all on the same edge.

locked is set after 64 consecutive cycles in which LOCK is high, the lock catcher saw no dip, and the phase
is inside the lock window (WIN_HI and WIN_LO both low). If that does not happen within 2048 cycles
(8.2 us), lol is set and the sequence starts again from the preset.

### Lock window

LOCK is high in all four states of the detector's forward sequence, so on its own it only says that the
phase error is within ±90°. The lock-window detector narrows that. Its PD is the XNOR of R and V in the
forward sequence, so its mean over a cycle is VDD (1 - θ/180), with θ V's lead over R in degrees. At the
lock point (θ = 90°) that is VDD/2. PD is averaged by two RC sections of about 10 ns each and compared at
every R rise with 5/14 and 9/14 of VDD.

| Output | High when | Lead θ |
|---|---|---|
| WIN_HI | averaged PD above 9/14 VDD | below 64.3° |
| WIN_LO | averaged PD below 5/14 VDD | above 115.7° |

The window is ±25.7° around the lock point. In the detector's frequency states PD sits at a rail, outside
the window, and in reset (RSTB low) PD is held at VDD, so WIN_HI is high when the loop closes and falls as
the filter follows PD. The controller synchronises both inputs. While locked, WINDOW_CYCLES (4) consecutive
cycles outside the window clear locked and return to ACQUIRE. The band is kept, lol is not set and no new
search is made, so locked comes back after 64 good cycles once the phase returns.

In the logic bench (tt, 10 ns sections) the window adds these delays, counted in reference cycles:

| Event | Window filter | Synchroniser | Count | STATUS read | Total |
|---|---|---|---|---|---|
| Loop closes with θ held at 75° | 9 (from PD at VDD) | 1 | 64 | 1 | 75 to locked |
| Loop closes with θ held at 105° | 6 | 1 | 64 | 1 | 72 to locked |
| θ jumps from 90° to 130° or 50° while locked | 6 (from VDD/2) | 2 | 4 | 1 | 13 to locked cleared |

At close the filter's first cycle is the cycle in which the loop closes, which is why the synchroniser
counts one cycle there and two after a jump between cycles.

### Calibration time

From the REF edge that takes CTRL.enable to STATUS.locked at the register port, the controller spends:

| Step | Cycles |
|---|---|
| IDLE to START | 1 |
| Preset, divider held | 256 |
| Five trials of 128 settling and 256 counting cycles | 1920 |
| DECIDE with the BAND_FAST hold | 65 |
| Lock count | 64 |
| STATUS register | 1 |

That is 2307 cycles (9.23 us) if the phase were inside the window from the close. The window filter leaves
the detector's reset at VDD and needs 6 to 9 cycles at tt to come inside, the synchroniser adds two, and
the loop's own pull-in adds the rest. When band 15 is kept the search has four trials and is 384 cycles
shorter. In the logic bench the power-up cases took 2321 to 2390 cycles (9.28 to 9.56 us) over the tt, ss
and ff tables at N = 12, 16 and 20, against the goal of 10 us (calibration_time row).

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
  detector alternates between two states and LOCK can read high at every REF edge. This check keeps its
  own 512-cycle window, whatever the search's count.

Loss of lock clears locked, sets lol and restarts from the preset, including a new band search.

The watchdog in the FB_MON domain watches a heartbeat that the reference domain toggles every 128 REF
cycles. If the heartbeat stays still for 128 FB_MON cycles (1.3 us at the fastest FB_MON, 14 us at the
slowest), it raises ref_lost. When REF returns, the reference domain sees the flag, sets STATUS.ref_lost,
opens the loop and waits in REF_WAIT until the watchdog clears, which needs two more heartbeat changes, and
then starts again from the preset. Note that the watchdog is clocked by FB_MON, so DIV_RSTB must stay high
in REF_WAIT. With the divider held there, FB_MON would stop, the watchdog could never clear and the
controller would wait for good.

## Ports

| Port | Dir | Width | Domain | Use |
|---|---|---|---|---|
| REF | in | 1 | | Reference clock, 250 MHz |
| RST_N | in | 1 | async | Reset, active low |
| LOCK | in | 1 | async | Detector lock flag; dips are caught within a cycle |
| VT_HI, VT_LO | in | 1 each | async | Monitor comparators, synchronised |
| WIN_HI, WIN_LO | in | 1 each | async | Lock-window comparators (phase lead below 64.3° or above 115.7°), synchronised |
| FB_MON | in | 1 | own clock | Divider output / 8 |
| BIAS_EN | out | 1 | REF | Bias on |
| PRESET | out | 1 | REF | Filter nodes held at VMID |
| CP_EN | out | 1 | REF | Pump enable |
| RSTB | out | 1 | REF | Detector reset, active low |
| DIV_RSTB | out | 1 | REF | Divider reset, active low. Low in IDLE and during the preset |
| DIV_N | out | 5 | REF | Divider ratio |
| CP_CODE | out | 5 | REF | Pump current in uA |
| BAND_T | out | 15 | REF | Band thermometer: band b drives BAND_T[0] to BAND_T[b-1] high |
| BAND_FAST | out | 1 | REF | Removes the bank's slew limit |
| reg_addr | in | 3 | REF | Register address |
| reg_wdata | in | 8 | REF | Write data |
| reg_we | in | 1 | REF | Write enable, one cycle a write |
| reg_rdata | out | 8 | REF | Read data, registered (one cycle after reg_addr) |

Every output comes straight from a flop. For ngspice's d_cosim, vesra_ctrl_cosim packs the inputs into
in_bits[19:0] and the outputs into out_bits[38:0]:

| Vector | Bits, from bit 0 up |
|---|---|
| in_bits | REF, RST_N, FB_MON, LOCK, VT_HI, VT_LO, reg_we, reg_addr[2:0], reg_wdata[7:0], WIN_HI (18), WIN_LO (19) |
| out_bits | BIAS_EN, PRESET, CP_EN, RSTB, DIV_N[4:0], CP_CODE[4:0], BAND_T[14:0], BAND_FAST, reg_rdata[7:0], DIV_RSTB (38) |

Its parameters RESET_CTRL, RESET_DIV_N, RESET_BAND, PRESET_CYCLES, SETTLE_CYCLES and COUNT_CYCLES let a
short transistor run start enabled in a manual band. vesra_ctrl_ivlng splits out_bits into out_high[6:0]
and out_low[31:0] for ngspice's Icarus shim.

## Registers

| Address | Register | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 band_manual, 2 cp_manual, 3 track_enable | 0 | Clearing enable returns to idle and clears STATUS, except bad_n |
| 1 | DIV_N | 4:0 | 16 | N, 12 to 20. Any other value (all 8 bits count) is refused, sets bad_n and keeps the old N. A new legal N restarts from the preset |
| 2 | CP_CODE | 4:0 | 16 | Manual pump code, clamped to 12 to 20 when written. Reads the code in use, which is DIV_N unless cp_manual is set |
| 3 | BAND | 3:0 | 8 | Band override, used when band_manual is set. Reads the band in use |
| 4 | STATUS | 0 locked, 1 lol, 2 ref_lost, 3 cal_done, 4 cal_fail, 5 bad_n | 0 | Read only. lol and ref_lost are sticky until enable is cleared; bad_n until a legal DIV_N is written |
| 5 | COUNT | 7:0 | 0 | Read only. FB_MON rises in the last completed search count (32 on target), which is the count of the last band measured |

Addresses 6 and 7 read 0. With band_manual set, the search is skipped and cal_done stays low.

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

The core is sized for 50 % use and placement keeps one empty site on each side of every cell
(CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1). Both settings are there
for routing time. Abutting cells make the router's pin access search their access patterns together, and a
looser core gives the first two routing passes more violations to repair. doc/notes/flow-cpu.md has the
runs behind these values.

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
| setup_slack_slow_ns | 1.835 |
| hold_slack_slow_ns | 0.05321 |
| setup_slack_fast_ns | 1.925 |
| hold_slack_fast_ns | 0.0187 |

These come from the flow bench at commit a6ff078 (signoff sim, corner tt), from the RTL through the flow,
not from the model. The RTL is that of commit 26f4aed, with DIV_RSTB, WIN_HI, WIN_LO and the COUNT
register. The block has 1922 standard cells, 239 of them registers (217 clocked by REF and 22 by FB_MON),
with 224.8 um2 of cell area in a 394 um2 core (57 % used after timing repair). The slow corner's setup slack sits on the
Gray-code crossing (fb_domain.count[3] to fb_in.meta[3]) against its 2000 ps bound, and the fast corner's
hold slack on the second stage of a synchroniser (status_in.q[3], or fb_in.q[3] in the earlier
placement), just under the flow's 20 ps repair margin. The bench took 338 s of CPU (user and system, the flow and both timing runs).

doc/plots/controller_routed.png shows the routed block, drawn from the run's 6_final.gds by
`python3 scripts/plots.py routed GDS` (metal 1 to 7 only).

The [[fault]] tests/faults/sdc_period_in_ns.patch writes the REF period as 4.0, in ns, into the ps
constraints. Applied to a copy of commit 87f4b03 and run once there (signoff sim, corner tt, 22 December
2026), the flow still finished, with setup slack of -1.540 ns at the slow corner and -1.266 ns at the fast
one, no routing violations and hold met. It is the longest case of the bench, 8.2 minutes of wall time
and 834 s of CPU, mostly in repair_timing after the tree (bounded at 50 passes, 56 s) and after global
routing (the stock step, which stops by itself, 125 s). The bench's 25 minutes are about three times this
run. With the placement of a6ff078 the same fault gave -1.517 ns and -1.26 ns, in 8.5 minutes and 961 s of
CPU (doc/notes/flow-cpu.md).

## Verification

tests/logic_units.py holds cocotb unit tests of the registers (the COUNT register included), the FB_MON
count, the band search over 30 targets (15 bank scalings at N = 12, 16 and 20, leaving out those where a
count's resolution decides between two bands), the start-up sequence, loss of lock, drift tracking, the
watchdog, a change of N, the divider reset and the lock window. Their plants obey the netlist: FB_MON holds
its level while DIV_RSTB is low, and WIN_HI and WIN_LO follow the plant's own phase (held high while RSTB
holds the detector in reset). They run under pytest (tests/test_logic.py).

The logic bench (`python3 -m benches.logic`) first runs the reset test on vesra_ctrl_cosim in Icarus: reset
is held with every data input unknown, then released, every register is read and FB_MON is started, and any
output bit that is ever X or Z is counted (unknown_outputs). It then closes the controller around the
event-driven model (model/event.py). Every reference cycle the outputs set the model's controls, DIV_RSTB
included, the model advances one period, and its Cycle drives FB_MON's edges at their times, LOCK (with a
300 ps dip inside a cycle that had a low), VT_HI and VT_LO. PD's mean over the cycle goes through the
model's window filter (model.event.Window), which drives WIN_HI and WIN_LO; while RSTB is low the filter
sees PD at VDD. Every failed check counts towards failures.

The plant is typed into tests/cases/logic_bench.toml. Each corner has the vco bench's band table at tt, ss
and ff, loop_filter's parts times the corner's rfac and cfac, a straight-line glide (fast and slow, from
the glide bench) and the window's time constants. The pump is an ideal 1 uA a code. A band step glides at
the fast rate while BAND_FAST is high and goes on at the slow rate once it falls. Every case but the
power-up ones at ss and ff runs on the tt plant.

The power-up cases give two figures. band_errors counts the cases whose chosen band does not hold N fREF
between its frequencies at VT_LO and VT_HI, and calibration_us is the longest time from the REF edge that
takes CTRL.enable to STATUS.locked at the register port. A case that never locks gives the time it waited.

| Case | Checks |
|---|---|
| lock_n12, lock_n16, lock_n20 | From enable on the tt table: band found, cal_done, locked, PRESET held at least 256 cycles with the pump off, DIV_RSTB low for exactly those 256 cycles with no FB_MON rise, no glide left when the loop closes, then 600 cycles of lock without a slip |
| power_up_ss_n*, power_up_ff_n* | The same from enable on the ss and ff tables, with 100 cycles of lock |
| neighbour_n15 | Target between bands 5 and 6, where the binary search alone ends in band 5 |
| beyond_top, beyond_bottom | Target outside the end band's window: cal_fail and the loop left open for 1000 cycles |
| inside_top, inside_bottom | Target just inside the end band's window: lock in band 15 or 0 |
| v_stuck_low, v_stuck_high | V stops after lock (the detector's flow table with V held, in place of the model): lol within 64 cycles, no new lock, loop left open |
| ref_stopped | REF stops for 10 us: ref_lost, then a new lock in the same band |
| drift_slower, drift_faster | The table drifts while locked: two single steps the right way, a hold-off apart, VTUNE back in the window a glide and 1 us after each, locked held throughout |
| reset_in_lock | Reset mid-cycle: outputs at reset values at once, registers at reset values after, lock again at N = 20 |
| illegal_n | DIV_N of 21, 11, 0, 31 and 255 refused with bad_n, lock kept |
| window_60_deg | A lead of 60° held from the close (HeldPhase): no lock over 2000 cycles, loop left closed |
| window_75_deg, window_105_deg | A lead of 75° or 105° held from the close: locked seen 75 or 72 cycles after it, not before 64 |
| window_leave_130_deg, window_leave_50_deg | After lock the lead jumps from 90° to 130° or 50°: locked cleared within 13 cycles, not before 4, band and pump kept, lol clear; back at 90° it locks again |

HeldPhase stands in for the model in the window cases. It holds V at exactly fREF with a fixed lead over R,
as a leak into the filter would, so the detector walks the forward sequence with LOCK high and PD's mean at
1 - θ/180. The plant behind the drift cases moves 0.17 % a us, a band in about 37 us, just slower than the
tracker's own step rate.

At commit 6be2e45 the bench (signoff sim, model and RTL) gave failures 0, band_errors 0, unknown_outputs 0
and calibration_us 9.56 (ss, N = 16) in 31 s of CPU. The bands chosen and the times to lock were:

| Corner | N = 12 | N = 16 | N = 20 |
|---|---|---|---|
| tt | band 2, 9.332 us | band 7, 9.296 us | band 10, 9.472 us |
| ss | band 5, 9.300 us | band 10, 9.560 us | band 15, 9.344 us |
| ff | band 0, 9.488 us | band 4, 9.284 us | band 7, 9.404 us |

tests/test_logic_bench.py runs lock_n16 with FAST_HOLD_CYCLES set to 3, the hold the controller once had.
BAND_FAST then falls a few cycles into the fast step of DECIDE and the band is still gliding when the loop
closes, which the bench reports as a failed check. With the hold of 64 it does not.

The [[fault]] tests/faults/no_neighbour_check.patch removes the neighbour count. On a copy of commit 6be2e45
with it applied, the bench reported 19 failed checks (every case at N = 15 or 16 on the tt table, lock_n12,
inside_bottom and power_up_ff_n12), band_errors 1 and calibration_us 21.2, and passes without it.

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
| LOCK, VT_HI, VT_LO, WIN_HI, WIN_LO | detector, monitor and lock window |
| FB_MON | behavioural divider |
| WIN_HI, WIN_LO | the transistor lock window (lock_window and its own vmon) |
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

The deck places the lock window on PD and PDB as the top level does, with a second vmon on its output and
IB_WIN from bias_cgm, so the controller counts its lock cycles on the transistor window. In reset the
detector holds PD high, so WIN_HI is high at the release and falls once the window's filter has followed
the loop in, about eight cycles later at tt.

The filter starts from the bench's .ic. PRESET, high from reset to the release, pulls C1 a few millivolts
towards VMID in that time, so the run continues 600 ns after the release where R1 C1 is slower than typical
(ss), and 450 ns elsewhere. The bench reports STATUS.locked at
the end (ctrl_locked) and when it was set (ctrl_locked_ns, from the release), the changes of BAND_T after
the release (band_changes) and the number of output bits that were ever X or Z (unknown_outputs).
settle.locked needs the loop's own lock and ctrl_locked, with no band change and no unknown output.

A single-bench run at tt (`signoff sim signoff/vesra.toml settle --corner tt`, commit 79d79c5, schematic
with the behavioural oscillator and divider) met lock_settle. The loop closed on the reference edge at
35.27 ns in band 7 with VTUNE preset to 0.3422 V. The CI runs at cdcfa0e, with the lock window in the deck,
and at b3658e2, with a looser charge tolerance (doc/notes/settle-cpu.md), met it at every corner:

| Corner | band | settle_ns | final_error_deg | drift_deg_per_cycle | ctrl_locked_ns | band_changes | unknown_outputs | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, commit 79d79c5 | 7 | 56.3 | 0.458 | 0.0031 | 272.3 | 0 | 0 | 825 |
| tt, CI at cdcfa0e | 7 | 52.32 | 0.1816 | 0.0142 | 280.3 | 0 | 0 | 457 |
| ss, CI at cdcfa0e | 10 | 308.5 | -0.7859 | 0.0394 | 272.5 | 0 | 0 | 513 |
| ff, CI at cdcfa0e | 4 | 176.5 | 0.3993 | 0.0172 | 284.5 | 0 | 0 | 465 |
| tt, CI at b3658e2 | 7 | 52.32 | 0.1976 | 0.0143 | 280.3 | 0 | 0 | 340 |
| ss, CI at b3658e2 | 10 | 308.5 | -0.7872 | 0.0395 | 272.5 | 0 | 0 | 382 |
| ff, CI at b3658e2 | 4 | 176.5 | 0.4102 | 0.0146 | 284.5 | 0 | 0 | 353 |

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
