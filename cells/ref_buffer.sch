v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer, four inverters, last pair as in div_out} -100 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=REF}
C {devices/opin.sym} 1000 0 0 0 {name=p4 lab=R}
N 0 0 160 0 {}
C {gates/inv.sym} 200 0 0 0 {name=xa nfn=2 nfp=2 l=20n}
T {input stage, light load on REF} 150 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 240 0 360 0 {}
C {devices/lab_wire.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=ra}
C {gates/inv.sym} 400 0 0 0 {name=xb nfn=2 nfp=2 l=20n}
T {restores the edge from the pad} 350 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 440 0 560 0 {}
C {devices/lab_wire.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=rb}
C {gates/inv.sym} 600 0 0 0 {name=xc nfn=4 nfp=4 l=20n}
T {matches div_out output stage} 550 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 640 0 760 0 {}
C {devices/lab_wire.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=rc}
C {gates/inv.sym} 800 0 0 0 {name=xd nfn=4 nfp=4 l=20n}
T {matches div_out output stage} 750 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 840 0 1000 0 {}
T {Operating point from a transient at tt on the netlist at commit 4e221a6, driving pfd_kikkert (see the cell note)} -100 200 0 0 0.2 0.2 {}
T {REF low: ra 0.70 V, rb 0 V, rc 0.70 V, R 0 V, I(VDD) 1.0 nA} -100 230 0 0 0.2 0.2 {}
T {REF high: ra 0 V, rb 0.70 V, rc 0 V, R 0.70 V, I(VDD) 1.0 nA. Supply charge 2.0 fC per REF rise, 0.9 fC per REF fall} -100 260 0 0 0.2 0.2 {}
