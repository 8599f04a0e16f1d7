# ==============================================================================
# lna_inv.tcl   unit inverting stage, drawn by draw_lna_inv
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

# ------------------------------------------------------------------------------
# Leaf: lna_inv
# ------------------------------------------------------------------------------
# R_d stands at the left edge. C_bal, as an N and a P gate capacitor, and the
# transmission gate beside R_d take a column each, N near the VSS rail and P
# under the VDD rail. The two inverters stand side by side in the same
# orientation, N row on the VSS rail and P row under the VDD rail, and R_f
# follows them. XP and XN run as a pair of metal2
# tracks through the channel between the rows, from the unit stage's drain
# onwards over the same devices, and turn up to metal3 pins together.

proc draw_lna_inv {} {
    load lna_inv -force
    edit

    set edge   2.5
    set rail   2.0
    set height 18.4
    set track  0.3
    set ybase  0.5
    set pbase  [expr {$height - 6.0}]

    # R_d at the left edge, X1 at the top end and XP at the bottom end
    set rd [res xrd $edge 2.5 5.73 3.55]

    # C_bal as gate capacitance, N on the VSS rail and P under the VDD rail
    set xc [expr {[dict get $rd xr] + 1.6}]
    set lc 0.5
    set cn [mos nfet_01v8_lvt xcn $xc $ybase 4 $lc 4 {S D}]
    set cp [mos pfet_01v8_lvt xcp $xc $pbase 4 $lc 4 {S D}]

    # transmission gate, rings tied below, N raised so that no via of its
    # buses lands on the VSS rail
    set xt [expr {[dict get $cn xr] + 2.64}]
    set nfn 6
    set nfp 6
    set tn [mos nfet_01v8_lvt xtn $xt 2.2 2 0.35 $nfn {D S} 0]
    set tp [mos pfet_01v8_lvt xtp [expr {$xt + ($nfn - $nfp) * [pitch pfet_01v8_lvt 0.35 $nfp] / 2.0}] $pbase 4 0.35 $nfp {S D} 0]

    # inverters, same orientation
    set x1 [expr {[dict get $tn xr] + 2.4}]
    set mn1 [mos nfet_01v8_lvt xmn1 $x1 $ybase 2 0.35 7 {S D}]
    set mp1 [mos pfet_01v8_lvt xmp1 $x1 $pbase 4 0.35 7 {D S}]
    set x2 [expr {[dict get $mn1 xr] + 1.2}]
    set mn2 [mos nfet_01v8_lvt xmn2 $x2 $ybase 2 0.35 7 {S D}]
    set mp2 [mos pfet_01v8_lvt xmp2 $x2 $pbase 4 0.35 7 {D S}]
    rect nwell [dict get $mp1 xr] [expr {[dict get $mp1 yb] - 0.265}] [dict get $mp2 xl] [expr {[dict get $mp1 yt] + 0.265}]
    rect nwell [dict get $tp xr] [expr {[dict get $tp yb] - 0.265}] [dict get $mp1 xl] [expr {[dict get $tp yt] + 0.265}]

    # R_f, body under both tracks
    set rf [feedback_resistor xrf [expr {[dict get $mn2 xr] + 1.2}] 1.2 355]
    set width [expr {[dict get $rf xr] + 0.6 + 2.6}]

    # channel tracks
    set ymid [expr {([dict get $mn1 yt] + [dict get $mp1 yb]) / 2.0}]
    set yxp  [expr {$ymid - 1.0}]
    set yxn  [expr {$ymid + 1.0}]
    set xend [expr {$width - 2.3}]

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # sources and rings to the rails
    foreach d [list $mn1 $mn2 $mp1 $mp2 $cn] ry [list 1.6 1.6 [expr {$height - 1.6}] [expr {$height - 1.6}] 1.6] {
        lassign [dict get $d S] sx1 sx2
        for {set x [expr {$sx1 + 0.3}]} {$x < $sx2 - 0.2} {set x [expr {$x + 0.8}]} {
            stack $x $ry metal2 metal3
        }
    }
    stack [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] metal1 metal3
    wire metal3 0.4 [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] [dict get $rf xl] [expr {$rail / 2.0}]

    wire metal1 0.3 [dict get $rd xl] [expr {[dict get $rd yb] + 0.3}] [dict get $rd xl] 1.0
    stack [dict get $rd xl] 1.0 metal1 metal3

    # C_bal's outer plates, the N drains down to VSS and the P drains up to VDD
    lassign [dict get $cn D] dx1 dx2 dy1 dy2
    for {set x [expr {$dx1 + 0.3}]} {$x < $dx2 - 0.2} {set x [expr {$x + 0.8}]} {
        stack $x [expr {($dy1 + $dy2) / 2.0}] metal2 metal3
        wire metal3 0.42 $x [expr {($dy1 + $dy2) / 2.0}] $x 1.0
    }
    lassign [dict get $cp D] dx1 dx2 dy1 dy2
    for {set x [expr {$dx1 + 0.3}]} {$x < $dx2 - 0.2} {set x [expr {$x + 0.8}]} {
        stack $x [expr {$height - 1.6}] metal2 metal3
    }
    stack [dict get $cp xr] [expr {$height - 1.0}] metal1 metal3

    # gate links on metal1 and drain links on metal3 across the channel
    lassign [inverter $mn1 $mp1] xg1 xd1
    lassign [inverter $mn2 $mp2] xg2 xd2 yd2

    # X1, left pin to the top of R_d and to the unit stage's gate
    set yx1 15.5
    set xdrop [expr {$x1 - 1.0}]
    set ygate [expr {[dict get $mp1 yb] - 0.8}]
    lassign [dict get $rd T] tx1 tx2 ty1 ty2
    set xt [expr {($tx1 + $tx2) / 2.0}]
    stack $xt [expr {$ty1 + 0.33}] metal1 metal3
    wire metal3 0.6 0.3 $yx1 $xdrop $yx1
    wire metal3 0.6 $xt [expr {$ty1 + 0.33}] $xt $yx1
    wire metal3 0.42 $xdrop $yx1 $xdrop $ygate
    stack $xdrop $ygate metal2 metal3
    wire metal2 $track $xdrop $ygate $xg1 $ygate
    stack $xg1 $ygate metal1 metal2

    # XP, bottom of R_d to a riser left of C_bal, which takes both gate bars
    # of C_bal and starts the channel track
    lassign [dict get $rd B] bx1 bx2 by1 by2
    set xb [expr {($bx1 + $bx2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    set xturn [expr {[dict get $cn xl] - 0.8}]
    lassign [dict get $cp G] gx1 gx2 gy1 gy2
    stack $xb $yb metal1 metal2
    wire metal2 $track $xb $yb $xturn $yb
    wire metal2 $track $xturn $yb $xturn [expr {($gy1 + $gy2) / 2.0}]
    rect metal2 [expr {$xturn - 0.15}] $gy1 $gx1 $gy2
    wire metal2 $track $xturn $yxp $xend $yxp
    lassign [dict get $cn G] gx1 gx2 gy1 gy2
    wire metal2 $track [dict get $cn cx] [expr {($gy1 + $gy2) / 2.0}] [dict get $cn cx] $yxp

    # XN, unit stage drain to the load gate, R_f top and out
    stack $xd1 $yxn metal2 metal3
    wire metal2 $track $xd1 $yxn $xend $yxn
    stack $xg2 $yxn metal1 metal2
    lassign [dict get $rf T] tx1 tx2 ty1 ty2
    set xr [expr {$tx1 + 0.8}]
    stack $xr [expr {$ty1 + 0.4}] metal1 metal2
    wire metal2 $track $xr $yxn $xr [expr {$ty1 + 0.4}]

    # O2, load drain to R_f bottom at the height of the N drain bus
    set xo [expr {[lindex [dict get $rf B] 1] - 0.8}]
    stack $xo $yd2 metal1 metal3
    wire metal3 $track $xd2 $yd2 $xo $yd2
    probe pins O2 metal3 [expr {$xd2 + 1.0}] [expr {$yd2 - 0.1}] [expr {$xd2 + 1.2}] [expr {$yd2 + 0.1}]

    # transmission gate: X1 on the outer buses, XP on the inner ones
    set cxt [dict get $tn cx]
    set xs [expr {$cxt - 1.6}]
    set xd [expr {$cxt + 1.0}]
    set ysn [expr {([lindex [dict get $tn S] 2] + [lindex [dict get $tn S] 3]) / 2.0}]
    set ydn [expr {([lindex [dict get $tn D] 2] + [lindex [dict get $tn D] 3]) / 2.0}]
    set ysp [expr {[lindex [dict get $tp S] 2] + 0.37}]
    set ydp [expr {[lindex [dict get $tp D] 2] + 0.3}]
    stack $xs $ysn metal2 metal3
    stack $xs $ysp metal2 metal3
    stack $xs $yxp metal2 metal3
    wire metal3 0.42 $xs $ysn $xs $ysp
    stack $xd $ydn metal2 metal3
    stack $xd $ydp metal2 metal3
    wire metal3 0.42 $xd $ydn $xd $yx1

    # N gate up to VDD on metal4
    set ygn [expr {([lindex [dict get $tn G] 2] + [lindex [dict get $tn G] 3]) / 2.0}]
    stack $cxt $ygn metal2 metal4
    rect metal3 [expr {$cxt - 0.3}] [expr {$ygn - 0.3}] [expr {$cxt + 0.3}] [expr {$ygn + 0.3}]
    stack $cxt [expr {$height - 1.0}] metal3 metal4
    wire metal4 0.3 $cxt $ygn $cxt [expr {$height - 1.0}]

    # P gate down to VSS, out of its top bar on metal2 left of the ring,
    # then on metal4 clear of the rail and the channel
    lassign [dict get $tp G] gx1 gx2 gy1 gy2
    set xpg [expr {[dict get $tp xl] - 0.8}]
    rect metal2 [expr {$xpg - 0.15}] $gy1 $gx1 $gy2
    wire metal2 0.3 $xpg [expr {($gy1 + $gy2) / 2.0}] $xpg 9.5
    stack $xpg 9.5 metal2 metal4
    rect metal3 [expr {$xpg - 0.3}] 9.2 [expr {$xpg + 0.3}] 9.8
    stack $xpg 1.0 metal3 metal4
    wire metal4 0.3 $xpg 9.5 $xpg 1.0

    # rings to the rails
    wire metal1 0.3 [dict get $tn xl] [expr {[dict get $tn yb] + 0.3}] [dict get $tn xl] 1.0
    stack [dict get $tn xl] 1.0 metal1 metal3
    stack [dict get $tp xr] [expr {$height - 1.0}] metal1 metal3

    # ports
    foreach net {XP XN} y [list $yxp $yxn] {
        stack $xend $y metal2 metal3
        terminal pins $net metal3 [expr {$xend - 0.21}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    terminal pins X1 metal3 0 [expr {$yx1 - 0.5}] $edge [expr {$yx1 + 0.5}]
    rails pins $width $height $rail
    return $pins
}
