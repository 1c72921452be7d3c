v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=CKI}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=MODI}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=P}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=EXT}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=RST}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=CKO}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=MODO}
C {asap7/pfet.sym} 200 0 0 0 {name=MPAQ model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=a_2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 0 0 0 {name=MPAR model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=a_3}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=a_2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=MPAM model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=a_3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 1180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=MPAP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=a_3}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {series pull-up, 2 fins for 5 GHz} 1680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=MPAC model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MNAQ model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {single pull-down, 1 fin} 2680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 0 0 0 {name=MNAR model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l25 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {single pull-down, 1 fin} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MNAM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l29 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l30 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l31 sig_type=std_logic lab=a_4}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {stacked pair, 1 fin} 3680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 250 0 0 {name=MNAP model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l33 sig_type=std_logic lab=a_4}
C {devices/lab_pin.sym} 180 250 0 0 {name=l34 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 220 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {stacked pair, 1 fin} 180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 250 0 0 {name=MPA2 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 220 0 0 {name=l37 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 680 250 0 0 {name=l38 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 720 280 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 250 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {TSPC at 5 GHz, 2 fins} 680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 250 0 0 {name=MNA2 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=a_x}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 sig_type=std_logic lab=a_f2}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 1180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 250 0 0 {name=MNA2C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l45 sig_type=std_logic lab=a_f2}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l46 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 1680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 250 0 0 {name=MPA3 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l49 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l50 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {TSPC at 5 GHz, 2 fins} 2180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 250 0 0 {name=MNA3 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l53 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l54 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l55 sig_type=std_logic lab=a_f3}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 2680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 250 0 0 {name=MNA3C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l57 sig_type=std_logic lab=a_f3}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l58 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {TSPC at 5 GHz, 2 fins} 3180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 250 0 0 {name=MPQB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l61 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l62 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {restores the dynamic node} 3680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 500 0 0 {name=MNQB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 180 500 0 0 {name=l66 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 220 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {restores the dynamic node} 180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 500 0 0 {name=MPQ model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 470 0 0 {name=l69 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 680 500 0 0 {name=l70 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 720 530 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {drives the next cell's clock} 680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 500 0 0 {name=MNQ model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 sig_type=std_logic lab=a_qb}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {drives the next cell's clock} 1180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 500 0 0 {name=MPBQ model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l77 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l78 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 1680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 500 0 0 {name=MPBM model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l81 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l82 sig_type=std_logic lab=MODI}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 2180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 500 0 0 {name=MPBE model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l85 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l86 sig_type=std_logic lab=EXT}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l87 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {min size, off the loop path} 2680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 500 0 0 {name=MPBC model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l89 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l90 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l91 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {clock next to the node, no charge sharing} 3180 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 500 0 0 {name=MNBQ model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l93 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l94 sig_type=std_logic lab=CKO}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l95 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {min size} 3680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 750 0 0 {name=MNBM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 720 0 0 {name=l97 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 180 750 0 0 {name=l98 sig_type=std_logic lab=MODI}
C {devices/lab_pin.sym} 220 780 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 750 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {min size} 180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 750 0 0 {name=MNBE model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 720 0 0 {name=l101 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 680 750 0 0 {name=l102 sig_type=std_logic lab=EXT}
C {devices/lab_pin.sym} 720 780 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 750 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {min size} 680 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 750 0 0 {name=MPB2 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l105 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l106 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {TSPC, 1 fin, light load} 1180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 750 0 0 {name=MNB2 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l109 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l110 sig_type=std_logic lab=b_x}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l111 sig_type=std_logic lab=b_f2}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 1680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 750 0 0 {name=MNB2C model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l113 sig_type=std_logic lab=b_f2}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l114 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 2180 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 750 0 0 {name=MPB3 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l117 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l118 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {TSPC, 1 fin, light load} 2680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 750 0 0 {name=MNB3 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l121 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l122 sig_type=std_logic lab=b_y}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l123 sig_type=std_logic lab=b_f3}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 3180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 750 0 0 {name=MNB3C model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 720 0 0 {name=l125 sig_type=std_logic lab=b_f3}
C {devices/lab_pin.sym} 3680 750 0 0 {name=l126 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 3720 780 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 750 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {TSPC, 1 fin, light load} 3680 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1000 0 0 {name=MPM model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 970 0 0 {name=l129 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l130 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {drives 4 gates} 180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1000 0 0 {name=MNM model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 970 0 0 {name=l133 sig_type=std_logic lab=MODO}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l134 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {drives 4 gates} 680 1045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1000 0 0 {name=MPKA model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 sig_type=std_logic lab=a_y}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=a_q}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {keeper, weak: 4x min L} 1180 1045 0 0 0.2 0.2 {}
