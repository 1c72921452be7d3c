# Vesra

Vesra is a 3.0 to 5.0 GHz integer-N clock PLL for the fabric clock of a network-on-chip switch die. It
multiplies a 250 MHz reference by N = 12 to 20 on ASAP7 at 0.7 V ±5 % over -40 to 125 °C. The loop is a
charge-pump PLL built around Kikkert's XOR-type phase-frequency detector, an asynchronous state machine with
three feedback variables that locks with the feedback 90° ahead of the reference and raises a lock flag.
A current-steering pump, a third-order passive filter, a three-stage current-fed ring with a 16-band
switched-capacitor bank, and an extended-range chain of TSPC 2/3 cells complete the loop. This is a
pre-layout design: every block is a transistor schematic, and nothing analog is drawn on ASAP7.

```
        +------------+    +-------------+ PD, PDB +-----------+  ICP  +-------------+ VTUNE +-----------------+  CK1  +------------+
 REF -->| ref_buffer |-R->| pfd_kikkert |-------->| pump      |------>| loop_filter |---+-->| vco             |------>| out_buffer |--> CLKOUT
        +------------+    |  F, G, H    |         | cp_steer  |       | R1 C1 C2    |   |   | v2i, ring,      |       +------------+
                          +-------------+         | cp_buffer |       | R3 C3       |   |   | band_slice x15, |
                            ^ V        | LOCK     +-----------+       +-------------+   |   | ring_receiver x3|
                            |          v            ^ CP_CODE, EN       ^ PRESET, VMID  |   +-----------------+
                            |                       | IB_CP             |               |     ^ BAND_T, BAND_FAST | CK0
                            |               +----------+           +------+             |                         |
                            |               | bias_cgm |-- IB_VM ->| vmon |<------------+  VT_HI, VT_LO           |
                            |               +----------+           +------+                                       |
                            +------ V ------ divider: div23 x 3, div_out (toggle, half cycle, FB_MON /8) <---------+
```

## Results

Every figure in the first two tables comes from one `signoff run signoff/vesra.toml`, made by `.ci/run` on a
clean clone of this repository at commit b3658e2 with an empty HOME, and stands in that run's report
(build/signoff/vesra/report.json). The Bench column names the bench, which
`signoff sim signoff/vesra.toml BENCH --corner C` runs alone, and the Source column says what the figure is
taken from: the transistor schematics (with 0.15 fF of estimated wire load on every local net), the
phase-domain model fed by transistor runs at the corner, an estimate from simulated device noise, or the
controller's RTL (in Icarus, or through the OpenROAD flow). Nothing
is from an extracted layout, since nothing analog is drawn on ASAP7. The corners are tt (0.70 V, 27 °C),
ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %).

The run ended in SIGNOFF OPEN: every row is met except offset_seeds, which stands in `signoff/pending`. A
release run (`signoff run signoff/vesra.toml --release`) was last made at commit fba1953, before this
design's divider reset, lock window and unit arrays. It ended as below, because a release lets no open item
stand and offset_seeds has not been shown out of reach (the fail line is shown without the pending reason
that follows it):

```
FAIL  spec         36 of 37 items passed, 2490 s
        fail offset_seeds: 94.52 ps (at most 60) at ss
PASS  faults       4 of 4 items passed, 456 s
SIGNOFF FAIL vesra (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

### Rows of the specification

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| range_low | ≤ 3 GHz | 2.364 | 2.045 | 2.678 | vco | schematic |
| range_high | ≥ 5 GHz | 6.96 | 5.386 | 9.017 | vco | schematic |
| band_overlap | ≥ 5 % | 15 | 13.41 | 16.63 | vco | schematic |
| bandwidth_low | ≥ 5 MHz | 8.418 | 7.512 | 8.669 | model | model |
| bandwidth_high | ≤ 15 MHz | 8.418 | 7.512 | 8.669 | model | model |
| phase_margin | ≥ 50 deg | 64.91 | 64.29 | 62.43 | model | model |
| lock_time | ≤ 2 us | 0.328 | 0.468 | 0.236 | model | model |
| ramp_slips | ≤ 0 cycles | 0 | 0 | 0 | ramp | model with the RTL |
| ramp_unlocked | ≤ 0 us | 0 | 0 | 0 | ramp | model with the RTL |
| jitter | ≤ 4 ps | 2.216 | 2.956 | 1.605 | noise | estimate |
| jitter_stretch | ≤ 3 ps | 2.216 |  |  | noise | estimate |
| reference_spur | ≤ -35 dBc | -45.35 | -52.33 | -36.81 | pump | schematic |
| static_offset (seed 1) | ≤ 60 ps |  | 13.9 |  | offset | schematic |
| power | ≤ 20 mW | 0.9472 |  |  | cycles | schematic |
| detector_transitions | ≤ 0 transitions | 0 | 0 | 0 | pfd_flow | schematic |
| detector_glitches | ≤ 0 glitches | 0 | 0 | 0 | pfd_flow | schematic |
| lock_typical | ≥ 1 | 1 |  |  | loop | schematic |
| model_agreement | ≤ 20 % | 1.067 |  |  | loop | schematic |
| lock_settle | ≥ 1 | 1 | 1 | 1 | settle | schematic, behavioural oscillator and divider, RTL in d_cosim |
| lock_count | ≤ 0 cycles | 0 | 0 | 0 | cycles | schematic |
| lock_correction | ≥ 1 | 1 | 1 | 1 | cycles | schematic |
| logic_bench | ≤ 0 checks | 0 |  |  | logic | RTL and model |
| logic_reset | ≤ 0 outputs | 0 |  |  | logic | RTL |
| flow_violations | ≤ 0 violations | 0 |  |  | flow | RTL through the flow |
| setup_slack_slow | ≥ 0 ns | 1.835 |  |  | flow | RTL through the flow |
| hold_slack_slow | ≥ 0 ns | 0.05321 |  |  | flow | RTL through the flow |
| setup_slack_fast | ≥ 0 ns | 1.925 |  |  | flow | RTL through the flow |
| hold_slack_fast | ≥ 0 ns | 0.0187 |  |  | flow | RTL through the flow |

The flow rows come from the controller's RTL through the kit's stock OpenROAD flow (flow bench): 1922
standard cells, no violation after detailed routing, and the slack timed one corner at a time with a 5 %
derate (doc/controller.md, section Implementation). What is not met yet stands in `signoff/pending`, which
CI prints. The doubled wire loads, the crossings, the supply figures and power by block are in
doc/datasheet.md.

### Project rows

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| band_choice | ≤ 0 cases | 0 |  |  | logic | RTL and model |
| calibration_time | ≤ 10 us | 9.56 |  |  | logic | RTL and model |
| divider_count | ≤ 0 periods | 0 | 0 | 0 | divider | schematic |
| divider_duty | ≤ 0.5 % | 0.1979 | 0.2968 | 0.1364 | divider | schematic |
| divider_monitor | ≤ 0 periods | 0 | 0 | 0 | divider | schematic |
| divider_duty_cold | ≤ 0.5 % |  | 0.2456 |  | divider | schematic |
| search_count | ≤ 0 trials | 0 | 0 | 0 | search_count | schematic, RTL in d_cosim |
| glide_time | ≥ 1.5 us | 4.155 | 8.205 | 1.945 | glide | schematic |
| detector_settle | ≤ 200 ps | 111.3 | 154.1 | 83.1 | pfd_flow | schematic |
| band_step_error | ≤ 45 deg | 4.919 | 3.695 | 6.717 | ramp | model with the RTL |
| pump_mismatch | ≤ 2 % | 0.061 | 0.2171 | 0.0222 | pump_dc | schematic |
| icp_r1_error | ≤ 15 % | 1.058 | 4.244 | 3.36 | pump_dc | schematic |
| offset_seeds | ≤ 60 ps |  | 93.32 |  | offset_seeds | schematic |
| window_low | ≤ 45 deg | 24.98 | 23.8 | 25.16 | lock_window | schematic |
| window_high | ≤ 45 deg | 26.12 | 26.04 | 26.11 | lock_window | schematic |
| cycles_model_agreement | ≤ 20 % | 15.08 | 12.04 | 11.68 | cycles | schematic |

The logic bench carries the vco bench's band tables of all three corners in its case file and runs them at
once, so band_choice and calibration_time stand in its tt column for every corner.

offset_seeds misses. Over seeds 2 to 8 at ss the worst offset of each seed was +51.73, +71.25, +93.32,
+52.30, -31.46, +30.88 and +18.09 ps, and the sigma over the seeds was 43.24, 32.87 and 39.09 ps at VT_LO,
VMID and VT_HI (means +27.77, +32.61 and +39.21 ps), as the bench printed them in the CI run at b3658e2.
Seed 5 moved from +52.34 ps at cdcfa0e, because its runs now start at the 5 ps step that nearly all the
offset runs needed (note on the smaller benches' CPU). The worst seed is 4 at VT_HI, where the pump's UP runs above DN in those draws. The
pump's output and replica arrays give most of it and the replica loop's amplifier the rest (see the notes on
the offset bench and on the pump's array matching). The pump's unit arrays are now single m lines whose
threshold draw is the mean of their units' draws (see the note on unit arrays as m lines). In single-bench
runs the row read 94.52 ps before that change and 93.99 ps after it (commits 62ff409 and 0fe52a3), and
93.32 ps in this run, which also has the detector's VD inverter. Arrays of 256 units a side gave 59.3 ps at commit 70e2b7c, and as m lines they
no longer cost CPU, but they are not in the design until the benches that hold the pump have been run with
them. The row stands in `signoff/pending` with pump_matching.

### What the benches show

**Power-up.** The controller's RTL brings the loop up from enable in the logic bench, around the
event-driven model with a plant that follows each corner's oscillator table. At tt, ss and ff and N = 12,
16 and 20 it chose a band whose window holds N x 250 MHz (band_choice) and set STATUS.locked 9.28 to 9.56 us
after the enable (calibration_time, against the 10 us goal). The datasheet's section Calibration gives the
table and what sets the time. On transistors, the search_count bench runs the same RTL in d_cosim around
the ring, receivers and divider of the top level at N = 12, with VTUNE held at the search's level and the
controller's counts shortened to SETTLE_CYCLES 12 and COUNT_CYCLES 16 through its parameters. Its two trials
read 3 and 3 counts against 2.84 and 2.77 expected at tt, 2 and 2 against 2.33 and 2.33 at ss, and 4 and 3
against 3.43 and 2.85 at ff, each within the count's resolution of one. With the divider's reset tied back
to RSTB (the fifth planted fault) every count reads 0.

**The whole loop.** In the loop run (N = 16, band 7, preset VTUNE 0.3448 V from the bench's own tuning
curve), the 30° step settles within 5° of its settled value 108 ns after the release. The settled value is
-0.38°, the end of a straight line fitted over the last 32 cycles, whose slope (the drift) is 0.041° a
cycle against the 0.05° that lock requires. The event-driven model, started at the release from the preset
state, stays within 1.07 % of the step of the transistors over the whole run and settles at -0.63°. The
loop draws 0.91 mW at 4.0 GHz at tt.

In the ten-cycle runs (cycles bench) every V period holds N oscillator cycles at N = 20, 15 and 12 at tt and
at N = 20 and 12 at ss and ff, and the pump answers an imposed error of ±20° in the right direction at every
corner (at ss and ff N = 20 takes the negative error, so both signs are judged there too). The model beside
each run agrees within 1.3 to 3.6 % at N = 20 and 15, and within 15.08, 12.04 and 11.68 % at N = 12 (tt, ss,
ff), where the transistors take out more of the error in ten cycles than the model does (2.42° left against
5.46° at tt). That gap is the bench's own: the engaged band units' nodes are still settling from the supply
ramp when the bench measures the oscillator before the release, so the deck runs about 4 MHz below the
frequency that the model is given (see the note on the model's gap at N = 12). The bench does not wait for
them yet. N = 15 ran at ss and ff as well up to commit cdcfa0e (agreement 2.3 to 3.0 %, no count error);
it now runs at tt only, to bring the bench CPU down, and odd N through the half-cycle stage is judged at
every corner by the divider bench at 5 GHz.

**Settling with the controller.** The settle bench puts the controller's RTL in the loop through ngspice's
d_cosim under Icarus, around the transistor detector, pump, filter, bias, monitor and lock window, with a
behavioural oscillator and divider fitted at the corner. The divider obeys DIV_RSTB as div_out does. The
bench writes BAND and CTRL through the register port as a user would, and the controller releases the loop
at 35 ns. The loop settles 52, 309 and 177 ns after the release at tt, ss and ff, the controller sets
STATUS.locked 280, 273 and 285 ns after it, and the band never moves. At ss the preset's pull on C1 leaves a
slow tail, so that corner runs 600 ns after the release and the others 450 ns.

**Lock detector.** The lock window (lock_window bench) puts WIN_HI's edge at a lead of 65.0° and WIN_LO's
at 116.1° at tt, 25.0° and 26.1° from the 90° lock point, and within 23.8 to 26.1° of it at every corner.
The controller counts its 64 lock cycles only inside that window, so a held 60° error never sets
STATUS.locked (logic bench, case window_60_deg).

**Noise, spur and power.** The jitter figures are estimates. ngspice has no periodic noise analysis, so the
noise bench measures each source's sensitivity and noise density on the schematic and the model shapes them
through the closed loop (doc/jitter_estimate.md, which also gives the four crossings). The kit's model cards
have no noise section, so BSIM-CMG's default flicker and thermal parameters apply. The V-to-I is the largest
source at every corner, then R3 and the ring's thermal noise.

The reference spur is the detector's own ±Icp square wave at 500 MHz through the filter, since the XOR-type
detector pumps for half of every reference period in lock. It is worst at N = 20 and VT_LO, and worst at ff
where every passive is 0.8 of its value. The R3 C3 pole sits at 83 MHz to hold it (see the notes on the spur
at ff and on the V-to-I's mirror ratio).

Power at 5.0 GHz is 0.95 mW at tt (cycles bench, N = 20, the whole deck over ten reference cycles, the
output buffer driving 20 fF), far under the 20 mW limit. The bench feeds each block's supply pin through its
own ammeter in a copy of the top level: the oscillator (V-to-I, ring, bank and receivers) takes 653 uW, each
of the two monitors 73 uW, the output buffer 73 uW and the pump 50 uW at tt, and the datasheet gives every
block at every corner.

The oscillator moves about twice as much per mV of VDD as per mV of VTUNE (8.46 against 4.19 MHz/mV at tt,
vco bench), because the V-to-I has gates tied to VDD. Through the closed loop, 10 mV of supply ripple at
10 MHz gives 11.5 ps of peak-to-peak period jitter at tt (model bench), so the supply must hold its ripple
near the loop bandwidth under about 1 mV. No row judges these figures, and a fast supply step stands in
`signoff/pending` (supply_step).

The datasheet's four plots (tuning curves, the lock transient beside the model's, phase noise by source and
the routed controller) are drawn by `scripts/plots.py` from the bench folders of the CI run at b3658e2.

## Controller

The controller (`rtl/vesra_ctrl.sv`, described in doc/controller.md) runs the start-up sequence, the band
search with its neighbour check, drift tracking and loss-of-lock detection, and holds the registers below.
It is clocked by REF, with a watchdog clocked by FB_MON.

| Address | Register | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 band_manual, 2 cp_manual, 3 track_enable | 0 | Clearing enable returns to idle and clears STATUS, except bad_n |
| 1 | DIV_N | 4:0 | 16 | N, 12 to 20. Any other value (all 8 bits count) is refused, sets bad_n and keeps the old N. A new legal N restarts from the preset |
| 2 | CP_CODE | 4:0 | 16 | Manual pump code, clamped to 12 to 20 when written. Reads the code in use, which is DIV_N unless cp_manual is set |
| 3 | BAND | 3:0 | 8 | Band override, used when band_manual is set. Reads the band in use |
| 4 | STATUS | 0 locked, 1 lol, 2 ref_lost, 3 cal_done, 4 cal_fail, 5 bad_n | 0 | Read only. lol and ref_lost are sticky until enable is cleared; bad_n until a legal DIV_N is written |
| 5 | COUNT | 7:0 | 0 | Read only. FB_MON rises in the last completed search count (32 on target) |

Addresses 6 and 7 read 0.

## Planted faults

Each [[fault]] in signoff/vesra.toml is a patch that signoff applies to a copy of the project, and the row
named beside it must then fail at every corner where it runs. Each patch begins by saying that it is a
deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/pump_code_reversed.patch | CP_CODE wired into the pump in reverse bit order | bandwidth_low (model bench) |
| tests/faults/pfd_consensus_term_missing.patch | The consensus term !F&G&H&(R # !V) left out of the detector's H | detector_glitches (pfd_flow bench) |
| tests/faults/no_neighbour_check.patch | The band search without its neighbour count | logic_bench (logic bench) |
| tests/faults/sdc_period_in_ns.patch | REF's period written in ns into the controller's ps constraints | setup_slack_slow (flow bench) |
| tests/faults/divider_reset_on_rstb.patch | The divider's reset tied back to RSTB, so the divider stops through the search | search_count (search_count bench) |

## Running it

Two commands, from a clone:

```
python3 -m pip install -r requirements.txt && make test      # builds the netlists and passes the tests
make signoff                                                  # sign-off: signoff run on signoff/vesra.toml
```

`.ci/run` does both, then runs `signoff run` on every configuration in `signoff/`. The tools it needs come
with the machine: xschem 3.4, ngspice 45 with the kit's BSIM-CMG OSDI model and its Icarus shim (ivlng), Icarus
Verilog 13, GNU make, Python 3.11, and
`signoff`, the project's sign-off tool. `signoff` judges what the project builds, and only a run that ends in
SIGNOFF PASS is signed off. While some rows are open the run ends in SIGNOFF OPEN, which is not a sign-off.

While designing, one bench at one corner is run with `signoff sim signoff/vesra.toml BENCH --corner tt`.
The bench decks include the models, corner parameters and leaf netlists that signoff hands them.

Two more targets run outside CI and write their tables into doc/datasheet.md:

```
make wire-loads     # every bench at tt, ss and ff on the netlists with doubled wire loads (about 53 minutes on 8 cores)
make crossings      # each block's shortest bench at the four crossings (about 25 minutes on 3 cores)
```

Nothing analog is drawn on ASAP7, so the layout step of this IP is a second netlist set,
build/netlists-wire2, in which every local net carries 0.3 fF instead of 0.15 fF. `make wire-loads` runs
`signoff run` on it as the variant vesra-wire2 (its reports land in build/signoff/vesra-wire2), and
`scripts/margins.py` puts its figures beside those of the CI run. `make crossings` runs
`scripts/crossings.py`, which takes each block's shortest bench to ss at -40 °C, ff at 125 °C and 0.665 V,
and ss and ff with the passives spread the other way.

## Cells

Each leaf cell is an xschem schematic in cells/ with a note beside it (cells/NAME.md) that gives its
operation, ports, sizing, operating point at tt and measured figures. The detector, the divider's output
cell and the reference buffer place small gate cells from cells/gates/ (inverter, NAND, NOR, AOI/OAI,
transmission gate), each with its fin counts as parameters. `scripts/netlist.py` writes a gate's
subcircuit into every leaf that places it. `tests/test_redraw.py` compares every cell with its netlist
before it was redrawn from labelled devices into wired schematics (tests/cases/cells_before), by netgen, so
a redraw cannot change a device, size or connection unnoticed. A deliberate change writes that reference
again and says why in tests/cases/cells_before/README.md.

An array of parallel unit transistors is one instance with m set to its unit count (the pump's, the
monitors' and the bias's arrays). The kit's BSIM-CMG model carries exactly the current of m unit lines on
such a line, and its mismatch draw is the mean of m unit draws, 20 mV/√m (vesra/mismatch.py, and the note on
unit arrays as m lines for the check against the array written out). No subcircuit of the project's own
takes m; a repeated block is a repeated instance.


## CPU time

Every bench ends its log with its CPU time, the bench's own and its simulator runs' (user and system), and
the table gives those lines from the logs of the CI run at b3658e2 (build/signoff/vesra/spec/BENCH/CORNER/
command.log). `.ci/run` prints the same lines and their sum at its end (`scripts/cpu_sum.py`). signoff
starts every corner's benches together, so the benches shared the eight cores, and the spec check took
33.9 minutes of wall time, most of it waiting for the loop bench. Each bench's limit (minutes in
signoff/vesra.toml) is about three times its CPU at its slowest corner, measured in single-bench runs on a
shared machine.

| Bench | CPU tt (s) | CPU ss (s) | CPU ff (s) | Limit (minutes) |
|---|---|---|---|---|
| cycles | 794 | 503 | 696 | 51 |
| divider | 422 | 369, 391 at -40 °C | 511 | 33 |
| flow | 371 |  |  | 25 |
| glide | 144 | 95 | 113 | 8 |
| lock_window | 77 | 74 | 77 | 5 |
| logic | 41 |  |  | 2 |
| loop | 1531 |  |  | 93 |
| model | 231 | 210 | 233 | 8 |
| noise | 266 | 248 | 272 | 9 |
| offset |  | 34 |  | 4 |
| offset_seeds |  | 239 |  | 17 |
| pfd_flow | 80 | 76 | 90 | 4 |
| pump | 111 | 106 | 125 | 12 |
| pump_dc | 7 | 3 | 6 | 2 |
| ramp | 237 | 221 | 232 | 10 |
| search_count | 560 | 434 | 755 | 26 |
| settle | 340 | 382 | 353 | 38 |
| vco | 177 | 161 | 208 | 7 |

The sum over benches and corners is 210.1 core-minutes, against 243.6 in the CI run at cdcfa0e and still
over the 200 aimed for, so it stands in `signoff/pending` (bench_cpu). The whole of `.ci/run` took 52
minutes of wall time on eight cores (62 at cdcfa0e), over the 40 aimed for: 33.9 minutes for the spec check,
17.1 minutes for the five planted faults and the rest for the netlists and tests. signoff gives each fault an equal share
of the cores, one core here, so each fault runs its row's corners one after another. The two longest were
the divider fault's search_count runs (345, 269 and 404 s at tt, ss and ff, each ending after the first
COUNT read) and the SDC fault's flow run (1213 s of CPU, since timing repair grows the design and the router
needs six passes).

Against the CI run at cdcfa0e these changed, each with a note under doc/notes that gives its runs:

- divider, from 2663 to 1693 s: it judges two V periods after the two settling ones instead of four, since
  every period from the second on gave the same count and duty to 0.001 %, and each run stops half a V
  period after the last rise it needs. A 2.5 ps longest step was measured and not taken, because more runs
  stopped (divider CPU note).
- cycles, from 2624 to 1993 s: ss and ff run N = 20 and 12 only, N = 20 with the negative error, and ff
  starts at the 3 ps step that all its runs but one needed (the 4 and 5 ps attempts stopped at a REF edge
  2.6 to 12.8 ns in).
- settle, from 1435 to 1075 s: chgtol 3e-16 instead of 1e-16, which kept the phase error within 0.04° of
  the 1e-16 run at tt and ss and within the ff run's own spread of about 0.13° (settle CPU note).
- pfd_flow, from 324 to 246 s: a first attempt at a 5 ps longest step with chgtol 1e-16, and the old 2.5 ps
  run only where that stops (pfd_flow CPU note).
- flow, from 436 to 371 s: the core is placed at 50 % use with one empty site each side of a cell, which
  shortens pin access and detailed routing, with the slack within 2 ps (flow CPU note).
- glide, lock_window, offset and noise: retries that always stopped start at the step or stop time they
  needed, and a .noise sweep starts Newton from the operating point just solved (note on the smaller
  benches' CPU).
- search_count, at 1749 s against 1622: nothing in a good run was found to cut (fewer steps a cycle stopped
  the run or saved 1 %), so its CPU moved only with the machine's load. A run whose FB_MON has not risen by
  the first COUNT read now ends there, since its first count is 0, and that halves the planted divider
  fault's run (search_count CPU note).

The same decks cost 10 to 20 % more CPU in CI than alone, because every core is busy: settle took 287 to
317 s in single-bench runs and 340 to 382 s here, and the unchanged model bench 199 to 213 s at cdcfa0e and
210 to 233 s here. The other unchanged benches moved the same way: vco from 137 to 179 s to 161 to 208 s and logic
from 36 to 41 s, while pump, with the same decks, went from 104 to 135 s to 106 to 125 s.

The loop bench runs the whole transistor deck, about 640 transistor lines, for 12 ns open and 360 ns closed
at a 5 ps longest step, and then the event-driven model from the release. Its run length is set by the
loop's slow tail: after the 30° step the error undershoots to -5.6° and returns with a time constant of
about 110 ns, of the order of R1 C1 (147 ns), and the drift fit over the last 32 cycles needs that long to fall under
0.05° a cycle. The settle bench's closed run has the same tail. The time of the whole-deck benches goes to
device evaluation, about 7 us a transistor and Newton iteration at about 3.8 iterations a time point, so
CPU follows transistors times points. A looser step stops the runs with "timestep too small", because the
kit's BSIM-CMG, compiled with OpenVAF, limits no terminal voltage between iterations, so at some point on a
fast edge one output overshoots, the stages behind it take the iterate to tens of volts and NaN, and every
smaller step that ngspice then tries starts from that iterate (see the note on the cause of the timestep
stops). No option of ngspice's mends it without more CPU; reltol, vntol, gear and bypass changed the
iterations by under 3 % on a whole-loop deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the sources of the design, each device's size reason beside it, and a note on each (NAME.md) |
| cells/gates/ | Gate cells placed by the detector, the reference buffer and the divider's output cell |
| xschem/ | xschemrc and the ASAP7 device symbols |
| spice/ | Hand-written levels above the leaves: vco, divider, pump, vesra_pll |
| benches/ | Command benches run by signoff and a characterisation script (blocks_dc) |
| vesra/ | Measurement code, the detector's flow table, the ngspice runner |
| model/ | Phase-domain model: linear and event-driven parts (see model/README.md) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet (doubled wire loads and crossings), design review, notes on design failures, plots |
| scripts/ | The netlister, the crossings and margins tables of the datasheet, the plots |
| rtl/ | The controller in SystemVerilog and its d_cosim wrapper |
| flow/ | The controller's configuration and constraints for the stock OpenROAD flow, and its slack script |
| tests/ | pytest tests of every measurement, the netlister and the schematics; planted faults in tests/faults/ |

Leaf netlists are built by `make netlists` (`scripts/netlist.py`), which adds the wire load `cwire` to every
local net and names the kit's devices the way its OSDI models need. The plots in `doc/plots` are drawn by
`scripts/plots.py` from bench run folders.
