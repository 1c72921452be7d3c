v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Third-order passive filter with the VMID preset} -640 -260 0 0 0.3 0.3 {}
T {At tt with PRESET high: IN, NZ and VTUNE at VMID 0.350 V, no current in R1 or R3} -640 -200 0 0 0.2 0.2 {}
N -320 0 -100 0 {}
N -100 0 0 0 {}
N 0 0 300 0 {}
N 300 0 470 0 {}
N -100 0 -100 30 {}
N 300 0 300 30 {}
N 300 90 300 170 {}
N 300 170 400 170 {}
N 300 170 300 420 {}
N 530 0 650 0 {}
N 650 0 850 0 {}
N 850 0 1000 0 {}
N 650 0 650 30 {}
N 0 0 0 420 {}
N 850 0 850 420 {}
N -40 420 0 420 {}
N 0 420 40 420 {}
N -40 480 0 480 {}
N 0 480 40 480 {}
N 0 480 0 540 {}
N 260 420 300 420 {}
N 300 420 340 420 {}
N 260 480 300 480 {}
N 300 480 340 480 {}
N 300 480 300 540 {}
N 810 420 850 420 {}
N 850 420 890 420 {}
N 810 480 850 480 {}
N 850 480 890 480 {}
N 850 480 850 540 {}
N -320 540 0 540 {}
N 0 540 300 540 {}
N 300 540 850 540 {}
N -480 400 -420 400 {}
N -480 380 -480 400 {}
N -480 400 -480 420 {}
N -520 350 -520 450 {}
N -640 400 -520 400 {}
C {devices/iopin.sym} -560 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -320 0 0 1 {name=p3 lab=IN}
C {devices/opin.sym} 1000 0 0 0 {name=p4 lab=VTUNE}
C {devices/ipin.sym} -320 540 0 0 {name=p5 lab=VMID}
C {devices/ipin.sym} -640 400 0 0 {name=p6 lab=PRESET}
C {devices/capa.sym} -100 60 0 0 {name=C2 value=\{1.31p*cfac\}}
C {devices/lab_pin.sym} -100 90 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {pole at 8 fc} -130 40 0 1 0.2 0.2 {}
C {devices/res.sym} 300 60 0 0 {name=R1 value=\{2.34k*rfac\}}
T {zero at fc/6} 270 40 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 300 130 3 0 {name=l4 sig_type=std_logic lab=NZ}
C {devices/capa.sym} 400 200 0 0 {name=C1 value=\{63p*cfac\}}
C {devices/lab_pin.sym} 400 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {zero at fc/6} 430 220 0 0 0.2 0.2 {}
C {devices/res.sym} 500 0 3 0 {name=R3 value=\{7.35k*rfac\}}
T {pole at 13 fc, small for its thermal noise at VTUNE} 440 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 60 0 0 {name=C3 value=\{0.26p*cfac\}}
C {devices/lab_pin.sym} 650 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {pole at 13 fc for the 500 MHz spur; gates add about 2 %} 680 80 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -500 350 2 1 {name=MPRI model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} -480 350 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 320 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {drives 64-fin gates in about 50 ps} -525 310 0 1 0.2 0.2 {}
C {asap7/nfet.sym} -500 450 0 0 {name=MNRI model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} -480 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 480 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {drives 64-fin gates in about 50 ps} -525 460 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -420 400 0 1 {name=l11 sig_type=std_logic lab=PRESETB}
C {asap7/nfet.sym} 240 450 0 0 {name=MNZ model=nmos_lvt nfin=64 l=20n}
C {devices/lab_pin.sym} 220 450 0 0 {name=l20 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 260 450 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {C1 switch, near 250 Ohm with MPZ} 215 470 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 360 450 0 1 {name=MPZ model=pmos_lvt nfin=64 l=20n}
C {devices/lab_pin.sym} 380 450 0 1 {name=l24 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 340 450 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {C1 switch, near 250 Ohm with MNZ} 385 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -60 450 0 0 {name=MNI model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} -80 450 0 0 {name=l28 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} -40 450 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {C2 only, small for low injection} -85 470 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 60 450 0 1 {name=MPI model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 80 450 0 1 {name=l32 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 40 450 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {C2 only, small for low injection} 85 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 790 450 0 0 {name=MNT model=nmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 770 450 0 0 {name=l36 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 810 450 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {C3 only, min size} 765 470 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 910 450 0 1 {name=MPT model=pmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 930 450 0 1 {name=l40 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 890 450 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {C3 only, min size} 935 470 0 0 0.2 0.2 {}
