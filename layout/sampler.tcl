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
# Each device's w, l and nf come from its line in netlist/sampler.sp, so the
# drawing and the schematic never hold two copies of a size. The generator
# takes the width of one finger.

proc sizes {path device} {
    set lines {}
    foreach line [split [read [set file [open $path]]] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file

    set found [lsearch -all -inline -regexp $lines "^$device\\s"]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] lines for $device, one expected"
    }
    set values {}
    foreach key {w l nf} {
        if {[regexp "\\s$key=(\[0-9.\]+)(\\s|\$)" [lindex $found 0] -> value]} {
            dict set values $key $value
        }
    }
    return $values
}

set netlist [file join $here .. netlist sampler.sp]
set switch_n [sizes $netlist xsn]
set switch_p [sizes $netlist xsp]
set hold     [sizes $netlist xch]

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The N switch stands on the VSS rail and the P switch hangs under the VDD
# rail, in one column at the left, with the MIM to their right. OUT takes the
# inner buses of both devices and leaves on the left through the channel
# between them. H takes the outer buses, rises on metal3 near the devices'
# right ends and crosses on metal4 to the top plate. The MIM's bottom plate
# overlaps the VSS rail, which joins it on metal3.
#
# H is put on the strips at both ends of each device, which are the larger
# junctions, because capacitance on OUT costs the front end gain while H's
# sits beside 0.5 pF.

proc draw_sampler {nsize psize hold} {
    load sampler -force
    edit

    set rail   2.0
    set edge   2.6
    set gap    2.2
    set nbase  2.6

    # switches, rings tied by the caller so that each body has its own rail
    dict with nsize {
        set sn [mos nfet_01v8_lvt xsn $edge $nbase [expr {$w / $nf}] $l $nf {S D} 0]
    }
    set ntop [expr {[dict get $sn yt] + 0.265}]
    dict with psize {
        set sp [mos pfet_01v8_lvt xsp $edge [expr {$ntop + $gap}] [expr {$w / $nf}] $l $nf {D S} 0]
    }
    set height [expr {[dict get $sp yt] + 0.265 + 0.3 + $rail}]

    # MIM, bottom plate on the VSS rail
    set xm [expr {max([dict get $sn xr], [dict get $sp xr]) + 3.0}]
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
    if {$my2 + 0.3 > $height - $rail} {
        set height [expr {$my2 + 0.3 + $rail}]
    }

    # supply rails
    rect metal3 0 0 $width $rail
    rect metal3 0 [expr {$height - $rail}] $width $height

    # bodies: the N ring to VSS and the P ring to VDD, on their right sides
    set xr [dict get $sn xr]
    wire metal1 0.3 $xr [expr {[dict get $sn yb] + 0.3}] $xr 1.0
    stack $xr 1.0 metal1 metal3
    set xr [dict get $sp xr]
    wire metal1 0.3 $xr [expr {[dict get $sp yt] - 0.3}] $xr [expr {$height - 1.0}]
    stack $xr [expr {$height - 1.0}] metal1 metal3

    # OUT: inner buses joined on metal3 near their left ends, out through
    # the channel to the left edge
    lassign [dict get $sn D] x1 x2 y1 y2
    set xo [expr {$x1 + 0.6}]
    set yon [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $sp D] x1 x2 y1 y2
    set yop [expr {($y1 + $y2) / 2.0}]
    stack $xo $yon metal2 metal3
    stack $xo $yop metal2 metal3
    wire metal3 0.42 $xo $yon $xo $yop
    set ych [expr {($ntop + [dict get $sp yb] - 0.265) / 2.0}]
    wire metal3 0.6 0 $ych $xo $ych
    pin OUT metal3 0 [expr {$ych - 0.3}] 0.6 [expr {$ych + 0.3}]

    # H: outer buses joined on metal3 near their right ends, then on metal4
    # to the MIM's top plate
    lassign [dict get $sn S] x1 x2 y1 y2
    set xh [expr {min($x2, [lindex [dict get $sp S] 1]) - 0.6}]
    set yhn [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $sp S] x1 x2 y1 y2
    set yhp [expr {($y1 + $y2) / 2.0}]
    stack $xh $yhn metal2 metal3
    stack $xh $yhp metal2 metal3
    wire metal3 0.42 $xh $yhn $xh $yhp
    set yh [expr {($my1 + $my2) / 2.0}]
    stack $xh $yh metal3 metal4
    wire metal4 1.0 $xh $yh [expr {$mx1 + 2.0}] $yh
    setbox [expr {$mx1 + 1.0}] [expr {$yh - 0.2}] [expr {$mx1 + 1.4}] [expr {$yh + 0.2}]
    label H c metal4

    # CK: both gate bars of the N switch meet in a riser left of its ring
    set gt [dict get $sn G]
    set gb [dict get $sn GB]
    set gx [expr {[dict get $sn xl] - 0.55}]
    rect metal2 $gx [lindex $gt 2] [lindex $gt 0] [lindex $gt 3]
    rect metal2 $gx [lindex $gb 2] [lindex $gb 0] [lindex $gb 3]
    rect metal2 $gx [lindex $gb 2] [expr {$gx + 0.28}] [lindex $gt 3]
    set yck [dict get $sn cy]
    stack [expr {$gx + 0.14}] $yck metal2 metal3
    wire metal3 0.6 0 $yck [expr {$gx + 0.14}] $yck
    pin CK metal3 0 [expr {$yck - 0.3}] 0.6 [expr {$yck + 0.3}]

    # CKB: the P switch's top gate bar, out left of its ring
    lassign [dict get $sp G] gx1 gx2 gy1 gy2
    set gx [expr {[dict get $sp xl] - 0.55}]
    rect metal2 $gx $gy1 $gx1 $gy2
    set yckb [expr {($gy1 + $gy2) / 2.0}]
    stack [expr {$gx + 0.14}] $yckb metal2 metal3
    wire metal3 0.5 0 $yckb [expr {$gx + 0.14}] $yckb
    pin CKB metal3 0 [expr {$yckb - 0.25}] 0.6 [expr {$yckb + 0.25}]

    pin VDD metal3 0 [expr {$height - $rail}] $width $height
    pin VSS metal3 0 0 $width $rail
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

draw_sampler $switch_n $switch_p $hold
gds write sampler.gds
quit -noprompt
