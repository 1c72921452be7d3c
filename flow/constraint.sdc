# Vesra controller constraints, in ps and fF
create_clock -name REF -period 4000 [get_ports REF]

# FB_MON is fref/8 when locked, timed at the reference rate to stay safe
create_clock -name FB_MON -period 4000 [get_ports FB_MON]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# Register port and analog controls, against the mean arrival of REF at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival REF]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$outside -max 1000 $register_inputs
set_input_delay {*}$outside -min 0 $register_inputs
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The asynchronous inputs only reach synchronisers, the reset synchronisers and the lock catcher's set. REF
# is their clock only so that every endpoint has one. A bound of half a period keeps their wires short, and
# their hold check means nothing, since their edges keep no time with REF.
set async_inputs [get_ports {RST_N LOCK VT_HI VT_LO WIN_HI WIN_LO}]
set_input_delay 0 -clock REF $async_inputs
set_max_delay 2000 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The two clocks are unrelated and cross only through synchronisers, with the FB_MON count in Gray code. Half
# a period bounds the skew between the Gray bits, well inside the one FB_MON period that the code allows.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks REF] -to [get_clocks FB_MON]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks FB_MON] -to [get_clocks REF]
set_false_path -hold -from [get_clocks REF] -to [get_clocks FB_MON]
set_false_path -hold -from [get_clocks FB_MON] -to [get_clocks REF]
