# Vesra datasheet

Vesra is a 3.0 to 5.0 GHz integer-N clock PLL for ASAP7 at 0.7 V ±5 % and -40 to 125 °C, locking to a
250 MHz reference with N = 12 to 20. Kikkert's XOR-type phase-frequency detector drives a switched current
pump into a third-order passive filter, and a ring oscillator with sixteen bands of fifteen switched units
covers the range. A small controller selects the band and watches lock. The figures below come from the
project's benches, run on the leaf cells' schematic netlists with an estimated wire load on every local
net, or from the phase-domain model where marked. Nothing analog is drawn on ASAP7, so no figure comes from
an extracted layout.

## Margins with doubled wire loads

The layout step of this IP is a second netlist set with every local net's wire load doubled, from 0.15 fF
to 0.3 fF (`make wire-loads`, which runs every bench at tt, ss and ff on that set outside CI). The table
gives every row of the specification at each corner on both sets. The oscillator gain that the model
uses comes from the oscillator bench on the same set.

The 0.15 fF figures come from the clean-clone CI run named in the README. The 0.3 fF figures come from the
whole `make wire-loads` run at commit 023cf1b (52 minutes of wall time, 227 minutes of CPU), except for
pfd_flow, divider, offset and offset_seeds, which were run again on the doubled set with `signoff sim` at
commits c6fc1b5 and e31b631, after the detector and the divider had been mended for it. The other benches'
0.3 fF figures are from before the pump buffer's change and before the leaf cells were redrawn, so the
mismatch draws of the offset benches differ between the two columns (a transistor's draw follows its
instance path, which the gate cells renamed).

### What the doubled loads moved

The whole run at 023cf1b failed four rows at ss, all in the detector and the divider, whose nodes carry a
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
LOCK and on the divider at doubled wire loads).

The detector's settling at ss keeps about 10 ps of its 200 ps limit on the doubled loads, against 46 ps on
the estimated ones, which is the largest margin lost. It is now set by the state variable F in the step
from state 10 to 9 on a V edge. Sizing F's gates for more margin has not been tried. The other rows moved
little, because the nodes that set them carry far more than 0.15 fF of device capacitance: the ring's
phases drive 96-fin stages, and the filter's capacitors are picofarads.

<!-- margins: written by scripts/margins.py, do not edit -->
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
