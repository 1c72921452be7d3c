v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_out: toggle, program bits, half-cycle stage, V driver, FB_MON /8} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -280 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -200 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -300 -160 0 0 {name=p4 lab=MOD}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=DIV_N_4}
C {devices/ipin.sym} -300 -80 0 0 {name=p6 lab=DIV_N_3}
C {devices/ipin.sym} -300 -40 0 0 {name=p7 lab=DIV_N_2}
C {devices/ipin.sym} -300 0 0 0 {name=p8 lab=DIV_N_1}
C {devices/ipin.sym} -300 40 0 0 {name=p9 lab=DIV_N_0}
C {devices/ipin.sym} -200 300 0 0 {name=p10 lab=RSTB}
C {devices/opin.sym} 660 840 0 0 {name=p11 lab=P0}
C {devices/opin.sym} 1460 840 0 0 {name=p12 lab=P1}
C {devices/opin.sym} 1840 620 0 0 {name=p13 lab=EXTB}
C {devices/opin.sym} 120 300 0 0 {name=p14 lab=RST0}
C {devices/opin.sym} 1880 1300 0 0 {name=p15 lab=V}
C {devices/opin.sym} 3400 2000 0 0 {name=p16 lab=FB_MON}
T {toggle T, one period of MOD per V period} 200 -200 0 0 0.25 0.25 {}
C {gates/inv.sym} 0 0 0 0 {name=xmodb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=MOD}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {complement for the toggle} -30 40 0 0 0.15 0.15 {}
N 40 0 120 0 {}
C {devices/lab_wire.sym} 80 0 0 0 {name=l4 sig_type=std_logic lab=modb}
C {gates/inv.sym} 0 300 0 0 {name=xrst nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {static control, min size} -30 340 0 0 0.15 0.15 {}
N -200 300 -40 300 {}
N 40 300 120 300 {}
C {gates/tgate.sym} 300 0 0 0 {name=xtm nfn=1 nfp=1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 240 20 0 0 {name=l8 sig_type=std_logic lab=MOD}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {static, toggles at fref} 310 66 0 0 0.15 0.15 {}
N 360 0 390 0 {}
N 390 0 420 0 {}
C {devices/lab_wire.sym} 375 0 0 0 {name=l11 sig_type=std_logic lab=t_a}
C {gates/inv.sym} 460 0 0 0 {name=xta nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {static, toggles at fref} 430 40 0 0 0.15 0.15 {}
N 500 0 530 0 {}
N 530 0 530 120 {}
N 530 0 530 -20 {}
N 530 -20 600 -20 {}
C {devices/lab_wire.sym} 515 0 0 0 {name=l14 sig_type=std_logic lab=t_ab}
C {gates/inv.sym} 460 120 0 1 {name=xtka nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 460 90 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {keeper, min size} 430 160 0 0 0.15 0.15 {}
N 530 120 500 120 {}
N 420 120 220 120 {}
N 220 120 220 140 {}
N 220 140 240 140 {}
C {devices/lab_wire.sym} 320 120 0 0 {name=l17 sig_type=std_logic lab=t_ka}
C {gates/tgate.sym} 300 160 0 0 {name=xtga nfn=1 nfp=1}
C {devices/lab_pin.sym} 240 160 0 0 {name=l18 sig_type=std_logic lab=MOD}
C {devices/lab_pin.sym} 240 180 0 0 {name=l19 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 300 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 220 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 310 226 0 0 0.15 0.15 {}
N 360 160 390 160 {}
N 390 160 390 0 {}
C {gates/tgate.sym} 660 0 0 0 {name=xts nfn=1 nfp=1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l22 sig_type=std_logic lab=MOD}
C {devices/lab_pin.sym} 600 20 0 0 {name=l23 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {static, toggles at fref} 670 66 0 0 0.15 0.15 {}
N 720 0 750 0 {}
N 750 0 780 0 {}
C {devices/lab_wire.sym} 735 0 0 0 {name=l26 sig_type=std_logic lab=t_s}
C {gates/inv.sym} 820 0 0 0 {name=xtq nfn=2 nfp=2 l=20n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {2 fins, T reaches P0 before cell0 reads it} 790 40 0 0 0.15 0.15 {}
N 860 0 890 0 {}
N 890 0 890 120 {}
N 890 0 960 0 {}
C {devices/lab_wire.sym} 925 0 0 0 {name=l29 sig_type=std_logic lab=t}
C {gates/inv.sym} 820 120 0 1 {name=xtks nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 820 90 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 150 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {keeper, min size} 790 160 0 0 0.15 0.15 {}
N 890 120 860 120 {}
N 780 120 580 120 {}
N 580 120 580 140 {}
N 580 140 600 140 {}
C {devices/lab_wire.sym} 680 120 0 0 {name=l32 sig_type=std_logic lab=t_ks}
C {gates/tgate.sym} 660 160 0 0 {name=xtgs nfn=1 nfp=1}
C {devices/lab_pin.sym} 600 160 0 0 {name=l33 sig_type=std_logic lab=modb}
C {devices/lab_pin.sym} 600 180 0 0 {name=l34 sig_type=std_logic lab=MOD}
C {devices/lab_pin.sym} 660 100 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 670 226 0 0 0.15 0.15 {}
N 720 160 750 160 {}
N 750 160 750 0 {}
C {gates/inv.sym} 1000 0 0 0 {name=xtqb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {static, toggles at fref} 970 40 0 0 0.15 0.15 {}
N 1040 0 1070 0 {}
N 1070 0 1070 -100 {}
N 1070 -100 220 -100 {}
N 220 -100 220 -20 {}
N 220 -20 240 -20 {}
C {devices/lab_wire.sym} 640 -100 0 0 {name=l39 sig_type=std_logic lab=tb}
T {program bits: P0, P1 and EXTB for the chain} 0 480 0 0 0.25 0.25 {}
C {gates/nand2.sym} 100 600 0 0 {name=xcb nfn=2 nfp=2}
C {devices/lab_pin.sym} 40 590 0 0 {name=l40 sig_type=std_logic lab=DIV_N_0}
C {devices/lab_pin.sym} 40 610 0 0 {name=l41 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 100 550 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 650 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {2 fins, on the T to P0 path} 110 666 0 0 0.15 0.15 {}
N 160 600 200 600 {}
N 200 600 240 600 {}
N 200 600 200 740 {}
N 200 740 440 740 {}
C {devices/lab_wire.sym} 180 600 0 0 {name=l44 sig_type=std_logic lab=cb}
C {gates/inv.sym} 280 600 0 0 {name=xc nfn=2 nfp=2 l=20n}
C {devices/lab_pin.sym} 280 570 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 630 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {2 fins, on the T to P0 path} 250 640 0 0 0.15 0.15 {}
N 320 600 360 600 {}
N 360 600 360 900 {}
N 360 900 440 900 {}
N 360 600 800 600 {}
N 800 600 800 610 {}
N 800 610 840 610 {}
C {devices/lab_wire.sym} 580 600 0 0 {name=l47 sig_type=std_logic lab=c}
C {gates/inv.sym} 100 860 0 0 {name=xb0b nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 60 860 0 0 {name=l48 sig_type=std_logic lab=DIV_N_1}
C {devices/lab_pin.sym} 100 830 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 890 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {static control, min size} 70 900 0 0 0.15 0.15 {}
N 140 860 220 860 {}
C {devices/lab_wire.sym} 180 860 0 0 {name=l51 sig_type=std_logic lab=b0b}
C {gates/tgate.sym} 500 760 0 0 {name=xp0h nfn=2 nfp=2}
C {devices/lab_pin.sym} 440 760 0 0 {name=l52 sig_type=std_logic lab=DIV_N_1}
C {devices/lab_pin.sym} 440 780 0 0 {name=l53 sig_type=std_logic lab=b0b}
C {devices/lab_pin.sym} 500 700 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 820 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {mux, 2 fins for the P0 race} 510 826 0 0 0.15 0.15 {}
C {gates/tgate.sym} 500 920 0 0 {name=xp0l nfn=2 nfp=2}
C {devices/lab_pin.sym} 440 920 0 0 {name=l56 sig_type=std_logic lab=b0b}
C {devices/lab_pin.sym} 440 940 0 0 {name=l57 sig_type=std_logic lab=DIV_N_1}
C {devices/lab_pin.sym} 500 860 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 980 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {mux, 2 fins for the P0 race} 510 986 0 0 0.15 0.15 {}
N 560 760 600 760 {}
N 600 760 600 840 {}
N 600 840 600 920 {}
N 560 920 600 920 {}
N 600 840 660 840 {}
C {gates/nand2.sym} 900 600 0 0 {name=xeb nfn=1 nfp=1}
C {devices/lab_pin.sym} 840 590 0 0 {name=l60 sig_type=std_logic lab=DIV_N_1}
C {devices/lab_pin.sym} 900 550 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 650 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {static control, min size} 910 666 0 0 0.15 0.15 {}
N 960 600 1000 600 {}
N 1000 600 1040 600 {}
N 1000 600 1000 740 {}
N 1000 740 1240 740 {}
C {devices/lab_wire.sym} 980 600 0 0 {name=l63 sig_type=std_logic lab=eb}
C {gates/inv.sym} 1080 600 0 0 {name=xe nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {static control, min size} 1050 640 0 0 0.15 0.15 {}
N 1120 600 1160 600 {}
N 1160 600 1160 660 {}
N 1160 660 1160 900 {}
N 1160 900 1240 900 {}
N 1160 660 1600 660 {}
N 1600 660 1600 620 {}
N 1600 620 1640 620 {}
C {devices/lab_wire.sym} 1380 660 0 0 {name=l66 sig_type=std_logic lab=e}
C {gates/inv.sym} 900 860 0 0 {name=xb1b nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 860 860 0 0 {name=l67 sig_type=std_logic lab=DIV_N_2}
C {devices/lab_pin.sym} 900 830 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 890 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {static control, min size} 870 900 0 0 0.15 0.15 {}
N 940 860 1020 860 {}
C {devices/lab_wire.sym} 980 860 0 0 {name=l70 sig_type=std_logic lab=b1b}
C {gates/tgate.sym} 1300 760 0 0 {name=xp1h nfn=1 nfp=1}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l71 sig_type=std_logic lab=DIV_N_2}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l72 sig_type=std_logic lab=b1b}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 820 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {mux, min size} 1310 826 0 0 0.15 0.15 {}
C {gates/tgate.sym} 1300 920 0 0 {name=xp1l nfn=1 nfp=1}
C {devices/lab_pin.sym} 1240 920 0 0 {name=l75 sig_type=std_logic lab=b1b}
C {devices/lab_pin.sym} 1240 940 0 0 {name=l76 sig_type=std_logic lab=DIV_N_2}
C {devices/lab_pin.sym} 1300 860 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 980 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {mux, min size} 1310 986 0 0 0.15 0.15 {}
N 1360 760 1400 760 {}
N 1400 760 1400 840 {}
N 1400 840 1400 920 {}
N 1360 920 1400 920 {}
N 1400 840 1460 840 {}
C {gates/aoi21_ctop.sym} 1700 620 0 0 {name=xextb nfn=1 nfp=1}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l79 sig_type=std_logic lab=DIV_N_3}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l80 sig_type=std_logic lab=DIV_N_4}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {static control, min size} 1710 706 0 0 0.15 0.15 {}
N 1760 620 1840 620 {}
T {half-cycle stage: VR on the rise of CK, VF half a cycle later, V = VR | VF} 0 1040 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l83 sig_type=std_logic lab=VDD}
N 60 1100 120 1100 {}
N 120 1100 320 1100 {}
N 320 1100 520 1100 {}
N 520 1100 920 1100 {}
N 920 1100 1220 1100 {}
N 1220 1100 1420 1100 {}
C {devices/lab_pin.sym} 60 1560 0 0 {name=l84 sig_type=std_logic lab=VSS}
N 60 1560 120 1560 {}
N 120 1560 320 1560 {}
N 320 1560 520 1560 {}
N 520 1560 920 1560 {}
N 920 1560 1080 1560 {}
N 1080 1560 1220 1560 {}
N 1220 1560 1420 1560 {}
N 1420 1560 1480 1560 {}
N 1480 1310 1480 1390 {}
C {asap7/nfet.sym} 1460 1420 0 0 {name=MNVFH model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=l545 sig_type=std_logic lab=n0b}
C {devices/lab_pin.sym} 1480 1420 0 1 {name=l546 sig_type=std_logic lab=VSS}
T {holds VF low at even N, min size} 1490 1470 0 0 0.15 0.15 {}
N 1480 1450 1480 1560 {}
C {asap7/pfet.sym} 100 1160 2 1 {name=MPRT model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 80 1160 0 0 {name=l85 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 120 1160 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {min size, fref data} 130 1194 0 0 0.15 0.15 {}
N 120 1100 120 1130 {}
N 120 1190 120 1210 {}
C {asap7/pfet.sym} 100 1240 2 1 {name=MPRX model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l87 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 1240 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {clock next to the node} 130 1274 0 0 0.15 0.15 {}
N 120 1270 120 1290 {}
N 120 1290 120 1310 {}
N 120 1290 240 1290 {}
N 240 1290 240 1300 {}
N 240 1300 280 1300 {}
C {devices/lab_wire.sym} 180 1290 0 0 {name=l89 sig_type=std_logic lab=r_x}
C {asap7/nfet.sym} 100 1340 0 0 {name=MNRT model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l90 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {min size, fref data} 130 1364 0 0 0.15 0.15 {}
N 120 1370 120 1560 {}
C {asap7/pfet.sym} 300 1200 2 1 {name=MPR2 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l92 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {matches the falling-edge flop} 330 1234 0 0 0.15 0.15 {}
N 320 1100 320 1170 {}
N 320 1230 320 1250 {}
N 320 1250 320 1270 {}
C {asap7/nfet.sym} 300 1300 0 0 {name=MNR2 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {matches the falling-edge flop} 330 1324 0 0 0.15 0.15 {}
N 320 1330 320 1350 {}
C {asap7/nfet.sym} 300 1380 0 0 {name=MNR2C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 280 1380 0 0 {name=l95 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {matches the falling-edge flop} 330 1404 0 0 0.15 0.15 {}
N 320 1410 320 1560 {}
N 320 1250 440 1250 {}
N 440 1200 440 1250 {}
N 440 1250 440 1300 {}
N 440 1200 480 1200 {}
N 440 1300 480 1300 {}
C {devices/lab_wire.sym} 380 1250 0 0 {name=l97 sig_type=std_logic lab=r_y}
C {asap7/pfet.sym} 500 1200 2 1 {name=MPR3 model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {matches the falling-edge flop} 530 1234 0 0 0.15 0.15 {}
N 520 1100 520 1170 {}
N 520 1230 520 1250 {}
N 520 1250 520 1270 {}
C {asap7/nfet.sym} 500 1300 0 0 {name=MNR3 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {matches the falling-edge flop} 530 1324 0 0 0.15 0.15 {}
N 520 1330 520 1350 {}
C {asap7/nfet.sym} 500 1380 0 0 {name=MNR3C model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 480 1380 0 0 {name=l100 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {matches the falling-edge flop} 530 1404 0 0 0.15 0.15 {}
N 520 1410 520 1560 {}
N 520 1250 600 1250 {}
N 600 1250 640 1250 {}
N 600 1250 600 1120 {}
N 600 1120 1520 1120 {}
N 1520 1120 1520 1290 {}
N 1520 1290 1540 1290 {}
C {devices/lab_wire.sym} 560 1250 0 0 {name=l102 sig_type=std_logic lab=vr}
C {gates/inv.sym} 680 1250 0 0 {name=xvrb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 680 1220 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {min size} 650 1290 0 0 0.15 0.15 {}
N 720 1250 800 1250 {}
N 800 1240 800 1250 {}
N 800 1250 800 1440 {}
N 800 1240 880 1240 {}
N 800 1440 880 1440 {}
C {devices/lab_wire.sym} 760 1250 0 0 {name=l105 sig_type=std_logic lab=vrb}
C {gates/inv.sym} 680 1420 0 0 {name=xn0b nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 640 1420 0 0 {name=l106 sig_type=std_logic lab=DIV_N_0}
C {devices/lab_pin.sym} 680 1390 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {static control, min size} 650 1460 0 0 0.15 0.15 {}
N 720 1420 840 1420 {}
N 840 1160 840 1420 {}
N 840 1420 840 1500 {}
N 840 1160 880 1160 {}
N 840 1500 1040 1500 {}
C {devices/lab_wire.sym} 770 1420 0 0 {name=l109 sig_type=std_logic lab=n0b}
C {asap7/pfet.sym} 900 1160 2 1 {name=MPFB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 1160 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {min size, fref data} 930 1194 0 0 0.15 0.15 {}
N 920 1100 920 1130 {}
N 920 1190 920 1210 {}
C {asap7/pfet.sym} 900 1240 2 1 {name=MPFA model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {min size, fref data} 930 1274 0 0 0.15 0.15 {}
N 920 1270 920 1290 {}
N 920 1290 920 1310 {}
N 920 1290 1120 1290 {}
N 1120 1290 1120 1240 {}
N 1120 1240 1180 1240 {}
C {devices/lab_wire.sym} 1020 1290 0 0 {name=l112 sig_type=std_logic lab=f_x}
C {asap7/nfet.sym} 900 1340 0 0 {name=MNFC model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l113 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 920 1340 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {clock next to the node} 930 1364 0 0 0.15 0.15 {}
N 920 1370 920 1390 {}
N 920 1390 920 1410 {}
N 920 1390 1080 1390 {}
N 1080 1390 1080 1470 {}
C {asap7/nfet.sym} 900 1440 0 0 {name=MNFA model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {min size, fref data} 930 1464 0 0 0.15 0.15 {}
N 920 1470 920 1560 {}
C {asap7/nfet.sym} 1060 1500 0 0 {name=MNFB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1080 1500 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {min size, fref data} 1090 1524 0 0 0.15 0.15 {}
N 1080 1530 1080 1560 {}
C {asap7/pfet.sym} 1200 1160 2 1 {name=MPFYC model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l117 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 1160 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {falling-edge TSPC, matches VR} 1230 1194 0 0 0.15 0.15 {}
N 1220 1100 1220 1130 {}
N 1220 1190 1220 1210 {}
C {asap7/pfet.sym} 1200 1240 2 1 {name=MPFY model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 1240 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {falling-edge TSPC, matches VR} 1230 1274 0 0 0.15 0.15 {}
N 1220 1270 1220 1290 {}
N 1220 1290 1220 1310 {}
C {asap7/nfet.sym} 1200 1340 0 0 {name=MNFY model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l120 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1220 1340 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {falling-edge TSPC, matches VR} 1230 1364 0 0 0.15 0.15 {}
N 1220 1370 1220 1560 {}
N 1220 1290 1340 1290 {}
N 1340 1240 1340 1290 {}
N 1340 1290 1340 1340 {}
N 1340 1240 1380 1240 {}
N 1340 1340 1380 1340 {}
C {devices/lab_wire.sym} 1280 1290 0 0 {name=l122 sig_type=std_logic lab=f_y}
C {asap7/pfet.sym} 1400 1160 2 1 {name=MPFQC model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l123 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1420 1160 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {falling-edge TSPC, matches VR} 1430 1194 0 0 0.15 0.15 {}
N 1420 1100 1420 1130 {}
N 1420 1190 1420 1210 {}
C {asap7/pfet.sym} 1400 1240 2 1 {name=MPFQ model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {falling-edge TSPC, matches VR} 1430 1274 0 0 0.15 0.15 {}
N 1420 1270 1420 1290 {}
N 1420 1290 1420 1310 {}
C {asap7/nfet.sym} 1400 1340 0 0 {name=MNFQ model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1420 1340 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {falling-edge TSPC, matches VR} 1430 1364 0 0 0.15 0.15 {}
N 1420 1370 1420 1560 {}
N 1420 1290 1480 1290 {}
N 1480 1290 1480 1310 {}
N 1480 1310 1540 1310 {}
C {devices/lab_wire.sym} 1450 1290 0 0 {name=l127 sig_type=std_logic lab=vf}
C {gates/nor2.sym} 1600 1300 0 0 {name=xvpre nfn=2 nfp=2}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {2 fins up and down, evens out V's rise and fall with VF held} 1610 1366 0 0 0.15 0.15 {}
N 1660 1300 1720 1300 {}
C {devices/lab_wire.sym} 1690 1300 0 0 {name=l130 sig_type=std_logic lab=vpre}
C {gates/inv.sym} 1760 1300 0 0 {name=xv nfn=4 nfp=4 l=20n}
C {devices/lab_pin.sym} 1760 1270 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1330 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {matches ref_buffer last stage} 1730 1220 0 0 0.15 0.15 {}
N 1800 1300 1880 1300 {}
T {feedback monitor: three toggles, FB_MON = V / 8} 200 1700 0 0 0.25 0.25 {}
C {gates/tgate.sym} 300 1900 0 0 {name=xf1m nfn=1 nfp=1}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l133 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 240 1920 0 0 {name=l134 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1960 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 310 1966 0 0 0.15 0.15 {}
N 360 1900 390 1900 {}
N 390 1900 420 1900 {}
C {devices/lab_wire.sym} 375 1900 0 0 {name=l137 sig_type=std_logic lab=f1_a}
C {gates/inv.sym} 460 1900 0 0 {name=xf1a nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 460 1870 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 1930 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 430 1940 0 0 0.15 0.15 {}
N 500 1900 530 1900 {}
N 530 1900 530 2020 {}
N 530 1900 530 1880 {}
N 530 1880 600 1880 {}
C {devices/lab_wire.sym} 515 1900 0 0 {name=l140 sig_type=std_logic lab=f1_ab}
C {gates/inv.sym} 460 2020 0 1 {name=xf1ka nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 460 1990 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 2050 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {keeper, min size} 430 2060 0 0 0.15 0.15 {}
N 530 2020 500 2020 {}
N 420 2020 220 2020 {}
N 220 2020 220 2040 {}
N 220 2040 240 2040 {}
C {devices/lab_wire.sym} 320 2020 0 0 {name=l143 sig_type=std_logic lab=f1_ka}
C {gates/tgate.sym} 300 2060 0 0 {name=xf1ga nfn=1 nfp=1}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l144 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l145 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 2120 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 310 2126 0 0 0.15 0.15 {}
N 360 2060 390 2060 {}
N 390 2060 390 1900 {}
C {gates/tgate.sym} 660 1900 0 0 {name=xf1s nfn=1 nfp=1}
C {devices/lab_pin.sym} 600 1900 0 0 {name=l148 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 600 1920 0 0 {name=l149 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 660 1840 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1960 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 670 1966 0 0 0.15 0.15 {}
N 720 1900 750 1900 {}
N 750 1900 780 1900 {}
C {devices/lab_wire.sym} 735 1900 0 0 {name=l152 sig_type=std_logic lab=f1_s}
C {gates/inv.sym} 820 1900 0 0 {name=xf1q nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 790 1940 0 0 0.15 0.15 {}
N 860 1900 890 1900 {}
N 890 1900 890 2020 {}
N 890 1900 960 1900 {}
C {devices/lab_wire.sym} 925 1900 0 0 {name=l155 sig_type=std_logic lab=f1}
C {gates/inv.sym} 820 2020 0 1 {name=xf1ks nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 820 1990 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2050 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {keeper, min size} 790 2060 0 0 0.15 0.15 {}
N 890 2020 860 2020 {}
N 780 2020 580 2020 {}
N 580 2020 580 2040 {}
N 580 2040 600 2040 {}
C {devices/lab_wire.sym} 680 2020 0 0 {name=l158 sig_type=std_logic lab=f1_ks}
C {gates/tgate.sym} 660 2060 0 0 {name=xf1gs nfn=1 nfp=1}
C {devices/lab_pin.sym} 600 2060 0 0 {name=l159 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 600 2080 0 0 {name=l160 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 2120 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 670 2126 0 0 0.15 0.15 {}
N 720 2060 750 2060 {}
N 750 2060 750 1900 {}
C {gates/inv.sym} 1000 1900 0 0 {name=xf1qb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 970 1940 0 0 0.15 0.15 {}
N 1040 1900 1070 1900 {}
N 1070 1900 1070 1800 {}
N 1070 1800 220 1800 {}
N 220 1800 220 1880 {}
N 220 1880 240 1880 {}
C {devices/lab_wire.sym} 640 1800 0 0 {name=l165 sig_type=std_logic lab=f1b}
C {gates/tgate.sym} 1400 1900 0 0 {name=xf2m nfn=1 nfp=1}
C {devices/lab_pin.sym} 1340 1900 0 0 {name=l166 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 1340 1920 0 0 {name=l167 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1400 1840 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 1960 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 1410 1966 0 0 0.15 0.15 {}
N 1460 1900 1490 1900 {}
N 1490 1900 1520 1900 {}
C {devices/lab_wire.sym} 1475 1900 0 0 {name=l170 sig_type=std_logic lab=f2_a}
C {gates/inv.sym} 1560 1900 0 0 {name=xf2a nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1560 1870 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 1930 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 1530 1940 0 0 0.15 0.15 {}
N 1600 1900 1630 1900 {}
N 1630 1900 1630 2020 {}
N 1630 1900 1630 1880 {}
N 1630 1880 1700 1880 {}
C {devices/lab_wire.sym} 1615 1900 0 0 {name=l173 sig_type=std_logic lab=f2_ab}
C {gates/inv.sym} 1560 2020 0 1 {name=xf2ka nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1560 1990 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 2050 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {keeper, min size} 1530 2060 0 0 0.15 0.15 {}
N 1630 2020 1600 2020 {}
N 1520 2020 1320 2020 {}
N 1320 2020 1320 2040 {}
N 1320 2040 1340 2040 {}
C {devices/lab_wire.sym} 1420 2020 0 0 {name=l176 sig_type=std_logic lab=f2_ka}
C {gates/tgate.sym} 1400 2060 0 0 {name=xf2ga nfn=1 nfp=1}
C {devices/lab_pin.sym} 1340 2060 0 0 {name=l177 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=l178 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 1400 2000 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 2120 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 1410 2126 0 0 0.15 0.15 {}
N 1460 2060 1490 2060 {}
N 1490 2060 1490 1900 {}
C {gates/tgate.sym} 1760 1900 0 0 {name=xf2s nfn=1 nfp=1}
C {devices/lab_pin.sym} 1700 1900 0 0 {name=l181 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1700 1920 0 0 {name=l182 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 1760 1840 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 1960 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 1770 1966 0 0 0.15 0.15 {}
N 1820 1900 1850 1900 {}
N 1850 1900 1880 1900 {}
C {devices/lab_wire.sym} 1835 1900 0 0 {name=l185 sig_type=std_logic lab=f2_s}
C {gates/inv.sym} 1920 1900 0 0 {name=xf2q nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1920 1870 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1930 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 1890 1940 0 0 0.15 0.15 {}
N 1960 1900 1990 1900 {}
N 1990 1900 1990 2020 {}
N 1990 1900 2060 1900 {}
C {devices/lab_wire.sym} 2025 1900 0 0 {name=l188 sig_type=std_logic lab=f2}
C {gates/inv.sym} 1920 2020 0 1 {name=xf2ks nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 1920 1990 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 2050 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {keeper, min size} 1890 2060 0 0 0.15 0.15 {}
N 1990 2020 1960 2020 {}
N 1880 2020 1680 2020 {}
N 1680 2020 1680 2040 {}
N 1680 2040 1700 2040 {}
C {devices/lab_wire.sym} 1780 2020 0 0 {name=l191 sig_type=std_logic lab=f2_ks}
C {gates/tgate.sym} 1760 2060 0 0 {name=xf2gs nfn=1 nfp=1}
C {devices/lab_pin.sym} 1700 2060 0 0 {name=l192 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 1700 2080 0 0 {name=l193 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1760 2000 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 2120 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 1770 2126 0 0 0.15 0.15 {}
N 1820 2060 1850 2060 {}
N 1850 2060 1850 1900 {}
C {gates/inv.sym} 2100 1900 0 0 {name=xf2qb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 2100 1870 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 1930 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 2070 1940 0 0 0.15 0.15 {}
N 2140 1900 2170 1900 {}
N 2170 1900 2170 1800 {}
N 2170 1800 1320 1800 {}
N 1320 1800 1320 1880 {}
N 1320 1880 1340 1880 {}
C {devices/lab_wire.sym} 1740 1800 0 0 {name=l198 sig_type=std_logic lab=f2b}
C {gates/tgate.sym} 2500 1900 0 0 {name=xf3m nfn=1 nfp=1}
C {devices/lab_pin.sym} 2440 1900 0 0 {name=l199 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 2440 1920 0 0 {name=l200 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2500 1840 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 1960 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 2510 1966 0 0 0.15 0.15 {}
N 2560 1900 2590 1900 {}
N 2590 1900 2620 1900 {}
C {devices/lab_wire.sym} 2575 1900 0 0 {name=l203 sig_type=std_logic lab=f3_a}
C {gates/inv.sym} 2660 1900 0 0 {name=xf3a nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 2660 1870 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 1930 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 2630 1940 0 0 0.15 0.15 {}
N 2700 1900 2730 1900 {}
N 2730 1900 2730 2020 {}
N 2730 1900 2730 1880 {}
N 2730 1880 2800 1880 {}
C {devices/lab_wire.sym} 2715 1900 0 0 {name=l206 sig_type=std_logic lab=f3_ab}
C {gates/inv.sym} 2660 2020 0 1 {name=xf3ka nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 2660 1990 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 2050 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {keeper, min size} 2630 2060 0 0 0.15 0.15 {}
N 2730 2020 2700 2020 {}
N 2620 2020 2420 2020 {}
N 2420 2020 2420 2040 {}
N 2420 2040 2440 2040 {}
C {devices/lab_wire.sym} 2520 2020 0 0 {name=l209 sig_type=std_logic lab=f3_ka}
C {gates/tgate.sym} 2500 2060 0 0 {name=xf3ga nfn=1 nfp=1}
C {devices/lab_pin.sym} 2440 2060 0 0 {name=l210 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2440 2080 0 0 {name=l211 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 2120 0 0 {name=l213 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 2510 2126 0 0 0.15 0.15 {}
N 2560 2060 2590 2060 {}
N 2590 2060 2590 1900 {}
C {gates/tgate.sym} 2860 1900 0 0 {name=xf3s nfn=1 nfp=1}
C {devices/lab_pin.sym} 2800 1900 0 0 {name=l214 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2800 1920 0 0 {name=l215 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 2860 1840 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 1960 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 2870 1966 0 0 0.15 0.15 {}
N 2920 1900 2950 1900 {}
N 2950 1900 2980 1900 {}
C {devices/lab_wire.sym} 2935 1900 0 0 {name=l218 sig_type=std_logic lab=f3_s}
C {gates/inv.sym} 3020 1900 0 0 {name=xf3q nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 3020 1870 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 1930 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 2990 1940 0 0 0.15 0.15 {}
N 3060 1900 3090 1900 {}
N 3090 1900 3090 2020 {}
N 3090 1900 3160 1900 {}
C {devices/lab_wire.sym} 3125 1900 0 0 {name=l221 sig_type=std_logic lab=FB_MON}
C {gates/inv.sym} 3020 2020 0 1 {name=xf3ks nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 3020 1990 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 2050 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {keeper, min size} 2990 2060 0 0 0.15 0.15 {}
N 3090 2020 3060 2020 {}
N 2980 2020 2780 2020 {}
N 2780 2020 2780 2040 {}
N 2780 2040 2800 2040 {}
C {devices/lab_wire.sym} 2880 2020 0 0 {name=l224 sig_type=std_logic lab=f3_ks}
C {gates/tgate.sym} 2860 2060 0 0 {name=xf3gs nfn=1 nfp=1}
C {devices/lab_pin.sym} 2800 2060 0 0 {name=l225 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 2800 2080 0 0 {name=l226 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2860 2000 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 2120 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {keeper gate, min size} 2870 2126 0 0 0.15 0.15 {}
N 2920 2060 2950 2060 {}
N 2950 2060 2950 1900 {}
C {gates/inv.sym} 3200 1900 0 0 {name=xf3qb nfn=1 nfp=1 l=20n}
C {devices/lab_pin.sym} 3200 1870 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3200 1930 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {static, runs below 1 GHz} 3170 1940 0 0 0.15 0.15 {}
N 3240 1900 3270 1900 {}
N 3270 1900 3270 1800 {}
N 3270 1800 2420 1800 {}
N 2420 1800 2420 1880 {}
N 2420 1880 2440 1880 {}
C {devices/lab_wire.sym} 2840 1800 0 0 {name=l231 sig_type=std_logic lab=f3b}
T {Operating point at tt, N = 16} 2100 -280 0 0 0.2 0.2 {}
T {I(VDD) 5.6 uA with a 5 GHz clock on CK} 2100 -240 0 0 0.2 0.2 {}
T {I(VDD) 39 nA 4 ns after CK stops low} 2100 -210 0 0 0.2 0.2 {}
T {held state: t 0.00 V, tb 0.70 V, t_a 0.70 V, t_s 0.70 V, f1 0.00 V, f2 0.70 V, FB_MON 0.00 V} 2100 -180 0 0 0.2 0.2 {}
T {cb 0.70 V, c 0.00 V, eb 0.70 V, e 0.00 V, P0 0.00 V, P1 0.00 V, EXTB 0.00 V} 2100 -150 0 0 0.2 0.2 {}
T {vr 0.54 V (floating), vrb 0.00 V, f_x 0.14 V (floating), vf 0.00 V, vpre 0.00 V, V 0.70 V} 2100 -120 0 0 0.2 0.2 {}
