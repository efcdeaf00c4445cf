# =============================================================================
# wolra_sa.tcl  StrongARM sense latch with SR output latch
# =============================================================================
# All x values are measured from the centre line between the INP half (x < 0)
# and the INN half (x > 0); the cell spans x = -5 .. 5 um.

load wolra_sa -force
box 0 0 0 0

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vertical and horizontal wires, width w centred on the given line
proc vw {layer x y1 y2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
proc hw {layer y x1 x2 {w 0.14}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via    [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}]  [expr {$y - 0.17}]  [expr {$x + 0.17}]  [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}
proc stack {x y} { via1 $x $y ; via2 $x $y }

# tap strip under a supply rail
proc rail {kind y x1 x2} {
    if {$kind eq "n"} { set diff nsd ; set cont nsc } else { set diff psd ; set cont psc }
    rect $diff   [expr {$x1 + 0.3}]  [expr {$y - 0.205}] [expr {$x2 - 0.3}]  [expr {$y + 0.205}]
    rect $cont   [expr {$x1 + 0.42}] [expr {$y - 0.085}] [expr {$x2 - 0.42}] [expr {$y + 0.085}]
    rect locali  [expr {$x1 + 0.34}] [expr {$y - 0.085}] [expr {$x2 - 0.34}] [expr {$y + 0.085}]
    rect mcon    [expr {$x1 + 0.5}]  [expr {$y - 0.085}] [expr {$x2 - 0.5}]  [expr {$y + 0.085}]
    hw metal1 $y $x1 $x2 0.48
}

# One transistor, nf 1, gate contact on the top (flip 0) or bottom (flip 1).
# yd is the centre of the diffusion; the generated cell sits 0.155 um (n) or
# 0.18 um (p) off it because only one gate end carries a contact.
proc device {name kind w l x yd {flip 0}} {
    global cells device
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 0 topc 1 botc 0
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    set lift [expr {[string index $kind 0] eq "n" ? 0.155 : 0.18}]
    if {$flip} {
        getcell $cells($key) v child 0 0 parent [um $x] [um [expr {$yd - $lift}]]
    } else {
        getcell $cells($key) 0 child 0 0 parent [um $x] [um [expr {$yd + $lift}]]
    }
    identify $name
    set device($name) [list $kind $w $l $x $yd $flip]
}

# gate contact centre and source/drain strip centres
proc pad_y {name} {
    global device
    lassign $device($name) kind w l x yd flip
    set gap [expr {[string index $kind 0] eq "n" ? 0.275 : 0.32}]
    if {$flip} { return [expr {$yd - $w / 2.0 - $gap}] }
    return [expr {$yd + $w / 2.0 + $gap}]
}
proc strip_x {name side} {
    global device
    lassign $device($name) kind w l x
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# dummy: gate contact tied to both strips, so every terminal is one net
proc tie {name} {
    global device
    lassign $device($name) kind w l x yd flip
    set half [expr {$l / 2.0 + 0.26}]
    set py [pad_y $name]
    if {$flip} {
        rect metal1 [expr {$x - $half}] [expr {$py - 0.115}] [expr {$x + $half}] [expr {$yd - $w / 2.0 + 0.1}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$yd + $w / 2.0 - 0.1}] [expr {$x + $half}] [expr {$py + 0.115}]
    }
}

# gate contact to a horizontal line at y
proc gate_stub {name y} {
    vw metal1 [lindex $::device($name) 3] [pad_y $name] $y 0.29
}

# =============================================================================
# Devices
# =============================================================================

# name     kind            w     l     x       yd      flip
foreach {name kind w l x yd flip} {
    XMQP2   pfet_01v8       1     0.2  -1.65    1.42    0
    XMQP1   pfet_01v8       1     0.2  -0.6     1.42    0
    XMQBP1  pfet_01v8       1     0.2   0.6     1.42    0
    XMQBP2  pfet_01v8       1     0.2   1.65    1.42    0
    XMQN2   nfet_01v8       0.42  0.15 -1.65    4.435   1
    XMQN1   nfet_01v8       0.42  0.15 -0.6     4.435   1
    XMQBN1  nfet_01v8       0.42  0.15  0.6     4.435   1
    XMQBN2  nfet_01v8       0.42  0.15  1.65    4.435   1
    XMRDA   nfet_01v8       0.5   0.15 -3.825   6.48    0
    XMRA    nfet_01v8       0.5   0.15 -2.825   6.48    0
    DUMYL   nfet_01v8       1     0.3  -1.725   6.23    0
    XMYA    nfet_01v8       1     0.3  -0.575   6.23    0
    XMYB    nfet_01v8       1     0.3   0.575   6.23    0
    DUMYR   nfet_01v8       1     0.3   1.725   6.23    0
    XMRB    nfet_01v8       0.5   0.15  2.825   6.48    0
    XMRDB   nfet_01v8       0.5   0.15  3.825   6.48    0
    DUMXL   pfet_01v8       2     0.15 -1.725   9.8     1
    XMXA    pfet_01v8       2     0.15 -0.575   9.8     1
    XMXB    pfet_01v8       2     0.15  0.575   9.8     1
    DUMXR   pfet_01v8       2     0.15  1.725   9.8     1
    DUMIL   pfet_01v8_lvt   2     0.5  -3.6    13.92    1
    XMIP1   pfet_01v8_lvt   2     0.5  -2.16   13.92    1
    XMIN1   pfet_01v8_lvt   2     0.5  -0.72   13.92    1
    XMIN2   pfet_01v8_lvt   2     0.5   0.72   13.92    1
    XMIP2   pfet_01v8_lvt   2     0.5   2.16   13.92    1
    DUMIR   pfet_01v8_lvt   2     0.5   3.6    13.92    1
    XMT1    pfet_01v8       2.5   0.2  -0.55   16.85    0
    XMT2    pfet_01v8       2.5   0.2   0.55   16.85    0
    XMHP    pfet_01v8       1     0.2  -3.6    21.0     0
    DUMPL   pfet_01v8       1     0.15 -1.5    21.0     0
    XMSPP   pfet_01v8       1     0.15 -0.5    21.0     0
    XMSPN   pfet_01v8       1     0.15  0.5    21.0     0
    DUMPR   pfet_01v8       1     0.15  1.5    21.0     0
    XMCP    pfet_01v8       2     0.2   3.6    20.5     0
    XMHN    nfet_01v8       1.5   0.15 -3.6    24.825   1
    DUMNL   nfet_01v8       3     0.15 -1.5    25.575   1
    XMSNP   nfet_01v8       3     0.15 -0.5    25.575   1
    XMSNN   nfet_01v8       3     0.15  0.5    25.575   1
    DUMNR   nfet_01v8       3     0.15  1.5    25.575   1
    XMCN    nfet_01v8       1     0.15  3.6    24.575   1
} {
    device $name $kind $w $l $x $yd $flip
}

foreach name {DUMYL DUMYR DUMXL DUMXR DUMIL DUMIR DUMPL DUMPR DUMNL DUMNR} {
    tie $name
}

# =============================================================================
# Supplies
# =============================================================================

# wells
rect nwell -5  0.0   5  2.6
rect nwell -5  8.3   5 22.0

# rails with taps
rail n  0.385 -5 5
rail p  5.19  -5 5
rail n 18.99  -5 5
rail p 27.64  -5 5

# rail straps, VDDS on the left edge and VSS on the right edge
vw metal2 -4.75  0.385 18.99 0.3
via1 -4.75  0.385
via1 -4.75 18.99
vw metal2  4.75  5.19  27.64 0.3
via1  4.75  5.19
via1  4.75 27.64

# source and dummy strips down or up to their rails
foreach {name side y} {
    XMQP1  1  0.385   XMQBP1 -1  0.385
    XMQN2  1  5.19    XMQN1   1  5.19    XMQBN1 -1  5.19    XMQBN2 -1  5.19
    XMRDA  1  5.19    XMRA   -1  5.19    XMYA   -1  5.19    XMYB    1  5.19
    XMRB   1  5.19    XMRDB  -1  5.19
    DUMYL -1  5.19    DUMYL   1  5.19    DUMYR  -1  5.19    DUMYR   1  5.19
    DUMIL -1 18.99    DUMIL   1 18.99    DUMIR  -1 18.99    DUMIR   1 18.99
    XMHP  -1 18.99    XMCP    1 18.99
    DUMPL -1 18.99    DUMPL   1 18.99    DUMPR  -1 18.99    DUMPR   1 18.99
    XMHN  -1 27.64    XMCN    1 27.64
    DUMNL -1 27.64    DUMNL   1 27.64    DUMNR  -1 27.64    DUMNR   1 27.64
} {
    lassign $device($name) kind w l x yd
    set end [expr {$y < $yd ? $yd - $w / 2.0 : $yd + $w / 2.0}]
    vw metal1 [strip_x $name $side] $end $y 0.23
}

# tail sources reach the rail over their own gate contacts
foreach x {-0.795 0.795} {
    via1 $x 16.85
    vw metal2 $x 16.85 18.99
    via1 $x 18.99
}

# cross-pair dummies tie to the input-pair dummies
foreach s {-1 1} {
    vw metal1 [expr {$s * 1.945}] 10.7  11.6 0.23
    hw metal1 11.5 [expr {$s * 1.83}] [expr {$s * 3.715}] 0.2
    vw metal1 [expr {$s * 3.6}]   11.4 12.6 0.23
}

# =============================================================================
# Sampling switches, HOLD and CLK inverters
# =============================================================================

# control lines
hw metal1 22.325 -5     5     0.25
hw metal1 22.825 -5     5     0.25
hw metal1 23.325 -3.38  0.5   0.25

# HOLD to the p switches and the HOLD inverter
foreach name {XMHP XMSPP XMSPN} { gate_stub $name 22.325 }
rect metal1 -3.95 23.685 -3.6 23.915
via1 -3.95 23.75
vw metal2 -3.95 23.75 22.325
via1 -3.95 22.325
rect metal1 -4.11 22.165 -3.6 22.485

# HOLDB to the n switches
foreach name {XMSNP XMSNN} { gate_stub $name 23.325 }
via1 -3.38 24.8
via1 -3.38 23.325
via1 -3.38 21.0
vw metal2 -3.38 24.8 21.0

# CLK to the clock inverter
gate_stub XMCN 22.825
rect metal1 3.6 21.71 4.11 22.03
via1 3.95 21.87
vw metal2 3.95 21.87 22.825
via1 3.95 22.825
rect metal1 3.6 22.665 4.11 22.985

# INP and INN down to both switches
foreach s {-1 1} {
    set x [expr {$s * 0.28}]
    vw metal2 $x 21.3 28.1
    via1 $x 26.0
    via1 $x 21.3
}

# HP and HN from the switches, out to the sides and down to the input pair
foreach s {-1 1} {
    set x [expr {$s * 0.72}]
    via1 $x 25.0
    via1 $x 20.7
    vw metal2 $x 25.0 20.0
    hw metal2 20.0 [expr {$s * 0.65}] [expr {$s * 2.82}]
}
vw metal2 -2.75 20.0 12.6
via2 -2.75 12.6
vw metal2  2.75 20.0 11.9
via2  2.75 11.9

# =============================================================================
# Tail and input pair
# =============================================================================

# CLKB from the clock inverter, split to both sides at the tail gates.
# The two drops run 1.45 um clear of the HP and HN drops so that the clock
# edge couples equally, and weakly, into both held inputs.
via1 3.38 24.5
via1 3.38 20.5
vw metal2 3.38 24.5 20.0
hw metal2 20.0 3.31 4.27
hw metal3 18.42 -4.2 4.2 0.34
hw metal1 18.42 -0.55 0.55 0.23
stack 0 18.42
foreach s {-1 1} {
    set outer [expr {$s * 4.2}]
    set inner [expr {$s * 3.38}]
    via2 $outer 18.42
    vw metal2 $outer [expr {$s > 0 ? 20.0 : 18.42}] 11.2
    hw metal2 11.2 [expr {$s * 4.27}] [expr {$s * 3.31}]
    vw metal2 $inner 11.2 7.1
    via1 $inner 7.1
}

# TAIL bar
hw metal1 15.2 -2.67 2.67 0.23
foreach x {-0.305 0.305} { vw metal1 $x 15.6 15.2 0.23 }
foreach x {-2.555 -1.115 1.115 2.555} { vw metal1 $x 14.92 15.2 0.23 }

# gate lines of equal length, ABBA
hw metal3 12.6 -2.75  2.16 0.34
hw metal3 11.9 -2.16  2.75 0.34
foreach x {-2.16 2.16} { stack $x 12.6 }
foreach x {-0.72 0.72} {
    via1 $x 12.6
    vw metal2 $x 12.6 11.9
    via2 $x 11.9
}

# HP drops padded to the length of the HN drops
foreach x {-2.75 -2.16 2.16} { vw metal2 $x 12.6 11.9 }

# drain lines DA and DB
hw metal3 10.65 -4.045 1.765 0.34
hw metal3 9.8  -1.765 4.045 0.34
foreach x {-1.765 1.765} {
    via1 $x 13.7
    vw metal2 $x 13.7 10.65
    via2 $x 10.65
}
foreach x {-0.325 0.325} {
    via1 $x 13.7
    vw metal2 $x 13.7 9.8
    via2 $x 9.8
}
via1 -0.795 10.35
vw metal2 -0.795 10.35 10.65
via2 -0.795 10.65
stack 0.795 9.8
hw metal2 9.8 0.325 0.795 0.37

# =============================================================================
# Cross-coupled pair and reset
# =============================================================================

# gate links, each with a tab for the crossing line
foreach s {-1 1} {
    vw metal1 [expr {$s * 0.575}] 7.005 8.48 0.29
}
hw metal1 7.75  0.575  1.025 0.32
hw metal1 8.45 -0.575 -1.025 0.32
stack  1.025 7.75
stack -1.025 8.45

# OA and OB
foreach s {-1 1} {
    set x [expr {$s * 0.32}]
    vw metal2 $x 3.1 9.3
    via1 $x 9.3
    via1 $x 6.23
}
hw metal3 7.75 -2.605  1.025 0.34
hw metal3 8.45 -1.025  2.605 0.34
via2 -0.32 7.75
via2  0.32 8.45

# reset drains
foreach {x y} {-2.605 7.75  2.605 8.45  -4.045 10.65  4.045 9.8} {
    via1 $x 6.48
    vw metal2 $x 6.48 $y
    via2 $x $y
}

# reset gate bars, fed by the CLKB drops
foreach s {-1 1} {
    hw metal1 7.005 [expr {$s * 3.825}] [expr {$s * 2.825}] 0.23
}

# =============================================================================
# SR output latch
# =============================================================================

# gate links
foreach x {-1.65 -0.6 0.6 1.65} { vw metal1 $x 2.24 3.95 0.29 }

# OA and OB tabs
hw metal1 3.1 -0.6 -0.32 0.32
hw metal1 3.1  0.6  0.32 0.32
via1 -0.32 3.1
via1  0.32 3.1

# series p nodes
hw metal1 1.035 -1.405 -0.845 0.23
hw metal1 1.035  1.405  0.845 0.23

# Q and QB down to the bottom edge
foreach s {-1 1} {
    set x [expr {$s * 1.88}]
    vw metal2 $x 0 4.435
    via1 $x 1.42
    via1 $x 4.435
    via1 [expr {$s * 0.82}] 4.435
    hw metal2 4.435 $x [expr {$s * 0.82}]
    via2 $x [expr {$s > 0 ? 3.45 : 2.75}]
}

# crossing lines
hw metal1 2.75  1.65  1.2 0.32
hw metal1 3.45 -1.65 -1.2 0.32
stack  1.2 2.75
stack -1.2 3.45
hw metal3 2.75 -1.88  1.2 0.34
hw metal3 3.45 -1.2   1.88 0.34

# =============================================================================
# Ports
# =============================================================================

proc pin {name layer x1 y1 x2 y2 face} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $face $layer
    port make
}

pin VDDS metal1 -5     18.75 -4.5  19.23 w
pin VSS  metal1 -5      4.95 -4.5   5.43 w
pin HOLD metal1 -5     22.2  -4.5  22.45 w
pin CLK  metal1 -5     22.7  -4.5  22.95 w
pin INP  metal2 -0.35  27.9  -0.21 28.1  n
pin INN  metal2  0.21  27.9   0.35 28.1  n
pin Q    metal2 -1.95   0    -1.81  0.2  s
pin QB   metal2  1.81   0     1.95  0.2  s

select top cell
gds write wolra_sa.gds
quit -noprompt
