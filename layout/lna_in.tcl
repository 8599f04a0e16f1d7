# ==============================================================================
# lna_in.tcl   first-band input stage, drawn by draw_lna_in
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

# ------------------------------------------------------------------------------
# Leaf: lna_in
# ------------------------------------------------------------------------------
# Cc is a 2 x 2 array of MIM units on the left. The generator joins the units
# of a column only, so the bottom plates are bridged on metal3 and the top
# plates on metal5, clear of the bottom-plate strips on metal4. The inverters
# sit low on the right, Rb above the transconductor, R_f beyond the load. G is
# taken off the array's right edge at two points, next to the gate and next to
# Rb. X1 rises to Rb between the two P devices, clear of the transconductor's
# gate bars.

proc draw_lna_in {} {
    load lna_in -force
    edit

    set edge   2.5
    set rail   2.0
    set clear  2.0
    set unit   22.3
    set track  0.3
    set ybase  0.5

    # Cc array, lower left of the bottom plates at (edge, rail + clear)
    set ux [expr {$unit + 1.86}]
    set uy [expr {$unit + 0.4}]
    set px [expr {$ux + 1.2}]
    set py [expr {$uy + 1.2}]
    set cx0 $edge
    set cy0 [expr {$rail + $clear}]
    device sky130_fd_pr__cap_mim_m3_1 xcc 0 0 w $unit l $unit nx 2 ny 2
    select cell xcc
    move to [grid $cx0] [grid [expr {$cy0 - 0.6}]]
    set ccx2 [expr {$cx0 + $px + $ux}]
    set ccy2 [expr {$cy0 + $py + $uy}]
    set height [expr {$ccy2 + $clear + $rail}]

    # bottom plates across the column gap
    foreach row {0 1} {
        set y1 [expr {$cy0 + $row * $py}]
        rect metal3 [expr {$cx0 + $ux - 0.1}] $y1 [expr {$cx0 + $px + 0.1}] [expr {$y1 + $uy}]
    }

    # top plates across the column gap, with the via4 in the row gap because
    # Magic refuses it over the MIM contacts of the generated cell
    set ym [expr {$cy0 + $uy + 0.6}]
    set xa [expr {$cx0 + $unit - 0.8}]
    set xb [expr {$cx0 + $px + 1.5}]
    foreach xx [list $xa $xb] {
        rect metal4 [expr {$xx - 0.64}] [expr {$cy0 + $unit}] [expr {$xx + 0.64}] [expr {$cy0 + $py + 0.5}]
        stack $xx $ym metal4 metal5
    }
    wire metal5 1.6 $xa $ym $xb $ym

    # inverters
    set x1 [expr {$ccx2 + 1.0}]
    set pbase 6.8
    set mn1 [mos nfet_01v8_lvt xmn1 $x1 $ybase 2 0.35 18 {S D}]
    set mp1 [mos pfet_01v8_lvt xmp1 $x1 $pbase 4 0.35 18 {D S}]
    set x2 [expr {[dict get $mn1 xr] + 1.2}]
    set mn2 [mos nfet_01v8_lvt xmn2 $x2 $ybase 2 0.35 9 {S D}]
    set mp2 [mos pfet_01v8_lvt xmp2 $x2 $pbase 4 0.35 9 {D S}]
    rect nwell [dict get $mp1 xr] [expr {[dict get $mp1 yb] - 0.265}] [dict get $mp2 xl] [expr {[dict get $mp1 yt] + 0.265}]

    # R_f beyond the load
    set rf [feedback_resistor xrf [expr {[dict get $mn2 xr] + 1.2}] $ybase 277]
    set width [expr {[dict get $rf xr] + 0.6 + 2.6}]

    # Rb over the transconductor, both ends at its bottom. Its segment length
    # is set so that Magic extracts l = 47.87 for the 16 bent segments.
    set rbx $x1
    set rby [expr {[dict get $mp1 yt] + 0.9}]
    device sky130_fd_pr__res_high_po_0p35 xrb $rbx $rby l 3.13 nx 16 snake 1
    set rbg [expr {$rbx + 0.74}]
    set rbo [expr {$rbx + 0.74 + 15 * 0.83}]
    set rbh [expr {$rby + 1.645}]

    # channel tracks
    set yx1 [expr {([dict get $mn1 yt] + [dict get $mp1 yb]) / 2.0}]
    set xend [expr {$width - 2.3}]

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # sources to the rails, P buses joined and strapped up over the load
    foreach d [list $mn1 $mn2] {
        lassign [dict get $d S] sx1 sx2
        for {set x [expr {$sx1 + 0.3}]} {$x < $sx2 - 0.2} {set x [expr {$x + 0.8}]} {
            stack $x 1.6 metal2 metal3
        }
    }
    lassign [dict get $mp1 S] sx1 sx2 sy1 sy2
    rect metal2 $sx2 $sy1 [lindex [dict get $mp2 S] 0] $sy2
    lassign [dict get $mp2 S] sx1 sx2 sy1 sy2
    set strap1 [expr {$sx1 + 0.9}]
    set strap2 [expr {$sx2 - 0.9}]
    set sy [expr {($sy1 + $sy2) / 2.0}]
    for {set x [expr {$strap1 + 0.3}]} {$x < $strap2 - 0.2} {set x [expr {$x + 0.8}]} {
        stack $x $sy metal2 metal3
    }
    rect metal3 $strap1 [expr {$sy - 0.3}] $strap2 $height

    # rings to VSS
    stack [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] metal1 metal3
    wire metal3 0.4 [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] [dict get $rf xl] [expr {$rail / 2.0}]

    # gate links on metal1 and drain links on metal3 across the channel
    lassign [inverter $mn1 $mp1] xg1 xd1
    lassign [inverter $mn2 $mp2] xg2 xd2 yd2

    # G, off the array's right edge to the gate and to Rb
    set yg $yx1
    wire metal3 0.4 [expr {$ccx2 - 0.3}] $yg $xg1 $yg
    stack $xg1 $yg metal1 metal3
    stack $rbg $rbh li metal3
    wire metal3 0.4 [expr {$ccx2 - 0.3}] $rbh $rbg $rbh
    probe pins G metal3 [expr {$ccx2 + 0.2}] [expr {$yg - 0.1}] [expr {$ccx2 + 0.4}] [expr {$yg + 0.1}]

    # X1, transconductor drain to the load gate, R_f top, Rb and out
    stack $xd1 $yx1 metal2 metal3
    wire metal2 $track $xd1 $yx1 $xend $yx1
    stack $xg2 $yx1 metal1 metal2
    lassign [dict get $rf T] tx1 tx2 ty1 ty2
    set xr [expr {$tx1 + 0.8}]
    stack $xr [expr {$ty1 + 0.4}] metal1 metal2
    wire metal2 $track $xr $yx1 $xr [expr {$ty1 + 0.4}]
    stack $rbo $yx1 metal2 metal3
    stack $rbo $rbh li metal3
    wire metal3 0.4 $rbo $yx1 $rbo $rbh

    # O1, load drain to R_f bottom at the height of the N drain bus
    set xo [expr {[lindex [dict get $rf B] 1] - 0.8}]
    stack $xo $yd2 metal1 metal3
    wire metal3 $track $xd2 $yd2 $xo $yd2
    probe pins O1 metal3 [expr {$xd2 + 1.0}] [expr {$yd2 - 0.1}] [expr {$xd2 + 1.2}] [expr {$yd2 + 0.1}]

    # ports
    set yin [expr {$cy0 + $uy / 2.0}]
    rect metal4 0 [expr {$yin - 0.5}] [expr {$cx0 + 1.5}] [expr {$yin + 0.5}]
    terminal pins RFIN metal4 0 [expr {$yin - 0.5}] $edge [expr {$yin + 0.5}]
    stack $xend $yx1 metal2 metal3
    terminal pins X1 metal3 [expr {$xend - 0.21}] [expr {$yx1 - 0.5}] $width [expr {$yx1 + 0.5}]
    rails pins $width $height $rail
    return $pins
}
