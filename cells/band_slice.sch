v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -180 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -180 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -180 150 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -180 -150 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -180 0 0 0 {name=p5 lab=BAND}
C {devices/iopin.sym} 660 0 0 0 {name=p6 lab=X}
N -180 -240 660 -240 {lab=VDD}
N -180 240 660 240 {lab=VSS}
N 20 -90 20 -240 {lab=VDD}
N 20 90 20 240 {lab=VSS}
N -180 0 -20 0 {lab=BAND}
N -20 -60 -20 0 {lab=BAND}
N -20 0 -20 60 {lab=BAND}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 260 0 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N -180 -150 260 -150 {lab=PB}
N -180 150 260 150 {lab=NB}
N 300 -180 300 -240 {lab=VDD}
N 300 -120 300 -90 {}
N 300 -30 300 0 {lab=X}
N 300 0 300 30 {lab=X}
N 300 90 300 105 {lab=SINK}
N 300 105 300 120 {lab=SINK}
N 300 105 360 105 {lab=SINK}
N 300 180 300 240 {lab=VSS}
N 300 0 540 0 {lab=X}
N 540 0 660 0 {lab=X}
N 540 60 540 240 {lab=VSS}
N 20 -60 50 -60 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 300 -150 330 -150 {lab=VDD}
N 300 -60 330 -60 {lab=VDD}
N 300 60 330 60 {lab=VSS}
N 300 150 330 150 {lab=VSS}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 50 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 -150 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 105 0 1 {name=l7 sig_type=std_logic lab=SINK}
C {asap7/pfet.sym} 0 -60 2 1 {name=MINVP model=pmos_rvt nfin=1 l=20n}
T {min inverter, X follows BAND} 60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 60 0 0 {name=MINVN model=nmos_rvt nfin=1 l=20n}
T {min inverter} 60 100 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 280 -150 2 1 {name=MLIMP model=pmos_rvt nfin=1 l=400n}
T {1/32 of the PB diode, long L for tens of nA} 380 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 280 -60 2 1 {name=MDRVP model=pmos_rvt nfin=2 l=20n}
T {switch, well below MLIMP in resistance} 380 -80 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 280 60 0 0 {name=MDRVN model=nmos_rvt nfin=4 l=20n}
T {switch, with MHOLD about 3 kOhm in lock} 380 70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 280 150 0 0 {name=MLIMN model=nmos_rvt nfin=1 l=400n}
T {1/32 of the NB diode, long L for tens of nA} 380 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 30 0 0 {name=CRAMP value=\{0.8p*cfac\}}
T {ramp: about 2 us over 0.25 V at ff} 560 40 0 0 0.2 0.2 {}
T {Operating point at tt, ring stopped (VRING 0 V), band 9} -180 300 0 0 0.2 0.2 {}
T {X 0.690 V with BAND high (unit out), 0.00 mV with BAND low (unit in), HOLD 0.694 V when in} -180 322 0 0 0.2 0.2 {}
T {NB 0.306 V, PB 0.395 V} -180 344 0 0 0.2 0.2 {}
T {I(MLIMP) 35 nA, I(MLIMN) 41 nA with X held at 0.35 V, X to VSS 2.9 kOhm when in} -180 366 0 0 0.2 0.2 {}
T {Hold once X is down} 660 -300 0 0 0.4 0.4 {}
N 1020 -180 1020 -240 {lab=VDD}
N 1020 -120 1020 0 {lab=HOLD}
N 1020 0 1020 120 {lab=HOLD}
N 1020 0 1160 0 {lab=HOLD}
N 680 150 680 0 {lab=HOLD}
N 680 0 1020 0 {lab=HOLD}
N 720 120 720 105 {lab=SINK}
N 720 180 720 240 {lab=VSS}
N 1020 180 1020 240 {lab=VSS}
N 1160 60 1160 240 {lab=VSS}
N 720 240 1160 240 {lab=VSS}
N 1020 -150 1050 -150 {lab=VDD}
N 720 150 750 150 {lab=VSS}
N 1020 150 1050 150 {lab=VSS}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 240 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 105 0 0 {name=l10 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 980 150 0 0 {name=l12 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1050 -150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 750 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 3 0 {name=l16 sig_type=std_logic lab=HOLD}
C {asap7/nfet.sym} 700 150 0 0 {name=MHOLD model=nmos_rvt nfin=4 l=20n}
T {like MDRVN, a few kOhm in all} 740 185 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 -150 2 1 {name=MHOLDLIM model=pmos_rvt nfin=1 l=1u}
T {long L, HOLD slower than the X ramp} 1080 -190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 150 0 0 {name=MSENSE model=nmos_lvt nfin=1 l=20n}
T {LVT, releases HOLD under about 0.13 V} 1080 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 30 0 0 {name=CHOLD value=\{0.3p*cfac\}}
T {hold lags the glide's tail} 1180 40 0 0 0.2 0.2 {}
