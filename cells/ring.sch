v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 40 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1500 -250 0 1 {name=p3 lab=VRING}
C {devices/ipin.sym} 3520 1840 0 0 {name=p4 lab=BAND_T_14}
C {devices/ipin.sym} 2670 1840 0 0 {name=p5 lab=BAND_T_13}
C {devices/ipin.sym} 1820 1840 0 0 {name=p6 lab=BAND_T_12}
C {devices/ipin.sym} 970 1840 0 0 {name=p7 lab=BAND_T_11}
C {devices/ipin.sym} 120 1840 0 0 {name=p8 lab=BAND_T_10}
C {devices/ipin.sym} 3520 1360 0 0 {name=p9 lab=BAND_T_9}
C {devices/ipin.sym} 2670 1360 0 0 {name=p10 lab=BAND_T_8}
C {devices/ipin.sym} 1820 1360 0 0 {name=p11 lab=BAND_T_7}
C {devices/ipin.sym} 970 1360 0 0 {name=p12 lab=BAND_T_6}
C {devices/ipin.sym} 120 1360 0 0 {name=p13 lab=BAND_T_5}
C {devices/ipin.sym} 3520 880 0 0 {name=p14 lab=BAND_T_4}
C {devices/ipin.sym} 2670 880 0 0 {name=p15 lab=BAND_T_3}
C {devices/ipin.sym} 1820 880 0 0 {name=p16 lab=BAND_T_2}
C {devices/ipin.sym} 970 880 0 0 {name=p17 lab=BAND_T_1}
C {devices/ipin.sym} 120 880 0 0 {name=p18 lab=BAND_T_0}
C {devices/ipin.sym} 1160 -240 0 0 {name=p19 lab=BAND_FAST}
C {devices/opin.sym} 3100 -45 0 0 {name=p20 lab=P0}
C {devices/opin.sym} 2100 -45 0 0 {name=p21 lab=P1}
C {devices/opin.sym} 2500 -45 0 0 {name=p22 lab=P2}
T {Bias for the band drive} -60 -460 0 0 0.4 0.4 {}
N -100 -400 1400 -400 {lab=VDD}
N -100 40 1400 40 {lab=VSS}
N 100 -330 100 -400 {lab=VDD}
N 400 -330 400 -400 {lab=VDD}
N 700 -360 700 -400 {lab=VDD}
N 1300 -330 1300 -400 {lab=VDD}
N 100 -60 100 40 {lab=VSS}
N 700 -60 700 40 {lab=VSS}
N 1000 -60 1000 40 {lab=VSS}
N 1300 -150 1300 40 {lab=VSS}
N 100 -270 100 -250 {lab=NB}
N 100 -250 100 -230 {lab=NB}
N 100 -230 100 -210 {lab=NB}
N 60 -180 60 -230 {lab=NB}
N 60 -230 100 -230 {lab=NB}
N 100 -250 400 -250 {lab=NB}
N 400 -270 400 -250 {lab=NB}
N 400 -250 580 -250 {lab=NB}
N 580 -250 580 -90 {lab=NB}
N 580 -90 660 -90 {lab=NB}
N 100 -150 100 -120 {}
N 700 -300 700 -270 {}
N 700 -210 700 -160 {lab=PB}
N 700 -160 700 -120 {lab=PB}
N 660 -240 660 -160 {lab=PB}
N 660 -160 700 -160 {lab=PB}
N 700 -160 1000 -160 {lab=PB}
N 1000 -160 1000 -120 {lab=PB}
N 60 -300 30 -300 {lab=VSS}
N 60 -90 30 -90 {lab=FASTB}
N 360 -300 330 -300 {lab=FASTB}
N 660 -330 630 -330 {lab=BAND_FAST}
N 960 -90 930 -90 {lab=BAND_FAST}
N 1160 -240 1260 -240 {lab=BAND_FAST}
N 1260 -300 1260 -240 {lab=BAND_FAST}
N 1260 -240 1260 -180 {lab=BAND_FAST}
N 1300 -270 1300 -240 {lab=FASTB}
N 1300 -240 1300 -210 {lab=FASTB}
N 1300 -240 1380 -240 {lab=FASTB}
N 100 -300 130 -300 {lab=VDD}
N 100 -180 130 -180 {lab=VSS}
N 100 -90 130 -90 {lab=VSS}
N 400 -300 430 -300 {lab=VDD}
N 700 -330 730 -330 {lab=VDD}
N 700 -240 730 -240 {lab=VDD}
N 700 -90 730 -90 {lab=VSS}
N 1000 -90 1030 -90 {lab=VSS}
N 1300 -300 1330 -300 {lab=VDD}
N 1300 -180 1330 -180 {lab=VSS}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1000 -160 0 1 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 30 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 -90 0 0 {name=l4 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l5 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 630 -330 0 0 {name=l6 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 930 -90 0 0 {name=l7 sig_type=std_logic lab=BAND_FAST}
C {devices/lab_pin.sym} 1380 -240 0 1 {name=l8 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 130 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 -180 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 -90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 -240 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 -90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1030 -90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1330 -180 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 80 -300 2 1 {name=MREF model=pmos_rvt nfin=1 l=1u}
T {reference near 2 uA, long L} 200 -330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 -180 0 0 {name=MNBDIODE model=nmos_rvt nfin=32 l=400n}
T {32x the limiters, 40 to 80 nA each} 200 -210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 -90 0 0 {name=MNBCUT model=nmos_rvt nfin=4 l=20n}
T {opens the NB diode when BAND_FAST} 200 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 380 -300 2 1 {name=MFASTNB model=pmos_rvt nfin=4 l=20n}
T {NB to VDD, limiters fully on} 500 -330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 -330 2 1 {name=MPBCUT model=pmos_rvt nfin=4 l=20n}
T {opens the PB diode when BAND_FAST} 800 -360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 -240 2 1 {name=MPBDIODE model=pmos_rvt nfin=32 l=400n}
T {32x the limiters} 800 -270 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 680 -90 0 0 {name=MPBMIRROR model=nmos_rvt nfin=32 l=400n}
T {matches MNBDIODE} 800 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 980 -90 0 0 {name=MFASTPB model=nmos_rvt nfin=4 l=20n}
T {PB to VSS, limiters fully on} 1100 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1280 -300 2 1 {name=MFASTINVP model=pmos_rvt nfin=2 l=20n}
T {min inverter} 1400 -330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 -180 0 0 {name=MFASTINVN model=nmos_rvt nfin=2 l=20n}
T {min inverter} 1400 -210 0 0 0.2 0.2 {}
T {Three-stage ring} 1700 -320 0 0 0.4 0.4 {}
N 1500 -250 2800 -250 {lab=VRING}
N 1600 -170 1600 -250 {lab=VRING}
N 1640 -200 1640 -140 {lab=VSS}
N 1640 -140 1640 -110 {lab=VSS}
C {devices/lab_pin.sym} 1640 -110 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1620 -170 0 0 {name=MDECAP model=nmos_slvt nfin=200 l=100n}
T {VRING decoupling, about 25 fF} 1680 -230 0 0 0.2 0.2 {}
N 1800 300 2800 300 {lab=VSS}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 2000 -150 2000 -250 {lab=VRING}
N 2000 -90 2000 -45 {lab=P1}
N 2000 -45 2000 0 {lab=P1}
N 2000 60 2000 300 {lab=VSS}
N 1960 -120 1960 -45 {lab=P0}
N 1960 -45 1960 30 {lab=P0}
N 1820 150 1820 210 {lab=VSS}
N 1820 210 1820 300 {lab=VSS}
N 1780 180 1780 -45 {lab=P0}
N 2000 -120 2030 -120 {lab=VRING}
N 2000 30 2030 30 {lab=VSS}
C {devices/lab_pin.sym} 2030 -120 0 1 {name=l21 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2030 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1980 -120 2 1 {name=MRINGP0 model=pmos_rvt nfin=96 l=40n}
T {2x min L for flicker, 0.45 mA ring} 2100 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1980 30 0 0 {name=MRINGN0 model=nmos_rvt nfin=96 l=40n}
T {matches MRINGP} 2100 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 180 0 0 {name=MFIXED0 model=nmos_slvt nfin=100 l=100n}
T {fixed MOS load, sets band 15} 1840 230 0 0 0.2 0.2 {}
N 2400 -150 2400 -250 {lab=VRING}
N 2400 -90 2400 -45 {lab=P2}
N 2400 -45 2400 0 {lab=P2}
N 2400 60 2400 300 {lab=VSS}
N 2360 -120 2360 -45 {lab=P1}
N 2360 -45 2360 30 {lab=P1}
N 2220 150 2220 210 {lab=VSS}
N 2220 210 2220 300 {lab=VSS}
N 2180 180 2180 -45 {lab=P1}
N 2400 -120 2430 -120 {lab=VRING}
N 2400 30 2430 30 {lab=VSS}
C {devices/lab_pin.sym} 2430 -120 0 1 {name=l23 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2430 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2380 -120 2 1 {name=MRINGP1 model=pmos_rvt nfin=96 l=40n}
T {2x min L for flicker, 0.45 mA ring} 2500 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2380 30 0 0 {name=MRINGN1 model=nmos_rvt nfin=96 l=40n}
T {matches MRINGP} 2500 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 180 0 0 {name=MFIXED1 model=nmos_slvt nfin=100 l=100n}
T {fixed MOS load, sets band 15} 2240 230 0 0 0.2 0.2 {}
N 2800 -150 2800 -250 {lab=VRING}
N 2800 -90 2800 -45 {lab=P0}
N 2800 -45 2800 0 {lab=P0}
N 2800 60 2800 300 {lab=VSS}
N 2760 -120 2760 -45 {lab=P2}
N 2760 -45 2760 30 {lab=P2}
N 2620 150 2620 210 {lab=VSS}
N 2620 210 2620 300 {lab=VSS}
N 2580 180 2580 -45 {lab=P2}
N 2800 -120 2830 -120 {lab=VRING}
N 2800 30 2830 30 {lab=VSS}
C {devices/lab_pin.sym} 2830 -120 0 1 {name=l25 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2830 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2780 -120 2 1 {name=MRINGP2 model=pmos_rvt nfin=96 l=40n}
T {2x min L for flicker, 0.45 mA ring} 2900 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2780 30 0 0 {name=MRINGN2 model=nmos_rvt nfin=96 l=40n}
T {matches MRINGP} 2900 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 180 0 0 {name=MFIXED2 model=nmos_slvt nfin=100 l=100n}
T {fixed MOS load, sets band 15} 2640 230 0 0 0.2 0.2 {}
N 2000 -45 2100 -45 {lab=P1}
N 2100 -45 2180 -45 {lab=P1}
N 2180 -45 2360 -45 {lab=P1}
N 2400 -45 2500 -45 {lab=P2}
N 2500 -45 2580 -45 {lab=P2}
N 2580 -45 2760 -45 {lab=P2}
N 2800 -45 3000 -45 {lab=P0}
N 3000 -45 3100 -45 {lab=P0}
N 3000 -45 3000 380 {lab=P0}
N 3000 380 1720 380 {lab=P0}
N 1720 380 1720 -45 {lab=P0}
N 1720 -45 1780 -45 {lab=P0}
N 1780 -45 1960 -45 {lab=P0}
T {Band bank, fifteen units} 20 530 0 0 0.4 0.4 {}
N 20 600 4240 600 {lab=P0}
N 20 630 4240 630 {lab=P1}
N 20 660 4240 660 {lab=P2}
C {devices/lab_pin.sym} 20 600 0 0 {name=lr0a sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 20 630 0 0 {name=lr0b sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 660 0 0 {name=lr0c sig_type=std_logic lab=P2}
C {band_slice.sym} 200 800 0 0 {name=XBAND0}
T {unit 0, off while BAND_T_0 is high} 140 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 800 0 0 {name=lb0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 820 0 0 {name=lb0b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 840 0 0 {name=lb0c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 860 0 0 {name=lb0d sig_type=std_logic lab=PB}
N 280 840 340 840 {lab=X0}
N 340 840 340 820 {lab=X0}
N 340 820 830 820 {lab=X0}
C {devices/lab_wire.sym} 340 820 0 0 {name=lb0e sig_type=std_logic lab=X0}
C {asap7/nfet.sym} 400 760 1 0 {name=MUNIT0_0 model=nmos_slvt nfin=52 l=100n}
T {unit 0, one band step, about 6.5 %} 350 845 0 0 0.2 0.2 {}
N 400 740 400 600 {lab=P0}
N 370 780 370 820 {lab=X0}
N 430 780 430 820 {lab=X0}
C {devices/lab_pin.sym} 400 780 1 0 {name=lb0f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 600 760 1 0 {name=MUNIT0_1 model=nmos_slvt nfin=52 l=100n}
T {unit 0, one band step, about 6.5 %} 550 845 0 0 0.2 0.2 {}
N 600 740 600 630 {lab=P1}
N 570 780 570 820 {lab=X0}
N 630 780 630 820 {lab=X0}
C {devices/lab_pin.sym} 600 780 1 0 {name=lb0g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 800 760 1 0 {name=MUNIT0_2 model=nmos_slvt nfin=52 l=100n}
T {unit 0, one band step, about 6.5 %} 750 845 0 0 0.2 0.2 {}
N 800 740 800 660 {lab=P2}
N 770 780 770 820 {lab=X0}
N 830 780 830 820 {lab=X0}
C {devices/lab_pin.sym} 800 780 1 0 {name=lb0h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1050 800 0 0 {name=XBAND1}
T {unit 1, off while BAND_T_1 is high} 990 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 800 0 0 {name=lb1a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 820 0 0 {name=lb1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 840 0 0 {name=lb1c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 970 860 0 0 {name=lb1d sig_type=std_logic lab=PB}
N 1130 840 1190 840 {lab=X1}
N 1190 840 1190 820 {lab=X1}
N 1190 820 1680 820 {lab=X1}
C {devices/lab_wire.sym} 1190 820 0 0 {name=lb1e sig_type=std_logic lab=X1}
C {asap7/nfet.sym} 1250 760 1 0 {name=MUNIT1_0 model=nmos_slvt nfin=48 l=100n}
T {unit 1, one band step, about 6.5 %} 1200 845 0 0 0.2 0.2 {}
N 1250 740 1250 600 {lab=P0}
N 1220 780 1220 820 {lab=X1}
N 1280 780 1280 820 {lab=X1}
C {devices/lab_pin.sym} 1250 780 1 0 {name=lb1f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1450 760 1 0 {name=MUNIT1_1 model=nmos_slvt nfin=48 l=100n}
T {unit 1, one band step, about 6.5 %} 1400 845 0 0 0.2 0.2 {}
N 1450 740 1450 630 {lab=P1}
N 1420 780 1420 820 {lab=X1}
N 1480 780 1480 820 {lab=X1}
C {devices/lab_pin.sym} 1450 780 1 0 {name=lb1g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1650 760 1 0 {name=MUNIT1_2 model=nmos_slvt nfin=48 l=100n}
T {unit 1, one band step, about 6.5 %} 1600 845 0 0 0.2 0.2 {}
N 1650 740 1650 660 {lab=P2}
N 1620 780 1620 820 {lab=X1}
N 1680 780 1680 820 {lab=X1}
C {devices/lab_pin.sym} 1650 780 1 0 {name=lb1h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1900 800 0 0 {name=XBAND2}
T {unit 2, off while BAND_T_2 is high} 1840 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 800 0 0 {name=lb2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 820 0 0 {name=lb2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 840 0 0 {name=lb2c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 860 0 0 {name=lb2d sig_type=std_logic lab=PB}
N 1980 840 2040 840 {lab=X2}
N 2040 840 2040 820 {lab=X2}
N 2040 820 2530 820 {lab=X2}
C {devices/lab_wire.sym} 2040 820 0 0 {name=lb2e sig_type=std_logic lab=X2}
C {asap7/nfet.sym} 2100 760 1 0 {name=MUNIT2_0 model=nmos_slvt nfin=45 l=100n}
T {unit 2, one band step, about 6.5 %} 2050 845 0 0 0.2 0.2 {}
N 2100 740 2100 600 {lab=P0}
N 2070 780 2070 820 {lab=X2}
N 2130 780 2130 820 {lab=X2}
C {devices/lab_pin.sym} 2100 780 1 0 {name=lb2f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2300 760 1 0 {name=MUNIT2_1 model=nmos_slvt nfin=45 l=100n}
T {unit 2, one band step, about 6.5 %} 2250 845 0 0 0.2 0.2 {}
N 2300 740 2300 630 {lab=P1}
N 2270 780 2270 820 {lab=X2}
N 2330 780 2330 820 {lab=X2}
C {devices/lab_pin.sym} 2300 780 1 0 {name=lb2g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2500 760 1 0 {name=MUNIT2_2 model=nmos_slvt nfin=45 l=100n}
T {unit 2, one band step, about 6.5 %} 2450 845 0 0 0.2 0.2 {}
N 2500 740 2500 660 {lab=P2}
N 2470 780 2470 820 {lab=X2}
N 2530 780 2530 820 {lab=X2}
C {devices/lab_pin.sym} 2500 780 1 0 {name=lb2h sig_type=std_logic lab=VSS}
C {band_slice.sym} 2750 800 0 0 {name=XBAND3}
T {unit 3, off while BAND_T_3 is high} 2690 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 800 0 0 {name=lb3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 820 0 0 {name=lb3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 840 0 0 {name=lb3c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2670 860 0 0 {name=lb3d sig_type=std_logic lab=PB}
N 2830 840 2890 840 {lab=X3}
N 2890 840 2890 820 {lab=X3}
N 2890 820 3380 820 {lab=X3}
C {devices/lab_wire.sym} 2890 820 0 0 {name=lb3e sig_type=std_logic lab=X3}
C {asap7/nfet.sym} 2950 760 1 0 {name=MUNIT3_0 model=nmos_slvt nfin=42 l=100n}
T {unit 3, one band step, about 6.5 %} 2900 845 0 0 0.2 0.2 {}
N 2950 740 2950 600 {lab=P0}
N 2920 780 2920 820 {lab=X3}
N 2980 780 2980 820 {lab=X3}
C {devices/lab_pin.sym} 2950 780 1 0 {name=lb3f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3150 760 1 0 {name=MUNIT3_1 model=nmos_slvt nfin=42 l=100n}
T {unit 3, one band step, about 6.5 %} 3100 845 0 0 0.2 0.2 {}
N 3150 740 3150 630 {lab=P1}
N 3120 780 3120 820 {lab=X3}
N 3180 780 3180 820 {lab=X3}
C {devices/lab_pin.sym} 3150 780 1 0 {name=lb3g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3350 760 1 0 {name=MUNIT3_2 model=nmos_slvt nfin=42 l=100n}
T {unit 3, one band step, about 6.5 %} 3300 845 0 0 0.2 0.2 {}
N 3350 740 3350 660 {lab=P2}
N 3320 780 3320 820 {lab=X3}
N 3380 780 3380 820 {lab=X3}
C {devices/lab_pin.sym} 3350 780 1 0 {name=lb3h sig_type=std_logic lab=VSS}
C {band_slice.sym} 3600 800 0 0 {name=XBAND4}
T {unit 4, off while BAND_T_4 is high} 3540 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 800 0 0 {name=lb4a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 820 0 0 {name=lb4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 840 0 0 {name=lb4c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3520 860 0 0 {name=lb4d sig_type=std_logic lab=PB}
N 3680 840 3740 840 {lab=X4}
N 3740 840 3740 820 {lab=X4}
N 3740 820 4230 820 {lab=X4}
C {devices/lab_wire.sym} 3740 820 0 0 {name=lb4e sig_type=std_logic lab=X4}
C {asap7/nfet.sym} 3800 760 1 0 {name=MUNIT4_0 model=nmos_slvt nfin=39 l=100n}
T {unit 4, one band step, about 6.5 %} 3750 845 0 0 0.2 0.2 {}
N 3800 740 3800 600 {lab=P0}
N 3770 780 3770 820 {lab=X4}
N 3830 780 3830 820 {lab=X4}
C {devices/lab_pin.sym} 3800 780 1 0 {name=lb4f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4000 760 1 0 {name=MUNIT4_1 model=nmos_slvt nfin=39 l=100n}
T {unit 4, one band step, about 6.5 %} 3950 845 0 0 0.2 0.2 {}
N 4000 740 4000 630 {lab=P1}
N 3970 780 3970 820 {lab=X4}
N 4030 780 4030 820 {lab=X4}
C {devices/lab_pin.sym} 4000 780 1 0 {name=lb4g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4200 760 1 0 {name=MUNIT4_2 model=nmos_slvt nfin=39 l=100n}
T {unit 4, one band step, about 6.5 %} 4150 845 0 0 0.2 0.2 {}
N 4200 740 4200 660 {lab=P2}
N 4170 780 4170 820 {lab=X4}
N 4230 780 4230 820 {lab=X4}
C {devices/lab_pin.sym} 4200 780 1 0 {name=lb4h sig_type=std_logic lab=VSS}
N 20 1080 4240 1080 {lab=P0}
N 20 1110 4240 1110 {lab=P1}
N 20 1140 4240 1140 {lab=P2}
C {devices/lab_pin.sym} 20 1080 0 0 {name=lr5a sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 20 1110 0 0 {name=lr5b sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 1140 0 0 {name=lr5c sig_type=std_logic lab=P2}
C {band_slice.sym} 200 1280 0 0 {name=XBAND5}
T {unit 5, off while BAND_T_5 is high} 140 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1280 0 0 {name=lb5a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1300 0 0 {name=lb5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1320 0 0 {name=lb5c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1340 0 0 {name=lb5d sig_type=std_logic lab=PB}
N 280 1320 340 1320 {lab=X5}
N 340 1320 340 1300 {lab=X5}
N 340 1300 830 1300 {lab=X5}
C {devices/lab_wire.sym} 340 1300 0 0 {name=lb5e sig_type=std_logic lab=X5}
C {asap7/nfet.sym} 400 1240 1 0 {name=MUNIT5_0 model=nmos_slvt nfin=37 l=100n}
T {unit 5, one band step, about 6.5 %} 350 1325 0 0 0.2 0.2 {}
N 400 1220 400 1080 {lab=P0}
N 370 1260 370 1300 {lab=X5}
N 430 1260 430 1300 {lab=X5}
C {devices/lab_pin.sym} 400 1260 1 0 {name=lb5f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 600 1240 1 0 {name=MUNIT5_1 model=nmos_slvt nfin=37 l=100n}
T {unit 5, one band step, about 6.5 %} 550 1325 0 0 0.2 0.2 {}
N 600 1220 600 1110 {lab=P1}
N 570 1260 570 1300 {lab=X5}
N 630 1260 630 1300 {lab=X5}
C {devices/lab_pin.sym} 600 1260 1 0 {name=lb5g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 800 1240 1 0 {name=MUNIT5_2 model=nmos_slvt nfin=37 l=100n}
T {unit 5, one band step, about 6.5 %} 750 1325 0 0 0.2 0.2 {}
N 800 1220 800 1140 {lab=P2}
N 770 1260 770 1300 {lab=X5}
N 830 1260 830 1300 {lab=X5}
C {devices/lab_pin.sym} 800 1260 1 0 {name=lb5h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1050 1280 0 0 {name=XBAND6}
T {unit 6, off while BAND_T_6 is high} 990 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 1280 0 0 {name=lb6a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 1300 0 0 {name=lb6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 1320 0 0 {name=lb6c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 970 1340 0 0 {name=lb6d sig_type=std_logic lab=PB}
N 1130 1320 1190 1320 {lab=X6}
N 1190 1320 1190 1300 {lab=X6}
N 1190 1300 1680 1300 {lab=X6}
C {devices/lab_wire.sym} 1190 1300 0 0 {name=lb6e sig_type=std_logic lab=X6}
C {asap7/nfet.sym} 1250 1240 1 0 {name=MUNIT6_0 model=nmos_slvt nfin=35 l=100n}
T {unit 6, one band step, about 6.5 %} 1200 1325 0 0 0.2 0.2 {}
N 1250 1220 1250 1080 {lab=P0}
N 1220 1260 1220 1300 {lab=X6}
N 1280 1260 1280 1300 {lab=X6}
C {devices/lab_pin.sym} 1250 1260 1 0 {name=lb6f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1450 1240 1 0 {name=MUNIT6_1 model=nmos_slvt nfin=35 l=100n}
T {unit 6, one band step, about 6.5 %} 1400 1325 0 0 0.2 0.2 {}
N 1450 1220 1450 1110 {lab=P1}
N 1420 1260 1420 1300 {lab=X6}
N 1480 1260 1480 1300 {lab=X6}
C {devices/lab_pin.sym} 1450 1260 1 0 {name=lb6g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1650 1240 1 0 {name=MUNIT6_2 model=nmos_slvt nfin=35 l=100n}
T {unit 6, one band step, about 6.5 %} 1600 1325 0 0 0.2 0.2 {}
N 1650 1220 1650 1140 {lab=P2}
N 1620 1260 1620 1300 {lab=X6}
N 1680 1260 1680 1300 {lab=X6}
C {devices/lab_pin.sym} 1650 1260 1 0 {name=lb6h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1900 1280 0 0 {name=XBAND7}
T {unit 7, off while BAND_T_7 is high} 1840 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=lb7a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=lb7b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=lb7c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 1340 0 0 {name=lb7d sig_type=std_logic lab=PB}
N 1980 1320 2040 1320 {lab=X7}
N 2040 1320 2040 1300 {lab=X7}
N 2040 1300 2530 1300 {lab=X7}
C {devices/lab_wire.sym} 2040 1300 0 0 {name=lb7e sig_type=std_logic lab=X7}
C {asap7/nfet.sym} 2100 1240 1 0 {name=MUNIT7_0 model=nmos_slvt nfin=32 l=100n}
T {unit 7, one band step, about 6.5 %} 2050 1325 0 0 0.2 0.2 {}
N 2100 1220 2100 1080 {lab=P0}
N 2070 1260 2070 1300 {lab=X7}
N 2130 1260 2130 1300 {lab=X7}
C {devices/lab_pin.sym} 2100 1260 1 0 {name=lb7f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2300 1240 1 0 {name=MUNIT7_1 model=nmos_slvt nfin=32 l=100n}
T {unit 7, one band step, about 6.5 %} 2250 1325 0 0 0.2 0.2 {}
N 2300 1220 2300 1110 {lab=P1}
N 2270 1260 2270 1300 {lab=X7}
N 2330 1260 2330 1300 {lab=X7}
C {devices/lab_pin.sym} 2300 1260 1 0 {name=lb7g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2500 1240 1 0 {name=MUNIT7_2 model=nmos_slvt nfin=32 l=100n}
T {unit 7, one band step, about 6.5 %} 2450 1325 0 0 0.2 0.2 {}
N 2500 1220 2500 1140 {lab=P2}
N 2470 1260 2470 1300 {lab=X7}
N 2530 1260 2530 1300 {lab=X7}
C {devices/lab_pin.sym} 2500 1260 1 0 {name=lb7h sig_type=std_logic lab=VSS}
C {band_slice.sym} 2750 1280 0 0 {name=XBAND8}
T {unit 8, off while BAND_T_8 is high} 2690 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 1280 0 0 {name=lb8a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 1300 0 0 {name=lb8b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 1320 0 0 {name=lb8c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2670 1340 0 0 {name=lb8d sig_type=std_logic lab=PB}
N 2830 1320 2890 1320 {lab=X8}
N 2890 1320 2890 1300 {lab=X8}
N 2890 1300 3380 1300 {lab=X8}
C {devices/lab_wire.sym} 2890 1300 0 0 {name=lb8e sig_type=std_logic lab=X8}
C {asap7/nfet.sym} 2950 1240 1 0 {name=MUNIT8_0 model=nmos_slvt nfin=30 l=100n}
T {unit 8, one band step, about 6.5 %} 2900 1325 0 0 0.2 0.2 {}
N 2950 1220 2950 1080 {lab=P0}
N 2920 1260 2920 1300 {lab=X8}
N 2980 1260 2980 1300 {lab=X8}
C {devices/lab_pin.sym} 2950 1260 1 0 {name=lb8f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3150 1240 1 0 {name=MUNIT8_1 model=nmos_slvt nfin=30 l=100n}
T {unit 8, one band step, about 6.5 %} 3100 1325 0 0 0.2 0.2 {}
N 3150 1220 3150 1110 {lab=P1}
N 3120 1260 3120 1300 {lab=X8}
N 3180 1260 3180 1300 {lab=X8}
C {devices/lab_pin.sym} 3150 1260 1 0 {name=lb8g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3350 1240 1 0 {name=MUNIT8_2 model=nmos_slvt nfin=30 l=100n}
T {unit 8, one band step, about 6.5 %} 3300 1325 0 0 0.2 0.2 {}
N 3350 1220 3350 1140 {lab=P2}
N 3320 1260 3320 1300 {lab=X8}
N 3380 1260 3380 1300 {lab=X8}
C {devices/lab_pin.sym} 3350 1260 1 0 {name=lb8h sig_type=std_logic lab=VSS}
C {band_slice.sym} 3600 1280 0 0 {name=XBAND9}
T {unit 9, off while BAND_T_9 is high} 3540 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 1280 0 0 {name=lb9a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 1300 0 0 {name=lb9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 1320 0 0 {name=lb9c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3520 1340 0 0 {name=lb9d sig_type=std_logic lab=PB}
N 3680 1320 3740 1320 {lab=X9}
N 3740 1320 3740 1300 {lab=X9}
N 3740 1300 4230 1300 {lab=X9}
C {devices/lab_wire.sym} 3740 1300 0 0 {name=lb9e sig_type=std_logic lab=X9}
C {asap7/nfet.sym} 3800 1240 1 0 {name=MUNIT9_0 model=nmos_slvt nfin=28 l=100n}
T {unit 9, one band step, about 6.5 %} 3750 1325 0 0 0.2 0.2 {}
N 3800 1220 3800 1080 {lab=P0}
N 3770 1260 3770 1300 {lab=X9}
N 3830 1260 3830 1300 {lab=X9}
C {devices/lab_pin.sym} 3800 1260 1 0 {name=lb9f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4000 1240 1 0 {name=MUNIT9_1 model=nmos_slvt nfin=28 l=100n}
T {unit 9, one band step, about 6.5 %} 3950 1325 0 0 0.2 0.2 {}
N 4000 1220 4000 1110 {lab=P1}
N 3970 1260 3970 1300 {lab=X9}
N 4030 1260 4030 1300 {lab=X9}
C {devices/lab_pin.sym} 4000 1260 1 0 {name=lb9g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4200 1240 1 0 {name=MUNIT9_2 model=nmos_slvt nfin=28 l=100n}
T {unit 9, one band step, about 6.5 %} 4150 1325 0 0 0.2 0.2 {}
N 4200 1220 4200 1140 {lab=P2}
N 4170 1260 4170 1300 {lab=X9}
N 4230 1260 4230 1300 {lab=X9}
C {devices/lab_pin.sym} 4200 1260 1 0 {name=lb9h sig_type=std_logic lab=VSS}
N 20 1560 4240 1560 {lab=P0}
N 20 1590 4240 1590 {lab=P1}
N 20 1620 4240 1620 {lab=P2}
C {devices/lab_pin.sym} 20 1560 0 0 {name=lr10a sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 20 1590 0 0 {name=lr10b sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 1620 0 0 {name=lr10c sig_type=std_logic lab=P2}
C {band_slice.sym} 200 1760 0 0 {name=XBAND10}
T {unit 10, off while BAND_T_10 is high} 140 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1760 0 0 {name=lb10a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1780 0 0 {name=lb10b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1800 0 0 {name=lb10c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 120 1820 0 0 {name=lb10d sig_type=std_logic lab=PB}
N 280 1800 340 1800 {lab=X10}
N 340 1800 340 1780 {lab=X10}
N 340 1780 830 1780 {lab=X10}
C {devices/lab_wire.sym} 340 1780 0 0 {name=lb10e sig_type=std_logic lab=X10}
C {asap7/nfet.sym} 400 1720 1 0 {name=MUNIT10_0 model=nmos_slvt nfin=27 l=100n}
T {unit 10, one band step, about 6.5 %} 350 1805 0 0 0.2 0.2 {}
N 400 1700 400 1560 {lab=P0}
N 370 1740 370 1780 {lab=X10}
N 430 1740 430 1780 {lab=X10}
C {devices/lab_pin.sym} 400 1740 1 0 {name=lb10f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 600 1720 1 0 {name=MUNIT10_1 model=nmos_slvt nfin=27 l=100n}
T {unit 10, one band step, about 6.5 %} 550 1805 0 0 0.2 0.2 {}
N 600 1700 600 1590 {lab=P1}
N 570 1740 570 1780 {lab=X10}
N 630 1740 630 1780 {lab=X10}
C {devices/lab_pin.sym} 600 1740 1 0 {name=lb10g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 800 1720 1 0 {name=MUNIT10_2 model=nmos_slvt nfin=27 l=100n}
T {unit 10, one band step, about 6.5 %} 750 1805 0 0 0.2 0.2 {}
N 800 1700 800 1620 {lab=P2}
N 770 1740 770 1780 {lab=X10}
N 830 1740 830 1780 {lab=X10}
C {devices/lab_pin.sym} 800 1740 1 0 {name=lb10h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1050 1760 0 0 {name=XBAND11}
T {unit 11, off while BAND_T_11 is high} 990 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 970 1760 0 0 {name=lb11a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 1780 0 0 {name=lb11b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 1800 0 0 {name=lb11c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 970 1820 0 0 {name=lb11d sig_type=std_logic lab=PB}
N 1130 1800 1190 1800 {lab=X11}
N 1190 1800 1190 1780 {lab=X11}
N 1190 1780 1680 1780 {lab=X11}
C {devices/lab_wire.sym} 1190 1780 0 0 {name=lb11e sig_type=std_logic lab=X11}
C {asap7/nfet.sym} 1250 1720 1 0 {name=MUNIT11_0 model=nmos_slvt nfin=25 l=100n}
T {unit 11, one band step, about 6.5 %} 1200 1805 0 0 0.2 0.2 {}
N 1250 1700 1250 1560 {lab=P0}
N 1220 1740 1220 1780 {lab=X11}
N 1280 1740 1280 1780 {lab=X11}
C {devices/lab_pin.sym} 1250 1740 1 0 {name=lb11f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1450 1720 1 0 {name=MUNIT11_1 model=nmos_slvt nfin=25 l=100n}
T {unit 11, one band step, about 6.5 %} 1400 1805 0 0 0.2 0.2 {}
N 1450 1700 1450 1590 {lab=P1}
N 1420 1740 1420 1780 {lab=X11}
N 1480 1740 1480 1780 {lab=X11}
C {devices/lab_pin.sym} 1450 1740 1 0 {name=lb11g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1650 1720 1 0 {name=MUNIT11_2 model=nmos_slvt nfin=25 l=100n}
T {unit 11, one band step, about 6.5 %} 1600 1805 0 0 0.2 0.2 {}
N 1650 1700 1650 1620 {lab=P2}
N 1620 1740 1620 1780 {lab=X11}
N 1680 1740 1680 1780 {lab=X11}
C {devices/lab_pin.sym} 1650 1740 1 0 {name=lb11h sig_type=std_logic lab=VSS}
C {band_slice.sym} 1900 1760 0 0 {name=XBAND12}
T {unit 12, off while BAND_T_12 is high} 1840 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=lb12a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1780 0 0 {name=lb12b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=lb12c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=lb12d sig_type=std_logic lab=PB}
N 1980 1800 2040 1800 {lab=X12}
N 2040 1800 2040 1780 {lab=X12}
N 2040 1780 2530 1780 {lab=X12}
C {devices/lab_wire.sym} 2040 1780 0 0 {name=lb12e sig_type=std_logic lab=X12}
C {asap7/nfet.sym} 2100 1720 1 0 {name=MUNIT12_0 model=nmos_slvt nfin=24 l=100n}
T {unit 12, one band step, about 6.5 %} 2050 1805 0 0 0.2 0.2 {}
N 2100 1700 2100 1560 {lab=P0}
N 2070 1740 2070 1780 {lab=X12}
N 2130 1740 2130 1780 {lab=X12}
C {devices/lab_pin.sym} 2100 1740 1 0 {name=lb12f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2300 1720 1 0 {name=MUNIT12_1 model=nmos_slvt nfin=24 l=100n}
T {unit 12, one band step, about 6.5 %} 2250 1805 0 0 0.2 0.2 {}
N 2300 1700 2300 1590 {lab=P1}
N 2270 1740 2270 1780 {lab=X12}
N 2330 1740 2330 1780 {lab=X12}
C {devices/lab_pin.sym} 2300 1740 1 0 {name=lb12g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 2500 1720 1 0 {name=MUNIT12_2 model=nmos_slvt nfin=24 l=100n}
T {unit 12, one band step, about 6.5 %} 2450 1805 0 0 0.2 0.2 {}
N 2500 1700 2500 1620 {lab=P2}
N 2470 1740 2470 1780 {lab=X12}
N 2530 1740 2530 1780 {lab=X12}
C {devices/lab_pin.sym} 2500 1740 1 0 {name=lb12h sig_type=std_logic lab=VSS}
C {band_slice.sym} 2750 1760 0 0 {name=XBAND13}
T {unit 13, off while BAND_T_13 is high} 2690 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 1760 0 0 {name=lb13a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 1780 0 0 {name=lb13b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 1800 0 0 {name=lb13c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2670 1820 0 0 {name=lb13d sig_type=std_logic lab=PB}
N 2830 1800 2890 1800 {lab=X13}
N 2890 1800 2890 1780 {lab=X13}
N 2890 1780 3380 1780 {lab=X13}
C {devices/lab_wire.sym} 2890 1780 0 0 {name=lb13e sig_type=std_logic lab=X13}
C {asap7/nfet.sym} 2950 1720 1 0 {name=MUNIT13_0 model=nmos_slvt nfin=22 l=100n}
T {unit 13, one band step, about 6.5 %} 2900 1805 0 0 0.2 0.2 {}
N 2950 1700 2950 1560 {lab=P0}
N 2920 1740 2920 1780 {lab=X13}
N 2980 1740 2980 1780 {lab=X13}
C {devices/lab_pin.sym} 2950 1740 1 0 {name=lb13f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3150 1720 1 0 {name=MUNIT13_1 model=nmos_slvt nfin=22 l=100n}
T {unit 13, one band step, about 6.5 %} 3100 1805 0 0 0.2 0.2 {}
N 3150 1700 3150 1590 {lab=P1}
N 3120 1740 3120 1780 {lab=X13}
N 3180 1740 3180 1780 {lab=X13}
C {devices/lab_pin.sym} 3150 1740 1 0 {name=lb13g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 3350 1720 1 0 {name=MUNIT13_2 model=nmos_slvt nfin=22 l=100n}
T {unit 13, one band step, about 6.5 %} 3300 1805 0 0 0.2 0.2 {}
N 3350 1700 3350 1620 {lab=P2}
N 3320 1740 3320 1780 {lab=X13}
N 3380 1740 3380 1780 {lab=X13}
C {devices/lab_pin.sym} 3350 1740 1 0 {name=lb13h sig_type=std_logic lab=VSS}
C {band_slice.sym} 3600 1760 0 0 {name=XBAND14}
T {unit 14, off while BAND_T_14 is high} 3540 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3520 1760 0 0 {name=lb14a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 1780 0 0 {name=lb14b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 1800 0 0 {name=lb14c sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3520 1820 0 0 {name=lb14d sig_type=std_logic lab=PB}
N 3680 1800 3740 1800 {lab=X14}
N 3740 1800 3740 1780 {lab=X14}
N 3740 1780 4230 1780 {lab=X14}
C {devices/lab_wire.sym} 3740 1780 0 0 {name=lb14e sig_type=std_logic lab=X14}
C {asap7/nfet.sym} 3800 1720 1 0 {name=MUNIT14_0 model=nmos_slvt nfin=21 l=100n}
T {unit 14, one band step, about 6.5 %} 3750 1805 0 0 0.2 0.2 {}
N 3800 1700 3800 1560 {lab=P0}
N 3770 1740 3770 1780 {lab=X14}
N 3830 1740 3830 1780 {lab=X14}
C {devices/lab_pin.sym} 3800 1740 1 0 {name=lb14f sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4000 1720 1 0 {name=MUNIT14_1 model=nmos_slvt nfin=21 l=100n}
T {unit 14, one band step, about 6.5 %} 3950 1805 0 0 0.2 0.2 {}
N 4000 1700 4000 1590 {lab=P1}
N 3970 1740 3970 1780 {lab=X14}
N 4030 1740 4030 1780 {lab=X14}
C {devices/lab_pin.sym} 4000 1740 1 0 {name=lb14g sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 4200 1720 1 0 {name=MUNIT14_2 model=nmos_slvt nfin=21 l=100n}
T {unit 14, one band step, about 6.5 %} 4150 1805 0 0 0.2 0.2 {}
N 4200 1700 4200 1620 {lab=P2}
N 4170 1740 4170 1780 {lab=X14}
N 4230 1740 4230 1780 {lab=X14}
C {devices/lab_pin.sym} 4200 1740 1 0 {name=lb14h sig_type=std_logic lab=VSS}
T {Operating point at tt, band 9, VTUNE 0.35 V (VMID), 4.52 GHz} 3300 -300 0 0 0.2 0.2 {}
T {VRING 0.512 V, I(VRING) 387 uA} 3300 -278 0 0 0.2 0.2 {}
T {P0 swings 0 to 0.521 V} 3300 -256 0 0 0.2 0.2 {}
T {I(MREF) 1.09 uA, I(MPBDIODE) 1.17 uA} 3300 -234 0 0 0.2 0.2 {}
T {NB 0.306 V, PB 0.395 V} 3300 -212 0 0 0.2 0.2 {}
T {X0 to X8 0.70 V (units out), X9 to X14 1.7 mV (units in)} 3300 -190 0 0 0.2 0.2 {}
T {Each unit 39 nA up, 36 nA down with X at 0.35 V} 3300 -168 0 0 0.2 0.2 {}
