# Model bench: the bank run stepped bands faster than the units move

The model bench found the band that N = 12 to 20 calibrate to from one run of the oscillator, with the
band code stepped from 0 to 15 every 1.6 ns and BAND_FAST high. That held while a unit's switch moved in
under a nanosecond. Each unit's varactor node is now slewed by a current-limited drive into 0.8 pF, so a
band step takes 45 ns at ff and 196 ns at ss even with BAND_FAST high (see the note on the band glide).
Counted 0.3 ns after each step, the old run would have read the upper bands far below their own
frequencies, since the units that they take out were still gliding, and the search would have picked a
band from a bank that the oscillator never had.

Holding each band long enough for ss would need 15 holds of at least 0.2 us of the whole ring, about a
hundred times the old run. Instead the bench now makes one 2 ns run a band at VMID, with the band code
applied from the start and every unit's node set by `.ic` where that code holds it
(`benches.vco.bank_levels`, through the vco bench's deck). It counts CK0's rising edges from 0.8 ns to
2.0 ns. BAND_FAST stays low, so the drive only holds the nodes.

By the times of the run files, the 16 runs take about 43 s of the 170 s that the whole bench takes at tt
(commit 53c96d2, schematics). The old 26 ns run would take about 30 s at the rate of the tuning-curve runs,
so the bank costs about 13 s more, which is each run's own start-up.

As a check, the bank's frequency at VMID agrees with the VMID level of each band's tuning curve, which the
bench measures in a separate staircase run, within 0.13 % at tt, 0.38 % at ss and 0.05 % at ff, and within
0.39 % at the crossings. The controller's own count resolves 1.6 % (one count in 64), so the search is not
moved by that.
