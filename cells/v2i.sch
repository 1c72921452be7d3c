v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=VTUNE}
C {devices/opin.sym} 980 0 0 0 {name=p4 lab=VRING}
N -160 -260 980 -260 {lab=VDD}
N -160 260 980 260 {lab=VSS}
N -160 0 60 0 {lab=VTUNE}
N 60 -60 60 0 {lab=VTUNE}
N 60 0 60 60 {lab=VTUNE}
N 100 -90 100 -260 {lab=VDD}
N 100 -30 100 0 {}
N 100 0 100 30 {}
N 100 90 100 260 {lab=VSS}
N 100 0 360 0 {}
N 360 0 360 30 {}
N 360 90 360 260 {lab=VSS}
N 290 60 320 60 {lab=VDD}
N 360 0 600 0 {}
N 600 -30 600 0 {}
N 600 -90 600 -260 {lab=VDD}
N 640 -60 700 -60 {}
N 700 -60 760 -60 {}
N 700 -60 700 0 {}
N 600 0 700 0 {}
N 800 -90 800 -260 {lab=VDD}
N 800 -30 800 0 {lab=VRING}
N 800 0 980 0 {lab=VRING}
N 100 -60 130 -60 {lab=VDD}
N 100 60 130 60 {lab=VSS}
N 360 60 390 60 {lab=VSS}
N 600 -60 570 -60 {lab=VDD}
N 800 -60 830 -60 {lab=VDD}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 830 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 80 -60 2 1 {name=MTUNEP model=pmos_rvt nfin=12 l=40n}
T {tuning gain in the lower half, 4x for the 1.05x mirror} 60 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 80 60 0 0 {name=MTUNEN model=nmos_lvt nfin=12 l=40n}
T {tuning gain in the upper half, 4x for the 1.05x mirror} 60 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 340 60 0 0 {name=MFLOOR model=nmos_rvt nfin=16 l=40n}
T {floor at the bottom of the window, 4x for the 1.05x mirror} 330 190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 620 -60 2 0 {name=MDIODE model=pmos_rvt nfin=320 l=100n}
T {near 1:1 with MSOURCE, so the input branch's noise is not multiplied} 520 -140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 -60 2 1 {name=MSOURCE model=pmos_rvt nfin=336 l=100n}
T {ring current, long L for flicker, saturated with 0.2 V across it} 820 -110 0 0 0.2 0.2 {}
T {Operating point at tt, band 9, VTUNE 0.35 V (VMID), ring running} -160 320 0 0 0.2 0.2 {}
T {I(MDIODE) 405 uA, I(MSOURCE) 387 uA} -160 342 0 0 0.2 0.2 {}
T {I(MFLOOR) 371 uA, I(MTUNEN) 45.3 uA, I(MTUNEP) 11.1 uA} -160 364 0 0 0.2 0.2 {}
T {Diode node 0.279 V, VRING 0.512 V} -160 386 0 0 0.2 0.2 {}
