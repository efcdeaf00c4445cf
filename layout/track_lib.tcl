# =============================================================================
# track_lib.tcl  one bitline track with its eight cells
# =============================================================================

# -----------------------------------------------------------------------------
# Floorplan (um)
# -----------------------------------------------------------------------------
set PITCH     5.0
set ROW       7.0
set Y0        19.85

# horizontal metal1 lines, bottom and top edge
set LINES {
    VDDD      4.40   5.20
    PRE_BF    7.10   7.40
    PRE_BQ    8.55   8.85
    VSS      18.75  19.15
}

# row k: select nfet and word line, resistor, lower head line
proc row_y {k}  { expr {$::Y0 + $::ROW * $k + 4.5} }
proc wl_y {k}   { set y [row_y $k]; list [expr {$y + 2.0}] [expr {$y + 2.3}] }
proc head_y {k} { set y [row_y $k]; list [expr {$y - 2.75}] [expr {$y - 2.35}] }

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generated device with its own origin at (x, y)
proc device {name gen x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# li-to-metal1 contact, one cut
proc mcon_at {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1-to-metal2 contact; each metal runs on 0.03 um past it along m1 or m2
proc via_at {x1 y1 x2 y2 {m1 y} {m2 y}} {
    foreach layer {metal1 metal2} dir [list $m1 $m2] {
        set dx [expr {$dir eq "x" ? 0.03 : 0}]
        set dy [expr {$dir eq "y" ? 0.03 : 0}]
        rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# poly link head with eight contacts: the generator's own cut plus seven
proc dogbone {x y side} {
    set ylo [expr {$y + $side * 1.965}]
    set yhi [expr {$y + $side * 2.975}]
    rect poly    [expr {$x - 0.61}] [expr {min($ylo, $yhi)}] [expr {$x + 0.61}] [expr {max($ylo, $yhi)}]
    rect locali  [expr {$x - 0.64}] [expr {min($ylo, $yhi)}] [expr {$x + 0.64}] [expr {max($ylo, $yhi)}]
    foreach {dx cut} {-0.475 2.81  0.475 2.81  -0.34 2.47  0.0 2.47  0.34 2.47  -0.17 2.13  0.17 2.13} {
        set cx [expr {$x + $dx}]
        set cy [expr {$y + $side * $cut}]
        rect polycont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
}

# -----------------------------------------------------------------------------
# Bitline track
# -----------------------------------------------------------------------------
# kind fuse: poly links, lower heads as FL pieces, dummy taps on BL
# kind ref:  high-po reference resistors, SL lines, end dummies
proc track {x0 kind {copy ""}} {
    global LINES
    set xn [expr {$x0 + 1.5}]
    set xr [expr {$x0 + 3.6}]
    set xe [expr {$x0 + $::PITCH}]

    # horizontal lines
    foreach {name ylo yhi} $LINES {
        rect metal1 $x0 $ylo $xe $yhi
    }
    for {set k 0} {$k < 8} {incr k} {
        lassign [wl_y $k] ylo yhi
        rect metal1 $x0 $ylo $xe $yhi
    }

    # ---------------------------------------------------------------------
    # Cell rows
    # ---------------------------------------------------------------------
    for {set k 0} {$k < 8} {incr k} {
        set yn [row_y $k]
        set yr [expr {$yn - 1.2}]

        # select nfet, drain on BL
        device MS$k$copy nfet_01v8 $xn $yn w 4 l 1 nf 1 guard 0 topc 1 botc 0
        via_at [expr {$x0 + 0.725}] [expr {$yn - 1.8}] [expr {$x0 + 0.985}] [expr {$yn + 1.5}]

        # link or reference resistor
        if {$kind eq "fuse"} {
            device RF$k res_generic_po $xr $yr w 0.6 l 1.65 guard 0
            dogbone $xr $yr 1
            dogbone $xr $yr -1
        } else {
            device RR$k$copy res_high_po_0p69 $xr $yr w 0.69 l 2.0 guard 0
        }

        # source to upper head
        rect metal1 [expr {$x0 + 2.03}] [expr {$yn - 0.2}] [expr {$x0 + 3.65}] [expr {$yn + 1.7}]

        # lower head: FL piece or SL line
        lassign [head_y $k] ylo yhi
        if {$kind eq "fuse"} {
            rect metal1 [expr {$xr - 0.3}] $ylo [expr {$xr + 0.3}] $yhi
        } else {
            rect metal1 $x0 $ylo $xe $yhi
        }
    }

    # ---------------------------------------------------------------------
    # Bitline, substrate taps
    # ---------------------------------------------------------------------
    set ytop [lindex [wl_y 7] 1]
    rect metal2 [expr {$x0 + 0.55}] 0 [expr {$x0 + 0.95}] [expr {[row_y 7] + 1.6}]
    rect metal2 [expr {$x0 + 0.55}] $::Y0 [expr {$x0 + 1.015}] [expr {[row_y 7] + 1.6}]

    if {$kind eq "fuse"} {
        set ytap 19.55
        set yli  19.15
    } else {
        set ytap 13.50
        set yli  13.50
        set ytop [expr {$::Y0 + 62.6}]
    }

    # tap strip on the left edge, tied to the VSS line
    rect psubdiff     [expr {$x0 + 0.1}]   $ytap [expr {$x0 + 0.44}]  $ytop
    rect psubdiffcont [expr {$x0 + 0.185}] [expr {$ytap + 0.12}] [expr {$x0 + 0.355}] [expr {$ytop - 0.12}]
    rect locali       [expr {$x0 + 0.1}]   $yli  [expr {$x0 + 0.44}]  $ytop
    rect metal1 [expr {$x0 + 0.125}] 19.1 [expr {$x0 + 0.415}] 19.4
    mcon_at [expr {$x0 + 0.27}] 19.3

    # ---------------------------------------------------------------------
    # Precharge
    # ---------------------------------------------------------------------
    # n-well and its tap under VDDD
    rect nwell $x0 4.6 $xe [expr {$kind eq "fuse" ? 19.15 : 9.0}]
    rect nsubdiff     [expr {$x0 + 2.6}]  4.83 [expr {$x0 + 4.3}]  5.24
    rect locali       [expr {$x0 + 2.64}] 4.87 [expr {$x0 + 4.26}] 5.20
    rect nsubdiffcont [expr {$x0 + 2.72}] 4.95 [expr {$x0 + 4.18}] 5.12
    rect mcon         [expr {$x0 + 2.72}] 4.95 [expr {$x0 + 4.18}] 5.12

    # fast precharge: source down to VDDD, drain on BL
    device MPF$copy pfet_01v8 [expr {$x0 + 0.55}] 6.6 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x0 + 0.215}] 5.2 [expr {$x0 + 0.445}] 6.0
    via_at [expr {$x0 + 0.64}] 6.05 [expr {$x0 + 0.9}] 6.8

    # quiet precharge: drain jogs to BL, source on li down to VDDD
    device MPQ$copy pfet_01v8 [expr {$x0 + 2.5}] 8.25 w 0.6 l 4 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x0 + 0.24}] 7.85 [expr {$x0 + 0.95}] 8.29
    via_at [expr {$x0 + 0.64}] 7.9 [expr {$x0 + 0.9}] 8.24
    rect locali [expr {$x0 + 4.56}] 4.9 [expr {$x0 + 4.73}] 7.9
    rect mcon   [expr {$x0 + 4.56}] 4.95 [expr {$x0 + 4.73}] 5.12

    if {$kind eq "fuse"} {
        dummy_taps $x0
    } else {
        end_dummies $x0 $xr $copy
    }
}

# -----------------------------------------------------------------------------
# Dummy taps on BL (fuse column)
# -----------------------------------------------------------------------------
# Each tap k is a pass gate MDNk/MDPk from BL to HDk loading the gate of
# MDIk. HDk runs on a metal2 track over the source strips at x = c - 0.35.
proc dummy_taps {x0} {
    # tap  c     MDI row  MDI x
    set taps {
        0    0.5  12.6   1.25
        2    1.5  15.5   1.25
        1    2.5  12.6   3.45
        3    3.5  15.5   3.45
    }

    # bottom substrate tap, VSS on a metal2 jumper at x = 1.6
    rect psubdiff     [expr {$x0 + 1.3}]  0.15 [expr {$x0 + 4.7}]  0.56
    rect locali       [expr {$x0 + 1.34}] 0.19 [expr {$x0 + 4.66}] 0.52
    rect psubdiffcont [expr {$x0 + 1.42}] 0.27 [expr {$x0 + 4.58}] 0.44
    rect metal1       [expr {$x0 + 1.3}]  0.15 [expr {$x0 + 1.95}] 0.6
    rect mcon         [expr {$x0 + 1.37}] 0.27 [expr {$x0 + 1.54}] 0.44
    via_at [expr {$x0 + 1.62}] 0.2 [expr {$x0 + 1.88}] 0.55
    rect metal2 [expr {$x0 + 1.6}] 0.17 [expr {$x0 + 1.9}] 19.13
    via_at [expr {$x0 + 1.62}] 18.8 [expr {$x0 + 1.88}] 19.1 x

    # BL bars under the nfet and over the pfet rows
    foreach {ylo yhi} {0.8 1.1  17.1 17.4} {
        rect metal1 [expr {$x0 + 0.55}] $ylo [expr {$x0 + 4.85}] $yhi
        via_at [expr {$x0 + 0.6}] $ylo [expr {$x0 + 0.9}] $yhi x
    }

    # pass gates and gate loads
    foreach {k c ym xm} $taps {
        set x [expr {$x0 + $c}]
        device MDN$k nfet_01v8 $x 2.9   w 3 l 0.15 nf 1 guard 0 topc 1 botc 0
        device MDP$k pfet_01v8 $x 18.25 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        rect metal1 [expr {$x + 0.105}] 0.9 [expr {$x + 0.335}] 1.4
        rect metal1 [expr {$x + 0.105}] 17.3 [expr {$x + 0.335}] 17.7
        via_at [expr {$x - 0.35}] 2.0  [expr {$x - 0.09}] 2.4
        via_at [expr {$x - 0.35}] 17.8 [expr {$x - 0.09}] 18.2
        rect metal2 [expr {$x - 0.35}] 1.97 [expr {$x - 0.09}] 18.23
        gate_load MDI$k [expr {$x0 + $xm}] $ym [expr {$x - 0.35}] 2 0.5 2
    }

    # smaller tap 4
    set x [expr {$x0 + 4.5}]
    device MDN4 nfet_01v8 $x 3.9   w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    device MDP4 pfet_01v8 $x 18.55 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x + 0.105}] 0.9  [expr {$x + 0.335}] 3.4
    rect metal1 [expr {$x + 0.105}] 17.3 [expr {$x + 0.335}] 18.2
    via_at [expr {$x - 0.35}] 3.4  [expr {$x - 0.09}] 3.8
    via_at [expr {$x - 0.35}] 18.2 [expr {$x - 0.09}] 18.52
    rect metal2 [expr {$x - 0.35}] 3.37 [expr {$x - 0.09}] 18.55
    device MDI4 pfet_01v8_lvt [expr {$x0 + 4.28}] 10.05 w 1.33 l 0.5 nf 1 guard 0 topc 0 botc 1
    rect metal1 [expr {$x0 + 4.05}] 9.1 [expr {$x0 + 4.51}] 9.4
    via_at [expr {$x0 + 4.15}] 9.1 [expr {$x0 + 4.41}] 9.4 x
    rect metal1 [expr {$x0 + 1.55}] 10.85 [expr {$x0 + 4.79}] 11.15
    via_at [expr {$x0 + 1.62}] 10.85 [expr {$x0 + 1.88}] 11.15 x

    # VSS bars over the gate load rows
    foreach y {12.6 15.5} {
        rect metal1 [expr {$x0 + 0.345}] [expr {$y + 1.15}] [expr {$x0 + 4.355}] [expr {$y + 1.45}]
        via_at [expr {$x0 + 1.62}] [expr {$y + 1.15}] [expr {$x0 + 1.88}] [expr {$y + 1.45}] x
    }

    # detector taps: gate on BL, channel on the rail
    device MDD1 pfet_01v8_lvt [expr {$x0 + 1.75}] 5.95 w 1.33 l 0.35 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x0 + 0.655}] 6.64 [expr {$x0 + 1.75}] 6.87
    device MDD2 nfet_01v8_lvt [expr {$x0 + 1.2}] 19.9 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x0 + 0.865}] 19.1 [expr {$x0 + 1.095}] 19.6
    rect metal1 [expr {$x0 + 1.305}] 19.1 [expr {$x0 + 1.535}] 19.6
    rect metal1 [expr {$x0 + 1.04}] 20.115 [expr {$x0 + 1.36}] 20.415
    via_at [expr {$x0 + 1.07}] 20.115 [expr {$x0 + 1.33}] 20.415 x x
    rect metal2 [expr {$x0 + 0.55}] 20.115 [expr {$x0 + 1.36}] 20.415
}

# pfet gate load: two fingers on VSS, gates joined and dropped onto a track
proc gate_load {name x y track w l nf} {
    device $name pfet_01v8_lvt $x $y w $w l $l nf $nf guard 0 topc 0 botc 1
    set left  [expr {min($x - 0.625, $track - 0.03)}]
    set right [expr {max($x + 0.625, $track + 0.29)}]
    rect metal1 $left [expr {$y - 1.3}] $right [expr {$y - 1.0}]
    via_at $track [expr {$y - 1.3}] [expr {$track + 0.26}] [expr {$y - 1.0}] x
}

# -----------------------------------------------------------------------------
# End dummies (reference column)
# -----------------------------------------------------------------------------
# One res_high_po below row 0 and one above row 7, both ends on VSS.
proc end_dummies {x0 xr copy} {
    set ylow  [expr {[row_y 0] - 1.2 - $::ROW}]
    set yhigh [expr {[row_y 7] - 1.2 + $::ROW}]
    device RDB$copy res_high_po_0p69 $xr $ylow  w 0.69 l 2.0 guard 0
    device RDT$copy res_high_po_0p69 $xr $yhigh w 0.69 l 2.0 guard 0

    # the lower dummy's upper head sits on the VSS line
    foreach y [list [expr {$ylow - 2.0}] [expr {$yhigh - 2.0}] [expr {$yhigh + 2.0}]] {
        rect metal1 [expr {$x0 + 0.125}] [expr {$y - 0.2}] [expr {$xr + 0.295}] [expr {$y + 0.2}]
        mcon_at [expr {$x0 + 0.27}] $y
    }
}
