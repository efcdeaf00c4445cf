# =============================================================================
# wolra_strobe.tcl  BLR crossing detector, HOLD driver and STB chain
# =============================================================================
# x runs from the BLR edge (x = 0) to the output edge; p devices sit above
# the gate channel with their contacts down, n devices below with contacts up.

load wolra_strobe -force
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

proc strip_x {name side} {
    global device
    lassign $device($name) kind w l x
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

proc pin {name layer x1 y1 x2 y2 face} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name $face $layer
    port make
}

# =============================================================================
# Devices
# =============================================================================
# n gate contacts at y = 5.2, p gate contacts at y = 7.0

# name    kind            w     l     x       yd      flip
foreach {name kind w l x yd flip} {
    XMAP   pfet_01v8       1     0.2   0.9     7.82    1
    XMAN   nfet_01v8       0.5   0.15  0.9     4.675   0
    XM1A   pfet_01v8       8     0.2   2.0    11.32    1
    XM1E   nfet_01v8       0.42  0.15  2.0     4.715   0
    XM1B   pfet_01v8_lvt   4     0.35  3.15    9.32    1
    XM1C   nfet_01v8_lvt   1     0.15  3.15    4.425   0
    XM1D   nfet_01v8       2     0.15  4.15    3.925   0
    XM2P   pfet_01v8       1     0.2   5.25    7.82    1
    XM2N   nfet_01v8_lvt   4     0.15  5.25    2.925   0
    XM3N   nfet_01v8       2     0.15  7.355   3.925   0
    XMRP   pfet_01v8       1     0.2  10.4     7.82    1
    XMRN   nfet_01v8       1.5   0.15 10.4     4.175   0
    XMRL1  nfet_01v8       3     0.15 11.4     3.425   0
    XMRL2  nfet_01v8       3     0.15 12.4     3.425   0
    XM4P   pfet_01v8       1     0.2  13.4     7.82    1
    XM4N   nfet_01v8       0.5   0.15 13.4     4.675   0
    XM8P   pfet_01v8       3     0.2  14.5     8.82    1
    XM8N   nfet_01v8       1.5   0.15 14.5     4.175   0
    XM5P   pfet_01v8       8     0.2  15.6    11.32    1
    XM5N   nfet_01v8       3     0.15 15.6     3.425   0
    XM6P   pfet_01v8       0.5   1    17.1     7.57    1
    XM6N   nfet_01v8       0.5   1    17.1     4.675   0
    XM7P   pfet_01v8       1     0.2  18.6     7.82    1
    XM7N   nfet_01v8       0.5   0.15 18.6     4.675   0
} {
    device $name $kind $w $l $x $yd $flip
}

# HOLD driver, six fingers of 5 um; the generator alternates the gate
# contacts between the two ends, so both ends get a bar
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XM3P w 5 l 0.2 nf 6 guard 0 topc 1 botc 1
set driver [instance list celldef XM3P]
select cell XM3P
delete
getcell $driver 0 child 0 0 parent [um 7.6] [um 9.82]
identify XM3P

# =============================================================================
# Supplies
# =============================================================================

set width 19.4

rect nwell 0 6.8 $width 16.3
rail p  0.385 0 $width
rail n 15.86  0 $width

# p sources up, n sources down
foreach {name side} {
    XMAP -1  XM1A -1  XM2P -1  XMRP -1  XM4P -1  XM8P -1  XM5P -1  XM6P -1  XM7P -1
    XMAN -1  XM1E -1  XM1D  1  XM2N -1  XM3N -1  XMRN -1  XM4N -1  XM8N -1  XM5N -1
    XM6N -1  XM7N -1  XMRL1 -1  XMRL1 1  XMRL2 -1  XMRL2 1
} {
    lassign $device($name) kind w l x yd
    if {[string index $kind 0] eq "p"} {
        vw metal1 [strip_x $name $side] [expr {$yd + $w / 2.0}] 15.86 0.23
    } else {
        vw metal1 [strip_x $name $side] [expr {$yd - $w / 2.0}] 0.385 0.23
    }
}

# =============================================================================
# Gate links
# =============================================================================

foreach x {0.9 2.0 3.15 5.25 10.4 13.4 14.5 15.6 17.1 18.6} {
    vw metal1 $x 5.2 7.0 0.29
}
vw metal1 7.355 5.2 7.0 0.29

# tabs carrying the via of the driving net clear of the drain drop
#        y      link    via
foreach {y      link    tab} {
         5.75   2.0     1.65
         5.75   3.15    3.5
         6.4    5.25    4.85
         6.4   10.4    10.0
         5.75  14.5    14.1
         5.75  15.6    15.2
         5.75  17.1    16.7
         5.75  18.6    18.2
} {
    hw metal1 $y $link $tab 0.32
    via1 $tab $y
}

# =============================================================================
# Arming and first stage
# =============================================================================

# ARM in from the left edge, ARMB over to XM1A and XM1E
hw metal1 6.1 0 0.9 0.25
via1 1.13 7.82
via1 1.13 4.675
vw metal2 1.13 7.82 4.675
hw metal2 5.75 1.13 1.65

# BLR in from the left edge on metal3, straight to the first-stage gates
hw metal3 5.75 0 3.5 0.34
via2 3.5 5.75

# series nodes S1P and S1N
hw metal1 11.205 2.245 2.83 0.23
hw metal1 4.04   3.37  3.93 0.23

# DET from the three drains to the second stage
hw metal2 6.4 2.15 4.85
foreach {x y} {2.22 4.715  2.93 4.425  3.47 7.82} {
    via1 $x $y
    vw metal2 $x 6.4 $y
}

# FIREB to XM1D, XM3N and the driver fingers
via1 5.48 7.82
via1 5.48 4.425
vw metal2 5.48 7.82 4.425
hw metal2 5.75 4.08 6.445
via1 4.15 5.3
vw metal2 4.15 5.3 5.75
via1 6.375 7.0
vw metal2 6.375 5.75 7.0

# =============================================================================
# HOLD driver
# =============================================================================

# gate bars joined round the right end of the fingers
hw metal1 7.0   6.375 9.52 0.23
hw metal1 12.64 6.865 9.52 0.23
vw metal1 9.52  7.0   12.64 0.23

# VDDS strips to the rail over the top gate bar
hw metal2 11.5 6.13 9.07 0.32
foreach x {6.13 7.11 8.09 9.07} { via1 $x 11.5 }
foreach x {6.13 9.07} {
    vw metal2 $x 11.5 15.86
    via1 $x 15.86
}

# HOLD bar, down to XM3N and over to the HOLD inverter
hw metal2 8.2 6.46 8.74 0.5
foreach x {6.62 7.6 8.58} { via1 $x 8.2 }
via1 7.59 4.425
vw metal2 7.59 8.2 4.425 0.3
hw metal2 6.4 7.59 10.0 0.3

# HOLD out to the right edge on wide metal3
via2 8.58 8.2
hw metal3 8.2 8.58 $width 0.5

# =============================================================================
# HOLD inverter and STB chain
# =============================================================================

# HOLDBR to the load devices and XM4
hw metal1 5.2 11.4 13.4 0.23
vw metal1 11.4 5.2 5.75 0.29
via1 11.4 5.75
hw metal2 5.75 10.63 11.4

# drain drops and the line to the next gate
#        x        p y    n y     next
foreach {x        py     ny      next} {
         10.63    7.82   4.425   {}
         13.63    7.82   4.675   14.1
         14.73    7.82   4.425   15.2
         15.83    7.82   4.425   16.7
         17.745   7.57   4.675   18.2
         18.83    7.82   4.675   {}
} {
    via1 $x $py
    via1 $x $ny
    vw metal2 $x $py $ny
    if {$next ne ""} { hw metal2 5.75 $x $next }
}

# STB and VALID down to the bottom edge
vw metal2 15.83 4.425 0
vw metal2 18.83 4.675 0

# =============================================================================
# Ports
# =============================================================================

pin VDDS  metal1  0      15.62  0.5   16.1  w
pin VSS   metal1  0       0.145 0.5    0.625 w
pin BLR   metal3  0       5.58  0.3    5.92  w
pin ARM   metal1  0       5.975 0.3    6.225 w
pin HOLD  metal3 19.1     7.95 19.4    8.45  e
pin STB   metal2 15.76    0    15.9    0.2   s
pin VALID metal2 18.76    0    18.9    0.2   s

select top cell
gds write wolra_strobe.gds
quit -noprompt
