* =============================================================================
* read.sp  Whole read path with the sequencer, both patterns and modes
* =============================================================================

.include array_rig.sp
.include read_rig.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vclk clk_ctl 0 0
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
* Fast walk from 2.5 us, quiet walk from 3.5 us, each started by one CLK cycle
vquiet quiet_src 0 pwl(0 0 3.4u 0 3.401u {vdd})
vstart start_src 0 pwl(0 0 2.5u 0 2.5002u {vdd} 2.5125u {vdd} 2.5127u 0
+ 3.5u 0 3.5002u {vdd} 3.5125u {vdd} 3.5127u 0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The held latch inputs float once the pass pair opens. rshunt gives every node
* 1e12 ohm to ground (under 2 pA) so that Newton converges, and trtol=1 keeps
* the step short enough to resolve the strobe order.
.option klu trtol=1 rshunt=1e12

.control
set num_threads=1
set filetype=binary
* reset re-reads the deck and drops the save list, so it is given again
* for the second pattern, which otherwise saves every node.
set keep = ( i(vvddd) i(vvdds) i(vvdda) i(vvss) vddd vdds vdda vss pre quiet arm
+ wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dstb waddr0 waddr1 waddr2 rderr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ d11 d12 d13 d14 d15 valid xtop.xarray.bl0 xtop.xarray.bl1 xtop.xarray.bl2
+ xtop.xarray.bl3 xtop.xarray.bl4 xtop.xarray.bl5 xtop.xarray.bl6
+ xtop.xarray.bl7 xtop.xarray.bl8 xtop.xarray.bl9 xtop.xarray.bl10
+ xtop.xarray.bl11 xtop.xarray.bl12 xtop.xarray.bl13 xtop.xarray.bl14
+ xtop.xarray.bl15 xtop.xarray.blr xtop.vddsf xtop.xarray.wl0 xtop.xarray.wl1
+ xtop.xarray.wl2 xtop.xarray.wl3 xtop.xarray.wl4 xtop.xarray.wl5 xtop.xarray.wl6
+ xtop.xarray.wl7 xtop.xarray.pre_bf xtop.xarray.pre_bq xtop.xarray.hold
+ xtop.xarray.stb )
save $keep
tran 2n 7.6u
rusage all
write read_pattern0.raw
alterparam pattern = 1
reset
save $keep
tran 2n 7.6u
rusage all
write read_pattern1.raw
.endc
