# Plant and cases of the logic bench, a bench of the controller and not of a corner.
#
# The bank is geometric, 1.89 GHz x 1.09^band at VMID with +-9 % over the tuning window, which is the
# shape that the vco bench measured at tt on the transistor oscillator (band 0 at 1.70 GHz at 0.25 V,
# band 15 at 7.45 GHz at 0.45 V, commit 6a7a4e4). Frequency is linear in VTUNE between the two points
# and beyond them. The filter is loop_filter's at tt. The pump is an ideal 1 uA a code with UP equal
# to DN, and a band step glides linearly over 2 us, the order of the least glide planned at ff.
#
# drift_per_degree moves the whole table with the model's temperature input, exp(k (T - 27)). At
# -1 % a degree it is a drift coordinate rather than a real temperature coefficient. The drift cases run
# at 0.25 a us, so that a band's worth of drift takes about 36 us, a little longer than the tracker's
# hold-off and VT wait (8208 cycles, 32.8 us) and some 40 times faster than the 0.1 C/us ramp moves
# the ring.

[plant]
fref_hz = 250e6
vdd = 0.70
filter = [2.45e3, 70e-12, 1.45e-12, 17e3, 0.104e-12]   # R1, C1, C2, R3, C3
pump_amps_per_code = 1e-6
glide_seconds = 2e-6
drift_per_degree = -0.01
vtune_points = [0.25, 0.45]
bands_ghz = [
    [1.7199, 2.0601],
    [1.8747, 2.2455],
    [2.0434, 2.4476],
    [2.2273, 2.6679],
    [2.4278, 2.9080],
    [2.6463, 3.1697],
    [2.8844, 3.4550],
    [3.1440, 3.7659],
    [3.4270, 4.1049],
    [3.7354, 4.4743],
    [4.0716, 4.8770],
    [4.4381, 5.3159],
    [4.8375, 5.7944],
    [5.2729, 6.3159],
    [5.7474, 6.8843],
    [6.2647, 7.5039],
]

# Normal lock. At N = 16 the binary search ends in band 8 (60.3 counts) and the neighbour check moves
# it to band 9 (65.7).
[[case]]
name = "lock_n12"
kind = "lock"
n = 12
band = 5

[[case]]
name = "lock_n16"
kind = "lock"
n = 16
band = 9

[[case]]
name = "lock_n20"
kind = "lock"
n = 20
band = 11

# Between bands 7 (59.0 counts) and 8 (64.3): the binary search alone would stop a band low
[[case]]
name = "neighbour_n15"
kind = "lock"
n = 15
band = 8
neighbour = true

# End bands. scale multiplies the whole table. Band 15 counts 56.0 and reaches 4.77 GHz at VT_HI,
# short of 5.0 GHz; at scale 0.6867 it counts 60.5 and reaches 5.15 GHz, so the loop locks near 0.41 V.
[[case]]
name = "beyond_top"
kind = "cal_fail"
n = 20
scale = 0.6356

[[case]]
name = "inside_top"
kind = "lock"
n = 20
scale = 0.6867
band = 15

# Band 0 counts 72.0 and reaches 3.07 GHz at VT_LO, above 3.0 GHz; at scale 1.674 it counts 67.5 and
# reaches 2.88 GHz
[[case]]
name = "beyond_bottom"
kind = "cal_fail"
n = 12
scale = 1.786

[[case]]
name = "inside_bottom"
kind = "lock"
n = 12
scale = 1.674
band = 0

# Faults after lock at N = 16
[[case]]
name = "v_stuck_low"
kind = "v_stuck"
n = 16
band = 9
level = 0

[[case]]
name = "v_stuck_high"
kind = "v_stuck"
n = 16
band = 9
level = 1

[[case]]
name = "ref_stopped"
kind = "ref_stop"
n = 16
band = 9
stop_us = 10.0

# Drift while locked, in degrees of the drift coordinate per us. Rising temperature slows the table, so
# VTUNE climbs and the band must step up.
[[case]]
name = "drift_slower"
kind = "drift"
n = 16
band = 9
ramp_per_us = 0.25
steps = 3

[[case]]
name = "drift_faster"
kind = "drift"
n = 16
band = 9
ramp_per_us = -0.25
steps = 3

[[case]]
name = "reset_in_lock"
kind = "reset"
n = 16
band = 9
n_after = 20
band_after = 11

[[case]]
name = "illegal_n"
kind = "illegal_n"
n = 16
band = 9
values = [21, 11, 0, 31, 255]
