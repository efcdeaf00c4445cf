v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
wolra_predrv.sch  Starved precharge driver for two gate lines
============================================================} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -170 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -130 0 0 {name=p4 lab=IN}
C {ipin.sym} -300 -90 0 0 {name=p5 lab=QUIET}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -10 0 0 {name=p7 lab=VBP}
C {opin.sym} -300 30 0 0 {name=p8 lab=PRE_BF}
C {opin.sym} -300 70 0 0 {name=p9 lab=PRE_BQ}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l_MN1_D sig_type=std_logic lab=X}
C {lab_pin.sym} 80 -200 0 0 {name=l_MN1_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -170 0 1 {name=l_MN1_S sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -200 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {gate IN with EN} 145 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -230 0 1 {name=l_MN2_D sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 -200 0 0 {name=l_MN2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 -170 0 1 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -200 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {gate IN with EN} 565 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MP1
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 -170 0 1 {name=l_MP1_D sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -200 0 0 {name=l_MP1_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 -230 0 1 {name=l_MP1_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 960 -200 0 1 {name=l_MP1_B sig_type=std_logic lab=VDDD}
T {gate IN with EN} 985 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=MP2
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 -170 0 1 {name=l_MP2_D sig_type=std_logic lab=X}
C {lab_pin.sym} 1340 -200 0 0 {name=l_MP2_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 -230 0 1 {name=l_MP2_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1380 -200 0 1 {name=l_MP2_B sig_type=std_logic lab=VDDD}
T {gate IN with EN} 1405 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -230 0 1 {name=l_MN3_D sig_type=std_logic lab=XB}
C {lab_pin.sym} 1760 -200 0 0 {name=l_MN3_G sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 -170 0 1 {name=l_MN3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -200 0 1 {name=l_MN3_B sig_type=std_logic lab=VSS}
T {XB high: precharge on} 1825 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 20 0 0 {name=MP3
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 50 0 1 {name=l_MP3_D sig_type=std_logic lab=XB}
C {lab_pin.sym} 80 20 0 0 {name=l_MP3_G sig_type=std_logic lab=X}
C {lab_pin.sym} 120 -10 0 1 {name=l_MP3_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 20 0 1 {name=l_MP3_B sig_type=std_logic lab=VDDD}
T {XB high: precharge on} 145 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 20 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -10 0 1 {name=l_MN4_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 20 0 0 {name=l_MN4_G sig_type=std_logic lab=QUIET}
C {lab_pin.sym} 540 50 0 1 {name=l_MN4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 20 0 1 {name=l_MN4_B sig_type=std_logic lab=VSS}
T {mode inverter} 565 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 20 0 0 {name=MP4
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 50 0 1 {name=l_MP4_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 20 0 0 {name=l_MP4_G sig_type=std_logic lab=QUIET}
C {lab_pin.sym} 960 -10 0 1 {name=l_MP4_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 960 20 0 1 {name=l_MP4_B sig_type=std_logic lab=VDDD}
T {mode inverter} 985 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 20 0 0 {name=MP5
L=0.25
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 50 0 1 {name=l_MP5_D sig_type=std_logic lab=PRE_BF}
C {lab_pin.sym} 1340 20 0 0 {name=l_MP5_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 1380 -10 0 1 {name=l_MP5_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1380 20 0 1 {name=l_MP5_B sig_type=std_logic lab=VDDD}
T {fast precharge off} 1405 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 20 0 0 {name=MN5
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -10 0 1 {name=l_MN5_D sig_type=std_logic lab=PRE_BF}
C {lab_pin.sym} 1760 20 0 0 {name=l_MN5_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 50 0 1 {name=l_MN5_S sig_type=std_logic lab=NF}
C {lab_pin.sym} 1800 20 0 1 {name=l_MN5_B sig_type=std_logic lab=VSS}
T {fast precharge on} 1825 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MN6
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 210 0 1 {name=l_MN6_D sig_type=std_logic lab=NF}
C {lab_pin.sym} 80 240 0 0 {name=l_MN6_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 270 0 1 {name=l_MN6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=l_MN6_B sig_type=std_logic lab=VSS}
T {fast mode only} 145 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MP6
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 270 0 1 {name=l_MP6_D sig_type=std_logic lab=PRE_BF}
C {lab_pin.sym} 500 240 0 0 {name=l_MP6_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 210 0 1 {name=l_MP6_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 540 240 0 1 {name=l_MP6_B sig_type=std_logic lab=VDDD}
T {holds PRE_BF high in quiet mode} 565 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=MP7
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 270 0 1 {name=l_MP7_D sig_type=std_logic lab=PRE_BF}
C {lab_pin.sym} 920 240 0 0 {name=l_MP7_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 210 0 1 {name=l_MP7_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 960 240 0 1 {name=l_MP7_B sig_type=std_logic lab=VDDD}
T {power-down hold, needs no bias} 985 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=MP8
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 270 0 1 {name=l_MP8_D sig_type=std_logic lab=PRE_BQ}
C {lab_pin.sym} 1340 240 0 0 {name=l_MP8_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 1380 210 0 1 {name=l_MP8_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1380 240 0 1 {name=l_MP8_B sig_type=std_logic lab=VDDD}
T {sized leg: quiet precharge off in 30 ns} 1405 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 240 0 0 {name=MP9
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 270 0 1 {name=l_MP9_D sig_type=std_logic lab=PRE_BQ}
C {lab_pin.sym} 1760 240 0 0 {name=l_MP9_G sig_type=std_logic lab=QUIET}
C {lab_pin.sym} 1800 210 0 1 {name=l_MP9_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1800 240 0 1 {name=l_MP9_B sig_type=std_logic lab=VDDD}
T {holds PRE_BQ high in fast mode} 1825 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MP10
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 490 0 1 {name=l_MP10_D sig_type=std_logic lab=PRE_BQ}
C {lab_pin.sym} 80 460 0 0 {name=l_MP10_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 430 0 1 {name=l_MP10_S sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 120 460 0 1 {name=l_MP10_B sig_type=std_logic lab=VDDD}
T {power-down hold, needs no bias} 145 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=MP11
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 490 0 1 {name=l_MP11_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 500 460 0 0 {name=l_MP11_G sig_type=std_logic lab=NC}
C {lab_pin.sym} 540 430 0 1 {name=l_MP11_S sig_type=std_logic lab=PRE_BQ}
C {lab_pin.sym} 540 460 0 1 {name=l_MP11_B sig_type=std_logic lab=PRE_BQ}
T {fast drop stops one |Vtp| above VSS, near turn-on} 565 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 460 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 430 0 1 {name=l_MN7_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 920 460 0 0 {name=l_MN7_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 960 490 0 1 {name=l_MN7_S sig_type=std_logic lab=NC2}
C {lab_pin.sym} 960 460 0 1 {name=l_MN7_B sig_type=std_logic lab=VSS}
T {fast drop switch} 985 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 460 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 430 0 1 {name=l_MN8_D sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1340 460 0 0 {name=l_MN8_G sig_type=std_logic lab=QUIET}
C {lab_pin.sym} 1380 490 0 1 {name=l_MN8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 460 0 1 {name=l_MN8_B sig_type=std_logic lab=VSS}
T {quiet mode only} 1405 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 430 0 1 {name=l_MN9_D sig_type=std_logic lab=PRE_BQ}
C {lab_pin.sym} 1760 460 0 0 {name=l_MN9_G sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 490 0 1 {name=l_MN9_S sig_type=std_logic lab=NR1}
C {lab_pin.sym} 1800 460 0 1 {name=l_MN9_B sig_type=std_logic lab=VSS}
T {ramp switch} 1825 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 1 {name=l_MN10_D sig_type=std_logic lab=NR1}
C {lab_pin.sym} 80 680 0 0 {name=l_MN10_G sig_type=std_logic lab=QUIET}
C {lab_pin.sym} 120 710 0 1 {name=l_MN10_S sig_type=std_logic lab=NR2}
C {lab_pin.sym} 120 680 0 1 {name=l_MN10_B sig_type=std_logic lab=VSS}
T {quiet mode only} 145 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=MN11
L=2
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 650 0 1 {name=l_MN11_D sig_type=std_logic lab=NR2}
C {lab_pin.sym} 500 680 0 0 {name=l_MN11_G sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 710 0 1 {name=l_MN11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 680 0 1 {name=l_MN11_B sig_type=std_logic lab=VSS}
T {VBN mirror, 5 uA: PRE_BQ ramp; largest load on VBN} 565 635 0 0 0.2 0.2 {}
