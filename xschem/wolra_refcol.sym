v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 430 60 430 {}
L 4 -60 -10 -60 430 {}
L 4 60 -10 60 430 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 440 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDDD} -55 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=PRE_BF dir=in}
L 4 -80 50 -60 50 {}
T {PRE_BF} -55 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=PRE_BQ dir=in}
L 4 -80 70 -60 70 {}
T {PRE_BQ} -55 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=WL0 dir=in}
L 4 -80 90 -60 90 {}
T {WL0} -55 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=WL1 dir=in}
L 4 -80 110 -60 110 {}
T {WL1} -55 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=WL2 dir=in}
L 4 -80 130 -60 130 {}
T {WL2} -55 124 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=WL3 dir=in}
L 4 -80 150 -60 150 {}
T {WL3} -55 144 0 0 0.15 0.15 {}
B 5 -62.5 167.5 -57.5 172.5 {name=WL4 dir=in}
L 4 -80 170 -60 170 {}
T {WL4} -55 164 0 0 0.15 0.15 {}
B 5 -62.5 187.5 -57.5 192.5 {name=WL5 dir=in}
L 4 -80 190 -60 190 {}
T {WL5} -55 184 0 0 0.15 0.15 {}
B 5 -62.5 207.5 -57.5 212.5 {name=WL6 dir=in}
L 4 -80 210 -60 210 {}
T {WL6} -55 204 0 0 0.15 0.15 {}
B 5 -62.5 227.5 -57.5 232.5 {name=WL7 dir=in}
L 4 -80 230 -60 230 {}
T {WL7} -55 224 0 0 0.15 0.15 {}
B 5 -62.5 247.5 -57.5 252.5 {name=BLR dir=inout}
L 4 -80 250 -60 250 {}
T {BLR} -55 244 0 0 0.15 0.15 {}
B 5 -62.5 267.5 -57.5 272.5 {name=SL0 dir=inout}
L 4 -80 270 -60 270 {}
T {SL0} -55 264 0 0 0.15 0.15 {}
B 5 -62.5 287.5 -57.5 292.5 {name=SL1 dir=inout}
L 4 -80 290 -60 290 {}
T {SL1} -55 284 0 0 0.15 0.15 {}
B 5 -62.5 307.5 -57.5 312.5 {name=SL2 dir=inout}
L 4 -80 310 -60 310 {}
T {SL2} -55 304 0 0 0.15 0.15 {}
B 5 -62.5 327.5 -57.5 332.5 {name=SL3 dir=inout}
L 4 -80 330 -60 330 {}
T {SL3} -55 324 0 0 0.15 0.15 {}
B 5 -62.5 347.5 -57.5 352.5 {name=SL4 dir=inout}
L 4 -80 350 -60 350 {}
T {SL4} -55 344 0 0 0.15 0.15 {}
B 5 -62.5 367.5 -57.5 372.5 {name=SL5 dir=inout}
L 4 -80 370 -60 370 {}
T {SL5} -55 364 0 0 0.15 0.15 {}
B 5 -62.5 387.5 -57.5 392.5 {name=SL6 dir=inout}
L 4 -80 390 -60 390 {}
T {SL6} -55 384 0 0 0.15 0.15 {}
B 5 -62.5 407.5 -57.5 412.5 {name=SL7 dir=inout}
L 4 -80 410 -60 410 {}
T {SL7} -55 404 0 0 0.15 0.15 {}
