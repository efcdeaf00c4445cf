* =============================================================================
* leakage.sp  Power-down leakage after an abort in a quiet word
* =============================================================================

.include array_rig.sp
.include read_rig.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Quiet walk from 2.5 us. EN_IN falls 150 ns into the first word, with its
* word line rising, and the clock stops once the sequencer has dropped EN.
vclk clk_ctl 0 pwl(0 0 3.4u 0 3.401u 1)
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
ven en_src 0 pwl(0 0 50n 0 51n {vdd} 2.65u {vdd} 2.651u 0)
vquiet quiet_src 0 {vdd}
vstart start_src 0 pwl(0 0 2.5u 0 2.5002u {vdd} 2.5125u {vdd} 2.5127u 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The held latch inputs and the power-down lines float, and Newton stalls on
* them at long steps. rshunt gives every node 1e13 ohm to ground, 0.2 pA at
* 1.98 V, which the measured leakage carries as a small overstatement.
.option klu rshunt=1e13

.control
set num_threads=1
save i(vvddd) i(vvdds) i(vvdda) vddd en xtop.xarray.pre_bf xtop.xarray.pre_bq
+ xtop.xarray.wl0 xtop.xarray.wl1 xtop.xarray.wl2 xtop.xarray.wl3
+ xtop.xarray.wl4 xtop.xarray.wl5 xtop.xarray.wl6 xtop.xarray.wl7
tran 2n 1.0035m 0 1u
rusage all
meas tran ivddd avg i(vvddd) from=0.9035m to=1.0035m
meas tran ivdds avg i(vvdds) from=0.9035m to=1.0035m
meas tran ivdda avg i(vvdda) from=0.9035m to=1.0035m
meas tran en_off when v(en)=0.9 fall=1
meas tran wl0_max max v(xtop.xarray.wl0) from=0.9035m to=1.0035m
meas tran wl1_max max v(xtop.xarray.wl1) from=0.9035m to=1.0035m
meas tran wl2_max max v(xtop.xarray.wl2) from=0.9035m to=1.0035m
meas tran wl3_max max v(xtop.xarray.wl3) from=0.9035m to=1.0035m
meas tran wl4_max max v(xtop.xarray.wl4) from=0.9035m to=1.0035m
meas tran wl5_max max v(xtop.xarray.wl5) from=0.9035m to=1.0035m
meas tran wl6_max max v(xtop.xarray.wl6) from=0.9035m to=1.0035m
meas tran wl7_max max v(xtop.xarray.wl7) from=0.9035m to=1.0035m
let bf_below = v(vddd) - v(xtop.xarray.pre_bf)
let bq_below = v(vddd) - v(xtop.xarray.pre_bq)
meas tran pre_bf_droop max bf_below from=0.9035m to=1.0035m
meas tran pre_bq_droop max bq_below from=0.9035m to=1.0035m
let analog_na = -(ivddd + ivdds + ivdda) * 1e9
print analog_na
.endc
