# ==============================================================
# wolra_wldrv.tcl
# Starved break-before-make word-line driver layout
# ==============================================================

drc off
load wolra_wldrv -force
set width 25.5

# ==============================================================
# Drawing helpers
# ==============================================================

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places the device origin (not its bounding box) at x y.
proc device {name model x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name guard 0 full_metal 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

proc column {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc track {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] \
                [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] \
                [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] \
                [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via    [expr {$x - 0.13}] [expr {$y - 0.13}] \
                [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# ==============================================================
# Devices
# ==============================================================

# nfet diffusions start at y 0.9, pfet diffusions end at y 8.8
set nfet {sky130_fd_pr__nfet_01v8 topc 1 botc 0}
set pfet {sky130_fd_pr__pfet_01v8 topc 0 botc 1}

foreach {name kind x y w l nf} {
    XMN1  nfet  1.0   1.265  0.42  0.15  1
    XMN2  nfet  2.15  1.265  0.42  0.15  1
    XMN3  nfet  3.3   1.265  0.42  0.15  1
    XMN4  nfet  4.45  1.265  0.42  0.15  1
    XMN7  nfet  8.45  1.265  0.42  6     1
    XMN6  nfet  12.45 1.265  0.42  0.15  1
    XMN11 nfet  13.5  1.265  0.42  0.15  1
    XMN12 nfet  14.55 2.055  2     0.15  1
    XMN13 nfet  15.6  1.265  0.42  0.15  1
    XMN8  nfet  16.65 1.265  0.42  0.15  1
    XMN9  nfet  17.7  1.265  0.42  0.15  1
    XMN10 nfet  19.7  2.355  2.6   2     1
    XMN5  nfet  21.7  1.265  0.42  0.15  1
    XMP1  pfet  1.0   8.41   0.42  0.25  1
    XMP2  pfet  2.15  8.41   0.42  0.25  1
    XMP3  pfet  3.3   8.2    0.84  0.25  1
    XMP4  pfet  4.45  8.41   0.42  0.25  1
    XMP13 pfet  5.6   8.41   0.42  0.25  1
    XMP10 pfet  6.75  8.41   0.42  0.25  1
    XMP11 pfet  9.3   8.41   0.42  3     1
    XMP12 pfet  12.7  7.62   2     2     1
    XMP7  pfet  14.75 8.41   0.42  0.25  1
    XMP6  pfet  15.9  8.41   0.42  0.25  1
    XMP14 pfet  17.6  7.8    2     0.25  3
    XMP15 pfet  20.2  7.57   2.1   2     1
    XMP8  pfet  22.25 8.41   0.42  0.25  1
    XMP9  pfet  23.4  8.41   0.42  0.25  1
    XMP5  pfet  24.55 8.41   0.42  0.25  1
} {
    set model [lindex [set $kind] 0]
    device $name $model $x $y w $w l $l nf $nf {*}[lrange [set $kind] 1 end]
}

# ==============================================================
# Rails, taps and well
# ==============================================================

rect nwell     0    5.0   $width 10.0

# substrate tap under VSS
rect psd       0.18 0.14  [expr {$width - 0.18}] 0.58
rect psc       0.3  0.275 [expr {$width - 0.3}]  0.445
rect locali    0.2  0.22  [expr {$width - 0.2}]  0.5
rect mcon      0.3  0.275 [expr {$width - 0.3}]  0.445
rect metal1    0    0     $width 0.48

# n-well tap under VDDD
rect nsd       0.18 9.42  [expr {$width - 0.18}] 9.82
rect nsc       0.3  9.555 [expr {$width - 0.3}]  9.725
rect locali    0.2  9.5   [expr {$width - 0.2}]  9.78
rect mcon      0.3  9.555 [expr {$width - 0.3}]  9.725
rect metal1    0    9.52  $width 10.0

# source straps to VSS
foreach {x1 x2} {
    2.285  2.455    2.995  3.165    4.145  4.315    5.22   5.39
    13.195 13.365   14.245 14.415   15.735 15.905   16.345 16.515
    21.395 21.565
} {
    rect locali $x1 0.3 $x2 1.0
}

# source straps to VDDD
foreach {x1 x2} {
    1.185  1.355    1.795  1.965    2.945  3.115    4.095  4.265
    5.245  5.415    6.395  6.565    14.395 14.565   16.085 16.255
    16.705 16.875   21.26  21.43    21.895 22.065   23.585 23.755
    24.195 24.365
} {
    rect locali $x1 8.7 $x2 9.7
}

# XMP14 sources on metal1, since gate contacts box in the inner strip
foreach {x1 y1 x2 y2} {
    16.705 6.9   16.875 8.7
    17.785 7.06  17.955 8.7
} {
    rect mcon   $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] 9.6
}

# ==============================================================
# Local diffusion joins
# ==============================================================

# series and shared drains
foreach {net x1 y1 x2 y2} {
    N1     1.135  0.88  2.015  1.34
    NF     11.51  0.88  12.315 1.34
    NQ1    16.785 0.88  17.565 1.34
    NQ2    17.835 0.88  18.64  1.34
    NP     6.935  8.36  7.74   8.82
    GN     10.86  8.36  11.64  8.82
    GPF    14.935 8.36  15.715 8.82
    GPQ    22.435 8.36  23.215 8.82
} {
    rect locali $x1 $y1 $x2 $y2
}

# NP over the XMP11 and XMP12 gates
rect locali 6.935  8.36  7.105  9.16
rect locali 6.935  8.99  13.93  9.16
rect locali 13.76  8.8   13.93  9.16

# XMP14 gate fingers tied below the diffusion. At this length the
# generator alternates the finger contacts top and bottom.
rect poly   16.895 6.315 18.305 6.67

# ==============================================================
# Vertical li: drains and gates
# ==============================================================

# stubs from a drain strip to its column
foreach {net x1 y1 x2 y2} {
    X      0.495  0.88  0.865  1.34
    X      0.495  8.36  0.815  8.82
    X      2.335  8.36  2.655  8.82
    XB     3.435  0.88  3.805  1.34
    XB     3.485  7.94  3.805  8.82
    QB     4.585  0.88  4.955  1.34
    QB     4.635  8.36  4.955  8.82
    GN     5.785  8.36  6.105  8.82
    GN     11.36  6.78  11.64  8.82
    GPF    12.585 0.88  12.955 1.34
    GN     13.635 0.88  14.005 1.34
    WL     14.685 0.88  15.055 2.92
    WL     14.685 0.88  15.465 1.34
    WL     18.325 6.78  19.14  8.82
    ENB    21.835 0.88  22.205 1.34
} {
    rect locali $x1 $y1 $x2 $y2
}

# columns
foreach {net x y1 y2} {
    X      0.58   0.88  8.82
    IN     1.0    1.51  8.145
    EN     2.15   1.51  8.145
    X      2.57   2.915 8.82
    X      3.3    1.51  7.725
    XB     3.72   0.88  8.82
    QUIET  4.45   1.51  8.145
    QB     4.87   0.88  8.82
    EN     5.6    2.015 8.145
    GN     6.02   4.265 8.82
    XB     6.75   5.245 8.145
    QB     8.45   1.51  5.035
    QUIET  9.3    5.625 8.145
    GN     11.445 4.265 8.82
    XB     12.45  1.51  5.415
    GPF    12.87  0.88  6.175
    XB     13.5   1.51  5.415
    GN     13.92  0.88  4.435
    GN     14.47  3.09  4.435
    QB     14.75  4.865 8.145
    WL     14.97  0.88  4.435
    GPF    15.17  6.005 8.82
    ENB    15.6   1.51  2.585
    XB     15.9   5.245 8.145
    XB     16.65  1.51  5.415
    GPF    17.06  6.005 6.565
    QUIET  17.7   1.51  5.795
    WL     18.945 4.265 8.82
    GPQ    20.955 0.88  6.465
    EN     21.7   1.51  2.185
    ENB    22.12  0.88  2.585
    XB     22.25  5.245 8.145
    GPQ    22.67  4.865 8.82
    QUIET  23.4   5.625 8.145
    EN     24.55  2.015 8.145
    ENB    24.97  2.415 8.82
} {
    column $x $y1 $y2
}

# ==============================================================
# Metal1 tracks
# ==============================================================

# net: y x1 x2, then contacts along it
foreach {net y x1 x2 contacts} {
    IN     4.35  0      1.145  {1.0}
    X      3.0   0.435  3.445  {0.58 2.57 3.3}
    EN     2.1   2.005  24.695 {2.15 5.6 21.7 24.55}
    ENB    2.5   15.455 25.115 {15.6 22.12 24.97}
    GN     4.35  5.875  14.615 {6.02 11.445 13.92 14.47}
    QB     4.95  4.725  14.895 {4.87 8.45 14.75}
    GPQ    4.95  20.81  22.815 {20.955 22.67}
    XB     5.33  3.575  22.395 {3.72 6.75 12.45 13.5 15.9 16.65 22.25}
    QUIET  5.71  4.305  23.545 {4.45 9.3 17.7 23.4}
    GPF    6.09  12.725 17.205 {12.87 15.17 17.06}
} {
    track $y $x1 $x2
    foreach x $contacts { mcon $x $y }
}

# word line, wide for the row's load
rect metal1 14.81 4.05 $width 4.65
mcon 14.97  4.35
mcon 18.945 4.35

# XMP14 drains on metal1, joined below the inner source
foreach {x1 x2} {17.245 17.415  18.325 18.495} {
    rect mcon   $x1 6.9 $x2 8.7
    rect metal1 [expr {$x1 - 0.06}] 6.56 [expr {$x2 + 0.06}] 8.76
}
rect metal1 17.185 6.56 18.555 6.84

# word-line drops on metal2, to keep the li columns out of the output path
rect mcon   14.685 2.42  14.855 2.86
rect metal1 14.625 2.36  15.13  2.92
rect via    14.84  2.5   15.1   2.76
rect metal2 14.82  2.47  15.12  4.51
rect via    14.84  4.22  15.1   4.48
rect via    17.9   6.57  18.48  6.83
rect metal2 17.87  4.19  18.51  6.86
rect via    17.9   4.22  18.48  4.48

# ==============================================================
# Shared vertical lines
# ==============================================================

# metal2: net x
foreach {net x} {
    EN     2.9
    VBP    12.0
    VBN    19.4
    QUIET  23.0
} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 10.0
}

via 2.9  2.1
via 23.0 5.71

# bias gates, contact straight onto the gate pad
mcon 12.0 6.48
via  12.0 6.48
mcon 19.4 3.775
via  19.4 3.775

# ==============================================================
# Ports
# ==============================================================

pin VDDD  metal1 0      9.52  $width 10.0
pin VSS   metal1 0      0     $width 0.48
pin EN    metal2 2.75   0     3.05   10.0
pin IN    metal1 0      4.235 0.3    4.465
pin QUIET metal2 22.85  0     23.15  10.0
pin VBN   metal2 19.25  0     19.55  10.0
pin VBP   metal2 11.85  0     12.15  10.0
pin WL    metal1 [expr {$width - 0.3}] 4.05 $width 4.65

select top cell
gds write wolra_wldrv.gds
quit -noprompt
