v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=SN}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=BAND}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=X0}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=X1}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=X2}
C {asap7/pfet.sym} 200 0 0 0 {name=MDRVP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BAND}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {min driver, slew set by shared SP source} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MDRVN model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=BAND}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {min driver, slew set by shared SN sink} 680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=MSWITCH0 model=nmos_rvt nfin=24 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wRC under 0.2 for the largest unit at 5 GHz} 1180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 0 0 0 {name=MSWITCH1 model=nmos_rvt nfin=24 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {wRC under 0.2 for the largest unit at 5 GHz} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MSWITCH2 model=nmos_rvt nfin=24 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {wRC under 0.2 for the largest unit at 5 GHz} 2180 45 0 0 0.2 0.2 {}
