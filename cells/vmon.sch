v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=IB_VM}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=VT_HI}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=VT_LO}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=VMID}
C {devices/res.sym} 200 0 0 0 {name=RL4 value=\{2.5k*rfac\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VH}
T {5/14 of 7k, ratio holds over rfac} 180 45 0 0 0.2 0.2 {}
C {devices/res.sym} 700 0 0 0 {name=RL3 value=\{1k*rfac\}}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l3 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 sig_type=std_logic lab=VMID}
T {VH = 9/14 VDD = 0.45 V} 680 45 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 0 0 0 {name=RL2 value=\{1k*rfac\}}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l6 sig_type=std_logic lab=VL}
T {VMID = VDD/2, 1.75k tap drives preset} 1180 45 0 0 0.2 0.2 {}
C {devices/res.sym} 1700 0 0 0 {name=RL1 value=\{2.5k*rfac\}}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l7 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VL = 5/14 VDD = 0.25 V} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MD model=nmos_rvt nfin=2 l=40n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l9 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l10 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {diode for IB_VM, 1 uA} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MHA[15:0] model=nmos_slvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=HAN}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=HTL}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {16 instances: 7 mV sigma pair offset} 2680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 0 0 0 {name=MHB[15:0] model=nmos_slvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l17 sig_type=std_logic lab=HAP}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l18 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l19 sig_type=std_logic lab=HTL}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {16 instances: 7 mV sigma pair offset} 3180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 0 0 0 {name=MHT model=nmos_rvt nfin=4 l=40n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l21 sig_type=std_logic lab=HTL}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l22 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2x MD, 2 uA tail} 3680 45 0 0 0.2 0.2 {}
C {devices/res.sym} 200 250 0 0 {name=RHA value=\{200k*rfac\}}
C {devices/lab_pin.sym} 200 220 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 280 0 0 {name=l26 sig_type=std_logic lab=HAN}
T {gain near 5, 0.2 V drop} 180 295 0 0 0.2 0.2 {}
C {devices/res.sym} 700 250 0 0 {name=RHB value=\{200k*rfac\}}
C {devices/lab_pin.sym} 700 220 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 280 0 0 {name=l28 sig_type=std_logic lab=HAP}
T {gain near 5, 0.2 V drop} 680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 250 0 0 {name=MHS model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l29 sig_type=std_logic lab=HSX}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {clocked tail} 1180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 250 0 0 {name=MH1[3:0] model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l33 sig_type=std_logic lab=HX1}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l34 sig_type=std_logic lab=HAP}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l35 sig_type=std_logic lab=HSX}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4 instances, offset / preamp gain} 1680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 250 0 0 {name=MH2[3:0] model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l37 sig_type=std_logic lab=HX2}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l38 sig_type=std_logic lab=HAN}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l39 sig_type=std_logic lab=HSX}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {4 instances, offset / preamp gain} 2180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 250 0 0 {name=MH3 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l41 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l42 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l43 sig_type=std_logic lab=HX1}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {regeneration} 2680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 250 0 0 {name=MH4 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l45 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l46 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l47 sig_type=std_logic lab=HX2}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {regeneration} 3180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 250 0 0 {name=MH5 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l49 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l50 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {regeneration} 3680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 500 0 0 {name=MH6 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l53 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l54 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 220 530 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {regeneration} 180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 500 0 0 {name=MH7 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 470 0 0 {name=l57 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 680 500 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 530 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {precharge} 680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 500 0 0 {name=MH8 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {precharge} 1180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 500 0 0 {name=MH9 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l65 sig_type=std_logic lab=HX1}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {precharge, no memory} 1680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 500 0 0 {name=MH10 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l69 sig_type=std_logic lab=HX2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {precharge, no memory} 2180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 500 0 0 {name=MHQPA model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l73 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l74 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {min NAND} 2680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 500 0 0 {name=MHQPB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l77 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l78 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {min NAND} 3180 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 500 0 0 {name=MHQNA model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 470 0 0 {name=l81 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l82 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 3720 530 0 0 {name=l83 sig_type=std_logic lab=HQN}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {min NAND} 3680 545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 750 0 0 {name=MHQNB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 720 0 0 {name=l85 sig_type=std_logic lab=HQN}
C {devices/lab_pin.sym} 180 750 0 0 {name=l86 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 220 780 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 750 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {min NAND} 180 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 750 0 0 {name=MHQBPA model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 720 0 0 {name=l89 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 680 750 0 0 {name=l90 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 720 780 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 750 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {min NAND} 680 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 750 0 0 {name=MHQBPB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l93 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l94 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {min NAND} 1180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 750 0 0 {name=MHQBNA model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l97 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l98 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l99 sig_type=std_logic lab=HQBN}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {min NAND} 1680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 750 0 0 {name=MHQBNB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l101 sig_type=std_logic lab=HQBN}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l102 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {min NAND} 2180 795 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 750 0 0 {name=MHOP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l105 sig_type=std_logic lab=VT_HI}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l106 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {drives controller input} 2680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 750 0 0 {name=MHON model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l109 sig_type=std_logic lab=VT_HI}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l110 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {drives controller input} 3180 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 750 0 0 {name=MLA[15:0] model=nmos_slvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 720 0 0 {name=l113 sig_type=std_logic lab=LAN}
C {devices/lab_pin.sym} 3680 750 0 0 {name=l114 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 3720 780 0 0 {name=l115 sig_type=std_logic lab=LTL}
C {devices/lab_pin.sym} 3720 750 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {16 instances: 7 mV sigma pair offset} 3680 795 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1000 0 0 {name=MLB[15:0] model=nmos_slvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 970 0 0 {name=l117 sig_type=std_logic lab=LAP}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l118 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l119 sig_type=std_logic lab=LTL}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {16 instances: 7 mV sigma pair offset} 180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1000 0 0 {name=MLT model=nmos_rvt nfin=4 l=40n}
C {devices/lab_pin.sym} 720 970 0 0 {name=l121 sig_type=std_logic lab=LTL}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l122 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {2x MD, 2 uA tail} 680 1045 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 1000 0 0 {name=RLA value=\{200k*rfac\}}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l126 sig_type=std_logic lab=LAN}
T {gain near 5, 0.2 V drop} 1180 1045 0 0 0.2 0.2 {}
C {devices/res.sym} 1700 1000 0 0 {name=RLB value=\{200k*rfac\}}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l128 sig_type=std_logic lab=LAP}
T {gain near 5, 0.2 V drop} 1680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 1000 0 0 {name=MLS model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l129 sig_type=std_logic lab=LSX}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l130 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {clocked tail} 2180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1000 0 0 {name=ML1[3:0] model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l133 sig_type=std_logic lab=LX1}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l134 sig_type=std_logic lab=LAP}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l135 sig_type=std_logic lab=LSX}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {4 instances, offset / preamp gain} 2680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1000 0 0 {name=ML2[3:0] model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l137 sig_type=std_logic lab=LX2}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l138 sig_type=std_logic lab=LAN}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l139 sig_type=std_logic lab=LSX}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {4 instances, offset / preamp gain} 3180 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 1000 0 0 {name=ML3 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3720 970 0 0 {name=l141 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l142 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 3720 1030 0 0 {name=l143 sig_type=std_logic lab=LX1}
C {devices/lab_pin.sym} 3720 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {regeneration} 3680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1250 0 0 {name=ML4 model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l145 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l146 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l147 sig_type=std_logic lab=LX2}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {regeneration} 180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1250 0 0 {name=ML5 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l149 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l150 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {regeneration} 680 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1250 0 0 {name=ML6 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l153 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l154 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {regeneration} 1180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 1250 0 0 {name=ML7 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l157 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l158 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1720 1280 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1250 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {precharge} 1680 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1250 0 0 {name=ML8 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 1220 0 0 {name=l161 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2180 1250 0 0 {name=l162 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2220 1280 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1250 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {precharge} 2180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 1250 0 0 {name=ML9 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l165 sig_type=std_logic lab=LX1}
C {devices/lab_pin.sym} 2680 1250 0 0 {name=l166 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {precharge, no memory} 2680 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 1250 0 0 {name=ML10 model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 1220 0 0 {name=l169 sig_type=std_logic lab=LX2}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l170 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {precharge, no memory} 3180 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 1250 0 0 {name=MLQPA model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3720 1220 0 0 {name=l173 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 3680 1250 0 0 {name=l174 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 3720 1280 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 1250 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {min NAND} 3680 1295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1500 0 0 {name=MLQPB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l177 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l178 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {min NAND} 180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1500 0 0 {name=MLQNA model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l181 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l182 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l183 sig_type=std_logic lab=LQN}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {min NAND} 680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1500 0 0 {name=MLQNB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l185 sig_type=std_logic lab=LQN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l186 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {min NAND} 1180 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 1500 0 0 {name=MLQBPA model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l189 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l190 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {min NAND} 1680 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 1500 0 0 {name=MLQBPB model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l193 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l194 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {min NAND} 2180 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 1500 0 0 {name=MLQBNA model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l197 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l198 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l199 sig_type=std_logic lab=LQBN}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {min NAND} 2680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 1500 0 0 {name=MLQBNB model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l201 sig_type=std_logic lab=LQBN}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l202 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 3220 1530 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1500 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {min NAND} 3180 1545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 1500 0 0 {name=MLOP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l205 sig_type=std_logic lab=VT_LO}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l206 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {drives controller input} 3680 1545 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1750 0 0 {name=MLON model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l209 sig_type=std_logic lab=VT_LO}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l210 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1750 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {drives controller input} 180 1795 0 0 0.2 0.2 {}
