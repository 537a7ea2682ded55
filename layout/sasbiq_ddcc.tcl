# sasbiq_ddcc: the class-AB DDCC, drawn in rows of kit devices
#
# We draw the devices in horizontal rows. Every MOS is placed with its gate
# contacts at the bottom only (topc 0), so its source and drain strips rise
# straight into the routing channel above the row on met1 and its gate drops
# into the channel below. Each channel holds one met2 track per net, and
# nets that meet more than one channel are joined by met3 trunks, over the
# devices for signals and in a corridor on the west side for the bias nets.

# Grid of the routing
set ddcc_pitch 0.56
set ddcc_edge 0.45

# Geometry of a kit MOS cell drawn with topc 0, from its lower-left corner
proc ddcc_mos_geom {type w l nf} {
    set p [expr {$l + 0.29}]
    if {[string match *pfet* $type]} {
        dict set g cy 0.835
        dict set g gy0 0.40
        dict set g gy1 0.63
        dict set g h [expr {$w + 1.31}]
    } else {
        dict set g cy 0.785
        dict set g gy0 0.395
        dict set g gy1 0.625
        dict set g h [expr {$w + 1.26}]
    }
    dict set g p $p
    dict set g width [expr {1.14 + $nf * $p}]
    dict set g gw [expr {max($l - 0.04, 0.29)}]
    return $g
}

# A connection from a device to the track of $net in channel $ch, on met1
proc ddcc_tap {ch net x y} {
    lappend ::ddcc_taps [list $ch $net $x $y]
}

# Contact from li to met1 under a riser
proc ddcc_mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc ddcc_row {base below above} {
    set ::ddcc_base $base
    set ::ddcc_below $below
    set ::ddcc_above $above
    set ::ddcc_top $base
}

# Abutted MOS units sharing one guard ring line, left to right from x.
# Each unit is {name columns gate}, with one net per source/drain strip.
# The ring is tapped to $body at the group's upper-left corner.
proc ddcc_group {type w l nf body x units} {
    set g [ddcc_mos_geom $type $w $l $nf]
    set y $::ddcc_base
    set p [dict get $g p]
    set h [dict get $g h]
    set ux $x
    foreach unit $units {
        lassign $unit name cols gate
        device $name $type $ux $y 0 w $w l $l nf $nf topc 0
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$ux + 0.57 + $k * $p}]
            ddcc_tap $::ddcc_above [lindex $cols $k] $cx [expr {$y + $h - 0.6}]
        }
        set gy1 [expr {$y + [dict get $g gy1]}]
        if {$nf > 1} {
            set half [expr {[dict get $g gw] / 2.0}]
            rect metal1 [expr {$ux + 0.57 + 0.5 * $p - $half}] [expr {$y + [dict get $g gy0]}] \
                [expr {$ux + 0.57 + ($nf - 0.5) * $p + $half}] $gy1
        }
        ddcc_tap $::ddcc_below $gate [expr {$ux + 0.57 + 0.5 * $p}] $gy1
        set ux [expr {$ux + [dict get $g width]}]
    }
    ddcc_mcon $x [expr {$y + $h}]
    ddcc_tap $::ddcc_above $body $x [expr {$y + $h - 0.145}]
    set ::ddcc_top [expr {max($::ddcc_top, $y + $h)}]
    set ::ddcc_right [expr {max($::ddcc_right, $ux)}]
    return $ux
}

# A series string of nx high-poly units from one generator call. LVS merges
# series resistors, so a long resistor is drawn as a string of shorter units
# of the same width. Heads are joined alternately at the top and bottom.
# The string starts at the bottom head of unit 0 and ends at unit nx-1.
proc ddcc_resistor {name x l nx first last} {
    set y $::ddcc_base
    set h [expr {$l + 5.29}]
    device $name sky130_fd_pr__res_high_po_1p41 $x $y 0 w 1.41 l $l nx $nx
    for {set k 0} {$k < $nx - 1} {incr k} {
        set left [expr {$x + 0.615 + 1.89 * $k}]
        set right [expr {$left + 1.89 + 1.31}]
        if {$k % 2 == 0} {
            rect metal1 $left [expr {$y + $h - 1.3}] $right [expr {$y + $h - 0.595}]
        } else {
            rect metal1 $left [expr {$y + 0.595}] $right [expr {$y + 1.3}]
        }
    }
    ddcc_tap $::ddcc_below $first [expr {$x + 1.27}] [expr {$y + 1.6}]
    set cx [expr {$x + 1.27 + 1.89 * ($nx - 1)}]
    if {$nx % 2 == 1} {
        ddcc_tap $::ddcc_above $last $cx [expr {$y + $h - 1.6}]
    } else {
        ddcc_tap $::ddcc_below $last $cx [expr {$y + 1.6}]
    }
    ddcc_mcon $x [expr {$y + $h}]
    ddcc_tap $::ddcc_above vss $x [expr {$y + $h - 0.145}]
    set ::ddcc_top [expr {max($::ddcc_top, $y + $h)}]
    return [expr {$x + 1.13 + 1.41 * $nx + 0.48 * ($nx - 1)}]
}

# Deep n-well over a row of isolated p-wells. Walls of n-well split it into
# one p-well per compartment, each {x0 x1} of ring lines.
proc ddcc_deep_well {compartments top} {
    set x0 [expr {[lindex $compartments 0 0] - 1.4}]
    set x1 [expr {[lindex $compartments end 1] + 1.4}]
    set y0 [expr {$::ddcc_base - 1.4}]
    set y1 [expr {$top + 1.4}]
    box values $x0 $y0 $x1 $y1
    # the kit's proc reads the box in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    for {set k 1} {$k < [llength $compartments]} {incr k} {
        set left [expr {[lindex $compartments [expr {$k - 1}] 1] + 0.35}]
        set right [expr {[lindex $compartments $k 0] - 0.35}]
        rect nwell $left $y0 $right $y1
    }
    # ring to vdd
    set rx [expr {$x0 + 0.6}]
    ddcc_mcon $rx [expr {$y1 + 0.03}]
    ddcc_tap $::ddcc_above vdd $rx [expr {$y1 - 0.12}]
    set ::ddcc_top [expr {max($::ddcc_top, $y1 + 0.5)}]
}

# Tracks of a channel, bottom to top, starting above the row below it.
# A track named NET+ serves the row above when NET is also used below.
proc ddcc_channel {ch tracks {height 0}} {
    set y0 [expr {$::ddcc_top + $::ddcc_edge + 0.3}]
    set ::ddcc_tracks($ch) $tracks
    set ::ddcc_y0($ch) $y0
    set n [llength $tracks]
    set top [expr {$y0 + ($n - 1) * $::ddcc_pitch + $::ddcc_edge + 0.3}]
    return [expr {max($top, $::ddcc_top + $height)}]
}

proc ddcc_track_y {ch name} {
    set k [lsearch -exact $::ddcc_tracks($ch) $name]
    if {$k < 0} {
        error "no track $name in channel $ch"
    }
    return [expr {$::ddcc_y0($ch) + $k * $::ddcc_pitch}]
}

# Taps from the row above go to NET+ where the channel has one
proc ddcc_tap_track {ch net y} {
    if {$y > $::ddcc_y0($ch) && [lsearch -exact $::ddcc_tracks($ch) "$net+"] >= 0} {
        return "$net+"
    }
    return $net
}

proc ddcc_via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ddcc_via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ddcc_reach {ch name x} {
    lappend ::ddcc_reach($ch,$name) $x
}

# Risers and their vias, then the tracks that join them. Taps of one
# track closer than a via pitch share one via and a met1 bridge, because
# a riser from below and one from above can land side by side.
proc ddcc_draw_taps {} {
    array unset risers
    foreach tap $::ddcc_taps {
        lassign $tap ch net x y
        set name [ddcc_tap_track $ch $net $y]
        set ty [ddcc_track_y $ch $name]
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
        lappend risers($ch,$name) $x
    }
    foreach key [array names risers] {
        lassign [split $key ,] ch name
        set ty [ddcc_track_y $ch $name]
        set last -1000
        foreach x [lsort -real $risers($key)] {
            if {$x - $last < 0.6} {
                rect metal1 [expr {$last - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
            } else {
                ddcc_via1 $x $ty
                set last $x
            }
            ddcc_reach $ch $name $x
        }
    }
}

# A met3 trunk at x over every track of $net and $net+, with any extra
# span in $extend (y values it must reach)
proc ddcc_trunk {net x {width 0.4} {extend {}}} {
    set ys $extend
    foreach ch [array names ::ddcc_tracks] {
        foreach name [list $net "$net+"] {
            if {[lsearch -exact $::ddcc_tracks($ch) $name] >= 0} {
                set ty [ddcc_track_y $ch $name]
                ddcc_via2 $x $ty
                ddcc_reach $ch $name $x
                lappend ys $ty
            }
        }
    }
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

proc ddcc_draw_tracks {} {
    foreach key [array names ::ddcc_reach] {
        lassign [split $key ,] ch name
        set xs $::ddcc_reach($key)
        set ty [ddcc_track_y $ch $name]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.16}]
    }
}

proc draw_sasbiq_ddcc {} {
    set ::ddcc_taps {}
    array unset ::ddcc_tracks
    array unset ::ddcc_y0
    array unset ::ddcc_reach
    start_cell sasbiq_ddcc

    # the trunk corridor takes the west side, rows start east of it
    set left 20.0
    set ::ddcc_right 0
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt

    # vss rail, then a band for the south pins
    set ::ddcc_top 7.0
    set top [ddcc_channel 0 {nb ncas ncz}]

    # row 0: tails and bias sinks
    ddcc_row $top 0 1
    set units {}
    foreach k {1 2 3 4 5} {
        lappend units [list XMTA1_$k {vss sa1} nb] [list XMTA2_$k {vss sa2} nb]
    }
    set x [ddcc_group $nfet 9 1 1 vss $left $units]
    set units {}
    foreach k {1 2 3 4 5} {
        lappend units [list XMTB1_$k {vss sb1} nb] [list XMTB2_$k {vss sb2} nb]
    }
    set x [ddcc_group $nfet 10.8 1 1 vss [expr {$x + 0.6}] $units]
    set x [ddcc_group $nfet 10 1 6 vss [expr {$x + 0.6}] {
        {XMS {vss gp vss gp vss gp vss} nb}
    }]
    set x [ddcc_group $nfet 10 1 1 vss $x {{XMB2 {vss nb} nb}}]
    set x [ddcc_group $nfet 5 1 1 vss [expr {$x + 0.6}] {
        {XMB3 {vss pcas} nb} {XMB7 {vss pcz} nb}
    }]
    set x [ddcc_group $nfet 1.5 0.5 1 vss [expr {$x + 0.6}] {{XMB6 {trl ncas} ncas}}]
    set x [ddcc_group $nfet 0.42 0.5 1 vss [expr {$x + 0.6}] {
        {XMB12A {trl1 trl} ncas} {XMB12B {vss trl1} ncas}
    }]
    set x [ddcc_group $nfet 1.75 1 1 vss [expr {$x + 0.6}] {{XMB10 {trn ncz} ncz}}]
    set x [ddcc_group $nfet 0.42 0.25 1 vss [expr {$x + 0.6}] {
        {XMB13A {trn1 trn} ncz} {XMB13B {trn2 trn1} ncz} {XMB13C {trn3 trn2} ncz} {XMB13D {vss trn3} ncz}
    }]
    set top [ddcc_channel 1 {sa1 sa2 sb1 sb2 gp nb pcas pcz trl1 trl ncas trn3 trn2 trn1 trn ncz vss y1 y2 y3 xs}]

    # row 1: input pairs in one deep n-well, a p-well per device piece.
    # Each pair is ABBA along the row, and every piece, the two middle ones
    # too, sits alone in its compartment, so each sees the same n-well walls
    # on both sides. The dummies at the ends have p-wells of their own on vss.
    ddcc_row [expr {$top + 1.4}] 1 2
    set x [expr {$left + 3.0}]
    set wells {}
    foreach {pair w one two gone gtwo s1 s2} {
        A 8 XM1A XM2A y1 y2 sa1 sa2
        B 9.6 XM1B XM2B y3 xs sb1 sb2
    } {
        # dummy, A, B, B, A, dummy, each compartment on its body net
        set compartments [list \
            vss [list [list XD${pair}1 {vss vss} vss]] \
            $s1 [list [list ${one}_1 [list $s1 d1] $gone]] \
            $s2 [list [list ${two}_1 [list $s2 d2] $gtwo]] \
            $s2 [list [list ${two}_2 [list $s2 d2] $gtwo]] \
            $s1 [list [list ${one}_2 [list $s1 d1] $gone]] \
            vss [list [list XD${pair}2 {vss vss} vss]]]
        foreach {body units} $compartments {
            set start $x
            set x [ddcc_group $nfet $w 0.5 1 $body $x $units]
            lappend wells [list $start $x]
            set x [expr {$x + 1.7}]
        }
    }
    ddcc_deep_well $wells $::ddcc_top
    set pair_center [expr {([lindex $wells 0 0] + [lindex $wells end 1]) / 2.0}]
    set top [ddcc_channel 2 {sa1 sa2 sb1 sb2 d1 d2 vdd vss e1 ncas nd nd2 ncz}]

    # row 2: NMOS mirror and the N side of the current sensing
    ddcc_row $top 2 3
    set x [ddcc_group $nfet 13.335 1 2 vss $left {{XNCZN {nz3 zn nz3} ncz}}]
    set x [ddcc_group $nfet 10 0.25 1 vss [expr {$x + 0.6}] {
        {XNZN_1 {vss nz3} nd2} {XNZN_2 {vss nz3} nd2}
        {XN1_1 {vss ns1} nd} {XNZP_1 {vss nz1} nd} {XN1_2 {vss ns1} nd}
        {XNZP_2 {vss nz1} nd} {XN1_3 {vss ns1} nd} {XNZP_3 {vss nz1} nd}
        {XNZN_3 {vss nz3} nd2} {XNZN_4 {vss nz3} nd2}
    }]
    set x [ddcc_group $nfet 10 1 1 vss [expr {$x + 0.6}] {
        {XNC2 {ns2 nd2} ncz} {XNC1_1 {ns1 nd} ncz} {XNCZP_1 {nz1 zp} ncz}
        {XNCZP_2 {nz1 zp} ncz} {XNC1_2 {ns1 nd} ncz} {XNCZI {nz2 pd2} ncz}
    }]
    set x [ddcc_group $nfet 7.5 0.25 1 vss [expr {$x + 0.6}] {
        {XN2_1 {vss ns2} nd2} {XNZI_1 {vss nz2} nd} {XNZI_2 {vss nz2} nd} {XN2_2 {vss ns2} nd2}
    }]
    # the mirror ends at the east, so that node a stays short
    set x [ddcc_group $nfet 8 0.5 1 vss [expr {$x + 0.6}] {
        {XDL1 {vss vss} vss}
        {XMNL1_1 {vss g1} e1} {XMNL2_1 {vss g2} e1} {XMNL2_2 {vss g2} e1} {XMNL1_2 {vss g1} e1}
        {XDL2 {vss vss} vss}
        {XMNC1_1 {g1 e1} ncas} {XMNC2_1 {g2 a} ncas} {XMNC2_2 {g2 a} ncas} {XMNC1_2 {g1 e1} ncas}
    }]
    set top [ddcc_channel 3 {vss g1 g2 e1 ns1 nz1 nz2 ns2 nz3 nd zp nd2 pd2 zn a gn}]

    # row 3: the followers' NMOS, each on its own p-well
    ddcc_row [expr {$top + 1.4}] 3 4
    # placed so that XMN ends under XMP, at the east end of row 4
    set x [expr {$left + 70.0}]
    set start $x
    set x [ddcc_group $nfet 8 0.18 1 gp $x {
        {XM4_1 {gp vdd} a} {XM4_2 {gp vdd} a} {XM4_3 {gp vdd} a}
    }]
    set wells [list [list $start $x]]
    set x [expr {$x + 1.7}]
    set start $x
    set units {}
    foreach k {1 2 3 4 5 6} {
        lappend units [list XMN_$k {x pd} gn]
    }
    set x [ddcc_group $nfet 10 0.18 1 x $x $units]
    set follower_end $x
    lappend wells [list $start $x]
    ddcc_deep_well $wells $::ddcc_top
    # the deep n-well keeps 4.5 um from the PMOS wells above
    set top [ddcc_channel 4 {vdd x pd gp pd+ pd2 a} 6.6]

    # row 4: P side of the current sensing, and the two PMOS on own wells,
    # XMP ending above XMN
    ddcc_row $top 4 5
    set units {}
    foreach k {1 2 3 4} {
        lappend units [list XPZN_$k {vdd pz3} pd2]
    }
    foreach k {1 2 3} {
        lappend units [list XP2_$k {vdd ps2} pd2] [list XPZI_$k {vdd pz2} pd]
    }
    foreach k {1 2 3 4 5 6} {
        lappend units [list XP1_$k {vdd ps1} pd] [list XPZP_$k {vdd pz1} pd]
    }
    foreach k {5 6 7 8} {
        lappend units [list XPZN_$k {vdd pz3} pd2]
    }
    set x [ddcc_group $pfet 14 0.7 1 vdd $left $units]
    rect nwell [expr {$left - 0.265}] [expr {$::ddcc_base - 0.265}] \
        [expr {$x + 0.265}] [expr {$::ddcc_top + 0.265}]
    set xmp_width [dict get [ddcc_mos_geom $pfet 14 0.35 4] width]
    set xm3_width [dict get [ddcc_mos_geom $pfet 11.25 0.35 2] width]
    set x [expr {$follower_end - $xmp_width - 2.0 - $xm3_width}]
    set x [ddcc_group $pfet 11.25 0.35 2 gn $x {{XM3 {gn vss gn} a}}]
    set x [ddcc_group $pfet 14 0.35 4 x [expr {$x + 2.0}] {{XMP {x nd x nd x} gp}}]
    set top [ddcc_channel 5 {ps1 pz1 pz2 ps2 pz3 x nd gn vss vdd pcz}]

    # row 5: the sensing cascodes, under each P unit's column order
    ddcc_row $top 5 6
    set units {}
    foreach k {1 2 3 4} {
        lappend units [list XPCZN_$k {pz3 zn pz3} pcz]
    }
    foreach k {1 2 3} {
        lappend units [list XPC2_[expr {2 * $k - 1}] {ps2 pd2 ps2} pcz] \
            [list XPCZI_$k {pz2 nd2 pz2} pcz] [list XPC2_[expr {2 * $k}] {ps2 pd2 ps2} pcz]
    }
    foreach k {1 2 3 4 5 6} {
        lappend units [list XPC1_[expr {2 * $k - 1}] {ps1 pd ps1} pcz] \
            [list XPCZP_$k {pz1 zp pz1} pcz] [list XPC1_[expr {2 * $k}] {ps1 pd ps1} pcz]
    }
    foreach k {5 6 7 8} {
        lappend units [list XPCZN_$k {pz3 zn pz3} pcz]
    }
    set x [ddcc_group $pfet 15 0.35 2 vdd $left $units]
    rect nwell [expr {$left - 0.265}] [expr {$::ddcc_base - 0.265}] \
        [expr {$x + 0.265}] [expr {$::ddcc_top + 0.265}]
    set top [ddcc_channel 6 {ps1 pz1 pz2 ps2 pz3 pd zp nd2 pd2 zn vdd bias pcas pcz}]

    # row 6: folded cascode and bias sources
    ddcc_row $top 6 7
    set units [list {XDF1 {vdd vdd vdd} vdd}]
    foreach {k a b} {1 A B 2 B A 3 A B 4 B A} {
        foreach side [list $a $b] {
            if {$side eq "A"} {
                lappend units [list XMF1_[expr {$k}]a {vdd d1 vdd} bias]
            } else {
                lappend units [list XMF2_[expr {$k}]b {vdd d2 vdd} bias]
            }
        }
    }
    lappend units {XDF2 {vdd vdd vdd} vdd}
    set x [ddcc_group $pfet 17 1 2 vdd $left $units]
    set x [ddcc_group $pfet 8 1 6 vdd [expr {$x + 0.6}] {{XMT {vdd gn vdd gn vdd gn vdd} bias}}]
    set x [ddcc_group $pfet 8 1 2 vdd $x {{XMB0 {vdd bias vdd} bias}}]
    set x [ddcc_group $pfet 8 1 1 vdd $x {{XMB1 {vdd nb} bias}}]
    set x [ddcc_group $pfet 4 1 1 vdd [expr {$x + 0.6}] {{XMB5 {vdd ncas} bias} {XMB9 {vdd ncz} bias}}]
    set x [ddcc_group $pfet 2.5 0.5 1 vdd [expr {$x + 0.6}] {{XMB4 {rpc pcas} pcas}}]
    set x [ddcc_group $pfet 15 0.35 2 vdd [expr {$x + 0.6}] {{XMB8 {trp pcz trp} pcz}}]
    set x [ddcc_group $pfet 6 0.7 1 vdd [expr {$x + 0.6}] {{XMB11 {vdd trp} pcz}}]
    # cascodes at the east end, next to the followers that node a drives
    set x [ddcc_group $pfet 5 0.5 2 vdd [expr {$x + 0.6}] {
        {XMPC1_1 {d1 e1 d1} pcas} {XMPC2_1 {d2 a d2} pcas} {XMPC2_2 {d2 a d2} pcas}
        {XMPC1_2 {d1 e1 d1} pcas} {XMPC1_3 {d1 e1 d1} pcas} {XMPC2_3 {d2 a d2} pcas}
    }]
    rect nwell [expr {$left - 0.265}] [expr {$::ddcc_base - 0.265}] [expr {$x + 0.265}] [expr {$::ddcc_top + 0.265}]
    set top [ddcc_channel 7 {d1 d2 e1 gn bias nb ncas ncz pcas pcz a rpc trp vdd rpc+ a+ x zp sa1 sb1 cz}]

    # row 7: the fold cascodes' bias resistor, degeneration and compensation
    ddcc_row $top 7 8
    set x [ddcc_resistor XRPC $left 40 6 rpc vdd]
    set x [ddcc_resistor XRSA [expr {$x + 0.6}] 26.1 1 sa1 sa2]
    set x [ddcc_resistor XRSB [expr {$x + 0.6}] 28.55 1 sb1 sb2]
    set x [ddcc_resistor XRZ [expr {$left + 66.0}] 38 1 cz vss]
    set cap_x [expr {$x + 1.5}]
    set cap_y [expr {$::ddcc_base + 2.0}]
    device XCC sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y 0 w 4.5 l 4.5
    set lead_x [expr {$left + 44.0}]
    set lead_w 12.5
    device XCFF sky130_fd_pr__cap_mim_m3_1 $lead_x $cap_y 0 w $lead_w l $lead_w
    set top [ddcc_channel 8 {vss sa2 sb2}]

    ddcc_draw_taps

    # compensation cap: top plate down on met4 to a pad that meets the
    # a trunk, bottom plate on met3
    set ay [ddcc_track_y 7 a+]
    rect metal4 [expr {$cap_x + 0.8}] [expr {$ay - 0.3}] [expr {$cap_x + 1.6}] [expr {$cap_y + 1.0}]
    rect metal3 [expr {$cap_x + 0.8}] [expr {$ay - 0.3}] [expr {$cap_x + 2.2}] [expr {$ay + 0.3}]
    rect via3 [expr {$cap_x + 1.04}] [expr {$ay - 0.16}] [expr {$cap_x + 1.36}] [expr {$ay + 0.16}]
    set cy [ddcc_track_y 7 cz]
    rect metal3 [expr {$cap_x + 5.3}] [expr {$cy - 0.3}] [expr {$cap_x + 6.3}] [expr {$cap_y + 0.5}]
    ddcc_via2 [expr {$cap_x + 5.8}] $cy
    ddcc_reach 7 cz [expr {$cap_x + 5.8}]

    # Z+ lead capacitor: top plate to the x track, bottom plate to the zp track
    set ty [ddcc_track_y 7 x]
    rect metal4 [expr {$lead_x + 0.8}] [expr {$ty - 0.3}] [expr {$lead_x + 1.6}] [expr {$cap_y + 1.0}]
    rect metal3 [expr {$lead_x + 0.8}] [expr {$ty - 0.3}] [expr {$lead_x + 2.3}] [expr {$ty + 0.3}]
    rect via3 [expr {$lead_x + 1.04}] [expr {$ty - 0.16}] [expr {$lead_x + 1.36}] [expr {$ty + 0.16}]
    ddcc_via2 [expr {$lead_x + 1.95}] $ty
    ddcc_reach 7 x [expr {$lead_x + 1.95}]
    set ty [ddcc_track_y 7 zp]
    set tab [expr {$lead_x + $lead_w + 0.8}]
    rect metal3 $tab [expr {$ty - 0.3}] [expr {$tab + 1.0}] [expr {$cap_y + 0.5}]
    ddcc_via2 [expr {$tab + 0.5}] $ty
    ddcc_reach 7 zp [expr {$tab + 0.5}]

    # trunk corridor on the west side, for the bias nets and bias pin
    set height [expr {$top + 1.3 + 3.0}]
    set south 4.25
    ddcc_trunk vss 1.0 1.6 {1.5}
    ddcc_trunk bias 5.0 0.4 [list [expr {$south + 0.25}]]
    pin bias metal3 4.0 $south 6.0 [expr {$south + 2.0}]
    set slot 7.0
    foreach net {nb ncas ncz pcas pcz rpc} {
        ddcc_trunk $net $slot
        set slot [expr {$slot + 1.0}]
    }
    ddcc_trunk vdd [expr {$slot + 0.8}] 1.6 [list [expr {$height - 1.5}]]

    # signal trunks over the devices, each near its own taps
    set pair_center [expr {round($pair_center)}]
    foreach {net dx} {d1 -4.5 d2 -3.5 sa1 3 sa2 4 sb1 5 sb2 6} {
        ddcc_trunk $net [expr {$pair_center + $dx}]
    }
    foreach {net dx} {nd2 37 pd2 43 nd 54 e1 58 gp 62 pd 66 a 72 gn 75} {
        ddcc_trunk $net [expr {$left + $dx}]
    }
    # the sensing mirror's drains, from row 4 up to their cascodes in row 5
    foreach {net dx} {ps1 2 pz1 4 pz2 6 ps2 8 pz3 10} {
        ddcc_trunk $net [expr {$left + $dx}]
    }
    foreach {net dx} {zp 51 zn 69} {
        set x [expr {$left + $dx}]
        ddcc_trunk $net $x 0.4 [list [expr {$south + 0.25}]]
        pin $net metal3 [expr {$x - 1.0}] $south [expr {$x + 1.0}] [expr {$south + 2.0}]
    }

    # x and xs on the east edge, one above the other in one column
    set east [expr {$::ddcc_right + 3.0}]
    set column [expr {$east - 1.0}]
    set xy [ddcc_track_y 4 x]
    ddcc_trunk x $column 0.4 [list [expr {$xy - 0.75}]]
    pin x metal3 [expr {$east - 2.0}] [expr {$xy - 1.0}] $east [expr {$xy + 1.0}]
    set xs_top [expr {$xy - 2.5}]
    ddcc_trunk xs $column 0.4 [list [expr {$xs_top - 0.25}]]
    pin xs metal3 [expr {$east - 2.0}] [expr {$xs_top - 2.0}] $east $xs_top

    # y1 to y3 drop straight to the south edge under the pairs
    foreach net {y1 y2 y3} offset {-7.0 -4.0 -1.0} {
        set px [expr {$pair_center + $offset}]
        ddcc_trunk $net $px 0.4 [list [expr {$south + 0.25}]]
        pin $net metal3 [expr {$px - 1.0}] $south [expr {$px + 1.0}] [expr {$south + 2.0}]
    }

    ddcc_draw_tracks

    # supply rails
    pin vss metal3 0 0 $east 3.0
    pin vdd metal3 0 [expr {$height - 3.0}] $east $height
    puts "sasbiq_ddcc: $east x $height um"
    write_cell
}
