* Divider: extended-range 2/3 chain with the output stage and the feedback monitor
.subckt divider VDD VSS CK DIV_N_4 DIV_N_3 DIV_N_2 DIV_N_1 DIV_N_0 DIV_RSTB V FB_MON
* chain, fastest cell first; the third cell is held reset while the chain runs two cells
Xcell0 VDD VSS CK mod1 p0 VSS rst0 ck1 mod0 div23
Xcell1 VDD VSS ck1 mod2 p1 extb VSS ck2 mod1 div23
Xcell2 VDD VSS ck2 VDD VSS VSS extb ck3 mod2 div23
* toggle, program bits, half-cycle stage, driver and monitor; DIV_RSTB low holds cell 0, so V and FB_MON stop
Xout VDD VSS CK mod0 DIV_N_4 DIV_N_3 DIV_N_2 DIV_N_1 DIV_N_0 DIV_RSTB p0 p1 extb rst0 V FB_MON div_out
.ends divider
