v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nfn=@nfn nfp=@nfp"
template="name=x1 nfn=1 nfp=1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
A 4 45 0 5 0 360 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 50 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -36 -25 0 0 0.1 0.1 {}
T {B} -36 -5 0 0 0.1 0.1 {}
T {C} -36 15 0 0 0.1 0.1 {}
T {AOI21} -20 -35 0 0 0.15 0.15 {}
T {!(A&B # C)} -20 20 0 0 0.1 0.1 {}
T {@name} 5 -60 0 0 0.15 0.15 {}
T {@nfn/@nfp} 5 45 0 0 0.1 0.1 {}
T {C next to VDD in the pull-up} -40 57 0 0 0.1 0.1 {}
