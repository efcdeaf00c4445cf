* =============================================================================
* latch_mc.sp  Sense latch offset bench
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The latch and the strobe have separate package models, so that the energy
* figure holds the latch alone.

vsup      vsupply    0          {vdd}
rpkg      vsupply    vpkg       0.2
lpkg      vpkg       vdds       1n
vsupstb   vsupplys   0          {vdd}
rpkgstb   vsupplys   vpkgs      0.2
lpkgstb   vpkgs      vddstb     1n

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* INN sits at the detector level and INP is offset by vdiff, each through a
* bitline-like source.

.param vdiff=0
vinp      inpsrc     0          {vdd/2+vdiff}
rinp      inpsrc     inp        1k
cinp      inp        0          150f
vinn      innsrc     0          {vdd/2}
rinn      innsrc     inn        1k
cinn      inn        0          450f

* -----------------------------------------------------------------------------
* Strobe and its controls
* -----------------------------------------------------------------------------
* One track, hold, fire and reset cycle every 10 ns. BLRDET stands in for the
* reference bitline at the detector only.

varm      armsrc     0          pulse(0 {vdd} 1n 1n 1n 4n 10n)
rarm      armsrc     arm        1k
vblr      blrsrc     0          pulse({vdd} 0 2n 1n 1n 4n 10n)
rblr      blrsrc     blrdet     1k
cblr      blrdet     0          450f
xstrobe   vddstb 0 blrdet arm hold clk valid wolra_strobe

* Fifteen other latches and the wire on HOLD and CLK
chold     hold       0          170f
cclk      clk        0          110f
cvalid    valid      0          10f

* -----------------------------------------------------------------------------
* Latch under test
* -----------------------------------------------------------------------------

xdut      vdds 0 hold clk inp inn q qb wolra_sa
cq        q          0          10f
cqb       qb         0          10f

* -----------------------------------------------------------------------------
* Offset search
* -----------------------------------------------------------------------------
* Each trial runs two cycles and reads Q in the second. A binary search on
* vdiff over +-100 mV finds where Q flips. Both ends are run first, and a
* search that does not bracket the flip prints no figure.

.control
set num_threads=1
* reset re-reads the deck and drops the save list, so it is given after
* each reset.
set keep = ( q vsupply i(vsup) )

set lo = -0.1
set hi = 0.1

alterparam vdiff = $lo
reset
save $keep
tran 5p 20n
rusage all
let half = v(vsupply)[0]/2
meas tran qlow find v(q) at=15.5n
let qlowbit = qlow gt half
set qlowbit = "$&qlowbit"
destroy all

alterparam vdiff = $hi
reset
save $keep
tran 5p 20n
rusage all
let half = v(vsupply)[0]/2
meas tran qhigh find v(q) at=15.5n
meas tran charge integ i(vsup) from=10n to=20n
let qhighbit = qhigh gt half
set qhighbit = "$&qhighbit"
let energy_pj = -charge*v(vsupply)[0]*1e12
set energy = "$&energy_pj"
destroy all

if $qlowbit = 0
  if $qhighbit = 1
    repeat 12
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alterparam vdiff = $mid
      reset
      save $keep
      tran 5p 20n
      let half = v(vsupply)[0]/2
      meas tran qmid find v(q) at=15.5n
      if qmid gt half
        set hi = $mid
      else
        set lo = $mid
      end
      destroy all
    end
    let offset_mv = ($lo + $hi)*500
    print offset_mv
    echo energy_pj = $energy
  else
    echo offset search: Q stays low at +100 mV
  end
else
  echo offset search: Q is high at -100 mV
end
.endc

.end
