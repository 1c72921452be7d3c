# Divider clocked from the ring

The divider bench clocks the divider from an ideal 50 % pulse through two inverters. In the loop CK0 comes
from the ring through its receiver, and its duty is above 50 % because the ring's waveform is uneven. For
odd N the half-cycle stage copies VR into VF on the falling edge of CK, so the stretch of V's high phase is
D·Tck and not Tck/2, which adds (D - 0.5)/N to V's duty.

We ran the divider at tt from the oscillator level (V/I, ring, the three receivers, the dummy output buffer on
CK2 and an output buffer with 20 fF on CK1), with the divider and the bench's inverter load on V in place of
the vco bench's 1.5 fF on CK0. The runs are scratch decks built from the divider and vco benches' own deck
code on the schematic netlists at commit 5c93fd2, with the bench's measurement and the last clock edge of
each run as the end of the window. The bench itself was not changed.

| Clock | CK0 | N = 13 | N = 15 | N = 17 | N = 19 |
|---|---|---|---|---|---|
| bench pulse (divider bench) | 5.00 GHz, 50 % | -0.319 % | -0.269 % | -0.244 % | -0.212 % |
| ring, band 11, VTUNE 0.37 V | 5.16 GHz, 52.23 % | -0.168 % | | | -0.111 % |
| ring, band 9, VTUNE 0.32 V | 4.37 GHz, 52.95 % | -0.062 % | -0.047 % | -0.048 % | -0.038 % |
| ring, band 0, VTUNE 0.32 V | 2.56 GHz, 54.81 % | +0.209 % | | | +0.145 % |

The figures are V's duty less 50 %, and every run counted N in every period. With the pulse, V's high phase
is 8.1 to 8.3 ps short at every odd N, which comes from the unequal delays of the VR and VF paths to V. A
simple sum of that and the clock's duty, ((D - 0.5)·Tck - 8.3 ps)/(N·Tck), gives -0.16, -0.06 and +0.21 %
for the three ring runs at N = 13, against -0.168, -0.062 and +0.209 % measured. At tt the received duty
therefore moves the odd-N error towards zero at 5.2 and 4.4 GHz and past it at 2.6 GHz, and every figure
stays well inside 0.5 %. By the same sum, N = 13 would reach the limit at a received duty of about 58.6 % at
2.6 GHz. A received duty below 50 % at some corner would add to the 8.3 ps instead.

A ring-clocked run costs about 1.7 times the CPU of a pulse-clocked one at tt (about 100 s against 58 s a
run), so a bench over N = 12 to 20 would take about 900 s a corner. The bench still needs a band and VTUNE
for each corner before it can clock the divider from the ring everywhere, so the item stays open.
