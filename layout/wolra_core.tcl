# =============================================================================
# wolra_core.tcl  read core assembled from the five drawn leaves
# =============================================================================

drc off

# The leaf GDS is copied through unchanged. The leaves' generated devices
# share names and geometry, so each device cell is read from the first file.
gds readonly true
gds noduplicates true
foreach leaf {wolra_col wolra_refcol wolra_sa wolra_strobe wolra_wldrv} {
    gds read ../$leaf.gds
}

load wolra_core -force
box 0 0 0 0

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------
set ARRAY_X    33.9     ;# left edge of data column 0
set ARRAY_Y    63.9     ;# foot of the columns
set DRIVER_Y   73.9     ;# foot of the word-line driver stack
set LOWER_Y     0.0     ;# foot of the lower latch tier
set UPPER_Y    31.9     ;# foot of the upper latch tier
set STROBE_X  116.9     ;# left edge of the strobe, mirrored
set STROBE_Y   35.03    ;# puts the strobe's VDDS rail on the latch rail

set LATCH_TOP  28.1
set HOLD_X    114.8     ;# HOLD riser beside the latch tiers
set CLK_X     115.7     ;# STB riser
set BLR_X     [expr {$STROBE_X + 20.2}]
set RIGHT_X   [expr {$STROBE_X + 21.2}]

# channel lines: bitline stacks, BLR bus, bitline jogs, latch outputs
set TOP_STACK_Y   63.1
set TOP_JOG_Y     62.0
set TOP_BUS_Y     60.9
set MID_Q_Y       31.2
set MID_BUS_Y     30.1
set MID_STACK_Y   29.0

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# straight wire of width w from (x1, y1) to (x2, y2), with square ends
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via    $x $y 0.26
}

# metal3 pads are 0.5 um square to meet the metal3 minimum area on their own
proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.5
    square via2   $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.4
    square via3   $x $y 0.32
}

proc place {name cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# =============================================================================
# Placement
# =============================================================================

# data columns and the reference column at the 5 um pitch
for {set c 0} {$c < 16} {incr c} {
    place col$c wolra_col [expr {$ARRAY_X + 5 * $c}] $ARRAY_Y
}

# The reference column is mirrored. Its tap strips start lower than a data
# column's, and on its left edge they would sit 0.235 um from the last
# column's dummy-tap diffusion (difftap.3 asks for 0.27 um).
place refcol wolra_refcol [expr {$ARRAY_X + 95}] $ARRAY_Y h

# Word-line drivers, every second one flipped so that neighbours share a rail
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$DRIVER_Y + 10 * $k}]
    if {$k % 2} {
        place wldrv$k wolra_wldrv 0 [expr {$y + 10}] v
    } else {
        place wldrv$k wolra_wldrv 0 $y
    }
}

# Latches sit in two tiers of eight at twice the column pitch. The even
# column of each pair feeds the upper latch and the odd column the lower one.
for {set m 0} {$m < 8} {incr m} {
    set x [expr {$ARRAY_X + 10 * $m + 5}]
    place saup$m wolra_sa $x $UPPER_Y
    place salo$m wolra_sa $x $LOWER_Y
}

# strobe mirrored so that HOLD and STB face the latch tiers
place strobe wolra_strobe [expr {$STROBE_X + 19.4}] $STROBE_Y h

# =============================================================================
# Word lines
# =============================================================================
# Each driver output jogs on its own metal2 track to the 7 um row pitch.

for {set k 0} {$k < 8} {incr k} {
    set foot [expr {$DRIVER_Y + 10 * $k}]
    set ydrv [expr {$k % 2 ? $foot + 5.65 : $foot + 4.35}]
    set yrow [expr {$ARRAY_Y + 26.5 + 7 * $k}]
    set xt   [expr {$ARRAY_X - 2.0 - 0.8 * $k}]
    wire metal1 25.5 $ydrv $xt $ydrv 0.6
    via1 $xt $ydrv
    wire metal2 $xt $ydrv $xt $yrow
    via1 $xt $yrow
    wire metal1 $xt $yrow [expr {$ARRAY_X + 0.2}] $yrow

    set yin [expr {$k % 2 ? $foot + 5.535 : $foot + 4.235}]
    pin WL_EN$k metal1 0 $yin 0.3 [expr {$yin + 0.23}]
}

# =============================================================================
# Bitlines and BLR
# =============================================================================

for {set m 0} {$m < 8} {incr m} {
    set x [expr {$ARRAY_X + 10 * $m + 5}]
    set xinp [expr {$x - 0.28}]
    set xinn [expr {$x + 0.28}]

    # even column straight down on metal2 to the upper latch
    wire metal2 [expr {$x - 4.25}] $ARRAY_Y [expr {$x - 4.25}] $TOP_JOG_Y 0.4
    wire metal2 [expr {$x - 4.45}] $TOP_JOG_Y [expr {$xinp + 0.15}] $TOP_JOG_Y
    wire metal2 $xinp $TOP_JOG_Y $xinp [expr {$UPPER_Y + $LATCH_TOP - 0.15}]

    # odd column over the upper tier on metal4 to the lower latch
    wire metal2 [expr {$x + 0.75}] $ARRAY_Y [expr {$x + 0.75}] $TOP_STACK_Y 0.4
    via2 [expr {$x + 0.75}] $TOP_STACK_Y
    via3 [expr {$x + 0.75}] $TOP_STACK_Y
    wire metal4 [expr {$x + 0.95}] $TOP_STACK_Y [expr {$xinp - 0.2}] $TOP_STACK_Y 0.4
    wire metal4 $xinp $TOP_STACK_Y $xinp $MID_STACK_Y 0.4
    via3 $xinp $MID_STACK_Y
    via2 $xinp $MID_STACK_Y
    wire metal2 $xinp $MID_STACK_Y $xinp [expr {$LOWER_Y + $LATCH_TOP - 0.15}]

    # BLR taps, one per latch
    foreach {ybus yfoot} [list $TOP_BUS_Y $UPPER_Y $MID_BUS_Y $LOWER_Y] {
        via2 $xinn $ybus
        wire metal2 $xinn $ybus $xinn [expr {$yfoot + $LATCH_TOP - 0.15}] 0.2
    }

    # upper latch output down over the lower tier on metal4
    set xq [expr {$x - 1.88}]
    wire metal2 $xq [expr {$UPPER_Y + 0.15}] $xq $MID_Q_Y 0.2
    via2 $xq $MID_Q_Y
    via3 $xq $MID_Q_Y
    wire metal4 [expr {$xq + 0.2}] $MID_Q_Y [expr {$xq - 1.2}] $MID_Q_Y 0.4
    wire metal4 [expr {$xq - 1.0}] $MID_Q_Y [expr {$xq - 1.0}] $LOWER_Y 0.4
    pin D[expr {2 * $m}]     metal4 [expr {$xq - 1.2}] $LOWER_Y [expr {$xq - 0.8}] [expr {$LOWER_Y + 0.4}]
    pin D[expr {2 * $m + 1}] metal2 [expr {$xq - 0.07}] $LOWER_Y [expr {$xq + 0.07}] [expr {$LOWER_Y + 0.2}]
}

# BLR from the reference column's foot to both buses and the strobe
set xref [expr {$ARRAY_X + 94.25}]
wire metal2 $xref $ARRAY_Y $xref $TOP_BUS_Y 0.4
via2 $xref $TOP_BUS_Y
foreach y [list $TOP_BUS_Y $MID_BUS_Y] {
    wire metal3 [expr {$ARRAY_X + 5.03}] $y [expr {$BLR_X + 0.2}] $y 0.4
}
wire metal3 $BLR_X $MID_BUS_Y $BLR_X $TOP_BUS_Y 0.4
wire metal3 [expr {$STROBE_X + 19.1}] [expr {$STROBE_Y + 5.75}] $BLR_X [expr {$STROBE_Y + 5.75}] 0.34

# =============================================================================
# HOLD and STB
# =============================================================================
# HOLD and STB run along each tier on the latches' own metal1 lines. Two
# metal2 risers in the gap beside the tiers bring them from the strobe.

set xend [expr {$ARRAY_X + 79.9}]
foreach y [list $LOWER_Y $UPPER_Y] {
    wire metal1 $xend [expr {$y + 22.325}] [expr {$HOLD_X + 0.16}] [expr {$y + 22.325}] 0.25
    wire metal1 $xend [expr {$y + 22.825}] [expr {$CLK_X + 0.16}]  [expr {$y + 22.825}] 0.25
    via1 $HOLD_X [expr {$y + 22.325}]
    via1 $CLK_X  [expr {$y + 22.825}]
}
wire metal2 $HOLD_X [expr {$LOWER_Y + 22.325}] $HOLD_X [expr {$UPPER_Y + 22.325}]
wire metal2 $CLK_X  [expr {$LOWER_Y + 22.825}] $CLK_X  [expr {$UPPER_Y + 22.825}]

# HOLD from the strobe's edge
set y [expr {$STROBE_Y + 8.2}]
wire metal3 $HOLD_X $y [expr {$STROBE_X + 0.3}] $y 0.5
via2 $HOLD_X $y

# STB from the strobe's foot, under it on metal3
set xstb [expr {$STROBE_X + 3.57}]
set y    [expr {$UPPER_Y + 2.3}]
wire metal2 $xstb [expr {$STROBE_Y + 0.15}] $xstb $y 0.2
via2 $xstb $y
wire metal3 $CLK_X $y $xstb $y 0.4
via2 $CLK_X $y

# =============================================================================
# Supplies
# =============================================================================

# Driver rails onto two metal3 straps. The VDDD strap runs left of the VSS
# strap and on below the stack, so that neither branch crosses the other strap.
foreach k {1 3 5 7} {
    via1 5.5 [expr {$DRIVER_Y + 10 * $k}]
    via2 5.5 [expr {$DRIVER_Y + 10 * $k}]
}
foreach y [list 0.24 20 40 60 79.76] {
    via1 8.5 [expr {$DRIVER_Y + $y}]
    via2 8.5 [expr {$DRIVER_Y + $y}]
}
wire metal3 5.5 [expr {$ARRAY_Y + 4.4}] 5.5 [expr {$DRIVER_Y + 70.3}] 1.0
wire metal3 8.5 [expr {$DRIVER_Y - 0.1}] 8.5 [expr {$DRIVER_Y + 80.1}] 1.0

# VDDD over to the column VDDD line
set y [expr {$ARRAY_Y + 4.8}]
wire metal3 5.0 $y [expr {$ARRAY_X - 0.25}] $y 0.8
wire metal1 [expr {$ARRAY_X - 0.8}] $y $ARRAY_X $y 0.8
via1 [expr {$ARRAY_X - 0.5}] $y
via2 [expr {$ARRAY_X - 0.5}] $y

# VSS over to the column VSS line and down to the latch tiers
set y [expr {$ARRAY_Y + 18.95}]
wire metal3 8.0 $y [expr {$ARRAY_X - 1.05}] $y 0.4
wire metal1 [expr {$ARRAY_X - 1.5}] $y $ARRAY_X $y 0.4
via1 [expr {$ARRAY_X - 1.3}] $y
via2 [expr {$ARRAY_X - 1.3}] $y
wire metal2 [expr {$ARRAY_X - 1.3}] [expr {$LOWER_Y + 5.0}] [expr {$ARRAY_X - 1.3}] $y 0.4

# latch tier rails out to the VSS line and to the VDDS strap
foreach tier [list $LOWER_Y $UPPER_Y] {
    foreach {x1 rail} {-1.5 5.19  -1.5 27.64  -0.8 0.385  -0.8 18.99} {
        set y [expr {$tier + $rail}]
        wire metal1 [expr {$ARRAY_X + $x1}] $y $ARRAY_X $y 0.48
        via1 [expr {$ARRAY_X + $x1 + 0.2}] $y
    }
}
wire metal2 [expr {$ARRAY_X - 0.6}] [expr {$LOWER_Y + 0.145}] \
            [expr {$ARRAY_X - 0.6}] [expr {$UPPER_Y + 19.23}] 0.4

# strobe rails to the upper tier: VDDS in line, VSS up to the latch VSS rail
set xend [expr {$ARRAY_X + 80}]
wire metal1 $xend [expr {$UPPER_Y + 18.99}] [expr {$STROBE_X + 0.5}] [expr {$UPPER_Y + 18.99}] 0.48
wire metal1 $xend [expr {$STROBE_Y + 0.385}] [expr {$STROBE_X + 0.5}] [expr {$STROBE_Y + 0.385}] 0.48
rect metal1 $xend [expr {$STROBE_Y + 0.145}] [expr {$xend + 0.48}] [expr {$UPPER_Y + 5.43}]

# =============================================================================
# Ports
# =============================================================================

pin VDDD metal3 5.0 [expr {$DRIVER_Y + 69.7}] 6.0 [expr {$DRIVER_Y + 70.3}]
pin VSS  metal3 8.0 [expr {$DRIVER_Y + 79.5}] 9.0 [expr {$DRIVER_Y + 80.1}]
pin VDDS metal2 [expr {$ARRAY_X - 0.8}] [expr {$LOWER_Y + 0.145}] [expr {$ARRAY_X - 0.4}] [expr {$LOWER_Y + 0.6}]

# driver inputs shared down the stack, on their metal2 lines
foreach {name x} {EN 2.9  VBP 12.0  VBN 19.4  QUIET 23.0} {
    pin $name metal2 [expr {$x - 0.15}] [expr {$DRIVER_Y + 79.5}] [expr {$x + 0.15}] [expr {$DRIVER_Y + 80}]
}

# strobe
set y [expr {$STROBE_Y + 6.1}]
wire metal1 [expr {$STROBE_X + 19.1}] $y $RIGHT_X $y 0.25
pin ARM metal1 [expr {$RIGHT_X - 0.5}] [expr {$y - 0.125}] $RIGHT_X [expr {$y + 0.125}]
set x [expr {$STROBE_X + 0.57}]
wire metal2 $x [expr {$STROBE_Y + 0.15}] $x $LOWER_Y 0.2
pin VALID metal2 [expr {$x - 0.1}] $LOWER_Y [expr {$x + 0.1}] [expr {$LOWER_Y + 0.4}]

# precharge gates and row source lines out to the right edge
set lines {PRE_BF 7.1 7.4  PRE_BQ 8.55 8.85}
for {set k 0} {$k < 8} {incr k} {
    lappend lines SL$k [expr {21.6 + 7 * $k}] [expr {22.0 + 7 * $k}]
}
foreach {name ylo yhi} $lines {
    rect metal1 [expr {$ARRAY_X + 95}] [expr {$ARRAY_Y + $ylo}] $RIGHT_X [expr {$ARRAY_Y + $yhi}]
    pin $name metal1 [expr {$RIGHT_X - 0.5}] [expr {$ARRAY_Y + $ylo}] $RIGHT_X [expr {$ARRAY_Y + $yhi}]
}

# fuse lower ends, FL<column>_<row>
for {set c 0} {$c < 16} {incr c} {
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$ARRAY_X + 5 * $c + 3.3}]
        set y [expr {$ARRAY_Y + 21.6 + 7 * $k}]
        pin FL${c}_$k metal1 $x $y [expr {$x + 0.6}] [expr {$y + 0.4}]
    }
}

select top cell
gds write wolra_core.gds
quit -noprompt
