v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AOAI222, Y = !(A&(B&C # D&E # D&B)), A next to Y, pull-up from VDD: DB, BC, DE} 100 -420 0 0 0.3 0.3 {}
T {nfin from the placement} 760 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -320 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} 0 -80 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 0 40 0 0 {name=p4 lab=D}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=E}
C {devices/opin.sym} 800 0 0 0 {name=p6 lab=Y}
C {asap7/pfet.sym} 300 -260 2 1 {name=MPD1 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 440 -260 2 1 {name=MPB1 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -180 2 1 {name=MPB2 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 440 -180 2 1 {name=MPC2 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 300 -100 2 1 {name=MPD3 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 440 -100 2 1 {name=MPE3 model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/pfet.sym} 580 -100 2 1 {name=MPA model=pmos_rvt nfin=\{nfp\} l=20n}
C {asap7/nfet.sym} 300 100 0 0 {name=MNA model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 220 0 0 {name=MNB1 model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 300 300 0 0 {name=MNC1 model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 440 220 0 0 {name=MND2 model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 440 300 0 0 {name=MNE2 model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 580 220 0 0 {name=MND3 model=nmos_rvt nfin=\{nfn\} l=20n}
C {asap7/nfet.sym} 580 300 0 0 {name=MNB3 model=nmos_rvt nfin=\{nfn\} l=20n}
N 320 -290 460 -290 {}
N 320 -230 460 -230 {}
N 320 -230 320 -210 {}
N 320 -210 460 -210 {}
N 320 -150 460 -150 {}
N 320 -150 320 -130 {}
N 320 -130 460 -130 {}
N 320 -70 460 -70 {}
N 460 -70 600 -70 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 0 800 0 {}
N 320 130 320 160 {}
N 320 160 320 190 {}
N 320 160 460 160 {}
N 460 160 460 190 {}
N 460 160 600 160 {}
N 600 160 600 190 {}
N 320 250 320 270 {}
N 460 250 460 270 {}
N 600 250 600 270 {}
N 320 330 460 330 {}
N 460 330 600 330 {}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l4 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l6 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l8 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -260 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 220 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 280 300 0 0 {name=l19 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 420 220 0 0 {name=l20 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 300 0 0 {name=l21 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 560 220 0 0 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 560 300 0 0 {name=l23 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 220 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
