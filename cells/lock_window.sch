v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase window filter: PD averaged through two RC sections, PDB side loaded alike} -160 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 600 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} 1060 0 0 0 {name=p5 lab=PD_MEAN}
N -160 -240 1060 -240 {lab=VDD}
N -160 240 1060 240 {lab=VSS}
N -160 0 60 0 {lab=PDB}
N 60 -60 60 0 {lab=PDB}
N 60 0 60 60 {lab=PDB}
N 100 -90 100 -240 {lab=VDD}
N 100 90 100 240 {lab=VSS}
N 100 -30 100 0 {lab=PDI}
N 100 0 100 30 {lab=PDI}
N 100 0 200 0 {lab=PDI}
N 200 0 300 0 {lab=PDI}
N 100 -60 130 -60 {lab=VDD}
N 100 60 130 60 {lab=VSS}
N 360 0 430 0 {lab=S1}
N 430 0 500 0 {lab=S1}
N 500 0 500 30 {lab=S1}
N 500 90 500 240 {lab=VSS}
N 500 0 600 0 {lab=S1}
N 660 0 800 0 {lab=PD_MEAN}
N 800 0 800 30 {lab=PD_MEAN}
N 800 90 800 240 {lab=VSS}
N 800 0 1060 0 {lab=PD_MEAN}
C {devices/lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=PDI}
C {devices/lab_wire.sym} 430 0 0 0 {name=l2 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 80 -60 2 1 {name=MPA model=pmos_rvt nfin=1 l=20n}
T {1 fin: least load on PDB, equal to MPB} 110 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 60 0 0 {name=MNA model=nmos_rvt nfin=1 l=20n}
T {1 fin, equal to MNB} 110 130 0 0 0.2 0.2 {}
C {devices/res.sym} 330 0 3 0 {name=R1 value=\{200k*rfac\}}
T {10 ns with C1, far above the inverter's drive} 270 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 60 0 0 {name=C1 value=\{50f*cfac\}}
T {10 ns with R1} 530 70 0 0 0.2 0.2 {}
C {devices/res.sym} 630 0 3 0 {name=R2 value=\{200k*rfac\}}
T {second 10 ns section} 600 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 60 0 0 {name=C2 value=\{50f*cfac\}}
T {10 ns with R2, takes the comparator's kickback} 830 70 0 0 0.2 0.2 {}
N -160 360 1060 360 {lab=VDD}
N -160 840 1060 840 {lab=VSS}
N -160 600 60 600 {lab=PD}
N 60 540 60 600 {lab=PD}
N 60 600 60 660 {lab=PD}
N 100 510 100 360 {lab=VDD}
N 100 690 100 840 {lab=VSS}
N 100 570 100 600 {lab=PDBI}
N 100 600 100 630 {lab=PDBI}
N 100 600 200 600 {lab=PDBI}
N 200 600 300 600 {lab=PDBI}
N 100 540 130 540 {lab=VDD}
N 100 660 130 660 {lab=VSS}
N 360 600 430 600 {lab=SD}
N 430 600 500 600 {lab=SD}
N 500 600 500 630 {lab=SD}
N 500 690 500 840 {lab=VSS}
C {devices/lab_pin.sym} -160 360 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 840 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 600 0 0 {name=l7 sig_type=std_logic lab=PDBI}
C {devices/lab_wire.sym} 430 600 0 0 {name=l8 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 130 540 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 660 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 80 540 2 1 {name=MPB model=pmos_rvt nfin=1 l=20n}
T {matches MPA, so PD and PDB load alike} 110 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 660 0 0 {name=MNB model=nmos_rvt nfin=1 l=20n}
T {matches MNA} 110 730 0 0 0.2 0.2 {}
C {devices/res.sym} 330 600 3 0 {name=RD value=\{200k*rfac\}}
T {matches R1, both inverters switch alike} 270 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 660 0 0 {name=CD value=\{50f*cfac\}}
T {matches C1} 530 670 0 0 0.2 0.2 {}
