v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -900 -1000 0 0 0.3 0.3 {}
T {wolra_damp.sch  Damped on-die decoupling of the drivers' supply} -900 -970 0 0 0.4 0.4 {}
T {==============================================================================} -900 -930 0 0 0.3 0.3 {}
T {Series resistor} -900 -850 0 0 0.4 0.4 {}
T {MIM capacitor} -300 -850 0 0 0.4 0.4 {}
T {The drivers' own die capacitance, about 1.7 pF between VDDD and VSS, rings the two 1 nH package} -900 -780 0 0 0.3 0.3 {}
T {inductors of VDDD and VSS at about 2.8 GHz after every edge. C beside it through R near the} -900 -750 0 0 0.3 0.3 {}
T {characteristic impedance of that loop, sqrt(2 nH / 1.7 pF) = 34 ohm, takes the energy out in about a} -900 -720 0 0 0.3 0.3 {}
T {nanosecond. RC is 0.3 ns, so the drivers' MORAC pulse still sets the pin current below 10 MHz.} -900 -690 0 0 0.3 0.3 {}
T {MIM rather than MOS capacitance: the kit models no gate leakage, and the power-down budget is nA.} -900 -660 0 0 0.3 0.3 {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=VSS}
T {5 x W=5.73 L=1 in parallel: 129 ohm each with its heads, 26 ohm in all at tt (23 ohm at ff_hot, 29 ohm at ss_cold)} -700 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -400 0 0 {name=R1 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 -430 0 0 {name=lr0a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -800 -370 0 0 {name=lr0b sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -820 -400 0 1 {name=lr0c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -700 -400 0 0 {name=R2 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -430 0 0 {name=lr1a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -370 0 0 {name=lr1b sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -720 -400 0 1 {name=lr1c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -600 -400 0 0 {name=R3 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -430 0 0 {name=lr2a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -370 0 0 {name=lr2b sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -620 -400 0 1 {name=lr2c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -500 -400 0 0 {name=R4 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -430 0 0 {name=lr3a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -370 0 0 {name=lr3b sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -520 -400 0 1 {name=lr3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -400 0 0 {name=R5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -430 0 0 {name=lr4a sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -370 0 0 {name=lr4b sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -420 -400 0 1 {name=lr4c sig_type=std_logic lab=VSS}
T {7 x 30 x 30 um m3_1, 1.82 pF each, 12.7 pF in all: seven times the die capacitance, so the loop is damped} -200 -330 0 0 0.2 0.2 {}
T {at once; repeated so that no multiplier can be dropped} -200 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=lc0a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -200 -370 0 0 {name=lc0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -50 -430 0 0 {name=lc1a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} -50 -370 0 0 {name=lc1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=lc2a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 100 -370 0 0 {name=lc2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -430 0 0 {name=lc3a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 250 -370 0 0 {name=lc3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=lc4a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 400 -370 0 0 {name=lc4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -400 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -430 0 0 {name=lc5a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 550 -370 0 0 {name=lc5b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=lc6a sig_type=std_logic lab=VDDX}
C {lab_pin.sym} 700 -370 0 0 {name=lc6b sig_type=std_logic lab=VSS}
