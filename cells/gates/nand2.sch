v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2, A next to Y} 100 -260 0 0 0.3 0.3 {}
T {nfin from the placement} 560 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -160 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -40 0 0 {name=p2 lab=B}
C {devices/opin.sym} 600 0 0 0 {name=p3 lab=Y}
C {asap7/pfet.sym} 300 -100 2 1 {name=MPA model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 400 -100 2 1 {name=MPB model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 300 100 0 0 {name=MNA model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 180 0 0 {name=MNB model=nmos_rvt nfin=\{nfn\} l=20n}
N 320 -130 420 -130 {}
N 320 -70 420 -70 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 600 0 {}
N 320 130 320 150 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 180 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 180 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 210 0 1 {name=l10 sig_type=std_logic lab=VSS}
