# Temperature ramp bench

The ramp bench (`python3 -m benches.ramp`, bench `ramp`) holds the controller's RTL in lock while the
temperature runs from -40 to 125 C and back at 0.1 C/us, with drift tracking on, and judges the loop on
slips, time unlocked and the phase error of band steps. The loop itself is the event-driven model
(model/event.py), fed from transistor runs at the corner's process and supply.

## Plant

Every figure of the plant comes from the corner's own netlists, in this order:

1. The glide of a band step in each direction at -40 and 125 C, from the oscillator's glide measurement.
   A step in the model takes the glide measured nearer its temperature.
2. The whole bank at VMID at -40 C, with band 0 at VT_LO and band 15 at VT_HI, in one staircase run with
   BAND_FAST high. The band search of the RTL runs here, so it needs every band.
3. At 125 C, the cold end's calibrated band and two bands either side at five tuning levels, with the
   bank's reach again. This gives the band that the search would pick at the hot end.
4. The bands in reach (both calibrated bands and those between, with one more each side) at five tuning
   levels at -40 and 27 C. The levels run evenly from 30 mV below VT_LO to 30 mV above VT_HI, with VMID
   exactly in the middle.
5. UP and DN at CP_CODE 16 at five output levels, at -40, 27 and 125 C, from the pump and bias
   transistors.

Each staircase level is held 0.8 ns and counted after 0.25 ns (longer for slow bands, so that two
periods fit), at a 5 ps longest step. The model takes each band's tuning curve as a cubic spline in
VTUNE, as the model bench does, and interpolates quadratically between the three temperatures. The pump
is linear in the output level and quadratic in temperature. Bands off the grid are known only at VMID at
-40 C. After a loss of lock, a new search elsewhere takes them from the bank scaled by the nearest grid
band's drift, and the bench says so on stderr.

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

Model figures, plant from the schematic at each corner, commits 16ca5aa (tt) and e6896b6 (ss, ff), which
differ only in the order of the runs, with a band step taken as
sudden (0.3 ns) in place of the glide measurement, which was not in yet:

| Figure | tt | ss | ff |
|---|---|---|---|
| slips | 0 | 0 | 0 |
| unlocked_us | 0 | 0 | 0 |
| band re-selections in the ramps | 0 | 0 | 0 |
| band at -40 C and 125 C | 8, 8 | 11, 11 | 7, 7 |
| largest phase error in the ramps | 8.7 deg | 20.7 deg | 6.1 deg |
| band_step_error_deg | 9,088 | 104,095 | 25,301 |
| step_slips | 30 | 289 | 72 |
| CPU, transistor runs | 73 s | 61 s | 57 s |
| CPU, cocotb ramps | 98 s | 87 s | 86 s |

The ring's frequency at VMID moves by only a few percent from -40 to 125 C at every corner, so VTUNE stays
inside the window and no ramp re-selects a band. The override steps slip at every corner, because the
drawn bank steps within a nanosecond (see the note on band-step slips). The model costs 44 to 48 us
of CPU a cycle and the controller in Icarus with the cocotb harness 52 to 62 us.
