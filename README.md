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
clean clone of this repository at commit fba1953, and stands in that run's report
(build/signoff/vesra/report.json). The Bench column names the bench, which
`signoff sim signoff/vesra.toml BENCH --corner C` runs alone, and the Source column says what the figure is
taken from: the transistor schematics (with 0.15 fF of estimated wire load on every local net), the
phase-domain model fed by transistor runs at the corner, an estimate from simulated device noise, or the
controller's RTL (in Icarus, or through the OpenROAD flow). Nothing
is from an extracted layout, since nothing analog is drawn on ASAP7. The corners are tt (0.70 V, 27 °C),
ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %).

A release run (`signoff run signoff/vesra.toml --release`) was made once, on a clean clone at the same
commit. It ended as below, because a release lets no open item stand and offset_seeds has not been shown
out of reach (the fail line is shown without the pending reason that follows it):

```
FAIL  spec         36 of 37 items passed, 2490 s
        fail offset_seeds: 94.52 ps (at most 60) at ss
PASS  faults       4 of 4 items passed, 456 s
SIGNOFF FAIL vesra (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

### Rows of the specification

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| range_low | ≤ 3 GHz | 2.377 | 2.049 | 2.714 | vco | schematic |
| range_high | ≥ 5 GHz | 6.96 | 5.386 | 9.017 | vco | schematic |
| band_overlap | ≥ 5 % | 15.25 | 13.62 | 16.85 | vco | schematic |
| bandwidth_low | ≥ 5 MHz | 8.026 | 7.188 | 8.482 | model | model |
| bandwidth_high | ≤ 15 MHz | 9.533 | 9.226 | 9.876 | model | model |
| phase_margin | ≥ 50 deg | 66.71 | 64.37 | 64.47 | model | model |
| lock_time | ≤ 2 us | 0.292 | 0.472 | 0.252 | model | model |
| ramp_slips | ≤ 0 cycles | 0 | 0 | 0 | ramp | model with the RTL |
| ramp_unlocked | ≤ 0 us | 0 | 0 | 0 | ramp | model with the RTL |
| jitter | ≤ 4 ps | 2.226 | 2.946 | 1.734 | noise | estimate |
| jitter_stretch | ≤ 3 ps | 2.226 |  |  | noise | estimate |
| reference_spur | ≤ -35 dBc | -45.12 | -52.16 | -36.61 | pump | schematic |
| static_offset (seed 1) | ≤ 60 ps |  | 9.167 |  | offset | schematic |
| power | ≤ 20 mW | 0.858 |  |  | cycles | schematic |
| detector_transitions | ≤ 0 transitions | 0 | 0 | 0 | pfd_flow | schematic |
| detector_glitches | ≤ 0 glitches | 0 | 0 | 0 | pfd_flow | schematic |
| lock_typical | ≥ 1 | 1 |  |  | loop | schematic |
| model_agreement | ≤ 20 % | 5.722 |  |  | loop | schematic |
| lock_settle | ≥ 1 | 1 | 1 | 1 | settle | schematic, behavioural oscillator and divider, RTL in d_cosim |
| lock_count | ≤ 0 cycles | 0 | 0 | 0 | cycles | schematic |
| lock_correction | ≥ 1 | 1 | 1 | 1 | cycles | schematic |
| logic_bench | ≤ 0 checks | 0 |  |  | logic | RTL and model |
| logic_reset | ≤ 0 outputs | 0 |  |  | logic | RTL |
| flow_violations | ≤ 0 violations | 0 |  |  | flow | RTL through the flow |
| setup_slack_slow | ≥ 0 ns | 1.836 |  |  | flow | RTL through the flow |
| hold_slack_slow | ≥ 0 ns | 0.05635 |  |  | flow | RTL through the flow |
| setup_slack_fast | ≥ 0 ns | 1.925 |  |  | flow | RTL through the flow |
| hold_slack_fast | ≥ 0 ns | 0.01776 |  |  | flow | RTL through the flow |

The flow rows come from the controller's RTL through the kit's stock OpenROAD flow (flow bench): 1848
standard cells, no violation after detailed routing, and the slack timed one corner at a time with a 5 %
derate (doc/controller.md, section Implementation). What is not met yet stands in `signoff/pending`, which
CI prints. The doubled wire loads, the crossings, the supply figures and power by block are in
doc/datasheet.md.

### Project rows

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| divider_count | ≤ 0 periods | 0 | 0 | 0 | divider | schematic |
| divider_duty | ≤ 0.5 % | 0.2002 | 0.2966 | 0.1381 | divider | schematic |
| divider_monitor | ≤ 0 periods | 0 | 0 | 0 | divider | schematic |
| divider_duty_cold | ≤ 0.5 % |  | 0.2457 |  | divider | schematic |
| glide_time | ≥ 1.5 us | 4.153 | 8.187 | 1.933 | glide | schematic |
| detector_settle | ≤ 200 ps | 111.3 | 154.2 | 83.1 | pfd_flow | schematic |
| band_step_error | ≤ 45 deg | 4.947 | 3.704 | 6.69 | ramp | model with the RTL |
| pump_mismatch | ≤ 2 % | 0.0614 | 0.2209 | 0.0584 | pump_dc | schematic |
| icp_r1_error | ≤ 15 % | 1.275 | 3.906 | 3.638 | pump_dc | schematic |
| offset_seeds | ≤ 60 ps |  | 94.52 |  | offset_seeds | schematic |

offset_seeds misses. In this run the worst of each seed over the window was 56.5, 75.0, 94.5, 51.6, 35.4,
34.3 and 19.3 ps for seeds 2 to 8, the three worst at VT_HI, where the pump's UP runs above DN in those
draws. The pump's output and replica arrays give most of it and the replica loop's amplifier the rest (see
the notes on the offset bench and on the pump's array matching). A transistor's mismatch draw follows its
instance path, so the redraw from gate cells gave the detector's and div_out's devices new draws: the same
bench gave 89.76 ps before the redraw and the pump buffer change (commit bfdcd30). Arrays of 256 instances a side gave 59.3 ps, but
they stay out of the design until the benches that hold the pump run faster. The row stands in `signoff/pending` with
pump_matching.

### What the benches show

In the loop run (N = 16, band 7, preset VTUNE 0.3425 V from the bench's own tuning curve), the 30° step
settles within 5° of its settled value 42.7 ns after the release. The settled value is -1.43°, the end of a
straight line fitted over the last 32 cycles, whose slope (the drift) is 0.038° a cycle against the 0.05°
that lock requires. The event-driven model, started from the transistors' filter state 26.7 ns after the
release, stays within 5.7 % of the step of the transistors over the rest of the run and settles at -0.43°.
The loop draws 0.84 mW at 4.0 GHz at tt. The settling runs (settle bench) put the controller's RTL in the
loop through ngspice's d_cosim under Icarus, around the transistor detector, pump, filter, bias and monitor
and a behavioural oscillator and divider fitted at the corner. The controller starts enabled in the preset
band, drives BIAS_EN, PRESET, CP_EN, RSTB and CP_CODE, and reads LOCK, VT_HI, VT_LO and FB_MON. The loop
settles 55, 295 and 151 ns after the release at tt, ss and ff (at ss the preset's pull on C1 leaves a slow
tail), the controller sets STATUS.locked 275 ns after it at every corner, and the band never moves.

Since that run the settle bench closes the loop with the controller's RTL, which ngspice runs in Icarus
through d_cosim (see the controller document, section With the transistor blocks). The controller drives
BIAS_EN, PRESET, CP_EN, RSTB and CP_CODE, starts in the band that the bench found, and releases the loop on
the first reference edge after 28 ns. Single-bench runs of the bench as of commit 5892045 (schematic,
behavioural oscillator and divider) met lock_settle at tt, ss and ff with these figures:

| Corner | settle_ns | final_error_deg | drift_deg_per_cycle | ctrl_locked_ns | band_changes | unknown_outputs | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 55.3 | 0.448 | 0.0036 | 275.3 | 0 | 0 | 895 |
| ss | 295.4 | -0.520 | 0.035 | 275.4 | 0 | 0 | 863 |
| ff | 151.4 | 0.504 | 0.0007 | 275.4 | 0 | 0 | 1022 |

The controller set STATUS.locked 275.3 to 275.4 ns after the release at every corner. That is 64 cycles
of LOCK high plus the synchronisers and the register read-back, so LOCK stayed high from the first cycle
after the release. PRESET is high from reset until the release and pulls C1 a few millivolts towards VMID,
which gives the ss run a slow tail that the 600 ns run lets fall below the drift limit.

In the ten-cycle runs (cycles bench) every V period holds N oscillator cycles at N = 20, 15 and 13, and the
pump answers an imposed error of ±20° in the right direction at every corner, leaving 5.4° to 13.5° of it after
ten cycles. The pump's enable now leaves its bias running, so the pump carries its full current from the
first cycle after CP_EN rises (see the note on the pump's enable).

The jitter figures are estimates. ngspice has no periodic noise analysis, so the noise bench measures each
source's sensitivity and noise density on the schematic and the model shapes them through the closed loop
(doc/jitter_estimate.md, which also gives the four crossings). The kit's model cards have no noise
section, so BSIM-CMG's default flicker and thermal parameters apply. The V-to-I is the largest source at
every corner, then R3 and the ring's thermal noise.

The reference spur is the detector's own ±Icp square wave at 500 MHz through the filter, since the XOR-type
detector pumps for half of every reference period in lock. It is worst at N = 20 and VT_LO, and worst at ff
where every passive is 0.8 of its value. The R3 C3 pole sits at 83 MHz to hold it (see the notes on the spur
at ff and on the V-to-I's mirror ratio).

Power at 5.0 GHz is 0.86 mW at tt (cycles bench, N = 20, the whole deck over ten reference cycles, the
output buffer driving 20 fF), far under the 20 mW limit. The bench feeds each block's supply pin through its
own ammeter in a copy of the top level: the oscillator (V-to-I, ring, bank and receivers) takes 654 uW, the
monitor 73 uW, the output buffer 73 uW and the pump 35 uW at tt, and the datasheet gives every block at
every corner.

The oscillator moves about twice as much per mV of VDD as per mV of VTUNE (8.5 against 4.3 MHz/mV at tt,
vco bench), because the V-to-I has gates tied to VDD. Through the closed loop, 10 mV of supply ripple at
10 MHz gives 11.5 ps of peak-to-peak period jitter at tt (model bench), so the supply must hold its ripple
near the loop bandwidth under about 1 mV. No row judges these figures.

The datasheet's four plots (tuning curves, the lock transient beside the model's, phase noise by source and
the routed controller) are drawn by `scripts/plots.py` from the bench folders of this run.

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


## CPU time

Every bench ends its log with its CPU time, the bench's own and its simulator runs' (user and system), and
the table gives those lines from the logs of the CI run above (build/signoff/vesra/spec/BENCH/CORNER/
command.log). signoff starts every corner's benches together, so the benches shared the eight cores and the
wall time of the run was 51.8 minutes. Each bench's limit (minutes in signoff/vesra.toml) is about three times
its CPU at its slowest corner, measured in single-bench runs on a shared machine before this run.

| Bench | CPU tt (s) | CPU ss (s) | CPU ff (s) | Limit (minutes) |
|---|---|---|---|---|
| cycles | 958 | 937 | 1942 | 51 |
| divider | 691 | 541, 705 at -40 °C | 789 | 33 |
| flow | 344 |  |  | 25 |
| glide | 176 | 127 | 104 | 8 |
| logic | 29 |  |  | 2 |
| loop | 2141 |  |  | 93 |
| model | 167 | 148 | 164 | 8 |
| noise | 213 | 223 | 218 | 9 |
| offset |  | 81 |  | 4 |
| offset_seeds |  | 562 |  | 17 |
| pfd_flow | 70 | 68 | 63 | 4 |
| pump | 199 | 191 | 237 | 12 |
| pump_dc | 23 | 16 | 23 | 2 |
| ramp | 198 | 204 | 205 | 10 |
| settle | 1002 | 883 | 1091 | 38 |
| vco | 139 | 123 | 155 | 7 |

The divider also runs at ss and -40 °C for the divider_duty_cold row (705 s). The sum over benches and
corners is 269 core-minutes, over the 200 aimed for, and the run took 51.8 minutes of wall time (291
minutes of user CPU in all, the tests, netlists and the four planted faults included; the faults check took
423 s of wall time). Four benches pass 5 minutes a corner: loop (36 minutes at tt, against 30 aimed for),
cycles (16 to 32 minutes), settle (15 to 18) and divider (9 to 13).

Against the CI run at c6fc1b5, two benches were added or grew. flow (344 s) is new. settle (883 to 1091 s,
from 799 to 940 s) now runs the controller in d_cosim and goes on 600 ns after the release instead of 500 ns.
The vco and model benches each make two short supply-shifted runs for the pushing figures (about 12 s and
5 s a corner), and the cycles bench saves one ammeter current for each block, which left its time within
the spread of the shared machine.

The loop bench runs the whole transistor deck, about 1,120 transistors, for 20 ns open and 360 ns closed at
a 5 ps longest step, and then the event-driven model from the same start. The settle bench's time goes to
the edges of each reference cycle, where its tight charge tolerance and the XSPICE oscillator hold the
step at 1 to 3 ps, the divider bench repeats at 1 ps each run that stops at 2 ps, and the cycles bench runs
the whole deck at a 4 ps step for three ratios. A looser step stops each of them with "timestep too small"
on nodes next to an ideal source or at rest near 0 V, and the device behind it is not found yet (see the notes
on the loop timestep and on the short benches' timestep).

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
