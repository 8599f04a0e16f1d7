# ==============================================================================
# lna_out.tcl   output stage, drawn by draw_lna_out
# ==============================================================================
# Sourced by core.tcl, which holds the shared primitives and the top cell.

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
