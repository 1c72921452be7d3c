# pfd_kikkert

The detector is Kikkert's XOR-type phase-frequency detector (C. J. Kikkert, "Two novel phase frequency
detectors", section on the XOR type phase-frequency detector). It is an asynchronous state machine with three
feedback variables F, G and H, built in static CMOS from the equations below. In lock the inputs run through
the forward sequence RV = 00, 01, 11, 10 with V 90 degrees ahead of R, PD follows XNOR(R, V) and LOCK is high.
When V runs fast PD is held low, and when R runs fast PD is held high, which pulls the loop in.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| R | in | buffered reference, from ref_buffer |
| V | in | divider output |
| RSTB | in | reset, active low, forces state 5; the detector's alone, the divider has DIV_RSTB |
| PD | out | 1 makes the pump source current (VTUNE rises, the oscillator speeds up) |
| PDB | out | complement of PD, edges aligned with it |
| LOCK | out | high in the forward sequence (states 5, 2, 7, 4) |

## Flow table and state assignment

The printed equations don't implement the flow graph (see below), so the flow table was rebuilt from the
paper's description of it. The table, the assignment and the equations live in `vesra/flow_table.py`, and
`tests/test_flow_table.py` checks them over every transition. Columns are RV.

| State | RV | PD | LOCK | V changes | R changes | FGH |
|---|---|---|---|---|---|---|
| 1 | 00 | 0 | 0 | 2 | 12 | 000 |
| 2 | 01 | 0 | 1 | 1 | 7 | 000 |
| 3 | 11 | 0 | 0 | 4 | 10 | 110 |
| 4 | 10 | 0 | 1 | 3 | 5 | 110 |
| 5 | 00 | 1 | 1 | 2 | 8 | 011 |
| 6 | 01 | 1 | 0 | 9 | 7 | 101 |
| 7 | 11 | 1 | 1 | 4 | 6 | 101 |
| 8 | 10 | 1 | 0 | 11 | 5 | 011 |
| 9 | 00 | 1 | 0 | 2 | 12 | 001 |
| 10 | 01 | 0 | 0 | 9 | 7 | 100 |
| 11 | 11 | 1 | 0 | 4 | 10 | 111 |
| 12 | 10 | 0 | 0 | 11 | 5 | 010 |

No assignment of twelve states to three variables lets every transition change a single variable directly
(`search_assignments(longest=1)` finds none), so eight transitions pass through one transit cell each,
changing one variable a step. They are the eight transitions of the forward and reverse sequences:

| Transition | Codes |
|---|---|
| 2 to 7 (R rises) | 000, 001, 101 |
| 4 to 5 (R falls) | 110, 111, 011 |
| 5 to 2 (V rises) | 011, 010, 000 |
| 7 to 4 (V falls) | 101, 100, 110 |
| 9 to 12 (R rises) | 001, 000, 010 |
| 10 to 9 (V falls) | 100, 101, 001 |
| 11 to 10 (R falls) | 111, 110, 100 |
| 12 to 11 (V rises) | 010, 011, 111 |

Among the 258 routable assignments this one was picked because PD is a single variable (H), and H changes on
the first step of every forward transition. R and V edges therefore see the same delay to PD, which keeps
the detector out of the static offset.

## Equations

In ABEL notation (! not, & and, # or), with RSTB high:

```
F    = H&R&V # F&!H # F&V # F&R
G    = !H&R&!V # G&!V # G&R # G&H
H    = H&!R&!V # G&!R&!V # F&!R&!V # !F&R&V # !G&R&V # H&R&V
       # !F&G&H&R # !F&G&H&!V # F&!G&H&V # F&!G&H&!R
PD   = H
LOCK = !G&R&V # F&R&!V # F&!G&R # !F&G&!R # G&!R&!V # !F&!R&V # !F&!G&V # F&G&!V
```

Each is a sum of products that covers, with one product term, every pair of 1-cells that a transition
crosses by a change of one input or one state variable, so no static-1 hazard is left on any path that the
flow table uses. The consensus terms that do this are the last four of H and the last four of LOCK.
With RSTB low, F is forced to 0 and G and H to 1, which is state 5 when R = V = 0.

## Circuit

The cell is drawn directly from factored forms of these equations. Factoring only regroups the terms, so the
hazard covers are kept:

```
F    = H&R&V # F&(!H # V # R)
G    = !H&R&!V # G&(!V # R # H)
H    = !R&!V&(H # G # F) # R&V&(!F # !G # H) # !F&G&H&(R # !V) # F&!G&H&(V # !R)
LOCK = R&(!G&V # F&!V # F&!G) # !R&(!F&G # G&!V # !F&V) # !F&!G&V # F&G&!V
```

Every product is one term gate, which gives its complement (fa = !(H&R&V)), and every sum is one NAND of the
term gates, with RSTB entered in the last gate of each variable (an AOI21 with RST for F, a NAND3 for G and a
NAND5 for H). The schematic places the gates of cells/gates and has one row for each variable, with the
product that each term gate makes written beside it, so the rows read like the equations above. Inverters
give !R, !V, !F, !G and !H (nets RB, VB, FB, GB, HB), and a further inverter makes VD from VB, the copy of V
that the LOCK terms take. PD is taken from H through two inverters, and PDB
through an always-on pass gate and one inverter, so both see two stages. A weak inverter pair (nfin 1, l 40n)
between them aligns the crossings. The cell has 168 transistors in 31 gates.

| Net | Gate | Inputs A to E | nfn/nfp | Product or use |
|---|---|---|---|---|
| fa | nand3 | H R V | 3/2 | H&R&V |
| fc | oai31 | HB V R F | 2/2 | F&(!H # V # R) |
| F | aoi21 | fa fc RST | 2/3 | sum, 0 in reset |
| ga | nand3 | HB R VB | 3/2 | !H&R&!V |
| gc | oai31 | VB R H G | 2/2 | G&(!V # R # H) |
| G | nand3 | ga gc RSTB | 3/2 | sum, 1 in reset |
| ha | oai311 | H G F RB VB | 3/3 | !R&!V&(H # G # F) |
| hc | oai311 | FB GB H R V | 3/3 | R&V&(!F # !G # H) |
| hd | oai2111 | R VB FB G H | 3/2 | !F&G&H&(R # !V) |
| he | oai2111 | V RB F GB H | 3/2 | F&!G&H&(V # !R) |
| H | nand5 | ha hc hd he RSTB | 8/2 | sum, 1 in reset |
| la | aoai222 | R GB VD F VB | 2/2 | R&(!G&V # F&!V # F&!G) |
| lc | aoai222_dbtop | RB G VB FB VD | 2/2 | !R&(!F&G # G&!V # !F&V) |
| ld | nand3 | FB GB VD | 2/2 | !F&!G&V |
| le | nand3 | F G VB | 2/2 | F&G&!V |
| lk | nand4 | la lc ld le | 3/2 | raw LOCK |
| lf | inv, l 80n | lk | 1/1 | slow stage, filters LOCK pulses |
| LOCK | inv | lf | 2/2 | restoring stage, drives the LOCK load |
| RB, FB, GB, HB | inv | R, F, G, H | 2/2 | literals |
| VB | inv | V | 3/2 | literal, fast fall for H |
| VD | inv | VB | 1/1 | V for the LOCK terms, after G |
| RST | inv | RSTB | 1/1 | reset only |
| pn, PD | inv | H, pn | 2/2, 3/3 | PD stages |
| pt, PDB | tgate (B = VDD, C = VSS), inv | H, pt | 2/2, 3/3 | PDB stages |

The gate's stack order is part of the circuit: input A is next to the output in every NAND, and the pull-up
order of the two LOCK gates differs (aoai222 and aoai222_dbtop), because that is how the cell was built and sized. Every
gate output keeps its net name, and the literals and state variables, which fan out to many gates, are joined
by labels.

## Sizing

H rises through one parallel PMOS but falls through its five-high NMOS stack, and PD rises on R edges and
falls on V edges in lock. In the first cut the stack had 4 fins and V edges reached PD about 28 ps after R
edges (95 ps against 67 ps at tt), which moves the lock point by the same amount against a budget of 10 ps
for detector and buffer skew. The H stack therefore has 8 fins and the !V inverter a 3-fin NMOS, which brings
the two delays within about 10 ps of each other at tt. The operating-point run below gives R to PD
71 ps on both R edges and V to PD 80 ps on V's rise and 73 ps on its fall, measured from the detector pins. A trial that
also weakened the H pull-up and skewed the PD inverters overshot, making V edges 38 ps faster, and was
dropped.

LOCK leaves the NAND4 through one slow inverter (nfin 1, l 80n) and one 2-fin inverter. When R and V change within one state step of
each other, the second edge can reach the LOCK gate while a state variable is still moving, and the raw flag
can pulse for about one gate delay. At ss the first cut showed such a pulse from state 1 with R leading V by
20 ps (LOCK to 0.47 V for about 30 ps). The behavioural model shows the same pulses (`check_near()`), and no
state assignment among the 258 avoids them. The slow stage removes pulses that short, and it is still far
faster than the quarter reference period that a real loss of lock lasts. PD has no such pulses. A second
slow stage, as drawn first, left LOCK undecided at the end of the slowest steps at ss with doubled wire
loads, and only added delay, since the first stage does all the filtering (see the note on the detector's
LOCK at doubled wire loads).

The filter alone was not enough at ff. From state 1 with R leading V by 12 ps, R starts G rising, and V comes
just late enough for G to latch through gc before VB takes ga back up. V reached la and ld (the terms with !G&V) about 11 ps after
the pin, but GB fell 17 ps after V, so both terms were on for 12 to 14 ps and LOCK went to 0.67 V and back.
At RV = 11 the table makes LOCK equal to !G, so this is a race between V and the G decision and not a hazard
of the cover, and no consensus term removes it. The LOCK terms therefore take V as VD, made from VB by one
minimum inverter. V then reaches them only after VB has decided whether G latches, and GB has fallen by the
time VD rises. In a sweep at ff of every state, either edge first, with gaps from 2 to 22 ps, lk no longer
crosses mid-rail beyond what the table allows (see the note on the LOCK race from state 1 at ff). VD costs
LOCK one inverter delay on V edges, and the fa, hc, he and H paths still take V directly.

The term gates that feed back a state variable (fc, gc) and the LOCK terms are at minimum size. The three-high
stacks of fa and ga have 3 fins.

## Operating point

From a transient of the netlist at tt (commit 4e221a6, schematic) with R and V driven through ref_buffer as
in pfd_flow, 3 fF on PD and PDB and 1 fF on LOCK. The deck holds RSTB low for 1 ns, then runs the forward
sequence twice with 1 ns between edges. Charges are integrated over 0.9 ns after each edge of the second
cycle.

| Condition | State | F G H | PD PDB LOCK | I(VDD) |
|---|---|---|---|---|
| reset, R = V = 0 | 5 | 0 1 1 | 1 0 1 | 14 nA |
| RSTB high, R = V = 0 | 5 | 0 1 1 | 1 0 1 | 15 nA |
| V high | 2 | 0 0 0 | 0 1 1 | 39 nA |
| R and V high | 7 | 1 0 1 | 1 0 1 | 29 nA |
| R high | 4 | 1 1 0 | 0 1 1 | 40 nA |

| Edge in lock | Supply charge |
|---|---|
| V rises (5 to 2) | 7.4 fC |
| R rises (2 to 7) | 6.9 fC |
| V falls (7 to 4) | 9.2 fC |
| R falls (4 to 5) | 8.6 fC |

One reference period in lock therefore draws 32 fC, which is 8 uA or 5.6 uW at 250 MHz and 0.7 V.

These figures come from before VD was added and were not run again. VD is one minimum inverter that
switches on every V edge.

## Timing

pfd_flow drives 345 steps: every one of the 24 transitions (each from a walk through the table), and from
every state R and V together, each leading by 5, 12 and 20 ps, after a reset and a walk to that state. A
near-coincident step may end in the state of either order of its edges. Settling runs from the last input
edge at the detector pins to the last mid-rail crossing of F, G, H, PD, PDB or LOCK.

| Run | Corner | Wrong transitions | Glitches | Worst settling | CPU |
|---|---|---|---|---|---|
| CI at 5ee15f1, schematic drawn device by device | tt | 0 | 0 | 111.3 ps | 69 s |
| CI at 5ee15f1, schematic drawn device by device | ss | 0 | 0 | 159.1 ps | 67 s |
| CI at 5ee15f1, schematic drawn device by device | ff | 0 | 0 | 83.1 ps | 68 s |
| `signoff sim` at 023cf1b, drawn device by device | tt | 0 | 0 | 111.3 ps | 66 s |
| `signoff sim` at 8d7c04e, drawn from gates | tt | 0 | 0 | 111.3 ps | 66 s |
| `signoff sim` at ffe3eb9, VD for LOCK, 345 steps | tt | 0 | 0 | 110.9 ps | 95 s |
| `signoff sim` at ffe3eb9, VD for LOCK, 345 steps | ss | 0 | 0 | 153.9 ps | 105 s |
| `signoff sim` at ffe3eb9, VD for LOCK, 345 steps | ff | 0 | 0 | 82.7 ps | 111 s |

The redrawn cell is the same circuit, which the redraw test checks against the earlier netlist by netgen,
so only tt was run again.
The runs before ffe3eb9 had 241 steps, without the 12 ps ones. With them, the cell without VD gives one
glitch at ff (see the note on the LOCK race from state 1 at ff).

Any deck that holds the detector at ff needs `.option rshunt=1e10`. At ff and -40 C the nodes between series
devices that are all off get no conductance from the kit's OSDI devices, and ngspice finds no operating point
(node values nan inside the five-high stack of H). The 10 GOhm shunts carry 70 pA at full swing and change no
result. pfd_flow also needs a longest step of 2.5 ps, because 5 ps stopped at ff with trouble at node ref.

## Differences from the printed equations

The printed F, G and H were evaluated over every state and input: every F term holds F or G and every G and H
term holds F, so FGH = 000 is stable in every input column. Reset forces 000, so the printed machine never
leaves it and LOCK stays low. `test_printed_equations_are_absorbed_at_zero` and
`test_printed_equations_lose_lock_in_the_forward_sequence` show it.

| Item | Printed | Here | Reason |
|---|---|---|---|
| State assignment | not given, implied by F, G, H | table above, eight routed transitions | the printed one is absorbing at 000 |
| F, G, H | 8, 6 and 6 terms | 4, 4 and 10 terms | new assignment and its hazard covers |
| PD | six terms of R, V, F, G, H | H | PD on one variable, same delay for R and V edges |
| PD polarity | low on average when V is fast | same, and PD = 1 sources pump current | XNOR(R, V) in the forward sequence |
| LOCK | four terms | eight terms | the last four are consensus terms against static-1 hazards |
| Reset | all three variables to 0 (& Rst) | F to 0, G and H to 1 (state 5) | 000 was absorbing; state 5 starts the forward sequence |

## Planted fault

tests/faults/pfd_consensus_term_missing.patch ties the NAND5 input that hd drives to VDD, which leaves the
term !F&G&H&(R # !V) out of H. State 8 (RV = 10, FGH = 011) is held by that term alone, so the detector
leaves it. The pfd_flow bench on a copy with the patch gave 48 glitches and 14 wrong transitions at tt, ss
and ff alike (signoff sim at each corner, schematic), against 0 and 0 without it.
