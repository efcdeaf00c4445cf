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
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=RF0 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l35 lab=SRC0}
C {lab_pin.sym} 0 330 0 0 {name=l36 lab=FL0}
T {link, heads of 8 contacts in the level above} 20 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 20 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 200 300 0 0 {name=RF1 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l41 lab=SRC1}
C {lab_pin.sym} 200 330 0 0 {name=l42 lab=FL1}
T {link, heads of 8 contacts in the level above} 220 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 220 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 400 300 0 0 {name=RF2 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l47 lab=SRC2}
C {lab_pin.sym} 400 330 0 0 {name=l48 lab=FL2}
T {link, heads of 8 contacts in the level above} 420 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 420 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 600 300 0 0 {name=RF3 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l53 lab=SRC3}
C {lab_pin.sym} 600 330 0 0 {name=l54 lab=FL3}
T {link, heads of 8 contacts in the level above} 620 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 620 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 800 300 0 0 {name=RF4 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l59 lab=SRC4}
C {lab_pin.sym} 800 330 0 0 {name=l60 lab=FL4}
T {link, heads of 8 contacts in the level above} 820 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 820 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 300 0 0 {name=RF5 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l65 lab=SRC5}
C {lab_pin.sym} 1000 330 0 0 {name=l66 lab=FL5}
T {link, heads of 8 contacts in the level above} 1020 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 1020 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 300 0 0 {name=RF6 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l71 lab=SRC6}
C {lab_pin.sym} 1200 330 0 0 {name=l72 lab=FL6}
T {link, heads of 8 contacts in the level above} 1220 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 1220 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 300 0 0 {name=RF7 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l77 lab=SRC7}
C {lab_pin.sym} 1400 330 0 0 {name=l78 lab=FL7}
T {link, heads of 8 contacts in the level above} 1420 285 0 0 0.15 0.15 {}
T {1.65 um: the shortest that Magic draws} 1420 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPF L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l81 lab=BL}
C {lab_pin.sym} -20 700 0 1 {name=l82 lab=PRE_BF}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=VDDD}
C {lab_pin.sym} 20 700 0 0 {name=l84 lab=VDDD}
T {fast precharge: 25 ns recharge} -60 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPQ L=4 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l85 lab=BL}
C {lab_pin.sym} 180 700 0 1 {name=l86 lab=PRE_BQ}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=VDDD}
C {lab_pin.sym} 220 700 0 0 {name=l88 lab=VDDD}
T {quiet precharge W=0.6: 97% of VDD at ss_cold in 250 ns} 140 750 0 0 0.15 0.15 {}
T {Dummy taps: BL carries its third of BLR's 16 latch taps and detector, less its own tap} 0 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MDN0 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=ld1 lab=BL}
C {lab_pin.sym} -20 1000 0 1 {name=ld2 lab=VDDD}
C {lab_pin.sym} 20 1030 0 0 {name=ld3 lab=HD0}
C {lab_pin.sym} 20 1000 0 0 {name=ld4 lab=VSS}
T {pass copy, held on} -60 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MDP0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1180 0 0 {name=ld5 lab=BL}
C {lab_pin.sym} -20 1150 0 1 {name=ld6 lab=VSS}
C {lab_pin.sym} 20 1120 0 0 {name=ld7 lab=HD0}
C {lab_pin.sym} 20 1150 0 0 {name=ld8 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MDI0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=ld9 lab=VSS}
C {lab_pin.sym} -20 1300 0 1 {name=ld10 lab=HD0}
C {lab_pin.sym} 20 1270 0 0 {name=ld11 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=ld12 lab=VDDD}
T {input copy, held off} -60 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MDN1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=ld13 lab=BL}
C {lab_pin.sym} 180 1000 0 1 {name=ld14 lab=VDDD}
C {lab_pin.sym} 220 1030 0 0 {name=ld15 lab=HD1}
C {lab_pin.sym} 220 1000 0 0 {name=ld16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1150 0 0 {name=MDP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1180 0 0 {name=ld17 lab=BL}
C {lab_pin.sym} 180 1150 0 1 {name=ld18 lab=VSS}
C {lab_pin.sym} 220 1120 0 0 {name=ld19 lab=HD1}
C {lab_pin.sym} 220 1150 0 0 {name=ld20 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MDI1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=ld21 lab=VSS}
C {lab_pin.sym} 180 1300 0 1 {name=ld22 lab=HD1}
C {lab_pin.sym} 220 1270 0 0 {name=ld23 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=ld24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MDN2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=ld25 lab=BL}
C {lab_pin.sym} 380 1000 0 1 {name=ld26 lab=VDDD}
C {lab_pin.sym} 420 1030 0 0 {name=ld27 lab=HD2}
C {lab_pin.sym} 420 1000 0 0 {name=ld28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=MDP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1180 0 0 {name=ld29 lab=BL}
C {lab_pin.sym} 380 1150 0 1 {name=ld30 lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=ld31 lab=HD2}
C {lab_pin.sym} 420 1150 0 0 {name=ld32 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MDI2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=ld33 lab=VSS}
C {lab_pin.sym} 380 1300 0 1 {name=ld34 lab=HD2}
C {lab_pin.sym} 420 1270 0 0 {name=ld35 lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=ld36 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MDN3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=ld37 lab=BL}
C {lab_pin.sym} 580 1000 0 1 {name=ld38 lab=VDDD}
C {lab_pin.sym} 620 1030 0 0 {name=ld39 lab=HD3}
C {lab_pin.sym} 620 1000 0 0 {name=ld40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1150 0 0 {name=MDP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1180 0 0 {name=ld41 lab=BL}
C {lab_pin.sym} 580 1150 0 1 {name=ld42 lab=VSS}
C {lab_pin.sym} 620 1120 0 0 {name=ld43 lab=HD3}
C {lab_pin.sym} 620 1150 0 0 {name=ld44 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MDI3 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1330 0 0 {name=ld45 lab=VSS}
C {lab_pin.sym} 580 1300 0 1 {name=ld46 lab=HD3}
C {lab_pin.sym} 620 1270 0 0 {name=ld47 lab=VSS}
C {lab_pin.sym} 620 1300 0 0 {name=ld48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MDN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=ld49 lab=BL}
C {lab_pin.sym} 780 1000 0 1 {name=ld50 lab=VDDD}
C {lab_pin.sym} 820 1030 0 0 {name=ld51 lab=HD4}
C {lab_pin.sym} 820 1000 0 0 {name=ld52 lab=VSS}
T {a third of a tap} 740 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MDP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1180 0 0 {name=ld53 lab=BL}
C {lab_pin.sym} 780 1150 0 1 {name=ld54 lab=VSS}
C {lab_pin.sym} 820 1120 0 0 {name=ld55 lab=HD4}
C {lab_pin.sym} 820 1150 0 0 {name=ld56 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MDI4 L=0.5 W=1.33 nf=1 mult=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 nrd=0.218 nrs=0.218 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=ld57 lab=VSS}
C {lab_pin.sym} 780 1300 0 1 {name=ld58 lab=HD4}
C {lab_pin.sym} 820 1270 0 0 {name=ld59 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=ld60 lab=VDDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MDD1 L=0.35 W=1.33 nf=1 mult=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 nrd=0.218 nrs=0.218 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=ld61 lab=VDDD}
C {lab_pin.sym} 980 1000 0 1 {name=ld62 lab=BL}
C {lab_pin.sym} 1020 970 0 0 {name=ld63 lab=VDDD}
C {lab_pin.sym} 1020 1000 0 0 {name=ld64 lab=VDDD}
T {a third of the detector} 940 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1150 0 0 {name=MDD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=ld65 lab=VSS}
C {lab_pin.sym} 980 1150 0 1 {name=ld66 lab=BL}
C {lab_pin.sym} 1020 1180 0 0 {name=ld67 lab=VSS}
C {lab_pin.sym} 1020 1150 0 0 {name=ld68 lab=VSS}
