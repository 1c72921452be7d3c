v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer, complementary inputs summed at DUMMY} -220 -440 0 0 0.3 0.3 {}
T {Operating point at tt, code 16, OUT held at 0.350 V, CP_EN low} -220 -390 0 0 0.2 0.2 {}
T {I(MTN) 11.5 uA} 200 90 0 0 0.2 0.2 {}
T {TN 0.079 V} 200 -35 0 0 0.2 0.2 {}
T {LN 0.404 V} 90 -135 0 0 0.2 0.2 {}
T {I(MTP) 11.3 uA} 665 -245 0 0 0.2 0.2 {}
T {TP 0.654 V} 630 -150 0 0 0.2 0.2 {}
T {LP 0.279 V} 730 -25 0 0 0.2 0.2 {}
T {DUMMY 0.3497 V} 410 -110 0 0 0.2 0.2 {}
N 0 -260 80 -260 {}
N 80 -260 280 -260 {}
N 280 -260 620 -260 {}
N 0 230 180 230 {}
N 180 230 340 230 {}
N 340 230 520 230 {}
N 520 230 720 230 {}
N 80 -260 80 -230 {}
N 80 -200 80 -230 {}
N 280 -260 280 -230 {}
N 280 -200 280 -230 {}
N 120 -200 180 -200 {}
N 180 -200 240 -200 {}
N 180 -200 180 -140 {}
N 80 -140 180 -140 {}
N 80 -170 80 -140 {}
N 80 -140 80 -100 {}
N 280 -170 280 -130 {}
N 280 -130 280 -100 {}
N 280 -130 400 -130 {}
N 80 -40 80 -10 {}
N 280 -40 280 -10 {}
N 80 -10 180 -10 {}
N 180 -10 280 -10 {}
N 180 -10 180 20 {}
N 180 50 180 80 {}
N 180 80 180 230 {}
N 20 50 140 50 {}
N 400 -130 400 -70 {}
N 400 -70 400 -10 {}
N 400 -10 400 110 {}
N 400 110 400 170 {}
N 320 -70 400 -70 {}
N 400 -70 480 -70 {}
N 520 -100 520 -130 {}
N 720 -100 720 -130 {}
N 520 -130 620 -130 {}
N 620 -130 720 -130 {}
N 620 -130 620 -170 {}
N 620 -200 620 -230 {}
N 620 -230 620 -260 {}
N 660 -200 1000 -200 {}
N 520 -40 520 -10 {}
N 520 -10 520 20 {}
N 400 -10 520 -10 {}
N 520 50 520 80 {}
N 520 80 520 230 {}
N 720 50 720 80 {}
N 720 80 720 230 {}
N 560 50 620 50 {}
N 620 50 680 50 {}
N 620 50 620 -10 {}
N 620 -10 720 -10 {}
N 720 -40 720 -10 {}
N 720 -10 720 20 {}
N 340 110 400 110 {}
N 340 170 340 230 {}
N -220 -70 -150 -70 {}
N -150 -70 40 -70 {}
N -150 -70 -150 280 {}
N -150 280 960 280 {}
N 960 280 960 -70 {}
N 960 -70 760 -70 {}
C {devices/iopin.sym} 0 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 230 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -220 -70 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} 400 170 0 0 {name=p4 lab=DUMMY}
C {devices/ipin.sym} 20 50 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} 1000 -200 0 1 {name=p6 lab=PBIAS}
C {asap7/nfet.sym} 160 50 0 0 {name=MTN model=nmos_lvt nfin=8 l=100n}
T {tail near 1.2 Icp} 135 60 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 60 -70 0 0 {name=MIN1 model=nmos_slvt nfin=4 l=100n}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {slvt for low input range, 100n L for offset} 35 -60 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 300 -70 0 1 {name=MIN2 model=nmos_slvt nfin=4 l=100n}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same as MIN1} 325 -55 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 -200 2 0 {name=MLN1 model=pmos_lvt nfin=8 l=60n}
T {mirror load, 8 fins: low VSG for headroom} 75 -190 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 260 -200 2 1 {name=MLN2 model=pmos_lvt nfin=8 l=60n}
T {same as MLN1} 285 -190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 640 -200 2 0 {name=MTP model=pmos_lvt nfin=8 l=60n}
T {tail near 1.2 Icp} 665 -190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 740 -70 2 0 {name=MIP1 model=pmos_slvt nfin=4 l=100n}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {slvt for high input range, 100n L for offset} 765 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 -70 2 1 {name=MIP2 model=pmos_slvt nfin=4 l=100n}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same as MIP1} 525 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 50 0 0 {name=MLP1 model=nmos_lvt nfin=8 l=60n}
T {mirror load, 8 fins: low VSG for headroom} 725 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 540 50 0 1 {name=MLP2 model=nmos_lvt nfin=8 l=60n}
T {same as MLP1} 515 60 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 180 5 3 0 {name=l1 sig_type=std_logic lab=TN}
C {devices/lab_wire.sym} 620 -150 3 0 {name=l21 sig_type=std_logic lab=TP}
C {devices/lab_wire.sym} 80 -120 3 0 {name=l5 sig_type=std_logic lab=LN}
C {devices/lab_wire.sym} 720 5 3 0 {name=l25 sig_type=std_logic lab=LP}
C {devices/capa.sym} 340 140 0 0 {name=CDUM value=\{1p*cfac\}}
T {holds DUMMY through the 500 MHz steering} 310 130 0 1 0.2 0.2 {}
