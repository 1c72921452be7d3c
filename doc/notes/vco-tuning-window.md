# Range judged at a fixed window

The vco bench judged every band at 0.25 and 0.45 V, but drift tracking holds VTUNE between the monitor's
thresholds, 5/14 and 9/14 of VDD (vesra.monitor.window). At ss that window is 0.2375 to 0.4275 V and at ff
0.2625 to 0.4725 V, so the range and overlap rows were judged partly outside the window in force at the
corner's supply.

The bench now takes the window from the corner's supply. Each band is one run with VTUNE stepped through
its levels (the window's edges, and for bands 0, 8 and 15 also the points that give the gain at each edge
and at the middle). The step is set for 50 points a cycle at the band's highest frequency and each level
holds eight whole cycles after it settles, from a guess that the previous band gives. A run whose
frequencies fall outside its guess is made again with the frequencies it showed.

At ff, with the oscillator as it stood, the new window moved range_low from 1.9035 to 1.9164 GHz,
range_high from 9.2701 to 9.1105 GHz and the least overlap from 12.90 to 14.55 %, and it showed the gain
falling off at the window's lower edge (band 8: 3.35 GHz/V over the lowest eighth against 5.60 GHz/V in
the middle).
