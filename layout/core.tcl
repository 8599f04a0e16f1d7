# ==============================================================================
# core.tcl   drawn core of krabalunfront, Magic device generators
# ==============================================================================
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

drc off
snap internal

set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]

# ------------------------------------------------------------------------------
# Inverter of an N over a P device
# ------------------------------------------------------------------------------
# Joins the gates on metal1 at the left end of the N device's top bar and the
# drains on metal3 near the right end of the drain buses. Returns the gate
# link's x, the drain link's x and the height of the N drain bus.

proc inverter {n p} {
    set xg [expr {[lindex [dict get $n G] 0] + 0.2}]
    wire metal1 0.3 $xg [expr {[lindex [dict get $n G] 2] + 0.15}] $xg [expr {[dict get $p cy] - 2.3}]

    set xd [expr {[lindex [dict get $n D] 1] - 0.35}]
    set yn [expr {([lindex [dict get $n D] 2] + [lindex [dict get $n D] 3]) / 2.0}]
    set yp [expr {([lindex [dict get $p D] 2] + [lindex [dict get $p D] 3]) / 2.0}]
    stack $xd $yn metal2 metal3
    stack $xd $yp metal2 metal3
    wire metal3 0.42 $xd $yn $xd $yp
    return [list $xg $xd $yn]
}

# R_f of each stage, one segment with the values of the stages' netlists
set rf_sheet 325
set rf_head  59
set rf_width 5.73
set rf_dl    0.247

proc feedback_resistor {name x y ohms} {
    global rf_sheet rf_head rf_width rf_dl
    return [res $name $x $y $rf_width [expr {($ohms - $rf_head) * $rf_width / $rf_sheet - $rf_dl}]]
}

# ------------------------------------------------------------------------------
# Leaf: bank
# ------------------------------------------------------------------------------

proc draw_bank {} {

    # The kit's SRAM library also holds a cell named bank, and load would
    # read that one from the search path, so the cell is made new in memory.
    if {[cellname list exists bank] ne 0} {
        cellname rename bank bank_replaced
    }
    cellname create bank
    load bank

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    # Left to right: VDD strap, drivers, VSS strap, switches, the S0 riser and
    # the S via stacks, then the 2 x 2 MIM array (cu1a cu1b over cu0 ct). xpu1
    # fills the gap between the two bits, xpu0 runs in a band over the array.

    set vdd_x     {2.2 3.4}
    set vss_x     7.5
    set stage_a_x 3.6
    set switch_x  10.1
    set riser_x   {15.55 15.85}
    set stack_x   {16.2 17.4}
    set left_x    18.6
    set right_x   37.3
    set bit_y     {0.3 24.8}
    set unit0_y   3.6
    set trim_y    3.15
    set trim      6.9
    set top_y     21.85
    set band_y    38.25
    set trim_bit  36.3
    set column_x  58.6
    set pb_y      48.2
    set width     93.0
    set height    52.0

    # --------------------------------------------------------------------------
    # Rails and straps
    # --------------------------------------------------------------------------
    # The VSS strap widens over xpu1 and meets sw1's source bus, which
    # carries the RF current of branch 1.

    rect metal3 0 0 $width 2.0
    rect metal3 0 [expr {$height - 2.0}] $width $height
    rect metal3 [lindex $vdd_x 0] 2.5 [lindex $vdd_x 1] $height
    rect metal3 $vss_x 0 11.5 12.2
    rect metal3 $vss_x 12.2 13.7 25.7
    rect metal3 $vss_x 25.7 [expr {$vss_x + 1.0}] 44.4

    # --------------------------------------------------------------------------
    # MIM array
    # --------------------------------------------------------------------------
    # Units are 15.6 um squares with the bottom plate on metal3. The kit draws
    # each bottom-plate contact as a via3 strip right of the plate, so the
    # units' strips give RFIN on metal4 between the columns. The trim is
    # turned so that its strip, which is VSS, lands on the VSS rail.

    device sky130_fd_pr__cap_mim_m3_1 xcu1a $left_x  $top_y   w 15.6 l 15.6
    device sky130_fd_pr__cap_mim_m3_1 xcu1b $right_x $top_y   w 15.6 l 15.6
    device sky130_fd_pr__cap_mim_m3_1 xcu0  $left_x  $unit0_y w 15.6 l 15.6
    device sky130_fd_pr__cap_mim_m3_1 xct   $right_x [expr {$trim_y - 1.46}] w $trim l $trim
    select cell xct
    clockwise 90

    set strip_x  [list [expr {$left_x + 16.96}] [expr {$left_x + 17.44}]]
    set strip_xr [list [expr {$right_x + 16.96}] [expr {$right_x + 17.44}]]
    set trim_top [list [expr {$right_x + 0.395}] [expr {$right_x + $trim + 0.005}] \
                       [expr {$trim_y + 0.395}] [expr {$trim_y + $trim + 0.005}]]

    # RFIN: the left column's strips to the trim's top plate, and the right
    # unit's strip down to it
    rect metal4 [lindex $strip_x 0] [expr {$unit0_y + 0.4}] [expr {[lindex $trim_top 0] + 0.3}] [expr {$unit0_y + 15.0}]
    rect metal4 [lindex $strip_x 0] [expr {$unit0_y + 15.7}] [lindex $strip_x 1] [expr {$top_y + 0.4}]
    rect metal4 [expr {[lindex $strip_xr 0] - 0.16}] [expr {[lindex $trim_top 3] - 0.4}] [lindex $strip_xr 1] [expr {$top_y + 0.4}]
    rect metal4 [expr {[lindex $trim_top 1] - 1.0}] [expr {[lindex $trim_top 3] - 1.2}] [lindex $strip_xr 1] [expr {[lindex $trim_top 3] - 0.4}]
    set rfin [list metal4 [expr {[lindex $trim_top 1] - 0.3}] 7.0 $width 15.0]

    # S1: the two unit top plates joined on metal5 across the RFIN strip.
    # Via4 can't sit on a plate's via3 field, so each plate gets a metal4
    # tab over its top edge to carry the via4.
    set bridge_y [expr {$top_y + 17.1}]
    foreach x [list [expr {$left_x + 14.2}] [expr {$right_x + 1.8}]] {
        rect metal4 [expr {$x - 1.4}] [expr {$top_y + 15.0}] [expr {$x + 1.4}] [expr {$bridge_y + 1.4}]
        stack $x $bridge_y metal4 metal5 2.6 2.6
    }
    rect metal5 [expr {$left_x + 12.65}] [expr {$bridge_y - 1.45}] [expr {$right_x + 3.35}] [expr {$bridge_y + 1.45}]

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------
    # Both stand with the source below. Each gate's two bars meet in a metal2
    # riser left of the ring, where the driver comes in.

    set sw1 [mos nfet_01v8_lvt xsw1 $switch_x [lindex $bit_y 1] 10 0.15 8 {S D}]
    set sw0 [mos nfet_01v8_lvt xsw0 [expr {[dict get $sw1 xr] - 3.06}] 0.3 10 0.15 4 {S D}]

    foreach sw [list $sw0 $sw1] {
        set gb [dict get $sw GB]
        set gx [gate_riser $sw]
        dict set riser [dict get $sw cx] $gx
        set net [expr {$sw eq $sw0 ? "G0" : "G1"}]
        probe inner $net metal2 $gx [lindex $gb 3] [expr {$gx + 0.28}] [expr {[lindex $gb 3] + 0.3}]

        set s [dict get $sw S]
        rect metal3 $vss_x [expr {$sw eq $sw0 ? 0 : [lindex $s 2]}] [dict get $sw xr] [lindex $s 3]
        stack [expr {([lindex $s 0] + [lindex $s 1]) / 2.0}] [expr {([lindex $s 2] + [lindex $s 3]) / 2.0}] \
            metal2 metal3 [expr {[lindex $s 1] - [lindex $s 0] - 0.2}] [expr {[lindex $s 3] - [lindex $s 2] - 0.2}]
    }

    # Switch nodes: each drain bus runs right into a metal2 to metal4 stack
    # that meets the unit's top plate. The stacks keep 1.4 um from the MIMs.
    foreach sw [list $sw0 $sw1] net {S0 S1} x1 [list [lindex $riser_x 0] [lindex $stack_x 0]] {
        set d [dict get $sw D]
        set dy [expr {([lindex $d 2] + [lindex $d 3]) / 2.0}]
        rect metal2 [lindex $d 0] [lindex $d 2] [lindex $stack_x 1] [lindex $d 3]
        rect metal2 $x1 [expr {$dy - 1.95}] [lindex $stack_x 1] [expr {$dy + 1.95}]
        stack [expr {($x1 + [lindex $stack_x 1]) / 2.0}] $dy metal2 metal4 \
            [expr {[lindex $stack_x 1] - $x1 - 0.1}] 3.8
        rect metal4 $x1 [expr {$dy - 1.95}] [expr {$left_x + 0.6}] [expr {$dy + 1.95}]
        probe inner $net metal4 [expr {$left_x - 1.0}] [expr {$dy - 1.0}] [expr {$left_x - 0.5}] [expr {$dy + 1.0}]
        dict set node $net $dy
    }

    # --------------------------------------------------------------------------
    # Pull-ups
    # --------------------------------------------------------------------------
    # Snakes of 0.35 um poly. Magic reads a snake of n segments of length l
    # as n l + 0.13 (n - 1) - 4.16 um, which sets each l to the schematic's.
    # Each l is kept to whole hundredths, because a half length off the
    # 5 nm grid leaves steps in the bends that read as extra length.

    set pu1_x 2.06
    set pu1_y 12.4
    set seg1  9.64
    set seg0  6.04
    device sky130_fd_pr__res_high_po_0p35 xpu1 $pu1_x $pu1_y l $seg1 nx 15 snake 1
    set pu0_x [expr {([lindex $riser_x 0] + [lindex $riser_x 1]) / 2.0 - 0.74}]
    device sky130_fd_pr__res_high_po_0p35 xpu0 $pu0_x $band_y l $seg0 nx 47 snake 1

    # xpu1: PB at the first segment's foot, S1 at the last segment's head.
    # S1 rises on metal4 over sw1's edge and crosses the S0 riser once into
    # the S1 stack, which keeps S0 to S1 coupling low. PB passes under the
    # VDD strap on metal2 to the PB bus on metal5 at the left edge.
    set foot_y [expr {$pu1_y + 1.645}]
    stack [expr {$pu1_x + 0.74}] $foot_y li metal2 0.17 1.6
    rect metal2 0.4 [expr {$foot_y - 0.45}] [expr {$pu1_x + 0.92}] [expr {$foot_y + 0.45}]
    stack 0.9 $foot_y metal2 metal5 0.5 0.5
    set s1_x [expr {$pu1_x + 0.74 + 14 * 0.83}]
    set s1_y [expr {$pu1_y + $seg1 + 0.565 - 1.08}]
    stack $s1_x $s1_y li metal4 0.17 1.6
    rect metal4 [expr {$s1_x - 0.21}] [expr {$s1_y - 0.8}] [expr {$s1_x + 0.21}] [expr {[dict get $node S1] + 0.5}]
    rect metal4 [expr {$s1_x - 0.21}] [expr {[dict get $node S1] - 0.5}] [lindex $stack_x 0] [expr {[dict get $node S1] + 0.5}]

    # xpu0: S0 at the first segment's foot, down the riser to the S0 stack,
    # and PB at the last segment's head, up to the PB bus
    set riser_mid [expr {([lindex $riser_x 0] + [lindex $riser_x 1]) / 2.0}]
    stack $riser_mid [expr {$band_y + 1.645}] li metal3 0.17 1.6
    rect metal3 [lindex $riser_x 0] [dict get $node S0] [lindex $riser_x 1] [expr {$band_y + 2.5}]
    set vdd0_x [expr {$pu0_x + 0.74 + 46 * 0.83}]
    set head0  [expr {$band_y + $seg0 + 0.565}]
    stack $vdd0_x [expr {$head0 - 1.08}] li metal3 0.17 1.6
    rect metal3 [expr {$vdd0_x - 0.21}] [expr {$head0 - 1.88}] [expr {$vdd0_x + 0.21}] [expr {$pb_y + 0.3}]
    stack $vdd0_x $pb_y metal3 metal5

    # p-tap rings to VSS
    stack 10.5 $pu1_y li metal3 2.0 0.17
    stack $pu0_x 43.9 li metal2 0.17 1.0
    rect metal2 [expr {$vss_x + 0.2}] 43.5 $pu0_x 44.3
    stack [expr {$vss_x + 0.5}] 43.9 metal2 metal3 0.6 0.6

    # --------------------------------------------------------------------------
    # Gate drivers
    # --------------------------------------------------------------------------
    # Two inverters a bit. The first is too narrow for bused strips, so its
    # source meets the ring on metal1 and its drain and input take single
    # via1 pads. B rises left of the second inverter to its four gate bars,
    # and G leaves from its drains to the switch's gate riser.

    set pins {}
    foreach bit {0 1 t} base [list {*}$bit_y $trim_bit] pin {CODE0 CODE1 TRIM} {
        set stage_b_x [expr {$stage_a_x + 1.25}]
        set nb [mos nfet_01v8 xn${bit}b $stage_b_x $base 2 0.15 2 {S D}]
        set pb [mos pfet_01v8 xp${bit}b $stage_b_x [expr {$base + 4.37}] 4 0.15 2 {D S}]
        device sky130_fd_pr__nfet_01v8 xn${bit}a [expr {$stage_a_x - 0.79}] [expr {[dict get $nb cy] - 0.995}] \
            w 0.42 l 0.15 nf 1 topc 1 botc 1 viagl 100 viagr 100
        device sky130_fd_pr__pfet_01v8 xp${bit}a [expr {$stage_a_x - 0.79}] [expr {[dict get $pb cy] - 1.95}] \
            w 0.84 l 0.15 nf 1 topc 1 botc 1 viagl 100 viagr 100
        select cell xn${bit}a
        set bb  [box values]
        set ax  [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
        set ncy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
        select cell xp${bit}a
        set bb  [box values]
        set pcy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]

        # first inverter: source ties, drain pads, gate strap, and the rings,
        # the pfet's to the VDD strap and the nfet's to the second nfet's source
        foreach cy [list $ncy $pcy] hw {0.21 0.42} {
            rect metal1 [expr {$ax - 0.7}] [expr {$cy - $hw}] [expr {$ax - 0.105}] [expr {$cy + $hw}]
            rect metal1 [expr {$ax + 0.09}] [expr {$cy - 0.215}] [expr {$ax + 0.46}] [expr {$cy + 0.215}]
            rect metal2 [expr {$ax + 0.09}] [expr {$cy - 0.215}] [expr {$ax + 0.46}] [expr {$cy + 0.215}]
            rect via1 [expr {$ax + 0.145}] [expr {$cy - 0.13}] [expr {$ax + 0.405}] [expr {$cy + 0.13}]
        }
        rect metal1 [expr {$ax - 0.145}] [expr {$ncy + 0.37}] [expr {$ax + 0.145}] [expr {$pcy - 0.625}]
        rect metal1 [expr {$ax - 0.145}] [expr {$pcy + 0.625}] [expr {$ax + 0.145}] [expr {$pcy + 0.94}]
        stack [expr {$ax - 0.79}] $pcy metal1 metal3 0.26 1.0
        set s [dict get $nb S]
        rect metal2 [expr {$ax + 0.6}] [lindex $s 2] [lindex $s 0] [lindex $s 3]
        rect metal1 [expr {$ax + 0.6}] [expr {[lindex $s 2] + 0.035}] [expr {$ax + 0.98}] [expr {[lindex $s 2] + 0.665}]
        rect via1 [expr {$ax + 0.66}] [expr {[lindex $s 2] + 0.1}] [expr {$ax + 0.92}] [expr {[lindex $s 2] + 0.6}]

        # input at the nfet's lower gate pad, out to the left edge
        rect metal1 [expr {$ax - 0.525}] [expr {$ncy - 0.745}] [expr {$ax + 0.145}] [expr {$ncy - 0.37}]
        rect metal2 [expr {$ax - 0.525}] [expr {$ncy - 0.745}] [expr {$ax - 0.155}] [expr {$ncy - 0.375}]
        rect via1 [expr {$ax - 0.47}] [expr {$ncy - 0.69}] [expr {$ax - 0.21}] [expr {$ncy - 0.43}]
        set in_y [expr {$bit eq "0" ? 3.3 : $ncy - 0.56}]
        rect metal2 0.4 [expr {$ncy - 0.745}] [expr {$ax - 0.155}] [expr {$ncy - 0.375}]
        rect metal2 0.4 [expr {min($ncy - 0.745, $in_y - 0.3)}] 0.8 [expr {max($ncy - 0.375, $in_y + 0.3)}]
        stack 0.6 $in_y metal2 metal3
        terminal pins $pin metal3 0 [expr {$in_y - 0.5}] 1.2 [expr {$in_y + 0.5}]

        # B: first drains, then the second inverter's bars
        set b1 [expr {$ax + 0.09}]
        set b2 [expr {$ax + 0.46}]
        rect metal2 $b1 [lindex [dict get $nb GB] 2] $b2 [lindex [dict get $pb G] 3]
        set by [lindex [dict get $nb G] 3]
        probe inner [string toupper B$bit] metal2 $b1 $by $b2 [expr {$by + 0.3}]
        foreach bar [list [dict get $nb GB] [dict get $nb G] [dict get $pb G]] {
            rect metal2 $b1 [lindex $bar 2] [lindex $bar 0] [lindex $bar 3]
        }
        set bx [dict get $nb cx]
        rect metal1 [expr {$bx - 0.13}] [lindex [dict get $nb G] 2] [expr {$bx + 0.13}] [lindex [dict get $pb GB] 3]

        # G: second drains joined right of the gate bars, then across to the
        # switch's riser between the two devices
        set gx [expr {$bx + 0.62}]
        set dn [dict get $nb D]
        set dp [dict get $pb D]
        rect metal2 [lindex $dn 0] [lindex $dn 2] [expr {$gx + 0.3}] [lindex $dn 3]
        rect metal2 [lindex $dp 0] [lindex $dp 2] [expr {$gx + 0.3}] [lindex $dp 3]
        rect metal2 $gx [lindex $dn 2] [expr {$gx + 0.3}] [lindex $dp 3]
        set gy [expr {([lindex [dict get $nb G] 3] + [lindex [dict get $pb GB] 2]) / 2.0}]
        if {$bit eq "t"} {
            dict set node GT [list [expr {$gx + 0.3}] $gy]
        } else {
            set sw [expr {$bit ? $sw1 : $sw0}]
            rect metal2 $gx [expr {$gy - 0.15}] [dict get $riser [dict get $sw cx]] [expr {$gy + 0.15}]
        }

        # sources: the pfet's bus under a VDD plate from the strap, the
        # nfet's under a VSS plate from its strap
        set s [dict get $pb S]
        rect metal3 [lindex $vdd_x 0] [lindex $s 2] [dict get $pb xr] [lindex $s 3]
        stack [expr {([lindex $s 0] + [lindex $s 1]) / 2.0}] [expr {([lindex $s 2] + [lindex $s 3]) / 2.0}] \
            metal2 metal3 [expr {[lindex $s 1] - [lindex $s 0] - 0.2}] [expr {[lindex $s 3] - [lindex $s 2] - 0.2}]
        set s [dict get $nb S]
        rect metal3 [lindex $s 0] [lindex $s 2] $vss_x [lindex $s 3]
        stack [expr {([lindex $s 0] + [lindex $s 1]) / 2.0}] [expr {([lindex $s 2] + [lindex $s 3]) / 2.0}] \
            metal2 metal3 [expr {[lindex $s 1] - [lindex $s 0] - 0.2}] [expr {[lindex $s 3] - [lindex $s 2] - 0.2}]

        # one n-well over both pfets
        rect nwell [expr {$ax - 1.055}] [expr {$pcy - 1.515}] [expr {[dict get $pb xr] + 0.265}] [expr {[dict get $pb yt] + 0.265}]
    }

    # --------------------------------------------------------------------------
    # Trim branch and open-node bias
    # --------------------------------------------------------------------------
    # A column right of the array: the trim unit over the RFIN bus with its
    # switch above it, then xput and the divider. The unit's strip, which is
    # RFIN, drops to the bus on metal4. ST joins the unit's top-plate tab,
    # the switch's drain and xput on metal5 over the unit. GT and PB run on
    # metal5 over the array, clear of the S1 bridge.

    set unit_y  17.0
    set unit    13.0
    set sw_y    32.0
    set res_x   77.5
    set strap_x {75.9 77.3}

    device sky130_fd_pr__cap_mim_m3_1 xcut $column_x $unit_y w $unit l $unit
    set strip [expr {$column_x + $unit + 1.36}]
    rect metal4 $strip 14.5 [expr {$strip + 0.48}] [expr {$unit_y + 0.5}]

    set swt [mos nfet_01v8_lvt xswt $column_x $sw_y 12 0.15 32 {D S}]

    # ST: tab over the unit's top edge, up to the drain bus
    set tab_x [expr {$column_x + 5.8}]
    set d [dict get $swt D]
    set dy [expr {([lindex $d 2] + [lindex $d 3]) / 2.0}]
    rect metal4 [expr {$tab_x - 1.4}] [expr {$unit_y + $unit - 0.6}] [expr {$tab_x + 1.4}] [expr {$dy + 0.25}]
    stack $tab_x $dy metal2 metal4 2.4 1.8
    set st_y [expr {$unit_y + $unit + 1.6}]
    stack $tab_x $st_y metal4 metal5 2.6 1.3
    probe inner ST metal4 [expr {$tab_x - 1.2}] [expr {$unit_y + $unit}] [expr {$tab_x - 0.6}] [expr {$unit_y + $unit + 0.6}]

    # GT: both gate bars to a riser left of the ring, up to metal5
    set gb [dict get $swt GB]
    set gx [gate_riser $swt]
    probe inner GT metal2 $gx [lindex $gb 3] [expr {$gx + 0.28}] [expr {[lindex $gb 3] + 0.3}]
    set gt_y 44.8
    set gsx [expr {$gx - 0.7}]
    rect metal2 [expr {$gsx - 0.3}] [expr {$gt_y - 0.3}] [expr {$gx + 0.28}] [expr {$gt_y + 0.3}]
    stack $gsx $gt_y metal2 metal5 0.5 0.5
    lassign [dict get $node GT] gtx gty
    set gtx [expr {$gtx - 0.15}]
    stack $gtx $gty metal2 metal5 0.5 0.5
    rect metal5 [expr {$gtx - 0.8}] [expr {$gty - 0.74}] [expr {$gtx + 0.8}] [expr {$gt_y + 0.8}]
    rect metal5 [expr {$gtx - 0.8}] [expr {$gt_y - 0.8}] [expr {$gsx + 0.8}] [expr {$gt_y + 0.8}]

    # switch source to the VSS strap between the columns
    set s [dict get $swt S]
    rect metal3 [lindex $s 0] [lindex $s 2] [lindex $strap_x 1] [lindex $s 3]
    stack [expr {([lindex $s 0] + [lindex $s 1]) / 2.0}] [expr {([lindex $s 2] + [lindex $s 3]) / 2.0}] \
        metal2 metal3 [expr {[lindex $s 1] - [lindex $s 0] - 0.2}] [expr {[lindex $s 3] - [lindex $s 2] - 0.2}]
    rect metal3 [lindex $strap_x 0] 0 [lindex $strap_x 1] [lindex $s 3]

    # xput, ST at the foot and PB at the head
    device sky130_fd_pr__res_high_po_0p35 xput $res_x $unit_y l 9.64 nx 15 snake 1
    set foot_x [expr {$res_x + 0.74}]
    set put_y  [expr {$unit_y + 1.645}]
    landing $foot_x $put_y
    rect metal5 [expr {$foot_x - 0.8}] [expr {$put_y - 0.8}] [expr {$foot_x + 0.8}] [expr {$st_y + 0.8}]
    rect metal5 [expr {$tab_x - 1.3}] [expr {$st_y - 0.8}] [expr {$foot_x + 0.8}] [expr {$st_y + 0.8}]
    set pb_x  [expr {$foot_x + 14 * 0.83}]
    set put_h [expr {$unit_y + 9.64 + 0.565 - 1.08}]
    landing $pb_x $put_h
    rect metal5 [expr {$pb_x - 0.8}] [expr {$put_h - 0.8}] [expr {$pb_x + 0.8}] [expr {$pb_y + 0.8}]

    # divider: xda from VDD to PB, xdb from PB to VSS at its ring
    set div_y 34.6
    device sky130_fd_pr__res_high_po_0p35 xda $res_x $div_y l 9.05 nx 7 snake 1
    device sky130_fd_pr__res_high_po_0p35 xdb [expr {$res_x + 7.2}] $div_y l 7.97 nx 3 snake 1
    set da_foot [expr {$div_y + 1.645}]
    landing $foot_x $da_foot
    set db_x [expr {$res_x + 7.2 + 0.74}]
    landing $db_x $da_foot
    rect metal5 [expr {$foot_x - 0.8}] [expr {$da_foot - 0.8}] [expr {$pb_x + 0.8}] [expr {$da_foot + 0.8}]
    set da_head [expr {$div_y + 9.05 + 0.565 - 1.08}]
    set da_x [expr {$foot_x + 6 * 0.83}]
    stack $da_x $da_head li metal3 0.17 1.6
    rect metal3 [expr {$da_x - 0.21}] [expr {$da_head - 0.8}] [expr {$da_x + 0.21}] [expr {$height - 1.0}]
    set db_head [expr {$div_y + 7.97 + 0.565 - 1.08}]
    set db_end [expr {$db_x + 2 * 0.83}]
    stack $db_end $db_head li metal2 0.17 1.6
    lassign [ring xdb] cx cy rx
    set ring_x [expr {$cx + $rx}]
    rect metal2 [expr {$db_end - 0.18}] [expr {$db_head - 0.3}] [expr {$ring_x + 0.2}] [expr {$db_head + 0.3}]
    stack $ring_x $db_head li metal2 0.17 0.6

    # rings of the column to the VSS strap
    foreach y [list [expr {$unit_y + 6.0}] [expr {$div_y + 6.0}]] {
        stack $res_x $y li metal3 0.17 1.0
    }

    # PB bus on metal5, down the left edge to xpu1's foot
    rect metal5 0.1 [expr {$foot_y - 0.74}] 1.7 [expr {$pb_y + 0.8}]
    rect metal5 0.1 [expr {$pb_y - 0.8}] [expr {$pb_x + 0.8}] [expr {$pb_y + 0.8}]
    probe inner PB metal5 0.3 20.0 1.5 21.0

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    terminal pins RFIN {*}$rfin
    rails pins $width $height 2.0
    return [dict merge $pins $inner]
}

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

# ------------------------------------------------------------------------------
# Leaf: lna_out
# ------------------------------------------------------------------------------
# Both halves share one row of N devices and one row of P devices, placed
# common-centroid (dummy, load, transconductor for P, N, N, P, then mirrored)
# with a shorted dummy at each end. Each transconductor is split into two
# devices of five fingers and each load into two of two fingers. Nets run on
# metal4 tracks in the channel between the rows, reached by metal3 verticals.

proc draw_lna_out {} {
    load lna_out -force
    edit

    # rows and channel
    set edge   2.5
    set rail   2.0
    set nbase  3.2
    set track  0.5
    set pitchy 0.9
    set nets   {XP O3P XN OUTP O3N OUTN}

    # device list: name, half, role, n fingers
    set order {
        dummy  -  dummy 2
        2p_a   P  load  2
        1p_a   P  xtor  5
        1n_a   N  xtor  5
        2n_a   N  load  2
        2n_b   N  load  2
        1n_b   N  xtor  5
        1p_b   P  xtor  5
        2p_b   P  load  2
        dummy  -  dummy 2
    }
    set finger {n,xtor 2 n,load 2.5 n,dummy 2.5 p,xtor 4 p,load 5 p,dummy 5}

    # R_f of the P half at the left end, sized for g*R = 1
    set rfp [feedback_resistor xrfp [expr {$edge + 0.6}] $nbase 497]
    set x0 [expr {[dict get $rfp xr] + 1.0}]

    # N row, ring bottoms aligned
    set devices {}
    set x $x0
    set index 0
    foreach {name half role nf} $order {
        set w [dict get $finger n,$role]
        set tag [expr {$role eq "dummy" ? "dn$index" : "xmn$name"}]
        set d [mos nfet_01v8_lvt $tag $x $nbase $w 0.35 $nf {S D}]
        lappend devices [list n $half $role $d]
        set x [expr {[dict get $d xr] + 0.53}]
        incr index
    }
    set xend [expr {$x - 0.53}]

    # channel above the N row
    set ntop 0
    foreach item $devices { set ntop [expr {max($ntop, [dict get [lindex $item 3] yt])}] }
    set ty0 [expr {$ntop + 1.2}]
    set tracky {}
    set k 0
    foreach net $nets {
        dict set tracky $net [expr {$ty0 + $k * $pitchy}]
        incr k
    }
    set pbase [expr {$ty0 + ([llength $nets] - 1) * $pitchy + 1.2}]

    # P row over the channel, same columns as the N row
    set x $x0
    set index 0
    foreach {name half role nf} $order {
        set w [dict get $finger p,$role]
        set tag [expr {$role eq "dummy" ? "dp$index" : "xmp$name"}]
        set d [mos pfet_01v8_lvt $tag $x $pbase $w 0.35 $nf {D S}]
        lappend devices [list p $half $role $d]
        set x [expr {max($x, [dict get $d xr] + 0.53)}]
        incr index
    }
    set ptop 0
    foreach item $devices { set ptop [expr {max($ptop, [dict get [lindex $item 3] yt])}] }

    # R_f of the N half at the right end
    set rfn [feedback_resistor xrfn [expr {max($xend, $x - 0.53) + 1.0}] $nbase 497]
    set width  [expr {[dict get $rfn xr] + 0.6 + $edge}]
    set height [expr {max($ptop, [dict get $rfn yt]) + 1.0 + $rail}]

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # tracks
    foreach net $nets {
        set y [dict get $tracky $net]
        switch -- $net {
            XP - XN     { set xa 0.5; set xb $xend }
            OUTP - OUTN { set xa [expr {[dict get $rfp cx] - 2.1}]; set xb [expr {$width - 0.5}] }
            default     { set xa [expr {[dict get $rfp cx] - 2.1}]; set xb [expr {[dict get $rfn cx] + 2.1}] }
        }
        wire metal4 $track $xa $y $xb $y
    }

    # device terminals to tracks and rails
    foreach item $devices {
        lassign $item type half role d
        set cx [dict get $d cx]
        lassign [dict get $d S] sx1 sx2 sy1 sy2
        lassign [dict get $d D] dx1 dx2 dy1 dy2
        lassign [dict get $d G] gx1 gx2 gy1 gy2
        set sy [expr {($sy1 + $sy2) / 2.0}]
        set dy [expr {($dy1 + $dy2) / 2.0}]
        set gy [expr {($gy1 + $gy2) / 2.0}]
        set xs [expr {[dict get $d xr] - 0.2}]
        set xg [expr {[dict get $d xl] + 0.2}]
        set railc [expr {$type eq "n" ? $rail / 2.0 : $height - $rail / 2.0}]

        # source to its rail
        stack $xs $sy metal2 metal3
        wire metal3 0.4 $xs $sy $xs $railc

        # shorted dummy, every terminal on the rail
        if {$role eq "dummy"} {
            rect metal2 $gx1 [expr {min($sy1, $dy1)}] $gx2 [expr {max($gy2, $sy2, $dy2)}]
            continue
        }

        # gate bar out to the ring's left side
        rect metal2 [dict get $d xl] $gy1 $gx2 $gy2
        if {$role eq "xtor"} {
            set gnet [expr {$half eq "P" ? "XP" : "XN"}]
            set dnet [expr {$half eq "P" ? "OUTP" : "OUTN"}]
        } else {
            set gnet [expr {$half eq "P" ? "OUTP" : "OUTN"}]
            set dnet [expr {$half eq "P" ? "O3P" : "O3N"}]
        }
        foreach {net xx yy} [list $gnet $xg $gy $dnet $cx $dy] {
            set ty [dict get $tracky $net]
            stack $xx $yy metal2 metal3
            wire metal3 0.4 $xx $yy $xx $ty
            stack $xx $ty metal3 metal4
        }
    }

    # R_f ends: top to O3, bottom to the output, ring to VSS
    foreach r [list $rfp $rfn] half {P N} {
        set cx [dict get $r cx]
        foreach {end net dx} [list T O3$half -1.8 B OUT$half 1.8] {
            lassign [dict get $r $end] x1 x2 y1 y2
            set xx [expr {$cx + $dx}]
            set yy [expr {($y1 + $y2) / 2.0}]
            set ty [dict get $tracky $net]
            stack $xx $yy metal1 metal3
            wire metal3 0.4 $xx $yy $xx $ty
            stack $xx $ty metal3 metal4
        }
        set xl [dict get $r xl]
        set yb [dict get $r yb]
        stack $xl [expr {$yb + 0.6}] metal1 metal3
        wire metal3 0.4 $xl [expr {$yb + 0.6}] $xl [expr {$rail / 2.0}]
    }

    # ports
    foreach net {XP XN} {
        set y [dict get $tracky $net]
        stack 1.0 $y metal3 metal4
        terminal pins $net metal3 0 [expr {$y - 0.5}] 1.5 [expr {$y + 0.5}]
    }
    foreach net {OUTP OUTN} {
        set y [dict get $tracky $net]
        stack [expr {$width - 1.0}] $y metal3 metal4
        terminal pins $net metal3 [expr {$width - 1.5}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    rails pins $width $height $rail

    # probed inner nets
    set xm [expr {($x0 + $xend) / 2.0}]
    foreach net {O3P O3N} {
        set y [dict get $tracky $net]
        probe pins $net metal4 [expr {$xm - 0.2}] [expr {$y - 0.2}] [expr {$xm + 0.2}] [expr {$y + 0.2}]
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# The leaves sit in a row on a common VSS rail, in signal order. Their VDD
# rails rise to one bus over the row. Nets between leaves run on metal3 with
# upright jogs on metal4, RFIN on metal4 alone. Instances carry the parent
# netlist's names, so the extracted inner nets match the schematic's.

proc place {leaf x y} {
    getcell $leaf child 0 0 parent [grid $x] [grid $y]
    identify x$leaf
}

# Pin rectangle of a leaf placed at (x, y): layer x1 y1 x2 y2
proc moved {pins name x y} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Net from a pin on a right edge to a pin on a left edge, jogging at xj
proc link {from to xj layer jog width} {
    lassign [centre $from] xa ya
    lassign [centre $to] xb yb
    wire $layer $width $xa $ya $xj $ya
    wire $layer $width $xj $yb $xb $yb
    if {abs($ya - $yb) > 0.001} {
        stack $xj $ya $layer $jog
        stack $xj $yb $layer $jog
        wire $jog $width $xj $ya $xj $yb
    }
}

proc draw_top {} {
    set gap 5.0
    set rail 2.0
    set order {bank lna_in lna_inv lna_out}

    foreach leaf $order {
        set pins($leaf) [draw_$leaf]
    }

    load krabalunfront -force
    edit

    # leaves in a row
    set x 0
    set hmax 0
    foreach leaf $order {
        set at($leaf) $x
        place $leaf $x 0
        set x [expr {$x + [dict get $pins($leaf) width] + $gap}]
        set hmax [expr {max($hmax, [dict get $pins($leaf) height])}]
    }
    set width [expr {$x - $gap}]

    # VSS rail across the gaps
    rect metal3 0 0 $width $rail

    # VDD bus over the row, one strap from each leaf's rail
    set ybus [expr {$hmax + 2.0}]
    rect metal3 0 $ybus $width [expr {$ybus + $rail}]
    foreach leaf $order {
        set h [dict get $pins($leaf) height]
        set xm [expr {$at($leaf) + [dict get $pins($leaf) width] / 2.0}]
        rect metal3 [expr {$xm - 2.0}] [expr {$h - $rail}] [expr {$xm + 2.0}] [expr {$ybus + $rail}]
    }

    # nets between leaves, jogs in the middle of each gap
    set rfin_a [moved $pins(bank) RFIN $at(bank) 0]
    set rfin_b [moved $pins(lna_in) RFIN $at(lna_in) 0]
    set xj [expr {$at(lna_in) - $gap / 2.0}]
    lassign [centre $rfin_a] xa ya
    lassign [centre $rfin_b] xb yb
    wire metal4 2.0 $xa $ya $xj $ya
    wire metal4 2.0 $xj $ya $xj $yb
    wire metal4 2.0 $xj $yb $xb $yb

    set xj [expr {$at(lna_inv) - $gap / 2.0}]
    link [moved $pins(lna_in) X1 $at(lna_in) 0] [moved $pins(lna_inv) X1 $at(lna_inv) 0] \
        $xj metal3 metal4 0.6

    # XP and XN cross the same gap and jog by about the same height. Both rise,
    # so XN, the upper one, jogs first to keep its run clear of XP's.
    set xm [expr {$at(lna_out) - $gap / 2.0}]
    link [moved $pins(lna_inv) XP $at(lna_inv) 0] [moved $pins(lna_out) XP $at(lna_out) 0] \
        [expr {$xm + 0.8}] metal3 metal4 0.6
    link [moved $pins(lna_inv) XN $at(lna_inv) 0] [moved $pins(lna_out) XN $at(lna_out) 0] \
        [expr {$xm - 0.8}] metal3 metal4 0.6

    # ports, in the parent netlist's order
    lassign [centre $rfin_a] xa ya
    pin RFIN metal4 [expr {$xa - 1.0}] [expr {$ya - 1.0}] [expr {$xa + 1.0}] [expr {$ya + 1.0}]
    foreach {name leaf} {CODE0 bank CODE1 bank TRIM bank OUTP lna_out OUTN lna_out} {
        pin $name {*}[moved $pins($leaf) $name $at($leaf) 0]
    }
    pin VDD metal3 0 $ybus $width [expr {$ybus + $rail}]
    pin VSS metal3 0 0 $width $rail

    # nets that benches probe, named as the flattened schematic
    foreach {name leaf} {X1 lna_in XP lna_inv XN lna_inv} {
        lassign [moved $pins($leaf) $name $at($leaf) 0] layer x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        label $name c $layer
    }
    foreach {name leaf} {G lna_in O1 lna_in O2 lna_inv O3P lna_out O3N lna_out S0 bank S1 bank \
                         G0 bank G1 bank ST bank GT bank PB bank B0 bank B1 bank BT bank} {
        lassign [moved $pins($leaf) $name $at($leaf) 0] layer x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        label x${leaf}_$name c $layer
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

draw_top
gds write krabalunfront.gds
quit -noprompt
