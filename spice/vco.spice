* Oscillator: V/I, ring with band bank, three level-restoring receivers
.subckt vco VDD VSS VTUNE BAND_T_14 BAND_T_13 BAND_T_12 BAND_T_11 BAND_T_10 BAND_T_9 BAND_T_8 BAND_T_7 BAND_T_6 BAND_T_5 BAND_T_4 BAND_T_3 BAND_T_2 BAND_T_1 BAND_T_0 BAND_FAST CK0 CK1 CK2
Xv2i VDD VSS VTUNE VRING v2i
Xring VDD VSS VRING BAND_T_14 BAND_T_13 BAND_T_12 BAND_T_11 BAND_T_10 BAND_T_9 BAND_T_8 BAND_T_7 BAND_T_6 BAND_T_5 BAND_T_4 BAND_T_3 BAND_T_2 BAND_T_1 BAND_T_0 BAND_FAST P0 P1 P2 ring

* receivers, identical on every phase
Xreceiver0 VDD VSS P0 CK0 ring_receiver
Xreceiver1 VDD VSS P1 CK1 ring_receiver
Xreceiver2 VDD VSS P2 CK2 ring_receiver

* CK2 carries an unused output buffer so that it sees the load of CK1
Xdummy VDD VSS CK2 DUMMY_CLKOUT out_buffer
* The unused buffer drives the 20 fF that CLKOUT drives. Left open, its last stage switched in about a
* picosecond and stopped transients of 2 ps and longer steps with a timestep too small.
CDUMMY DUMMY_CLKOUT VSS 20f
.ends
