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
C {res.sym} 0 180 0 0 {name=RHT0 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 0 150 0 0 {name=l33 lab=SRC0}
C {lab_pin.sym} 0 210 0 0 {name=l34 lab=TOP0}
T {head: models 8 poly contacts at rcp1} 20 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 20 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=RF0 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l35 lab=TOP0}
C {lab_pin.sym} 0 330 0 0 {name=l36 lab=BOTTOM0}
T {fuse link: 146 ohm at tt; 1.65 um is the} 20 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 20 300 0 0 0.15 0.15 {}
C {res.sym} 0 420 0 0 {name=RHB0 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 0 390 0 0 {name=l37 lab=BOTTOM0}
C {lab_pin.sym} 0 450 0 0 {name=l38 lab=FL0}
T {head: models 8 poly contacts at rcp1} 20 415 0 0 0.15 0.15 {}
C {res.sym} 200 180 0 0 {name=RHT1 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 200 150 0 0 {name=l39 lab=SRC1}
C {lab_pin.sym} 200 210 0 0 {name=l40 lab=TOP1}
T {head: models 8 poly contacts at rcp1} 220 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 220 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 200 300 0 0 {name=RF1 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l41 lab=TOP1}
C {lab_pin.sym} 200 330 0 0 {name=l42 lab=BOTTOM1}
T {fuse link: 146 ohm at tt; 1.65 um is the} 220 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 220 300 0 0 0.15 0.15 {}
C {res.sym} 200 420 0 0 {name=RHB1 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 200 390 0 0 {name=l43 lab=BOTTOM1}
C {lab_pin.sym} 200 450 0 0 {name=l44 lab=FL1}
T {head: models 8 poly contacts at rcp1} 220 415 0 0 0.15 0.15 {}
C {res.sym} 400 180 0 0 {name=RHT2 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 400 150 0 0 {name=l45 lab=SRC2}
C {lab_pin.sym} 400 210 0 0 {name=l46 lab=TOP2}
T {head: models 8 poly contacts at rcp1} 420 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 420 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 400 300 0 0 {name=RF2 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l47 lab=TOP2}
C {lab_pin.sym} 400 330 0 0 {name=l48 lab=BOTTOM2}
T {fuse link: 146 ohm at tt; 1.65 um is the} 420 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 420 300 0 0 0.15 0.15 {}
C {res.sym} 400 420 0 0 {name=RHB2 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 400 390 0 0 {name=l49 lab=BOTTOM2}
C {lab_pin.sym} 400 450 0 0 {name=l50 lab=FL2}
T {head: models 8 poly contacts at rcp1} 420 415 0 0 0.15 0.15 {}
C {res.sym} 600 180 0 0 {name=RHT3 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 600 150 0 0 {name=l51 lab=SRC3}
C {lab_pin.sym} 600 210 0 0 {name=l52 lab=TOP3}
T {head: models 8 poly contacts at rcp1} 620 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 620 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 600 300 0 0 {name=RF3 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l53 lab=TOP3}
C {lab_pin.sym} 600 330 0 0 {name=l54 lab=BOTTOM3}
T {fuse link: 146 ohm at tt; 1.65 um is the} 620 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 620 300 0 0 0.15 0.15 {}
C {res.sym} 600 420 0 0 {name=RHB3 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 600 390 0 0 {name=l55 lab=BOTTOM3}
C {lab_pin.sym} 600 450 0 0 {name=l56 lab=FL3}
T {head: models 8 poly contacts at rcp1} 620 415 0 0 0.15 0.15 {}
C {res.sym} 800 180 0 0 {name=RHT4 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 800 150 0 0 {name=l57 lab=SRC4}
C {lab_pin.sym} 800 210 0 0 {name=l58 lab=TOP4}
T {head: models 8 poly contacts at rcp1} 820 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 820 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 800 300 0 0 {name=RF4 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l59 lab=TOP4}
C {lab_pin.sym} 800 330 0 0 {name=l60 lab=BOTTOM4}
T {fuse link: 146 ohm at tt; 1.65 um is the} 820 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 820 300 0 0 0.15 0.15 {}
C {res.sym} 800 420 0 0 {name=RHB4 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 800 390 0 0 {name=l61 lab=BOTTOM4}
C {lab_pin.sym} 800 450 0 0 {name=l62 lab=FL4}
T {head: models 8 poly contacts at rcp1} 820 415 0 0 0.15 0.15 {}
C {res.sym} 1000 180 0 0 {name=RHT5 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1000 150 0 0 {name=l63 lab=SRC5}
C {lab_pin.sym} 1000 210 0 0 {name=l64 lab=TOP5}
T {head: models 8 poly contacts at rcp1} 1020 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 1020 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 300 0 0 {name=RF5 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l65 lab=TOP5}
C {lab_pin.sym} 1000 330 0 0 {name=l66 lab=BOTTOM5}
T {fuse link: 146 ohm at tt; 1.65 um is the} 1020 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 1020 300 0 0 0.15 0.15 {}
C {res.sym} 1000 420 0 0 {name=RHB5 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1000 390 0 0 {name=l67 lab=BOTTOM5}
C {lab_pin.sym} 1000 450 0 0 {name=l68 lab=FL5}
T {head: models 8 poly contacts at rcp1} 1020 415 0 0 0.15 0.15 {}
C {res.sym} 1200 180 0 0 {name=RHT6 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1200 150 0 0 {name=l69 lab=SRC6}
C {lab_pin.sym} 1200 210 0 0 {name=l70 lab=TOP6}
T {head: models 8 poly contacts at rcp1} 1220 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 1220 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 300 0 0 {name=RF6 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l71 lab=TOP6}
C {lab_pin.sym} 1200 330 0 0 {name=l72 lab=BOTTOM6}
T {fuse link: 146 ohm at tt; 1.65 um is the} 1220 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 1220 300 0 0 0.15 0.15 {}
C {res.sym} 1200 420 0 0 {name=RHB6 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1200 390 0 0 {name=l73 lab=BOTTOM6}
C {lab_pin.sym} 1200 450 0 0 {name=l74 lab=FL6}
T {head: models 8 poly contacts at rcp1} 1220 415 0 0 0.15 0.15 {}
C {res.sym} 1400 180 0 0 {name=RHT7 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1400 150 0 0 {name=l75 lab=SRC7}
C {lab_pin.sym} 1400 210 0 0 {name=l76 lab=TOP7}
T {head: models 8 poly contacts at rcp1} 1420 175 0 0 0.15 0.15 {}
T {with the link, 183 ohm tt, 225 ohm ss_cold} 1420 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 300 0 0 {name=RF7 W=0.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 0 {name=l77 lab=TOP7}
C {lab_pin.sym} 1400 330 0 0 {name=l78 lab=BOTTOM7}
T {fuse link: 146 ohm at tt; 1.65 um is the} 1420 285 0 0 0.15 0.15 {}
T {shortest link that Magic draws} 1420 300 0 0 0.15 0.15 {}
C {res.sym} 1400 420 0 0 {name=RHB7 value=\{rcp1/8\} m=1}
C {lab_pin.sym} 1400 390 0 0 {name=l79 lab=BOTTOM7}
C {lab_pin.sym} 1400 450 0 0 {name=l80 lab=FL7}
T {head: models 8 poly contacts at rcp1} 1420 415 0 0 0.15 0.15 {}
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
