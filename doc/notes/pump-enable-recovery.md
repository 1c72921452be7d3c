# Pump: slow bias recovery after CP_EN

The cycles bench holds CP_EN low while it places the reference and raises it at the first reference edge
of the ten cycles. In every run the pump's answer in the first cycles was far weaker than the imposed error
asks for, and for V ahead of its lock point it even went the wrong way. At ss, N = 20, +20°, C1 rose by
0.05 mV over the first four cycles where full DN-heavy pumping would take it down by about 0.28 mV a cycle,
and the error stayed near 19.7° for six cycles before it fell (cycles bench, ss, commit 2d77a2e, schematic).

The cause is the pump's bias. While EN is low, NMOFFP holds PBIAS at VDD and NMOFFN holds NBIAS at VSS, so
the gates of the 64-instance mirror and output arrays sit at the rails. After EN rises, only the reference
branch brings them back, and in that run PBIAS took 21 ns and NBIAS 20 ns to come within 10 % of their
values at the end of the run (0.242 V and 0.355 V). Both were still moving by 1.3 mV/ns when the run ended
46 ns in. PBIAS starts falling at once while NBIAS stays near VSS for about a nanosecond and then lags, so
the UP currents come up before the DN currents, and the filter sees a net UP charge whatever the phase.
The runs at tt and ff show the same pattern, with 13 to 18 ns to come within 10 % at N = 20.

The ten-cycle runs still show the right sign, because the error is large enough to win once both halves
carry current. The controller raises CP_EN when it enters ACQUIRE, so the recovery added to every
acquisition but did not touch a loop that was already locked.

The fix is described in "Pump enable at the switch gates". The bias now runs whatever
CP_EN is, and the enable steers both currents into DUMMY at the output switches instead.
