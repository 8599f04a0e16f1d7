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
# Leaves
# ------------------------------------------------------------------------------

foreach leaf {bank lna_in lna_inv lna_out} {
    source [file join $here $leaf.tcl]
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
