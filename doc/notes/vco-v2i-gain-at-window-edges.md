# Tuning gain fell off at the window's lower edge

The V-to-I drove its PMOS mirror from one 8-fin LVT NMOS with triode degeneration, beside a fixed 4-fin
NMOS. At the bottom of the window the LVT device is near threshold (1 uA a fin needs 0.26 V at tt and
0.29 V at ss -40 C), so the fixed device carried most of the current and the gain collapsed there. With
the bench at the monitor's window, at ff band 8 gave 3.35 GHz/V over the window's lowest eighth against
5.60 GHz/V at the middle (0.60), and 4.11 GHz/V at the top (0.73). At ss -40 C the lowest eighth fell to
about a sixth of the middle in a DC check of the stage. No NMOS flavour with its gate on VTUNE is in strong
inversion at 0.2375 V at ss -40 C, and degeneration cannot mend that without a larger gate voltage.

We made the stage complementary. A 3-fin LVT NMOS pulls on the mirror's input (D) and a 3-fin RVT PMOS,
also gated by VTUNE, pushes into it, so D carries the floor device's current plus the NMOS current minus
the PMOS current. Both terms rise with VTUNE. Near the bottom of the window the PMOS has 0.43 to 0.47 V of
gate drive and supplies the gain, near the top the NMOS does, and in the middle both share it. The floor
device (4 fins, gate on VDD) keeps D's current positive where the PMOS is strongest. The mirror went to
80 and 336 fins at twice the length (l = 100n), so that the output device stays saturated with only about
0.15 V across it at the top of the range, which was the cause of the smaller droop at the window's top.

The PMOS term also takes some of the supply pushing away, since its current rises with VDD and is
subtracted. Over 0.69 to 0.71 V at tt (band 8, VTUNE 0.35 V) the frequency moved 7.76 GHz/V of VDD against
a tuning gain of 4.07 GHz/V, where the old stage gave 8.73 GHz/V against 4.49 GHz/V.

At ff, with the bank as it stood, the gains at the lower edge, middle and upper edge became:

| Band | Before, GHz/V | After, GHz/V | Edge over middle, after |
|---|---|---|---|
| 0 | 1.64, 2.79, 2.08 | 2.30, 2.45, 2.23 | 0.94, 0.91 |
| 8 | 3.35, 5.60, 4.11 | 4.68, 4.92, 4.46 | 0.95, 0.91 |
| 15 | 6.15, 10.20, 7.46 | 8.53, 8.98, 8.06 | 0.95, 0.90 |

The middle gain stays near 1.1 f per volt, as the filter was placed for, and the least band span at ff is
25.2 %.
