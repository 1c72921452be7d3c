v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump reference, current-steering output and the replica loop that sets NBIAS} -500 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=PDB}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=CP_CODE_4}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=CP_CODE_3}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=CP_CODE_2}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=CP_CODE_1}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=CP_CODE_0}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=IB_CP}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=OUT}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=DUMMY}
C {devices/opin.sym} -300 520 0 0 {name=p14 lab=NBIAS}
C {devices/opin.sym} -300 560 0 0 {name=p15 lab=PBIAS}
C {asap7/nfet.sym} 200 0 0 0 {name=MIB[7:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {8 units, 1 uA in: 1/8 uA a unit} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MDAC0 model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 units for code bit 0} 680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=MCODE0 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=CP_CODE_0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 1180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 0 0 0 {name=MDAC1[1:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2 units for code bit 1} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MCODE1 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=CP_CODE_1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MDAC2[3:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {4 units for code bit 2} 2680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 0 0 0 {name=MCODE2 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=CP_CODE_2}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l27 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MDAC3[7:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l29 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l30 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {8 units for code bit 3} 3680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 250 0 0 {name=MCODE3 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 180 250 0 0 {name=l34 sig_type=std_logic lab=CP_CODE_3}
C {devices/lab_pin.sym} 220 280 0 0 {name=l35 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 220 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 250 0 0 {name=MDAC4[15:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 720 220 0 0 {name=l37 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 680 250 0 0 {name=l38 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 720 280 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {16 units for code bit 4} 680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 250 0 0 {name=MCODE4 model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=CP_CODE_4}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {code switch, tiny drop} 1180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 250 0 0 {name=MREF[7:0] model=pmos_lvt nfin=1 l=1u}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l49 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l50 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {8 units: unit current as the UP array} 2180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 250 0 0 {name=MPM[63:0] model=pmos_lvt nfin=1 l=1u}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l57 sig_type=std_logic lab=RU}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l58 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {64 units: UP replica, as MUP} 3180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 250 0 0 {name=MND[63:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l61 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {64 units: DN replica, as MDN} 3680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 500 0 0 {name=MENP model=pmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 470 0 0 {name=l69 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 680 500 0 0 {name=l70 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 530 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {min inverter} 680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 500 0 0 {name=MENN model=nmos_lvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {min inverter} 1180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 500 0 0 {name=MUP[63:0] model=pmos_lvt nfin=1 l=1u}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l77 sig_type=std_logic lab=UPD}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l78 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {64 units, 1u L for low gm/Id} 1680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 500 0 0 {name=MDN[63:0] model=nmos_slvt nfin=1 l=2u}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l81 sig_type=std_logic lab=DND}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l82 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {64 units, 2u L for low gm/Id} 2180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 500 0 0 {name=MUO model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l86 sig_type=std_logic lab=GUO}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l87 sig_type=std_logic lab=UPD}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {slvt: low drop at OUT 0.15 V} 2680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 500 0 0 {name=MUD model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l89 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l90 sig_type=std_logic lab=GUD}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l91 sig_type=std_logic lab=UPD}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {same as MUO} 3180 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 500 0 0 {name=MDO model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l93 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l94 sig_type=std_logic lab=GDO}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l95 sig_type=std_logic lab=DND}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {slvt: low drop at OUT 0.55 V} 3680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 750 0 0 {name=MDD model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 220 720 0 0 {name=l97 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 180 750 0 0 {name=l98 sig_type=std_logic lab=GDD}
C {devices/lab_pin.sym} 220 780 0 0 {name=l99 sig_type=std_logic lab=DND}
C {devices/lab_pin.sym} 220 750 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {same as MDO} 180 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 750 0 0 {name=MRU model=pmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 720 720 0 0 {name=l101 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 680 750 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 780 0 0 {name=l103 sig_type=std_logic lab=RU}
C {devices/lab_pin.sym} 720 750 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {as MUO, held on} 680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 750 0 0 {name=MRD model=nmos_slvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l105 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l107 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {as MDO, held on} 1180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 750 0 0 {name=MAT model=nmos_slvt nfin=8 l=2u}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l109 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l110 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {8 MIB units: 1 uA tail} 1680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 750 0 0 {name=MAX[3:0] model=nmos_slvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l113 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l114 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l115 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {4 copies for offset, slvt for range} 2180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 750 0 0 {name=MAO[3:0] model=nmos_slvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l117 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l118 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l119 sig_type=std_logic lab=AT}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {same as MAX} 2680 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 750 0 0 {name=MALX[1:0] model=pmos_slvt nfin=2 l=200n}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l121 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l122 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {low VSG keeps MAX saturated} 3180 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 750 0 0 {name=MALO[1:0] model=pmos_slvt nfin=2 l=200n}
C {devices/lab_pin.sym} 3720 720 0 0 {name=l125 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 3680 750 0 0 {name=l126 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 3720 780 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 750 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {same as MALX} 3680 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1000 0 0 {name=MAPX[1:0] model=pmos_slvt nfin=2 l=200n}
C {devices/lab_pin.sym} 220 970 0 0 {name=l129 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l130 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {copies MALX into NBIAS} 180 1045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1000 0 0 {name=MAPO[1:0] model=pmos_slvt nfin=2 l=200n}
C {devices/lab_pin.sym} 720 970 0 0 {name=l133 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l134 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {copies MALO} 680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1000 0 0 {name=MANM model=nmos_slvt nfin=4 l=2u}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {MDN type, so AM sits near NBIAS} 1180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1000 0 0 {name=MANO model=nmos_slvt nfin=4 l=2u}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l141 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l142 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {same as MANM} 1680 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1000 0 0 {name=CMILLER value=\{150f*cfac\}}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l145 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l146 sig_type=std_logic lab=X}
T {Miller: 60 deg at ff} 2180 1045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1250 0 0 {name=MGUOA model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l149 sig_type=std_logic lab=GUO}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l150 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {NAND pull-up, drives MUO} 180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1250 0 0 {name=MGUOB model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l153 sig_type=std_logic lab=GUO}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l154 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {holds MUO off when disabled} 680 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1250 0 0 {name=MGUOC model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l157 sig_type=std_logic lab=GUO}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l158 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l159 sig_type=std_logic lab=SUO}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {2x fins: series pair} 1180 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 1250 0 0 {name=MGUOD model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l161 sig_type=std_logic lab=SUO}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l162 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {2x fins: series pair} 1680 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1250 0 0 {name=MGDDA model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 1220 0 0 {name=l165 sig_type=std_logic lab=GDD}
C {devices/lab_pin.sym} 2180 1250 0 0 {name=l166 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2220 1280 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1250 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {same as MGUOA} 2180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 1250 0 0 {name=MGDDB model=pmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l169 sig_type=std_logic lab=GDD}
C {devices/lab_pin.sym} 2680 1250 0 0 {name=l170 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {holds MDD on when disabled} 2680 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1250 0 0 {name=MGDDC model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3220 1220 0 0 {name=l173 sig_type=std_logic lab=GDD}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l174 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l175 sig_type=std_logic lab=SDD}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {same as MGUOC} 3180 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1250 0 0 {name=MGDDD model=nmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3720 1220 0 0 {name=l177 sig_type=std_logic lab=SDD}
C {devices/lab_pin.sym} 3680 1250 0 0 {name=l178 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3720 1280 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 1250 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {same as MGUOD} 3680 1295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1500 0 0 {name=MGDOA model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l181 sig_type=std_logic lab=GDO}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l182 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {NOR pull-down, mirror of MGUOA} 180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1500 0 0 {name=MGDOB model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l185 sig_type=std_logic lab=GDO}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l186 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {holds MDO off when disabled} 680 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1500 0 0 {name=MGDOC model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l189 sig_type=std_logic lab=GDO}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l190 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l191 sig_type=std_logic lab=SDO}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {2x fins: series pair} 1180 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 1500 0 0 {name=MGDOD model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l193 sig_type=std_logic lab=SDO}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l194 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {2x fins: series pair} 1680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 1500 0 0 {name=MGUDA model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l197 sig_type=std_logic lab=GUD}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l198 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {same as MGDOA} 2180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1500 0 0 {name=MGUDB model=nmos_lvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l201 sig_type=std_logic lab=GUD}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l202 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {holds MUD on when disabled} 2680 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 1500 0 0 {name=MGUDC model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l205 sig_type=std_logic lab=GUD}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l206 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3220 1530 0 0 {name=l207 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {same as MGDOC} 3180 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 1500 0 0 {name=MGUDD model=pmos_lvt nfin=4 l=20n}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l209 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l210 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {same as MGDOD} 3680 1545 0 0 0.2 0.2 {}
