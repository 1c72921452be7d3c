# Flow constraints that OpenSTA refused or left open

The first flow run stopped in the floorplan step with "STA-0110 only one of -early and -late can be
specified", because the derate was written as one `set_timing_derate -early 0.95 -late 1.05`. OpenSTA
takes one side a command, so the constraints now set the early and the late derate on two lines.

Once the block routed, check_setup on the routed design warned of four inputs with no input delay (RST_N,
LOCK, VT_HI, VT_LO) and three unconstrained endpoints, the first stages of the LOCK, VT_HI and VT_LO
synchroniser. Their max delay of 2000 ps did time those paths, but an input with no clock leaves its
endpoints without one. The asynchronous inputs now get an input delay of 0 against REF, which the max delay
and the false hold path then override, and check_setup is clean. The figures of the flow bench did not
move (the run at commit 87f4b03 gave the same five figures as the one at 5dfc5da).
