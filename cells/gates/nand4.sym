v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nfn=@nfn nfp=@nfp"
template="name=x1 nfn=1 nfp=1"
}
V {}
S {}
E {}
L 4 -40 -50 0 -50 {}
L 4 -40 50 0 50 {}
L 4 -40 -50 -40 50 {}
A 4 0 0 50 270 180 {}
A 4 55 0 5 0 360 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 60 0 70 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=C dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=D dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=Y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -36 -35 0 0 0.1 0.1 {}
T {B} -36 -15 0 0 0.1 0.1 {}
T {C} -36 5 0 0 0.1 0.1 {}
T {D} -36 25 0 0 0.1 0.1 {}
T {@name} 5 -70 0 0 0.15 0.15 {}
T {@nfn/@nfp} 5 55 0 0 0.1 0.1 {}
T {A next to Y} -40 62 0 0 0.1 0.1 {}
