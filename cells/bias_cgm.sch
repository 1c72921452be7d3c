v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=BIAS_EN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=IB_CP}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=IB_VM}
C {asap7/pfet.sym} 200 0 0 0 {name=MENI model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {min inverter, static} 180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=MENN model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {min inverter, static} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=MOFFP model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pulls VP high when off} 1180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 0 0 0 {name=MOFFN model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pulls VN low when off} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MN1[1:0] model=nmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {2 instances to average offset} 2180 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 0 0 0 {name=MN2[15:0] model=nmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l21 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l22 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l23 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {K = 8 against MN1} 2680 45 0 0 0.2 0.2 {}
C {devices/res.sym} 3200 0 0 0 {name=RGM value=\{65k*rfac\}}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l25 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {sets 1 uA at tt, I ~ 1/R} 3180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3700 0 0 0 {name=MP1[3:0] model=pmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l27 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l28 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {matches MP2, 2x L for ro} 3680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 250 0 0 {name=MP2[3:0] model=pmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 220 220 0 0 {name=l31 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 180 250 0 0 {name=l32 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 220 280 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 250 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {diode, 4 instances of 1/4 uA} 180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 250 0 0 {name=MSU1 model=pmos_rvt nfin=1 l=2u}
C {devices/lab_pin.sym} 720 220 0 0 {name=l35 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 680 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 280 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 250 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {long L keeps the pull-up near 0.5 uA} 680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 250 0 0 {name=MSU2[3:0] model=nmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l39 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {2x MN1, sinks 2 uA against MSU1} 1180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 250 0 0 {name=MSU3 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l43 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l44 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l45 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {kicks VP low until VN rises} 1680 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 250 0 0 {name=MSU4 model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l47 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l48 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {no kick while disabled} 2180 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 250 0 0 {name=MCP model=pmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l51 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l52 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {one MP2 instance: PTAT share} 2680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 250 0 0 {name=MVM[3:0] model=pmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l55 sig_type=std_logic lab=IB_VM}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l56 sig_type=std_logic lab=VP}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {copies MP2, 1 uA out} 3180 295 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 250 0 0 {name=MCS model=nmos_rvt nfin=1 l=40n}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l59 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l60 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 250 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {one MN1 instance: PTAT sink} 3680 295 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 500 0 0 {name=MC1 model=pmos_lvt nfin=1 l=40n}
C {devices/lab_pin.sym} 220 470 0 0 {name=l63 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 180 500 0 0 {name=l64 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 220 530 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 500 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {its VSG across RCT: CTAT share} 180 545 0 0 0.2 0.2 {}
C {devices/res.sym} 700 500 0 0 {name=RCT value=\{320k*rfac\}}
C {devices/lab_pin.sym} 700 470 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 530 0 0 {name=l68 sig_type=std_logic lab=CX}
T {CTAT share, I ~ 1/R, flat Icp*R1} 680 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 500 0 0 {name=MC2 model=pmos_slvt nfin=2 l=40n}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l69 sig_type=std_logic lab=IB_CP}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l70 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l71 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {slvt: headroom to IB_CP at ss cold} 1180 545 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 500 0 0 {name=MOFFC model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l73 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l74 sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {parks CG high when off} 1680 545 0 0 0.2 0.2 {}
