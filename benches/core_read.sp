* =============================================================================
* core_read.sp  Drawn core reads an intact and a blown cell
* =============================================================================

.include ../spice/wolra_fusecol.spice
.include ../spice/wolra_core.spice
.include ../build/xschem/wolra_bias.spice
.include ../build/xschem/wolra_predrv.spice

.param rblown = 5k
.param blown  = 0
* Link and heads measure 143 ohm at ff_hot, the lowest of the five corners,
* so 160 ohm in series keeps the intact cell at 300 ohm or more everywhere.
.param rtie   = 160

* ----------------------------------------------------------------------------
* Supplies through the package model
* ----------------------------------------------------------------------------

vvdda vdda_pkg 0 {vdd}
lvdda vdda_pkg vdda_l 1n
rvdda vdda_l vdda 0.2
vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_l 1n
rvddd vddd_l vddd 0.2
vvdds vdds_pkg 0 {vdd}
lvdds vdds_pkg vdds_l 1n
rvdds vdds_l vdds 0.2
vvss vss_pkg 0 0
lvss vss_pkg vss_l 1n
rvss vss_l vss 0.2

* ----------------------------------------------------------------------------
* Core with the schematic bias and precharge driver
* ----------------------------------------------------------------------------

xbias vdda vss en vbn vbp wolra_bias
cvbn vbn vss 150f
cvbp vbp vdda 150f
xpredrv vddd vss en pre quiet vbn vbp pre_bf pre_bq wolra_predrv

xcore vddd vdds vss en quiet wl_en0 vbn vbp pre_bf pre_bq wl1 wl2 wl3 wl4 wl5
+ wl6 wl7 arm q qb valid fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 sl0 sl1 sl2 sl3 sl4
+ sl5 sl6 sl7 wolra_core

* The other word lines come from their own drivers, held low
xwldrv1 vddd vss en wl_off quiet vbn vbp wl1 wolra_wldrv
xwldrv2 vddd vss en wl_off quiet vbn vbp wl2 wolra_wldrv
xwldrv3 vddd vss en wl_off quiet vbn vbp wl3 wolra_wldrv
xwldrv4 vddd vss en wl_off quiet vbn vbp wl4 wolra_wldrv
xwldrv5 vddd vss en wl_off quiet vbn vbp wl5 wolra_wldrv
xwldrv6 vddd vss en wl_off quiet vbn vbp wl6 wolra_wldrv
xwldrv7 vddd vss en wl_off quiet vbn vbp wl7 wolra_wldrv
cwl1 wl1 vss 50f
cwl2 wl2 vss 50f
cwl3 wl3 vss 50f
cwl4 wl4 vss 50f
cwl5 wl5 vss 50f
cwl6 wl6 vss 50f
cwl7 wl7 vss 50f

* Precharge gates of the fifteen data columns outside the core
xloadf vddd pre_bf vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15
xloadq vddd pre_bq vddd vddd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=15
cprebf pre_bf vss 60f
cprebq pre_bq vss 60f

* Cell of row 0 under test, the other rows intact, each on its row's source
* line: 100 um of met1, 0.6 um wide, returned to VSS at both ends
rf0 fl0 sl0 {blown ? rblown : rtie}
rf1 fl1 sl1 {rtie}
rf2 fl2 sl2 {rtie}
rf3 fl3 sl3 {rtie}
rf4 fl4 sl4 {rtie}
rf5 fl5 sl5 {rtie}
rf6 fl6 sl6 {rtie}
rf7 fl7 sl7 {rtie}
rsl0west sl0 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl0east sl0 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl0 sl0 vss 10f
rsl1west sl1 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl1east sl1 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl1 sl1 vss 10f
rsl2west sl2 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl2east sl2 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl2 sl2 vss 10f
rsl3west sl3 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl3east sl3 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl3 sl3 vss 10f
rsl4west sl4 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl4east sl4 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl4 sl4 vss 10f
rsl5west sl5 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl5east sl5 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl5 sl5 vss 10f
rsl6west sl6 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl6east sl6 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl6 sl6 vss 10f
rsl7west sl7 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl7east sl7 vss sky130_fd_pr__res_generic_m1 w=0.6 l=50
csl7 sl7 vss 10f

* BLR's other fifteen latch taps of the array, which the column's dummy taps
* stand for, joined to the core's own BLR, HOLD and STB nodes
xtap1  vdds vss xcore.hold xcore.stb vdds xcore.blr qt1  qbt1  wolra_sa
xtap2  vdds vss xcore.hold xcore.stb vdds xcore.blr qt2  qbt2  wolra_sa
xtap3  vdds vss xcore.hold xcore.stb vdds xcore.blr qt3  qbt3  wolra_sa
xtap4  vdds vss xcore.hold xcore.stb vdds xcore.blr qt4  qbt4  wolra_sa
xtap5  vdds vss xcore.hold xcore.stb vdds xcore.blr qt5  qbt5  wolra_sa
xtap6  vdds vss xcore.hold xcore.stb vdds xcore.blr qt6  qbt6  wolra_sa
xtap7  vdds vss xcore.hold xcore.stb vdds xcore.blr qt7  qbt7  wolra_sa
xtap8  vdds vss xcore.hold xcore.stb vdds xcore.blr qt8  qbt8  wolra_sa
xtap9  vdds vss xcore.hold xcore.stb vdds xcore.blr qt9  qbt9  wolra_sa
xtap10 vdds vss xcore.hold xcore.stb vdds xcore.blr qt10 qbt10 wolra_sa
xtap11 vdds vss xcore.hold xcore.stb vdds xcore.blr qt11 qbt11 wolra_sa
xtap12 vdds vss xcore.hold xcore.stb vdds xcore.blr qt12 qbt12 wolra_sa
xtap13 vdds vss xcore.hold xcore.stb vdds xcore.blr qt13 qbt13 wolra_sa
xtap14 vdds vss xcore.hold xcore.stb vdds xcore.blr qt14 qbt14 wolra_sa
xtap15 vdds vss xcore.hold xcore.stb vdds xcore.blr qt15 qbt15 wolra_sa

* Sequencer input loads
cq q vss 2f
cvalid valid vss 2f

* ----------------------------------------------------------------------------
* Sequencer phases from logic, through 1 kohm with 1 ns edges
* ----------------------------------------------------------------------------

* Fast word from 1.5 us (12.5 ns cycles), quiet word from 2 us (50 ns steps)
ven en_drv 0 pwl(0 0 50n 0 51n {vdd})
ren en_drv en 1k
vquiet quiet_drv 0 pwl(0 0 1.7u 0 1.701u {vdd})
rquiet quiet_drv quiet 1k
vpre pre_drv 0
+ pwl(0 {vdd} 1.5u {vdd} 1.501u 0 1.575u 0 1.576u {vdd} 2u {vdd} 2.001u 0 2.25u 0 2.251u {vdd})
rpre pre_drv pre 1k
vwl_en0 wl_en0_drv 0
+ pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0 2.05u 0 2.051u {vdd} 2.2u {vdd} 2.201u 0)
rwl_en0 wl_en0_drv wl_en0 1k
varm arm_drv 0
+ pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0 2.05u 0 2.051u {vdd} 2.2u {vdd} 2.201u 0)
rarm arm_drv arm 1k
vwl_off wl_off_drv 0 0
rwl_off wl_off_drv wl_off 1k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The held latch inputs float once the pass pair opens. rshunt gives every node
* 1e12 ohm to ground (under 2 pA) so that Newton converges. With the VDDS
* decoupling the supplies no longer ring, and at the default chgtol of 10 fC
* the step control let one 0.5 ns step cover the whole quiet strobe event, so
* trtol=1 and chgtol=0.1 fC keep the small strobe and latch nodes resolved.
.option klu trtol=1 rshunt=1e12 chgtol=1e-16

.control
set num_threads=1
set filetype=binary
* reset re-reads the deck and drops the save list, so it is given again.
set keep = ( wl_en0 arm q valid xcore.stb xcore.xsa.hp xcore.xsa.hn )
save $keep
tran 2n 2.5u
rusage all
write core_intact.raw
alterparam blown = 1
reset
save $keep
tran 2n 2.5u
rusage all
write core_blown.raw
.endc
