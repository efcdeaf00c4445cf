* =============================================================================
* bias_startup.sp  Bias start-up bench
* =============================================================================
* The reference current comes from a second bias held conducting from t = 0,
* not from the end of the run, so a bias that never starts, or starts after
* 20 us, reads settle_us = 10 instead of 0.

* Gear integration: trapezoidal steps of 5 ns left a slowly decaying error of
* up to 25% in the replica's terminal current after the start-up transient.
.option method=gear

.param tramp = 10u
.param tfull = {max(tramp*vdd/1.62, tramp + 1n)}
.param tedge = 1n

* -----------------------------------------------------------------------------
* Supplies through the package model
* -----------------------------------------------------------------------------
* The ramped supplies reach 1.62 V at tramp and vdd at tfull.

VRA    vra_s  0      PWL(0 0 {tramp} 1.62 {tfull} {vdd})
RPA    vra_s  vra_r  0.2
LPA    vra_r  vdda   1n
VRL    vrl_s  0      PWL(0 0 {tramp} 1.62 {tfull} {vdd})
RPL    vrl_s  vrl_r  0.2
LPL    vrl_r  vddl   1n
RPS    vss    vss_r  0.2
LPS    vss_r  0      1n

* enable from logic, 1 kohm source, rises with the ramp at 1.62 V
VEN    en_s   0      PWL(0 0 {tramp} 0 {tramp + tedge} 1.62 {tfull + tedge} {vdd})
REN    en_s   en     1k

* -----------------------------------------------------------------------------
* Bias under test with its fan-out
* -----------------------------------------------------------------------------

XDUT   vdda vss en vbn vbp wolra_bias

* ten starving mirrors a line, W up to 20 at L=2, plus wire
XLN0 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN1 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN2 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN3 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN4 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN5 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN6 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN7 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN8 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLN9 vddl vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP0 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP1 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP2 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP3 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP4 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP5 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP6 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP7 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP8 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
XLP9 vss vbp vddl vddl sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
CWN    vbn    vss    0.3p
CWP    vbp    vss    0.3p

* quiet starving replica, drain held near VBN by a pfet diode
XQP    q_d    q_d    vddl   vddl   sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
VQ     q_d    q_n    0
XQ     q_n    vbn    vss    vss    sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* -----------------------------------------------------------------------------
* Reference bias, supply up and held conducting
* -----------------------------------------------------------------------------

VHA    vha_s  0      {vdd}
RHA    vha_s  vha_r  0.2
LHA    vha_r  vddh   1n
VHE    hen_s  0      {vdd}
RHE    hen_s  hen    1k
XREF   vddh vss hen hvbn hvbp wolra_bias
CHN    hvbn   vss    0.3p
CHP    hvbp   vss    0.3p
XQHP   qh_d   qh_d   vddh   vddh   sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
VQH    qh_d   qh_n   0
XQH    qh_n   hvbn   vss    vss    sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
.ic v(hvbn)=0.6 v(hvbp)={vdd - 0.7}

* -----------------------------------------------------------------------------
* Powered-down bias, supply up, EN low
* -----------------------------------------------------------------------------

VKA    vka_s  0      {vdd}
RKA    vka_s  vka_r  0.2
LKA    vka_r  vddk   1n
VKE    ken_s  0      0
RKE    ken_s  ken    1k
XLEAK  vddk vss ken kvbn kvbp wolra_bias
CKN    kvbn   vss    0.3p
CKP    kvbp   vss    0.3p

.control
set num_threads=1
save time v(vdda) v(en) v(vbn) i(VQ) i(VQH) i(VRA) i(VKA) @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]
tran 2n 20u 0 5n
rusage all
write bias_startup.raw v(vdda) v(en) v(vbn) i(VQ) i(VQH)

* reference and final values
let t_enable = 10u
let last     = length(time) - 1
let iref     = i(VQH)[last]
let iq       = i(VQ)
let iunit_ua = iref / 1u

* settling against the reference
let bad      = abs(iq - iref) gt 0.1 * iref
let settle_us = (vecmax(time * bad) - t_enable) / 1u

* a reference that did not conduct voids the figure
if iref lt 100n
  let settle_us = 99
end
print iunit_ua settle_us

* static, start-up and power-down currents
* istart_na takes the start-up pull (M7) and the KICK discharge device (M6).
let n19      = floor(mean(time lt 19u) * length(time))
let n15      = floor(mean(time lt 15u) * length(time))
let ibias_ua = -mean(i(VRA)[n19,last]) / 1u
let ileak_na = -mean(i(VKA)[n15,last]) / 1n
let istart_na = (abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id][last]) + abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[id][last])) / 1n
print ibias_ua istart_na ileak_na
.endc

.end
