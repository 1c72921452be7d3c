# ISF kicks bunched at ss, -40 C

The kicks are placed from the period that the tuning runs predict at the lock VTUNE, each one a little
further into the cycle than the last. At ss and -40 C (band 11, VTUNE 0.312 V) the ring ran 0.3 % off that
prediction, the straight line between two tuning points being short of the curve. Over the 96 cycles of
the run the places slid by a quarter of a cycle, and the ring-node kicks left 0.20 of the cycle, around the
rising edge where the ISF peaks, without a sample. The bench stopped there, as it must.

Fix: the places are spread over 1.25 cycles instead of one, so an error of up to about 0.25 % in the period
still covers the whole cycle. The same crossing then gave a widest gap of 0.06 of the cycle and a kick fit
residual of 9 fs.
