v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nfn=@nfn nfp=@nfp"
template="name=x1 nfn=1 nfp=1"
}
V {}
S {}
E {}
L 4 -40 -30 0 -30 {}
L 4 -40 30 0 30 {}
L 4 -40 -30 -40 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {A} -36 -15 0 0 0.1 0.1 {}
T {B} -36 5 0 0 0.1 0.1 {}
T {@name} 5 -50 0 0 0.15 0.15 {}
T {@nfn/@nfp} 5 35 0 0 0.1 0.1 {}
T {A next to Y} -40 42 0 0 0.1 0.1 {}
