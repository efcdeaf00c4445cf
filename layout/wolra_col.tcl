# =============================================================================
# wolra_col.tcl  fuse column, eight poly links on one bitline
# =============================================================================

source [file join [file dirname [info script]] track_lib.tcl]

load wolra_col -force
drc off

track 0 fuse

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
