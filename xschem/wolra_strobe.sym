v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VDDS dir=inout}
L 4 -150 -60 -130 -60 {}
T {VDDS} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VSS dir=inout}
L 4 -150 -40 -130 -40 {}
T {VSS} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=BLR dir=in}
L 4 -150 -20 -130 -20 {}
T {BLR} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ARM dir=in}
L 4 -150 0 -130 0 {}
T {ARM} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=HOLD dir=out}
L 4 -150 20 -130 20 {}
T {HOLD} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=STB dir=out}
L 4 -150 40 -130 40 {}
T {STB} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VALID dir=out}
L 4 -150 60 -130 60 {}
T {VALID} -125 56 0 0 0.2 0.2 {}
