v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wolra_refcol.sch  Reference column, scaled x3} -400 -400 0 0 0.4 0.4 {}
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
C {iopin.sym} -400 60 0 0 {name=p12 lab=BLR}
C {iopin.sym} -400 90 0 0 {name=p13 lab=SL0}
C {iopin.sym} -400 120 0 0 {name=p14 lab=SL1}
C {iopin.sym} -400 150 0 0 {name=p15 lab=SL2}
C {iopin.sym} -400 180 0 0 {name=p16 lab=SL3}
C {iopin.sym} -400 210 0 0 {name=p17 lab=SL4}
C {iopin.sym} -400 240 0 0 {name=p18 lab=SL5}
C {iopin.sym} -400 270 0 0 {name=p19 lab=SL6}
C {iopin.sym} -400 300 0 0 {name=p20 lab=SL7}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS00 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BLR}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=WL0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SRC00}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RR00 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=SRC00}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=SL0}
C {lab_pin.sym} 180 0 0 1 {name=l7 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS01 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=BLR}
C {lab_pin.sym} 380 0 0 1 {name=l9 lab=WL0}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=SRC01}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RR01 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=SRC01}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=SL0}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS02 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=BLR}
C {lab_pin.sym} 780 0 0 1 {name=l16 lab=WL0}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=SRC02}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RR02 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=SRC02}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=SL0}
C {lab_pin.sym} 980 0 0 1 {name=l21 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS10 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 lab=BLR}
C {lab_pin.sym} 1180 0 0 1 {name=l23 lab=WL1}
C {lab_pin.sym} 1220 30 0 0 {name=l24 lab=SRC10}
C {lab_pin.sym} 1220 0 0 0 {name=l25 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RR10 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l26 lab=SRC10}
C {lab_pin.sym} 1400 30 0 0 {name=l27 lab=SL1}
C {lab_pin.sym} 1380 0 0 1 {name=l28 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS11 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=BLR}
C {lab_pin.sym} -20 300 0 1 {name=l30 lab=WL1}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=SRC11}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RR11 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l33 lab=SRC11}
C {lab_pin.sym} 200 330 0 0 {name=l34 lab=SL1}
C {lab_pin.sym} 180 300 0 1 {name=l35 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS12 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l36 lab=BLR}
C {lab_pin.sym} 380 300 0 1 {name=l37 lab=WL1}
C {lab_pin.sym} 420 330 0 0 {name=l38 lab=SRC12}
C {lab_pin.sym} 420 300 0 0 {name=l39 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RR12 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l40 lab=SRC12}
C {lab_pin.sym} 600 330 0 0 {name=l41 lab=SL1}
C {lab_pin.sym} 580 300 0 1 {name=l42 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS20 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=BLR}
C {lab_pin.sym} 780 300 0 1 {name=l44 lab=WL2}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=SRC20}
C {lab_pin.sym} 820 300 0 0 {name=l46 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RR20 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l47 lab=SRC20}
C {lab_pin.sym} 1000 330 0 0 {name=l48 lab=SL2}
C {lab_pin.sym} 980 300 0 1 {name=l49 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS21 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l50 lab=BLR}
C {lab_pin.sym} 1180 300 0 1 {name=l51 lab=WL2}
C {lab_pin.sym} 1220 330 0 0 {name=l52 lab=SRC21}
C {lab_pin.sym} 1220 300 0 0 {name=l53 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=RR21 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l54 lab=SRC21}
C {lab_pin.sym} 1400 330 0 0 {name=l55 lab=SL2}
C {lab_pin.sym} 1380 300 0 1 {name=l56 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS22 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=BLR}
C {lab_pin.sym} -20 600 0 1 {name=l58 lab=WL2}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=SRC22}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RR22 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l61 lab=SRC22}
C {lab_pin.sym} 200 630 0 0 {name=l62 lab=SL2}
C {lab_pin.sym} 180 600 0 1 {name=l63 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MS30 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l64 lab=BLR}
C {lab_pin.sym} 380 600 0 1 {name=l65 lab=WL3}
C {lab_pin.sym} 420 630 0 0 {name=l66 lab=SRC30}
C {lab_pin.sym} 420 600 0 0 {name=l67 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RR30 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l68 lab=SRC30}
C {lab_pin.sym} 600 630 0 0 {name=l69 lab=SL3}
C {lab_pin.sym} 580 600 0 1 {name=l70 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS31 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l71 lab=BLR}
C {lab_pin.sym} 780 600 0 1 {name=l72 lab=WL3}
C {lab_pin.sym} 820 630 0 0 {name=l73 lab=SRC31}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RR31 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l75 lab=SRC31}
C {lab_pin.sym} 1000 630 0 0 {name=l76 lab=SL3}
C {lab_pin.sym} 980 600 0 1 {name=l77 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS32 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l78 lab=BLR}
C {lab_pin.sym} 1180 600 0 1 {name=l79 lab=WL3}
C {lab_pin.sym} 1220 630 0 0 {name=l80 lab=SRC32}
C {lab_pin.sym} 1220 600 0 0 {name=l81 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RR32 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l82 lab=SRC32}
C {lab_pin.sym} 1400 630 0 0 {name=l83 lab=SL3}
C {lab_pin.sym} 1380 600 0 1 {name=l84 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS40 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=BLR}
C {lab_pin.sym} -20 900 0 1 {name=l86 lab=WL4}
C {lab_pin.sym} 20 930 0 0 {name=l87 lab=SRC40}
C {lab_pin.sym} 20 900 0 0 {name=l88 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 900 0 0 {name=RR40 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 0 {name=l89 lab=SRC40}
C {lab_pin.sym} 200 930 0 0 {name=l90 lab=SL4}
C {lab_pin.sym} 180 900 0 1 {name=l91 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS41 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l92 lab=BLR}
C {lab_pin.sym} 380 900 0 1 {name=l93 lab=WL4}
C {lab_pin.sym} 420 930 0 0 {name=l94 lab=SRC41}
C {lab_pin.sym} 420 900 0 0 {name=l95 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RR41 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l96 lab=SRC41}
C {lab_pin.sym} 600 930 0 0 {name=l97 lab=SL4}
C {lab_pin.sym} 580 900 0 1 {name=l98 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MS42 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l99 lab=BLR}
C {lab_pin.sym} 780 900 0 1 {name=l100 lab=WL4}
C {lab_pin.sym} 820 930 0 0 {name=l101 lab=SRC42}
C {lab_pin.sym} 820 900 0 0 {name=l102 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=RR42 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 870 0 0 {name=l103 lab=SRC42}
C {lab_pin.sym} 1000 930 0 0 {name=l104 lab=SL4}
C {lab_pin.sym} 980 900 0 1 {name=l105 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MS50 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l106 lab=BLR}
C {lab_pin.sym} 1180 900 0 1 {name=l107 lab=WL5}
C {lab_pin.sym} 1220 930 0 0 {name=l108 lab=SRC50}
C {lab_pin.sym} 1220 900 0 0 {name=l109 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=RR50 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=l110 lab=SRC50}
C {lab_pin.sym} 1400 930 0 0 {name=l111 lab=SL5}
C {lab_pin.sym} 1380 900 0 1 {name=l112 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MS51 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=BLR}
C {lab_pin.sym} -20 1200 0 1 {name=l114 lab=WL5}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=SRC51}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RR51 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l117 lab=SRC51}
C {lab_pin.sym} 200 1230 0 0 {name=l118 lab=SL5}
C {lab_pin.sym} 180 1200 0 1 {name=l119 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS52 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l120 lab=BLR}
C {lab_pin.sym} 380 1200 0 1 {name=l121 lab=WL5}
C {lab_pin.sym} 420 1230 0 0 {name=l122 lab=SRC52}
C {lab_pin.sym} 420 1200 0 0 {name=l123 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RR52 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l124 lab=SRC52}
C {lab_pin.sym} 600 1230 0 0 {name=l125 lab=SL5}
C {lab_pin.sym} 580 1200 0 1 {name=l126 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MS60 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l127 lab=BLR}
C {lab_pin.sym} 780 1200 0 1 {name=l128 lab=WL6}
C {lab_pin.sym} 820 1230 0 0 {name=l129 lab=SRC60}
C {lab_pin.sym} 820 1200 0 0 {name=l130 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RR60 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l131 lab=SRC60}
C {lab_pin.sym} 1000 1230 0 0 {name=l132 lab=SL6}
C {lab_pin.sym} 980 1200 0 1 {name=l133 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MS61 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l134 lab=BLR}
C {lab_pin.sym} 1180 1200 0 1 {name=l135 lab=WL6}
C {lab_pin.sym} 1220 1230 0 0 {name=l136 lab=SRC61}
C {lab_pin.sym} 1220 1200 0 0 {name=l137 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RR61 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l138 lab=SRC61}
C {lab_pin.sym} 1400 1230 0 0 {name=l139 lab=SL6}
C {lab_pin.sym} 1380 1200 0 1 {name=l140 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MS62 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l141 lab=BLR}
C {lab_pin.sym} -20 1500 0 1 {name=l142 lab=WL6}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=SRC62}
C {lab_pin.sym} 20 1500 0 0 {name=l144 lab=VSS}
T {select as in a data cell, x3 for BLR load} -60 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=RR62 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 0 {name=l145 lab=SRC62}
C {lab_pin.sym} 200 1530 0 0 {name=l146 lab=SL6}
C {lab_pin.sym} 180 1500 0 1 {name=l147 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MS70 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l148 lab=BLR}
C {lab_pin.sym} 380 1500 0 1 {name=l149 lab=WL7}
C {lab_pin.sym} 420 1530 0 0 {name=l150 lab=SRC70}
C {lab_pin.sym} 420 1500 0 0 {name=l151 lab=VSS}
T {select as in a data cell, x3 for BLR load} 340 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=RR70 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l152 lab=SRC70}
C {lab_pin.sym} 600 1530 0 0 {name=l153 lab=SL7}
C {lab_pin.sym} 580 1500 0 1 {name=l154 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 540 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MS71 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l155 lab=BLR}
C {lab_pin.sym} 780 1500 0 1 {name=l156 lab=WL7}
C {lab_pin.sym} 820 1530 0 0 {name=l157 lab=SRC71}
C {lab_pin.sym} 820 1500 0 0 {name=l158 lab=VSS}
T {select as in a data cell, x3 for BLR load} 740 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1500 0 0 {name=RR71 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l159 lab=SRC71}
C {lab_pin.sym} 1000 1530 0 0 {name=l160 lab=SL7}
C {lab_pin.sym} 980 1500 0 1 {name=l161 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 940 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MS72 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l162 lab=BLR}
C {lab_pin.sym} 1180 1500 0 1 {name=l163 lab=WL7}
C {lab_pin.sym} 1220 1530 0 0 {name=l164 lab=SRC72}
C {lab_pin.sym} 1220 1500 0 0 {name=l165 lab=VSS}
T {select as in a data cell, x3 for BLR load} 1140 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1500 0 0 {name=RR72 W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l166 lab=SRC72}
C {lab_pin.sym} 1400 1530 0 0 {name=l167 lab=SL7}
C {lab_pin.sym} 1380 1500 0 1 {name=l168 lab=VSS}
T {reference: 1.5 kohm, quiet blown margin} 1340 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPF0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l169 lab=BLR}
C {lab_pin.sym} -20 1800 0 1 {name=l170 lab=PRE_BF}
C {lab_pin.sym} 20 1770 0 0 {name=l171 lab=VDDD}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=VDDD}
T {fast precharge, x3} -60 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPQ0 L=4 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l173 lab=BLR}
C {lab_pin.sym} 180 1800 0 1 {name=l174 lab=PRE_BQ}
C {lab_pin.sym} 220 1770 0 0 {name=l175 lab=VDDD}
C {lab_pin.sym} 220 1800 0 0 {name=l176 lab=VDDD}
T {quiet precharge W=0.6, x3} 140 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPF1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l177 lab=BLR}
C {lab_pin.sym} 380 1800 0 1 {name=l178 lab=PRE_BF}
C {lab_pin.sym} 420 1770 0 0 {name=l179 lab=VDDD}
C {lab_pin.sym} 420 1800 0 0 {name=l180 lab=VDDD}
T {fast precharge, x3} 340 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPQ1 L=4 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l181 lab=BLR}
C {lab_pin.sym} 580 1800 0 1 {name=l182 lab=PRE_BQ}
C {lab_pin.sym} 620 1770 0 0 {name=l183 lab=VDDD}
C {lab_pin.sym} 620 1800 0 0 {name=l184 lab=VDDD}
T {quiet precharge W=0.6, x3} 540 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l185 lab=BLR}
C {lab_pin.sym} 780 1800 0 1 {name=l186 lab=PRE_BF}
C {lab_pin.sym} 820 1770 0 0 {name=l187 lab=VDDD}
C {lab_pin.sym} 820 1800 0 0 {name=l188 lab=VDDD}
T {fast precharge, x3} 740 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MPQ2 L=4 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 0 {name=l189 lab=BLR}
C {lab_pin.sym} 980 1800 0 1 {name=l190 lab=PRE_BQ}
C {lab_pin.sym} 1020 1770 0 0 {name=l191 lab=VDDD}
C {lab_pin.sym} 1020 1800 0 0 {name=l192 lab=VDDD}
T {quiet precharge W=0.6, x3} 940 1850 0 0 0.15 0.15 {}
