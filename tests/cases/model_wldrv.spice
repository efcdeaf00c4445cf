* Word-line driver output stage in the form of an extracted netlist
.subckt wolra_wldrv VDDD VSS EN IN QUIET VBN VBP WL
X0 VDDD gpf WL VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.25
X1 WL gpf VDDD VDDD sky130_fd_pr__pfet_01v8 w=2
+ l=0.25
X2 VDDD gpq WL VDDD sky130_fd_pr__pfet_01v8 w=2.1 l=2
X3 VDDD QUIET gpq VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X4 WL gn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 gpq VBN nq2 VSS sky130_fd_pr__nfet_01v8 w=2.6 l=2
Cw0 WL gpq 4.5e-16
.ends wolra_wldrv
