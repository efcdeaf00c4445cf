* =============================================================================
* read_rig.sp  Sequencer in d_cosim and its bridges for the benches
* =============================================================================

* ----------------------------------------------------------------------------
* Sequencer in d_cosim
* ----------------------------------------------------------------------------

* The deck gives clk_ctl, rst_src, en_src, quiet_src and start_src. CLK feeds
* only the sequencer, so it is a digital source: an analog pulse would force
* fine time steps at each of its edges in the whole circuit. clk_ctl above
* 0.5 V stops it, as the SoC does in power-down.
aclock clk_ctl dclk clock
.model clock d_osc cntl_array=[0 0.5 0.6 1] freq_array=[80e6 80e6 1 1]
+ duty_cycle=0.5 init_phase=180 rise_delay=0.1n fall_delay=0.1n
rrst rst_src rst 1k
crst rst 0 5f
ren_in en_src en_in 1k
cen_in en_in 0 5f
rquiet_in quiet_src quiet_in 1k
cquiet_in quiet_in 0 5f
rstart start_src start 1k
cstart start 0 5f

abridge_in [rst en_in quiet_in start valid d15 d14 d13 d12 d11 d10 d9 d8
+ d7 d6 d5 d4 d3 d2 d1 d0 ] [drst den_in dquiet_in dstart dvalid dd15
+ dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ]
+ to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* One input vector and two output vectors, most significant bit first. The
* two-bit vector (BUSY, RDERR) comes first, in the order of Verilator's port
* declarations.
asequencer [ dclk drst den_in dquiet_in dstart dvalid dd15 dd14 dd13 dd12
+ dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ] [ dbusy drderr den dquiet dpre
+ dwl_en7 dwl_en6 dwl_en5 dwl_en4 dwl_en3 dwl_en2 dwl_en1 dwl_en0 darm
+ ddout15 ddout14 ddout13 ddout12 ddout11 ddout10 ddout9 ddout8 ddout7
+ ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 ddstb dwaddr2 dwaddr1
+ dwaddr0 ] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/wolra_seq_cosim.so"

* Logic drives the analog through 1 kohm with 1 ns edges
abridge_ctl [ den dquiet dpre dwl_en0 dwl_en1 dwl_en2 dwl_en3 dwl_en4
+ dwl_en5 dwl_en6 dwl_en7 darm ] [ en_drv quiet_drv pre_drv wl_en0_drv
+ wl_en1_drv wl_en2_drv wl_en3_drv wl_en4_drv wl_en5_drv wl_en6_drv
+ wl_en7_drv arm_drv ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
ren en_drv en 1k
rquiet quiet_drv quiet 1k
rpre pre_drv pre 1k
rwl_en0 wl_en0_drv wl_en0 1k
rwl_en1 wl_en1_drv wl_en1 1k
rwl_en2 wl_en2_drv wl_en2 1k
rwl_en3 wl_en3_drv wl_en3 1k
rwl_en4 wl_en4_drv wl_en4 1k
rwl_en5 wl_en5_drv wl_en5 1k
rwl_en6 wl_en6_drv wl_en6 1k
rwl_en7 wl_en7_drv wl_en7 1k
rarm arm_drv arm 1k

* Word out, observed only
abridge_out [ ddout0 ddout1 ddout2 ddout3 ddout4 ddout5 ddout6 ddout7 ddout8
+ ddout9 ddout10 ddout11 ddout12 ddout13 ddout14 ddout15 ddstb dwaddr0
+ dwaddr1 dwaddr2 dbusy drderr ] [ dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dstb waddr0
+ waddr1 waddr2 busy rderr ] to_analog

