# ==============================================================================
# lna_inv.tcl   unit inverting stage, drawn by draw_lna_inv
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

# ------------------------------------------------------------------------------
# Band select devices
# ------------------------------------------------------------------------------

# MOS sized from its line in a netlist, ring's lower centre line at y
proc netlist_mos {netlist type name x y {order {S D}} {tie 1}} {
    set size [dict merge {nf 1} [sizes $netlist $name]]
    dict with size {
        return [mos $type $name $x $y [expr {$w / $nf}] $l $nf $order $tie]
    }
}

# The same, placed so that its top gate bar starts at yg. The generator draws
# the diffusion 0.785 um above the ring's lower centre line on an nfet and
# 0.83 um on a pfet, and mos puts the bar 0.145 um over the diffusion.
proc hung_mos {netlist type name x yg {tie 1}} {
    set size [dict merge {nf 1} [sizes $netlist $name]]
    set lift [expr {[string match p* $type] ? 0.975 : 0.93}]
    set y [expr {$yg - [dict get $size w] / [dict get $size nf] - $lift}]
    return [netlist_mos $netlist $type $name $x $y {S D} $tie]
}

# Inverter of two single-finger devices side by side, gate bars level: the
# gates joined over the bars, the drains at the N drain's height, and the
# output raised beside the right-hand bar to the gate height. Returns the
# output's left edge.
proc side_inverter {left right} {
    lassign [dict get $left G] gx1 - gy1 gy2
    lassign [dict get $right G] - gx2
    rect metal2 $gx1 $gy1 $gx2 $gy2

    lassign [dict get $left D] dx1 - ly1 ly2
    lassign [dict get $right D] - - ry1 ry2
    set xo [expr {[dict get $right cx] + 0.35}]
    rect metal2 $dx1 [expr {max($ly1, $ry1)}] [expr {$xo + 0.3}] [expr {min($ly2, $ry2)}]
    rect metal2 $xo [expr {max($ly1, $ry1)}] [expr {$xo + 0.3}] $gy2
    return $xo
}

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
#
# The high-band share of the gate adds no length to XP's run. Its P device
# stands in the P row between C_bal and the gate, and its N device in the
# channel over XP's track, under the gate's own X1 and XP risers. The band
# inverters hang in the channel beside it with their gate bars level with the
# share's, so that BAND, BB and BD run along one metal2 line. BAND enters on
# metal3 over R_d's body, clear of both of its contacts.

proc draw_lna_inv {} {
    global here
    load lna_inv -force
    edit

    set netlist [file join $here .. netlist lna_inv.sp]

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
    # buses lands on the VSS rail. The P device stands right of its N device
    # to leave room for the high-band share and the gate tie beside it.
    set xt [expr {[dict get $cn xr] + 2.64}]
    set tn [mos nfet_01v8_lvt xtn $xt 2.2 2 0.35 6 {D S} 0]
    set tps [netlist_mos $netlist pfet_01v8_lvt xtps [expr {[dict get $cp xr] + 0.55}] $pbase {S D} 0]
    set tp [mos pfet_01v8_lvt xtp [expr {[dict get $tps xr] + 1.3}] $pbase 4 0.35 6 {S D} 0]
    rect nwell [dict get $cp xr] [expr {[dict get $cp yb] - 0.265}] [dict get $tp xl] [expr {[dict get $cp yt] + 0.265}]

    # band inverters and the N share in the channel, gate bars level. The P
    # wells meet the P row's, and the N rings keep 0.2 um from every well.
    set yg [expr {$pbase - 1.215}]
    set bbn [hung_mos $netlist nfet_01v8 xbbn [expr {[dict get $cn xl] + 0.25}] $yg]
    set bbp [hung_mos $netlist pfet_01v8 xbbp [expr {[dict get $bbn xr] + 0.73}] $yg]
    set bdp [hung_mos $netlist pfet_01v8 xbdp [expr {[dict get $tps cx] - 0.79}] $yg]
    set bdn [hung_mos $netlist nfet_01v8 xbdn [expr {[dict get $bdp xr] + 0.73}] $yg]
    set tns [hung_mos $netlist nfet_01v8_lvt xtns [expr {[dict get $bdn xr] + 0.8}] $yg 0]
    rect nwell [expr {[dict get $bbp xl] - 0.265}] [expr {[dict get $bbp yb] - 0.265}] \
        [expr {[dict get $bdp xr] + 0.265}] $pbase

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

    # transmission gate: X1 on the outer buses and XP on the inner ones, each
    # riser over the N share's own bus
    set cxt [dict get $tn cx]
    set xd [expr {([lindex [dict get $tns D] 0] + [lindex [dict get $tns D] 1]) / 2.0}]
    set xs [expr {$xd + 0.8}]
    set ysn [expr {([lindex [dict get $tn S] 2] + [lindex [dict get $tn S] 3]) / 2.0}]
    set ydn [expr {([lindex [dict get $tn D] 2] + [lindex [dict get $tn D] 3]) / 2.0}]
    set ysp [expr {[lindex [dict get $tp S] 2] + 0.37}]
    set ydp [expr {[lindex [dict get $tp D] 2] + 0.3}]
    lassign [dict get $tns S] sx1 sx2 sy1 sy2
    lassign [dict get $tns D] - - dy1 dy2
    set yss [expr {($sy1 + $sy2) / 2.0}]
    set yds [expr {($dy1 + $dy2) / 2.0}]
    rect metal2 $sx2 $sy1 [expr {$xs + 0.21}] $sy2
    foreach y [list $ysn $yss $yxp $ysp] {
        stack $xs $y metal2 metal3
    }
    wire metal3 0.42 $xs $ysn $xs $ysp
    foreach y [list $ydn $yds $ydp] {
        stack $xd $y metal2 metal3
    }
    wire metal3 0.42 $xd $ydn $xd $yx1

    # P share: X1 up into the X1 track, XP across to the gate's P bus
    lassign [dict get $tps D] dx1 dx2 dy1
    stack [expr {($dx1 + $dx2) / 2.0}] [expr {$dy1 + 0.3}] metal2 metal3
    set xa [expr {[dict get $tps xr] - 0.25}]
    set xb [expr {[dict get $tp xl] + 0.25}]
    stack $xa $ysp metal2 metal3
    stack $xb $ysp metal2 metal3
    wire metal3 0.42 $xa $ysp $xb $ysp

    # N gate up to VDD on metal4
    set ygn [expr {([lindex [dict get $tn G] 2] + [lindex [dict get $tn G] 3]) / 2.0}]
    stack $cxt $ygn metal2 metal4
    rect metal3 [expr {$cxt - 0.3}] [expr {$ygn - 0.3}] [expr {$cxt + 0.3}] [expr {$ygn + 0.3}]
    stack $cxt [expr {$height - 1.0}] metal3 metal4
    wire metal4 0.3 $cxt $ygn $cxt [expr {$height - 1.0}]

    # P gate down to VSS, out of its top bar on metal2 left of the ring, then
    # on metal4 over the channel, where it also takes the source of xbdn
    lassign [dict get $tp G] gx1 gx2 gy1 gy2
    set xpg [expr {[dict get $tp xl] - 0.8}]
    set ypg [expr {$pbase - 0.2}]
    set ybd [expr {([lindex [dict get $bdn S] 2] + [lindex [dict get $bdn S] 3]) / 2.0}]
    rect metal2 [expr {$xpg - 0.15}] $gy1 $gx1 $gy2
    wire metal2 0.3 $xpg [expr {($gy1 + $gy2) / 2.0}] $xpg $ypg
    foreach y [list $ypg $ybd] {
        stack $xpg $y metal2 metal4
        rect metal3 [expr {$xpg - 0.3}] [expr {$y - 0.3}] [expr {$xpg + 0.3}] [expr {$y + 0.3}]
    }
    stack $xpg 1.0 metal3 metal4
    wire metal4 0.3 $xpg $ypg $xpg 1.0

    # rings to the rails, the shares' by metal1 to their neighbours
    wire metal1 0.3 [dict get $tn xl] [expr {[dict get $tn yb] + 0.3}] [dict get $tn xl] 1.0
    stack [dict get $tn xl] 1.0 metal1 metal3
    stack [dict get $tp xr] [expr {$height - 1.0}] metal1 metal3
    rect metal1 [dict get $cp xr] [expr {$ysp + 0.4}] [dict get $tps xl] [expr {$ysp + 0.8}]
    rect metal1 [dict get $bdn xr] [expr {$yss - 0.2}] [dict get $tns xl] [expr {$yss + 0.2}]

    # band inverters, BAND to BB to BD along the gate line
    set xbb [side_inverter $bbn $bbp]
    set xbd [side_inverter $bdp $bdn]
    lassign [dict get $bbn G] gx1 - gy1 gy2
    set xband [expr {$xturn + 0.6}]
    set yband [expr {[lindex [dict get $rd T] 2] - 0.6}]
    set ygl [expr {($gy1 + $gy2) / 2.0}]
    rect metal2 [expr {$xband - 0.21}] $gy1 $gx1 $gy2
    stack $xband $ygl metal2 metal3
    wire metal3 0.42 $xband $ygl $xband $yband
    wire metal3 0.42 0.3 $yband $xband $yband
    rect metal2 $xbb $gy1 [lindex [dict get $bdp G] 0] $gy2
    rect metal2 $xbd $gy1 [lindex [dict get $tns G] 1] $gy2

    # BB also to the P share's lower gate bar, straight above xbdp's
    set xg [dict get $tps cx]
    rect metal1 [expr {$xg - 0.2}] $gy1 [expr {$xg + 0.2}] [expr {[lindex [dict get $tps S] 2] - 0.145}]

    # band supplies: xbbn down to C_bal's VSS plate, both P sources up to its
    # VDD bus
    set xv [expr {[lindex [dict get $cn D] 0] + 0.3}]
    set ybs [expr {([lindex [dict get $bbn S] 2] + [lindex [dict get $bbn S] 3]) / 2.0}]
    stack $xv $ybs metal2 metal3
    wire metal3 0.42 $xv $ybs $xv [expr {([lindex [dict get $cn D] 2] + [lindex [dict get $cn D] 3]) / 2.0}]
    lassign [dict get $bbp S] - px2 py1 py2
    rect metal2 $px2 $py1 [lindex [dict get $bdp S] 0] $py2
    set xvp [expr {[dict get $bbp xl] + 0.4}]
    stack $xvp [expr {($py1 + $py2) / 2.0}] metal2 metal3
    stack $xvp $ysp metal2 metal3
    wire metal3 0.42 $xvp [expr {($py1 + $py2) / 2.0}] $xvp $ysp

    # ports
    foreach net {XP XN} y [list $yxp $yxn] {
        stack $xend $y metal2 metal3
        terminal pins $net metal3 [expr {$xend - 0.21}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    terminal pins X1 metal3 0 [expr {$yx1 - 0.5}] $edge [expr {$yx1 + 0.5}]
    terminal pins BAND metal3 0 [expr {$yband - 0.5}] $edge [expr {$yband + 0.5}]
    rails pins $width $height $rail
    return $pins
}
