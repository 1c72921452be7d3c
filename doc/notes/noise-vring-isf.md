# Mean of the VRING ISF

The V-to-I's noise current enters the ring at VRING, and its flicker part moves the frequency through the
mean of the VRING ISF (c0 / 2 pi, in Hz per amp). With 8 VRING kicks and a free fit of three harmonics,
moving the kicks' places (the change that spread them over 1.25 cycles) moved that mean by 8 % at tt
(5.69 to 6.12 MHz/uA) and 11 % at ff (3.72 to 4.12 MHz/uA), and the V-to-I's jitter term with it. Kvco over
the V-to-I's gm, an independent measure of the same slope, gave 5.99 and 3.76 MHz/uA.

VRING feeds all three stages alike, so its ISF repeats three times a cycle and has no first or second
harmonic. The free fit spent its terms on harmonics that are not there, and with uneven places they
traded against the mean.

Fix: 12 VRING kicks, fitted with the harmonics that are multiples of three only. The mean then came to
5.76, 7.67 and 3.83 MHz/uA at tt, ss and ff, within 4 % of Kvco over gm (5.99, 7.85 and 3.76) at every
corner.
