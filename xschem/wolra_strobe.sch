v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
wolra_strobe.sch  Reference bitline crossing strobe
==========================================================} 0 -360 0 0 0.4 0.4 {}
T {DET rises when BLR falls through mid-supply while ARM is high.} 0 -200 0 0 0.3 0.3 {}
T {FIREB then cuts the sense nfet, so the stage latches and stops drawing current.} 0 -170 0 0 0.3 0.3 {}
T {The sense devices are lvt because std devices at mid-supply are near subthreshold at ss_cold.} 0 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=BLR}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ARM}
C {opin.sym} -300 160 0 0 {name=p5 lab=HOLD}
C {opin.sym} -300 200 0 0 {name=p6 lab=STB}
C {opin.sym} -300 240 0 0 {name=p7 lab=VALID}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MAP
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
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 180 100 0 1 {name=l3 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=VDDS}
T {arm inverter} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MAN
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
C {lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 640 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l7 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {arm inverter} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M1A
L=0.2
W=8
nf=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 130 0 0 {name=l9 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1060 70 0 0 {name=l10 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1020 100 0 1 {name=l11 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1060 100 0 0 {name=l12 sig_type=std_logic lab=VDDS}
T {W=8: small drop in series with the sense pfet} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=M1B
L=0.35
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
C {lab_pin.sym} 1480 130 0 0 {name=l13 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1480 70 0 0 {name=l14 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1440 100 0 1 {name=l15 sig_type=std_logic lab=BLR}
C {lab_pin.sym} 1480 100 0 0 {name=l16 sig_type=std_logic lab=VDDS}
T {lvt L=0.35: 10x the current of std at mid-supply, ss_cold} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 360 0 0 {name=M1C
L=0.15
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=DET}
C {lab_pin.sym} 220 390 0 0 {name=l18 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 180 360 0 1 {name=l19 sig_type=std_logic lab=BLR}
C {lab_pin.sym} 220 360 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {lvt W=1: trip point near VDDS/2 with M1B} 240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=M1D
L=0.15
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 330 0 0 {name=l21 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 640 390 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 360 0 1 {name=l23 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 640 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {cut by FIREB: detector latches and its crowbar stops} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=M1E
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
C {lab_pin.sym} 1060 330 0 0 {name=l25 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1060 390 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=l27 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1060 360 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {holds DET low while ARM is low} 1080 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=M2P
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
C {lab_pin.sym} 1480 390 0 0 {name=l29 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 1480 330 0 0 {name=l30 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1440 360 0 1 {name=l31 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1480 360 0 0 {name=l32 sig_type=std_logic lab=VDDS}
T {weak pull-up: trips early on a rising DET} 1500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=M2N
L=0.15
W=4
nf=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 590 0 0 {name=l33 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 220 650 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 620 0 1 {name=l35 sig_type=std_logic lab=DET}
C {lab_pin.sym} 220 620 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {lvt W=4: fast FIREB fall} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=M3P
L=0.2
W=30
nf=1
ad=8.7 as=8.7
pd=60.58 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 650 0 0 {name=l37 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 640 590 0 0 {name=l38 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 600 620 0 1 {name=l39 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 640 620 0 0 {name=l40 sig_type=std_logic lab=VDDS}
T {W=30: 16 latch HOLD inputs and 50 fF wire} 660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=M3N
L=0.15
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 590 0 0 {name=l41 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1060 650 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 620 0 1 {name=l43 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 1060 620 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {small: only resets HOLD} 1080 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 620 0 0 {name=M4P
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
C {lab_pin.sym} 1480 650 0 0 {name=l45 sig_type=std_logic lab=STBA}
C {lab_pin.sym} 1480 590 0 0 {name=l46 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1440 620 0 1 {name=l47 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 1480 620 0 0 {name=l48 sig_type=std_logic lab=VDDS}
T {first stage after the replica} 1500 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M4N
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
C {lab_pin.sym} 220 850 0 0 {name=l49 sig_type=std_logic lab=STBA}
C {lab_pin.sym} 220 910 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 880 0 1 {name=l51 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 220 880 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {first stage after the replica} 240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 880 0 0 {name=M5P
L=0.2
W=8
nf=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 910 0 0 {name=l53 sig_type=std_logic lab=STB}
C {lab_pin.sym} 640 850 0 0 {name=l54 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 600 880 0 1 {name=l55 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 640 880 0 0 {name=l56 sig_type=std_logic lab=VDDS}
T {W=8: 16 latch clock inputs and 50 fF wire} 660 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=M5N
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
C {lab_pin.sym} 1060 850 0 0 {name=l57 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1060 910 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=l59 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 1060 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {STB reset} 1080 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 880 0 0 {name=M6P
L=1
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 910 0 0 {name=l61 sig_type=std_logic lab=VALB}
C {lab_pin.sym} 1480 850 0 0 {name=l62 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 1440 880 0 1 {name=l63 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1480 880 0 0 {name=l64 sig_type=std_logic lab=VDDS}
T {L=1: gives the latches time to decide} 1500 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=M6N
L=1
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
C {lab_pin.sym} 220 1110 0 0 {name=l65 sig_type=std_logic lab=VALB}
C {lab_pin.sym} 220 1170 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1140 0 1 {name=l67 sig_type=std_logic lab=STB}
C {lab_pin.sym} 220 1140 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {L=1: gives the latches time to decide} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=M7P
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
C {lab_pin.sym} 640 1170 0 0 {name=l69 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 640 1110 0 0 {name=l70 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 600 1140 0 1 {name=l71 sig_type=std_logic lab=VALB}
C {lab_pin.sym} 640 1140 0 0 {name=l72 sig_type=std_logic lab=VDDS}
T {VALID driver} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1140 0 0 {name=M7N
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
C {lab_pin.sym} 1060 1110 0 0 {name=l73 sig_type=std_logic lab=VALID}
C {lab_pin.sym} 1060 1170 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1140 0 1 {name=l75 sig_type=std_logic lab=VALB}
C {lab_pin.sym} 1060 1140 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {VALID driver} 1080 1180 0 0 0.2 0.2 {}
T {STB starts from a replica of a latch's hold inverter, so every tail turns on three stages after its pass pair is off.} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MRP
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
C {lab_pin.sym} 220 1370 0 0 {name=l200 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 220 1430 0 0 {name=l201 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 180 1400 0 1 {name=l202 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 1400 0 0 {name=l203 sig_type=std_logic lab=VDDS}
T {replica of the latch hold inverter} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MRN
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
C {lab_pin.sym} 640 1370 0 0 {name=l204 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 640 1430 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1400 0 1 {name=l206 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 640 1400 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {replica of the latch hold inverter} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MRL1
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
C {lab_pin.sym} 1060 1370 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1430 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l210 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 1060 1400 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {dummy pass nfet gate, replica load} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1400 0 0 {name=MRL2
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
C {lab_pin.sym} 1480 1370 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1430 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1400 0 1 {name=l214 sig_type=std_logic lab=HOLDBR}
C {lab_pin.sym} 1480 1400 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {dummy pass nfet gate, replica load} 1500 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1660 0 0 {name=M8P
L=0.2
W=3
nf=1
ad=0.87 as=0.87
pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1630 0 0 {name=l216 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 220 1690 0 0 {name=l217 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 180 1660 0 1 {name=l218 sig_type=std_logic lab=STBA}
C {lab_pin.sym} 220 1660 0 0 {name=l219 sig_type=std_logic lab=VDDS}
T {W=3: drives the STB driver} 240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1660 0 0 {name=M8N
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
C {lab_pin.sym} 640 1630 0 0 {name=l220 sig_type=std_logic lab=STBB}
C {lab_pin.sym} 640 1690 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1660 0 1 {name=l222 sig_type=std_logic lab=STBA}
C {lab_pin.sym} 640 1660 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {W=1.5: drives the STB driver} 660 1700 0 0 0.2 0.2 {}
