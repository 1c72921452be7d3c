v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OAI31, Y = !((A#B#C)&D), D next to Y, A next to VDD} 100 -420 0 0 0.3 0.3 {}
T {nfin from the placement} 660 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -320 0 0 {name=p7 lab=VSS}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 0 40 0 0 {name=p4 lab=D}
C {devices/opin.sym} 700 0 0 0 {name=p5 lab=Y}
C {asap7/pfet.sym} 300 -260 2 1 {name=MPA model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -180 2 1 {name=MPB model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -100 2 1 {name=MPC model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 400 -100 2 1 {name=MPD model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 300 100 0 0 {name=MND model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 180 0 0 {name=MNA model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 400 180 0 0 {name=MNB model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 500 180 0 0 {name=MNC model=nmos_rvt nfin=\{nfn\} l=20n}
N 320 -230 320 -210 {}
N 320 -150 320 -130 {}
N 320 -70 420 -70 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 700 0 {}
N 320 130 320 150 {}
N 320 150 420 150 {}
N 420 150 520 150 {}
N 320 210 420 210 {}
N 420 210 520 210 {}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l5 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 280 180 0 0 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 180 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 180 0 0 {name=l14 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 180 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 210 0 0 {name=l19 sig_type=std_logic lab=VSS}
