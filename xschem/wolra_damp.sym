v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
T {@symname} -60 55 0 0 0.3 0.3 {}
T {@name} 135 -70 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VDD dir=inout}
L 4 -150 -30 -130 -30 {}
T {VDD} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VSS dir=inout}
L 4 -150 10 -130 10 {}
T {VSS} -125 6 0 0 0.2 0.2 {}
