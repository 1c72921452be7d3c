v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VTUNE}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=VRING}
C {asap7/pfet.sym} 200 0 0 0 {name=MDIODE model=pmos_rvt nfin=320 l=100n}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {near 1:1 with MSOURCE, so the input branch's noise is not multiplied} 180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 0 0 0 {name=MSOURCE model=pmos_rvt nfin=336 l=100n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {ring current, long L for flicker, saturated with 0.2 V across it} 680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=MTUNEN model=nmos_lvt nfin=12 l=40n}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tuning gain in the upper half, 4x for the 1.05x mirror} 1180 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=MTUNEP model=pmos_rvt nfin=12 l=40n}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l14 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tuning gain in the lower half, 4x for the 1.05x mirror} 1680 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 0 0 0 {name=MFLOOR model=nmos_rvt nfin=16 l=40n}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {floor at the bottom of the window, 4x for the 1.05x mirror} 2180 45 0 0 0.2 0.2 {}
