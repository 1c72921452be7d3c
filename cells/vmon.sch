v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 -330 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} 1380 -100 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 400 -240 0 0 {name=p5 lab=IB_VM}
C {devices/opin.sym} 3100 -340 0 0 {name=p6 lab=VT_HI}
C {devices/opin.sym} 3100 360 0 0 {name=p7 lab=VT_LO}
C {devices/opin.sym} 200 -260 0 0 {name=p8 lab=VMID}
T {Ladder and tail bias} -60 -620 0 0 0.4 0.4 {}
T {VT_HI comparator: preamp, clocked latch, set-reset latch, output} 500 -620 0 0 0.4 0.4 {}
T {VT_LO comparator} 500 80 0 0 0.4 0.4 {}
N 100 -470 100 -560 {lab=VDD}
N 100 -410 100 -380 {lab=VH}
N 100 -380 100 -350 {lab=VH}
N 100 -290 100 -260 {lab=VMID}
N 100 -260 100 -230 {lab=VMID}
N 100 -260 200 -260 {lab=VMID}
N 100 -170 100 -140 {lab=VL}
N 100 -140 100 -110 {lab=VL}
N 100 -50 100 0 {lab=VSS}
C {devices/lab_wire.sym} 100 -380 0 0 {name=lv1 sig_type=std_logic lab=VH}
C {devices/lab_wire.sym} 100 -140 0 0 {name=lv2 sig_type=std_logic lab=VL}
C {devices/res.sym} 100 -440 0 0 {name=RL4 value=\{2.5k*rfac\}}
T {5/14 of 7k, ratio holds over rfac} 130 -450 0 0 0.2 0.2 {}
C {devices/res.sym} 100 -320 0 0 {name=RL3 value=\{1k*rfac\}}
T {VH = 9/14 VDD = 0.45 V} 130 -330 0 0 0.2 0.2 {}
C {devices/res.sym} 100 -200 0 0 {name=RL2 value=\{1k*rfac\}}
T {VMID = VDD/2, 1.75k tap drives preset} 130 -210 0 0 0.2 0.2 {}
C {devices/res.sym} 100 -80 0 0 {name=RL1 value=\{2.5k*rfac\}}
T {VL = 5/14 VDD = 0.25 V} 130 -90 0 0 0.2 0.2 {}
N 360 -100 360 -150 {lab=IB_VM}
N 360 -150 400 -150 {lab=IB_VM}
N 400 -150 400 -130 {lab=IB_VM}
N 400 -240 400 -150 {lab=IB_VM}
N 400 -70 400 0 {lab=VSS}
N 400 -100 430 -100 {lab=VSS}
C {devices/lab_pin.sym} 430 -100 0 1 {name=lv3 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 380 -100 0 0 {name=MD model=nmos_rvt nfin=2 l=40n}
T {diode for IB_VM, 1 uA} 430 -60 0 0 0.2 0.2 {}
N -100 -560 3100 -560 {lab=VDD}
N -100 0 3100 0 {lab=VSS}
N 520 -490 520 -560 {lab=VDD}
N 720 -490 720 -560 {lab=VDD}
N 520 -430 520 -400 {lab=HAN}
N 520 -400 520 -360 {lab=HAN}
N 720 -430 720 -380 {lab=HAP}
N 720 -380 720 -360 {lab=HAP}
N 520 -300 520 -260 {lab=HTL}
N 720 -300 720 -260 {lab=HTL}
N 520 -260 620 -260 {lab=HTL}
N 620 -260 720 -260 {lab=HTL}
N 620 -260 620 -230 {lab=HTL}
N 620 -170 620 0 {lab=VSS}
N 400 -330 480 -330 {lab=VTUNE}
N 760 -330 800 -330 {lab=VH}
N 580 -200 550 -200 {lab=IB_VM}
N 520 -330 550 -330 {lab=VSS}
N 720 -330 690 -330 {lab=VSS}
N 620 -200 650 -200 {lab=VSS}
C {devices/lab_pin.sym} 800 -330 0 1 {name=lh1 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 550 -200 0 0 {name=lh2 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 550 -330 0 1 {name=lh3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 -330 0 0 {name=lh4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 650 -200 0 1 {name=lh5 sig_type=std_logic lab=VSS}
C {devices/res.sym} 520 -460 0 0 {name=RHA value=\{200k*rfac\}}
T {gain near 5, 0.2 V drop} 550 -500 0 0 0.2 0.2 {}
C {devices/res.sym} 720 -460 0 0 {name=RHB value=\{200k*rfac\}}
T {gain near 5, 0.2 V drop} 750 -500 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 -330 0 0 {name=MHA model=nmos_slvt nfin=1 l=20n m=16}
T {16 units: 7 mV sigma pair offset} 360 -300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 -330 0 1 {name=MHB model=nmos_slvt nfin=1 l=20n m=16}
T {16 units: 7 mV sigma pair offset} 780 -300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 -200 0 0 {name=MHT model=nmos_rvt nfin=4 l=40n}
T {2x MD, 2 uA tail} 650 -160 0 0 0.2 0.2 {}
N 520 -400 960 -400 {lab=HAN}
N 960 -400 960 -20 {lab=HAN}
N 960 -20 1800 -20 {lab=HAN}
N 1800 -20 1800 -190 {lab=HAN}
N 1800 -190 1590 -190 {lab=HAN}
N 720 -380 980 -380 {lab=HAP}
N 980 -380 980 -190 {lab=HAP}
N 980 -190 1310 -190 {lab=HAP}
N 1450 -70 1450 0 {lab=VSS}
N 1350 -160 1350 -140 {lab=HSX}
N 1550 -160 1550 -140 {lab=HSX}
N 1350 -140 1450 -140 {lab=HSX}
N 1450 -140 1550 -140 {lab=HSX}
N 1450 -140 1450 -130 {lab=HSX}
N 1350 -280 1350 -220 {lab=HX1}
N 1550 -280 1550 -220 {lab=HX2}
N 1350 -400 1350 -340 {lab=HO1}
N 1550 -400 1550 -340 {lab=HO2}
N 1310 -430 1310 -310 {lab=HO2}
N 1590 -430 1590 -310 {lab=HO1}
N 1350 -375 1590 -375 {lab=HO1}
N 1550 -355 1310 -355 {lab=HO2}
N 1350 -460 1350 -560 {lab=VDD}
N 1550 -460 1550 -560 {lab=VDD}
N 1200 -460 1200 -560 {lab=VDD}
N 1700 -460 1700 -560 {lab=VDD}
N 1200 -400 1350 -400 {lab=HO1}
N 1700 -400 1550 -400 {lab=HO2}
N 1200 -220 1350 -220 {lab=HX1}
N 1700 -220 1550 -220 {lab=HX2}
N 1200 -280 1200 -300 {lab=VDD}
N 1700 -280 1700 -300 {lab=VDD}
N 1590 -340 1640 -340 {lab=HO1}
N 1310 -340 1260 -340 {lab=HO2}
N 1410 -100 1380 -100 {lab=CLK}
N 1160 -430 1130 -430 {lab=CLK}
N 1160 -250 1130 -250 {lab=CLK}
N 1740 -430 1770 -430 {lab=CLK}
N 1740 -250 1770 -250 {lab=CLK}
N 1350 -190 1380 -190 {lab=VSS}
N 1550 -190 1520 -190 {lab=VSS}
N 1350 -310 1380 -310 {lab=VSS}
N 1550 -310 1520 -310 {lab=VSS}
N 1350 -430 1380 -430 {lab=VDD}
N 1550 -430 1520 -430 {lab=VDD}
N 1200 -430 1230 -430 {lab=VDD}
N 1700 -430 1670 -430 {lab=VDD}
N 1200 -250 1230 -250 {lab=VDD}
N 1700 -250 1670 -250 {lab=VDD}
N 1450 -100 1480 -100 {lab=VSS}
C {devices/lab_pin.sym} 1130 -430 0 0 {name=lh6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1130 -250 0 0 {name=lh7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1770 -430 0 1 {name=lh8 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1770 -250 0 1 {name=lh9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1200 -300 1 1 {name=lh10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -300 1 1 {name=lh11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -340 0 1 {name=lh12 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=lh13 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=lh14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=lh15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -310 0 1 {name=lh16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=lh17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -430 0 1 {name=lh18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=lh19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 -430 0 1 {name=lh20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 -430 0 0 {name=lh21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 -250 0 1 {name=lh22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 -250 0 0 {name=lh23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=lh24 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1430 -100 0 0 {name=MHS model=nmos_rvt nfin=4 l=20n}
T {clocked tail} 1470 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1330 -190 0 0 {name=MH1 model=nmos_rvt nfin=2 l=20n m=4}
T {4 units, offset / preamp gain} 1370 -170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1570 -190 0 1 {name=MH2 model=nmos_rvt nfin=2 l=20n m=4}
T {4 units, offset / preamp gain} 1600 -170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1330 -310 0 0 {name=MH3 model=nmos_rvt nfin=2 l=20n}
T {regeneration} 1390 -300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1570 -310 0 1 {name=MH4 model=nmos_rvt nfin=2 l=20n}
T {regeneration} 1480 -290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1330 -430 2 1 {name=MH5 model=pmos_rvt nfin=1 l=20n}
T {regeneration} 1390 -470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1570 -430 2 0 {name=MH6 model=pmos_rvt nfin=1 l=20n}
T {regeneration} 1480 -470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1180 -430 2 1 {name=MH7 model=pmos_rvt nfin=1 l=20n}
T {precharge} 1080 -470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1720 -430 2 0 {name=MH8 model=pmos_rvt nfin=1 l=20n}
T {precharge} 1760 -470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1180 -250 2 1 {name=MH9 model=pmos_rvt nfin=1 l=20n}
T {precharge, no memory} 1060 -280 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1720 -250 2 0 {name=MH10 model=pmos_rvt nfin=1 l=20n}
T {precharge, no memory} 1760 -290 0 0 0.2 0.2 {}
N 2000 -490 2000 -560 {lab=VDD}
N 2200 -490 2200 -560 {lab=VDD}
N 2000 -430 2000 -410 {lab=HQ}
N 2200 -430 2200 -410 {lab=HQ}
N 2000 -410 2100 -410 {lab=HQ}
N 2100 -410 2200 -410 {lab=HQ}
N 2100 -410 2100 -390 {lab=HQ}
N 2100 -330 2100 -300 {lab=HQN}
N 2100 -240 2100 0 {lab=VSS}
N 1960 -460 1960 -360 {lab=HO1}
N 1960 -360 2060 -360 {lab=HO1}
N 1930 -360 1960 -360 {lab=HO1}
N 2240 -460 2270 -460 {lab=HQB}
N 2060 -270 2030 -270 {lab=HQB}
N 2200 -410 2300 -410 {lab=HQ}
N 2000 -460 2030 -460 {lab=VDD}
N 2200 -460 2170 -460 {lab=VDD}
N 2100 -360 2130 -360 {lab=VSS}
N 2100 -270 2130 -270 {lab=VSS}
C {devices/lab_pin.sym} 1930 -360 0 0 {name=lh25 sig_type=std_logic lab=HO1}
C {devices/lab_pin.sym} 2270 -460 0 1 {name=lh26 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 2030 -270 0 0 {name=lh27 sig_type=std_logic lab=HQB}
C {devices/lab_wire.sym} 2300 -410 0 0 {name=lh28 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 2030 -460 0 1 {name=lh29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2170 -460 0 0 {name=lh30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 -360 0 1 {name=lh31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2130 -270 0 1 {name=lh32 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1980 -460 2 1 {name=MHQPA model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2010 -520 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2220 -460 2 0 {name=MHQPB model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2230 -520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 -360 0 0 {name=MHQNA model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2140 -345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 -270 0 0 {name=MHQNB model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2140 -255 0 0 0.2 0.2 {}
N 2500 -490 2500 -560 {lab=VDD}
N 2700 -490 2700 -560 {lab=VDD}
N 2500 -430 2500 -410 {lab=HQB}
N 2700 -430 2700 -410 {lab=HQB}
N 2500 -410 2600 -410 {lab=HQB}
N 2600 -410 2700 -410 {lab=HQB}
N 2600 -410 2600 -390 {lab=HQB}
N 2600 -330 2600 -300 {lab=HQBN}
N 2600 -240 2600 0 {lab=VSS}
N 2460 -460 2460 -360 {lab=HO2}
N 2460 -360 2560 -360 {lab=HO2}
N 2430 -360 2460 -360 {lab=HO2}
N 2740 -460 2770 -460 {lab=HQ}
N 2560 -270 2530 -270 {lab=HQ}
N 2700 -410 2800 -410 {lab=HQB}
N 2500 -460 2530 -460 {lab=VDD}
N 2700 -460 2670 -460 {lab=VDD}
N 2600 -360 2630 -360 {lab=VSS}
N 2600 -270 2630 -270 {lab=VSS}
C {devices/lab_pin.sym} 2430 -360 0 0 {name=lh33 sig_type=std_logic lab=HO2}
C {devices/lab_pin.sym} 2770 -460 0 1 {name=lh34 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 2530 -270 0 0 {name=lh35 sig_type=std_logic lab=HQ}
C {devices/lab_wire.sym} 2800 -410 0 0 {name=lh36 sig_type=std_logic lab=HQB}
C {devices/lab_pin.sym} 2530 -460 0 1 {name=lh37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 -460 0 0 {name=lh38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2630 -360 0 1 {name=lh39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2630 -270 0 1 {name=lh40 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2480 -460 2 1 {name=MHQBPA model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2510 -520 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 -460 2 0 {name=MHQBPB model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2730 -520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2580 -360 0 0 {name=MHQBNA model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2640 -345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2580 -270 0 0 {name=MHQBNB model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2640 -255 0 0 0.2 0.2 {}
N 2800 -410 2800 -340 {lab=HQB}
N 2800 -340 2960 -340 {lab=HQB}
N 2960 -400 2960 -340 {lab=HQB}
N 2960 -340 2960 -280 {lab=HQB}
N 3000 -430 3000 -560 {lab=VDD}
N 3000 -250 3000 0 {lab=VSS}
N 3000 -370 3000 -340 {lab=VT_HI}
N 3000 -340 3000 -310 {lab=VT_HI}
N 3000 -340 3100 -340 {lab=VT_HI}
N 3000 -400 3030 -400 {lab=VDD}
N 3000 -280 3030 -280 {lab=VSS}
C {devices/lab_pin.sym} 3030 -400 0 1 {name=lh41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3030 -280 0 1 {name=lh42 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2980 -400 2 1 {name=MHOP model=pmos_rvt nfin=2 l=20n}
T {drives controller input} 3040 -440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2980 -280 0 0 {name=MHON model=nmos_rvt nfin=2 l=20n}
T {drives controller input} 3040 -250 0 0 0.2 0.2 {}
N -100 140 3100 140 {lab=VDD}
N -100 700 3100 700 {lab=VSS}
N 520 210 520 140 {lab=VDD}
N 720 210 720 140 {lab=VDD}
N 520 270 520 300 {lab=LAN}
N 520 300 520 340 {lab=LAN}
N 720 270 720 320 {lab=LAP}
N 720 320 720 340 {lab=LAP}
N 520 400 520 440 {lab=LTL}
N 720 400 720 440 {lab=LTL}
N 520 440 620 440 {lab=LTL}
N 620 440 720 440 {lab=LTL}
N 620 440 620 470 {lab=LTL}
N 620 530 620 700 {lab=VSS}
N 760 370 800 370 {lab=VTUNE}
N 580 500 550 500 {lab=IB_VM}
N 520 370 550 370 {lab=VSS}
N 720 370 690 370 {lab=VSS}
N 620 500 650 500 {lab=VSS}
C {devices/lab_pin.sym} 800 370 0 1 {name=ll1 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 550 500 0 0 {name=ll2 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 550 370 0 1 {name=ll3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 370 0 0 {name=ll4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 650 500 0 1 {name=ll5 sig_type=std_logic lab=VSS}
C {devices/res.sym} 520 240 0 0 {name=RLA value=\{200k*rfac\}}
T {gain near 5, 0.2 V drop} 550 200 0 0 0.2 0.2 {}
C {devices/res.sym} 720 240 0 0 {name=RLB value=\{200k*rfac\}}
T {gain near 5, 0.2 V drop} 750 200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 370 0 0 {name=MLA model=nmos_slvt nfin=1 l=20n m=16}
T {16 units: 7 mV sigma pair offset} 360 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 370 0 1 {name=MLB model=nmos_slvt nfin=1 l=20n m=16}
T {16 units: 7 mV sigma pair offset} 780 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 500 0 0 {name=MLT model=nmos_rvt nfin=4 l=40n}
T {2x MD, 2 uA tail} 650 540 0 0 0.2 0.2 {}
N 520 300 960 300 {lab=LAN}
N 960 300 960 680 {lab=LAN}
N 960 680 1800 680 {lab=LAN}
N 1800 680 1800 510 {lab=LAN}
N 1800 510 1590 510 {lab=LAN}
N 720 320 980 320 {lab=LAP}
N 980 320 980 510 {lab=LAP}
N 980 510 1310 510 {lab=LAP}
N 1450 630 1450 700 {lab=VSS}
N 1350 540 1350 560 {lab=LSX}
N 1550 540 1550 560 {lab=LSX}
N 1350 560 1450 560 {lab=LSX}
N 1450 560 1550 560 {lab=LSX}
N 1450 560 1450 570 {lab=LSX}
N 1350 420 1350 480 {lab=LX1}
N 1550 420 1550 480 {lab=LX2}
N 1350 300 1350 360 {lab=LO1}
N 1550 300 1550 360 {lab=LO2}
N 1310 270 1310 390 {lab=LO2}
N 1590 270 1590 390 {lab=LO1}
N 1350 325 1590 325 {lab=LO1}
N 1550 345 1310 345 {lab=LO2}
N 1350 240 1350 140 {lab=VDD}
N 1550 240 1550 140 {lab=VDD}
N 1200 240 1200 140 {lab=VDD}
N 1700 240 1700 140 {lab=VDD}
N 1200 300 1350 300 {lab=LO1}
N 1700 300 1550 300 {lab=LO2}
N 1200 480 1350 480 {lab=LX1}
N 1700 480 1550 480 {lab=LX2}
N 1200 420 1200 400 {lab=VDD}
N 1700 420 1700 400 {lab=VDD}
N 1590 360 1640 360 {lab=LO1}
N 1310 360 1260 360 {lab=LO2}
N 1410 600 1380 600 {lab=CLK}
N 1160 270 1130 270 {lab=CLK}
N 1160 450 1130 450 {lab=CLK}
N 1740 270 1770 270 {lab=CLK}
N 1740 450 1770 450 {lab=CLK}
N 1350 510 1380 510 {lab=VSS}
N 1550 510 1520 510 {lab=VSS}
N 1350 390 1380 390 {lab=VSS}
N 1550 390 1520 390 {lab=VSS}
N 1350 270 1380 270 {lab=VDD}
N 1550 270 1520 270 {lab=VDD}
N 1200 270 1230 270 {lab=VDD}
N 1700 270 1670 270 {lab=VDD}
N 1200 450 1230 450 {lab=VDD}
N 1700 450 1670 450 {lab=VDD}
N 1450 600 1480 600 {lab=VSS}
C {devices/lab_pin.sym} 1130 270 0 0 {name=ll6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1130 450 0 0 {name=ll7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1770 270 0 1 {name=ll8 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1770 450 0 1 {name=ll9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1200 400 1 1 {name=ll10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 400 1 1 {name=ll11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 360 0 1 {name=ll12 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 1260 360 0 0 {name=ll13 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 1380 510 0 1 {name=ll14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 510 0 0 {name=ll15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 390 0 1 {name=ll16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 390 0 0 {name=ll17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 270 0 1 {name=ll18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 270 0 0 {name=ll19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 270 0 1 {name=ll20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 270 0 0 {name=ll21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1230 450 0 1 {name=ll22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1670 450 0 0 {name=ll23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 1 {name=ll24 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 1430 600 0 0 {name=MLS model=nmos_rvt nfin=4 l=20n}
T {clocked tail} 1470 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1330 510 0 0 {name=ML1 model=nmos_rvt nfin=2 l=20n m=4}
T {4 units, offset / preamp gain} 1370 530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1570 510 0 1 {name=ML2 model=nmos_rvt nfin=2 l=20n m=4}
T {4 units, offset / preamp gain} 1600 530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1330 390 0 0 {name=ML3 model=nmos_rvt nfin=2 l=20n}
T {regeneration} 1390 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1570 390 0 1 {name=ML4 model=nmos_rvt nfin=2 l=20n}
T {regeneration} 1480 410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1330 270 2 1 {name=ML5 model=pmos_rvt nfin=1 l=20n}
T {regeneration} 1390 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1570 270 2 0 {name=ML6 model=pmos_rvt nfin=1 l=20n}
T {regeneration} 1480 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1180 270 2 1 {name=ML7 model=pmos_rvt nfin=1 l=20n}
T {precharge} 1080 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1720 270 2 0 {name=ML8 model=pmos_rvt nfin=1 l=20n}
T {precharge} 1760 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1180 450 2 1 {name=ML9 model=pmos_rvt nfin=1 l=20n}
T {precharge, no memory} 1060 420 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1720 450 2 0 {name=ML10 model=pmos_rvt nfin=1 l=20n}
T {precharge, no memory} 1760 410 0 0 0.2 0.2 {}
N 2000 210 2000 140 {lab=VDD}
N 2200 210 2200 140 {lab=VDD}
N 2000 270 2000 290 {lab=LQ}
N 2200 270 2200 290 {lab=LQ}
N 2000 290 2100 290 {lab=LQ}
N 2100 290 2200 290 {lab=LQ}
N 2100 290 2100 310 {lab=LQ}
N 2100 370 2100 400 {lab=LQN}
N 2100 460 2100 700 {lab=VSS}
N 1960 240 1960 340 {lab=LO1}
N 1960 340 2060 340 {lab=LO1}
N 1930 340 1960 340 {lab=LO1}
N 2240 240 2270 240 {lab=LQB}
N 2060 430 2030 430 {lab=LQB}
N 2200 290 2300 290 {lab=LQ}
N 2000 240 2030 240 {lab=VDD}
N 2200 240 2170 240 {lab=VDD}
N 2100 340 2130 340 {lab=VSS}
N 2100 430 2130 430 {lab=VSS}
C {devices/lab_pin.sym} 1930 340 0 0 {name=ll25 sig_type=std_logic lab=LO1}
C {devices/lab_pin.sym} 2270 240 0 1 {name=ll26 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 2030 430 0 0 {name=ll27 sig_type=std_logic lab=LQB}
C {devices/lab_wire.sym} 2300 290 0 0 {name=ll28 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 2030 240 0 1 {name=ll29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2170 240 0 0 {name=ll30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 340 0 1 {name=ll31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2130 430 0 1 {name=ll32 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1980 240 2 1 {name=MLQPA model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2010 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2220 240 2 0 {name=MLQPB model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2230 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 340 0 0 {name=MLQNA model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2140 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 430 0 0 {name=MLQNB model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2140 445 0 0 0.2 0.2 {}
N 2500 210 2500 140 {lab=VDD}
N 2700 210 2700 140 {lab=VDD}
N 2500 270 2500 290 {lab=LQB}
N 2700 270 2700 290 {lab=LQB}
N 2500 290 2600 290 {lab=LQB}
N 2600 290 2700 290 {lab=LQB}
N 2600 290 2600 310 {lab=LQB}
N 2600 370 2600 400 {lab=LQBN}
N 2600 460 2600 700 {lab=VSS}
N 2460 240 2460 340 {lab=LO2}
N 2460 340 2560 340 {lab=LO2}
N 2430 340 2460 340 {lab=LO2}
N 2740 240 2770 240 {lab=LQ}
N 2560 430 2530 430 {lab=LQ}
N 2700 290 2800 290 {lab=LQB}
N 2500 240 2530 240 {lab=VDD}
N 2700 240 2670 240 {lab=VDD}
N 2600 340 2630 340 {lab=VSS}
N 2600 430 2630 430 {lab=VSS}
C {devices/lab_pin.sym} 2430 340 0 0 {name=ll33 sig_type=std_logic lab=LO2}
C {devices/lab_pin.sym} 2770 240 0 1 {name=ll34 sig_type=std_logic lab=LQ}
C {devices/lab_pin.sym} 2530 430 0 0 {name=ll35 sig_type=std_logic lab=LQ}
C {devices/lab_wire.sym} 2800 290 0 0 {name=ll36 sig_type=std_logic lab=LQB}
C {devices/lab_pin.sym} 2530 240 0 1 {name=ll37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 240 0 0 {name=ll38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2630 340 0 1 {name=ll39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2630 430 0 1 {name=ll40 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2480 240 2 1 {name=MLQBPA model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2510 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 240 2 0 {name=MLQBPB model=pmos_rvt nfin=1 l=20n}
T {min NAND} 2730 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2580 340 0 0 {name=MLQBNA model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2640 355 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2580 430 0 0 {name=MLQBNB model=nmos_rvt nfin=1 l=20n}
T {min NAND} 2640 445 0 0 0.2 0.2 {}
N 2800 290 2800 360 {lab=LQB}
N 2800 360 2960 360 {lab=LQB}
N 2960 300 2960 360 {lab=LQB}
N 2960 360 2960 420 {lab=LQB}
N 3000 270 3000 140 {lab=VDD}
N 3000 450 3000 700 {lab=VSS}
N 3000 330 3000 360 {lab=VT_LO}
N 3000 360 3000 390 {lab=VT_LO}
N 3000 360 3100 360 {lab=VT_LO}
N 3000 300 3030 300 {lab=VDD}
N 3000 420 3030 420 {lab=VSS}
C {devices/lab_pin.sym} 3030 300 0 1 {name=ll41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3030 420 0 1 {name=ll42 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 2980 300 2 1 {name=MLOP model=pmos_rvt nfin=2 l=20n}
T {drives controller input} 3040 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2980 420 0 0 {name=MLON model=nmos_rvt nfin=2 l=20n}
T {drives controller input} 3040 450 0 0 0.2 0.2 {}
N 400 370 480 370 {lab=VL}
C {devices/lab_pin.sym} 400 370 0 0 {name=ll43 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1380 600 0 0 {name=ll44 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -100 140 0 0 {name=ll46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 700 0 0 {name=ll47 sig_type=std_logic lab=VSS}
T {Operating point at tt, VTUNE 0.35 V, CLK 250 MHz, IB_VM from bias_cgm} -100 780 0 0 0.2 0.2 {}
T {VH 0.450 V, VMID 0.350 V, VL 0.250 V, 100 uA in the ladder} -100 802 0 0 0.2 0.2 {}
T {I(MD) 1.00 uA, IB_VM 0.322 V} -100 824 0 0 0.2 0.2 {}
T {I(MHT) 1.99 uA, I(MLT) 1.93 uA} -100 846 0 0 0.2 0.2 {}
T {Preamp outputs 0.676 V (MHA) and 0.326 V (MHB), 0.688 V (MLA) and 0.326 V (MLB)} -100 868 0 0 0.2 0.2 {}
T {I(MHS) and I(MLS) 0.25 uA mean, VT_HI and VT_LO low} -100 890 0 0 0.2 0.2 {}
T {Thresholds 0.4507 V (VT_HI) and 0.2487 V (VT_LO)} -100 912 0 0 0.2 0.2 {}
