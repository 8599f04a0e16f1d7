# ==============================================================================
# lna_in.tcl   first-band input stage and the shared input path
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.
# gm_hb.tcl draws the second band's input with the procedures below.

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

# Finger width, length and finger count of a netlist device
proc per_finger {netlist device} {
    set size [dict merge {nf 1} [sizes $netlist $device]]
    dict with size {
        return [list [expr {double($w) / $nf}] $l $nf]
    }
}

# Width of a generated MOS between its ring's centre lines, which sit 0.57 um
# beyond the outer strips
proc ring_span {type l nf} { return [expr {$nf * [pitch $type $l $nf] + 1.14}] }

# Centre of a bus given as x1 x2 y1 y2, across and along
proc across {bus} { return [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] }
proc along {bus} { return [expr {([lindex $bus 2] + [lindex $bus 3]) / 2.0}] }

# ------------------------------------------------------------------------------
# Coupling array
# ------------------------------------------------------------------------------
# MIM units in cols x rows, the bottom plates' lower left at (x, y). The
# generator joins the units of a column only, so the bottom plates are bridged
# on metal3 in every row and the top plates on metal5 in the first row gap,
# clear of the bottom-plate strips on metal4. The input port takes the top
# plates on metal4 at the left edge. Returns the plates' right and top edges.

proc coupling_array {var port netlist x y cols rows} {
    upvar $var pins
    set size [sizes $netlist xcc]
    set w [dict get $size w]
    set l [dict get $size l]
    set ux [expr {$w + 1.86}]
    set uy [expr {$l + 0.4}]
    set px [expr {$ux + 1.2}]
    set py [expr {$uy + 1.2}]
    device sky130_fd_pr__cap_mim_m3_1 xcc 0 0 w $w l $l nx $cols ny $rows
    select cell xcc
    move to [grid $x] [grid [expr {$y - 0.6}]]

    # bottom plates across the column gaps
    for {set row 0} {$row < $rows} {incr row} {
        set y1 [expr {$y + $row * $py}]
        for {set col 1} {$col < $cols} {incr col} {
            set x1 [expr {$x + $col * $px}]
            rect metal3 [expr {$x1 - 1.3}] $y1 [expr {$x1 + 0.1}] [expr {$y1 + $uy}]
        }
    }

    # top plates across the column gaps, with the via4 in the row gap because
    # Magic refuses it over the MIM contacts of the generated cell
    set ym [expr {$y + $uy + 0.6}]
    set xs [list [expr {$x + $w - 0.8}]]
    for {set col 1} {$col < $cols} {incr col} {
        lappend xs [expr {$x + $col * $px + 1.5}]
    }
    foreach xx $xs {
        rect metal4 [expr {$xx - 0.64}] [expr {$y + $l}] [expr {$xx + 0.64}] [expr {$y + $py + 0.5}]
        stack $xx $ym metal4 metal5
    }
    wire metal5 1.6 [lindex $xs 0] $ym [lindex $xs end] $ym

    # input port
    set yin [expr {$y + $uy / 2.0}]
    rect metal4 0 [expr {$yin - 0.5}] [expr {$x + 1.5}] [expr {$yin + 0.5}]
    terminal pins $port metal4 0 [expr {$yin - 0.5}] $x [expr {$yin + 0.5}]
    return [list [expr {$x + ($cols - 1) * $px + $ux}] [expr {$y + ($rows - 1) * $py + $uy}]]
}

# ------------------------------------------------------------------------------
# Transconductor on its footer
# ------------------------------------------------------------------------------
# The footer stands on the VSS rail with its source bus over the rail, the N
# device over it and the P device above the channel, all three left-aligned
# at x. NS joins the footer's drain bus to the N source bus on a metal3 sheet
# as wide as the buses. The N ring is tied to the footer's ring on metal1.
# Returns the three devices, the footer's gate riser, the gate and drain links
# and the channel's centre line.

proc transconductor {netlist x y} {
    set ftr [mos nfet_01v8 xftr $x $y {*}[per_finger $netlist xftr] {S D}]
    set yn [expr {[dict get $ftr yt] + 1.0}]
    set mn [mos nfet_01v8_lvt xmn1 $x $yn {*}[per_finger $netlist xmn1] {S D} 0]
    set mp [mos pfet_01v8_lvt xmp1 $x [expr {$yn + 6.3}] {*}[per_finger $netlist xmp1] {D S}]

    # footer source to the VSS rail
    lassign [dict get $ftr S] x1 x2
    for {set xx [expr {$x1 + 0.3}]} {$xx < $x2 - 0.2} {set xx [expr {$xx + 0.8}]} {
        stack $xx 1.6 metal2 metal3
    }

    # NS
    set x1 [expr {max([lindex [dict get $ftr D] 0], [lindex [dict get $mn S] 0])}]
    set x2 [expr {min([lindex [dict get $ftr D] 1], [lindex [dict get $mn S] 1])}]
    set yd [along [dict get $ftr D]]
    set ys [along [dict get $mn S]]
    for {set xx [expr {$x1 + 0.3}]} {$xx < $x2 - 0.2} {set xx [expr {$xx + 0.8}]} {
        stack $xx $yd metal2 metal3
        stack $xx $ys metal2 metal3
        set xlast $xx
    }
    rect metal3 [expr {$x1 + 0.09}] [expr {$yd - 0.21}] [expr {$xlast + 0.21}] [expr {$ys + 0.21}]

    # N ring to the footer's ring
    wire metal1 0.3 $x [expr {[dict get $ftr yt] - 0.3}] $x [expr {$yn + 0.3}]

    set riser [gate_riser $ftr]
    lassign [inverter $mn $mp] xg xd
    return [dict create ftr $ftr mn $mn mp $mp riser $riser xg $xg xd $xd \
        yx1 [expr {([dict get $mn yt] + [dict get $mp yb]) / 2.0}]]
}

# ------------------------------------------------------------------------------
# Bias switches and band inverters
# ------------------------------------------------------------------------------
# A P row in xmp1's well and an N row above it, Rb over both. xsbp stands over
# the X1 riser, xsbf left of it under xsbn, then the band inverters, P under
# N. Each pair over one another has its gates joined on metal1 and its drains
# on metal3. Between the rows, metal2 carries ON from its trunk to xsbf and
# xsbn, and the last inverter's input on to xsbp's gate. The P sources drop
# to xmp1's source bus, the N sources rise to a VSS bar. Returns the first
# inverter's gate bar, the heights of ON and the VSS bar, Rb's left end and
# the well.

proc bias_switches {netlist stages tc trunks} {
    set mp [dict get $tc mp]
    set xd [dict get $tc xd]
    set yp [expr {[dict get $mp yt] + 1.0}]
    set ysupply [along [dict get $mp S]]

    # switches
    lassign [per_finger $netlist xsbp] w l nf
    set sbp [mos pfet_01v8_lvt xsbp [expr {$xd - 0.3}] $yp $w $l $nf {S D} 0]
    set yon [expr {[dict get $sbp yt] + 0.44}]
    set yin [expr {[dict get $sbp yt] + 1.14}]
    set yn  [expr {[dict get $sbp yt] + 2.7}]
    lassign [per_finger $netlist xsbf] w l nf
    set sbf [mos pfet_01v8_lvt xsbf [expr {[dict get $sbp xl] - 1.0 - [ring_span pfet_01v8_lvt $l $nf]}] $yp $w $l $nf {S D}]
    set xrt [across [dict get $sbf D]]
    lassign [per_finger $netlist xsbn] w l nf
    set xn [expr {$xrt - [pitch nfet_01v8_lvt $l $nf] / 2.0 - [ring_span nfet_01v8_lvt $l $nf] / 2.0}]
    set sbn [mos nfet_01v8_lvt xsbn $xn $yn $w $l $nf {D S} 0]

    # band inverters, right to left
    set right [dict get $sbf xl]
    set chain {}
    foreach stage [lreverse $stages] {
        lassign $stage nname pname
        lassign [per_finger $netlist $pname] w l nf
        set right [expr {$right - 1.0 - [ring_span pfet_01v8 $l $nf]}]
        set p [mos pfet_01v8 $pname $right $yp $w $l $nf {S D}]
        lassign [per_finger $netlist $nname] w l nf
        set xn [expr {[dict get $p cx] - [ring_span nfet_01v8 $l $nf] / 2.0}]
        set chain [linsert $chain 0 [list $p [mos nfet_01v8 $nname $xn $yn $w $l $nf {D S}]]]
    }
    # one well over the P row and xmp1, out to the generator's own wells
    set well [list [expr {[dict get [lindex $chain 0 0] xl] - 0.265}] [dict get $mp cy] \
        [expr {max([dict get $sbp xr], [dict get $mp xr]) + 0.265}] [expr {[dict get $sbp yt] + 0.265}]]
    rect nwell {*}$well

    # gates and drains of each pair over one another
    set yvss [expr {$yn + 0.7 + [dict get [lindex $chain 0 1] yt] - [dict get [lindex $chain 0 1] yb]}]
    foreach pair [concat $chain [list [list $sbf $sbn]]] {
        lassign $pair p n
        set xg [expr {([dict get $p cx] + [dict get $n cx]) / 2.0}]
        wire metal1 0.3 $xg [expr {[lindex [dict get $p G] 2] + 0.15}] $xg [expr {[lindex [dict get $n D] 2] - 0.3}]
        set xx [across [dict get $p D]]
        stack $xx [along [dict get $p D]] metal2 metal3
        stack $xx [along [dict get $n D]] metal2 metal3
        wire metal3 0.42 $xx [along [dict get $p D]] $xx [along [dict get $n D]]
        lappend gates $xg
        lappend drains $xx
    }

    # P sources down to the P source bus, inverter N sources up to the VSS bar
    foreach p [concat [lmap pair $chain {lindex $pair 0}] [list $sbf]] {
        set xs [expr {[dict get $p cx] - 0.6}]
        stack $xs [along [dict get $p S]] metal2 metal3
        stack $xs $ysupply metal2 metal3
        wire metal3 0.3 $xs [along [dict get $p S]] $xs $ysupply
    }
    foreach pair $chain {
        set n [lindex $pair 1]
        set xs [expr {[dict get $n cx] - 0.6}]
        stack $xs [along [dict get $n S]] metal2 metal3
        wire metal3 0.3 $xs [along [dict get $n S]] $xs $yvss
    }
    wire metal3 0.3 [dict get $trunks vss] $yvss $xs $yvss

    # ON, from its trunk past the last inverter's drains to xsbf and xsbn
    set last [expr {[llength $chain] - 1}]
    wire metal2 0.3 [dict get $trunks on] $yon [lindex $gates end] $yon
    stack [lindex $drains $last] $yon metal2 metal3
    stack [lindex $gates end] $yon metal1 metal2

    # last inverter's input, from the inverter before it, to xsbp
    set xp [across [dict get $sbp G]]
    if {$last > 0} {
        set xstart [lindex $drains [expr {$last - 1}]]
        stack $xstart $yin metal2 metal3
    } else {
        set xstart [lindex $gates $last]
    }
    stack [lindex $gates $last] $yin metal1 metal2
    wire metal2 0.3 $xstart $yin $xp $yin
    wire metal2 0.3 $xp $yin $xp [along [dict get $sbp G]]

    # X1, from the transconductor's drains to the sources of xsbp and xsbn
    set yx [along [dict get $sbn S]]
    rect metal2 [lindex [dict get $sbn S] 1] [lindex [dict get $sbn S] 2] [expr {$xd + 0.21}] [lindex [dict get $sbn S] 3]
    stack $xd [along [dict get $sbp S]] metal2 metal3
    stack $xd $yx metal2 metal3
    wire metal3 0.42 $xd [along [dict get $mp D]] $xd $yx

    # RT: drains of xsbf and xsbp joined, up to Rb's right end. Magic extracts
    # 2.21 um less than the 16 drawn segments, so each is drawn that much over
    # a sixteenth of the netlist's l.
    lassign [dict get $sbf D] x1 x2 y1 y2
    rect metal2 $x1 $y1 [lindex [dict get $sbp D] 1] $y2
    set size [sizes $netlist xrb]
    set kind [format "res_high_po_%s" [string map {. p} [format "%.2f" [dict get $size w]]]]
    set rbo $xrt
    set rbx [expr {$rbo - 0.74 - 15 * 0.83}]
    set rby [expr {[dict get $sbn yt] + 1.2}]
    device sky130_fd_pr__$kind xrb $rbx $rby l [expr {([dict get $size l] + 2.21) / 16.0}] nx 16 snake 1
    set rbg [expr {$rbx + 0.74}]
    set rbh [expr {$rby + 1.645}]
    stack $rbo $rbh li metal3
    stack $rbg $rbh li metal3
    wire metal3 0.42 $xrt [along [dict get $sbf D]] $xrt $rbh

    set first [lindex $chain 0 0]
    return [dict create gate [dict get $first G] yon $yon yvss $yvss rbg $rbg rbh $rbh well $well]
}

# ------------------------------------------------------------------------------
# Input path
# ------------------------------------------------------------------------------
# Everything right of the coupling array, whose right edge is at xa: three
# metal4 trunks for BAND, VSS and ON, then the transconductor and the bias
# switches. BAND comes in on metal3 under the array, whose bottom plates are
# at base, midway between the VSS rail and the 1.2 um that metal3 must keep
# from the plates (capm.2b). G leaves the array's edge to the gate link and
# to Rb. Returns the transconductor's dict.

proc input_path {var netlist stages xa edge rail base} {
    upvar $var pins
    set xband [expr {$xa + 1.2}]
    set xvss  [expr {$xband + 1.0}]
    set xon   [expr {$xvss + 1.0}]
    set tc [transconductor $netlist [expr {$xon + 1.4}] 0.5]
    set bs [bias_switches $netlist $stages $tc [dict create vss $xvss on $xon]]

    # BAND to the first inverter's gate bar
    set yband [expr {($rail + 0.3 + $base - 1.2) / 2.0}]
    lassign [dict get $bs gate] gx1 gx2 gy1 gy2
    set yg [expr {($gy1 + $gy2) / 2.0}]
    wire metal3 0.6 0 $yband $xband $yband
    terminal pins BAND metal3 0 [expr {$yband - 0.3}] $edge [expr {$yband + 0.3}]
    stack $xband $yband metal3 metal4
    wire metal4 0.4 $xband $yband $xband $yg
    stack $xband $yg metal2 metal4 0.4 0.4
    wire metal2 0.3 $xband $yg $gx1 $yg

    # VSS up from the rail to the VSS bar
    set yvss [dict get $bs yvss]
    stack $xvss [expr {$rail / 2.0}] metal3 metal4
    wire metal4 0.4 $xvss [expr {$rail / 2.0}] $xvss $yvss
    stack $xvss $yvss metal3 metal4

    # ON down to the footer's gate riser
    set yon [dict get $bs yon]
    set yf [dict get $tc ftr cy]
    stack $xon $yon metal2 metal4 0.4 0.4
    wire metal4 0.4 $xon $yon $xon $yf
    stack $xon $yf metal2 metal4 0.4 0.4
    wire metal2 0.3 $xon $yf [expr {[dict get $tc riser] + 0.14}] $yf

    # G, off the array's edge to the gate link and to Rb
    set yx1 [dict get $tc yx1]
    set xg [dict get $tc xg]
    wire metal3 0.4 [expr {$xa - 0.3}] $yx1 $xg $yx1
    stack $xg $yx1 metal1 metal3
    wire metal3 0.4 [expr {$xa - 0.3}] [dict get $bs rbh] [dict get $bs rbg] [dict get $bs rbh]
    probe pins G metal3 [expr {$xa + 0.2}] [expr {$yx1 - 0.1}] [expr {$xa + 0.4}] [expr {$yx1 + 0.1}]
    dict set tc well [dict get $bs well]
    return $tc
}

# ------------------------------------------------------------------------------
# Leaf: lna_in
# ------------------------------------------------------------------------------
# Cc is a 2 x 2 array on the left and the input path follows it. The load
# inverter stands right of the transconductor, N on the VSS rail and P level
# with xmp1, and R_f beyond it on the rail. X1 runs on metal2 through the
# transconductor's channel to the load gate, R_f's top and the right edge.

proc draw_lna_in {} {
    load lna_in -force
    edit

    set netlist [file join $::here .. netlist lna_in.sp]
    set edge   2.5
    set rail   2.0
    set base   5.0
    set clear  2.0
    set track  0.3
    set ybase  0.5

    lassign [coupling_array pins RFIN $netlist $edge $base 2 2] xa ya
    set height [expr {$ya + $clear + $rail}]
    set tc [input_path pins $netlist {{xnba xpba}} $xa $edge $rail $base]
    set mn1 [dict get $tc mn]
    set mp1 [dict get $tc mp]

    # load
    set x2 [expr {[dict get $mn1 xr] + 1.2}]
    set mn2 [mos nfet_01v8_lvt xmn2 $x2 $ybase {*}[per_finger $netlist xmn2] {S D}]
    set mp2 [mos pfet_01v8_lvt xmp2 $x2 [dict get $mp1 yb] {*}[per_finger $netlist xmp2] {D S}]
    rect nwell [dict get $mp1 xr] [expr {[dict get $mp1 yb] - 0.265}] [dict get $mp2 xl] [expr {[dict get $mp1 yt] + 0.265}]
    rect nwell [dict get $mp1 xr] [dict get $mp1 cy] [dict get $mp2 xr] [lindex [dict get $tc well] 3]

    # R_f beyond the load
    set rf [feedback_resistor xrf [expr {[dict get $mn2 xr] + 1.2}] $ybase 277]
    set width [expr {[dict get $rf xr] + 0.6 + 2.6}]
    set yx1 [dict get $tc yx1]
    set xend [expr {$width - 2.3}]

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # load source to the VSS rail, P buses joined and strapped up over the load
    lassign [dict get $mn2 S] sx1 sx2
    for {set x [expr {$sx1 + 0.3}]} {$x < $sx2 - 0.2} {set x [expr {$x + 0.8}]} {
        stack $x 1.6 metal2 metal3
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

    # R_f ring to VSS
    stack [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] metal1 metal3
    wire metal3 0.4 [dict get $rf xl] [expr {[dict get $rf yb] + 0.6}] [dict get $rf xl] [expr {$rail / 2.0}]

    lassign [inverter $mn2 $mp2] xg2 xd2 yd2

    # X1, transconductor drain to the load gate, R_f top and out
    set xd1 [dict get $tc xd]
    stack $xd1 $yx1 metal2 metal3
    wire metal2 $track $xd1 $yx1 $xend $yx1
    stack $xg2 $yx1 metal1 metal2
    lassign [dict get $rf T] tx1 tx2 ty1 ty2
    set xr [expr {$tx1 + 0.8}]
    stack $xr [expr {$ty1 + 0.4}] metal1 metal2
    wire metal2 $track $xr $yx1 $xr [expr {$ty1 + 0.4}]

    # O1, load drain to R_f bottom at the height of the N drain bus
    set xo [expr {[lindex [dict get $rf B] 1] - 0.8}]
    stack $xo $yd2 metal1 metal3
    wire metal3 $track $xd2 $yd2 $xo $yd2
    probe pins O1 metal3 [expr {$xd2 + 1.0}] [expr {$yd2 - 0.1}] [expr {$xd2 + 1.2}] [expr {$yd2 + 0.1}]

    # ports
    stack $xend $yx1 metal2 metal3
    terminal pins X1 metal3 [expr {$xend - 0.21}] [expr {$yx1 - 0.5}] $width [expr {$yx1 + 0.5}]
    rails pins $width $height $rail
    return $pins
}
