# =============================================================================
# wolra_col.tcl  fuse column, eight poly links on one bitline
# =============================================================================

source [file join [file dirname [info script]] track_lib.tcl]

load wolra_col -force
drc off

track 0 fuse

# -----------------------------------------------------------------------------
# Bitline load
# -----------------------------------------------------------------------------
# Dummy-tap wiring to match the latch's input tap. A metal3 plate on BL lies
# over a metal2 VSS shield, which keeps clear of the select sources and fuse
# heads so that only the word lines pass under it.

# plate length, trimmed on the ratio bench
set LOAD_TOP 55.4

# VSS shield, joined to the tap jumper at x = 1.6
foreach {x1 y1 x2 y2} [list \
    1.600  18.70  4.900  20.85      \
    1.175  20.60  1.900  $LOAD_TOP  \
    4.000  18.70  4.900  $LOAD_TOP  ] {
    rect metal2 $x1 $y1 $x2 $y2
}

# BL plate, dropped onto BL at the foot
set top [expr {$LOAD_TOP - 0.15}]
foreach {x1 y1 x2 y2} [list \
    0.580  18.85  4.750  20.70  \
    1.325  20.70  1.750  $top   \
    4.150  20.70  4.750  $top   ] {
    rect metal3 $x1 $y1 $x2 $y2
}
rect via2 0.645 20.125 0.925 20.405

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
foreach {name ylo yhi} $LINES {
    pin $name metal1 0 $ylo 0.5 $yhi
}
for {set k 0} {$k < 8} {incr k} {
    lassign [wl_y $k] ylo yhi
    pin WL$k metal1 0 $ylo 0.5 $yhi
    lassign [head_y $k] ylo yhi
    pin FL$k metal1 3.3 $ylo 3.9 $yhi
}
pin BL metal2 0.55 0 0.95 0.4

property FIXED_BBOX [list 0 0 [expr {round($PITCH * 100)}] [expr {round(($Y0 + 8 * $ROW) * 100)}]]
select top cell
gds write wolra_col.gds
quit -noprompt
