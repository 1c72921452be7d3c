v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: 2/3 prescaler cell, TSPC} -200 -560 0 0 0.4 0.4 {}
T {count flip-flop: a_x = !(CKO | RST | MODO & P) while CKI is low, out on CKO} -200 -500 0 0 0.25 0.25 {}
T {modulus flip-flop: b_x = !(CKO & (MODI | EXT)) while CKI is low, out on MODO} -200 170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 120 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=CKI}
C {devices/ipin.sym} -200 260 0 0 {name=p4 lab=MODI}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=P}
C {devices/ipin.sym} -200 340 0 0 {name=p6 lab=EXT}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=RST}
C {devices/opin.sym} 1600 -230 0 0 {name=p8 lab=CKO}
C {devices/opin.sym} 1240 390 0 0 {name=p9 lab=MODO}
N -200 -440 120 -440 {}
N 120 -440 720 -440 {}
N 720 -440 840 -440 {}
N 840 -440 1080 -440 {}
N 1080 -440 1280 -440 {}
N 1280 -440 1480 -440 {}
N -200 120 120 120 {}
N 120 120 320 120 {}
N 320 120 520 120 {}
N 520 120 720 120 {}
N 720 120 1080 120 {}
N 1080 120 1280 120 {}
N 1280 120 1480 120 {}
N -200 -300 -80 -300 {}
N -80 -300 80 -300 {}
N -80 -300 -80 -40 {}
N -80 -40 80 -40 {}
N -200 -220 -40 -220 {}
N -40 -220 80 -220 {}
N -40 -220 -40 40 {}
N -40 40 280 40 {}
C {asap7/pfet.sym} 100 -380 2 1 {name=MPAQ model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l1 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 130 -346 0 0 0.15 0.15 {}
N 120 -440 120 -410 {}
N 120 -350 120 -330 {}
C {asap7/pfet.sym} 100 -300 2 1 {name=MPAR model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 130 -266 0 0 0.15 0.15 {}
N 120 -270 120 -260 {}
N 120 -260 120 -250 {}
N 120 -260 320 -260 {}
N 320 -260 320 -250 {}
C {asap7/pfet.sym} 100 -220 2 1 {name=MPAP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 130 -186 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 -220 2 1 {name=MPAM model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l5 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 330 -186 0 0 0.15 0.15 {}
N 120 -190 120 -180 {}
N 120 -180 120 -170 {}
N 120 -180 320 -180 {}
N 320 -190 320 -180 {}
C {asap7/pfet.sym} 100 -140 2 1 {name=MPAC model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l7 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 130 -106 0 0 0.15 0.15 {}
N 120 -110 120 -90 {}
N 120 -90 120 -70 {}
N 120 -90 320 -90 {}
N 320 -90 520 -90 {}
N 520 -90 600 -90 {}
N 320 -90 320 -70 {}
N 520 -90 520 -70 {}
C {devices/lab_wire.sym} 220 -90 0 0 {name=l9 sig_type=std_logic lab=a_x}
C {asap7/nfet.sym} 100 -40 0 0 {name=MNAR model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {single pull-down, 1 fin} 130 -16 0 0 0.15 0.15 {}
N 120 -10 120 120 {}
C {asap7/nfet.sym} 300 -40 0 0 {name=MNAM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l11 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {stacked pair, 1 fin} 330 -16 0 0 0.15 0.15 {}
N 320 -10 320 10 {}
C {asap7/nfet.sym} 300 40 0 0 {name=MNAP model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {stacked pair, 1 fin} 330 64 0 0 0.15 0.15 {}
N 320 70 320 120 {}
C {asap7/nfet.sym} 500 -40 0 0 {name=MNAQ model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l14 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {single pull-down, 1 fin} 530 -16 0 0 0.15 0.15 {}
N 520 -10 520 120 {}
N 600 -90 600 -200 {}
N 600 -200 680 -200 {}
C {asap7/pfet.sym} 700 -300 2 1 {name=MPA2 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l16 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {TSPC at 5 GHz, 2 fins} 730 -266 0 0 0.15 0.15 {}
N 720 -440 720 -330 {}
N 720 -270 720 -250 {}
N 720 -250 720 -230 {}
C {asap7/nfet.sym} 700 -200 0 0 {name=MNA2 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 730 -176 0 0 0.15 0.15 {}
N 720 -170 720 -150 {}
C {asap7/nfet.sym} 700 -120 0 0 {name=MNA2C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l19 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 730 -96 0 0 0.15 0.15 {}
N 720 -90 720 120 {}
C {asap7/pfet.sym} 860 -300 2 0 {name=MPKA model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {keeper, weak: 4x min L} 870 -266 0 0 0.15 0.15 {}
N 840 -440 840 -330 {}
N 840 -270 840 -250 {}
N 720 -250 840 -250 {}
N 840 -250 1000 -250 {}
C {devices/lab_wire.sym} 920 -250 0 0 {name=l22 sig_type=std_logic lab=a_y}
N 1000 -300 1000 -250 {}
N 1000 -250 1000 -200 {}
N 1000 -300 1040 -300 {}
N 1000 -200 1040 -200 {}
C {asap7/pfet.sym} 1060 -300 2 1 {name=MPA3 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {TSPC at 5 GHz, 2 fins} 1090 -266 0 0 0.15 0.15 {}
N 1080 -440 1080 -330 {}
N 1080 -270 1080 -250 {}
N 1080 -250 1080 -230 {}
C {asap7/nfet.sym} 1060 -200 0 0 {name=MNA3 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 1090 -176 0 0 0.15 0.15 {}
N 1080 -170 1080 -150 {}
C {asap7/nfet.sym} 1060 -120 0 0 {name=MNA3C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l25 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 1090 -96 0 0 0.15 0.15 {}
N 1080 -90 1080 120 {}
N 1080 -250 1140 -250 {}
C {devices/lab_wire.sym} 1110 -250 0 0 {name=l27 sig_type=std_logic lab=a_q}
N 1140 -250 1140 -390 {}
N 1140 -390 900 -390 {}
N 900 -390 900 -300 {}
N 900 -300 880 -300 {}
N 1140 -250 1200 -250 {}
N 1200 -280 1200 -250 {}
N 1200 -250 1200 -180 {}
N 1200 -280 1240 -280 {}
N 1200 -180 1240 -180 {}
C {asap7/pfet.sym} 1260 -280 2 1 {name=MPQB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {restores the dynamic node} 1290 -246 0 0 0.15 0.15 {}
N 1280 -440 1280 -310 {}
N 1280 -250 1280 -230 {}
N 1280 -230 1280 -210 {}
C {asap7/nfet.sym} 1260 -180 0 0 {name=MNQB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {restores the dynamic node} 1290 -156 0 0 0.15 0.15 {}
N 1280 -150 1280 120 {}
N 1280 -230 1400 -230 {}
C {devices/lab_wire.sym} 1340 -230 0 0 {name=l30 sig_type=std_logic lab=a_qb}
N 1400 -280 1400 -230 {}
N 1400 -230 1400 -180 {}
N 1400 -280 1440 -280 {}
N 1400 -180 1440 -180 {}
C {asap7/pfet.sym} 1460 -280 2 1 {name=MPQ model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1480 -280 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {drives the next cell's clock} 1490 -246 0 0 0.15 0.15 {}
N 1480 -440 1480 -310 {}
N 1480 -250 1480 -230 {}
N 1480 -230 1480 -210 {}
C {asap7/nfet.sym} 1460 -180 0 0 {name=MNQ model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1480 -180 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the next cell's clock} 1490 -156 0 0 0.15 0.15 {}
N 1480 -150 1480 120 {}
N 1480 -230 1600 -230 {}
C {devices/lab_pin.sym} 60 200 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 60 200 120 200 {}
N 120 200 320 200 {}
N 320 200 720 200 {}
N 720 200 920 200 {}
N 920 200 1120 200 {}
C {devices/lab_pin.sym} 60 760 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 60 760 120 760 {}
N 120 760 320 760 {}
N 320 760 720 760 {}
N 720 760 920 760 {}
N 920 760 1120 760 {}
N -200 260 -80 260 {}
N -80 260 80 260 {}
N -80 260 -80 620 {}
N -80 620 80 620 {}
N -200 340 -40 340 {}
N -40 340 80 340 {}
N -40 340 -40 680 {}
N -40 680 280 680 {}
C {asap7/pfet.sym} 100 260 2 1 {name=MPBM model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 120 260 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 130 294 0 0 0.15 0.15 {}
N 120 200 120 230 {}
N 120 290 120 310 {}
C {asap7/pfet.sym} 100 340 2 1 {name=MPBE model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 120 340 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 130 374 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 300 340 2 1 {name=MPBQ model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 280 340 0 0 {name=l37 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 320 340 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 330 374 0 0 0.15 0.15 {}
N 320 200 320 310 {}
N 120 370 120 380 {}
N 120 380 120 390 {}
N 120 380 320 380 {}
N 320 370 320 380 {}
C {asap7/pfet.sym} 100 420 2 1 {name=MPBC model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 80 420 0 0 {name=l39 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 120 420 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 130 454 0 0 0.15 0.15 {}
N 120 450 120 470 {}
N 120 470 120 490 {}
N 120 470 600 470 {}
C {devices/lab_wire.sym} 360 470 0 0 {name=l41 sig_type=std_logic lab=b_x}
C {asap7/nfet.sym} 100 520 0 0 {name=MNBQ model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 80 520 0 0 {name=l42 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 120 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {min size} 130 544 0 0 0.15 0.15 {}
N 120 550 120 570 {}
N 120 570 120 590 {}
N 120 570 320 570 {}
N 320 570 320 650 {}
C {asap7/nfet.sym} 100 620 0 0 {name=MNBM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 120 620 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {min size} 130 644 0 0 0.15 0.15 {}
N 120 650 120 760 {}
C {asap7/nfet.sym} 300 680 0 0 {name=MNBE model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 680 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {min size} 330 704 0 0 0.15 0.15 {}
N 320 710 320 760 {}
N 600 470 600 440 {}
N 600 440 680 440 {}
C {asap7/pfet.sym} 700 340 2 1 {name=MPB2 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 680 340 0 0 {name=l46 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 720 340 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {TSPC, 1 fin, light load} 730 374 0 0 0.15 0.15 {}
N 720 200 720 310 {}
N 720 370 720 390 {}
N 720 390 720 410 {}
C {asap7/nfet.sym} 700 440 0 0 {name=MNB2 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 730 464 0 0 0.15 0.15 {}
N 720 470 720 490 {}
C {asap7/nfet.sym} 700 520 0 0 {name=MNB2C model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 680 520 0 0 {name=l49 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 720 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 730 544 0 0 0.15 0.15 {}
N 720 550 720 760 {}
N 720 390 840 390 {}
C {devices/lab_wire.sym} 780 390 0 0 {name=l51 sig_type=std_logic lab=b_y}
N 840 340 840 390 {}
N 840 390 840 440 {}
N 840 340 880 340 {}
N 840 440 880 440 {}
C {asap7/pfet.sym} 900 340 2 1 {name=MPB3 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 340 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {TSPC, 1 fin, light load} 930 374 0 0 0.15 0.15 {}
N 920 200 920 310 {}
N 920 370 920 390 {}
N 920 390 920 410 {}
C {asap7/nfet.sym} 900 440 0 0 {name=MNB3 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 440 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 930 464 0 0 0.15 0.15 {}
N 920 470 920 490 {}
C {asap7/nfet.sym} 900 520 0 0 {name=MNB3C model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 880 520 0 0 {name=l54 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 920 520 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 930 544 0 0 0.15 0.15 {}
N 920 550 920 760 {}
N 920 390 1040 390 {}
C {devices/lab_wire.sym} 980 390 0 0 {name=l56 sig_type=std_logic lab=modb}
N 1040 340 1040 390 {}
N 1040 390 1040 440 {}
N 1040 340 1080 340 {}
N 1040 440 1080 440 {}
C {asap7/pfet.sym} 1100 340 2 1 {name=MPM model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {drives 4 gates} 1130 374 0 0 0.15 0.15 {}
N 1120 200 1120 310 {}
N 1120 370 1120 390 {}
N 1120 390 1120 410 {}
C {asap7/nfet.sym} 1100 440 0 0 {name=MNM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {drives 4 gates} 1130 464 0 0 0.15 0.15 {}
N 1120 470 1120 760 {}
N 1120 390 1240 390 {}
T {Operating point at tt, first cell of the chain at N = 16} 1750 -440 0 0 0.2 0.2 {}
T {I(VDD) 8.8 uA with a 5 GHz clock on CKI} 1750 -400 0 0 0.2 0.2 {}
T {I(VDD) 151 nA 4 ns after CKI stops low} 1750 -370 0 0 0.2 0.2 {}
T {held state: a_x 0.70 V, a_y 0.70 V, a_q 0.00 V, a_qb 0.70 V, CKO 0.00 V} 1750 -340 0 0 0.2 0.2 {}
T {b_x 0.70 V, b_y 0.70 V, modb 0.46 V (floating), MODO 0.00 V} 1750 -310 0 0 0.2 0.2 {}
