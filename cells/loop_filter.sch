v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=VTUNE}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=VMID}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=PRESET}
C {devices/capa.sym} 200 0 0 0 {name=C2 value=\{1.31p*cfac\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {pole at 8 fc} 180 45 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=R1 value=\{2.34k*rfac\}}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 sig_type=std_logic lab=NZ}
T {zero at fc/6} 680 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=C1 value=\{63p*cfac\}}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {zero at fc/6} 1180 45 0 0 0.2 0.2 {}
C {devices/res.sym} 1700 0 0 0 {name=R3 value=\{7.35k*rfac\}}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l8 sig_type=std_logic lab=VTUNE}
T {pole at 13 fc, small for its thermal noise at VTUNE} 1680 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=C3 value=\{0.26p*cfac\}}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l9 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {pole at 13 fc for the 500 MHz spur; gates add about 2 %} 2180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 0 0 0 {name=MPRI model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l11 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l12 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {drives 64-fin gates in about 50 ps} 2680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 0 0 0 {name=MNRI model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l15 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l16 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {drives 64-fin gates in about 50 ps} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MNZ model=nmos_lvt nfin=64 l=20n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l19 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l20 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l21 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {C1 switch, near 250 Ohm with MPZ} 3680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 250 0 0 {name=MPZ model=pmos_lvt nfin=64 l=20n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l23 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 180 250 0 0 {name=l24 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 220 280 0 0 {name=l25 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 250 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {C1 switch, near 250 Ohm with MNZ} 180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 250 0 0 {name=MNI model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 220 0 0 {name=l27 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 680 250 0 0 {name=l28 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 720 280 0 0 {name=l29 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 720 250 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {C2 only, small for low injection} 680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 250 0 0 {name=MPI model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l31 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l32 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l33 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {C2 only, small for low injection} 1180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 250 0 0 {name=MNT model=nmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l35 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l36 sig_type=std_logic lab=PRESET}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l37 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {C3 only, min size} 1680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 250 0 0 {name=MPT model=pmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l39 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l40 sig_type=std_logic lab=PRESETB}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l41 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {C3 only, min size} 2180 295 0 0 0.2 0.2 {}
