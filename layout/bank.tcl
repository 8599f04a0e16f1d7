# ==============================================================================
# bank.tcl   MIM bank of either band, and the first band's leaf
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

# ------------------------------------------------------------------------------
# Sizes, read from a netlist
# ------------------------------------------------------------------------------

# Finger width, length and finger count of a MOS line, as mos takes them
proc fingers {netlist device} {
    set size [sizes $netlist $device]
    set nf [expr {[dict exists $size nf] ? [dict get $size nf] : 1}]
    return [list [expr {double([dict get $size w]) / $nf}] [dict get $size l] $nf]
}

# Snake of n segments for a res_high_po line. Magic reads a snake of n
# segments of length s as n s + 0.13 (n - 1) - 4.16 um. Each s is kept to
# whole hundredths, because a half length off the 5 nm grid leaves steps in
# the bends that read as extra length. Returns s.
proc meander {netlist device x y n} {
    set size [sizes $netlist $device]
    set s [expr {round(([dict get $size l] + 4.16 - 0.13 * ($n - 1)) / $n * 100.0) / 100.0}]
    set kind [string map {. p} [format "%.2f" [dict get $size w]]]
    device sky130_fd_pr__res_high_po_$kind $device $x $y l $s nx $n snake 1
    return $s
}

# ------------------------------------------------------------------------------
# First driver stage
# ------------------------------------------------------------------------------
# An inverter, or a NOR or NAND of a code bit and BAND. Each side of a gate
# is one two-finger device whose gate pads alternate, so each finger takes
# its own input: the code bit at the outer pads, BAND at the inner ones,
# joined on metal1 between the devices. The p device is mirrored to bring
# its BAND pad over the n device's, and in the series pair BAND sits next to
# the supply, as in the netlists. Strips are listed left to right before
# mirroring (S supply, B output, - series node). Both rings close on metal1
# to the second inverter's rings at x2. Returns B's metal2 lane, the outer
# pads' metal2 and BAND's exit from the inner strap.

set first_strips {
    inverter {n {S B}   p {S B}}
    nor      {n {S B S} p {S - B}}
    nand     {n {B - S} p {S B S}}
}

# gate pads start this far beyond the diffusion
set pad_near {nfet_01v8 0.16 pfet_01v8 0.205}

proc first_stage {netlist kind bit x nbase pbase x2} {
    global first_strips pad_near
    set nf [expr {$kind eq "inverter" ? 1 : 2}]

    foreach side {n p} type {nfet_01v8 pfet_01v8} base [list $nbase $pbase] {
        set size [sizes $netlist x$side${bit}a]
        set w [dict get $size w]
        set l [dict get $size l]
        device sky130_fd_pr__$type x$side${bit}a $x $base w $w l $l nf $nf \
            topc 1 botc 1 viagl 100 viagr 100
        set mirror [expr {$side eq "p" && $nf == 2 ? -1 : 1}]
        if {$mirror < 0} {
            select cell x$side${bit}a
            sideways
        }
        lassign [ring x$side${bit}a] cx cy rx ry
        set hw    [expr {$w / 2.0}]
        set pitch [pitch $type $l $nf]

        # supply strips to the ring, output strips to the lane
        set k 0
        foreach role [dict get $first_strips $kind $side] {
            set sx [expr {$cx + $mirror * [sdx 0 $pitch $nf $k]}]
            incr k
            if {$role eq "-"} {
                set series [list [expr {$sx - 0.085}] [expr {$cy - 0.085}] [expr {$sx + 0.085}] [expr {$cy + 0.085}]]
            }
            if {$role eq "S" && $sx < $cx} {
                rect metal1 [expr {$cx - $rx + 0.09}] [expr {$cy - $hw}] [expr {$sx + 0.115}] [expr {$cy + $hw}]
            } elseif {$role eq "S"} {
                rect metal1 [expr {$sx - 0.115}] [expr {$cy - $hw}] [expr {$cx + $rx - 0.09}] [expr {$cy + $hw}]
            } elseif {$role eq "B"} {
                rect metal1 [expr {$sx - 0.185}] [expr {$cy - 0.215}] [expr {$sx + 0.185}] [expr {$cy + 0.215}]
                rect via1   [expr {$sx - 0.13}] [expr {$cy - 0.13}] [expr {$sx + 0.13}] [expr {$cy + 0.13}]
                rect metal2 [expr {min($sx - 0.185, $cx + 0.09)}] [expr {$cy - 0.215}] [expr {$cx + 0.46}] [expr {$cy + 0.215}]
            }
        }

        # ring to the second inverter's ring
        rect metal1 [expr {$cx + $rx - 0.09}] [expr {$cy - 0.15}] [expr {$x2 + 0.09}] [expr {$cy + 0.15}]

        # gate pads as outer x, inner x, outer y, inner y, each y at the
        # pad's edge nearer the diffusion
        set near  [dict get $pad_near $type]
        set first [expr {$cx + $mirror * [gatex 0 $pitch $nf 0]}]
        set last  [expr {$cx + $mirror * [gatex 0 $pitch $nf [expr {$nf - 1}]]}]
        if {$side eq "n"} {
            set pad(n) [list $first $last [expr {$cy - $hw - $near}] [expr {$cy + $hw + $near}]]
            set lane   [list [expr {$cx + 0.09}] [expr {$cx + 0.46}]]
            set gap    [expr {($cy + $ry + $pbase) / 2.0}]
        } else {
            set pad(p) [list $last $first [expr {$cy + $hw + $near}] [expr {$cy - $hw - $near}]]
        }
    }

    # inner pads joined across the gap
    set inner [lindex $pad(n) 1]
    rect metal1 [expr {$inner - 0.145}] [lindex $pad(n) 3] [expr {$inner + 0.145}] [lindex $pad(p) 3]

    # Outer pads: a via1 landing reached from the left on metal2, on both
    # devices where the code bit drives both, else a stub for metal1 area.
    set pads {}
    foreach side [expr {$nf == 2 ? {n p} : {n}}] {
        lassign $pad($side) gx - y1
        set out [expr {$side eq "n" ? -1 : 1}]
        set y2 [expr {$y1 + $out * 0.375}]
        rect metal1 [expr {$gx - 0.525}] $y1 [expr {$gx + 0.145}] $y2
        rect metal2 [expr {$gx - 0.525}] $y1 [expr {$gx - 0.155}] $y2
        rect via1 [expr {$gx - 0.47}] [expr {$y1 + $out * 0.06}] [expr {$gx - 0.21}] [expr {$y1 + $out * 0.32}]
        lappend pads [list [expr {$gx - 0.155}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }
    if {$nf == 1} {
        lassign $pad(p) gx - y1
        rect metal1 [expr {$gx - 0.145}] $y1 [expr {$gx + 0.145}] [expr {$y1 + 0.315}]
    }

    set stage [dict create lane $lane pads $pads band [list [expr {$inner + 0.145}] $gap]]
    if {[info exists series]} {
        dict set stage series $series
    }
    return $stage
}

# ------------------------------------------------------------------------------
# Bank of either band
# ------------------------------------------------------------------------------
# cell and netlist name the leaf, input its RF port. gate is nor or nand, the
# first stage of each code bit with BAND.

proc mim_bank {cell netlist input gate} {

    # The kit's SRAM library also holds a cell named bank, and load would
    # read that one from the search path, so the cell is made new in memory.
    if {[cellname list exists $cell] ne 0} {
        cellname rename $cell ${cell}_replaced
    }
    cellname create $cell
    load $cell

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    # Left to right: code and BAND lanes, VDD strap, drivers, VSS strap,
    # switches, the S0 riser and the S via stacks, then the MIM array of
    # cu1a cu1b over cu0. xpu1 fills the gap between the two bits, xpu0 runs
    # in a band over the array. Everything right of the switches follows the
    # switches' ring and the unit.

    set unit      [dict get [sizes $netlist xcu0] w]
    set input_x   {0.4 0.8}
    set band_x    {1.6 2.2}
    set vdd_x     {2.5 3.5}
    set stage_a_x 2.29
    set stage_b_x 4.85
    set vss_x     7.5
    set band_in_y 18.0
    set unit0_y   3.6
    set top_y     [expr {$unit0_y + $unit + 2.65}]
    set pu0_y     [expr {$top_y + $unit + 0.8}]
    set bridge_y  [expr {$top_y + $unit + 1.5}]

    # GT and PB cross over the S1 bridge on metal5, so a large unit raises
    # them and the top rail
    set gt_y      [expr {max(44.8, $bridge_y + 4.0)}]
    set pb_y      [expr {$gt_y + 3.4}]
    set height    [expr {$pb_y + 3.8}]

    # Rows from the bottom: bit 0, xpu1, bit 1 and the trim bit, at 0.3,
    # 12.4, 24.8 and 36.3 um or higher where the row below needs the room.
    # Each p device stands its n device's finger plus 2.37 um over the n.
    set pu1_x    2.06
    set pu1_n    15
    set bit_y(0) 0.3
    foreach bit {0 1 t} {
        set size [fingers $netlist xn${bit}b]
        set p_y($bit) [expr {$bit_y($bit) + [lindex $size 0] + 2.37}]
        set nfet($bit) [mos nfet_01v8 xn${bit}b $stage_b_x $bit_y($bit) {*}$size {S D}]
        set pfet($bit) [mos pfet_01v8 xp${bit}b $stage_b_x $p_y($bit) {*}[fingers $netlist xp${bit}b] {D S}]
        if {$bit eq "0"} {
            set pu1_y [expr {max(12.4, [dict get $pfet(0) yt] + 0.9)}]
            set seg1  [meander $netlist xpu1 $pu1_x $pu1_y $pu1_n]
            lassign [ring xpu1] - cy - ry
            set bit_y(1) [expr {max(24.8, $cy + $ry + 1.685)}]
        } elseif {$bit eq "1"} {
            set bit_y(t) [expr {max(36.3, [dict get $pfet(1) yt] + 1.47)}]
        }
    }

    # switches right-aligned, the wider one at switch_x clear of the pull-downs
    set switch_x [expr {max(10.1, [dict get $nfet(0) xr] + 0.85, [dict get $nfet(1) xr] + 0.85)}]
    lassign [fingers $netlist xsw0] w0 l0 nf0
    lassign [fingers $netlist xsw1] w1 l1 nf1
    set nf [expr {max($nf0, $nf1)}]
    set sw1 [mos nfet_01v8_lvt xsw1 [expr {$switch_x + ($nf - $nf1) * [pitch nfet_01v8_lvt $l1 $nf1]}] \
        $bit_y(1) $w1 $l1 $nf1 {S D}]
    set sw0 [mos nfet_01v8_lvt xsw0 [expr {$switch_x + ($nf - $nf0) * [pitch nfet_01v8_lvt $l0 $nf0]}] \
        $bit_y(0) $w0 $l0 $nf0 {S D}]

    # xpu0 ends about 40 um right of the switches, and the trim column keeps
    # clear of it
    set edge     [dict get $sw1 xr]
    set riser_x  [list [expr {$edge + 0.47}] [expr {$edge + 0.77}]]
    set stack_x  [list [expr {$edge + 1.12}] [expr {$edge + 2.32}]]
    set left_x   [expr {$edge + 3.52}]
    set right_x  [expr {$left_x + $unit + 3.1}]
    set column_x [expr {max($right_x + $unit + 5.7, $edge + 42.0)}]
    set width    [expr {$column_x + 34.4}]

    # --------------------------------------------------------------------------
    # Rails and straps
    # --------------------------------------------------------------------------
    # The VSS strap widens over xpu1 and meets sw1's source bus, which
    # carries the RF current of branch 1. Its wide part ends at least 0.5 um
    # over bit 1's pull-down bus, because Magic reads a smaller step there,
    # under xpu0's tie, as a met3.3c spacing.

    rect metal3 0 0 $width 2.0
    rect metal3 0 [expr {$height - 2.0}] $width $height
    rect metal3 [lindex $vdd_x 0] 2.5 [lindex $vdd_x 1] $height
    set strap_y [expr {$pu1_y - 0.2}]
    set meet_y  [expr {max([lindex [dict get $sw1 S] 3], [lindex [dict get $nfet(1) S] 3] + 0.5)}]
    rect metal3 $vss_x 0 11.5 $strap_y
    rect metal3 $vss_x $strap_y 13.7 $meet_y

    # --------------------------------------------------------------------------
    # MIM array
    # --------------------------------------------------------------------------
    # Units are squares with the bottom plate on metal3. The kit draws each
    # bottom-plate contact as a via3 strip right of the plate, so the units'
    # strips give the RF input on metal4 between the columns.

    device sky130_fd_pr__cap_mim_m3_1 xcu1a $left_x  $top_y   {*}[sizes $netlist xcu1a]
    device sky130_fd_pr__cap_mim_m3_1 xcu1b $right_x $top_y   {*}[sizes $netlist xcu1b]
    device sky130_fd_pr__cap_mim_m3_1 xcu0  $left_x  $unit0_y {*}[sizes $netlist xcu0]

    # the bus starts at the left column's strips, and the right unit's strip
    # drops to it
    set strip_x  [list [expr {$left_x + $unit + 1.36}] [expr {$left_x + $unit + 1.84}]]
    set strip_xr [list [expr {$right_x + $unit + 1.36}] [expr {$right_x + $unit + 1.84}]]
    rect metal4 [lindex $strip_x 0] [expr {$unit0_y + $unit + 0.1}] [lindex $strip_x 1] [expr {$top_y + 0.4}]
    rect metal4 [expr {[lindex $strip_xr 0] - 0.16}] 14.5 [lindex $strip_xr 1] [expr {$top_y + 0.4}]
    set rf [list metal4 [lindex $strip_x 0] 7.0 $width 15.0]

    # S1: the two unit top plates joined on metal5 across the input strip.
    # Via4 can't sit on a plate's via3 field, so each plate gets a metal4
    # tab over its top edge to carry the via4.
    foreach x [list [expr {$left_x + $unit - 1.4}] [expr {$right_x + 1.8}]] {
        rect metal4 [expr {$x - 1.4}] [expr {$top_y + $unit - 0.6}] [expr {$x + 1.4}] [expr {$bridge_y + 1.4}]
        stack $x $bridge_y metal4 metal5 2.6 2.6
    }
    rect metal5 [expr {$left_x + $unit - 2.95}] [expr {$bridge_y - 1.45}] [expr {$right_x + 3.35}] [expr {$bridge_y + 1.45}]

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------
    # Both stand with the source below. Each gate's two bars meet in a metal2
    # riser left of the ring, where the driver comes in.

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
    # Snakes of 0.35 um poly, their segment lengths from the netlist

    set pu0_n 47
    set pu0_x [expr {([lindex $riser_x 0] + [lindex $riser_x 1]) / 2.0 - 0.74}]

    # A small unit lowers the band into sw1's ring, so it keeps the poly
    # resistor's 0.48 um from the ring's diffusion.
    set pu0_y [expr {max($pu0_y, [dict get $sw1 yt] + 0.75)}]
    set seg0 [meander $netlist xpu0 $pu0_x $pu0_y $pu0_n]

    # xpu1: PB at the first segment's foot, S1 at the last segment's head.
    # S1 rises on metal4 over sw1's edge and crosses the S0 riser once into
    # the S1 stack, which keeps S0 to S1 coupling low. PB passes under the
    # VDD strap on metal2 to the PB bus on metal5 at the left edge.
    set foot_y [expr {$pu1_y + 1.645}]
    stack [expr {$pu1_x + 0.74}] $foot_y li metal2 0.17 1.6
    rect metal2 0.4 [expr {$foot_y - 0.45}] [expr {$pu1_x + 0.92}] [expr {$foot_y + 0.45}]
    stack 0.9 $foot_y metal2 metal5 0.5 0.5
    set s1_x [expr {$pu1_x + 0.74 + ($pu1_n - 1) * 0.83}]
    set s1_y [expr {$pu1_y + $seg1 + 0.565 - 1.08}]
    stack $s1_x $s1_y li metal4 0.17 1.6
    rect metal4 [expr {$s1_x - 0.21}] [expr {$s1_y - 0.8}] [expr {$s1_x + 0.21}] [expr {[dict get $node S1] + 0.5}]
    rect metal4 [expr {$s1_x - 0.21}] [expr {[dict get $node S1] - 0.5}] [lindex $stack_x 0] [expr {[dict get $node S1] + 0.5}]

    # xpu0: S0 at the first segment's foot, down the riser to the S0 stack,
    # and PB at the last segment's head, up to the PB bus
    set riser_mid [expr {([lindex $riser_x 0] + [lindex $riser_x 1]) / 2.0}]
    stack $riser_mid [expr {$pu0_y + 1.645}] li metal3 0.17 1.6
    rect metal3 [lindex $riser_x 0] [dict get $node S0] [lindex $riser_x 1] [expr {$pu0_y + 2.5}]
    set head0_x [expr {$pu0_x + 0.74 + ($pu0_n - 1) * 0.83}]
    set head0_y [expr {$pu0_y + $seg0 + 0.565}]
    stack $head0_x [expr {$head0_y - 1.08}] li metal3 0.17 1.6
    rect metal3 [expr {$head0_x - 0.21}] [expr {$head0_y - 1.88}] [expr {$head0_x + 0.21}] [expr {$pb_y + 0.3}]
    stack $head0_x $pb_y metal3 metal5

    # p-tap rings to VSS, xpu0's along a strap up from the drivers' VSS
    stack 10.5 $pu1_y li metal3 2.0 0.17
    set tie_y [lindex [ring xpu0] 1]
    stack $pu0_x $tie_y li metal2 0.17 1.0
    rect metal2 [expr {$vss_x + 0.2}] [expr {$tie_y - 0.4}] $pu0_x [expr {$tie_y + 0.4}]
    stack [expr {$vss_x + 0.5}] $tie_y metal2 metal3 0.6 0.6
    rect metal3 $vss_x $meet_y [expr {$vss_x + 1.0}] [expr {$tie_y + 0.5}]

    # --------------------------------------------------------------------------
    # Gate drivers
    # --------------------------------------------------------------------------
    # The first stage of each code bit is a gate with BAND, the trim's an
    # inverter. Each input comes in from its terminal up a metal2 lane at the
    # left edge. BAND leaves each gate between its devices on metal1 for a
    # trunk on metal3 left of the VDD strap. B rises in the first stage's lane
    # to the second inverter's four gate bars, and G leaves from its drains
    # to the switch's gate riser.

    set pins {}
    foreach bit {0 1 t} pin {CODE0 CODE1 TRIM} {
        set base  $bit_y($bit)
        set pbase $p_y($bit)
        set nb    $nfet($bit)
        set pb    $pfet($bit)
        set in_y  [expr {max(3.3, $base + 1.225)}]
        set kind [expr {$bit eq "t" ? "inverter" : $gate}]
        set first [first_stage $netlist $kind $bit $stage_a_x $base $pbase $stage_b_x]

        # input: the pads' stubs from a lane that rises to the terminal
        set lo [expr {$in_y - 0.3}]
        set hi [expr {$in_y + 0.3}]
        foreach pad [dict get $first pads] {
            lassign $pad x2 y1 y2
            rect metal2 [lindex $input_x 0] $y1 $x2 $y2
            set lo [expr {min($lo, $y1)}]
            set hi [expr {max($hi, $y2)}]
        }
        rect metal2 [lindex $input_x 0] $lo [lindex $input_x 1] $hi
        stack 0.6 $in_y metal2 metal3
        terminal pins $pin metal3 0 [expr {$in_y - 0.5}] 1.2 [expr {$in_y + 0.5}]

        # BAND: the inner pads' strap out to the trunk
        if {$kind ne "inverter"} {
            lassign [dict get $first band] exit_x exit_y
            set trunk [expr {([lindex $band_x 0] + [lindex $band_x 1]) / 2.0}]
            rect metal1 $trunk [expr {$exit_y - 0.15}] $exit_x [expr {$exit_y + 0.15}]
            stack $trunk $exit_y metal1 metal3
            lappend band_ys $exit_y
        }

        # series node of the NOR or NAND, P or N by the side that holds it
        if {[dict exists $first series]} {
            set series_net [expr {$kind eq "nor" ? "P$bit" : "N$bit"}]
            probe inner $series_net metal1 {*}[dict get $first series]
        }

        # B: first drains, then the second inverter's bars
        lassign [dict get $first lane] b1 b2
        rect metal2 $b1 [lindex [dict get $nb GB] 2] $b2 [lindex [dict get $pb G] 3]
        set by [lindex [dict get $nb G] 3]
        probe inner [string toupper B$bit] metal2 $b1 $by $b2 [expr {$by + 0.3}]
        foreach bar [list [dict get $nb GB] [dict get $nb G] [dict get $pb G]] {
            rect metal2 $b1 [lindex $bar 2] [lindex $bar 0] [lindex $bar 3]
        }
        set bx [dict get $pb cx]
        rect metal1 [expr {$bx - 0.13}] [lindex [dict get $nb G] 2] [expr {$bx + 0.13}] [lindex [dict get $pb GB] 3]

        # G: second drains joined right of the gate bars, then across to the
        # switch's riser between the two devices
        set gx [expr {[lindex [dict get $nb G] 1] + 0.18}]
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
        rect nwell [expr {$stage_a_x - 0.265}] [expr {$pbase - 0.265}] [expr {[dict get $pb xr] + 0.265}] [expr {[dict get $pb yt] + 0.265}]
    }

    # BAND trunk, and the terminal on its own height between the bits
    rect metal3 [lindex $band_x 0] [expr {min([lindex $band_ys 0], $band_in_y - 0.3) - 0.21}] \
        [lindex $band_x 1] [expr {max([lindex $band_ys end], $band_in_y + 0.3) + 0.21}]
    rect metal3 1.2 [expr {$band_in_y - 0.3}] [lindex $band_x 0] [expr {$band_in_y + 0.3}]
    terminal pins BAND metal3 0 [expr {$band_in_y - 0.5}] 1.2 [expr {$band_in_y + 0.5}]

    # --------------------------------------------------------------------------
    # Trim branch and open-node bias
    # --------------------------------------------------------------------------
    # A column right of the array: the trim unit over the input bus with its
    # switch above it, then xput and the divider. The unit's strip drops to
    # the bus on metal4. ST joins the unit's top-plate tab, the switch's
    # drain and xput on metal5 over the unit. GT and PB run on metal5 over
    # the array, clear of the S1 bridge.

    set cut     [dict get [sizes $netlist xcut] w]
    set unit_y  17.0
    set sw_y    [expr {$unit_y + $cut + 2.0}]
    set res_x   [expr {$column_x + 18.9}]
    set strap_x [list [expr {$column_x + 17.3}] [expr {$column_x + 18.7}]]

    device sky130_fd_pr__cap_mim_m3_1 xcut $column_x $unit_y {*}[sizes $netlist xcut]
    set strip [expr {$column_x + $cut + 1.36}]
    rect metal4 $strip 14.5 [expr {$strip + 0.48}] [expr {$unit_y + 0.5}]

    set swt [mos nfet_01v8_lvt xswt $column_x $sw_y {*}[fingers $netlist xswt] {D S}]

    # ST: tab over the unit's top edge, up to the drain bus
    set tab_x [expr {$column_x + 5.8}]
    set d [dict get $swt D]
    set dy [expr {([lindex $d 2] + [lindex $d 3]) / 2.0}]
    rect metal4 [expr {$tab_x - 1.4}] [expr {$unit_y + $cut - 0.6}] [expr {$tab_x + 1.4}] [expr {$dy + 0.25}]
    stack $tab_x $dy metal2 metal4 2.4 1.8
    set st_y [expr {$unit_y + $cut + 1.6}]
    stack $tab_x $st_y metal4 metal5 2.6 1.3
    probe inner ST metal4 [expr {$tab_x - 1.2}] [expr {$unit_y + $cut}] [expr {$tab_x - 0.6}] [expr {$unit_y + $cut + 0.6}]

    # GT: both gate bars to a riser left of the ring, on up to gt_y and metal5
    set gb [dict get $swt GB]
    set gx [gate_riser $swt]
    probe inner GT metal2 $gx [lindex $gb 3] [expr {$gx + 0.28}] [expr {[lindex $gb 3] + 0.3}]
    rect metal2 $gx [lindex [dict get $swt G] 2] [expr {$gx + 0.28}] [expr {$gt_y + 0.3}]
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
    set put_n 15
    set seg_t [meander $netlist xput $res_x $unit_y $put_n]
    set foot_x [expr {$res_x + 0.74}]
    set put_y  [expr {$unit_y + 1.645}]
    landing $foot_x $put_y
    rect metal5 [expr {$foot_x - 0.8}] [expr {$put_y - 0.8}] [expr {$foot_x + 0.8}] [expr {$st_y + 0.8}]
    rect metal5 [expr {$tab_x - 1.3}] [expr {$st_y - 0.8}] [expr {$foot_x + 0.8}] [expr {$st_y + 0.8}]
    set pb_x  [expr {$foot_x + ($put_n - 1) * 0.83}]
    set put_h [expr {$unit_y + $seg_t + 0.565 - 1.08}]
    landing $pb_x $put_h
    rect metal5 [expr {$pb_x - 0.8}] [expr {$put_h - 0.8}] [expr {$pb_x + 0.8}] [expr {$pb_y + 0.8}]

    # divider: xda from VDD to PB, xdb from PB to VSS at its ring
    set div_y 34.6
    set da_n  7
    set db_n  3
    set seg_a [meander $netlist xda $res_x $div_y $da_n]
    set seg_b [meander $netlist xdb [expr {$res_x + 7.2}] $div_y $db_n]
    set da_foot [expr {$div_y + 1.645}]
    landing $foot_x $da_foot
    set db_x [expr {$res_x + 7.2 + 0.74}]
    landing $db_x $da_foot
    rect metal5 [expr {$foot_x - 0.8}] [expr {$da_foot - 0.8}] [expr {$pb_x + 0.8}] [expr {$da_foot + 0.8}]
    set da_head [expr {$div_y + $seg_a + 0.565 - 1.08}]
    set da_x [expr {$foot_x + ($da_n - 1) * 0.83}]
    stack $da_x $da_head li metal3 0.17 1.6
    rect metal3 [expr {$da_x - 0.21}] [expr {$da_head - 0.8}] [expr {$da_x + 0.21}] [expr {$height - 1.0}]
    set db_head [expr {$div_y + $seg_b + 0.565 - 1.08}]
    set db_end [expr {$db_x + ($db_n - 1) * 0.83}]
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

    terminal pins $input {*}$rf
    rails pins $width $height 2.0
    return [dict merge $pins $inner]
}

# ------------------------------------------------------------------------------
# Leaf: bank
# ------------------------------------------------------------------------------

proc draw_bank {} {
    global here
    return [mim_bank bank [file join $here .. netlist bank.sp] RFIN nor]
}
