v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=VDDS dir=inout}
L 4 -150 -70 -130 -70 {}
T {VDDS} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VSS dir=inout}
L 4 -150 -50 -130 -50 {}
T {VSS} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=HOLD dir=in}
L 4 -150 -30 -130 -30 {}
T {HOLD} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=CLK dir=in}
L 4 -150 -10 -130 -10 {}
T {CLK} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=INP dir=in}
L 4 -150 10 -130 10 {}
T {INP} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=INN dir=in}
L 4 -150 30 -130 30 {}
T {INN} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=Q dir=out}
L 4 -150 50 -130 50 {}
T {Q} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=QB dir=out}
L 4 -150 70 -130 70 {}
T {QB} -125 66 0 0 0.2 0.2 {}
