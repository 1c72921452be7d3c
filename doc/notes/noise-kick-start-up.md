# ISF kicks during the ring's start-up

The ring's impulse sensitivity is read from one transient with 32 small charge kicks, by a least-squares
fit of every crossing time to an offset per edge kind, one period, a slow drift and one phase step per
kick. In the first runs the kicks began 2 ns after the supply ramp. The fitted steps then moved by up to
40 % as the drift polynomial's degree changed, the residual stayed near 30 to 60 fs, and the residuals
climbed in ramps between kicks, which looked like a slow tail after each kick.

A run without kicks showed the cause. The period rises from 261.6 to 262.8 ps over the first 3 ns (the
bias of VRING and the receivers settling) and then drifts by only 0.2 ps over the next 13 ns. A single
1 fC kick, compared with an unkicked run, left a clean step of -1397 fs within one cycle and no tail.

Fix: the first kick comes 4 ns after the start and the fit uses crossings from 3 ns on. The residual fell
to 6 to 10 fs, the steps no longer depend on the drift's degree, and the step of a 0.5 fC kick at 4.0 ns
(33.7e12 rad/C) matches the single 1 fC kick against its unkicked run (33.4e12 rad/C).
