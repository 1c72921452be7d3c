# Pump UP and DN apart over the tuning window

The first cut was checked only at OUT = 0.35 V at tt. Over the whole window at ss the UP and DN currents
drift apart by up to 15 %. At CP_CODE 16 and OUT = 0.4275 V (VT_HI at 0.665 V) the UP array's drain sits at
0.48 V, so each l = 1 um PMOS instance has 0.185 V across it while it runs at a gm/Id near 6 and needs
about 0.25 V. UP falls to 14.6 uA against 16.6 uA for DN. At VT_LO the DN array is short of headroom the
same way and UP runs high. Even at tt, where both arrays are saturated, the devices lose 3 to 5 % of their
current between 0.35 and 0.25 V of drain voltage, and UP and DN move in opposite directions as OUT moves,
so no choice of switch or array size brings them within 2 % across the window.

## Fix

The DN array now takes its gate from a replica loop instead of a diode. The arrayed mirror that used to
feed the NMOS diodes (MPM, 64 instances) and the diodes themselves (MND, 64 instances) became a replica of
the output path: MPM sources through MRU, a copy of the UP switch held on, into node X, and MND sinks from X
through MRD, a copy of the DN switch held on, with its gate on NBIAS. An OTA compares X with OUT and drives
NBIAS until X equals OUT, so the replica DN carries exactly the replica UP current with every device at
the voltage that the output path sees. The DN array shares NBIAS and therefore matches UP at whatever
level OUT sits.

The OTA is a current-mirror OTA with slvt NMOS inputs (4 instances a side) and low-VSG PMOS loads, so its
inputs stay saturated from 0.2375 V at ss cold to 0.4725 V at ff. Its NMOS mirror uses the DN array's own
device (nmos_slvt, l = 2 um), so the mirror node AM sits near NBIAS and the two mirror outputs see nearly
the same drain voltage, which keeps the OTA's systematic offset near 1 mV. The replica DN is the second
stage of a two-stage amplifier, so a 150 fF Miller capacitor from NBIAS to X sets the loop's crossover.
With it the closed-loop response from OUT to X peaks by at most 0.3 dB (ff, code 12); 50 fF peaked by
4.8 dB.

The output switches keep 4 fins. With 8 fins the worst figure fell only from 0.58 to 0.57 % (ss with
passives at 0.8), and the larger switches would couple more of each PD edge onto OUT.

## Figures

From `signoff sim signoff/vesra.toml pump_dc`, on the schematic. The "before" run is the bench at commit
46be448 on a copy of the tree with cp_steer and bias_cgm taken from commit e4b541f.

| Corner | pump_mismatch_pct before | after | where |
|---|---|---|---|
| tt | 6.74 | 0.064 | code 20, VT_HI |
| ss | 14.73 | 0.26 | code 20, VT_LO |
| ff | | 0.022 | |
| ss at -40 C | | 0.038 | |
| ff at 125 C, 0.665 V | | 0.25 | |
| ss, passives 0.8 | | 0.58 | code 20, VT_LO |
| ff, passives 1.2 | | 0.014 | |

A transient with PD switching at 500 MHz and 50 % duty into 50 pF (a script outside the benches, ss,
code 16, 1 ps steps) gave an average output current of -66, -1159 and +866 nA at the middle, top and bottom
of the window before, and -11, -77 and +39 nA after, that is -0.17, -1.27 and +0.58 % of UP - DN. The
remaining error at the edges comes from cp_buffer, whose output sits 22 mV below OUT at the top of the
window at ss and 11 mV above it at the bottom, so the array drains are recharged at every steering edge.
That stays open as pump_buffer_offset.

## Hazards

At ff (-40 C) the first transient checks of the loop stopped with "timestep too small" on the branch of
the ideal source driving CP_EN, later on other gate sources, at 50 ps steps. Driving CP_EN through a kit
inverter let the run finish. The DC operating points at ff needed `.option rshunt=1e9`, like the loop
decks, before they converged with the new bias.

The replica loop raises the OTA's random offset into the pump's matching. With 20 mV per instance its
offset has a sigma of 27 mV, and UP - DN moves 0.072 % per mV of X - OUT at ss (0.038 % at tt), so the
loop adds 9.8 ps of offset sigma at ss and 5.1 ps at tt to the arrays' 21.1 and 26.7 ps.
