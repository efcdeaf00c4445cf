v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wolra_col.sch  Fuse column with precharge} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=VDDD}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=PRE_BF}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=PRE_BQ}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=WL0}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=WL1}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=WL2}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=WL3}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=WL4}
C {ipin.sym} -400 -30 0 0 {name=p9 lab=WL5}
C {ipin.sym} -400 0 0 0 {name=p10 lab=WL6}
C {ipin.sym} -400 30 0 0 {name=p11 lab=WL7}
C {iopin.sym} -400 60 0 0 {name=p12 lab=BL}
C {iopin.sym} -400 90 0 0 {name=p13 lab=FL0}
C {iopin.sym} -400 120 0 0 {name=p14 lab=FL1}
C {iopin.sym} -400 150 0 0 {name=p15 lab=FL2}
C {iopin.sym} -400 180 0 0 {name=p16 lab=FL3}
C {iopin.sym} -400 210 0 0 {name=p17 lab=FL4}
C {iopin.sym} -400 240 0 0 {name=p18 lab=FL5}
C {iopin.sym} -400 270 0 0 {name=p19 lab=FL6}
C {iopin.sym} -400 300 0 0 {name=p20 lab=FL7}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=WL0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SRC0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=BL}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=WL1}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=SRC1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=WL2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=SRC2}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=BL}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=WL3}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=SRC3}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 780 0 0 1 {name=l18 lab=WL4}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=SRC4}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=BL}
C {lab_pin.sym} 980 0 0 1 {name=l22 lab=WL5}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=SRC5}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=BL}
C {lab_pin.sym} 1180 0 0 1 {name=l26 lab=WL6}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=SRC6}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=BL}
C {lab_pin.sym} 1380 0 0 1 {name=l30 lab=WL7}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=SRC7}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {4 um2 select: Vt mismatch over n UT} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=RF0 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l33 lab=SRC0}
C {lab_pin.sym} 0 330 0 0 {name=l34 lab=FL0}
T {fuse link, 3.2 sq: 180 ohm at tt} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 200 300 0 0 {name=RF1 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l35 lab=SRC1}
C {lab_pin.sym} 200 330 0 0 {name=l36 lab=FL1}
T {fuse link, 3.2 sq: 180 ohm at tt} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 400 300 0 0 {name=RF2 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l37 lab=SRC2}
C {lab_pin.sym} 400 330 0 0 {name=l38 lab=FL2}
T {fuse link, 3.2 sq: 180 ohm at tt} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 600 300 0 0 {name=RF3 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=SRC3}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=FL3}
T {fuse link, 3.2 sq: 180 ohm at tt} 540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 800 300 0 0 {name=RF4 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=SRC4}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=FL4}
T {fuse link, 3.2 sq: 180 ohm at tt} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 300 0 0 {name=RF5 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l43 lab=SRC5}
C {lab_pin.sym} 1000 330 0 0 {name=l44 lab=FL5}
T {fuse link, 3.2 sq: 180 ohm at tt} 940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 300 0 0 {name=RF6 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=SRC6}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=FL6}
T {fuse link, 3.2 sq: 180 ohm at tt} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 300 0 0 {name=RF7 W=0.5 L=1.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l47 lab=SRC7}
C {lab_pin.sym} 1400 330 0 0 {name=l48 lab=FL7}
T {fuse link, 3.2 sq: 180 ohm at tt} 1340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPF L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=BL}
C {lab_pin.sym} -20 600 0 1 {name=l50 lab=PRE_BF}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=VDDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDDD}
T {fast precharge: 25 ns recharge} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPQ L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l53 lab=BL}
C {lab_pin.sym} 180 600 0 1 {name=l54 lab=PRE_BQ}
C {lab_pin.sym} 220 570 0 0 {name=l55 lab=VDDD}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VDDD}
T {quiet precharge: C_BL/(Kp VDD) about 10 ns} 140 650 0 0 0.15 0.15 {}
