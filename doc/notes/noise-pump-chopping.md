# Bias noise through the switched pump

In lock the XOR detector keeps the pump on at all times, in UP for half the time and in DN for the other
half, toggling at 500 MHz. The first estimate weighted the white part of each device's noise by the time
spent in each state and the flicker part by its mean amplitude, with the white level read at the baseband
offset. At tt this gave 3.3 ps for the constant-gm core alone, the largest term of a 4.6 ps total.

The weighting is right only for noise that is white up to the switching harmonics. The bias noise reaches
the output through the pump's reference mirror, whose devices are 2 um long, so it is low-pass filtered
well below 500 MHz. Switching then folds almost nothing down from the harmonics, and at baseband UP and DN
follow the bias together with opposite signs, so it cancels.

Fix: the pump's output noise current is measured in each state at the baseband offsets and at the first
15 harmonics of 500 MHz, and each device is folded with the Fourier coefficients of the UP window. The bias
term fell to 0.04 ps at tt, and the pump's own devices to 0.38 ps.
