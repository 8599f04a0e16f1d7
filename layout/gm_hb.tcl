# ==============================================================================
# gm_hb.tcl   second-band coupling, bias and transconductor
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.
# The input path's procedures are in lna_in.tcl.

# ------------------------------------------------------------------------------
# Leaf: gm_hb
# ------------------------------------------------------------------------------
# Cc is a 3 x 2 array on the left, so that the cell has lna_in's height, and
# the input path follows it with two band inverters. The P source bus runs
# out past the ring to a strap up to the VDD rail. X1 leaves through the
# transconductor's channel to the right edge.

proc draw_gm_hb {} {
    load gm_hb -force
    edit

    set netlist [file join $::here .. netlist gm_hb.sp]
    set edge   2.5
    set rail   2.0
    set base   5.0
    set clear  2.0
    set track  0.3
    set strap  4.0

    lassign [coupling_array pins RFIN_HB $netlist $edge $base 3 2] xa ya
    set height [expr {$ya + $clear + $rail}]
    set tc [input_path pins $netlist {{xnba xpba} {xnbb xpbb}} $xa $edge $rail $base]
    set mp1 [dict get $tc mp]
    set yx1 [dict get $tc yx1]

    # P source strap, clear of the well's edge
    lassign [dict get $mp1 S] sx1 sx2 sy1 sy2
    set strap1 [expr {[lindex [dict get $tc well] 2] + 0.6}]
    set strap2 [expr {$strap1 + $strap}]
    set width [expr {max($strap2, [dict get $tc ftr xr]) + 2.6}]
    set xend [expr {$width - 2.3}]
    set sy [expr {($sy1 + $sy2) / 2.0}]
    rect metal2 $sx2 $sy1 $strap2 $sy2
    for {set x [expr {$strap1 + 0.3}]} {$x < $strap2 - 0.2} {set x [expr {$x + 0.8}]} {
        stack $x $sy metal2 metal3
    }
    rect metal3 $strap1 [expr {$sy - 0.3}] $strap2 $height

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # X1 out through the channel
    set xd [dict get $tc xd]
    stack $xd $yx1 metal2 metal3
    wire metal2 $track $xd $yx1 $xend $yx1
    stack $xend $yx1 metal2 metal3
    terminal pins X1 metal3 [expr {$xend - 0.21}] [expr {$yx1 - 0.5}] $width [expr {$yx1 + 0.5}]
    rails pins $width $height $rail
    return $pins
}
