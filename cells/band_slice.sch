v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=BAND}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=X}
C {asap7/pfet.sym} 200 0 0 0 {name=MINVP model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=BANDB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BAND}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {min inverter, X follows BAND} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MINVN model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=BANDB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=BAND}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {min inverter} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=MLIMP model=pmos_rvt nfin=1 l=400n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {1/32 of the PB diode, 4x min L} 1180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=MDRVP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=BANDB}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {switch, well below MLIMP in resistance} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MDRVN model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=BANDB}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {switch, well below MLIMN in resistance} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MLIMN model=nmos_rvt nfin=1 l=400n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1/32 of the NB diode, 4x min L} 2680 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CRAMP value=\{0.8p*cfac\}}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {ramp: about 2 us over 0.25 V at ff} 3180 45 0 0 0.2 0.2 {}
