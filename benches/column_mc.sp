* =============================================================================
* column_mc.sp  Held bitline differential, one fast and one quiet word
* =============================================================================

.include ../spice/wolra_array.spice
.include ../spice/wolra_top.spice

.param rblown = 5k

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
vhalf half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Read path, row 0 in checkerboard: odd columns blown at the lowest blown value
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
rf0_0 fl0_0 vss {1m}
rf0_1 fl0_1 vss 1m
rf0_2 fl0_2 vss 1m
rf0_3 fl0_3 vss 1m
rf0_4 fl0_4 vss 1m
rf0_5 fl0_5 vss 1m
rf0_6 fl0_6 vss 1m
rf0_7 fl0_7 vss 1m
rf1_0 fl1_0 vss {rblown}
rf1_1 fl1_1 vss 1m
rf1_2 fl1_2 vss 1m
rf1_3 fl1_3 vss 1m
rf1_4 fl1_4 vss 1m
rf1_5 fl1_5 vss 1m
rf1_6 fl1_6 vss 1m
rf1_7 fl1_7 vss 1m
rf2_0 fl2_0 vss {1m}
rf2_1 fl2_1 vss 1m
rf2_2 fl2_2 vss 1m
rf2_3 fl2_3 vss 1m
rf2_4 fl2_4 vss 1m
rf2_5 fl2_5 vss 1m
rf2_6 fl2_6 vss 1m
rf2_7 fl2_7 vss 1m
rf3_0 fl3_0 vss {rblown}
rf3_1 fl3_1 vss 1m
rf3_2 fl3_2 vss 1m
rf3_3 fl3_3 vss 1m
rf3_4 fl3_4 vss 1m
rf3_5 fl3_5 vss 1m
rf3_6 fl3_6 vss 1m
rf3_7 fl3_7 vss 1m
rf4_0 fl4_0 vss {1m}
rf4_1 fl4_1 vss 1m
rf4_2 fl4_2 vss 1m
rf4_3 fl4_3 vss 1m
rf4_4 fl4_4 vss 1m
rf4_5 fl4_5 vss 1m
rf4_6 fl4_6 vss 1m
rf4_7 fl4_7 vss 1m
rf5_0 fl5_0 vss {rblown}
rf5_1 fl5_1 vss 1m
rf5_2 fl5_2 vss 1m
rf5_3 fl5_3 vss 1m
rf5_4 fl5_4 vss 1m
rf5_5 fl5_5 vss 1m
rf5_6 fl5_6 vss 1m
rf5_7 fl5_7 vss 1m
rf6_0 fl6_0 vss {1m}
rf6_1 fl6_1 vss 1m
rf6_2 fl6_2 vss 1m
rf6_3 fl6_3 vss 1m
rf6_4 fl6_4 vss 1m
rf6_5 fl6_5 vss 1m
rf6_6 fl6_6 vss 1m
rf6_7 fl6_7 vss 1m
rf7_0 fl7_0 vss {rblown}
rf7_1 fl7_1 vss 1m
rf7_2 fl7_2 vss 1m
rf7_3 fl7_3 vss 1m
rf7_4 fl7_4 vss 1m
rf7_5 fl7_5 vss 1m
rf7_6 fl7_6 vss 1m
rf7_7 fl7_7 vss 1m
rf8_0 fl8_0 vss {1m}
rf8_1 fl8_1 vss 1m
rf8_2 fl8_2 vss 1m
rf8_3 fl8_3 vss 1m
rf8_4 fl8_4 vss 1m
rf8_5 fl8_5 vss 1m
rf8_6 fl8_6 vss 1m
rf8_7 fl8_7 vss 1m
rf9_0 fl9_0 vss {rblown}
rf9_1 fl9_1 vss 1m
rf9_2 fl9_2 vss 1m
rf9_3 fl9_3 vss 1m
rf9_4 fl9_4 vss 1m
rf9_5 fl9_5 vss 1m
rf9_6 fl9_6 vss 1m
rf9_7 fl9_7 vss 1m
rf10_0 fl10_0 vss {1m}
rf10_1 fl10_1 vss 1m
rf10_2 fl10_2 vss 1m
rf10_3 fl10_3 vss 1m
rf10_4 fl10_4 vss 1m
rf10_5 fl10_5 vss 1m
rf10_6 fl10_6 vss 1m
rf10_7 fl10_7 vss 1m
rf11_0 fl11_0 vss {rblown}
rf11_1 fl11_1 vss 1m
rf11_2 fl11_2 vss 1m
rf11_3 fl11_3 vss 1m
rf11_4 fl11_4 vss 1m
rf11_5 fl11_5 vss 1m
rf11_6 fl11_6 vss 1m
rf11_7 fl11_7 vss 1m
rf12_0 fl12_0 vss {1m}
rf12_1 fl12_1 vss 1m
rf12_2 fl12_2 vss 1m
rf12_3 fl12_3 vss 1m
rf12_4 fl12_4 vss 1m
rf12_5 fl12_5 vss 1m
rf12_6 fl12_6 vss 1m
rf12_7 fl12_7 vss 1m
rf13_0 fl13_0 vss {rblown}
rf13_1 fl13_1 vss 1m
rf13_2 fl13_2 vss 1m
rf13_3 fl13_3 vss 1m
rf13_4 fl13_4 vss 1m
rf13_5 fl13_5 vss 1m
rf13_6 fl13_6 vss 1m
rf13_7 fl13_7 vss 1m
rf14_0 fl14_0 vss {1m}
rf14_1 fl14_1 vss 1m
rf14_2 fl14_2 vss 1m
rf14_3 fl14_3 vss 1m
rf14_4 fl14_4 vss 1m
rf14_5 fl14_5 vss 1m
rf14_6 fl14_6 vss 1m
rf14_7 fl14_7 vss 1m
rf15_0 fl15_0 vss {rblown}
rf15_1 fl15_1 vss 1m
rf15_2 fl15_2 vss 1m
rf15_3 fl15_3 vss 1m
rf15_4 fl15_4 vss 1m
rf15_5 fl15_5 vss 1m
rf15_6 fl15_6 vss 1m
rf15_7 fl15_7 vss 1m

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
vwl_en1 wl_en1 0 0
vwl_en2 wl_en2 0 0
vwl_en3 wl_en3 0 0
vwl_en4 wl_en4 0 0
vwl_en5 wl_en5 0 0
vwl_en6 wl_en6 0 0
vwl_en7 wl_en7 0 0

* Sequencer input loads
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cd5 d5 0 2f
cd6 d6 0 2f
cd7 d7 0 2f
cd8 d8 0 2f
cd9 d9 0 2f
cd10 d10 0 2f
cd11 d11 0 2f
cd12 d12 0 2f
cd13 d13 0 2f
cd14 d14 0 2f
cd15 d15 0 2f
cvalid valid 0 2f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.option klu

.control
set num_threads=1
save half wl_en0 xtop.xarray.stb xtop.xarray.xsa0.hp xtop.xarray.xsa0.hn
+ xtop.xarray.xsa1.hp xtop.xarray.xsa1.hn
+ xtop.xarray.xsa2.hp xtop.xarray.xsa2.hn
+ xtop.xarray.xsa3.hp xtop.xarray.xsa3.hn
+ xtop.xarray.xsa4.hp xtop.xarray.xsa4.hn
+ xtop.xarray.xsa5.hp xtop.xarray.xsa5.hn
+ xtop.xarray.xsa6.hp xtop.xarray.xsa6.hn
+ xtop.xarray.xsa7.hp xtop.xarray.xsa7.hn
+ xtop.xarray.xsa8.hp xtop.xarray.xsa8.hn
+ xtop.xarray.xsa9.hp xtop.xarray.xsa9.hn
+ xtop.xarray.xsa10.hp xtop.xarray.xsa10.hn
+ xtop.xarray.xsa11.hp xtop.xarray.xsa11.hn
+ xtop.xarray.xsa12.hp xtop.xarray.xsa12.hn
+ xtop.xarray.xsa13.hp xtop.xarray.xsa13.hn
+ xtop.xarray.xsa14.hp xtop.xarray.xsa14.hn
+ xtop.xarray.xsa15.hp xtop.xarray.xsa15.hn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15
tran 2n 2.5u
meas tran t_fast when v(xtop.xarray.stb)=v(half) rise=1
meas tran t_quiet when v(xtop.xarray.stb)=v(half) rise=2
meas tran t_fast_done when v(wl_en0)=v(half) fall=1
meas tran t_quiet_done when v(wl_en0)=v(half) fall=2
let worst = 10
let errors = 0
meas tran hp0_fast find v(xtop.xarray.xsa0.hp) at=$&t_fast
meas tran hn0_fast find v(xtop.xarray.xsa0.hn) at=$&t_fast
meas tran q0_fast find v(d0) at=$&t_fast_done
let held = -(hp0_fast - hn0_fast)
if held lt worst
  let worst = held
end
if q0_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp1_fast find v(xtop.xarray.xsa1.hp) at=$&t_fast
meas tran hn1_fast find v(xtop.xarray.xsa1.hn) at=$&t_fast
meas tran q1_fast find v(d1) at=$&t_fast_done
let held = (hp1_fast - hn1_fast)
if held lt worst
  let worst = held
end
if q1_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp2_fast find v(xtop.xarray.xsa2.hp) at=$&t_fast
meas tran hn2_fast find v(xtop.xarray.xsa2.hn) at=$&t_fast
meas tran q2_fast find v(d2) at=$&t_fast_done
let held = -(hp2_fast - hn2_fast)
if held lt worst
  let worst = held
end
if q2_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp3_fast find v(xtop.xarray.xsa3.hp) at=$&t_fast
meas tran hn3_fast find v(xtop.xarray.xsa3.hn) at=$&t_fast
meas tran q3_fast find v(d3) at=$&t_fast_done
let held = (hp3_fast - hn3_fast)
if held lt worst
  let worst = held
end
if q3_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp4_fast find v(xtop.xarray.xsa4.hp) at=$&t_fast
meas tran hn4_fast find v(xtop.xarray.xsa4.hn) at=$&t_fast
meas tran q4_fast find v(d4) at=$&t_fast_done
let held = -(hp4_fast - hn4_fast)
if held lt worst
  let worst = held
end
if q4_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp5_fast find v(xtop.xarray.xsa5.hp) at=$&t_fast
meas tran hn5_fast find v(xtop.xarray.xsa5.hn) at=$&t_fast
meas tran q5_fast find v(d5) at=$&t_fast_done
let held = (hp5_fast - hn5_fast)
if held lt worst
  let worst = held
end
if q5_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp6_fast find v(xtop.xarray.xsa6.hp) at=$&t_fast
meas tran hn6_fast find v(xtop.xarray.xsa6.hn) at=$&t_fast
meas tran q6_fast find v(d6) at=$&t_fast_done
let held = -(hp6_fast - hn6_fast)
if held lt worst
  let worst = held
end
if q6_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp7_fast find v(xtop.xarray.xsa7.hp) at=$&t_fast
meas tran hn7_fast find v(xtop.xarray.xsa7.hn) at=$&t_fast
meas tran q7_fast find v(d7) at=$&t_fast_done
let held = (hp7_fast - hn7_fast)
if held lt worst
  let worst = held
end
if q7_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp8_fast find v(xtop.xarray.xsa8.hp) at=$&t_fast
meas tran hn8_fast find v(xtop.xarray.xsa8.hn) at=$&t_fast
meas tran q8_fast find v(d8) at=$&t_fast_done
let held = -(hp8_fast - hn8_fast)
if held lt worst
  let worst = held
end
if q8_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp9_fast find v(xtop.xarray.xsa9.hp) at=$&t_fast
meas tran hn9_fast find v(xtop.xarray.xsa9.hn) at=$&t_fast
meas tran q9_fast find v(d9) at=$&t_fast_done
let held = (hp9_fast - hn9_fast)
if held lt worst
  let worst = held
end
if q9_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp10_fast find v(xtop.xarray.xsa10.hp) at=$&t_fast
meas tran hn10_fast find v(xtop.xarray.xsa10.hn) at=$&t_fast
meas tran q10_fast find v(d10) at=$&t_fast_done
let held = -(hp10_fast - hn10_fast)
if held lt worst
  let worst = held
end
if q10_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp11_fast find v(xtop.xarray.xsa11.hp) at=$&t_fast
meas tran hn11_fast find v(xtop.xarray.xsa11.hn) at=$&t_fast
meas tran q11_fast find v(d11) at=$&t_fast_done
let held = (hp11_fast - hn11_fast)
if held lt worst
  let worst = held
end
if q11_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp12_fast find v(xtop.xarray.xsa12.hp) at=$&t_fast
meas tran hn12_fast find v(xtop.xarray.xsa12.hn) at=$&t_fast
meas tran q12_fast find v(d12) at=$&t_fast_done
let held = -(hp12_fast - hn12_fast)
if held lt worst
  let worst = held
end
if q12_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp13_fast find v(xtop.xarray.xsa13.hp) at=$&t_fast
meas tran hn13_fast find v(xtop.xarray.xsa13.hn) at=$&t_fast
meas tran q13_fast find v(d13) at=$&t_fast_done
let held = (hp13_fast - hn13_fast)
if held lt worst
  let worst = held
end
if q13_fast lt v(half)[0]
  let errors = errors + 1
end
meas tran hp14_fast find v(xtop.xarray.xsa14.hp) at=$&t_fast
meas tran hn14_fast find v(xtop.xarray.xsa14.hn) at=$&t_fast
meas tran q14_fast find v(d14) at=$&t_fast_done
let held = -(hp14_fast - hn14_fast)
if held lt worst
  let worst = held
end
if q14_fast gt v(half)[0]
  let errors = errors + 1
end
meas tran hp15_fast find v(xtop.xarray.xsa15.hp) at=$&t_fast
meas tran hn15_fast find v(xtop.xarray.xsa15.hn) at=$&t_fast
meas tran q15_fast find v(d15) at=$&t_fast_done
let held = (hp15_fast - hn15_fast)
if held lt worst
  let worst = held
end
if q15_fast lt v(half)[0]
  let errors = errors + 1
end
let common_fast = (hp0_fast + hn0_fast) / 2
meas tran hp0_quiet find v(xtop.xarray.xsa0.hp) at=$&t_quiet
meas tran hn0_quiet find v(xtop.xarray.xsa0.hn) at=$&t_quiet
meas tran q0_quiet find v(d0) at=$&t_quiet_done
let held = -(hp0_quiet - hn0_quiet)
if held lt worst
  let worst = held
end
if q0_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp1_quiet find v(xtop.xarray.xsa1.hp) at=$&t_quiet
meas tran hn1_quiet find v(xtop.xarray.xsa1.hn) at=$&t_quiet
meas tran q1_quiet find v(d1) at=$&t_quiet_done
let held = (hp1_quiet - hn1_quiet)
if held lt worst
  let worst = held
end
if q1_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp2_quiet find v(xtop.xarray.xsa2.hp) at=$&t_quiet
meas tran hn2_quiet find v(xtop.xarray.xsa2.hn) at=$&t_quiet
meas tran q2_quiet find v(d2) at=$&t_quiet_done
let held = -(hp2_quiet - hn2_quiet)
if held lt worst
  let worst = held
end
if q2_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp3_quiet find v(xtop.xarray.xsa3.hp) at=$&t_quiet
meas tran hn3_quiet find v(xtop.xarray.xsa3.hn) at=$&t_quiet
meas tran q3_quiet find v(d3) at=$&t_quiet_done
let held = (hp3_quiet - hn3_quiet)
if held lt worst
  let worst = held
end
if q3_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp4_quiet find v(xtop.xarray.xsa4.hp) at=$&t_quiet
meas tran hn4_quiet find v(xtop.xarray.xsa4.hn) at=$&t_quiet
meas tran q4_quiet find v(d4) at=$&t_quiet_done
let held = -(hp4_quiet - hn4_quiet)
if held lt worst
  let worst = held
end
if q4_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp5_quiet find v(xtop.xarray.xsa5.hp) at=$&t_quiet
meas tran hn5_quiet find v(xtop.xarray.xsa5.hn) at=$&t_quiet
meas tran q5_quiet find v(d5) at=$&t_quiet_done
let held = (hp5_quiet - hn5_quiet)
if held lt worst
  let worst = held
end
if q5_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp6_quiet find v(xtop.xarray.xsa6.hp) at=$&t_quiet
meas tran hn6_quiet find v(xtop.xarray.xsa6.hn) at=$&t_quiet
meas tran q6_quiet find v(d6) at=$&t_quiet_done
let held = -(hp6_quiet - hn6_quiet)
if held lt worst
  let worst = held
end
if q6_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp7_quiet find v(xtop.xarray.xsa7.hp) at=$&t_quiet
meas tran hn7_quiet find v(xtop.xarray.xsa7.hn) at=$&t_quiet
meas tran q7_quiet find v(d7) at=$&t_quiet_done
let held = (hp7_quiet - hn7_quiet)
if held lt worst
  let worst = held
end
if q7_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp8_quiet find v(xtop.xarray.xsa8.hp) at=$&t_quiet
meas tran hn8_quiet find v(xtop.xarray.xsa8.hn) at=$&t_quiet
meas tran q8_quiet find v(d8) at=$&t_quiet_done
let held = -(hp8_quiet - hn8_quiet)
if held lt worst
  let worst = held
end
if q8_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp9_quiet find v(xtop.xarray.xsa9.hp) at=$&t_quiet
meas tran hn9_quiet find v(xtop.xarray.xsa9.hn) at=$&t_quiet
meas tran q9_quiet find v(d9) at=$&t_quiet_done
let held = (hp9_quiet - hn9_quiet)
if held lt worst
  let worst = held
end
if q9_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp10_quiet find v(xtop.xarray.xsa10.hp) at=$&t_quiet
meas tran hn10_quiet find v(xtop.xarray.xsa10.hn) at=$&t_quiet
meas tran q10_quiet find v(d10) at=$&t_quiet_done
let held = -(hp10_quiet - hn10_quiet)
if held lt worst
  let worst = held
end
if q10_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp11_quiet find v(xtop.xarray.xsa11.hp) at=$&t_quiet
meas tran hn11_quiet find v(xtop.xarray.xsa11.hn) at=$&t_quiet
meas tran q11_quiet find v(d11) at=$&t_quiet_done
let held = (hp11_quiet - hn11_quiet)
if held lt worst
  let worst = held
end
if q11_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp12_quiet find v(xtop.xarray.xsa12.hp) at=$&t_quiet
meas tran hn12_quiet find v(xtop.xarray.xsa12.hn) at=$&t_quiet
meas tran q12_quiet find v(d12) at=$&t_quiet_done
let held = -(hp12_quiet - hn12_quiet)
if held lt worst
  let worst = held
end
if q12_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp13_quiet find v(xtop.xarray.xsa13.hp) at=$&t_quiet
meas tran hn13_quiet find v(xtop.xarray.xsa13.hn) at=$&t_quiet
meas tran q13_quiet find v(d13) at=$&t_quiet_done
let held = (hp13_quiet - hn13_quiet)
if held lt worst
  let worst = held
end
if q13_quiet lt v(half)[0]
  let errors = errors + 1
end
meas tran hp14_quiet find v(xtop.xarray.xsa14.hp) at=$&t_quiet
meas tran hn14_quiet find v(xtop.xarray.xsa14.hn) at=$&t_quiet
meas tran q14_quiet find v(d14) at=$&t_quiet_done
let held = -(hp14_quiet - hn14_quiet)
if held lt worst
  let worst = held
end
if q14_quiet gt v(half)[0]
  let errors = errors + 1
end
meas tran hp15_quiet find v(xtop.xarray.xsa15.hp) at=$&t_quiet
meas tran hn15_quiet find v(xtop.xarray.xsa15.hn) at=$&t_quiet
meas tran q15_quiet find v(d15) at=$&t_quiet_done
let held = (hp15_quiet - hn15_quiet)
if held lt worst
  let worst = held
end
if q15_quiet lt v(half)[0]
  let errors = errors + 1
end
let common_quiet = (hp0_quiet + hn0_quiet) / 2
let differential_mv = worst * 1000
print differential_mv errors common_fast common_quiet
.endc
