v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1060 0 0 0 {name=p4 lab=CLKOUT}
N -160 -240 1060 -240 {lab=VDD}
N -160 240 1060 240 {lab=VSS}
N -160 0 60 0 {lab=IN}
N 60 -60 60 0 {lab=IN}
N 60 0 60 60 {lab=IN}
N 100 -90 100 -240 {lab=VDD}
N 100 90 100 240 {lab=VSS}
N 100 -30 100 0 {lab=N1}
N 100 0 100 30 {lab=N1}
N 100 0 180 0 {lab=N1}
N 180 0 300 0 {lab=N1}
N 300 -60 300 0 {lab=N1}
N 300 0 300 60 {lab=N1}
N 340 -90 340 -240 {lab=VDD}
N 340 90 340 240 {lab=VSS}
N 340 -30 340 0 {lab=N2}
N 340 0 340 30 {lab=N2}
N 340 0 420 0 {lab=N2}
N 420 0 540 0 {lab=N2}
N 540 -60 540 0 {lab=N2}
N 540 0 540 60 {lab=N2}
N 580 -90 580 -240 {lab=VDD}
N 580 90 580 240 {lab=VSS}
N 580 -30 580 0 {lab=N3}
N 580 0 580 30 {lab=N3}
N 580 0 660 0 {lab=N3}
N 660 0 780 0 {lab=N3}
N 780 -60 780 0 {lab=N3}
N 780 0 780 60 {lab=N3}
N 820 -90 820 -240 {lab=VDD}
N 820 90 820 240 {lab=VSS}
N 820 -30 820 0 {lab=CLKOUT}
N 820 0 820 30 {lab=CLKOUT}
N 820 0 1060 0 {lab=CLKOUT}
N 100 -60 130 -60 {lab=VDD}
N 100 60 130 60 {lab=VSS}
N 340 -60 370 -60 {lab=VDD}
N 340 60 370 60 {lab=VSS}
N 580 -60 610 -60 {lab=VDD}
N 580 60 610 60 {lab=VSS}
N 820 -60 850 -60 {lab=VDD}
N 820 60 850 60 {lab=VSS}
C {devices/lab_wire.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 660 0 0 0 {name=l3 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 850 -60 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 850 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 80 -60 2 1 {name=MBUFP0 model=pmos_rvt nfin=4 l=20n}
T {input near a TSPC clock pin} 110 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 60 0 0 {name=MBUFN0 model=nmos_rvt nfin=4 l=20n}
T {matches the PMOS} 110 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 320 -60 2 1 {name=MBUFP1 model=pmos_rvt nfin=8 l=20n}
T {taper 2} 350 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 320 60 0 0 {name=MBUFN1 model=nmos_rvt nfin=8 l=20n}
T {matches the PMOS} 350 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 -60 2 1 {name=MBUFP2 model=pmos_rvt nfin=16 l=20n}
T {taper 2} 590 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 60 0 0 {name=MBUFN2 model=nmos_rvt nfin=16 l=20n}
T {matches the PMOS} 590 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 -60 2 1 {name=MBUFP3 model=pmos_rvt nfin=32 l=20n}
T {drives 20 fF at 5 GHz} 830 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 60 0 0 {name=MBUFN3 model=nmos_rvt nfin=32 l=20n}
T {matches the PMOS} 830 130 0 0 0.2 0.2 {}
T {Operating point at tt} -160 300 0 0 0.2 0.2 {}
T {IN low, N1 and N3 high, N2 and CLKOUT low, I(VDD) 1.2 nA} -160 322 0 0 0.2 0.2 {}
T {I(VDD) 91.9 uA mean at 4.52 GHz into 20 fF} -160 344 0 0 0.2 0.2 {}
