# Plant and cases of the logic bench, a bench of the controller and not of a corner.
#
# Each corner's oscillator table is the vco bench's (signoff sim, commit 26f4aed, schematic): every band's
# frequency at the corner's VT_LO and VT_HI, straight between them and beyond. The filter is loop_filter's
# R1, C1, C2, R3 and C3 times the corner's rfac and cfac (1.0 at tt, 1.2 at ss, 0.8 at ff), without the
# wire load. The pump is an ideal 1 uA a code with UP equal to DN at every corner.
#
# A band step glides in a straight line. With BAND_FAST high it takes the glide bench's fast 10 to 90 % time
# over 0.8 (96, 196 and 45 ns at tt, ss and ff, notes on the band glide) and starts at the code change. We
# have no measure of a fast falling step's wait before the frequency moves, so none is modelled. Without
# BAND_FAST it takes glide_time of the CI run at fba1953 over 0.8 (4.153, 8.187 and 1.933 us).
#
# The lock-window detector averages PD in two RC sections of 10 ns each at tt, spread by rfac times cfac at
# the other corners, and compares the result with 5/14 and 9/14 of VDD at every R rise.
#
# drift_per_degree moves the whole table with the model's temperature input, exp(k (T - 27)). At
# -1 % a degree it is a drift coordinate rather than a real temperature coefficient. The drift cases run
# at 0.17 a us, so that a band's worth of drift (about 6.3 % at tt) takes about 37 us, a little longer than
# the tracker's hold-off and VT wait (8208 cycles, 32.8 us).

[plant]
fref_hz = 250e6
pump_amps_per_code = 1e-6
drift_per_degree = -0.01
window_shares = [0.35714285714285715, 0.6428571428571429]

[corner.tt]
vdd = 0.70
filter = [2.34e3, 63e-12, 1.31e-12, 7.35e3, 0.26e-12]   # R1, C1, C2, R3, C3
vtune_points = [0.25, 0.45]
glide_seconds = 5.19e-6
fast_glide_seconds = 120e-9
window_tau_seconds = [10e-9, 10e-9]
bands_ghz = [
    [2.3772, 2.9151],
    [2.5294, 3.1031],
    [2.6886, 3.2981],
    [2.8568, 3.5044],
    [3.0331, 3.7219],
    [3.2172, 3.9480],
    [3.4128, 4.1889],
    [3.6204, 4.4462],
    [3.8329, 4.7089],
    [4.0551, 4.9844],
    [4.2863, 5.2718],
    [4.5344, 5.5802],
    [4.7900, 5.8997],
    [5.0628, 6.2406],
    [5.3405, 6.5895],
    [5.6342, 6.9599],
]

[corner.ss]
vdd = 0.665
filter = [2.808e3, 75.6e-12, 1.572e-12, 8.82e3, 0.312e-12]
vtune_points = [0.2375, 0.4275]
glide_seconds = 10.23e-6
fast_glide_seconds = 245e-9
window_tau_seconds = [14.4e-9, 14.4e-9]
bands_ghz = [
    [2.0492, 2.4659],
    [2.1704, 2.6110],
    [2.2962, 2.7624],
    [2.4279, 2.9212],
    [2.5646, 3.0868],
    [2.7060, 3.2577],
    [2.8547, 3.4371],
    [3.0109, 3.6267],
    [3.1689, 3.8199],
    [3.3324, 4.0176],
    [3.5007, 4.2229],
    [3.6794, 4.4419],
    [3.8609, 4.6637],
    [4.0526, 4.8996],
    [4.2451, 5.1370],
    [4.4462, 5.3865],
]

[corner.ff]
vdd = 0.735
filter = [1.872e3, 50.4e-12, 1.048e-12, 5.88e3, 0.208e-12]
vtune_points = [0.2625, 0.4725]
glide_seconds = 2.42e-6
fast_glide_seconds = 56e-9
window_tau_seconds = [6.4e-9, 6.4e-9]
bands_ghz = [
    [2.7138, 3.3907],
    [2.9018, 3.6338],
    [3.0985, 3.8770],
    [3.3100, 4.1434],
    [3.5337, 4.4256],
    [3.7701, 4.7227],
    [4.0249, 5.0435],
    [4.2987, 5.3886],
    [4.5821, 5.7462],
    [4.8832, 6.1279],
    [5.2004, 6.5313],
    [5.5463, 6.9702],
    [5.9085, 7.4315],
    [6.3009, 7.9334],
    [6.7075, 8.4545],
    [7.1447, 9.0167],
]

# Power-up from enable at each corner, the band left to the controller. A count of 256 cycles resolves one
# FB_MON rise in 32, and neighbouring bands lie about 1.9 counts apart, so the search can take either of two
# bands whose counts lie within a count of each other. Where a case names its band, it is the band that
# the search takes in this plant, which the tests check is one of those two and holds N fREF inside its
# window. At N = 16 on the tt table the binary search alone ends in band 6 (30.4 counts) and the neighbour
# count moves it to band 7 (32.3) during DECIDE, the band step that the BAND_FAST hold covers. At N = 20
# bands 10 (30.4) and 11 (32.4) can tie at 31 and 33 counts, and the tie goes to the lower band.
[[case]]
name = "lock_n12"
kind = "power_up"
corner = "tt"
n = 12
band = 2

[[case]]
name = "lock_n16"
kind = "power_up"
corner = "tt"
n = 16
band = 7
neighbour = true
decide_step = true

[[case]]
name = "lock_n20"
kind = "power_up"
corner = "tt"
n = 20
band = 10

[[case]]
name = "power_up_ss_n12"
kind = "power_up"
corner = "ss"
n = 12

[[case]]
name = "power_up_ss_n16"
kind = "power_up"
corner = "ss"
n = 16

[[case]]
name = "power_up_ss_n20"
kind = "power_up"
corner = "ss"
n = 20

[[case]]
name = "power_up_ff_n12"
kind = "power_up"
corner = "ff"
n = 12

[[case]]
name = "power_up_ff_n16"
kind = "power_up"
corner = "ff"
n = 16

[[case]]
name = "power_up_ff_n20"
kind = "power_up"
corner = "ff"
n = 20

# Between bands 5 (30.6 counts) and 6 (32.4)
[[case]]
name = "neighbour_n15"
kind = "lock"
n = 15
band = 6
neighbour = true

# End bands. scale multiplies the whole table. At N = 20 band 15 counts 40.3. At scale 0.70 it counts 28.2
# and reaches 4.87 GHz at VT_HI, short of 5.0 GHz, and at 0.764 it counts 30.8 and reaches 5.32 GHz.
[[case]]
name = "beyond_top"
kind = "cal_fail"
n = 20
scale = 0.70

[[case]]
name = "inside_top"
kind = "lock"
n = 20
scale = 0.764
band = 15

# At N = 12 band 0 counts 28.2. At scale 1.28 it counts 36.1 and starts at 3.04 GHz at VT_LO, above
# 3.0 GHz, and at 1.177 it counts 33.2 and starts at 2.80 GHz.
[[case]]
name = "beyond_bottom"
kind = "cal_fail"
n = 12
scale = 1.28

[[case]]
name = "inside_bottom"
kind = "lock"
n = 12
scale = 1.177
band = 0

# Faults after lock at N = 16
[[case]]
name = "v_stuck_low"
kind = "v_stuck"
n = 16
band = 7
level = 0

[[case]]
name = "v_stuck_high"
kind = "v_stuck"
n = 16
band = 7
level = 1

[[case]]
name = "ref_stopped"
kind = "ref_stop"
n = 16
band = 7
stop_us = 10.0

# Drift while locked, in degrees of the drift coordinate per us. Rising temperature slows the table, so
# VTUNE climbs and the band must step up.
[[case]]
name = "drift_slower"
kind = "drift"
n = 16
band = 7
ramp_per_us = 0.17
steps = 2

[[case]]
name = "drift_faster"
kind = "drift"
n = 16
band = 7
ramp_per_us = -0.17
steps = 2

[[case]]
name = "reset_in_lock"
kind = "reset"
n = 16
band = 7
n_after = 20
band_after = 10

[[case]]
name = "illegal_n"
kind = "illegal_n"
n = 16
band = 7
values = [21, 11, 0, 31, 255]

# Lock window. When the loop closes (the first cycle with CP_EN high) the plant becomes HeldPhase, which
# holds V at exactly fREF with a fixed lead theta over R, as a leak into the filter would hold it. The
# window filter leaves the detector's reset with PD at VDD. From there a lead of 75 degrees (PD at 0.583
# VDD) brings the filter under 9/14 of VDD at the end of the 9th cycle, counting the one in which the loop
# closes, and 105 degrees (0.417 VDD) at the end of the 6th. The synchroniser's second stage adds a cycle,
# the lock count 64 and the STATUS register one, so locked is seen 75 and 72 cycles after the cycle in
# which the loop closes. 60 degrees (0.667 VDD) stays above 9/14 for good.
[[case]]
name = "window_60_deg"
kind = "window_closed"
n = 16
band = 7
theta_deg = 60.0
cycles = 2000

[[case]]
name = "window_75_deg"
kind = "window_closed"
n = 16
band = 7
theta_deg = 75.0
cycles = 300
within = 75

[[case]]
name = "window_105_deg"
kind = "window_closed"
n = 16
band = 7
theta_deg = 105.0
cycles = 300
within = 72

# After lock the plant becomes HeldPhase at 90 degrees, then the lead jumps to theta between two cycles.
# From rest at VDD/2, 130 degrees (0.278 VDD) takes 6 cycles to pass 5/14 of VDD and 50 degrees (0.722
# VDD) 6 to pass 9/14. The synchroniser adds 2, WINDOW_CYCLES 4 and the STATUS register 1, so locked is
# seen cleared 13 cycles after the jump.
[[case]]
name = "window_leave_130_deg"
kind = "window_leave"
n = 16
band = 7
theta_deg = 130.0
within = 13

[[case]]
name = "window_leave_50_deg"
kind = "window_leave"
n = 16
band = 7
theta_deg = 50.0
within = 13
