# ==============================================================================
# bank.tcl   first-band bank, drawn by draw_bank
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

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
