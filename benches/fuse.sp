* =============================================================================
* fuse.sp  Intact fuse, link with heads, and reference resistor
* =============================================================================

* The extracted leaves name no select source, so the link with its heads and
* one reference resistor are measured as devices of the sizes that
* wolra_col and wolra_refcol draw (extracted: res_generic_po w=0.6 l=1.65,
* res_high_po_0p69 l=2), each driven by the read current.

.param itest = 100u

* Intact link and both heads, 100 uA from the supply through a meter
vtop top 0 {vdd}
ilink top src {itest}
xlink src link sky130_fd_pr__res_generic_po W=0.6 L=1.65
rhead link fl {rcp1/4}
vfl fl 0 0

* Reference resistor with a third of that current, body at VSS
iref top srcr {itest / 3}
xrefres srcr 0 0 sky130_fd_pr__res_high_po W=0.69 L=2.0

.control
set num_threads=1
save src srcr vfl#branch
tran 1n 200n
rusage all
meas tran vlink avg v(src) from=150n to=200n
meas tran ilink avg i(vfl) from=150n to=200n
meas tran vref avg v(srcr) from=150n to=200n
let intact_ohm = vlink / ilink
let ref_ohm = vref / (ilink / 3)
print intact_ohm ref_ohm
.endc
