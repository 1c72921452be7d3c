* Vesra top level: detector, pump, filter, oscillator, divider, bias, monitor, lock window and output buffer
.subckt vesra_pll VDD VSS REF RSTB DIV_RSTB BIAS_EN PRESET CP_EN
+ DIV_N_4 DIV_N_3 DIV_N_2 DIV_N_1 DIV_N_0
+ CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0
+ BAND_T_14 BAND_T_13 BAND_T_12 BAND_T_11 BAND_T_10 BAND_T_9 BAND_T_8 BAND_T_7 BAND_T_6 BAND_T_5 BAND_T_4 BAND_T_3 BAND_T_2 BAND_T_1 BAND_T_0
+ BAND_FAST CLKOUT LOCK VT_HI VT_LO WIN_HI WIN_LO FB_MON

* bias
Xbias VDD VSS BIAS_EN IB_CP IB_VM IB_WIN bias_cgm

* reference path and detector; RSTB resets the detector alone
Xref VDD VSS REF R ref_buffer
Xpfd VDD VSS R V RSTB PD PDB LOCK pfd_kikkert

* pump, filter, tuning monitor
Xpump VDD VSS PD PDB CP_EN CP_CODE_4 CP_CODE_3 CP_CODE_2 CP_CODE_1 CP_CODE_0 IB_CP CPOUT pump
Xfilter VDD VSS CPOUT VTUNE VMID PRESET loop_filter
Xmon VDD VSS VTUNE R IB_VM VT_HI VT_LO VMID vmon

* lock window, PD's mean against a second monitor: WIN_HI when V leads by too little, WIN_LO by too much
Xwindow VDD VSS PD PDB PD_MEAN lock_window
Xwindow_mon VDD VSS PD_MEAN R IB_WIN WIN_HI WIN_LO WINDOW_MID vmon

* oscillator, divider, output
Xvco VDD VSS VTUNE BAND_T_14 BAND_T_13 BAND_T_12 BAND_T_11 BAND_T_10 BAND_T_9 BAND_T_8 BAND_T_7 BAND_T_6 BAND_T_5 BAND_T_4 BAND_T_3 BAND_T_2 BAND_T_1 BAND_T_0 BAND_FAST CK0 CK1 CK2 vco
Xdiv VDD VSS CK0 DIV_N_4 DIV_N_3 DIV_N_2 DIV_N_1 DIV_N_0 DIV_RSTB V FB_MON divider
Xout VDD VSS CK1 CLKOUT out_buffer
.ends vesra_pll
