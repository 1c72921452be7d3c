# Flicker exponents of devices that carry no current

The ring term fits each device's flicker exponent from its largest flicker density over the cycle at
1 and 10 MHz. At ss (band 11) the bench stopped with "the phase PSD holds a value that is not a number"
after an overflow in the flicker sum. The band units' capacitors that are out carry no current, and
.noise reports their flicker densities as rounding residue between 1e-115 and 1e-100 A^2/Hz, zero at one
frequency and not at the other. The log of a ratio with the 1e-300 floor gave an exponent near -200, and
(1 MHz / 125 MHz) to that power overflowed.

Fix: an exponent is fitted only where both densities exceed 1e-40 A^2/Hz. Any device below that keeps an
exponent of 1, and its term stays around 1e-100 of the ring's. A test covers a 1/f device, a 1/f^2 device
and two residue cases.
