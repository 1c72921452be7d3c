v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate, A to Y while B is high and C low} 0 -340 0 0 0.3 0.3 {}
T {nfin from the placement} 460 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -240 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=C}
C {devices/opin.sym} 500 0 0 0 {name=p4 lab=Y}
C {asap7/pfet.sym} 300 -100 2 1 {name=MP model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 300 100 0 0 {name=MN model=nmos_rvt nfin=\{nfn\} l=20n}
N 0 0 200 0 {}
N 200 -130 200 0 {}
N 200 0 200 130 {}
N 200 -130 320 -130 {}
N 200 130 320 130 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 500 0 {}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l1 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
