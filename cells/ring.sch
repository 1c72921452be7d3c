v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VRING}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=BAND_T_14}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=BAND_T_13}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=BAND_T_12}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=BAND_T_11}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=BAND_T_10}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=BAND_T_9}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=BAND_T_8}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=BAND_T_7}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=BAND_T_6}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=BAND_T_5}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=BAND_T_4}
C {devices/ipin.sym} -300 560 0 0 {name=p15 lab=BAND_T_3}
C {devices/ipin.sym} -300 600 0 0 {name=p16 lab=BAND_T_2}
C {devices/ipin.sym} -300 640 0 0 {name=p17 lab=BAND_T_1}
C {devices/ipin.sym} -300 680 0 0 {name=p18 lab=BAND_T_0}
C {devices/ipin.sym} -300 720 0 0 {name=p19 lab=BAND_FAST}
C {devices/opin.sym} -300 760 0 0 {name=p20 lab=P0}
C {devices/opin.sym} -300 800 0 0 {name=p21 lab=P1}
C {devices/opin.sym} -300 840 0 0 {name=p22 lab=P2}
C {asap7/pfet.sym} 200 0 0 0 {name=MRINGP0 model=pmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VRING}
T {2x min L for flicker, 0.45 mA ring} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MRINGN0 model=nmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches MRINGP} 680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=MFIXED0 model=nmos_slvt nfin=100 l=100n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fixed MOS load, sets band 15} 1180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=MRINGP1 model=pmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VRING}
T {2x min L for flicker, 0.45 mA ring} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MRINGN1 model=nmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MRINGP} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MFIXED1 model=nmos_slvt nfin=100 l=100n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {fixed MOS load, sets band 15} 2680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 0 0 0 {name=MRINGP2 model=pmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l25 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l27 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l28 sig_type=std_logic lab=VRING}
T {2x min L for flicker, 0.45 mA ring} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MRINGN2 model=nmos_rvt nfin=96 l=40n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l29 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l30 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches MRINGP} 3680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 250 0 0 {name=MFIXED2 model=nmos_slvt nfin=100 l=100n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 250 0 0 {name=l34 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 220 280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {fixed MOS load, sets band 15} 180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 250 0 0 {name=MDECAP model=nmos_slvt nfin=200 l=100n}
C {devices/lab_pin.sym} 720 220 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 250 0 0 {name=l38 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 720 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {VRING decoupling, about 25 fF} 680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 250 0 0 {name=MREF model=pmos_rvt nfin=1 l=1u}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reference near 2 uA, long L} 1180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 250 0 0 {name=MNBDIODE model=nmos_rvt nfin=32 l=400n}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l45 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l46 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l47 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {32x the limiters, about 60 nA each} 1680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 250 0 0 {name=MPBMIRROR model=nmos_rvt nfin=32 l=400n}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l49 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l50 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches MNBDIODE} 2180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 250 0 0 {name=MPBDIODE model=pmos_rvt nfin=32 l=400n}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l53 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l55 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {32x the limiters} 2680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 250 0 0 {name=MNBCUT model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l57 sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l58 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {opens the NB diode when BAND_FAST} 3180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 250 0 0 {name=MPBCUT model=pmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l61 sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l62 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {opens the PB diode when BAND_FAST} 3680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 500 0 0 {name=MFASTNB model=pmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 500 0 0 {name=l66 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 220 530 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {NB to VDD, limiters fully on} 180 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 500 0 0 {name=MFASTPB model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 470 0 0 {name=l69 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 680 500 0 0 {name=l70 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 720 530 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {PB to VSS, limiters fully on} 680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 500 0 0 {name=MFASTINVP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {min inverter} 1180 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 500 0 0 {name=MFASTINVN model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l77 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l78 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {min inverter} 1680 545 0 0 0.2 0.2 {}
C {band_slice.sym} 200 750 0 0 {name=XBAND0}
C {devices/lab_pin.sym} 120 750 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 770 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 790 0 0 {name=l83 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 810 0 0 {name=l84 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 830 0 0 {name=l85 sig_type=std_logic lab=BAND_T_0}
C {devices/lab_pin.sym} 120 850 0 0 {name=l86 sig_type=std_logic lab=X0}
T {unit 0, off while BAND_T_0 is high} 280 740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 750 0 0 {name=MUNIT0_0 model=nmos_slvt nfin=52 l=100n}
C {devices/lab_pin.sym} 720 720 0 0 {name=l87 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 680 750 0 0 {name=l88 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 780 0 0 {name=l89 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 720 750 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {unit 0, 6.8 % of band 0} 680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 750 0 0 {name=MUNIT0_1 model=nmos_slvt nfin=52 l=100n}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l91 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l92 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l93 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {unit 0, 6.8 % of band 0} 1180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 750 0 0 {name=MUNIT0_2 model=nmos_slvt nfin=52 l=100n}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l95 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l96 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l97 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {unit 0, 6.8 % of band 0} 1680 795 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 750 0 0 {name=XBAND1}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 790 0 0 {name=l101 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l102 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l103 sig_type=std_logic lab=BAND_T_1}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l104 sig_type=std_logic lab=X1}
T {unit 1, off while BAND_T_1 is high} 2280 740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 750 0 0 {name=MUNIT1_0 model=nmos_slvt nfin=48 l=100n}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l105 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l106 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l107 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {unit 1, 6.8 % of band 1} 2680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 750 0 0 {name=MUNIT1_1 model=nmos_slvt nfin=48 l=100n}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l109 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l110 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l111 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {unit 1, 6.8 % of band 1} 3180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 750 0 0 {name=MUNIT1_2 model=nmos_slvt nfin=48 l=100n}
C {devices/lab_pin.sym} 3720 720 0 0 {name=l113 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3680 750 0 0 {name=l114 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 780 0 0 {name=l115 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3720 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {unit 1, 6.8 % of band 1} 3680 795 0 0 0.2 0.2 {}
C {band_slice.sym} 200 1000 0 0 {name=XBAND2}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l119 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l120 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l121 sig_type=std_logic lab=BAND_T_2}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l122 sig_type=std_logic lab=X2}
T {unit 2, off while BAND_T_2 is high} 280 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1000 0 0 {name=MUNIT2_0 model=nmos_slvt nfin=45 l=100n}
C {devices/lab_pin.sym} 720 970 0 0 {name=l123 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l124 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l125 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {unit 2, 6.8 % of band 2} 680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1000 0 0 {name=MUNIT2_1 model=nmos_slvt nfin=45 l=100n}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l127 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l128 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l129 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {unit 2, 6.8 % of band 2} 1180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1000 0 0 {name=MUNIT2_2 model=nmos_slvt nfin=45 l=100n}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l131 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l132 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l133 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {unit 2, 6.8 % of band 2} 1680 1045 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 1000 0 0 {name=XBAND3}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1020 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l137 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 1060 0 0 {name=l138 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 1080 0 0 {name=l139 sig_type=std_logic lab=BAND_T_3}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l140 sig_type=std_logic lab=X3}
T {unit 3, off while BAND_T_3 is high} 2280 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1000 0 0 {name=MUNIT3_0 model=nmos_slvt nfin=42 l=100n}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l141 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l142 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l143 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {unit 3, 6.8 % of band 3} 2680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1000 0 0 {name=MUNIT3_1 model=nmos_slvt nfin=42 l=100n}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l145 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l146 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l147 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {unit 3, 6.8 % of band 3} 3180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1000 0 0 {name=MUNIT3_2 model=nmos_slvt nfin=42 l=100n}
C {devices/lab_pin.sym} 3720 970 0 0 {name=l149 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l150 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 1030 0 0 {name=l151 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 3720 1000 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {unit 3, 6.8 % of band 3} 3680 1045 0 0 0.2 0.2 {}
C {band_slice.sym} 200 1250 0 0 {name=XBAND4}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l155 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l156 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l157 sig_type=std_logic lab=BAND_T_4}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l158 sig_type=std_logic lab=X4}
T {unit 4, off while BAND_T_4 is high} 280 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1250 0 0 {name=MUNIT4_0 model=nmos_slvt nfin=39 l=100n}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l159 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l160 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l161 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {unit 4, 6.8 % of band 4} 680 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1250 0 0 {name=MUNIT4_1 model=nmos_slvt nfin=39 l=100n}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l163 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l164 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l165 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {unit 4, 6.8 % of band 4} 1180 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1250 0 0 {name=MUNIT4_2 model=nmos_slvt nfin=39 l=100n}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l167 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l168 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l169 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {unit 4, 6.8 % of band 4} 1680 1295 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 1250 0 0 {name=XBAND5}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1290 0 0 {name=l173 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 1310 0 0 {name=l174 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l175 sig_type=std_logic lab=BAND_T_5}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l176 sig_type=std_logic lab=X5}
T {unit 5, off while BAND_T_5 is high} 2280 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1250 0 0 {name=MUNIT5_0 model=nmos_slvt nfin=37 l=100n}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l177 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 2680 1250 0 0 {name=l178 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l179 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {unit 5, 6.8 % of band 5} 2680 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1250 0 0 {name=MUNIT5_1 model=nmos_slvt nfin=37 l=100n}
C {devices/lab_pin.sym} 3220 1220 0 0 {name=l181 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l182 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l183 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {unit 5, 6.8 % of band 5} 3180 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1250 0 0 {name=MUNIT5_2 model=nmos_slvt nfin=37 l=100n}
C {devices/lab_pin.sym} 3720 1220 0 0 {name=l185 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 3680 1250 0 0 {name=l186 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 1280 0 0 {name=l187 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 3720 1250 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {unit 5, 6.8 % of band 5} 3680 1295 0 0 0.2 0.2 {}
C {band_slice.sym} 200 1500 0 0 {name=XBAND6}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1520 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1540 0 0 {name=l191 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1560 0 0 {name=l192 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 1580 0 0 {name=l193 sig_type=std_logic lab=BAND_T_6}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l194 sig_type=std_logic lab=X6}
T {unit 6, off while BAND_T_6 is high} 280 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1500 0 0 {name=MUNIT6_0 model=nmos_slvt nfin=35 l=100n}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l195 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l196 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l197 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {unit 6, 6.8 % of band 6} 680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1500 0 0 {name=MUNIT6_1 model=nmos_slvt nfin=35 l=100n}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l199 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l200 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l201 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {unit 6, 6.8 % of band 6} 1180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1500 0 0 {name=MUNIT6_2 model=nmos_slvt nfin=35 l=100n}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l203 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l204 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l205 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {unit 6, 6.8 % of band 6} 1680 1545 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 1500 0 0 {name=XBAND7}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1520 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l209 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l210 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 1580 0 0 {name=l211 sig_type=std_logic lab=BAND_T_7}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l212 sig_type=std_logic lab=X7}
T {unit 7, off while BAND_T_7 is high} 2280 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1500 0 0 {name=MUNIT7_0 model=nmos_slvt nfin=32 l=100n}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l213 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l214 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l215 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {unit 7, 6.8 % of band 7} 2680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1500 0 0 {name=MUNIT7_1 model=nmos_slvt nfin=32 l=100n}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l217 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l218 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 1530 0 0 {name=l219 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {unit 7, 6.8 % of band 7} 3180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1500 0 0 {name=MUNIT7_2 model=nmos_slvt nfin=32 l=100n}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l221 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l222 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l223 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {unit 7, 6.8 % of band 7} 3680 1545 0 0 0.2 0.2 {}
C {band_slice.sym} 200 1750 0 0 {name=XBAND8}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1790 0 0 {name=l227 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1810 0 0 {name=l228 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l229 sig_type=std_logic lab=BAND_T_8}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l230 sig_type=std_logic lab=X8}
T {unit 8, off while BAND_T_8 is high} 280 1740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1750 0 0 {name=MUNIT8_0 model=nmos_slvt nfin=30 l=100n}
C {devices/lab_pin.sym} 720 1720 0 0 {name=l231 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 680 1750 0 0 {name=l232 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 1780 0 0 {name=l233 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 720 1750 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {unit 8, 6.8 % of band 8} 680 1795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1750 0 0 {name=MUNIT8_1 model=nmos_slvt nfin=30 l=100n}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l235 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l236 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l237 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {unit 8, 6.8 % of band 8} 1180 1795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1750 0 0 {name=MUNIT8_2 model=nmos_slvt nfin=30 l=100n}
C {devices/lab_pin.sym} 1720 1720 0 0 {name=l239 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l240 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 1780 0 0 {name=l241 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 1720 1750 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {unit 8, 6.8 % of band 8} 1680 1795 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 1750 0 0 {name=XBAND9}
C {devices/lab_pin.sym} 2120 1750 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l245 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 1810 0 0 {name=l246 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l247 sig_type=std_logic lab=BAND_T_9}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l248 sig_type=std_logic lab=X9}
T {unit 9, off while BAND_T_9 is high} 2280 1740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1750 0 0 {name=MUNIT9_0 model=nmos_slvt nfin=28 l=100n}
C {devices/lab_pin.sym} 2720 1720 0 0 {name=l249 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 2680 1750 0 0 {name=l250 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 1780 0 0 {name=l251 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 2720 1750 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {unit 9, 6.8 % of band 9} 2680 1795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1750 0 0 {name=MUNIT9_1 model=nmos_slvt nfin=28 l=100n}
C {devices/lab_pin.sym} 3220 1720 0 0 {name=l253 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 3180 1750 0 0 {name=l254 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 1780 0 0 {name=l255 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 3220 1750 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {unit 9, 6.8 % of band 9} 3180 1795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1750 0 0 {name=MUNIT9_2 model=nmos_slvt nfin=28 l=100n}
C {devices/lab_pin.sym} 3720 1720 0 0 {name=l257 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 3680 1750 0 0 {name=l258 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 1780 0 0 {name=l259 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 3720 1750 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {unit 9, 6.8 % of band 9} 3680 1795 0 0 0.2 0.2 {}
C {band_slice.sym} 200 2000 0 0 {name=XBAND10}
C {devices/lab_pin.sym} 120 2000 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2040 0 0 {name=l263 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 2060 0 0 {name=l264 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l265 sig_type=std_logic lab=BAND_T_10}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l266 sig_type=std_logic lab=X10}
T {unit 10, off while BAND_T_10 is high} 280 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 2000 0 0 {name=MUNIT10_0 model=nmos_slvt nfin=27 l=100n}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l267 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l268 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l269 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {unit 10, 6.8 % of band 10} 680 2045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 2000 0 0 {name=MUNIT10_1 model=nmos_slvt nfin=27 l=100n}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l271 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l272 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l273 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {unit 10, 6.8 % of band 10} 1180 2045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 2000 0 0 {name=MUNIT10_2 model=nmos_slvt nfin=27 l=100n}
C {devices/lab_pin.sym} 1720 1970 0 0 {name=l275 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l276 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 2030 0 0 {name=l277 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 1720 2000 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {unit 10, 6.8 % of band 10} 1680 2045 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 2000 0 0 {name=XBAND11}
C {devices/lab_pin.sym} 2120 2000 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2020 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 2040 0 0 {name=l281 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 2060 0 0 {name=l282 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 2080 0 0 {name=l283 sig_type=std_logic lab=BAND_T_11}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l284 sig_type=std_logic lab=X11}
T {unit 11, off while BAND_T_11 is high} 2280 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 2000 0 0 {name=MUNIT11_0 model=nmos_slvt nfin=25 l=100n}
C {devices/lab_pin.sym} 2720 1970 0 0 {name=l285 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l286 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 2030 0 0 {name=l287 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 2720 2000 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {unit 11, 6.8 % of band 11} 2680 2045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 2000 0 0 {name=MUNIT11_1 model=nmos_slvt nfin=25 l=100n}
C {devices/lab_pin.sym} 3220 1970 0 0 {name=l289 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 3180 2000 0 0 {name=l290 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 2030 0 0 {name=l291 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 3220 2000 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {unit 11, 6.8 % of band 11} 3180 2045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 2000 0 0 {name=MUNIT11_2 model=nmos_slvt nfin=25 l=100n}
C {devices/lab_pin.sym} 3720 1970 0 0 {name=l293 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 3680 2000 0 0 {name=l294 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 2030 0 0 {name=l295 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 3720 2000 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {unit 11, 6.8 % of band 11} 3680 2045 0 0 0.2 0.2 {}
C {band_slice.sym} 200 2250 0 0 {name=XBAND12}
C {devices/lab_pin.sym} 120 2250 0 0 {name=l297 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2290 0 0 {name=l299 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 2310 0 0 {name=l300 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l301 sig_type=std_logic lab=BAND_T_12}
C {devices/lab_pin.sym} 120 2350 0 0 {name=l302 sig_type=std_logic lab=X12}
T {unit 12, off while BAND_T_12 is high} 280 2240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 2250 0 0 {name=MUNIT12_0 model=nmos_slvt nfin=24 l=100n}
C {devices/lab_pin.sym} 720 2220 0 0 {name=l303 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 680 2250 0 0 {name=l304 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 2280 0 0 {name=l305 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 720 2250 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {unit 12, 6.8 % of band 12} 680 2295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 2250 0 0 {name=MUNIT12_1 model=nmos_slvt nfin=24 l=100n}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l307 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l308 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 2280 0 0 {name=l309 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {unit 12, 6.8 % of band 12} 1180 2295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 2250 0 0 {name=MUNIT12_2 model=nmos_slvt nfin=24 l=100n}
C {devices/lab_pin.sym} 1720 2220 0 0 {name=l311 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 1680 2250 0 0 {name=l312 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 2280 0 0 {name=l313 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 1720 2250 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {unit 12, 6.8 % of band 12} 1680 2295 0 0 0.2 0.2 {}
C {band_slice.sym} 2200 2250 0 0 {name=XBAND13}
C {devices/lab_pin.sym} 2120 2250 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2270 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 2290 0 0 {name=l317 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 2310 0 0 {name=l318 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 2330 0 0 {name=l319 sig_type=std_logic lab=BAND_T_13}
C {devices/lab_pin.sym} 2120 2350 0 0 {name=l320 sig_type=std_logic lab=X13}
T {unit 13, off while BAND_T_13 is high} 2280 2240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 2250 0 0 {name=MUNIT13_0 model=nmos_slvt nfin=22 l=100n}
C {devices/lab_pin.sym} 2720 2220 0 0 {name=l321 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 2680 2250 0 0 {name=l322 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 2720 2280 0 0 {name=l323 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 2720 2250 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {unit 13, 6.8 % of band 13} 2680 2295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 2250 0 0 {name=MUNIT13_1 model=nmos_slvt nfin=22 l=100n}
C {devices/lab_pin.sym} 3220 2220 0 0 {name=l325 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 3180 2250 0 0 {name=l326 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 3220 2280 0 0 {name=l327 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 3220 2250 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {unit 13, 6.8 % of band 13} 3180 2295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 2250 0 0 {name=MUNIT13_2 model=nmos_slvt nfin=22 l=100n}
C {devices/lab_pin.sym} 3720 2220 0 0 {name=l329 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 3680 2250 0 0 {name=l330 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3720 2280 0 0 {name=l331 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 3720 2250 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {unit 13, 6.8 % of band 13} 3680 2295 0 0 0.2 0.2 {}
C {band_slice.sym} 200 2500 0 0 {name=XBAND14}
C {devices/lab_pin.sym} 120 2500 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2520 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2540 0 0 {name=l335 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 2560 0 0 {name=l336 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 2580 0 0 {name=l337 sig_type=std_logic lab=BAND_T_14}
C {devices/lab_pin.sym} 120 2600 0 0 {name=l338 sig_type=std_logic lab=X14}
T {unit 14, off while BAND_T_14 is high} 280 2490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 2500 0 0 {name=MUNIT14_0 model=nmos_slvt nfin=21 l=100n}
C {devices/lab_pin.sym} 720 2470 0 0 {name=l339 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l340 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 720 2530 0 0 {name=l341 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 720 2500 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {unit 14, 6.8 % of band 14} 680 2545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 2500 0 0 {name=MUNIT14_1 model=nmos_slvt nfin=21 l=100n}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l343 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l344 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l345 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {unit 14, 6.8 % of band 14} 1180 2545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 2500 0 0 {name=MUNIT14_2 model=nmos_slvt nfin=21 l=100n}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l347 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l348 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 2530 0 0 {name=l349 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 1720 2500 0 0 {name=l350 sig_type=std_logic lab=VSS}
T {unit 14, 6.8 % of band 14} 1680 2545 0 0 0.2 0.2 {}
