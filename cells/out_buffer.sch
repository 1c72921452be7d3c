v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=CLKOUT}
C {asap7/pfet.sym} 200 0 0 0 {name=MBUFP0 model=pmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input near a TSPC clock pin} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MBUFN0 model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches the PMOS} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=MBUFP1 model=pmos_rvt nfin=8 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {taper 2} 1180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 0 0 0 {name=MBUFN1 model=nmos_rvt nfin=8 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matches the PMOS} 1680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=MBUFP2 model=pmos_rvt nfin=16 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {taper 2} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MBUFN2 model=nmos_rvt nfin=16 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matches the PMOS} 2680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 0 0 0 {name=MBUFP3 model=pmos_rvt nfin=32 l=20n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l25 sig_type=std_logic lab=CLKOUT}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {drives 20 fF at 5 GHz} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MBUFN3 model=nmos_rvt nfin=32 l=20n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l29 sig_type=std_logic lab=CLKOUT}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l30 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches the PMOS} 3680 45 0 0 0.2 0.2 {}
