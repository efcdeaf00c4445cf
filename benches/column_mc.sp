* =============================================================================
* column_mc.sp  Held bitline differential, one fast and two quiet words
* =============================================================================

.include array_rig.sp

vhalf half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Phases from logic, through 1 kohm with 1 ns edges
* ----------------------------------------------------------------------------

* Checkerboard at the lowest blown value. A fast word of row 0 from 1.5 us
* (12.5 ns cycles), then quiet words of row 1 and row 0 from 2 us and 2.5 us
* (50 ns steps). Row 1 holds the inverse of row 0 on the same bitlines, so the
* last word reads each blown cell after an intact one, from the level that
* the quiet precharge left.
ven en_drv 0 pwl(0 0 50n 0 51n {vdd})
ren en_drv en 1k
vquiet quiet_drv 0 pwl(0 0 1.7u 0 1.701u {vdd})
rquiet quiet_drv quiet 1k
vpre pre_drv 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 1.575u 0 1.576u {vdd}
+ 2u {vdd} 2.001u 0 2.25u 0 2.251u {vdd} 2.5u {vdd} 2.501u 0 2.75u 0 2.751u {vdd})
rpre pre_drv pre 1k
vwl_en0 wl_en0_drv 0 pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0
+ 2.55u 0 2.551u {vdd} 2.7u {vdd} 2.701u 0)
rwl_en0 wl_en0_drv wl_en0 1k
vwl_en1 wl_en1_drv 0 pwl(0 0 2.05u 0 2.051u {vdd} 2.2u {vdd} 2.201u 0)
rwl_en1 wl_en1_drv wl_en1 1k
varm arm_drv 0 pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0
+ 2.05u 0 2.051u {vdd} 2.2u {vdd} 2.201u 0 2.55u 0 2.551u {vdd} 2.7u {vdd} 2.701u 0)
rarm arm_drv arm 1k
vwl_en2 wl_en2 0 0
vwl_en3 wl_en3 0 0
vwl_en4 wl_en4 0 0
vwl_en5 wl_en5 0 0
vwl_en6 wl_en6 0 0
vwl_en7 wl_en7 0 0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The held latch inputs float once the pass pair opens. rshunt gives every node
* 1e12 ohm to ground (under 2 pA) so that Newton converges. With the VDDS
* decoupling the supplies no longer ring, and at the default chgtol of 10 fC
* the step control let one 0.5 ns step cover the whole quiet strobe event, so
* trtol=1 and chgtol=1 fC keep the small strobe and latch nodes resolved.
* Against 0.1 fC (nominal runs at tt, ss_cold and ff_hot, with wolra_damp)
* 1 fC moved the held differential by +0.15%, +0.32% and +0.14% and the tail
* margin by 0, 0 and -1 ps, with 10 to 12% fewer time points; trtol=7 lost
* the quiet strobe event (64 to 93 mV, tail margin -371 to -425 ps).
.option klu trtol=1 rshunt=1e12 chgtol=1e-15

.control
set num_threads=1
save half xtop.xarray.stb xtop.xarray.hold xtop.xarray.xsa0.holdb
+ xtop.xarray.xsa0.clkb d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15
+ xtop.xarray.xsa0.hp xtop.xarray.xsa0.hn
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
+ xtop.xarray.xsa15.hp xtop.xarray.xsa15.hn
tran 2n 2.8u
rusage all

* Words in order, with their rows and the end of their word-line pulses
compose row values 0 1 0
compose capture values 1.5625e-6 2.2e-6 2.7e-6
let level = v(half)[0]
let worst = 10
let margin = 1
let errors = 0
let word = 0
while word < 3
  let rise = word + 1
  meas tran strobe when v(xtop.xarray.stb)=v(half) rise=$&rise
  let done = capture[word]

  * Pass pair off when HOLD and HOLDB have both crossed mid-supply; tail on
  * when CLKB is a threshold below the supply
  let tail_on = 1.5 * level
  meas tran hold_on when v(xtop.xarray.hold)=v(half) rise=$&rise
  meas tran pass_off when v(xtop.xarray.xsa0.holdb)=v(half) fall=$&rise
  meas tran tail when v(xtop.xarray.xsa0.clkb)=$&tail_on fall=$&rise
  let order = tail - max(hold_on, pass_off)
  if order lt margin
    let margin = order
  end
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran hp find v(xtop.xarray.xsa{$column}.hp) at=$&strobe
    meas tran hn find v(xtop.xarray.xsa{$column}.hn) at=$&strobe
    meas tran q find v(d{$column}) at=$&done

    * A blown cell reads 1 and holds its bitline above the reference tap
    let blown = ($column + row[word]) % 2
    let held = (2 * blown - 1) * (hp - hn)
    if held lt worst
      let worst = held
    end
    let high = q gt level
    if high ne blown
      let errors = errors + 1
    end
    if $column eq 0
      let common = (hp + hn) / 2
    end
  end
  if word eq 0
    let common_fast = common
  end
  let word = word + 1
end
let common_quiet = common
let differential_mv = worst * 1000
let tail_margin_ps = margin * 1e12
print differential_mv errors tail_margin_ps common_fast common_quiet
.endc
