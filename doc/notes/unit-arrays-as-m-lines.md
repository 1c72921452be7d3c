# Unit arrays as m lines

The unit arrays in cp_steer, vmon and bias_cgm used to be drawn as bus-indexed instances (MUP[63:0]) that
netlisted to one line per unit. Each of them is now a single instance with m equal to its unit count (MUP
with m=64). Every pin of every array went to the same net at every index, so the arrays were true parallel
units and none had to stay as it was. With the kit's BSIM-CMG OSDI model, an m = M line carries exactly the
current of M unit lines, and delvtrand moves all M units together.

| Cell | Device lines before | Device lines after |
|---|---|---|
| cp_steer | 351 | 49 |
| vmon (placed twice in the loop) | 121 | 49 |
| bias_cgm | 50 | 19 |

The whole-loop deck therefore has 477 fewer transistor lines. The kit symbols print `m=@m` with a default of
1, and scripts/netlist.py drops m=1 from the simulation netlists, so those of the other cells are unchanged.

## Mismatch on an m line

An m = M line stands for M units, and its delvtrand is the mean of M unit draws of 20 mV each, which has a
sigma of 20 mV/√M. vesra/mismatch.py keys those unit draws on the names the array's own lines had
(xpump.xsteer.nmup_0 to nmup_63 for xpump.xsteer.nmup), so every seed keeps the mean threshold shift it gave
each array before the change. The offset benches' figures thus stay comparable seed by seed with the runs
before the change.

We first drew an m line once, keyed on its own path with sigma/√M. That is equally valid statistically, but
it gives every seed a new draw. At seed 1 the amplifier input MAO, among others, then drew +26.6 mV (2.7 sigma of its
10 mV), the pump's UP came out 13 % above DN at VTUNE 0.4275 V, and static_offset read 71.02 ps against
60 ps (offset bench at ss, commit 8bc3c5c, schematic). Seed 1's 9.167 ps before the change was a fortunate
draw, and a new realization can miss. The note "Pump arrays sized for matching" has the spread behind this.
The 256-unit pump arrays it held back because of their CPU now cost one line each.

## Equivalence

tests/test_mismatch.py runs the deck tests/cases/unit_array.spice at tt, which holds one nmos_slvt line of
l = 2 um, one fin and m=16, and the same device written out as sixteen unit lines (VGS 0.32 V, VDS 0.35 V,
about 0.17 uA a unit). Each seed draws one instance of each cell at the same instance path, so the m line
takes the mean of the draws that the sixteen lines get. The figures below come from the same deck in a
scratch run at commit 0fe52a3.

| Case | m = 16 line | Sixteen unit lines |
|---|---|---|
| No mismatch | 2.73011482932 uA | 2.73011482932 uA |
| Seed 1 | 2.6067 uA | 2.7260 uA |
| Seeds 1 to 40, mean | 2.7195 uA | 2.7717 uA |
| Seeds 1 to 40, standard deviation | 0.1850 uA (6.80 %) | 0.1839 uA (6.64 %) |

The currents are equal to all twelve printed digits with no mismatch. The ratio of the two spreads is 1.006,
well inside the 0.73 to 1.37 that two sets of 40 samples give at 95 %. A check of 1600 seeds with
independent draws for the two cells gave a ratio of 1.022.

Seed by seed, the m line sits 1.9 % below the sixteen lines on average (4.4 % at seed 1). The drain current
rises more for a unit drawn low than it falls for one drawn high, so an array of units with their own spread
carries a little more than its mean threshold gives. The m line leaves that out. It moves both pump arrays
the same way, so UP and DN fall together by 2 to 3 % in the offset bench, and the offset changes by a few
ps (see below).

## Runs

Each bench ran on the schematic once before the change (commit 62ff409) and once after. The pump and noise
benches draw no mismatch. The CPU figure is the bench's own line at the end of its log.

| Bench | Corner | Figure | Before | After | CPU before | CPU after |
|---|---|---|---|---|---|---|
| pump | tt | reference_spur | -45.32 dBc | -45.35 dBc | 258 s | 102 s |
| offset | ss | static_offset | 9.167 ps at 0.3325 V | 12.66 ps at 0.3325 V | 110 s | 36 s |
| noise | tt | jitter, jitter_stretch | 2.2129 ps | 2.216 ps | 311 s | 306 s |
| offset_seeds | ss | offset_seeds (pending) | 94.52 ps, seed 4 at 0.4275 V | 93.99 ps, seed 4 at 0.4275 V | 539 s | 240 s |

The pump run after is at commit 8bc3c5c, and the offset and noise runs are at commit 0fe52a3. The pump
bench's 250 MHz spur moved from -62.65 to -62.62 dBc, and its oscillator gain stayed at 5.262 GHz/V. In the
noise bench the pump's output noise at 1 MHz is 1.741 pA/√Hz both before and after, so the kit's noise
sources scale with m as they would over M lines. The offset at seed 1 has UP 11.724 uA and DN 12.167 uA at
0.3325 V against 12.057 and 12.427 uA before, which is the common fall described above.

The offset_seeds row misses before and after, as it did before this change. Seed by seed its 21 figures
(seeds 2 to 8 at three VTUNE points) moved by at most 5.5 ps except at seed 5, VTUNE 0.2375 V, which went
from 37.67 to 48.21 ps. The offset_seeds runs are at commit 62ff409 and 0fe52a3.
