v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer, complementary inputs summed at DUMMY} -500 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=DUMMY}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=PBIAS}
C {asap7/nfet.sym} 200 0 0 0 {name=MTN model=nmos_lvt nfin=8 l=100n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail near 1.2 Icp} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MIN1 model=nmos_slvt nfin=4 l=40n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {slvt for low input range} 680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=MIN2 model=nmos_slvt nfin=4 l=40n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same as MIN1} 1180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=MLN1 model=pmos_lvt nfin=2 l=60n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load} 1680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=MLN2 model=pmos_lvt nfin=2 l=60n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {same as MLN1} 2180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 0 0 0 {name=MTP model=pmos_lvt nfin=8 l=60n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {tail near 1.2 Icp} 2680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 0 0 0 {name=MIP1 model=pmos_slvt nfin=4 l=40n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l25 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l27 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {slvt for high input range} 3180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 0 0 0 {name=MIP2 model=pmos_slvt nfin=4 l=40n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l29 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l30 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l31 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {same as MIP1} 3680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 250 0 0 {name=MLP1 model=nmos_lvt nfin=2 l=60n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l33 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 180 250 0 0 {name=l34 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 220 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {mirror load} 180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 250 0 0 {name=MLP2 model=nmos_lvt nfin=2 l=60n}
C {devices/lab_pin.sym} 720 220 0 0 {name=l37 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 680 250 0 0 {name=l38 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 720 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {same as MLP1} 680 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 250 0 0 {name=CDUM value=\{1p*cfac\}}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l41 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {holds DUMMY through the 500 MHz steering} 1180 295 0 0 0.2 0.2 {}
