v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two NAND3 gates at their own sizes, for tests/test_gates.py} -300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -300 40 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=C}
C {devices/opin.sym} 600 0 0 0 {name=p6 lab=Y}
C {gates/nand3.sym} 100 0 0 0 {name=x1 nfn=3 nfp=2}
T {first stage, 3 fins down} 40 80 0 0 0.2 0.2 {}
C {gates/nand3.sym} 400 0 0 0 {name=x2 nfn=1 nfp=4}
T {second stage, 4 fins up} 340 80 0 0 0.2 0.2 {}
N 160 0 240 0 {}
N 240 0 240 -20 {}
N 240 -20 340 -20 {}
N 460 0 600 0 {}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 40 20 0 0 {name=l4 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 20 0 0 {name=l6 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
