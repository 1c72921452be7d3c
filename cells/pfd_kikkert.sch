v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kikkert XOR-type detector from the rebuilt flow table, FGH = 011 (state 5) in reset} -100 -560 0 0 0.4 0.4 {}
T {Each term gate gives the complement of one product (fa = !(H&R&V)), and the sum gate after it ORs them.} -100 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=R}
C {devices/ipin.sym} 0 250 0 0 {name=p4 lab=V}
C {devices/ipin.sym} 0 500 0 0 {name=p5 lab=RSTB}
C {devices/opin.sym} 2600 1300 0 0 {name=p6 lab=PD}
C {devices/opin.sym} 2600 1500 0 0 {name=p7 lab=PDB}
C {devices/opin.sym} 2600 2475 0 0 {name=p8 lab=LOCK}

T {Literals} 100 -150 0 0 0.3 0.3 {}
C {gates/inv.sym} 200 0 0 0 {name=xrb nfn=2 nfp=2 l=20n}
T {literal inverter, fanout 6} 150 45 0 0 0.2 0.2 {}
N 0 0 160 0 {}
N 240 0 340 0 {}
C {devices/lab_pin.sym} 340 0 0 1 {name=l1 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {gates/inv.sym} 200 250 0 0 {name=xvb nfn=3 nfp=2 l=20n}
T {literal inverter, fanout 6, fast fall for H} 150 295 0 0 0.2 0.2 {}
N 0 250 160 250 {}
N 240 250 340 250 {}
C {devices/lab_pin.sym} 340 250 0 1 {name=l4 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 220 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 280 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {gates/inv.sym} 200 400 0 0 {name=xvd nfn=1 nfp=1 l=20n}
T {min size, V for LOCK only, comes after G} 150 445 0 0 0.2 0.2 {}
N 100 400 160 400 {}
N 240 400 340 400 {}
C {devices/lab_pin.sym} 100 400 0 0 {name=l140 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 340 400 0 1 {name=l141 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 200 370 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 430 0 0 {name=l143 sig_type=std_logic lab=VSS}

T {F = H&R&V # F&(!H # V # R), 0 in reset} 420 -300 0 0 0.3 0.3 {}
C {gates/nand3.sym} 800 -100 0 0 {name=xfa nfn=3 nfp=2}
T {fa = !(H&R&V)} 450 -110 0 0 0.25 0.25 {}
T {3-stack term, 3 fins} 740 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l7 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l8 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l9 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {gates/oai31.sym} 800 150 0 0 {name=xfc nfn=2 nfp=2}
T {fc = !(F&(!H # V # R))} 420 140 0 0 0.25 0.25 {}
T {feedback term, min size} 740 235 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 120 0 0 {name=l12 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 740 140 0 0 {name=l13 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 740 160 0 0 {name=l14 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 180 0 0 {name=l15 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 800 80 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {gates/inv.sym} 1000 300 0 0 {name=xrst nfn=1 nfp=1 l=20n}
T {reset only, not timed} 950 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 300 0 0 {name=l18 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {gates/aoi21.sym} 1300 0 0 0 {name=xf nfn=2 nfp=3}
T {F = !fa # !fc, with RST} 1200 -150 0 0 0.25 0.25 {}
T {AOI21 with reset, 2-stack pull-up} 1240 75 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 860 -100 1100 -100 {}
N 1100 -100 1100 -20 {}
N 1100 -20 1240 -20 {}
C {devices/lab_wire.sym} 960 -100 0 0 {name=l23 sig_type=std_logic lab=fa}
N 860 150 1140 150 {}
N 1140 150 1140 0 {}
N 1140 0 1240 0 {}
C {devices/lab_wire.sym} 960 150 0 0 {name=l24 sig_type=std_logic lab=fc}
N 1040 300 1180 300 {}
N 1180 300 1180 20 {}
N 1180 20 1240 20 {}
C {devices/lab_wire.sym} 1100 300 0 0 {name=l25 sig_type=std_logic lab=RST}
N 1360 0 1560 0 {}
C {devices/lab_wire.sym} 1440 0 0 0 {name=l26 sig_type=std_logic lab=F}
C {gates/inv.sym} 1600 0 0 0 {name=xfb nfn=2 nfp=2 l=20n}
T {literal inverter, fanout 5} 1550 45 0 0 0.2 0.2 {}
N 1640 0 1740 0 {}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l27 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l29 sig_type=std_logic lab=VSS}

T {G = !H&R&!V # G&(!V # R # H), 1 in reset} 420 400 0 0 0.3 0.3 {}
C {gates/nand3.sym} 800 500 0 0 {name=xga nfn=3 nfp=2}
T {ga = !(!H&R&!V)} 450 490 0 0 0.25 0.25 {}
T {3-stack term, 3 fins} 740 575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 480 0 0 {name=l30 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 740 500 0 0 {name=l31 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 520 0 0 {name=l32 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 440 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 560 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {gates/oai31.sym} 800 750 0 0 {name=xgc nfn=2 nfp=2}
T {gc = !(G&(!V # R # H))} 420 740 0 0 0.25 0.25 {}
T {feedback term, min size} 740 835 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 720 0 0 {name=l35 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 740 740 0 0 {name=l36 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 760 0 0 {name=l37 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 740 780 0 0 {name=l38 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 800 680 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 820 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {gates/nand3.sym} 1300 600 0 0 {name=xg nfn=3 nfp=2}
T {G = !ga # !gc # !RSTB} 1200 450 0 0 0.25 0.25 {}
T {NAND3 with reset} 1240 675 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l41 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 860 500 1100 500 {}
N 1100 500 1100 580 {}
N 1100 580 1240 580 {}
C {devices/lab_wire.sym} 960 500 0 0 {name=l44 sig_type=std_logic lab=ga}
N 860 750 1140 750 {}
N 1140 750 1140 600 {}
N 1140 600 1240 600 {}
C {devices/lab_wire.sym} 960 750 0 0 {name=l45 sig_type=std_logic lab=gc}
N 1360 600 1560 600 {}
C {devices/lab_wire.sym} 1440 600 0 0 {name=l46 sig_type=std_logic lab=G}
C {gates/inv.sym} 1600 600 0 0 {name=xgb nfn=2 nfp=2 l=20n}
T {literal inverter, fanout 4} 1550 645 0 0 0.2 0.2 {}
N 1640 600 1740 600 {}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l47 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l49 sig_type=std_logic lab=VSS}

T {H = !R&!V&(H # G # F) # R&V&(!F # !G # H) # !F&G&H&(R # !V) # F&!G&H&(V # !R), 1 in reset} 420 880 0 0 0.3 0.3 {}
C {gates/oai311.sym} 800 1000 0 0 {name=xha nfn=3 nfp=3}
T {ha = !(!R&!V&(H # G # F))} 420 990 0 0 0.25 0.25 {}
T {OAI, 3-stack both ways} 740 1095 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 960 0 0 {name=l50 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 740 980 0 0 {name=l51 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l52 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l53 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l54 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 920 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {gates/oai311.sym} 800 1250 0 0 {name=xhc nfn=3 nfp=3}
T {hc = !(R&V&(!F # !G # H))} 420 1240 0 0 0.25 0.25 {}
T {OAI, 3-stack both ways} 740 1345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1210 0 0 {name=l57 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l58 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l59 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l60 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 1290 0 0 {name=l61 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {gates/oai2111.sym} 800 1500 0 0 {name=xhd nfn=3 nfp=2}
T {hd = !(!F&G&H&(R # !V))} 420 1490 0 0 0.25 0.25 {}
T {4-stack pull-down} 740 1595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1460 0 0 {name=l64 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 1480 0 0 {name=l65 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l66 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 740 1520 0 0 {name=l67 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l68 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1580 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {gates/oai2111.sym} 800 1750 0 0 {name=xhe nfn=3 nfp=2}
T {he = !(F&!G&H&(V # !R))} 420 1740 0 0 0.25 0.25 {}
T {4-stack pull-down} 740 1845 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l71 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l72 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 740 1750 0 0 {name=l73 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l74 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l75 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {gates/nand5.sym} 1300 1375 0 0 {name=xh nfn=8 nfp=2}
T {H = !ha # !hc # !hd # !he # !RSTB} 1200 1190 0 0 0.25 0.25 {}
T {NAND5 with reset, 5-stack, fall sped to match rise} 1240 1470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1415 0 0 {name=l78 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1300 1295 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 1455 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 860 1000 1220 1000 {}
N 1220 1000 1220 1335 {}
N 1220 1335 1240 1335 {}
C {devices/lab_wire.sym} 960 1000 0 0 {name=l81 sig_type=std_logic lab=ha}
N 860 1250 1180 1250 {}
N 1180 1250 1180 1355 {}
N 1180 1355 1240 1355 {}
C {devices/lab_wire.sym} 960 1250 0 0 {name=l82 sig_type=std_logic lab=hc}
N 860 1500 1100 1500 {}
N 1100 1500 1100 1375 {}
N 1100 1375 1240 1375 {}
C {devices/lab_wire.sym} 960 1500 0 0 {name=l83 sig_type=std_logic lab=hd}
N 860 1750 1140 1750 {}
N 1140 1750 1140 1395 {}
N 1140 1395 1240 1395 {}
C {devices/lab_wire.sym} 960 1750 0 0 {name=l84 sig_type=std_logic lab=he}
N 1380 1375 1500 1375 {}
C {devices/lab_wire.sym} 1440 1375 0 0 {name=l85 sig_type=std_logic lab=H}
N 1500 1375 1500 1300 {}
N 1500 1300 1860 1300 {}
N 1500 1375 1500 1480 {}
N 1500 1480 1840 1480 {}
N 1500 1480 1500 1650 {}
N 1500 1650 1560 1650 {}
C {gates/inv.sym} 1600 1650 0 0 {name=xhb nfn=2 nfp=2 l=20n}
T {literal inverter, fanout 2} 1550 1695 0 0 0.2 0.2 {}
N 1640 1650 1740 1650 {}
C {devices/lab_pin.sym} 1740 1650 0 1 {name=l86 sig_type=std_logic lab=HB}
C {devices/lab_pin.sym} 1600 1620 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 1680 0 0 {name=l88 sig_type=std_logic lab=VSS}

T {PD = H, PDB = !H, two stages each} 1840 1150 0 0 0.3 0.3 {}
C {gates/inv.sym} 1900 1300 0 0 {name=xpn nfn=2 nfp=2 l=20n}
T {first of the two PD stages} 1850 1345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1270 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1330 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 1940 1300 2060 1300 {}
C {devices/lab_wire.sym} 2000 1300 0 0 {name=l91 sig_type=std_logic lab=pn}
C {gates/inv.sym} 2100 1300 0 0 {name=xpd nfn=3 nfp=3 l=20n}
T {drives pump switch gates} 2050 1345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l93 sig_type=std_logic lab=VSS}
N 2140 1300 2260 1300 {}
N 2260 1300 2280 1300 {}
N 2280 1300 2600 1300 {}
C {gates/tgate.sym} 1900 1500 0 0 {name=xpt nfn=2 nfp=2}
T {always-on pass gate, matches PN delay} 1840 1575 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 1520 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 1560 0 0 {name=l97 sig_type=std_logic lab=VSS}
N 1960 1500 2060 1500 {}
C {devices/lab_wire.sym} 2000 1500 0 0 {name=l98 sig_type=std_logic lab=pt}
C {gates/inv.sym} 2100 1500 0 0 {name=xpdb nfn=3 nfp=3 l=20n}
T {drives pump switch gates} 2050 1545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l100 sig_type=std_logic lab=VSS}
N 2140 1500 2420 1500 {}
N 2420 1500 2440 1500 {}
N 2440 1500 2600 1500 {}
C {gates/inv.sym} 2350 1370 0 0 {name=xtiea nfn=1 nfp=1 l=40n}
T {weak tie, aligns crossings} 2470 1330 0 0 0.2 0.2 {}
N 2280 1300 2280 1370 {}
N 2280 1370 2310 1370 {}
N 2390 1370 2440 1370 {}
N 2440 1370 2440 1500 {}
C {gates/inv.sym} 2350 1430 2 0 {name=xtieb nfn=1 nfp=1 l=40n}
T {weak tie, aligns crossings} 2470 1450 0 0 0.2 0.2 {}
N 2420 1500 2420 1430 {}
N 2420 1430 2390 1430 {}
N 2310 1430 2260 1430 {}
N 2260 1430 2260 1300 {}
C {devices/lab_pin.sym} 2350 1340 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2350 1400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2350 1460 0 0 {name=l103 sig_type=std_logic lab=VDD}

T {LOCK = R&(!G&V # F&!V # F&!G) # !R&(!F&G # G&!V # !F&V) # !F&!G&V # F&G&!V} 420 1980 0 0 0.3 0.3 {}
T {V enters the LOCK terms as VD, one stage behind VB, so G settles first when R leads V} 420 2020 0 0 0.2 0.2 {}
C {gates/aoai222.sym} 800 2100 0 0 {name=xla nfn=2 nfp=2}
T {la = !(R&(!G&V # F&!V # F&!G))} 380 2090 0 0 0.25 0.25 {}
T {flag only, min size} 740 2195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2060 0 0 {name=l104 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 740 2080 0 0 {name=l105 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l106 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 740 2120 0 0 {name=l107 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 740 2140 0 0 {name=l108 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 2020 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {gates/aoai222_dbtop.sym} 800 2350 0 0 {name=xlc nfn=2 nfp=2}
T {lc = !(!R&(!F&G # G&!V # !F&V))} 380 2340 0 0 0.25 0.25 {}
T {flag only, min size} 740 2445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2310 0 0 {name=l111 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 740 2330 0 0 {name=l112 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 740 2350 0 0 {name=l113 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 740 2370 0 0 {name=l114 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 740 2390 0 0 {name=l115 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {gates/nand3.sym} 800 2600 0 0 {name=xld nfn=2 nfp=2}
T {ld = !(!F&!G&V)} 450 2590 0 0 0.25 0.25 {}
T {flag only, min size} 740 2675 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2580 0 0 {name=l118 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 740 2600 0 0 {name=l119 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 740 2620 0 0 {name=l120 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 800 2540 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2660 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {gates/nand3.sym} 800 2850 0 0 {name=xle nfn=2 nfp=2}
T {le = !(F&G&!V)} 450 2840 0 0 0.25 0.25 {}
T {flag only, min size} 740 2925 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 2830 0 0 {name=l123 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 740 2850 0 0 {name=l124 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 740 2870 0 0 {name=l125 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 2790 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2910 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {gates/nand4.sym} 1300 2475 0 0 {name=xlk nfn=3 nfp=2}
T {lk = !la # !lc # !ld # !le} 1200 2290 0 0 0.25 0.25 {}
T {NAND4, raw flag} 1240 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2405 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 2545 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 860 2100 1200 2100 {}
N 1200 2100 1200 2445 {}
N 1200 2445 1240 2445 {}
C {devices/lab_wire.sym} 960 2100 0 0 {name=l130 sig_type=std_logic lab=la}
N 860 2350 1160 2350 {}
N 1160 2350 1160 2465 {}
N 1160 2465 1240 2465 {}
C {devices/lab_wire.sym} 960 2350 0 0 {name=l131 sig_type=std_logic lab=lc}
N 860 2600 1120 2600 {}
N 1120 2600 1120 2485 {}
N 1120 2485 1240 2485 {}
C {devices/lab_wire.sym} 960 2600 0 0 {name=l132 sig_type=std_logic lab=ld}
N 860 2850 1180 2850 {}
N 1180 2850 1180 2505 {}
N 1180 2505 1240 2505 {}
C {devices/lab_wire.sym} 960 2850 0 0 {name=l133 sig_type=std_logic lab=le}
N 1370 2475 1460 2475 {}
C {devices/lab_wire.sym} 1410 2475 0 0 {name=l134 sig_type=std_logic lab=lk}
C {gates/inv.sym} 1500 2475 0 0 {name=xlf nfn=1 nfp=1 l=80n}
T {slow stage, eats pulses of one state step} 1450 2520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 2445 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 2505 0 0 {name=l136 sig_type=std_logic lab=VSS}
N 1540 2475 1660 2475 {}
C {devices/lab_wire.sym} 1600 2475 0 0 {name=l137 sig_type=std_logic lab=lf}
C {gates/inv.sym} 1700 2475 0 0 {name=xlock nfn=2 nfp=2 l=20n}
T {plain restoring stage, drives LOCK load} 1650 2520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 2445 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2505 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 1740 2475 2600 2475 {}

T {Operating point from a transient at tt on the netlist at commit 4e221a6, 3 fF on PD and PDB, 1 fF on LOCK (see the cell note)} 2000 -300 0 0 0.2 0.2 {}
T {Reset (RSTB low, R = V = 0): F 0 V, G 0.70 V, H 0.70 V, PD 0.70 V, PDB 0 V, LOCK 0.70 V, I(VDD) 14 nA} 2000 -270 0 0 0.2 0.2 {}
T {Quiescent I(VDD) in lock: state 5 15 nA, state 2 39 nA, state 7 29 nA, state 4 40 nA} 2000 -240 0 0 0.2 0.2 {}
T {Supply charge per edge in lock: V rise 7.4 fC, R rise 6.9 fC, V fall 9.2 fC, R fall 8.6 fC} 2000 -210 0 0 0.2 0.2 {}
