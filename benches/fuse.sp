* =============================================================================
* fuse.sp  Intact fuse, link with heads, and reference resistor
* =============================================================================

.include ../spice/wolra_fusecol.spice

.param itest = 100u

* Supplies through the package model
vvdd vdd_pkg 0 {vdd}
lvdd vdd_pkg vdd_l 1n
rvdd vdd_l vddd 0.2

* Precharge off, word line 0 on
vpre pre 0 {vdd}
rpre pre pre_in 1k
vwl wl 0 {vdd}
rwl wl wl_in 1k

* Column under test: 100 uA into the bitline, link and heads to VSS through a
* meter. The intact fuse runs from the select source to FL0.
xcol vddd 0 pre_in pre_in wl_in 0 0 0 0 0 0 0 bl fl0 0 0 0 0 0 0 0 wolra_fusecol
ibl 0 bl {itest}
vfl fl0 0 0

* Reference column: the same current into one of its three cells, source
* lines at VSS
xref vddd 0 pre_in pre_in wl_in 0 0 0 0 0 0 0 blr 0 0 0 0 0 0 0 0 wolra_refcol
iblr 0 blr {itest}

.control
set num_threads=1
save bl fl0 xcol.xcol.src0 xref.src00 vfl#branch
tran 1n 200n
meas tran vlink avg v(xcol.xcol.src0) from=150n to=200n
meas tran ilink avg i(vfl) from=150n to=200n
meas tran vref avg v(xref.src00) from=150n to=200n
let intact_ohm = vlink / ilink
let ref_ohm = vref / (ilink / 3)
print intact_ohm ref_ohm
.endc
