# =============================================================================
# wolra_refcol.tcl  reference column, three tracks joined into BLR
# =============================================================================

source [file join [file dirname [info script]] track_lib.tcl]

load wolra_refcol -force
drc off

for {set copy 0} {$copy < 3} {incr copy} {
    track [expr {$copy * $PITCH}] ref $copy
}

# bitlines strapped at the foot
rect metal2 0.55 0.1 [expr {2 * $PITCH + 0.95}] 0.5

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
    pin SL$k metal1 0 $ylo 0.5 $yhi
}
pin BLR metal2 0.55 0 0.95 0.5

property FIXED_BBOX [list 0 0 [expr {round(3 * $PITCH * 100)}] [expr {round(($Y0 + 9 * $ROW) * 100)}]]
select top cell
gds write wolra_refcol.gds
quit -noprompt
