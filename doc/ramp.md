# Temperature ramp bench

The ramp bench (`python3 -m benches.ramp`, bench `ramp`) holds the controller's RTL in lock while the
temperature runs from -40 to 125 C and back at 0.1 C/us, with drift tracking on, and judges the loop on
slips, time unlocked and the phase error of band steps. The loop itself is the event-driven model
(model/event.py), fed from transistor runs at the corner's process and supply.

## Plant

Every figure of the plant comes from the corner's own netlists, in this order:

1. The glide of a band step in each direction at -40 C, from the glide bench's measurement of the bank's
   slew-limited drive. The override steps run at that temperature, and at tt it is the faster glide of
   the two ends (4.2 us from 10 to 90 % against 6.2 us at 125 C), so a step that the ramps make at a
   higher temperature is judged on the harder glide.
2. At -40 C, where the RTL's band search runs, every band that the search can try at VMID. The bench
   follows the binary search on the measured frequencies, both ways where a trial lies within 3 % of
   the target (the controller counts in steps of 1.6 %), and adds the neighbours of each last trial.
   Bands 0 and 15 are measured at VMID and at VT_LO and VT_HI, for the bank's reach and because reset
   leaves band 0. The other bands are filled in log-linear in the band number, and the bench names any
   that the model is asked for.
3. At 125 C, the bank's reach, and the cold end's calibrated band with one band either side at five
   tuning levels, widened a band at a time until the band nearest the target lies inside. This gives
   the band that the search would pick at the hot end.
4. The bands in reach (both calibrated bands and those between, with one more each side) at five tuning
   levels at -40 and 27 C. The levels run evenly from 30 mV below VT_LO to 30 mV above VT_HI, with VMID
   exactly in the middle.
5. UP and DN at CP_CODE 16 at five output levels, at -40, 27 and 125 C, from the pump and bias
   transistors.

Each band is a run of its own on the vco bench's deck, which sets the band units' nodes where a held
band code leaves them, since the bank's drive takes tens of nanoseconds to step even with BAND_FAST
high. VTUNE steps through the levels in that run, each held 0.8 ns and counted after 0.25 ns (longer for
slow bands, so that two periods fit), at a 5 ps longest step. The model takes each band's tuning curve
as a cubic spline in VTUNE, as the model bench does, and interpolates quadratically between the three
temperatures. The pump is linear in the output level and quadratic in temperature. Bands off the grid
are known only at VMID at -40 C. After a loss of lock, a new search elsewhere takes them from the bank
scaled by the nearest grid band's drift, and the bench says so on stderr. While PRESET holds the loop
open, a band change is taken at once, because the model glides only on a change of band and would still
be gliding from reset's band 0 when the search raises BAND_FAST.

## Run

The controller runs in Icarus under cocotb, in a small top (benches/ramp/ramp_top.sv) that makes REF
itself. Just after each REF rise the bench reads the controller's outputs and STATUS bits as one
integer, advances the model one reference period with those controls at the cycle's temperature, and
writes one integer back. The top then plays out LOCK (with a 300 ps dip for a cycle that had a low),
VT_HI, VT_LO and the FB_MON rise at their times within that cycle. This keeps the bench to one wake a
cycle, which matters over 830,000 cycles.

| Step | Cycles | Temperature |
|---|---|---|
| Reset, DIV_N = 16, CTRL = enable and track_enable | 22 | -40 C |
| Band search and lock, until STATUS.locked | about 2,960 | -40 C |
| Hold | 256 | -40 C |
| Ramp up | 412,500 | -40 to 125 C |
| Ramp down | 412,500 | 125 to -40 C |
| Band override one band up, then back, each held for the hold-off | 8,213 | -40 C |

The override steps measure one band step each way whether or not the ramps make any. They run at -40 C,
where the pump current and so the loop bandwidth are lowest.

## Figures

| Figure | Meaning |
|---|---|
| slips | Cycle slips over both ramps: times the unwrapped phase error crosses an odd multiple of 180 deg |
| unlocked_us | Time with STATUS.locked low over both ramps, after the first lock |
| band_step_error_deg | Peak phase error after a band step, over the hold-off or to the next step, worst over the ramps' re-selections and the override steps |
| band_steps | Band re-selections in the ramps |
| band_cold, band_hot | Band in use at lock at -40 C and at the top of the ramp |
| step_slips, step_unlocked_us | Slips and time unlocked during the override steps |
| reach_low_cold_ghz and three more | Band 0 at VT_LO and band 15 at VT_HI, at -40 and 125 C |

The phase error is unwrapped by adding 360 deg for every feedback rise beyond one in a reference
cycle, so a slip shows as a full cycle. Each re-selection is printed on stderr with its temperature,
direction and peak error.

## Results

Model figures, plant from the schematic at each corner, commit 31204d8 (with the pump that holds
Icp*R1 over temperature and the slew-limited bank):

| Figure | tt | ss | ff |
|---|---|---|---|
| slips | 0 | 0 | 0 |
| unlocked_us | 0 | 0 | 0 |
| band re-selections in the ramps | 0 | 0 | 0 |
| band at -40 C and 125 C | 6, 6 | 10, 10 | 4, 4 |
| calibrated band at -40 C and 125 C | 6, 7 | 10, 11 | 4, 5 |
| largest phase error in the ramps | 4.4 deg | 8.2 deg | 0.8 deg |
| band_step_error_deg (override steps, up and down) | 3.80, 2.94 | 2.90, 2.42 | 5.25, 3.77 |
| step_slips | 0 | 0 | 0 |
| glide at -40 C, 10 to 90 %, up and down | 4.15, 4.70 us | 8.18, 8.62 us | 1.93, 2.32 us |
| reach at -40 C | 2.50 to 7.39 GHz | 2.16 to 5.78 GHz | 2.72 to 9.00 GHz |
| reach at 125 C | 2.37 to 6.69 GHz | 2.06 to 5.38 GHz | 2.59 to 7.99 GHz |

The ring's frequency at VMID falls by 5 to 7 % from -40 to 125 C, and a band covers about a fifth of its
frequency over the window, so VTUNE stays inside the window and no ramp re-selects a band. The tracker
keeps the band that the search found at -40 C, although the search would pick the next band up at
125 C. The override steps show what a re-selection costs: under 6 deg of peak error at every corner.

The bench was also run once at the crossings that bear on it, at commit f7a3e5d (the bench of 31204d8
with its comments moved). It sweeps the temperature itself, so the crossing in temperature alone adds
nothing.

| Crossing | slips | unlocked_us | band_step_error_deg | CPU |
|---|---|---|---|---|
| ff at 0.665 V | 0 | 0 | 4.75 | 205 s |
| ss with passives at 0.8 | 0 | 0 | 2.02 | 210 s |
| ff with passives at 1.2 | 0 | 0 | 7.63 | 222 s |

| CPU of one core (s) | tt | ss | ff |
|---|---|---|---|
| glide at -40 C | 52 | 55 | 50 |
| bank at -40 C and the reach at both ends | 16 | 16 | 21 |
| bands at 125 C | 13 | 13 | 12 |
| bands at -40 and 27 C | 29 | 37 | 28 |
| pump at three temperatures | 16 | 12 | 8 |
| cocotb ramps (Icarus and the model) | 82 | 85 | 83 |
| whole bench | 211 | 219 | 204 |

The model costs 42 to 44 us of CPU a reference cycle and the controller in Icarus with the cocotb
harness 50 to 52 us, over about 836,000 cycles.
