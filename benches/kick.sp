* =============================================================================
* kick.sp  Latch kickback on the shared reference bitline
* =============================================================================

* -----------------------------------------------------------------------------
* Loads and controls
* -----------------------------------------------------------------------------
* Copy B is copy A with its latches held in reset, so A minus B is the step
* that firing puts on each bitline. cclkin stands in for 16 latch clock inputs.
* Intact cells are the fuse link with its heads and the 160 ohm bench resistor
* of the read benches, which makes the worst intact fuse. W=8 draws fifteen
* links side by side.

.param lref=2.0
.param lfuse=1.65
.param rintact=160
.param cwblr=350f
.param cwbl=130f
.param cclkin=85f

vpre      presrc     0          pwl(0 0 1n 0 2n {vdd})
rpre      presrc     preb       1k
vwl       wlsrc      0          pwl(0 0 3n 0 8n {vdd})
rwl       wlsrc      wl         1k
varm      armsrc     0          pwl(0 0 2n 0 3n {vdd})
rarm      armsrc     arm        1k

* -----------------------------------------------------------------------------
* Copy A: latches fire
* -----------------------------------------------------------------------------

vsupa      vsupplya   0          {vdd}
rpkga      vsupplya   vpkga      0.2
lpkga      vpkga      vdda       1n

* Reference bitline: three cells, three precharge devices
xpra1  blra preb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xpra2  blra preb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xpra3  blra preb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xsra1  blra wl rsa1 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrra1  rsa1 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
xsra2  blra wl rsa2 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrra2  rsa2 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
xsra3  blra wl rsa3 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrra3  rsa3 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
cblra     blra       0          {cwblr}

* Data bitline with an intact fuse
xpda   bla preb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xsda   bla wl fsa 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
rhta   fsa       topa       {rcp1/8}
xfda   topa bottoma sky130_fd_pr__res_generic_po W=0.6 L={lfuse} mult=1
rhba   bottoma   fla        {rcp1/8}
rina   fla       0          {rintact}
cbla      bla        0          {cwbl}

* The other fifteen data bitlines, lumped, intact
xpxa   blxa preb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1
xsxa   blxa wl fxa 0 sky130_fd_pr__nfet_01v8 L=1 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1
rhtxa  fxa       topxa      {rcp1/120}
xfxa   topxa bottomxa sky130_fd_pr__res_generic_po W=8 L={lfuse} mult=1
rhbxa  bottomxa  flxa       {rcp1/120}
rinxa  flxa      0          {rintact/15}
cblxa     blxa       0          {15*cwbl}

xstrobea vdda 0 blra arm holda stba valida wolra_strobe
cholda     holda      0          50f
cstba      stba       0          50f
cvalida    valida     0          10f
xsaa0  vdda 0 holda stba bla blra qa0 qba0 wolra_sa
xsaa1  vdda 0 holda stba blxa blra qa1 qba1 wolra_sa
xsaa2  vdda 0 holda stba blxa blra qa2 qba2 wolra_sa
xsaa3  vdda 0 holda stba blxa blra qa3 qba3 wolra_sa
xsaa4  vdda 0 holda stba blxa blra qa4 qba4 wolra_sa
xsaa5  vdda 0 holda stba blxa blra qa5 qba5 wolra_sa
xsaa6  vdda 0 holda stba blxa blra qa6 qba6 wolra_sa
xsaa7  vdda 0 holda stba blxa blra qa7 qba7 wolra_sa
xsaa8  vdda 0 holda stba blxa blra qa8 qba8 wolra_sa
xsaa9  vdda 0 holda stba blxa blra qa9 qba9 wolra_sa
xsaa10  vdda 0 holda stba blxa blra qa10 qba10 wolra_sa
xsaa11  vdda 0 holda stba blxa blra qa11 qba11 wolra_sa
xsaa12  vdda 0 holda stba blxa blra qa12 qba12 wolra_sa
xsaa13  vdda 0 holda stba blxa blra qa13 qba13 wolra_sa
xsaa14  vdda 0 holda stba blxa blra qa14 qba14 wolra_sa
xsaa15  vdda 0 holda stba blxa blra qa15 qba15 wolra_sa

* -----------------------------------------------------------------------------
* Copy B: latches held in reset, strobe loaded by capacitors
* -----------------------------------------------------------------------------

vsupb      vsupplyb   0          {vdd}
rpkgb      vsupplyb   vpkgb      0.2
lpkgb      vpkgb      vddb       1n

* Reference bitline: three cells, three precharge devices
xprb1  blrb preb vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xprb2  blrb preb vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xprb3  blrb preb vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xsrb1  blrb wl rsb1 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrrb1  rsb1 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
xsrb2  blrb wl rsb2 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrrb2  rsb2 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
xsrb3  blrb wl rsb3 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrrb3  rsb3 0 0 sky130_fd_pr__res_high_po W=0.35 L={lref} mult=1
cblrb     blrb       0          {cwblr}

* Data bitline with an intact fuse
xpdb   blb preb vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xsdb   blb wl fsb 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
rhtb   fsb       topb       {rcp1/8}
xfdb   topb bottomb sky130_fd_pr__res_generic_po W=0.6 L={lfuse} mult=1
rhbb   bottomb   flb        {rcp1/8}
rinb   flb       0          {rintact}
cblb      blb        0          {cwbl}

* The other fifteen data bitlines, lumped, intact
xpxb   blxb preb vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1
xsxb   blxb wl fxb 0 sky130_fd_pr__nfet_01v8 L=1 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1
rhtxb  fxb       topxb      {rcp1/120}
xfxb   topxb bottomxb sky130_fd_pr__res_generic_po W=8 L={lfuse} mult=1
rhbxb  bottomxb  flxb       {rcp1/120}
rinxb  flxb      0          {rintact/15}
cblxb     blxb       0          {15*cwbl}

xstrobeb vddb 0 blrb arm holdb stbb validb wolra_strobe
choldb     holdb      0          50f
cstbb      stbb       0          {50f+cclkin}
cvalidb    validb     0          10f
xsab0  vddb 0 holdb 0 blb blrb qb0 qbb0 wolra_sa
xsab1  vddb 0 holdb 0 blxb blrb qb1 qbb1 wolra_sa
xsab2  vddb 0 holdb 0 blxb blrb qb2 qbb2 wolra_sa
xsab3  vddb 0 holdb 0 blxb blrb qb3 qbb3 wolra_sa
xsab4  vddb 0 holdb 0 blxb blrb qb4 qbb4 wolra_sa
xsab5  vddb 0 holdb 0 blxb blrb qb5 qbb5 wolra_sa
xsab6  vddb 0 holdb 0 blxb blrb qb6 qbb6 wolra_sa
xsab7  vddb 0 holdb 0 blxb blrb qb7 qbb7 wolra_sa
xsab8  vddb 0 holdb 0 blxb blrb qb8 qbb8 wolra_sa
xsab9  vddb 0 holdb 0 blxb blrb qb9 qbb9 wolra_sa
xsab10  vddb 0 holdb 0 blxb blrb qb10 qbb10 wolra_sa
xsab11  vddb 0 holdb 0 blxb blrb qb11 qbb11 wolra_sa
xsab12  vddb 0 holdb 0 blxb blrb qb12 qbb12 wolra_sa
xsab13  vddb 0 holdb 0 blxb blrb qb13 qbb13 wolra_sa
xsab14  vddb 0 holdb 0 blxb blrb qb14 qbb14 wolra_sa
xsab15  vddb 0 holdb 0 blxb blrb qb15 qbb15 wolra_sa

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
set num_threads=1
save vsupplya blra blrb bla blb holda stba xsaa0.hp xsaa0.hn
tran 5p 16n
let half = v(vsupplya)[0]/2

meas tran tcross when v(blra)=$&half fall=1
meas tran thold when v(holda)=$&half rise=1
meas tran tfire when v(stba)=$&half rise=1
let hold_delay_ns = (thold-tcross)*1e9
print hold_delay_ns

meas tran hp find v(xsaa0.hp) at=tfire
meas tran hn find v(xsaa0.hn) at=tfire
let held_differential_mv = (hp-hn)*1000
let held_common_mode_v = (hp+hn)/2
print held_differential_mv held_common_mode_v

let kblr = v(blra)-v(blrb)
let kbl = v(bla)-v(blb)
let tend = tfire+1e-9
meas tran blrmax max kblr from=tfire to=tend
meas tran blrmin min kblr from=tfire to=tend
meas tran blmax max kbl from=tfire to=tend
meas tran blmin min kbl from=tfire to=tend
if abs(blrmax) gt abs(blrmin)
  let kick_blr_mv = blrmax*1000
else
  let kick_blr_mv = blrmin*1000
end
if abs(blmax) gt abs(blmin)
  let kick_bl_mv = blmax*1000
else
  let kick_bl_mv = blmin*1000
end
print kick_blr_mv kick_bl_mv
.endc

.end
