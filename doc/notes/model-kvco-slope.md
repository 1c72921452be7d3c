# Model bench: Kvco at the window's edge read 25 % low

The first model bench fitted each band's tuning curve with a PCHIP interpolant through seven levels 50 mV
apart (VT_LO - 50 mV to VT_HI + 50 mV) and took Kvco as its slope. At tt, band 9, that gave 2.15 GHz/V at
VT_LO and a bandwidth of 4.61 MHz at N = 16, under the 5 MHz row. The curve bends hard there (the secant
slopes either side of 0.25 V are 1.55 and 3.55 GHz/V), and PCHIP's slope at a knot is the harmonic mean of
the two secants, which reads low at such a bend. A test with a quadratic curve shows it: PCHIP gave 1.5 GHz/V
where the slope is 2.0 GHz/V. A cubic spline through the same levels gave 2.68 GHz/V and 5.67 MHz.

The bench now measures each band at 10 mV either side of VT_LO and VT_HI, and at VMID and 25 % of the window
either side of it, and fits a cubic spline, so that Kvco at the edges is in effect a central difference over
20 mV. That gives 2.39 GHz/V and 5.09 MHz there (tt, with the first filter placement), between the two
fits. `tests/test_model_bench.py` checks the slope on a bent curve.
