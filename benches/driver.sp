driver bench
* =============================================================================
* driver.sp  Quiet word-line and precharge driver pulse bench
* =============================================================================

.param rfuse = 200

* -----------------------------------------------------------------------------
* Supplies through the package model
* -----------------------------------------------------------------------------
* Each driver under test has its own VDDD pin so that its current is seen
* alone. VDDQ feeds the quiet word-line driver, VDDF the fast one, VDDP the
* quiet precharge driver and its column precharge devices, VDDPF the fast
* precharge driver and its columns, VDDI the idle drivers.

vsupply  sup   0     {vdd}
vwlq     sup   pq1   0
lwlq     pq1   pq2   1n
rwlq     pq2   vddq  0.2
vwlf     sup   pf1   0
lwlf     pf1   pf2   1n
rwlf     pf2   vddf  0.2
vpre     sup   pp1   0
lpre     pp1   pp2   1n
rpre     pp2   vddp  0.2
lpref    sup   pr2   1n
rpref    pr2   vddpf 0.2
lidle    sup   pi2   1n
ridle    pi2   vddi  0.2
lvdda    sup   pa2   1n
rvdda    pa2   vdda  0.2
lvss     0     ps2   1n
rvss     ps2   vss   0.2

* -----------------------------------------------------------------------------
* Logic inputs, 1 kohm source, 1 ns edges
* -----------------------------------------------------------------------------

ven      en_s     0  {vdd}
ren      en_s     en        1k
vquiet   quiet_s  0  {vdd}
rquiet   quiet_s  quiet     1k
vfast    fast_s   0  0
rfast    fast_s   fastmode  1k
vin      in_s     0  pwl(0 0 50n 0 51n {vdd} 200n {vdd} 201n 0)
rin      in_s     in        1k
vinf     inf_s    0  pwl(0 0 12.5n 0 13.5n {vdd} 62.5n {vdd} 63.5n 0)
rinf     inf_s    inf       1k
vpin     pin_s    0  pwl(0 {vdd} 2n {vdd} 3n 0 250n 0 251n {vdd})
rpin     pin_s    pin       1k
vpinf    pinf_s   0  pwl(0 {vdd} 2n {vdd} 3n 0 75n 0 76n {vdd})
rpinf    pinf_s   pinf      1k
vidle    idle_s   0  0
ridle_in idle_s   idle      1k

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

xbias  vdda vss en vbn vbp  wolra_bias
.nodeset v(vbn)=0.7 v(vbp)=0.9

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------
* The fast driver shares the bias with the quiet one and runs with QUIET low,
* which the array never does, so that one run gives both figures.

xwlq   vddq vss en in   quiet    vbn vbp wlq  wolra_wldrv
xwlf   vddf vss en inf  fastmode vbn vbp wlf  wolra_wldrv
xidle1 vddi vss en idle quiet    vbn vbp wl1  wolra_wldrv
xidle2 vddi vss en idle quiet    vbn vbp wl2  wolra_wldrv
xidle3 vddi vss en idle quiet    vbn vbp wl3  wolra_wldrv
xidle4 vddi vss en idle quiet    vbn vbp wl4  wolra_wldrv
xidle5 vddi vss en idle quiet    vbn vbp wl5  wolra_wldrv
xidle6 vddi vss en idle quiet    vbn vbp wl6  wolra_wldrv
xpre   vddp_drv vss en pin  quiet    vbn vbp pre_bf pre_bq   wolra_predrv
xpref  vddpf    vss en pinf fastmode vbn vbp pre_bff pre_bqf wolra_predrv
vpdrv  vddp     vddp_drv 0

* -----------------------------------------------------------------------------
* Word-line and precharge-line loads
* -----------------------------------------------------------------------------
* The quiet word line drives the select devices of 16 data columns and three
* of the reference column, on bitlines precharged by the quiet precharge
* devices. The fast word line has the same load on its own columns, and the
* idle word lines get an estimated 0.75 pF.

.subckt bench_cell vddp vss wl pre_bf pre_bq bl
xsel  bl  wl      fl   vss   sky130_fd_pr__nfet_01v8 l=1    w=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xpf   bl  pre_bf  vddp vddp  sky130_fd_pr__pfet_01v8 l=0.15 w=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29   nrs=0.29   sa=0 sb=0 sd=0 mult=1
xpq   bl  pre_bq  vddp vddp  sky130_fd_pr__pfet_01v8 l=4    w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
rfuse fl  vss  {rfuse}
.ends

xc0  vddp vss wlq pre_bf pre_bq bl0   bench_cell
xc1  vddp vss wlq pre_bf pre_bq bl1   bench_cell
xc2  vddp vss wlq pre_bf pre_bq bl2   bench_cell
xc3  vddp vss wlq pre_bf pre_bq bl3   bench_cell
xc4  vddp vss wlq pre_bf pre_bq bl4   bench_cell
xc5  vddp vss wlq pre_bf pre_bq bl5   bench_cell
xc6  vddp vss wlq pre_bf pre_bq bl6   bench_cell
xc7  vddp vss wlq pre_bf pre_bq bl7   bench_cell
xc8  vddp vss wlq pre_bf pre_bq bl8   bench_cell
xc9  vddp vss wlq pre_bf pre_bq bl9   bench_cell
xc10 vddp vss wlq pre_bf pre_bq bl10  bench_cell
xc11 vddp vss wlq pre_bf pre_bq bl11  bench_cell
xc12 vddp vss wlq pre_bf pre_bq bl12  bench_cell
xc13 vddp vss wlq pre_bf pre_bq bl13  bench_cell
xc14 vddp vss wlq pre_bf pre_bq bl14  bench_cell
xc15 vddp vss wlq pre_bf pre_bq bl15  bench_cell
xr0  vddp vss wlq pre_bf pre_bq blr   bench_cell
xr1  vddp vss wlq pre_bf pre_bq blr   bench_cell
xr2  vddp vss wlq pre_bf pre_bq blr   bench_cell

xf0  vddpf vss wlf pre_bff pre_bqf blf0  bench_cell
xf1  vddpf vss wlf pre_bff pre_bqf blf1  bench_cell
xf2  vddpf vss wlf pre_bff pre_bqf blf2  bench_cell
xf3  vddpf vss wlf pre_bff pre_bqf blf3  bench_cell
xf4  vddpf vss wlf pre_bff pre_bqf blf4  bench_cell
xf5  vddpf vss wlf pre_bff pre_bqf blf5  bench_cell
xf6  vddpf vss wlf pre_bff pre_bqf blf6  bench_cell
xf7  vddpf vss wlf pre_bff pre_bqf blf7  bench_cell
xf8  vddpf vss wlf pre_bff pre_bqf blf8  bench_cell
xf9  vddpf vss wlf pre_bff pre_bqf blf9  bench_cell
xf10  vddpf vss wlf pre_bff pre_bqf blf10  bench_cell
xf11  vddpf vss wlf pre_bff pre_bqf blf11  bench_cell
xf12  vddpf vss wlf pre_bff pre_bqf blf12  bench_cell
xf13  vddpf vss wlf pre_bff pre_bqf blf13  bench_cell
xf14  vddpf vss wlf pre_bff pre_bqf blf14  bench_cell
xf15  vddpf vss wlf pre_bff pre_bqf blf15  bench_cell
xfr0 vddpf vss wlf pre_bff pre_bqf blfr  bench_cell
xfr1 vddpf vss wlf pre_bff pre_bqf blfr  bench_cell
xfr2 vddpf vss wlf pre_bff pre_bqf blfr  bench_cell

* bitlines, wires
cbl0  bl0  vss 150f
cbl1  bl1  vss 150f
cbl2  bl2  vss 150f
cbl3  bl3  vss 150f
cbl4  bl4  vss 150f
cbl5  bl5  vss 150f
cbl6  bl6  vss 150f
cbl7  bl7  vss 150f
cbl8  bl8  vss 150f
cbl9  bl9  vss 150f
cbl10 bl10 vss 150f
cbl11 bl11 vss 150f
cbl12 bl12 vss 150f
cbl13 bl13 vss 150f
cbl14 bl14 vss 150f
cbl15 bl15 vss 150f
cblr  blr  vss 450f
cblf0   blf0   vss 150f
cblf1   blf1   vss 150f
cblf2   blf2   vss 150f
cblf3   blf3   vss 150f
cblf4   blf4   vss 150f
cblf5   blf5   vss 150f
cblf6   blf6   vss 150f
cblf7   blf7   vss 150f
cblf8   blf8   vss 150f
cblf9   blf9   vss 150f
cblf10  blf10  vss 150f
cblf11  blf11  vss 150f
cblf12  blf12  vss 150f
cblf13  blf13  vss 150f
cblf14  blf14  vss 150f
cblf15  blf15  vss 150f
cblfr  blfr   vss 450f
cwlq  wlq  vss 50f
cprf  pre_bf vss 60f
cprq  pre_bq vss 60f
cwlf  wlf  vss 50f
cprff pre_bff vss 60f
cprqf pre_bqf vss 60f
cwl1  wl1  vss 0.75p
cwl2  wl2  vss 0.75p
cwl3  wl3  vss 0.75p
cwl4  wl4  vss 0.75p
cwl5  wl5  vss 0.75p
cwl6  wl6  vss 0.75p

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------
* Every search starts 3 ns after the word-line input edge and 5 ns after the
* precharge input edge, because the input gates draw a spike of a few tens of
* fC at the edge that would otherwise be taken as the pulse. The weak
* pull-up's gate displacement current exceeds 1% of the peak from the edge
* on, so t_pon reads the search start. A recharge still running at 500 ns is
* cut there, so pre_pulse_ns is a lower bound whenever it reads about 245.

.control
set num_threads=1
save sup wlq wlf bl0 blf0 blfr pre_bq i(vwlq) i(vpre) i(vpdrv)
tran 0.1n 500n 0 0.2n

let vdd_now = v(sup)[0]
let iq = i(vwlq)
let rise_window = (time ge 53e-9) * (time le 200e-9)
let iq_window = iq*rise_window
let ip = vecmax(iq_window)
let at_peak = iq_window ge ip
let t_psl = vecmin(time + (1 - at_peak))
let above = iq_window gt (0.01*ip)
let t_pon = vecmin(time + (1 - above))
let v99 = 0.99*vdd_now
meas tran t_tw   when v(wlq)=v99 rise=1 from=50n to=200n
let v90 = 0.9*vdd_now
meas tran t_wl90 when v(wlq)=v90 rise=1 from=50n to=200n
let v05 = 0.05*vdd_now
meas tran t_wlf  when v(wlq)=v05 fall=1 from=200n to=500n
let t_pon_ns   = (t_pon - 50e-9)*1e9
let t_psl_ns   = (t_psl - 50e-9)*1e9
let t_tw_ns    = (t_tw - 50e-9)*1e9
let t_wl90_ns  = (t_wl90 - 50e-9)*1e9
let wl_fall_ns = (t_wlf - 200e-9)*1e9
let i_p_ua     = ip*1e6
let a_l        = pi/(t_psl - t_pon)
* 2.941258 is acos(-0.98); the control language has no acos
let a_r        = 2.941258/(t_tw - t_psl)
let a_min = a_l
if a_r < a_l
  let a_min = a_r
end
let corner_mhz = a_min/(2*pi)/1e6

meas tran q_wl integ iq from=40n to=300n
let e_wl_pj = q_wl*vdd_now*1e12

let v10 = 0.1*vdd_now
meas tran t10 when v(wlf)=v10 rise=1 from=12n to=60n
meas tran t90 when v(wlf)=v90 rise=1 from=12n to=60n
let wl_rise_fast_ns = (t90 - t10)*1e9
meas tran blf_min min v(blf0) from=12n to=75n
meas tran blf_end find v(blf0) at=100n
meas tran blfr_end find v(blfr) at=100n
let bl_fast_min_pct = 100*blf_min/vdd_now
let bl_fast_pct = 100*blf_end/vdd_now
let blr_fast_pct = 100*blfr_end/vdd_now

let ipre = i(vpre)
let win = time ge 255e-9
let ipw = ipre*win
let pre_peak = vecmax(ipw)
let pre_above = ipw gt (0.01*pre_peak)
let t_first = vecmin(time + (1 - pre_above))
let t_last = vecmax(time*pre_above)
let pre_pulse_ns = (t_last - t_first)*1e9
let i_pre_ua = pre_peak*1e6
meas tran q_pre integ ipre from=0 to=500n
let e_pre_pj = q_pre*vdd_now*1e12
meas tran q_predrv integ i(vpdrv) from=0 to=500n
let e_predrv_pj = q_predrv*vdd_now*1e12
let bl_end = v(bl0)[length(time) - 1]
let bl_end_pct = 100*bl_end/vdd_now

echo "t_pon_ns = $&t_pon_ns"
echo "t_psl_ns = $&t_psl_ns"
echo "t_tw_ns = $&t_tw_ns"
echo "t_wl90_ns = $&t_wl90_ns"
echo "i_p_ua = $&i_p_ua"
echo "a_l = $&a_l"
echo "a_r = $&a_r"
echo "corner_mhz = $&corner_mhz"
echo "wl_fall_ns = $&wl_fall_ns"
echo "e_wl_pj = $&e_wl_pj"
echo "wl_rise_fast_ns = $&wl_rise_fast_ns"
echo "bl_fast_min_pct = $&bl_fast_min_pct"
echo "bl_fast_pct = $&bl_fast_pct"
echo "blr_fast_pct = $&blr_fast_pct"
echo "pre_pulse_ns = $&pre_pulse_ns"
echo "i_pre_ua = $&i_pre_ua"
echo "e_pre_pj = $&e_pre_pj"
echo "e_predrv_pj = $&e_predrv_pj"
echo "bl_end_pct = $&bl_end_pct"
.endc

.end
