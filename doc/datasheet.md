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

<!-- margins: written by scripts/margins.py, do not edit -->
<!-- end of margins -->

## Crossings

<!-- crossings: written by scripts/crossings.py (make crossings), do not edit -->
<!-- end of crossings -->
