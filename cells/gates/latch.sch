v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static latch, transparent while B is high (C is its complement), Y = !A} 0 -340 0 0 0.3 0.3 {}
T {nfin from the placement} 560 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -240 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=C}
C {devices/opin.sym} 800 0 0 0 {name=p4 lab=Y}
T {input pass gate} 80 -180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 -100 2 1 {name=MPI model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 200 100 0 0 {name=MNI model=nmos_rvt nfin=\{nfn\} l=20n}
N 0 0 120 0 {}
N 120 -130 120 0 {}
N 120 0 120 130 {}
N 120 -130 220 -130 {}
N 120 130 220 130 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 220 0 300 0 {}
N 300 0 400 0 {}
C {devices/lab_wire.sym} 260 0 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {output inverter} 380 -180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 420 -100 2 1 {name=MPO model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 420 100 0 0 {name=MNO model=nmos_rvt nfin=\{nfn\} l=20n}
N 400 -100 400 0 {}
N 400 0 400 100 {}
N 440 -70 440 0 {}
N 440 0 440 70 {}
N 440 0 600 0 {}
N 600 0 800 0 {}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {keeper inverter} 660 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 260 2 1 {name=MPK model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 620 420 0 0 {name=MNK model=nmos_rvt nfin=\{nfn\} l=20n}
N 600 0 600 260 {}
N 600 260 600 420 {}
N 640 290 640 340 {}
N 640 340 640 390 {}
N 640 340 700 340 {}
N 700 340 700 540 {}
N 700 540 120 540 {}
C {devices/lab_pin.sym} 640 230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 260 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 450 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 420 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {keeper pass gate, closed while C is high} 240 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 260 2 1 {name=MPG model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 200 420 0 0 {name=MNG model=nmos_rvt nfin=\{nfn\} l=20n}
N 300 0 300 340 {}
N 300 340 220 340 {}
N 220 290 220 340 {}
N 220 340 220 390 {}
N 120 230 220 230 {}
N 120 230 120 450 {}
N 120 450 220 450 {}
N 120 450 120 540 {}
C {devices/lab_wire.sym} 400 540 0 0 {name=l14 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 180 260 0 0 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 420 0 0 {name=l16 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 260 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 420 0 1 {name=l18 sig_type=std_logic lab=VSS}
