v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {devices/capa.sym} 200 0 0 0 {name=CCOUPLE value=\{10f*cfac\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=A}
T {AC coupling, 20x the input gate} 180 45 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=RBIAS value=\{40k*rfac\}}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 sig_type=std_logic lab=A}
T {self-bias, corner 150 MHz at 10 fF} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=MSENSEP model=pmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {self-biased at its trip point} 1180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 0 0 0 {name=MSENSEN model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches MSENSEP} 1680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=MDRIVEP model=pmos_rvt nfin=6 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {drives about 2 fF} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MDRIVEN model=nmos_rvt nfin=6 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MDRIVEP} 2680 45 0 0 0.2 0.2 {}
