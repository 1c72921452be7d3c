v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -220 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 460 0 0 0 {name=p4 lab=OUT}
N -260 -220 460 -220 {lab=VDD}
N -260 260 460 260 {lab=VSS}
N -260 0 -130 0 {lab=IN}
N -70 0 0 0 {lab=A}
N 0 0 60 0 {lab=A}
N 60 -60 60 0 {lab=A}
N 60 0 60 60 {lab=A}
N 0 0 0 160 {lab=A}
N 0 160 70 160 {lab=A}
N 130 160 200 160 {lab=B}
N 200 160 200 0 {lab=B}
N 100 -90 100 -220 {lab=VDD}
N 100 -30 100 0 {lab=B}
N 100 0 100 30 {lab=B}
N 100 0 200 0 {lab=B}
N 200 0 260 0 {lab=B}
N 100 90 100 110 {lab=VSS}
N 260 -60 260 0 {lab=B}
N 260 0 260 60 {lab=B}
N 300 -90 300 -220 {lab=VDD}
N 300 -30 300 0 {lab=OUT}
N 300 0 300 30 {lab=OUT}
N 300 0 460 0 {lab=OUT}
N 300 90 300 260 {lab=VSS}
N 100 -60 130 -60 {lab=VDD}
N 100 60 130 60 {lab=VSS}
N 300 -60 330 -60 {lab=VDD}
N 300 60 330 60 {lab=VSS}
C {devices/lab_wire.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 200 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 100 110 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -100 0 3 0 {name=CCOUPLE value=\{10f*cfac\}}
T {AC coupling, 20x the input gate} -180 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 100 160 1 0 {name=RBIAS value=\{40k*rfac\}}
T {self-bias, corner 150 MHz at 10 fF} 60 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 80 -60 2 1 {name=MSENSEP model=pmos_rvt nfin=4 l=20n}
T {self-biased at its trip point} 130 -140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 60 0 0 {name=MSENSEN model=nmos_rvt nfin=4 l=20n}
T {matches MSENSEP} 140 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 280 -60 2 1 {name=MDRIVEP model=pmos_rvt nfin=6 l=20n}
T {drives about 2 fF} 330 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 280 60 0 0 {name=MDRIVEN model=nmos_rvt nfin=6 l=20n}
T {matches MDRIVEP} 340 90 0 0 0.2 0.2 {}
T {Operating point at tt} -260 320 0 0 0.2 0.2 {}
T {A and B 0.348 V (trip point), I(VDD) 17.7 uA with IN held at 0.35 V} -260 342 0 0 0.2 0.2 {}
T {A 0.332 V and B 0.315 V mean, I(VDD) 14.4 uA on P0 at 4.52 GHz} -260 364 0 0 0.2 0.2 {}
