v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=NB dir=in}
L 4 -80 40 -60 40 {}
T {NB} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PB dir=in}
L 4 -80 60 -60 60 {}
T {PB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BAND dir=in}
L 4 -80 80 -60 80 {}
T {BAND} -55 74 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=X dir=inout}
L 4 60 40 80 40 {}
T {X} 55 34 0 1 0.15 0.15 {}
T {band_slice} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
