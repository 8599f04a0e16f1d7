# ==============================================================================
# primitives.tcl   drawing primitives on the kit's device generators
# ==============================================================================
# Sourced by the layout scripts. Coordinates are in um and are rounded to the
# 5 nm grid.

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc grid {x} { return [expr {int(round($x * 200.0))}] }

proc setbox {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Wire of width w from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via stack centred at (x, y) from one metal to another. Each cut area is at
# least w by h, and both metals are carried past it on every side, which meets
# the one-direction enclosure rules whichever way the wires leave.
set metals {li metal1 metal2 metal3 metal4 metal5}
set cuts   {mcon via1 via2 via3 via4}
set cutmin {0.17 0.26 0.32 0.32 1.18}
set carry  {{0.05 0.05} {0.05 0.05} {0.05 0.05} {0.05 0.05} {0.05 0.15}}

proc stack {x y from to {w 0} {h 0}} {
    global metals cuts cutmin carry
    set lo [lsearch $metals $from]
    set hi [lsearch $metals $to]
    for {set i $lo} {$i < $hi} {incr i} {
        set cw [expr {max($w, [lindex $cutmin $i]) / 2.0}]
        set ch [expr {max($h, [lindex $cutmin $i]) / 2.0}]
        foreach layer [lrange $metals $i [expr {$i + 1}]] e [lindex $carry $i] {
            rect $layer [expr {$x - $cw - $e}] [expr {$y - $ch - $e}] [expr {$x + $cw + $e}] [expr {$y + $ch + $e}]
        }
        rect [lindex $cuts $i] [expr {$x - $cw}] [expr {$y - $ch}] [expr {$x + $cw}] [expr {$y + $ch}]
    }
}

# Via1 cut area with metal1 and metal2 carried 0.03 um past both ends in y
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Both gate bars of a wired MOS joined by a metal2 riser left of its ring.
# Returns the riser's left edge.
proc gate_riser {m} {
    set gt [dict get $m G]
    set gb [dict get $m GB]
    set gx [expr {[dict get $m xl] - 0.55}]
    rect metal2 $gx [lindex $gt 2] [lindex $gt 0] [lindex $gt 3]
    rect metal2 $gx [lindex $gb 2] [lindex $gb 0] [lindex $gb 3]
    rect metal2 $gx [lindex $gb 2] [expr {$gx + 0.28}] [lindex $gt 3]
    return $gx
}

# Stack from a narrow contact on li up to a metal5 landing of full width
proc landing {x y} {
    stack $x $y li metal4 0.17 1.6
    stack $x $y metal4 metal5 1.3 1.3
}

# Leaf port: painted, labelled and recorded in the leaf's pin dict
proc terminal {var name layer x1 y1 x2 y2} {
    upvar $var pins
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
}

# Inner net that a testbench probes: labelled and recorded
proc probe {var name layer x1 y1 x2 y2} {
    upvar $var pins
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
}

# Supply rails of a leaf as ports, and the leaf's size
proc rails {var width height rail} {
    upvar $var pins
    terminal pins VSS metal3 0 0 $width $rail
    terminal pins VDD metal3 0 [expr {$height - $rail}] $width $height
    dict set pins width $width
    dict set pins height $height
}

# Device from the kit's generator, origin at (x, y)
proc device {type name x y args} {
    set params [dict merge [sky130::${type}_defaults] $args]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$type $name {*}$params
}

# Centre of a placed generator cell and the half spans of its guard ring's
# centre lines, which sit 0.265 um inside the cell's bounding box
proc ring {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}] \
                 [expr {($x2 - $x1) / 400.0 - 0.265}] [expr {($y2 - $y1) / 400.0 - 0.265}]]
}

# ------------------------------------------------------------------------------
# MOS geometry of the generator, device centred on its origin
# ------------------------------------------------------------------------------
# A finger's S/D strip k (0 to nf) is metal1 0.23 um wide at x = (k - nf/2) p
# over the diffusion height w. Gate pads sit 0.16 to 0.39 um beyond the
# diffusion (0.205 to 0.435 on a pfet), one per finger at x = (j - (nf - 1)/2) p.
# The pitch p and the contacted pad rows follow the generator's rules, read
# from its draw procedure or from the kit's common rule set.

proc rule {type key} {
    if {[regexp "\\m$key\\s+(\[0-9.\]+)" [info body sky130::sky130_fd_pr__${type}_draw] -> value]} {
        return $value
    }
    return [dict get $sky130::ruleset $key]
}

# Fingers shorter than min_effl are drawn min_effl long between the contacts.
# Magic snaps each half of that length to the 5 nm grid, so the pitch at
# l = 0.15 comes out 0.48 um, not 0.475.
proc pitch {type l nf} {
    if {$nf > 1} {
        set l [expr {ceil(max($l, [rule $type min_effl]) * 100.0 - 0.001) / 100.0}]
    }
    return [expr {$l + 2 * [rule $type gate_to_diffcont]}]
}

# Below min_allc the gate pads of a multi-finger device alternate, even
# fingers below the diffusion and odd ones above
proc alternating {type l nf} { return [expr {$nf > 1 && $l < [rule $type min_allc]}] }

proc sdx {x p nf k} { return [expr {$x + ($k - $nf / 2.0) * $p}] }
proc gatex {x p nf j} { return [expr {$x + ($j - ($nf - 1) / 2.0) * $p}] }

# ------------------------------------------------------------------------------
# Wired MOS device
# ------------------------------------------------------------------------------
# Places a generator device with gate pads at both ends and its guard ring
# tied through metal1 on the ring's sides, then straps it on metal2: a source
# bus and a drain bus across the diffusion (lower first, as order gives), and
# a gate bar over the top pads, 0.5 um tall on metal2 so that a via2 fits over
# the ring. Where the pads alternate, the bottom bar is strapped the same way
# and returned as GB, and the caller must join it to G. The ring joins the
# source bus, so the body is the source, unless tie is 0 and the caller ties
# the ring itself. Returns a dict of the centre, the ring's centre lines and
# every bus as x1 x2 y1 y2.

proc mos {type name x y w l nf {order {S D}} {tie 1}} {
    device sky130_fd_pr__$type $name $x $y w $w l $l nf $nf \
        topc 1 botc 1 viagl 100 viagr 100
    lassign [ring $name] cx cy rx ry
    set p  [pitch $type $l $nf]
    set h  [expr {$w / 2.0}]
    set bw [expr {min(($w - 0.14) / 2.0, 2.0)}]

    # bus heights
    set lo [list [expr {$cy - $h}] [expr {$cy - $h + $bw}]]
    set hi [list [expr {$cy + $h - $bw}] [expr {$cy + $h}]]
    if {[lindex $order 0] eq "S"} {
        set sy $lo; set dy $hi
    } else {
        set sy $hi; set dy $lo
    }

    # source and drain vias, strips alternate from S at k = 0
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [sdx $cx $p $nf $k]
        set yy [expr {$k % 2 == 0 ? $sy : $dy}]
        via1 [expr {$sx - 0.13}] [expr {[lindex $yy 0] + 0.03}] [expr {$sx + 0.13}] [expr {[lindex $yy 1] - 0.03}]
    }
    set xl [expr {$cx - $rx}]
    set xr [expr {$cx + $rx}]
    set dxl [sdx $cx $p $nf 1]
    set dxr [sdx $cx $p $nf [expr {$nf % 2 == 1 ? $nf : $nf - 1}]]

    # source bus, tied to the ring on both sides
    rect metal2 [expr {$xl - 0.13}] [lindex $sy 0] [expr {$xr + 0.13}] [lindex $sy 1]
    if {$tie} {
        foreach rxx [list $xl $xr] {
            via1 [expr {$rxx - 0.13}] [expr {[lindex $sy 0] + 0.03}] [expr {$rxx + 0.13}] [expr {[lindex $sy 1] - 0.03}]
        }
    }

    # drain bus
    rect metal2 [expr {$dxl - 0.13}] [lindex $dy 0] [expr {$dxr + 0.13}] [lindex $dy 1]

    # gate bars over both pad rows, on metal2 too where pads are contacted
    set both [alternating $type $l $nf]
    set gx1 [expr {[gatex $cx $p $nf 0] - 0.2}]
    set gx2 [expr {[gatex $cx $p $nf [expr {$nf - 1}]] + 0.2}]
    set gt [list [expr {$cy + $h + 0.145}] [expr {$cy + $h + 0.405}]]
    set gb [list [expr {$cy - $h - 0.405}] [expr {$cy - $h - 0.145}]]
    rect metal1 $gx1 [lindex $gb 0] $gx2 [lindex $gb 1]
    rect metal1 $gx1 [lindex $gt 0] $gx2 [lindex $gt 1]
    set gt [list [lindex $gt 0] [expr {[lindex $gt 0] + 0.5}]]
    rect metal2 $gx1 [lindex $gt 0] $gx2 [lindex $gt 1]
    if {$both} {
        set gb [list [expr {[lindex $gb 1] - 0.5}] [lindex $gb 1]]
        rect metal2 $gx1 [lindex $gb 0] $gx2 [lindex $gb 1]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set gxx [gatex $cx $p $nf $j]
        if {$both && $j % 2 == 0} {
            rect via1 [expr {$gxx - 0.13}] [expr {[lindex $gb 1] - 0.26}] [expr {$gxx + 0.13}] [lindex $gb 1]
        } else {
            rect via1 [expr {$gxx - 0.13}] [lindex $gt 0] [expr {$gxx + 0.13}] [expr {[lindex $gt 0] + 0.26}]
        }
    }

    set buses [dict create cx $cx cy $cy xl $xl xr $xr yb [expr {$cy - $ry}] yt [expr {$cy + $ry}] \
        S [list [expr {$xl - 0.13}] [expr {$xr + 0.13}] {*}$sy] \
        D [list [expr {$dxl - 0.13}] [expr {$dxr + 0.13}] {*}$dy] \
        G [list $gx1 $gx2 {*}$gt]]
    if {$both} {
        dict set buses GB [list $gx1 $gx2 {*}$gb]
    }
    return $buses
}

# ------------------------------------------------------------------------------
# Straight poly resistor
# ------------------------------------------------------------------------------
# res_high_po of one segment, body upright, with metal1 on the left side of
# its p-tap ring. Returns the centre, the ring's centre lines and the metal1
# end contacts T and B as x1 x2 y1 y2.

proc res {name x y w l} {
    set kind [format "res_high_po_%s" [string map {. p} [format "%.2f" $w]]]
    device sky130_fd_pr__$kind $name $x $y w $w l $l viagl 100
    lassign [ring $name] cx cy rx ry
    set hw [expr {$w / 2.0 - 0.02}]
    return [dict create cx $cx cy $cy xl [expr {$cx - $rx}] xr [expr {$cx + $rx}] \
        yb [expr {$cy - $ry}] yt [expr {$cy + $ry}] \
        T [list [expr {$cx - $hw}] [expr {$cx + $hw}] [expr {$cy + $ry - 2.67}] [expr {$cy + $ry - 0.625}]] \
        B [list [expr {$cx - $hw}] [expr {$cx + $hw}] [expr {$cy - $ry + 0.625}] [expr {$cy - $ry + 2.67}]]]
}

# ------------------------------------------------------------------------------
# Sizes, read from a netlist
# ------------------------------------------------------------------------------
# Each device's w, l and nf come from its line in a netlist, so the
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
