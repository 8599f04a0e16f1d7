# ==============================================================================
# sampler.tcl   sampling switch and hold capacitor, drawn as one cell
# ==============================================================================
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl

drc off
snap internal

set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]

# ------------------------------------------------------------------------------
# Sizes, read from the netlist
# ------------------------------------------------------------------------------

set netlist [file join $here .. netlist sampler.sp]
set switch [sizes $netlist xsn]
set hold   [sizes $netlist xch]

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The switch stands on the VSS rail at the left, with the MIM to its right.
# OUT takes the switch's upper bus and leaves on the left edge on metal3. H
# takes the lower bus, which ends at both outer strips, the larger junctions,
# because capacitance on OUT costs the front end gain while H's sits beside
# 0.5 pF. H rises on metal3 near the device's right end and crosses on metal4
# to the top plate. The MIM's bottom plate overlaps the VSS rail, which joins
# it on metal3.

proc draw_sampler {size hold} {
    load sampler -force
    edit

    set rail   2.0
    set edge   2.6
    set base   2.6

    # switch, its ring tied by the caller to the VSS rail
    dict with size {
        set sn [mos nfet_01v8_lvt xsn $edge $base [expr {$w / $nf}] $l $nf {S D} 0]
    }
    set height [expr {[dict get $sn yt] + 0.265 + 0.6}]

    # MIM, bottom plate on the VSS rail
    set xm [expr {[dict get $sn xr] + 3.0}]
    dict with hold {
        device sky130_fd_pr__cap_mim_m3_1 xch $xm 0.3 w $w l $l
    }
    select cell xch
    lassign [box values] mx1 my1 mx2 my2
    set mx1 [expr {$mx1 / 200.0}]
    set mx2 [expr {$mx2 / 200.0}]
    set my1 [expr {$my1 / 200.0}]
    set my2 [expr {$my2 / 200.0}]
    set width [expr {$mx2 + 0.5}]
    set height [expr {max($height, $my2 + 0.3)}]

    # supply rail, and the body ring to it on the ring's right side
    rect metal3 0 0 $width $rail
    set xr [dict get $sn xr]
    wire metal1 0.3 $xr [expr {[dict get $sn yb] + 0.3}] $xr 1.0
    stack $xr 1.0 metal1 metal3

    # OUT: upper bus to the left edge on metal3
    lassign [dict get $sn D] x1 x2 y1 y2
    set yo [expr {($y1 + $y2) / 2.0}]
    set xo [expr {$x1 + 0.6}]
    stack $xo $yo metal2 metal3
    wire metal3 0.6 0 $yo $xo $yo
    pin OUT metal3 0 [expr {$yo - 0.3}] 0.6 [expr {$yo + 0.3}]

    # H: lower bus near its right end, up on metal3, across on metal4
    lassign [dict get $sn S] x1 x2 y1 y2
    set xh [expr {$x2 - 0.6}]
    set yhn [expr {($y1 + $y2) / 2.0}]
    set yh [expr {($my1 + $my2) / 2.0}]
    stack $xh $yhn metal2 metal3
    wire metal3 0.42 $xh $yhn $xh $yh
    stack $xh $yh metal3 metal4
    wire metal4 1.0 $xh $yh [expr {$mx1 + 2.0}] $yh
    setbox [expr {$mx1 + 1.0}] [expr {$yh - 0.2}] [expr {$mx1 + 1.4}] [expr {$yh + 0.2}]
    label H c metal4

    # CK: both gate bars meet in a riser left of the ring
    set gx [gate_riser $sn]
    set yck [dict get $sn cy]
    stack [expr {$gx + 0.14}] $yck metal2 metal3
    wire metal3 0.6 0 $yck [expr {$gx + 0.14}] $yck
    pin CK metal3 0 [expr {$yck - 0.3}] 0.6 [expr {$yck + 0.3}]

    pin VSS metal3 0 0 $width $rail
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

draw_sampler $switch $hold
gds write sampler.gds
quit -noprompt
