v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OAI311, Y = !((A#B#C)&D&E), D next to Y, A next to VDD} 100 -420 0 0 0.3 0.3 {}
T {nfin from the placement} 660 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -320 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 0 40 0 0 {name=p4 lab=D}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=E}
C {devices/opin.sym} 700 0 0 0 {name=p6 lab=Y}
C {asap7/pfet.sym} 300 -260 2 1 {name=MPA model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -180 2 1 {name=MPB model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -100 2 1 {name=MPC model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 400 -100 2 1 {name=MPD model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 500 -100 2 1 {name=MPE model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 300 100 0 0 {name=MND model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 180 0 0 {name=MNE model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 260 0 0 {name=MNA model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 400 260 0 0 {name=MNB model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 500 260 0 0 {name=MNC model=nmos_rvt nfin=\{nfn\} l=20n}
N 320 -230 320 -210 {}
N 320 -150 320 -130 {}
N 320 -70 420 -70 {}
N 420 -70 520 -70 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 700 0 {}
N 320 130 320 150 {}
N 320 210 320 230 {}
N 320 230 420 230 {}
N 420 230 520 230 {}
N 320 290 420 290 {}
N 420 290 520 290 {}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l8 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 280 180 0 0 {name=l15 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 280 260 0 0 {name=l16 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 260 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 260 0 0 {name=l18 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 290 0 0 {name=l24 sig_type=std_logic lab=VSS}
