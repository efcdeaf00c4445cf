v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -900 -1000 0 0 0.3 0.3 {}
T {wolra_decap.sch  Filtered supply with on-die decoupling} -900 -970 0 0 0.4 0.4 {}
T {==============================================================================} -900 -930 0 0 0.3 0.3 {}
T {Series resistor} -900 -850 0 0 0.4 0.4 {}
T {MIM decoupling} -300 -850 0 0 0.4 0.4 {}
T {The capacitors return to the die-side VSS, so the fast charge of the load} -900 -780 0 0 0.3 0.3 {}
T {closes its loop on the die and the VDD pin sees it low-passed by R1 C.} -900 -750 0 0 0.3 0.3 {}
T {MIM rather than MOS capacitors: the kit models no gate leakage, and the power-down budget is nA.} -900 -720 0 0 0.3 0.3 {}
T {R1 sits over a well on VDD. Its body on VSS would put a fraction of a fF between the two} -900 -690 0 0 0.3 0.3 {}
T {package inductors of the testbench, which stalls the ngspice transient.} -900 -660 0 0 0.3 0.3 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=VDDF}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -700 -400 0 0 {name=R1 W=1.41 L=4.75 model=res_high_po spiceprefix=X mult=1}
T {W=1.41 L=4.75: 1.37 kohm, RC 140 ns at tt and 108 ns at ff_hot, so the VDDS refill leaves the VSS pin corner to the drivers} -660 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -370 0 0 {name=l2 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} -720 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {30 x 30 um, 1.82 pF each: 28 m3_1 units, repeated so that no multiplier can be dropped} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=l4 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} -300 -370 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -430 0 0 {name=l6 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} -150 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l8 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 0 -370 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -430 0 0 {name=l10 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 150 -370 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l12 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 300 -370 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -400 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -430 0 0 {name=l14 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 450 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l16 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 600 -370 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -400 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -430 0 0 {name=l18 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 750 -370 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l20 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 900 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -400 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -430 0 0 {name=l22 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1050 -370 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l24 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1200 -370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -400 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -430 0 0 {name=l26 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1350 -370 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l28 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1500 -370 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -400 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 -430 0 0 {name=l30 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1650 -370 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l32 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1800 -370 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -400 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 -430 0 0 {name=l34 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1950 -370 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -400 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l36 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2100 -370 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -400 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 -430 0 0 {name=l38 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2250 -370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l40 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2400 -370 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -400 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2550 -430 0 0 {name=l42 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2550 -370 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -430 0 0 {name=l44 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2700 -370 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 -400 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 -430 0 0 {name=l46 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2850 -370 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -400 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -430 0 0 {name=l48 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3000 -370 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -400 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -430 0 0 {name=l50 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3150 -370 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -400 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 0 {name=l52 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3300 -370 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -400 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 -430 0 0 {name=l54 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3450 -370 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -400 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -430 0 0 {name=l56 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3600 -370 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 -400 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3750 -430 0 0 {name=l58 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3750 -370 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {28 m3_2 units stacked over the m3_1 row: 102 pF in all on about 28,700 um2, 16 mV droop for a 1.6 pC latch event} -300 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} -300 -100 0 0 {name=C29 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l60 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} -300 -70 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} -150 -100 0 0 {name=C30 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -130 0 0 {name=l62 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} -150 -70 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 -100 0 0 {name=C31 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l64 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 0 -70 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 150 -100 0 0 {name=C32 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l66 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 150 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 -100 0 0 {name=C33 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l68 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 300 -70 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 450 -100 0 0 {name=C34 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l70 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 450 -70 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 -100 0 0 {name=C35 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l72 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 600 -70 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 750 -100 0 0 {name=C36 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l74 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 750 -70 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 900 -100 0 0 {name=C37 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l76 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 900 -70 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1050 -100 0 0 {name=C38 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l78 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1050 -70 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 -100 0 0 {name=C39 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l80 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1200 -70 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1350 -100 0 0 {name=C40 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -130 0 0 {name=l82 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1350 -70 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 -100 0 0 {name=C41 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l84 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1500 -70 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1650 -100 0 0 {name=C42 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 -130 0 0 {name=l86 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1650 -70 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 -100 0 0 {name=C43 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l88 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1800 -70 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1950 -100 0 0 {name=C44 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 -130 0 0 {name=l90 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1950 -70 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2100 -100 0 0 {name=C45 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l92 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2100 -70 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2250 -100 0 0 {name=C46 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 -130 0 0 {name=l94 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2250 -70 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2400 -100 0 0 {name=C47 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l96 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2400 -70 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2550 -100 0 0 {name=C48 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2550 -130 0 0 {name=l98 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2550 -70 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2700 -100 0 0 {name=C49 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 0 {name=l100 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2700 -70 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2850 -100 0 0 {name=C50 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 -130 0 0 {name=l102 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 2850 -70 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3000 -100 0 0 {name=C51 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l104 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3000 -70 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3150 -100 0 0 {name=C52 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3150 -130 0 0 {name=l106 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3150 -70 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3300 -100 0 0 {name=C53 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=l108 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3300 -70 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3450 -100 0 0 {name=C54 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 -130 0 0 {name=l110 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3450 -70 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3600 -100 0 0 {name=C55 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=l112 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3600 -70 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 3750 -100 0 0 {name=C56 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3750 -130 0 0 {name=l114 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 3750 -70 0 0 {name=l115 sig_type=std_logic lab=VSS}
