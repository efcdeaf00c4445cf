v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
wolra_sa.sch  Held-input StrongARM sense latch
==========================================================} 0 -360 0 0 0.4 0.4 {}
T {HOLD high opens the pass pair, CLK high fires, CLK low resets.} 0 -200 0 0 0.3 0.3 {}
T {OB rises when INP is above INN, which sets Q.} 0 -170 0 0 0.3 0.3 {}
T {lvt input pair: a std pfet at L=0.5 carries about 1 uA at ss_cold and the latch does not fire.} 0 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CLK}
C {ipin.sym} -300 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=INN}
C {opin.sym} -300 240 0 0 {name=p7 lab=Q}
C {opin.sym} -300 280 0 0 {name=p8 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MHP
L=0.2
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 180 100 0 1 {name=l3 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VDDS}
T {hold inverter: fast fall on two W=3 pass gates} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MHN
L=0.15
W=1.5
nf=1
ad=0.435 as=0.435
pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 640 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l7 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=1.5: HOLDB falls first, it opens the nfets} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MSNP
L=0.15
W=3
nf=1
ad=0.87 as=0.87
pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 70 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1060 130 0 0 {name=l10 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1020 100 0 1 {name=l11 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1060 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W=3: tracks a falling bitline near mid-supply} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MSPP
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 130 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1480 70 0 0 {name=l14 sig_type=std_logic lab=HP}
C {lab_pin.sym} 1440 100 0 1 {name=l15 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1480 100 0 0 {name=l16 sig_type=std_logic lab=VDDS}
T {pass pfet: only a blown bitline needs it} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MSNN
L=0.15
W=3
nf=1
ad=0.87 as=0.87
pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 390 0 0 {name=l18 sig_type=std_logic lab=HN}
C {lab_pin.sym} 180 360 0 1 {name=l19 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 220 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {W=3: same as INP side for matched injection} 240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=MSPN
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 390 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 640 330 0 0 {name=l22 sig_type=std_logic lab=HN}
C {lab_pin.sym} 600 360 0 1 {name=l23 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 640 360 0 0 {name=l24 sig_type=std_logic lab=VDDS}
T {same as INP side} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MCP
L=0.2
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 390 0 0 {name=l25 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1060 330 0 0 {name=l26 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1020 360 0 1 {name=l27 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 360 0 0 {name=l28 sig_type=std_logic lab=VDDS}
T {clock inverter: drives tail and four resets} 1080 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=MCN
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 330 0 0 {name=l29 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1480 390 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 360 0 1 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1480 360 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {CLKB falls to fire} 1500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MT
L=0.2
W=5
nf=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 650 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 590 0 0 {name=l34 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 180 620 0 1 {name=l35 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 620 0 0 {name=l36 sig_type=std_logic lab=VDDS}
T {tail: decision time against energy, L=0.2 for leakage} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 620 0 0 {name=MIP
L=0.5
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 650 0 0 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 640 590 0 0 {name=l38 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 620 0 1 {name=l39 sig_type=std_logic lab=HP}
C {lab_pin.sym} 640 620 0 0 {name=l40 sig_type=std_logic lab=VDDS}
T {lvt L=0.5: 2 um2 for offset, std pfet at L=0.5 is off at ss_cold} 660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 620 0 0 {name=MIN
L=0.5
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 650 0 0 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1060 590 0 0 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 620 0 1 {name=l43 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1060 620 0 0 {name=l44 sig_type=std_logic lab=VDDS}
T {lvt L=0.5: 2 um2 for offset, std pfet at L=0.5 is off at ss_cold} 1080 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 620 0 0 {name=MXA
L=0.15
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 650 0 0 {name=l45 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1480 590 0 0 {name=l46 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1440 620 0 1 {name=l47 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1480 620 0 0 {name=l48 sig_type=std_logic lab=VDDS}
T {minimum L: headroom at 1.62 V} 1500 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MXB
L=0.15
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 910 0 0 {name=l49 sig_type=std_logic lab=OB}
C {lab_pin.sym} 220 850 0 0 {name=l50 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 880 0 1 {name=l51 sig_type=std_logic lab=OA}
C {lab_pin.sym} 220 880 0 0 {name=l52 sig_type=std_logic lab=VDDS}
T {minimum L: headroom at 1.62 V} 240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MYA
L=0.3
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 850 0 0 {name=l53 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 910 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 880 0 1 {name=l55 sig_type=std_logic lab=OB}
C {lab_pin.sym} 640 880 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {L=0.3: matching of the regenerating pair} 660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MYB
L=0.3
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 850 0 0 {name=l57 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1060 910 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=l59 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1060 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {L=0.3: matching of the regenerating pair} 1080 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 880 0 0 {name=MRA
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 850 0 0 {name=l61 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1480 910 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 880 0 1 {name=l63 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1480 880 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MRB
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1110 0 0 {name=l65 sig_type=std_logic lab=OB}
C {lab_pin.sym} 220 1170 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1140 0 1 {name=l67 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 1140 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1140 0 0 {name=MRDA
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1110 0 0 {name=l69 sig_type=std_logic lab=DA}
C {lab_pin.sym} 640 1170 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1140 0 1 {name=l71 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 640 1140 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1140 0 0 {name=MRDB
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1110 0 0 {name=l73 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1060 1170 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1140 0 1 {name=l75 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1060 1140 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK is low} 1080 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1140 0 0 {name=MQP1
L=0.2
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1170 0 0 {name=l77 sig_type=std_logic lab=QP1}
C {lab_pin.sym} 1480 1110 0 0 {name=l78 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1440 1140 0 1 {name=l79 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1480 1140 0 0 {name=l80 sig_type=std_logic lab=VDDS}
T {SA output on the outer device, same on both sides} 1500 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MQP2
L=0.2
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1430 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1370 0 0 {name=l82 sig_type=std_logic lab=QP1}
C {lab_pin.sym} 180 1400 0 1 {name=l83 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 1400 0 0 {name=l84 sig_type=std_logic lab=VDDS}
T {output latch} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MQN1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1370 0 0 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 1430 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1400 0 1 {name=l87 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 1400 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {output latch} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MQN2
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1370 0 0 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 1430 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l91 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {output latch} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1400 0 0 {name=MQBP1
L=0.2
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1430 0 0 {name=l93 sig_type=std_logic lab=QBP1}
C {lab_pin.sym} 1480 1370 0 0 {name=l94 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1440 1400 0 1 {name=l95 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1480 1400 0 0 {name=l96 sig_type=std_logic lab=VDDS}
T {SA output on the outer device, same on both sides} 1500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=MQBP2
L=0.2
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1690 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 1630 0 0 {name=l98 sig_type=std_logic lab=QBP1}
C {lab_pin.sym} 180 1660 0 1 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1660 0 0 {name=l100 sig_type=std_logic lab=VDDS}
T {output latch} 240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1660 0 0 {name=MQBN1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1630 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 1690 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1660 0 1 {name=l103 sig_type=std_logic lab=OB}
C {lab_pin.sym} 640 1660 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {output latch} 660 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1660 0 0 {name=MQBN2
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1630 0 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1690 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1660 0 1 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 1660 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {output latch} 1080 1700 0 0 0.2 0.2 {}
