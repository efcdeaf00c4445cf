* =============================================================================
* uniform.sp  All-intact and all-blown words in both modes
* =============================================================================

.include array_rig.sp

* Row 0 is all intact and row 1 all blown, so every source line carries its
* largest and its smallest current.
.param pattern = 2

vhalf half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Phases from logic, through 1 kohm with 1 ns edges
* ----------------------------------------------------------------------------

* Fast words of rows 0 and 1 from 1.5 us and 1.6 us (12.5 ns cycles), then
* quiet words of rows 0 and 1 from 2 us and 2.5 us (50 ns steps)
ven en_drv 0 pwl(0 0 50n 0 51n {vdd})
ren en_drv en 1k
vquiet quiet_drv 0 pwl(0 0 1.7u 0 1.701u {vdd})
rquiet quiet_drv quiet 1k
vpre pre_drv 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 1.575u 0 1.576u {vdd}
+ 1.6u {vdd} 1.601u 0 1.675u 0 1.676u {vdd}
+ 2u {vdd} 2.001u 0 2.25u 0 2.251u {vdd} 2.5u {vdd} 2.501u 0 2.75u 0 2.751u {vdd})
rpre pre_drv pre 1k
vwl_en0 wl_en0_drv 0 pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0
+ 2.05u 0 2.051u {vdd} 2.2u {vdd} 2.201u 0)
rwl_en0 wl_en0_drv wl_en0 1k
vwl_en1 wl_en1_drv 0 pwl(0 0 1.6125u 0 1.6135u {vdd} 1.6625u {vdd} 1.6635u 0
+ 2.55u 0 2.551u {vdd} 2.7u {vdd} 2.701u 0)
rwl_en1 wl_en1_drv wl_en1 1k
varm arm_drv 0 pwl(0 0 1.5125u 0 1.5135u {vdd} 1.5625u {vdd} 1.5635u 0
+ 1.6125u 0 1.6135u {vdd} 1.6625u {vdd} 1.6635u 0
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
* 1e12 ohm to ground (under 2 pA) so that Newton converges, and trtol=1 keeps
* the step short enough to resolve the strobe order.
.option klu trtol=1 rshunt=1e12

.control
set num_threads=1
save half valid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sl0 vss
tran 2n 2.8u
rusage all

* Words in order: word-line start, end of the pulse and the value every bit
* must read (a blown cell reads 1)
compose start values 1.5125e-6 1.6125e-6 2.05e-6 2.55e-6
compose capture values 1.5625e-6 1.6625e-6 2.2e-6 2.7e-6
compose expected values 0 1 0 1
let level = v(half)[0]
let errors = 0
let word = 0
while word < 4
  let from = start[word]
  let to = capture[word]
  let want = expected[word]
  meas tran fired max v(valid) from=$&from to=$&to

  * A word whose strobe never fired was never read
  if fired lt level
    let errors = errors + 16
  else
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran q find v(d{$column}) at=$&to
      let high = q gt level
      if high ne want
        let errors = errors + 1
      end
    end
  end
  let word = word + 1
end
let rise = v(sl0) - v(vss)
meas tran rise_max max rise from=1.5e-6 to=2.8e-6
let source_line_mv = rise_max * 1000
print errors source_line_mv
.endc
