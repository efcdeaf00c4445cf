v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -900 -1000 0 0 0.3 0.3 {}
T {wolra_bias.sch  Beta-multiplier bias with start-up} -900 -970 0 0 0.4 0.4 {}
T {==============================================================================} -900 -930 0 0 0.3 0.3 {}
T {Beta multiplier and output legs} -900 -850 0 0 0.4 0.4 {}
T {Start-up} 1100 -560 0 0 0.4 0.4 {}
T {Enable and clamps} 2000 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {core diode, W=4 L=2 at a quarter unit} -360 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -370 0 1 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} -420 -400 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} -380 -430 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 -400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {1:1 copy of M1, L=2 to match} 40 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -370 0 1 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M3A L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {K = 4: four copies of M4, no ratio error} -360 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -230 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} -420 -200 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} -380 -170 0 1 {name=l11 sig_type=std_logic lab=NR}
C {lab_pin.sym} -380 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -550 -200 0 0 {name=M3B L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -530 -230 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -570 -200 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} -530 -170 0 1 {name=l15 sig_type=std_logic lab=NR}
C {lab_pin.sym} -530 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M3C L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -680 -230 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} -720 -200 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} -680 -170 0 1 {name=l19 sig_type=std_logic lab=NR}
C {lab_pin.sym} -680 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -850 -200 0 0 {name=M3D L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -830 -230 0 1 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} -870 -200 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} -830 -170 0 1 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} -830 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M4 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {core diode, W=2 L=2 at a quarter unit} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -200 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=R1 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
T {dV(K=4)/R gives 0.25 uA at tt} -360 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -30 0 0 {name=l29 sig_type=std_logic lab=NR}
C {lab_pin.sym} -400 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M13A L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {three copies of M1 (not one wide device, which bins differently): 0.75 uA into M14} 440 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -670 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -700 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -730 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -700 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 550 -700 0 0 {name=M13B L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 570 -670 0 1 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 530 -700 0 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 570 -730 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 570 -700 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=M13C L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -670 0 1 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 680 -700 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 -730 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -700 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M14 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {VBN reference diode, W=2 L=2 at 0.75 uA} 440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -200 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -170 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M15 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {VBP reference diode, W=4 L=2 at 0.75 uA} 740 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -370 0 1 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 -400 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -430 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -400 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M16A L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {three copies of M4: 0.75 uA out of M15, 3 uA static budget at ff_hot} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 1 {name=l56 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 100 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=M16B L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 570 70 0 1 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 530 100 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 570 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M16C L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l64 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 100 0 0 {name=l65 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 130 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {presets KICK while EN is low, minimum size} 1140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -370 0 1 {name=l72 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1080 -400 0 0 {name=l73 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1120 -430 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 -400 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M6 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {drops KICK once VBN is up, no static current} 1140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -230 0 1 {name=l76 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1080 -200 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -170 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {lifts KICK when the supply ramps with EN high} 1440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -330 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1400 -270 0 0 {name=l81 sig_type=std_logic lab=KICK}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M7 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {W=1 L=1: pulls PB hard, lines charged in 50 ns} 1640 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -330 0 1 {name=l82 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1580 -300 0 0 {name=l83 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1620 -270 0 1 {name=l84 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1620 -300 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {opens the start-up leg while EN is low} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -130 0 1 {name=l86 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1580 -100 0 0 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 -70 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M9 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {enable inverter, L=0.5 for low leakage} 2040 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -370 0 1 {name=l90 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1980 -400 0 0 {name=l91 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 -430 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 -400 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M10 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {enable inverter, L=0.5 for low leakage} 2040 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -230 0 1 {name=l94 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1980 -200 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 -170 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -200 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M11 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {VBP clamp to VDDA, needs no bias} 2440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -370 0 1 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 -400 0 0 {name=l99 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 -430 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -400 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M12 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {VBN clamp to VSS, needs no bias} 2440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -230 0 1 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2380 -200 0 0 {name=l103 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2420 -170 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M17 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
T {core clamp, turns off the output mirrors} 2840 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -370 0 1 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2780 -400 0 0 {name=l107 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2820 -430 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 -400 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M18 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
T {core clamp, turns off the output mirrors} 2840 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -230 0 1 {name=l110 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2780 -200 0 0 {name=l111 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 -170 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -200 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {iopin.sym} -150 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -150 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -150 -440 0 0 {name=p3 lab=EN}
C {opin.sym} -150 -410 0 0 {name=p4 lab=VBN}
C {opin.sym} -150 -380 0 0 {name=p5 lab=VBP}
