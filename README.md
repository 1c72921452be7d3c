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

Every figure below comes from one `signoff run signoff/vesra.toml`, made by `.ci/run` on a clean clone
of this repository, and stands in that run's report (build/signoff/vesra/report.json). The last column
names the bench; `signoff sim signoff/vesra.toml BENCH --corner C` runs it alone. All figures are from
transistor schematics, with 0.15 fF of estimated wire load on every local net, unless that column says
otherwise. The corners are tt (0.70 V, 27 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V,
-40 °C, passives -20 %).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_typical: whole loop on transistors locks after a 30° step | 1 | 1 | | | loop |
| loop settling to ±5° of the final error, LOCK high for the last 32 cycles, no slip (printed, no row) | | 117 ns | | | loop |
| lock_settle: behavioural oscillator and divider, transistor detector, pump and filter | 1 | 1 (51 ns) | 1 (51 ns) | 1 (183 ns) | settle; transistors around a behavioural oscillator and divider, fitted to the tuning curve that the bench measures on the transistor oscillator at the corner |
| range_low: band 0 at VTUNE = 0.25 V | ≤ 3.0 GHz | 1.70 | 1.52 | 1.90 | vco |
| range_high: band 15 at VTUNE = 0.45 V | ≥ 5.0 GHz | 7.45 | 5.93 | 9.27 | same bench |
| band_overlap | ≥ 5 % | 12.3 | 9.1 | 12.9 | same bench |
| detector_transitions, wrong | 0 | 0 | 0 | 0 | pfd_flow |
| detector_glitches | 0 | 0 | 0 | 0 | same bench |
| detector_settle (project row) | ≤ 200 ps | 111 | 159 | 83 | same bench |
| divider_count (project row), N = 12 to 20 at 5 GHz | 0 | 0 | 0 | 0 | divider |
| divider_duty (project row) | ≤ 0.5 % | 0.32 | 0.41 | 0.28 | same bench |
| divider_monitor (project row) | 0 | 0 | 0 | 0 | same bench |

The other rows of the specification (bandwidth, phase margin, lock time, temperature ramps, jitter,
reference spur, static offset, the model's agreement, and the controller's bench, reset test and flow) have
no bench yet. Each stands in `signoff/pending` with its reason, and CI prints that list.

The cycles bench has not yet been through a CI run. Run alone with `signoff sim`, on the schematics, it
gave the figures below (tt and ff at commit c64e45e, ss at 290f20b with the same bench code). Each run
starts in lock with the imposed error shown and lasts ten reference cycles.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_count: count errors over N = 20, 15 and 13 | 0 | 0 | 0 | 0 |
| lock_correction | 1 | 1 | 1 | 1 |
| power at N = 20 (5.0 GHz), output buffer into 20 fF | ≤ 20 mW (tt) | 0.643 mW | 0.466 mW | 0.925 mW |
| N = 20: error from +20° imposed to the tenth cycle | | 20.3° to 10.5° | 20.0° to 12.9° | 20.3° to 8.2° |
| N = 15: error from -20° imposed | | -19.8° to -8.1° | -20.2° to -11.4° | -20.3° to -7.2° |
| N = 13: error from +20° imposed | | 19.7° to 11.1° | 19.5° to 14.3° | 20.0° to 6.6° |

The pump's bias takes 13 to 21 ns to recover after CP_EN rises, so the first three or four cycles of each
run carry a net UP charge whatever the error (see the note on the pump's slow bias recovery after CP_EN).

In the loop run (N = 16, band 9, preset VTUNE 0.315 V from the bench's own tuning curve), the error falls
from 28.5° to its least, -7.4°, about 85 ns after the step, and then creeps back on the filter zero's slow
tail. It is -1.9° at the end of the 300 ns run and still moving by about 0.3° every 16 ns, so "final" here
means the run's last eight cycles. VTUNE settles 3.4 mV above the preset, because the whole deck runs
0.4 % slower than the oscillator alone. `doc/plots/lock_tt.png` shows the transient and
`doc/plots/tuning_tt.png` the band edges at tt.

## Running it

Two commands, from a clone:

```
python3 -m pip install -r requirements.txt && make test      # builds the netlists and passes the tests
make signoff                                                  # sign-off: signoff run on signoff/vesra.toml
```

`.ci/run` does both, then runs `signoff run` on every configuration in `signoff/`. The tools it needs come
with the machine: xschem 3.4, ngspice 45 with the kit's BSIM-CMG OSDI model, GNU make, Python 3.11, and
`signoff`, the project's sign-off tool. `signoff` judges what the project builds, and only a run that ends in
SIGNOFF PASS is signed off. While some rows are open the run ends in SIGNOFF OPEN, which is not a sign-off.

While designing, one bench at one corner is run with `signoff sim signoff/vesra.toml BENCH --corner tt`.
The bench decks include the models, corner parameters and leaf netlists that signoff hands them.

## CPU time

The loop bench is the longest run. It measures the oscillator's tuning curve in the preset band, runs the
whole transistor deck open for 30 ns to place the reference, then runs it closed for 300 ns at a longest
step of 2 ps. The deck holds about 1,110 transistors (pump 348, divider 238, oscillator with receivers and
output buffers 174, detector 166, monitor 121, bias 46, filter switches 8, reference buffer 8). In the CI
run above the whole bench took 67 minutes of wall time, 57 of them for the closed run, with the other
benches sharing the machine for the first 25 minutes. A copy of the closed run made outside signoff took
166,008 time points and 609,340 Newton iterations in 3,940 s of one core, about 5.4 us per transistor and
iteration. The bench's limit is 90 minutes. The other benches take 4 to 20 minutes a corner, and
`signoff run` runs the benches of every corner side by side, so the whole CI run (67 minutes for the spec
check) takes about as long as the loop bench.

The cycles bench took 957 s of one core at tt, 951 s at ss and 1,011 s at ff, so its three corners
use about 50 of the 200 core-minutes that a whole CI run may take. At tt the three closed runs of 44 to 46
ns took 681 s, the three open runs 90 s and the fourteen oscillator runs for the band search and tuning
curves 188 s. The closed runs sit at the 4 ps longest step for nearly every point. KLU, which the bench
selects, took 0.71 of the default solver's time on an 8 ns open run of the deck, with the same edges. The
bench's limit is 51 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, the sources of the design, each device's size reason beside it |
| xschem/ | xschemrc and the ASAP7 device symbols |
| spice/ | Hand-written levels above the leaves: vco, divider, pump, vesra_pll |
| benches/ | Command benches run by signoff and a characterisation script (blocks_dc) |
| vesra/ | Measurement code, the detector's flow table, the ngspice runner |
| model/ | Phase-domain model: linear and event-driven parts (see model/README.md) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, notes on design failures, plots |
| tests/ | pytest tests of every measurement and of the netlister and schematic scripts |

Leaf netlists are built by `make netlists` (`scripts/netlist.py`), which adds the wire load `cwire` to every
local net and names the kit's devices the way its OSDI models need. The plots in `doc/plots` are drawn by
`scripts/plots.py` from the run folders named above.
