* =============================================================================
* ratio.sp  Bitline to reference-bitline capacitance ratio
* =============================================================================

.include ../spice/wolra_fusecol.spice

* One data column with its latch, and the reference column with all sixteen
* latch taps and the detector, wired with the array's estimates between cells.
* With word lines low and precharge off, a test current drains BL and three
* times that current drains BLR. Equal times from 95% to 60% of VDD mean that
* BLR carries exactly three bitlines of capacitance over the read's swing.
* The window ends above the detector's trip point, which is 55% of VDD at
* fs_cold, because HOLD's rise kicks BLR through the sixteen pass pairs.
* hold_margin_ns is the time from the window's end to HOLD's rise.

* ----------------------------------------------------------------------------
* Supplies through the package model
* ----------------------------------------------------------------------------

vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_l 1n
rvddd vddd_l vddd 0.2
vvdds vdds_pkg 0 {vdd}
lvdds vdds_pkg vdds_l 1n
rvdds vdds_l vdds 0.2

* ----------------------------------------------------------------------------
* Columns, latches and detector
* ----------------------------------------------------------------------------

xcol vddd 0 pre_bf pre_bq wl wl wl wl wl wl wl wl bl 0 0 0 0 0 0 0 0 wolra_fusecol
xref vddd 0 pre_bf pre_bq wl wl wl wl wl wl wl wl blr 0 0 0 0 0 0 0 0 wolra_refcol
cbl  bl  0 8f
cblr blr 0 24f

xstrobe vdds 0 blr arm hold stb valid wolra_strobe
xsa0  vdds 0 hold stb bl   blr q0  qb0  wolra_sa
xsa1  vdds 0 hold stb vdds blr q1  qb1  wolra_sa
xsa2  vdds 0 hold stb vdds blr q2  qb2  wolra_sa
xsa3  vdds 0 hold stb vdds blr q3  qb3  wolra_sa
xsa4  vdds 0 hold stb vdds blr q4  qb4  wolra_sa
xsa5  vdds 0 hold stb vdds blr q5  qb5  wolra_sa
xsa6  vdds 0 hold stb vdds blr q6  qb6  wolra_sa
xsa7  vdds 0 hold stb vdds blr q7  qb7  wolra_sa
xsa8  vdds 0 hold stb vdds blr q8  qb8  wolra_sa
xsa9  vdds 0 hold stb vdds blr q9  qb9  wolra_sa
xsa10 vdds 0 hold stb vdds blr q10 qb10 wolra_sa
xsa11 vdds 0 hold stb vdds blr q11 qb11 wolra_sa
xsa12 vdds 0 hold stb vdds blr q12 qb12 wolra_sa
xsa13 vdds 0 hold stb vdds blr q13 qb13 wolra_sa
xsa14 vdds 0 hold stb vdds blr q14 qb14 wolra_sa
xsa15 vdds 0 hold stb vdds blr q15 qb15 wolra_sa
chold hold 0 5f
cstb  stb  0 5f

* ----------------------------------------------------------------------------
* Controls from logic through 1 kohm; test currents
* ----------------------------------------------------------------------------

vwl wl_drv 0 0
rwl wl_drv wl 1k
vprebf prebf_drv 0 pwl(0 0 100n 0 101n {vdd})
rprebf prebf_drv pre_bf 1k
vprebq prebq_drv 0 {vdd}
rprebq prebq_drv pre_bq 1k
varm arm_drv 0 pwl(0 0 100n 0 101n {vdd})
rarm arm_drv arm 1k

vtop top 0 {vdd}
ibl  bl  0 pwl(0 0 120n 0 121n 5u)
iblr blr 0 pwl(0 0 120n 0 121n 15u)

.option klu

.control
set num_threads=1
save bl blr top hold
tran 0.1n 200n
rusage all
let high = 0.95 * v(top)[0]
let low  = 0.60 * v(top)[0]
let mid  = 0.5 * v(top)[0]
meas tran bl_high  when v(bl)=$&high fall=1
meas tran bl_low   when v(bl)=$&low fall=1
meas tran blr_high when v(blr)=$&high fall=1
meas tran blr_low  when v(blr)=$&low fall=1
meas tran hold_up  when v(hold)=$&mid rise=1
let bl_ns  = (bl_low - bl_high) * 1e9
let blr_ns = (blr_low - blr_high) * 1e9
let bl_ff  = 5e-6 * (bl_low - bl_high) / (high - low) * 1e15
let error_pct = 100 * (blr_ns / bl_ns - 1)
let error_abs_pct = abs(error_pct)
let hold_margin_ns = (hold_up - blr_low) * 1e9
print bl_ns blr_ns bl_ff error_pct error_abs_pct hold_margin_ns
.endc
