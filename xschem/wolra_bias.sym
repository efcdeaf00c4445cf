v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {==================================================} -120 -110 0 0 0.2 0.2 {}
T {wolra_bias.sym  Beta-multiplier bias with start-up} -120 -95 0 0 0.2 0.2 {}
T {==================================================} -120 -80 0 0 0.2 0.2 {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VDDA dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=EN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=VBN dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=VBP dir=out}
T {VDDA} -65 -47 0 0 0.2 0.2 {}
T {VSS} -65 -27 0 0 0.2 0.2 {}
T {EN} -65 -7 0 0 0.2 0.2 {}
T {VBN} 65 -47 0 1 0.2 0.2 {}
T {VBP} 65 -27 0 1 0.2 0.2 {}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} 75 -75 0 0 0.2 0.2 {}
