v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump reference, current-steering output and the replica loop that sets NBIAS} -450 -760 0 0 0.3 0.3 {}
T {Operating point at tt, code 16, OUT held at 0.350 V, PD high and CP_EN high: Icp 16.5 uA into OUT} -450 -700 0 0 0.2 0.2 {}
T {Supply current about 37 uA (MUP 16.5, MPM 16.5, MREF 2.1, replica amplifier 2.2), gate logic static} -450 -670 0 0 0.2 0.2 {}
T {Gate logic quiescent: ENB 0 V, GUO 0 V, GUD 0.70 V, GDO 0 V, GDD 0.70 V, so MUO and MDD conduct} -450 -640 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -520 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -450 1000 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -450 1060 0 0 {name=p4 lab=PDB}
C {devices/ipin.sym} -450 850 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} 1190 400 0 0 {name=p6 lab=CP_CODE_4}
C {devices/ipin.sym} 940 400 0 0 {name=p7 lab=CP_CODE_3}
C {devices/ipin.sym} 690 400 0 0 {name=p8 lab=CP_CODE_2}
C {devices/ipin.sym} 440 400 0 0 {name=p9 lab=CP_CODE_1}
C {devices/ipin.sym} 190 400 0 0 {name=p10 lab=CP_CODE_0}
C {devices/iopin.sym} -200 440 0 1 {name=p11 lab=IB_CP}
C {devices/iopin.sym} 2100 40 0 0 {name=p12 lab=OUT}
C {devices/iopin.sym} 1700 0 0 1 {name=p13 lab=DUMMY}
C {devices/opin.sym} 3000 300 0 0 {name=p14 lab=NBIAS}
C {devices/opin.sym} 1600 300 0 0 {name=p15 lab=PBIAS}
T {IB_CP 1.07 uA in} -180 400 0 0 0.2 0.2 {}
T {PBIAS 0.286 V, I(MREF) 2.12 uA} 600 250 0 0 0.2 0.2 {}
T {D4 0.277 V} 1280 445 0 0 0.2 0.2 {}
N -200 440 20 440 {}
N 20 440 20 470 {}
N -20 500 -20 440 {}
N 20 500 20 530 {}
C {asap7/nfet.sym} 0 500 0 0 {name=MIB model=nmos_slvt nfin=1 l=2u m=8}
C {devices/lab_pin.sym} 20 530 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {8 units, 1 uA in: 1/8 uA a unit} -25 510 0 1 0.2 0.2 {}
N 190 400 230 400 {}
N 270 430 270 470 {}
N 270 370 270 300 {}
N 270 500 270 530 {}
C {asap7/nfet.sym} 250 400 0 0 {name=MCODE0 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 270 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 225 410 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 250 500 0 0 {name=MDAC0 model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 230 500 0 0 {name=l6 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 270 530 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {1 units for code bit 0} 225 510 0 1 0.2 0.2 {}
N 440 400 480 400 {}
N 520 430 520 470 {}
N 520 370 520 300 {}
N 520 500 520 530 {}
C {asap7/nfet.sym} 500 400 0 0 {name=MCODE1 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 520 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 475 410 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 500 500 0 0 {name=MDAC1 model=nmos_slvt nfin=1 l=2u m=2}
C {devices/lab_pin.sym} 480 500 0 0 {name=l14 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 520 530 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {2 units for code bit 1} 475 510 0 1 0.2 0.2 {}
N 690 400 730 400 {}
N 770 430 770 470 {}
N 770 370 770 300 {}
N 770 500 770 530 {}
C {asap7/nfet.sym} 750 400 0 0 {name=MCODE2 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 770 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 725 410 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 750 500 0 0 {name=MDAC2 model=nmos_slvt nfin=1 l=2u m=4}
C {devices/lab_pin.sym} 730 500 0 0 {name=l22 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 770 530 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {4 units for code bit 2} 725 510 0 1 0.2 0.2 {}
N 940 400 980 400 {}
N 1020 430 1020 470 {}
N 1020 370 1020 300 {}
N 1020 500 1020 530 {}
C {asap7/nfet.sym} 1000 400 0 0 {name=MCODE3 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 975 410 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1000 500 0 0 {name=MDAC3 model=nmos_slvt nfin=1 l=2u m=8}
C {devices/lab_pin.sym} 980 500 0 0 {name=l30 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {8 units for code bit 3} 975 510 0 1 0.2 0.2 {}
N 1190 400 1230 400 {}
N 1270 430 1270 470 {}
N 1270 370 1270 300 {}
N 1270 500 1270 530 {}
C {asap7/nfet.sym} 1250 400 0 0 {name=MCODE4 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 1225 410 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1250 500 0 0 {name=MDAC4 model=nmos_slvt nfin=1 l=2u m=16}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l38 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {16 units for code bit 4} 1225 510 0 1 0.2 0.2 {}
N 270 300 1500 300 {}
N 1500 300 1600 300 {}
N 1500 230 1500 300 {}
N 1460 200 1460 260 {}
N 1460 260 1500 260 {}
N 1500 200 1500 170 {}
C {asap7/pfet.sym} 1480 200 2 1 {name=MREF model=pmos_lvt nfin=1 l=1u m=8}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {8 units: unit current as the UP array} 1525 210 0 0 0.2 0.2 {}
T {I(MUP) 16.55 uA} 1925 -360 0 0 0.2 0.2 {}
T {UPD 0.403 V} 1910 -250 0 0 0.2 0.2 {}
T {DND 0.256 V} 1910 240 0 0 0.2 0.2 {}
N 1900 -300 1900 -330 {}
N 1900 -270 1900 -220 {}
N 1800 -220 1900 -220 {}
N 1900 -220 2000 -220 {}
N 1800 -220 1800 -190 {}
N 2000 -220 2000 -190 {}
N 1800 -130 1800 0 {}
N 1800 0 1800 130 {}
N 1700 0 1800 0 {}
N 2000 -130 2000 100 {}
N 2000 100 2000 130 {}
N 1800 190 1800 220 {}
N 2000 190 2000 220 {}
N 1800 220 1900 220 {}
N 1900 220 2000 220 {}
N 1900 220 1900 270 {}
N 1900 300 1900 330 {}
C {asap7/pfet.sym} 1880 -300 2 1 {name=MUP model=pmos_lvt nfin=1 l=1u m=64}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l79 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {64 units, 1u L for low gm/Id} 1925 -290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 -160 2 1 {name=MUD model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l90 sig_type=std_logic lab=GUD}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {same as MUO} 1755 -150 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 2020 -160 2 0 {name=MUO model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 2040 -160 0 1 {name=l86 sig_type=std_logic lab=GUO}
C {devices/lab_pin.sym} 2000 -160 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {slvt: low drop at OUT 0.15 V} 2045 -150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1780 160 0 0 {name=MDD model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1760 160 0 0 {name=l98 sig_type=std_logic lab=GDD}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as MDO} 1755 170 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 2020 160 0 1 {name=MDO model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 2040 160 0 1 {name=l94 sig_type=std_logic lab=GDO}
C {devices/lab_pin.sym} 2000 160 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {slvt: low drop at OUT 0.55 V} 2045 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1880 300 0 0 {name=MDN model=nmos_slvt nfin=1 l=2u m=64}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l82 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {64 units, 2u L for low gm/Id} 1925 310 0 0 0.2 0.2 {}
T {LO 0.493 V} 2630 30 0 0 0.2 0.2 {}
T {LX 0.492 V} 2790 40 0 0 0.2 0.2 {}
T {AT 0.239 V, I(MAT) 1.05 uA} 2710 165 0 0 0.2 0.2 {}
T {AM 0.305 V} 2470 230 0 0 0.2 0.2 {}
T {NBIAS 0.354 V} 3010 215 0 0 0.2 0.2 {}
T {X 0.3505 V} 3210 40 0 0 0.2 0.2 {}
T {RU 0.403 V} 3210 -150 0 0 0.2 0.2 {}
T {RD 0.316 V} 3210 205 0 0 0.2 0.2 {}
N 2000 100 2100 100 {}
N 2100 100 2580 100 {}
N 2100 100 2100 40 {}
N 2620 130 2620 160 {}
N 2780 130 2780 160 {}
N 2620 160 2700 160 {}
N 2700 160 2780 160 {}
N 2700 160 2700 190 {}
N 2700 220 2700 250 {}
N 2620 -50 2620 -80 {}
N 2620 -20 2620 20 {}
N 2620 20 2620 70 {}
N 2460 -50 2460 -80 {}
N 2500 -50 2540 -50 {}
N 2540 -50 2580 -50 {}
N 2540 -50 2540 20 {}
N 2540 20 2620 20 {}
N 2460 -20 2460 270 {}
N 2460 270 2460 300 {}
N 2460 330 2460 360 {}
N 2500 330 2540 330 {}
N 2540 330 2900 330 {}
N 2460 270 2540 270 {}
N 2540 270 2540 330 {}
N 2940 330 2940 360 {}
N 2780 -50 2780 -80 {}
N 2780 -20 2780 20 {}
N 2780 20 2780 70 {}
N 2940 -50 2940 -80 {}
N 2820 -50 2860 -50 {}
N 2860 -50 2900 -50 {}
N 2860 -50 2860 20 {}
N 2860 20 2780 20 {}
N 2940 -20 2940 200 {}
N 2940 200 2940 300 {}
N 2940 200 3000 200 {}
N 3000 200 3040 200 {}
N 3000 200 3000 300 {}
N 2820 100 3100 100 {}
N 3100 100 3200 100 {}
N 3100 200 3100 100 {}
C {devices/lab_wire.sym} 2620 0 3 0 {name=l117 sig_type=std_logic lab=LO}
C {devices/lab_wire.sym} 2780 0 3 0 {name=l113 sig_type=std_logic lab=LX}
C {devices/lab_wire.sym} 3200 0 3 0 {name=l114 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 1900 -245 3 0 {name=l77 sig_type=std_logic lab=UPD}
C {devices/lab_wire.sym} 1900 245 3 0 {name=l81 sig_type=std_logic lab=DND}
C {devices/lab_wire.sym} 3200 -150 3 0 {name=l57 sig_type=std_logic lab=RU}
C {devices/lab_wire.sym} 3200 210 3 0 {name=l61 sig_type=std_logic lab=RD}
C {devices/lab_wire.sym} 2700 175 3 0 {name=l109 sig_type=std_logic lab=AT}
C {devices/lab_wire.sym} 2460 150 3 0 {name=l133 sig_type=std_logic lab=AM}
C {devices/lab_wire.sym} 1270 450 3 0 {name=l37 sig_type=std_logic lab=D4}
C {asap7/nfet.sym} 2600 100 0 0 {name=MAO model=nmos_slvt nfin=2 l=20n m=4}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {4 units, same as MAX} 2575 110 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 2800 100 0 1 {name=MAX model=nmos_slvt nfin=2 l=20n m=4}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {4 units for offset, slvt for range} 2825 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2680 220 0 0 {name=MAT model=nmos_slvt nfin=8 l=2u}
C {devices/lab_pin.sym} 2660 220 0 0 {name=l110 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 2700 250 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {8 MIB units: 1 uA tail} 2655 230 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 2600 -50 2 1 {name=MALO model=pmos_slvt nfin=2 l=200n m=2}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {2 units, same as MALX} 2645 -40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2480 -50 2 0 {name=MAPO model=pmos_slvt nfin=2 l=200n m=2}
C {devices/lab_pin.sym} 2460 -80 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {2 units, copies MALO} 2435 -40 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 2480 330 0 1 {name=MANM model=nmos_slvt nfin=4 l=2u}
C {devices/lab_pin.sym} 2460 360 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {MDN type, so AM sits near NBIAS} 2435 340 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 2920 330 0 0 {name=MANO model=nmos_slvt nfin=4 l=2u}
C {devices/lab_pin.sym} 2940 360 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {same as MANM} 2965 340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 -50 2 0 {name=MALX model=pmos_slvt nfin=2 l=200n m=2}
C {devices/lab_pin.sym} 2780 -80 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {2 units, low VSG keeps MAX saturated} 2755 -110 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 2920 -50 2 1 {name=MAPX model=pmos_slvt nfin=2 l=200n m=2}
C {devices/lab_pin.sym} 2940 -80 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {2 units, copies MALX into NBIAS} 2965 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3070 200 3 0 {name=CMILLER value=\{150f*cfac\}}
T {Miller: 60 deg at ff} 3040 225 0 0 0.2 0.2 {}
N 3200 -200 3200 -230 {}
N 3200 -170 3200 -130 {}
N 3200 -70 3200 100 {}
N 3200 100 3200 130 {}
N 3200 190 3200 230 {}
N 3200 260 3200 290 {}
C {asap7/pfet.sym} 3180 -200 2 1 {name=MPM model=pmos_lvt nfin=1 l=1u m=64}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l58 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {64 units: UP replica, as MUP} 3225 -190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3180 -100 2 1 {name=MRU model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3160 -100 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3200 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {as MUO, held on} 3225 -90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3180 160 0 0 {name=MRD model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3160 160 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3200 160 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MDO, held on} 3225 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3180 260 0 0 {name=MND model=nmos_slvt nfin=1 l=2u m=64}
C {devices/lab_pin.sym} 3160 260 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 3200 290 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {64 units: DN replica, as MDN} 3225 270 0 0 0.2 0.2 {}
N -280 800 -280 770 {}
N -280 830 -280 850 {}
N -280 850 -280 870 {}
N -280 850 -200 850 {}
N -320 800 -320 850 {}
N -320 850 -320 900 {}
N -450 850 -320 850 {}
N -280 900 -280 930 {}
C {asap7/pfet.sym} -300 800 2 1 {name=MENP model=pmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} -280 770 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {min inverter} -345 810 0 1 0.2 0.2 {}
C {asap7/nfet.sym} -300 900 0 0 {name=MENN model=nmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} -280 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {min inverter} -345 910 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -200 850 0 1 {name=l69 sig_type=std_logic lab=ENB}
N 220 800 220 770 {}
N 300 800 300 770 {}
N 220 830 220 860 {}
N 300 830 300 860 {}
N 220 860 260 860 {}
N 260 860 300 860 {}
N 260 860 260 900 {}
N 300 860 380 860 {}
N 260 960 260 1000 {}
N 260 1030 260 1060 {}
C {asap7/pfet.sym} 200 800 2 1 {name=MGUOA model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 180 800 0 0 {name=l150 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 770 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives MUO} 175 810 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 320 800 2 0 {name=MGUOB model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 340 800 0 1 {name=l154 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 300 770 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {holds MUO off when disabled} 345 810 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 240 930 0 0 {name=MGUOC model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 220 930 0 0 {name=l158 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 260 930 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {2x fins: series pair} 215 940 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 240 1030 0 0 {name=MGUOD model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l162 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 260 1060 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {2x fins: series pair} 215 1040 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 380 860 0 1 {name=l157 sig_type=std_logic lab=GUO}
N 720 800 720 770 {}
N 800 800 800 770 {}
N 720 830 720 860 {}
N 800 830 800 860 {}
N 720 860 760 860 {}
N 760 860 800 860 {}
N 760 860 760 900 {}
N 800 860 880 860 {}
N 760 960 760 1000 {}
N 760 1030 760 1060 {}
C {asap7/pfet.sym} 700 800 2 1 {name=MGDDA model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 680 800 0 0 {name=l166 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 720 770 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {same as MGUOA} 675 810 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 820 800 2 0 {name=MGDDB model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 840 800 0 1 {name=l170 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 800 770 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {holds MDD on when disabled} 845 810 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 930 0 0 {name=MGDDC model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 930 0 0 {name=l174 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 760 930 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {same as MGUOC} 715 940 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 740 1030 0 0 {name=MGDDD model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l178 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 760 1060 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {same as MGUOD} 715 1040 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} 880 860 0 1 {name=l173 sig_type=std_logic lab=GDD}
N 1260 800 1260 770 {}
N 1260 830 1260 870 {}
N 1260 930 1260 960 {}
N 1220 960 1260 960 {}
N 1260 960 1300 960 {}
N 1220 960 1220 1000 {}
N 1300 960 1300 1000 {}
N 1300 960 1380 960 {}
N 1220 1030 1220 1060 {}
N 1300 1030 1300 1060 {}
C {asap7/pfet.sym} 1240 800 2 1 {name=MGDOD model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l194 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {2x fins: series pair} 1215 810 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 1240 900 2 1 {name=MGDOC model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l190 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {2x fins: series pair} 1215 910 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1030 0 0 {name=MGDOA model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l182 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1220 1060 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {NOR pull-down, mirror of MGUOA} 1175 1040 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1320 1030 0 1 {name=MGDOB model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1340 1030 0 1 {name=l186 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1300 1060 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {holds MDO off when disabled} 1345 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 960 0 1 {name=l185 sig_type=std_logic lab=GDO}
N 1760 800 1760 770 {}
N 1760 830 1760 870 {}
N 1760 930 1760 960 {}
N 1720 960 1760 960 {}
N 1760 960 1800 960 {}
N 1720 960 1720 1000 {}
N 1800 960 1800 1000 {}
N 1800 960 1880 960 {}
N 1720 1030 1720 1060 {}
N 1800 1030 1800 1060 {}
C {asap7/pfet.sym} 1740 800 2 1 {name=MGUDD model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l210 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1760 770 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {same as MGDOD} 1715 810 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 1740 900 2 1 {name=MGUDC model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l206 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1760 900 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {same as MGDOC} 1715 910 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1030 0 0 {name=MGUDA model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l198 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1720 1060 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {same as MGDOA} 1675 1040 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1820 1030 0 1 {name=MGUDB model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1840 1030 0 1 {name=l202 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {holds MUD on when disabled} 1845 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 960 0 1 {name=l201 sig_type=std_logic lab=GUD}
