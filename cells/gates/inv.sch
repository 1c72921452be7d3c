v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter} -40 -220 0 0 0.3 0.3 {}
T {nfin and l from the placement} 160 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -40 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -40 -100 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 240 0 0 0 {name=p2 lab=Y}
C {asap7/pfet.sym} 100 -50 2 1 {name=MP model=pmos_rvt nfin=\{nfp\} l=\{l\}}
C {asap7/nfet.sym} 100 50 0 0 {name=MN model=nmos_rvt nfin=\{nfn\} l=\{l\}}
N 0 0 80 0 {}
N 80 -50 80 0 {}
N 80 0 80 50 {}
N 120 -20 120 0 {}
N 120 0 120 20 {}
N 120 0 240 0 {}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 50 0 1 {name=l4 sig_type=std_logic lab=VSS}
