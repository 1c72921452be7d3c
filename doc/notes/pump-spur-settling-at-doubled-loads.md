# Pump bench stopped on the doubled wire loads

In the whole run on the doubled wire loads at commit d91e0b1 (`signoff run` with netlists-wire2, spec only),
the pump bench stopped at tt in the case N = 20, VTUNE = VT_LO with "the ripple is not periodic yet": the
250 MHz component of VTUNE's ripple was 99.8 uV over the first reference period and 48.0 uV over the second,
against 1025 and 1029 uV at 500 MHz. The bench asks the two periods to agree within 5 % of the largest
harmonic, and this was 5.0 %. The 250 MHz part is the detector's small difference between its R and V half
periods, and at N = 20 it was still settling after three periods.

The bench now runs such a case again over six periods and judges its last two (a count, not a time). On the
doubled set at tt the case then gave 40.6 uV at 250 MHz, 1026.9 uV at 500 MHz and a worst spur of
-45.15 dBc (signoff sim at tt, schematic). Cases that are steady after three periods run as before.
