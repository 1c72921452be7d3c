# Reference spur bench

In lock the XOR-type detector drives the pump with a full ±Icp square wave at 500 MHz, so the spur is set
by the ripple that this current leaves on VTUNE. The pump bench (`benches/pump.py`) holds the transistor
detector, pump, filter, bias and monitor in lock around a behavioural oscillator and divider (d_osc), takes
the ripple on VTUNE over whole reference periods, and turns its 250 and 500 MHz harmonics into spurs with the
oscillator gain measured on the transistor oscillator at the same corner. The figure is the worst over VTUNE
at VT_LO, the middle and VT_HI of the window at the corner's supply, at either harmonic, over N = 12, 16
and 20 (CP_CODE = N). A ripple of amplitude Vm at fm gives a sideband of 20 log10(Kvco·Vm/(2 fm)).

The ripple goes with CP_CODE = N and Kvco with N, so at any VTUNE the spur rises as N squared. At every
point of tt and ff at commit 98d70bf N = 20 was the worst, by 8.4 to 8.7 dB over N = 12 (8.87 dB for N
squared). All three ratios are still run, because a ratio whose ripple departs from that rule (a pump
code that saturates, say) would otherwise go unseen.

## Oscillator gain

The gain is taken as Kvco = N·fref·d(ln f)/dV, with the log slope measured on the transistor oscillator
in band 8 by central differences over ±10 mV about each VTUNE point. The six levels are the steps of one
staircase run (`benches.vco.tuning_run`), so the ring starts up once. Against six separate runs the slopes
moved by 0.1 % at tt and 0.7 % at ff (0.06 dB of spur). The log slope
hardly depends on the band, because the bank scales the ring's capacitance while the V-to-I sets its
current. At tt it came out as follows (same bench code, bands 1 and 14 run once by hand):

| Band | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|
| 1 | 0.727 /V | 1.206 /V | 0.736 /V |
| 8 | 0.700 /V | 1.168 /V | 0.702 /V |
| 14 | 0.695 /V | 1.155 /V | 0.693 /V |

So band 8 reads within 4 % (0.35 dB) of the band that a given N would lock in, and we avoid a band search
at every corner, which would cost a minute of CPU. Note that the log slope is largest in the middle of the
window, not at its edges, so the worst spur falls at the middle.

## Holding the loop in lock

The deck starts from an operating point at the locked state: VTUNE, the filter's inner node and C2 all at the
chosen VTUNE, and d_osc's frequency at that VTUNE exactly N·fref (its curve has the measured slope and passes
through the lock point). The detector is reset into state 5, whose PD = 1, and V's first rise is placed just
after the middle of that UP quarter, with R a quarter period later. The pump current therefore has its locked
shape from t = 0 and the filter starts on the middle of its triangle, so the ripple is periodic after about
one reference period. We run three periods and judge the second and third. Each must give the same harmonics
within 5 % of the larger one, or the bench fails. A straight line through the window's ends is taken off
before the DFT, which removes the loop's slow drift exactly for a periodic ripple. The bench also requires
LOCK high, no slip, and a phase error inside ±45° at every reference edge. It prints the error, which was
under 3° in every case.

The reference is placed at the nominal 90° point, not at the static-offset point of the pump's mismatch,
because the loop would need several hundred nanoseconds to move there. An offset of δ changes the pump's duty
by 2δ/Tref and the 500 MHz harmonic by the factor sin(π(1/2 + 2δ/Tref)), which is under 0.1 dB for 60 ps.

## Why the behavioural oscillator does not change the ripple

The ripple is the pump's current waveform through the filter's impedance. The oscillator enters in two ways
only. Its input loads VTUNE, and that load is kept on transistors (the V-to-I cell, beside the monitor). Its
phase sets the times of V's edges, and in lock these are fixed by the zero-average condition of the pump,
whatever oscillator produced them. The ripple frequency-modulates V, but by under 1 ps at ff and N = 20
(1.85 mV at 500 MHz on 6.3 GHz/V gives 0.58 MHz at the divider output and 1.2 mrad), and d_osc reproduces
even that with the measured gain. What d_osc leaves out is the ring's own switching at 3 to 5 GHz, which
couples onto VTUNE far from 250 and 500 MHz.

## The 250 MHz harmonic comes from the monitor

The monitor's clocked comparators are clocked by R, and their kickback onto VTUNE is most of the 250 MHz
ripple. At tt, N = 16, VTUNE = 0.35 V, a trial deck gave about 105 uV at 250 MHz with the monitor and 18 to
27 uV without it (the 500 MHz harmonic moved from 786 to 778 uV). The bench keeps the monitor.

## Results and CPU

Schematic, with today's pump (before the pump repairs of its own branch), bench commit 2af764f:

| Corner | Worst spur | At | 500 MHz ripple | Kvco there | Worst 250 MHz spur | CPU |
|---|---|---|---|---|---|---|
| tt | -45.02 dBc | N = 20, 0.35 V | 962 uV | 5.84 GHz/V | -56.75 dBc | 240 s |
| ss | -51.51 dBc | N = 20, 0.3325 V | 546 uV | 4.87 GHz/V | -60.27 dBc | 242 s |
| ff | -38.73 dBc | N = 20, 0.3675 V | 1846 uV | 6.27 GHz/V | -55.48 dBc | 254 s |

The limit is -35 dBc. At ff the spur is 6 dB above the plan's -45 dBc budget, because every passive is 0.8
of its value there and the 500 MHz ripple on VTUNE goes as 1/(C2·R3·C3), nearly twice its tt value.

Schematic, after the pump's replica loop and current repairs, bench at commit 6cb7ab9 (N = 20 only):

| Corner | Worst spur | At | Kvco there | Worst 250 MHz spur | CPU |
|---|---|---|---|---|---|
| tt | -43.27 dBc | 0.25 V | 5.37 GHz/V | -56.85 dBc | 66 s |
| ss | -50.36 dBc | 0.2375 V | 5.05 GHz/V | -58.32 dBc | 65 s |
| ff | -34.81 dBc | 0.2625 V | 5.94 GHz/V | -55.91 dBc | 73 s |

The full bench at commit 98d70bf on the same circuit gave -43.26 dBc at tt (215 s) and -34.75 dBc at ff
(223 s). ff misses the limit, and the note on the spur at ff gives the cause.

A corner used to take six oscillator runs of about 13 s each and nine loop runs of 17 to 23 s. It now
takes one staircase run and the nine loop runs (40 ps longest step, about 430 time points a reference period).
