* =============================================================================
* read_rig.sp  Read path, fuses, sequencer and bridges for the benches
* =============================================================================

.include ../spice/wolra_array.spice
.include ../spice/wolra_top.spice

.param rblown = 5k
.param pattern = 0
.param rtie = 1m
* A cell of parity (column + row) mod 2 is blown where the parity differs from
* the pattern, so pattern 0 is the checkerboard and pattern 1 its inverse.
.func rfuse(parity) {(parity == pattern) ? rtie : rblown}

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
* Read path
* ----------------------------------------------------------------------------

xtop vdda vddd vdds vss en quiet pre arm wl_en0 wl_en1 wl_en2 wl_en3 wl_en4
+ wl_en5 wl_en6 wl_en7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ valid fl0_0 fl0_1 fl0_2 fl0_3 fl0_4 fl0_5 fl0_6 fl0_7 fl1_0 fl1_1 fl1_2
+ fl1_3 fl1_4 fl1_5 fl1_6 fl1_7 fl2_0 fl2_1 fl2_2 fl2_3 fl2_4 fl2_5 fl2_6
+ fl2_7 fl3_0 fl3_1 fl3_2 fl3_3 fl3_4 fl3_5 fl3_6 fl3_7 fl4_0 fl4_1 fl4_2
+ fl4_3 fl4_4 fl4_5 fl4_6 fl4_7 fl5_0 fl5_1 fl5_2 fl5_3 fl5_4 fl5_5 fl5_6
+ fl5_7 fl6_0 fl6_1 fl6_2 fl6_3 fl6_4 fl6_5 fl6_6 fl6_7 fl7_0 fl7_1 fl7_2
+ fl7_3 fl7_4 fl7_5 fl7_6 fl7_7 fl8_0 fl8_1 fl8_2 fl8_3 fl8_4 fl8_5 fl8_6
+ fl8_7 fl9_0 fl9_1 fl9_2 fl9_3 fl9_4 fl9_5 fl9_6 fl9_7 fl10_0 fl10_1 fl10_2
+ fl10_3 fl10_4 fl10_5 fl10_6 fl10_7 fl11_0 fl11_1 fl11_2 fl11_3 fl11_4
+ fl11_5 fl11_6 fl11_7 fl12_0 fl12_1 fl12_2 fl12_3 fl12_4 fl12_5 fl12_6
+ fl12_7 fl13_0 fl13_1 fl13_2 fl13_3 fl13_4 fl13_5 fl13_6 fl13_7 fl14_0
+ fl14_1 fl14_2 fl14_3 fl14_4 fl14_5 fl14_6 fl14_7 fl15_0 fl15_1 fl15_2
+ fl15_3 fl15_4 fl15_5 fl15_6 fl15_7 wolra_top

* Fuses under test
rf0_0 fl0_0 vss {rfuse(0)}
rf0_1 fl0_1 vss {rfuse(1)}
rf0_2 fl0_2 vss {rfuse(0)}
rf0_3 fl0_3 vss {rfuse(1)}
rf0_4 fl0_4 vss {rfuse(0)}
rf0_5 fl0_5 vss {rfuse(1)}
rf0_6 fl0_6 vss {rfuse(0)}
rf0_7 fl0_7 vss {rfuse(1)}
rf1_0 fl1_0 vss {rfuse(1)}
rf1_1 fl1_1 vss {rfuse(0)}
rf1_2 fl1_2 vss {rfuse(1)}
rf1_3 fl1_3 vss {rfuse(0)}
rf1_4 fl1_4 vss {rfuse(1)}
rf1_5 fl1_5 vss {rfuse(0)}
rf1_6 fl1_6 vss {rfuse(1)}
rf1_7 fl1_7 vss {rfuse(0)}
rf2_0 fl2_0 vss {rfuse(0)}
rf2_1 fl2_1 vss {rfuse(1)}
rf2_2 fl2_2 vss {rfuse(0)}
rf2_3 fl2_3 vss {rfuse(1)}
rf2_4 fl2_4 vss {rfuse(0)}
rf2_5 fl2_5 vss {rfuse(1)}
rf2_6 fl2_6 vss {rfuse(0)}
rf2_7 fl2_7 vss {rfuse(1)}
rf3_0 fl3_0 vss {rfuse(1)}
rf3_1 fl3_1 vss {rfuse(0)}
rf3_2 fl3_2 vss {rfuse(1)}
rf3_3 fl3_3 vss {rfuse(0)}
rf3_4 fl3_4 vss {rfuse(1)}
rf3_5 fl3_5 vss {rfuse(0)}
rf3_6 fl3_6 vss {rfuse(1)}
rf3_7 fl3_7 vss {rfuse(0)}
rf4_0 fl4_0 vss {rfuse(0)}
rf4_1 fl4_1 vss {rfuse(1)}
rf4_2 fl4_2 vss {rfuse(0)}
rf4_3 fl4_3 vss {rfuse(1)}
rf4_4 fl4_4 vss {rfuse(0)}
rf4_5 fl4_5 vss {rfuse(1)}
rf4_6 fl4_6 vss {rfuse(0)}
rf4_7 fl4_7 vss {rfuse(1)}
rf5_0 fl5_0 vss {rfuse(1)}
rf5_1 fl5_1 vss {rfuse(0)}
rf5_2 fl5_2 vss {rfuse(1)}
rf5_3 fl5_3 vss {rfuse(0)}
rf5_4 fl5_4 vss {rfuse(1)}
rf5_5 fl5_5 vss {rfuse(0)}
rf5_6 fl5_6 vss {rfuse(1)}
rf5_7 fl5_7 vss {rfuse(0)}
rf6_0 fl6_0 vss {rfuse(0)}
rf6_1 fl6_1 vss {rfuse(1)}
rf6_2 fl6_2 vss {rfuse(0)}
rf6_3 fl6_3 vss {rfuse(1)}
rf6_4 fl6_4 vss {rfuse(0)}
rf6_5 fl6_5 vss {rfuse(1)}
rf6_6 fl6_6 vss {rfuse(0)}
rf6_7 fl6_7 vss {rfuse(1)}
rf7_0 fl7_0 vss {rfuse(1)}
rf7_1 fl7_1 vss {rfuse(0)}
rf7_2 fl7_2 vss {rfuse(1)}
rf7_3 fl7_3 vss {rfuse(0)}
rf7_4 fl7_4 vss {rfuse(1)}
rf7_5 fl7_5 vss {rfuse(0)}
rf7_6 fl7_6 vss {rfuse(1)}
rf7_7 fl7_7 vss {rfuse(0)}
rf8_0 fl8_0 vss {rfuse(0)}
rf8_1 fl8_1 vss {rfuse(1)}
rf8_2 fl8_2 vss {rfuse(0)}
rf8_3 fl8_3 vss {rfuse(1)}
rf8_4 fl8_4 vss {rfuse(0)}
rf8_5 fl8_5 vss {rfuse(1)}
rf8_6 fl8_6 vss {rfuse(0)}
rf8_7 fl8_7 vss {rfuse(1)}
rf9_0 fl9_0 vss {rfuse(1)}
rf9_1 fl9_1 vss {rfuse(0)}
rf9_2 fl9_2 vss {rfuse(1)}
rf9_3 fl9_3 vss {rfuse(0)}
rf9_4 fl9_4 vss {rfuse(1)}
rf9_5 fl9_5 vss {rfuse(0)}
rf9_6 fl9_6 vss {rfuse(1)}
rf9_7 fl9_7 vss {rfuse(0)}
rf10_0 fl10_0 vss {rfuse(0)}
rf10_1 fl10_1 vss {rfuse(1)}
rf10_2 fl10_2 vss {rfuse(0)}
rf10_3 fl10_3 vss {rfuse(1)}
rf10_4 fl10_4 vss {rfuse(0)}
rf10_5 fl10_5 vss {rfuse(1)}
rf10_6 fl10_6 vss {rfuse(0)}
rf10_7 fl10_7 vss {rfuse(1)}
rf11_0 fl11_0 vss {rfuse(1)}
rf11_1 fl11_1 vss {rfuse(0)}
rf11_2 fl11_2 vss {rfuse(1)}
rf11_3 fl11_3 vss {rfuse(0)}
rf11_4 fl11_4 vss {rfuse(1)}
rf11_5 fl11_5 vss {rfuse(0)}
rf11_6 fl11_6 vss {rfuse(1)}
rf11_7 fl11_7 vss {rfuse(0)}
rf12_0 fl12_0 vss {rfuse(0)}
rf12_1 fl12_1 vss {rfuse(1)}
rf12_2 fl12_2 vss {rfuse(0)}
rf12_3 fl12_3 vss {rfuse(1)}
rf12_4 fl12_4 vss {rfuse(0)}
rf12_5 fl12_5 vss {rfuse(1)}
rf12_6 fl12_6 vss {rfuse(0)}
rf12_7 fl12_7 vss {rfuse(1)}
rf13_0 fl13_0 vss {rfuse(1)}
rf13_1 fl13_1 vss {rfuse(0)}
rf13_2 fl13_2 vss {rfuse(1)}
rf13_3 fl13_3 vss {rfuse(0)}
rf13_4 fl13_4 vss {rfuse(1)}
rf13_5 fl13_5 vss {rfuse(0)}
rf13_6 fl13_6 vss {rfuse(1)}
rf13_7 fl13_7 vss {rfuse(0)}
rf14_0 fl14_0 vss {rfuse(0)}
rf14_1 fl14_1 vss {rfuse(1)}
rf14_2 fl14_2 vss {rfuse(0)}
rf14_3 fl14_3 vss {rfuse(1)}
rf14_4 fl14_4 vss {rfuse(0)}
rf14_5 fl14_5 vss {rfuse(1)}
rf14_6 fl14_6 vss {rfuse(0)}
rf14_7 fl14_7 vss {rfuse(1)}
rf15_0 fl15_0 vss {rfuse(1)}
rf15_1 fl15_1 vss {rfuse(0)}
rf15_2 fl15_2 vss {rfuse(1)}
rf15_3 fl15_3 vss {rfuse(0)}
rf15_4 fl15_4 vss {rfuse(1)}
rf15_5 fl15_5 vss {rfuse(0)}
rf15_6 fl15_6 vss {rfuse(1)}
rf15_7 fl15_7 vss {rfuse(0)}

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

* One input vector, one output vector, most significant bit first
asequencer [ dclk drst den_in dquiet_in dstart dvalid dd15 dd14 dd13 dd12
+ dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ] [ den dquiet dpre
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
+ dwaddr1 dwaddr2 ] [ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 dstb waddr0 waddr1 waddr2
+ ] to_analog
