v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up, and the pump reference built from PTAT and CTAT shares} -150 -480 0 0 0.3 0.3 {}
T {Operating point at tt, BIAS_EN high, IB_CP into the pump at code 16, IB_VM into a 2-fin diode} -150 -430 0 0 0.2 0.2 {}
T {I(MP2) 0.99 uA, I(MP1) 1.02 uA, I(MSU1) 0.57 uA} 450 -390 0 0 0.2 0.2 {}
T {IB_CP 1.07 uA (MCP 0.26 uA, MC2 0.81 uA), IB_VM 1.02 uA} 1000 -390 0 0 0.2 0.2 {}
T {VP 0.406 V} 530 -160 0 0 0.2 0.2 {}
T {VN 0.322 V} 810 -130 0 0 0.2 0.2 {}
T {VR 0.064 V} 610 -10 0 0 0.2 0.2 {}
T {SU 0.013 V} 210 -150 0 0 0.2 0.2 {}
T {CX 0.441 V} 1200 -160 0 0 0.2 0.2 {}
T {CG 0.246 V} 1460 -110 0 0 0.2 0.2 {}
N -150 -300 1800 -300 {}
N -150 300 1450 300 {}
N -150 80 -20 80 {}
N -20 30 -20 80 {}
N -20 80 -20 130 {}
N 20 30 20 0 {}
N 20 60 20 80 {}
N 20 80 20 100 {}
N 20 130 20 160 {}
N 20 160 20 300 {}
N 20 80 70 80 {}
N 70 80 70 130 {}
N 70 130 100 130 {}
N 140 130 140 160 {}
N 140 160 140 300 {}
N 200 -300 200 -230 {}
N 200 -200 200 -230 {}
N 200 -170 200 -120 {}
N 200 -120 200 -100 {}
N 200 -120 280 -120 {}
N 280 -120 280 -70 {}
N 280 -70 310 -70 {}
N 200 -70 200 -40 {}
N 200 -40 200 300 {}
N 350 -100 350 -140 {}
N 350 -140 450 -140 {}
N 450 -140 600 -140 {}
N 350 -40 350 0 {}
N 350 30 350 60 {}
N 350 60 350 300 {}
N 450 -300 450 -230 {}
N 450 -200 450 -230 {}
N 450 -170 450 -140 {}
N 600 -300 600 -230 {}
N 600 -200 600 -230 {}
N 800 -300 800 -230 {}
N 800 -200 800 -230 {}
N 640 -200 680 -200 {}
N 680 -200 760 -200 {}
N 600 -160 680 -160 {}
N 680 -160 680 -200 {}
N 600 -170 600 -160 {}
N 600 -160 600 -140 {}
N 600 -140 600 -100 {}
N 640 -70 720 -70 {}
N 720 -70 760 -70 {}
N 800 -170 800 -110 {}
N 800 -110 800 -100 {}
N 800 -110 720 -110 {}
N 720 -110 720 -70 {}
N 600 -40 600 0 {}
N 600 60 600 300 {}
N 800 -70 800 -40 {}
N 800 -40 800 300 {}
N 1000 -300 1000 -230 {}
N 1000 -200 1000 -230 {}
N 1000 -170 1000 -60 {}
N 1000 -60 1300 -60 {}
N 1300 -90 1300 -60 {}
N 1300 -60 1300 40 {}
N 1300 -300 1300 -260 {}
N 1300 -200 1410 -200 {}
N 1300 -200 1300 -150 {}
N 1450 -300 1450 -230 {}
N 1450 -200 1450 -230 {}
N 1450 -170 1450 -120 {}
N 1450 -120 1450 -70 {}
N 1340 -120 1450 -120 {}
N 1450 -40 1450 -10 {}
N 1450 -10 1450 300 {}
N 1550 -300 1550 -230 {}
N 1550 -200 1550 -230 {}
N 1550 -170 1550 -120 {}
N 1550 -120 1450 -120 {}
N 1800 -300 1800 -230 {}
N 1800 -200 1800 -230 {}
N 1800 -170 1800 -60 {}
N 1800 -300 2000 -300 {}
N 2000 -300 2000 -230 {}
N 2000 -200 2000 -230 {}
N 2000 -170 2000 -60 {}
C {devices/iopin.sym} -150 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -150 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -150 80 0 0 {name=p3 lab=BIAS_EN}
C {devices/opin.sym} 1300 40 0 0 {name=p4 lab=IB_CP}
C {devices/opin.sym} 1800 -60 0 0 {name=p5 lab=IB_VM}
C {devices/opin.sym} 2000 -60 0 0 {name=p6 lab=IB_WIN}
C {asap7/pfet.sym} 0 30 2 1 {name=MENI model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {min inverter, static} -25 40 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 0 130 0 0 {name=MENN model=nmos_rvt nfin=1 l=20n}
T {min inverter, static} -25 140 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 120 130 0 0 {name=MOFFN model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 140 100 0 1 {name=l13 sig_type=std_logic lab=VN}
T {pulls VN low when off} 160 165 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 180 -200 2 1 {name=MSU1 model=pmos_rvt nfin=1 l=2u}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {long L keeps the pull-up near 0.5 uA} 155 -190 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 240 -120 0 0 {name=l35 sig_type=std_logic lab=SU}
C {devices/lab_wire.sym} 600 -120 3 0 {name=l31 sig_type=std_logic lab=VP}
C {devices/lab_wire.sym} 800 -140 3 0 {name=l17 sig_type=std_logic lab=VN}
C {asap7/nfet.sym} 180 -70 0 0 {name=MSU2 model=nmos_rvt nfin=1 l=40n m=4}
C {devices/lab_pin.sym} 160 -70 0 0 {name=l40 sig_type=std_logic lab=VN}
T {4 units, 2x MN1, sinks 2 uA against MSU1} 155 -60 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 330 -70 0 0 {name=MSU3 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 350 -70 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {kicks VP low until VN rises} 375 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 330 30 0 0 {name=MSU4 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 310 30 0 0 {name=l48 sig_type=std_logic lab=BIAS_EN}
T {no kick while disabled} 375 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 430 -200 2 1 {name=MOFFP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 410 -200 0 0 {name=l10 sig_type=std_logic lab=BIAS_EN}
T {pulls VP high when off} 405 -185 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 620 -200 2 0 {name=MP2 model=pmos_rvt nfin=1 l=40n m=4}
T {diode, 4 units of 1/4 uA} 575 -190 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 780 -200 2 1 {name=MP1 model=pmos_rvt nfin=1 l=40n m=4}
T {4 units, matches MP2, 2x L for ro} 825 -190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 620 -70 0 1 {name=MN2 model=nmos_rvt nfin=1 l=40n m=16}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {16 units, K = 8 against MN1} 645 -55 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 -70 0 0 {name=MN1 model=nmos_rvt nfin=1 l=40n m=2}
T {2 units to average offset} 825 -60 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 600 -20 3 0 {name=l25 sig_type=std_logic lab=VR}
C {devices/lab_wire.sym} 1450 -95 3 0 {name=l59 sig_type=std_logic lab=CG}
C {devices/lab_wire.sym} 1300 -175 3 0 {name=l68 sig_type=std_logic lab=CX}
C {devices/res.sym} 600 30 0 0 {name=RGM value=\{65k*rfac\}}
T {sets 1 uA at tt, I ~ 1/R} 620 20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 980 -200 2 1 {name=MCP model=pmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l52 sig_type=std_logic lab=VP}
T {one MP2 instance: PTAT share} 1025 -190 0 0 0.2 0.2 {}
C {devices/res.sym} 1300 -230 0 0 {name=RCT value=\{320k*rfac\}}
T {CTAT share, I ~ 1/R, flat Icp*R1} 1280 -250 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 1320 -120 2 0 {name=MC2 model=pmos_slvt nfin=2 l=40n}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {slvt: headroom to IB_CP at ss cold} 1275 -110 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 1430 -200 2 1 {name=MC1 model=pmos_lvt nfin=1 l=40n}
T {its VSG across RCT: CTAT share} 1405 -185 0 1 0.2 0.2 {}
C {asap7/nfet.sym} 1430 -40 0 0 {name=MCS model=nmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 1410 -40 0 0 {name=l60 sig_type=std_logic lab=VN}
T {one MN1 instance: PTAT sink} 1475 -30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1570 -200 2 0 {name=MOFFC model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1590 -200 0 1 {name=l74 sig_type=std_logic lab=BIAS_EN}
T {parks CG high when off} 1595 -185 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1780 -200 2 1 {name=MVM model=pmos_rvt nfin=1 l=40n m=4}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l56 sig_type=std_logic lab=VP}
T {4 units, copies MP2, 1 uA out} 1825 -190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1980 -200 2 1 {name=MWIN model=pmos_rvt nfin=1 l=40n m=4}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l76 sig_type=std_logic lab=VP}
T {4 units, matches MVM, 1 uA to the window's vmon} 2025 -190 0 0 0.2 0.2 {}
