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

foreach leaf {bank bank_hb lna_in gm_hb lna_inv lna_out} {
    source [file join $here $leaf.tcl]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# The first band's leaves sit in a row on a common VSS rail, in signal order,
# and their VDD rails rise to one bus over the row. The high band's bank and
# transconductor sit under the first band's, flipped about the VSS rail that
# both rows share, with a VDD bus of their own below, strapped to the upper
# one at the right end. Nets between leaves run on metal3 with upright jogs
# on metal4, RFIN and RFIN_HB on metal4 alone. The code, TRIM and BAND nets
# rise in a column left of both banks, and BAND crosses to the other leaves
# on metal5 over the VSS rail. Instances carry the parent netlist's names, so
# the extracted inner nets match the schematic's.

# Leaf placed at (x, y), flipped about y when flip is v
proc place {leaf x y {flip ""}} {
    getcell $leaf {*}$flip child 0 0 parent [grid $x] [grid $y]
    identify x$leaf
}

# Pin rectangle of a leaf placed at (x, y): layer x1 y1 x2 y2
proc moved {pins name x y {flip ""}} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    if {$flip eq "v"} {
        return [list $layer [expr {$x1 + $x}] [expr {$y - $y2}] [expr {$x2 + $x}] [expr {$y - $y1}]]
    }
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

# Metal3 pin on a left edge, out to x and up to metal4 there
proc stub {pin x} {
    lassign [centre $pin] xp yp
    wire metal3 0.6 $x $yp $xp $yp
    stack $x $yp metal3 metal4
    return $yp
}

proc draw_top {} {
    set gap 5.0
    set rail 2.0
    set upper {bank lna_in lna_inv lna_out}
    set lower {bank_hb gm_hb}
    set column(bank_hb) bank
    set column(gm_hb) lna_in

    foreach leaf [concat $upper $lower] {
        set pins($leaf) [draw_$leaf]
    }

    load krabalunfront -force
    edit

    # first band in a row, high band under its bank and input stage, each
    # column as wide as its wider leaf
    set x 0
    set hmax 0
    set hlow 0
    foreach leaf $upper {
        set span [dict get $pins($leaf) width]
        foreach low $lower {
            if {$column($low) eq $leaf} {
                set at($low) $x
                place $low $x 0 v
                set span [expr {max($span, [dict get $pins($low) width])}]
                set hlow [expr {max($hlow, [dict get $pins($low) height])}]
                set lowend [expr {$x + [dict get $pins($low) width]}]
            }
        }
        set at($leaf) $x
        place $leaf $x 0
        set x [expr {$x + $span + $gap}]
        set hmax [expr {max($hmax, [dict get $pins($leaf) height])}]
    }
    set width [expr {$x - $gap}]
    foreach leaf $upper { set flip($leaf) "" }
    foreach leaf $lower { set flip($leaf) v }

    # VSS rails across the gaps of both rows
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {-$rail}] $lowend 0

    # VDD buses over and under, one strap from each leaf's rail
    set ybus [expr {$hmax + 2.0}]
    set ylow [expr {-$hlow - 2.0}]
    rect metal3 0 $ybus $width [expr {$ybus + $rail}]
    rect metal3 0 [expr {$ylow - $rail}] $lowend $ylow
    foreach leaf $upper {
        set h [dict get $pins($leaf) height]
        set xm [expr {$at($leaf) + [dict get $pins($leaf) width] / 2.0}]
        rect metal3 [expr {$xm - 2.0}] [expr {$h - $rail}] [expr {$xm + 2.0}] [expr {$ybus + $rail}]
    }
    foreach leaf $lower {
        set h [dict get $pins($leaf) height]
        set xm [expr {$at($leaf) + [dict get $pins($leaf) width] / 2.0}]
        rect metal3 [expr {$xm - 2.0}] [expr {$ylow - $rail}] [expr {$xm + 2.0}] [expr {$rail - $h}]
    }
    set xs [expr {$width + 2.0}]
    rect metal3 [expr {$lowend - 0.1}] [expr {$ylow - $rail}] [expr {$xs + 1.0}] $ylow
    rect metal3 [expr {$width - 0.1}] $ybus [expr {$xs + 1.0}] [expr {$ybus + $rail}]
    stack $xs [expr {$ylow - $rail / 2.0}] metal3 metal4 1.6 1.6
    stack $xs [expr {$ybus + $rail / 2.0}] metal3 metal4 1.6 1.6
    wire metal4 1.6 $xs [expr {$ylow - $rail / 2.0}] $xs [expr {$ybus + $rail / 2.0}]

    # RFIN and RFIN_HB, each from its bank to its input stage
    foreach {bank input net} {bank lna_in RFIN bank_hb gm_hb RFIN_HB} {
        set from [moved $pins($bank) $net $at($bank) 0 $flip($bank)]
        set to [moved $pins($input) $net $at($input) 0 $flip($input)]
        set xj [expr {$at($input) - $gap / 2.0}]
        lassign [centre $from] xa ya
        lassign [centre $to] xb yb
        wire metal4 2.0 $xa $ya $xj $ya
        wire metal4 2.0 $xj $ya $xj $yb
        wire metal4 2.0 $xj $yb $xb $yb
        set rf($net) $from
    }

    # X1, with the high band's transconductor joining the jog from below
    set xj [expr {$at(lna_inv) - $gap / 2.0}]
    set x1a [moved $pins(lna_in) X1 $at(lna_in) 0]
    set x1b [moved $pins(lna_inv) X1 $at(lna_inv) 0]
    link $x1a $x1b $xj metal3 metal4 0.6
    set x1c [moved $pins(gm_hb) X1 $at(gm_hb) 0 v]
    lassign [centre $x1c] xc yc
    lassign [centre $x1a] xa ya
    wire metal3 0.6 $xc $yc $xj $yc
    stack $xj $yc metal3 metal4
    wire metal4 0.6 $xj $yc $xj $ya
    stack $xj $ya metal3 metal4

    # XP and XN cross the same gap and jog by about the same height. Both rise,
    # so XN, the upper one, jogs first to keep its run clear of XP's.
    set xm [expr {$at(lna_out) - $gap / 2.0}]
    link [moved $pins(lna_inv) XP $at(lna_inv) 0] [moved $pins(lna_out) XP $at(lna_out) 0] \
        [expr {$xm + 0.8}] metal3 metal4 0.6
    link [moved $pins(lna_inv) XN $at(lna_inv) 0] [moved $pins(lna_out) XN $at(lna_out) 0] \
        [expr {$xm - 0.8}] metal3 metal4 0.6

    # code, TRIM and BAND in a column left of both banks, up to the ports
    set top $hmax
    set xcol -1.0
    foreach net {CODE0 CODE1 TRIM BAND} {
        stub [moved $pins(bank) $net $at(bank) 0] $xcol
        set yb [stub [moved $pins(bank_hb) $net $at(bank_hb) 0 v] $xcol]
        wire metal4 0.6 $xcol $yb $xcol $top
        set column($net) $xcol
        set xcol [expr {$xcol - 1.6}]
    }

    # BAND over the VSS rail on metal5, down a riser beside each input stage
    # and the unit stage
    set xb $column(BAND)
    stack $xb 0 metal4 metal5
    set xend [expr {$at(lna_inv) - 0.9}]
    wire metal5 1.6 $xb 0 $xend 0
    foreach {leaf xr} [list lna_in [expr {$at(lna_in) - 0.9}] gm_hb [expr {$at(gm_hb) - 0.9}] lna_inv $xend] {
        set yp [stub [moved $pins($leaf) BAND $at($leaf) 0 $flip($leaf)] $xr]
        stack $xr 0 metal4 metal5
        wire metal4 0.6 $xr $yp $xr 0
    }

    # ports, in the parent netlist's order
    foreach net {RFIN RFIN_HB} {
        lassign [centre $rf($net)] xa ya
        pin $net metal4 [expr {$xa - 1.0}] [expr {$ya - 1.0}] [expr {$xa + 1.0}] [expr {$ya + 1.0}]
    }
    foreach net {CODE0 CODE1 TRIM BAND} {
        set xc $column($net)
        pin $net metal4 [expr {$xc - 0.3}] [expr {$top - 1.0}] [expr {$xc + 0.3}] $top
    }
    foreach {name leaf} {OUTP lna_out OUTN lna_out} {
        pin $name {*}[moved $pins($leaf) $name $at($leaf) 0]
    }
    pin VDD metal3 0 $ybus $width [expr {$ybus + $rail}]
    pin VSS metal3 0 [expr {-$rail}] $width $rail

    # nets that benches probe, named as the flattened schematic
    foreach {name leaf} {X1 lna_in XP lna_inv XN lna_inv} {
        lassign [moved $pins($leaf) $name $at($leaf) 0] layer x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        label $name c $layer
    }
    set probes {
        lna_in  {G O1}
        gm_hb   {G}
        lna_inv {O2}
        lna_out {O3P O3N}
        bank    {S0 S1 G0 G1 ST GT PB B0 B1 BT P0 P1}
        bank_hb {S0 S1 G0 G1 ST GT PB B0 B1 BT}
    }
    foreach {leaf names} $probes {
        foreach name $names {
            lassign [moved $pins($leaf) $name $at($leaf) 0 $flip($leaf)] layer x1 y1 x2 y2
            setbox $x1 $y1 $x2 $y2
            label x${leaf}_$name c $layer
        }
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

draw_top
gds write krabalunfront.gds
quit -noprompt
