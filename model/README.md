# Phase-domain model

The model has a linear part (`linear.py`) and an event-driven part (`event.py`). Both take their
parameters from block simulations made at the corner by the benches, never from hand figures. The noise
part is kept in `noise.py`.

## Linear part

`linear.py` gives the filter's transimpedance, the open and closed loop, the crossover, the phase margin,
the -3 dB bandwidth of the reference-to-output phase transfer, the phase-step response, and `place`, which
puts the crossover at fc with the zero at fc/6 and the poles at 8 fc and 16 fc. The detector's gain is
(I_UP + I_DN)/pi per radian, which is 2 Icp/pi with equal currents.

The open loop also takes a delay, exp(-s tau). Two kinds of delay are in our loop. The first is the
detector's update. The XOR-type detector acts on every edge of R and V, so the pump is driven by a train of
pulses at twice the reference, each set by the phase at the edges that bound it. Over its interval
T = Tref/2 a pulse behaves like a sample held for T, and a hold, (1 - exp(-sT))/(sT), has the phase of a
delay of T/2. That is Tref/4, 1 ns at 250 MHz (`update_delay`). Its magnitude is within 0.1 % of 1 up to
fref/10, so only the delay is kept. The second is the gates between the ring's edge and PD: CK0's
receiver, the divider and the detector. A delay tau leaves the crossover fc where it is and costs 360 fc tau
degrees of margin, about 3.2 degrees for 1 ns at 9 MHz.

As a check, the event-driven model's response to a 5 degree step stays within 3.7 % of the step of the
linear one with Tref/4 in the loop, and within 6.0 % without it (tests/test_linear.py).

## Event-driven part

`event.Loop` steps the detector's flow table (`vesra/flow_table.py`) on every edge of R and V. Between
edges the pump holds its measured UP or DN current, and the filter's three node voltages are advanced
exactly: the state matrix of C dx/dt = -G x + I is split into modes through C^-1/2 G C^-1/2, which is
symmetric, so every mode is real. One mode is the common mode with a zero rate, and the others decay with
exp(lambda dt), driven through (exp(lambda dt) - 1)/lambda. The oscillator runs at f(band, VTUNE, T),
taken as a straight line over each 2 mV of VTUNE, and its phase over a step is the exact integral of that
line along VTUNE. The divider toggles V after every N/2 oscillator cycles, so V has 50 % duty at every N.
The time of each toggle is found by Newton's method on that integral.

```python
from model.event import Plant, Controls, Loop

plant = Plant(fref=250e6, filter=(r1, c1, c2, r3, c3), vdd=0.70, oscillator=f, pump=i, glide=None, delay=0.0,
              fast_glide=None)
controls = Controls(n=16, cp_code=16, band=9, band_fast=False, preset=False, cp_en=True, div_rstb=True)
loop = Loop(plant, controls, vtune=0.35, phase_deg=30.0, temp=27.0)
cycle = loop.cycle(controls, temp=27.0)
```

| Cycle field | Meaning |
|---|---|
| time | R rise that ends the cycle (s) |
| phase_error_deg | V's last rise against this R rise, less 90 degrees, positive when V is further ahead |
| v_rises, fb_mon_rises | V's and FB_MON's rising edges in the cycle (FB_MON is V divided by 8) |
| lock | LOCK just before this R rise reaches the detector |
| lock_low | LOCK was low at some time during the cycle |
| vt_hi, vt_lo | VTUNE above VT_HI or below VT_LO at this R rise |
| vtune | VTUNE at this R rise (V) |
| slipped | the cycle held other than one V rise |
| band, v_in, frequency | band in force (fractional while gliding), the pump's output voltage, the oscillator's frequency |
| pd_mean | PD's mean over the cycle as a share of VDD, from the flow-table states the cycle stepped through |

A Loop starts at an R rise with every filter node at `vtune` and V's last rise 90 + phase_deg degrees
before it, in the forward-sequence state of the inputs. Note that the filter starts at rest, so the first
cycle has no ripple yet. That is worth about half a degree for a loop such as ours, which matters only for
small steps. For those, `loop.shift(phase_deg)` delays R between cycles after the loop has settled, which
is a reference phase step. With PRESET the filter nodes sit at VMID and the pump is off, and with CP_EN
low the pump is off. A band change follows `plant.glide(t)` (the share of the step done t seconds after
the code changed), evaluated once a cycle, or `plant.fast_glide(t)` while BAND_FAST is high. When
BAND_FAST changes during a glide, the glide goes on along the other curve from the share it has reached.
A step is taken at once when there is no glide, or when BAND_FAST is high and there is no fast glide.
`plant.delay` sits between the divider and the detector. The pump is read at its output node (IN), not at
VTUNE.

With `div_rstb` low the divider is held as DIV_RSTB holds it on transistors: the first chain cell stops,
so V and FB_MON keep their last level, while the detector still sees R. On release we assume the chain
restarts from its reset state and gives its first toggle a whole half period (N/2 oscillator cycles)
later. On transistors the cells behind the first keep whatever state they stopped in, so the first
toggle can come earlier.

`Window` is the lock-window detector: PD's mean through two unloaded first-order sections, compared with
two shares of VDD at every R rise. `Window.sample(cycle.pd_mean, dt)` gives WIN_HI and WIN_LO, and
`pd_share(theta)` is PD's mean with V leading R by theta degrees in the forward sequence (1 - theta/180).

On this machine a cycle in lock takes about 16 us of Python with a straight-line plant (least of five
runs of 10,000 cycles, N = 16), and about 27 us over a temperature ramp with spline tuning curves at three
temperatures, where the plant's own lookups after each 0.01 C take about a seventh of the time. The
oscillator's phase and its Newton solve are plain functions of floats, because a closure made on every
step cost about 15 % of the cycle.

## Detector's frequency behaviour

The flow table pulls the frequency only through its frequency states (1, 3, 6 and 8), which are entered
when one input changes twice between changes of the other. For small offsets this happens once a beat
period, so the average of PD stays close to one half: with the oscillator 5 % fast it is 0.4994, at 20 %
fast 0.4905, and only at twice the reference does it fall to 0.36. Pull-in from half a band therefore
relies on the loop's own pull-in (the beat spends longer on the side that pulls the right way), which the
model shows within 0.6 us from VMID at every corner.

## Model bench

`benches/model.py` measures at the corner, through signoff's header and netlist:

| Item | How |
|---|---|
| Filter | R1, C1, C2, R3 and C3 of loop_filter read from the netlist with rfac and cfac, plus the wire load on IN, NZ and VTUNE |
| Band search | every band at VMID, one 2 ns run a band with each unit's varactor node set by `.ic` where its code holds it; binary search with the neighbour check, as the controller does |
| Tuning curves | each band that N = 12 to 20 calibrates to, at 10 mV either side of VT_LO and VT_HI, at VMID and 25 % of the window either side, one staircase run a band; cubic spline |
| Pump | UP and DN at CP_CODE = 12 to 20, at VT_LO, VMID, VT_HI and 50 mV beyond the window, through `benches.pump_dc.currents` |
| Supply pushing | N = 16's band at VMID, one 2 ns run with VDD 10 mV low and one with it 10 mV high, VTUNE held in volts |
| Gate delays | CK0's receiver and the divider (N = 16, clocked at 4 GHz) and the detector's V paths to PD, traced stage by stage in the noise bench's two runs, each the mean over V's rise and fall |

It then prints bw_mhz at N = 16 with Kvco and Icp at VT_LO, VMID and VT_HI, pm_deg as the least margin over
N = 12 to 20 at each of those points (both with the update delay and the gate delays in the loop, whose sum
it prints as loop_delay_ns together with the gates alone), and lock_us, the longest lock over N = 12, 16 and 20 from the
calibrated band at VMID with V 90 degrees ahead of and behind its lock point. Lock is the loop bench's
definition (`vesra.measure.settled` on the errors, within 5 degrees of the final error to the end, LOCK
high over the last 32 cycles), run until the error moves by less than 0.1 degree over 128 cycles. A start
at the edge of the detector's range with the frequency pulling outward slips before it locks, so slips
before the settling time are counted and printed, and a slip after it bars lock. The full table of Kvco,
Icp, crossover, bandwidth and margin goes to stderr, with the nine-point lines for the datasheet.

The bench also prints kpush_n16_vmid_ghz_per_v and the period jitter that a supply ripple of 10 mV
amplitude at 1, 10 and 100 MHz causes at N = 16 (ripple_jitter_1mhz_ps and so on). See the next section.

The event-driven lock runs put the gate delays between the divider and the detector (`plant.delay`), and
the update delay is there already, since that model samples on every edge. The stderr table gives each
point's margin with and without the delays.

## Supply ripple

A supply ripple v(t) moves the oscillator's frequency by Kpush v(t), and the loop fights the resulting
phase like any other disturbance at the oscillator. The output phase per volt of supply is therefore

    Phi_out(s) / Vdd(s) = 2 pi Kpush / s * (1 - H(s)),    1 - H(s) = 1 / (1 + G(s))

with G the open loop of `linear.open_loop` at N = 16, VMID and the corner's own Kvco and Icp.

For a ripple A sin(2 pi fm t) the phase swings by phi = A |Phi_out/Vdd| at fm, and every output edge moves
by x = phi / (2 pi f0) either way, with f0 = 16 x 250 MHz. A period is the gap between two edges 1/f0
apart, so it moves by 2 x sin(pi fm / f0) either way. We quote the period jitter as the peak-to-peak
deviation of the period from its mean, which is twice that. For a slow ripple and no loop this reduces
to 2 Kpush A / f0^2: 8 GHz/V and 10 mV at 4 GHz give 10 ps. The rms value over the ripple's cycle is the
peak-to-peak figure divided by 2 sqrt(2).

Only the oscillator's pushing is modelled. The pump, divider and detector see the same ripple, and the
detector samples once a reference cycle, so a ripple near 125 MHz and above is only roughly described by
this continuous-time loop.
