# Search count bench: stops at ss and ff, and its CPU

The search_count bench runs the controller's band search in d_cosim around the transistor oscillator and
divider of the top level. The first cut (PRESET_CYCLES 2, SETTLE_CYCLES 16, COUNT_CYCLES 24, a 5 ps longest
step, REF from 1 ns, every output driven straight from its supply-scaled source) passed at tt. It read 4 and
4 counts against 4.256 and 3.899 expected, but took 667 s of CPU for its 349 ns, about 1.9 s a nanosecond.

## CPU

Nearly every time point sits on an edge of the ring, the receivers or the divider's first cell, so the cost
follows the simulated time. We timed the first 20 ns of the first cut's tt deck by hand (schematic netlists,
with the options below, on a shared machine):

| Change | CPU (s) | Result |
|---|---|---|
| none (5 ps, reltol 1e-3) | 40.7 | runs |
| reltol 3e-3 | 31.9 | runs |
| reltol 3e-3, KLU | 30.6 | runs |
| reltol 3e-3, 8 ps | 29.3 | runs |
| reltol 3e-3, 10 ps | | timestep too small at 1.9 ns |
| reltol 5e-3 | | timestep too small at the stop time, 20 ns |
| reltol 3e-3, trtol 3 or 5 (xtrtol) | | timestep too small at the stop time, 20 ns |
| 7 ps, 8 ps, 10 ps at reltol 1e-3 | | 7 ps runs, 8 and 10 ps stop below 1 ns |

We took reltol 3e-3 and cut the run to what the check needs. Each count must expect at least about two, so
that a stopped FB_MON (count 0) lies more than one count away at every corner, and the first SETTLE must
hold the two FB_MON rises that the reset synchroniser takes (see below). With N = 12, which gives the
fastest FB_MON, that is COUNT_CYCLES 16 (64 ns, 2.3 to 3.4 counts expected) and SETTLE_CYCLES 12, with
PRESET_CYCLES 1. Two trials then take 245 ns. The bench still takes about 5.5 to 8.5 minutes a corner, above
the 5 minutes aimed for, because a shorter window or SETTLE would weaken the check.

## Stops

The shortened deck stopped at ss and ff with "timestep too small":

- At ss it stopped at 26.5 ns with trouble at node bband_fast#branch, the supply-scaled source of
  BAND_FAST, while the bank switched fast. With 1 kOhm between each output's source and its node, about a
  small flop's output stage, the same deck ran through 40 ns, and the whole bench then passed at ss.
- At ff it stopped at 1.05 ns (0.85 ns at reltol 1e-3), just after REF's first edge at 1.0 ns, with no
  node named. With REF from 2.5 ns the ff run went on to 18.6 ns and stopped where BAND_FAST rises, and
  with the resistors added it stopped at 8.6 ns on a falling REF edge. A 4 ps step ran through 30 ns.

The ff stops fall on reference edges, which reach the deck only through the adc_bridge into the controller,
so the likely cause is the breakpoint that each event forces while the ring switches fast at -40 °C. We did
not find the device. The bench now starts REF at 2.5 ns, drives every output through 1 kOhm, and sets its
longest step to 50 steps a cycle of band 8 at VMID, the fastest band of the run (3.9 ps at ff, 4.7 ps at tt,
5.7 ps at ss). A run that still stops this way is made again at 0.6 of that step. The ff run at 3.9 ps then
went through without the retry.

## FB_MON's reset synchroniser

The FB_MON domain leaves reset on the second FB_MON rise after RST_N rises, and FB_MON only runs once the
divider leaves reset. The first two rises after the divider's release are therefore never counted. In the
real search they fall in the first 128-cycle SETTLE. With the bench's 12 cycles they must come within 36 ns
of the release. In the first tt run FB_MON rose 1.4 ns after the release, from the level the held divider
had kept, and the second rise followed one FB_MON period later. The bench prints a line whenever fewer than
two rises fall before the first count window, and no run so far has printed it.
