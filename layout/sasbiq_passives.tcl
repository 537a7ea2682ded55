# R1, R2, C1 and C2 of the sasbiq core

# A via over a rectangle, with both metals grown round it
proc via_pad {type x0 y0 x1 y1} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# A ptap ring on vss, 0.17 um wide, outer edges given
# The contacts stop short of the corners, as in the kit's own guard ring.
proc ptap_ring {x0 y0 x1 y1} {
    set t 0.17
    foreach layer {li psd} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $t}]
        rect $layer $x0 [expr {$y1 - $t}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $t}] $y1
        rect $layer [expr {$x1 - $t}] $y0 $x1 $y1
    }
    set inset 0.48
    rect psc [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] [expr {$y0 + $t}]
    rect psc [expr {$x0 + $inset}] [expr {$y1 - $t}] [expr {$x1 - $inset}] $y1
    rect psc $x0 [expr {$y0 + $inset}] [expr {$x0 + $t}] [expr {$y1 - $inset}]
    rect psc [expr {$x1 - $t}] [expr {$y0 + $inset}] $x1 [expr {$y1 - $inset}]
    rect pwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
}

proc draw_sasbiq_res {} {
    start_cell sasbiq_res

    # Strips at a 1.89 um pitch, the kit's own array pitch for res_high_po_1p41.
    # Every strip is centred on the same horizontal line, and a unit of length l
    # is l + 4.16 um tall.
    set pitch 1.89
    set half 0.705
    set units {
        XR1A {22.42 hp}  XR1B {22.42 hp}  XR1C {22.42 hp}  XR1D {22.42 hp}
        XR2A {23.61 qn}  XR2B {23.61 qn}  XR2C {23.61 qn}  XR2D {23.61 qn}
    }
    # Rb and R2 interdigitated about the row's centre, so both share its centroid
    set row {XR2A XR1A XR2B XR1B XR1C XR2C XR1D XR2D}
    set ra {XR1E XR1F XR1G XR1H}
    set ra_length 2.96
    set dummy_length 23.61

    set ring_x0 3.0
    set ring_y0 2.6
    set first_x [expr {$ring_x0 + 0.17 + 0.48 + $half}]
    set center_y [expr {$ring_y0 + 0.17 + 0.48 + ($dummy_length + 4.16) / 2.0}]
    set columns [expr {[llength $ra] + [llength $row] + 2}]
    set last_x [expr {$first_x + ($columns - 1) * $pitch}]
    set ring_x1 [expr {$last_x + $half + 0.48 + 0.17}]
    set ring_y1 [expr {2 * $center_y - $ring_y0}]
    set hp_y [expr {$ring_y1 + 0.5}]
    set qn_y [expr {$hp_y + 1.5}]
    set vcm_y 1.5
    set top_y [expr {$qn_y + 2.0}]

    # Substrate ring
    ptap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

    # Ra, short units beside the row with their hp heads level with the Rb heads
    set rb_length [lindex [dict get $units XR1A] 0]
    set ra_top [expr {$center_y + ($rb_length + 4.16) / 2.0}]
    set ra_bottom [expr {$ra_top - $ra_length - 4.16}]
    set column 0
    foreach name $ra {
        set x [expr {$first_x + $column * $pitch}]
        device $name sky130_fd_pr__res_high_po_1p41 [expr {$x - $half}] $ra_bottom 0 \
            w 1.41 l $ra_length guard 0
        rect m1 [expr {$x - 0.25}] [expr {$ra_top - 0.5}] [expr {$x + 0.25}] [expr {$hp_y + 0.5}]
        via_pad via1 [expr {$x - 0.15}] [expr {$hp_y + 0.1}] [expr {$x + 0.15}] [expr {$hp_y + 0.4}]
        incr column
    }

    # Row: one dummy, the interleaved Rb and R2 units, one dummy
    set hp_x1 0
    set qn_x0 {}
    set qn_x1 0
    set vcm_x0 {}
    set vcm_x1 0
    foreach name [concat XDUMMYW $row XDUMMYE] {
        set x [expr {$first_x + $column * $pitch}]
        if {[string match XDUMMY* $name]} {
            set length $dummy_length
            set net vss
        } else {
            lassign [dict get $units $name] length net
        }
        set height [expr {$length + 4.16}]
        set bottom [expr {$center_y - $height / 2.0}]
        set top [expr {$center_y + $height / 2.0}]
        device $name sky130_fd_pr__res_high_po_1p41 [expr {$x - $half}] $bottom 0 \
            w 1.41 l $length guard 0
        incr column

        if {$net eq "vss"} {
            # Dummy heads go to the ring on li
            rect li [expr {$x - 0.25}] [expr {$top - 0.4}] [expr {$x + 0.25}] $ring_y1
            rect li [expr {$x - 0.25}] $ring_y0 [expr {$x + 0.25}] [expr {$bottom + 0.4}]
            continue
        }

        # Top head up to its bus, bottom head down to vcm
        set bus_y [expr {$net eq "hp" ? $hp_y : $qn_y}]
        rect m1 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] [expr {$bus_y + 0.5}]
        via_pad via1 [expr {$x - 0.15}] [expr {$bus_y + 0.1}] [expr {$x + 0.15}] [expr {$bus_y + 0.4}]
        rect m1 [expr {$x - 0.25}] $vcm_y [expr {$x + 0.25}] [expr {$bottom + 0.5}]
        via_pad via1 [expr {$x - 0.15}] [expr {$vcm_y + 0.1}] [expr {$x + 0.15}] [expr {$vcm_y + 0.4}]
        if {$net eq "hp"} {
            set hp_x1 $x
        } else {
            if {$qn_x0 eq ""} {set qn_x0 $x}
            set qn_x1 $x
        }
        if {$vcm_x0 eq ""} {set vcm_x0 $x}
        set vcm_x1 $x
    }

    # Buses on met2
    rect m2 [expr {$first_x - 0.25}] $hp_y [expr {$hp_x1 + 0.25}] [expr {$hp_y + 0.5}]
    rect m2 [expr {$qn_x0 - 0.25}] $qn_y [expr {$qn_x1 + 0.25}] [expr {$qn_y + 0.5}]
    rect m2 [expr {$vcm_x0 - 0.25}] $vcm_y [expr {$vcm_x1 + 0.25}] [expr {$vcm_y + 0.5}]

    # x, kept to the four Ra heads and one via stack on the west side
    set x_y [expr {$ra_bottom + 0.1}]
    set ra_last [expr {$first_x + ([llength $ra] - 1) * $pitch}]
    rect m1 0.7 $x_y [expr {$ra_last + 0.25}] [expr {$x_y + 0.3}]
    via_pad via1 0.8 $x_y 1.1 [expr {$x_y + 0.3}]
    via_pad via2 0.8 $x_y 1.1 [expr {$x_y + 0.3}]
    pin x m3 0 [expr {$x_y - 0.85}] 2.0 [expr {$x_y + 1.15}]

    # hp at the north-west corner, qn at the north-east
    set pad_x0 [expr {$first_x - $half}]
    rect m2 $pad_x0 $hp_y [expr {$pad_x0 + 2.0}] $top_y
    via_pad via2 [expr {$pad_x0 + 0.4}] [expr {$top_y - 1.6}] [expr {$pad_x0 + 1.6}] [expr {$top_y - 0.4}]
    pin hp m3 $pad_x0 [expr {$top_y - 2.0}] [expr {$pad_x0 + 2.0}] $top_y
    set pad_x1 [expr {$qn_x1 + 1.0}]
    rect m2 [expr {$pad_x1 - 2.0}] $qn_y $pad_x1 $top_y
    via_pad via2 [expr {$pad_x1 - 1.6}] [expr {$top_y - 1.6}] [expr {$pad_x1 - 0.4}] [expr {$top_y - 0.4}]
    pin qn m3 [expr {$pad_x1 - 2.0}] [expr {$top_y - 2.0}] $pad_x1 $top_y

    # vcm at the middle of the south side
    set vcm_mid [expr {($vcm_x0 + $vcm_x1) / 2.0}]
    rect m2 [expr {$vcm_mid - 1.0}] 0 [expr {$vcm_mid + 1.0}] [expr {$vcm_y + 0.5}]
    via_pad via2 [expr {$vcm_mid - 0.6}] 0.4 [expr {$vcm_mid + 0.6}] 1.6
    pin vcm m3 [expr {$vcm_mid - 1.0}] 0 [expr {$vcm_mid + 1.0}] 2.0

    # vss from the ring's east side
    set tie_y0 [expr {$center_y - 3.0}]
    set tie_y1 [expr {$center_y + 3.0}]
    rect mcon [expr {$ring_x1 - 0.17}] $tie_y0 $ring_x1 $tie_y1
    rect m1 [expr {$ring_x1 - 0.23}] [expr {$tie_y0 - 0.06}] [expr {$ring_x1 + 4.0}] [expr {$tie_y1 + 0.06}]
    via_pad via1 [expr {$ring_x1 + 1.4}] [expr {$tie_y0 + 0.4}] [expr {$ring_x1 + 3.6}] [expr {$tie_y1 - 0.4}]
    via_pad via2 [expr {$ring_x1 + 1.4}] [expr {$tie_y0 + 0.4}] [expr {$ring_x1 + 3.6}] [expr {$tie_y1 - 0.4}]
    pin vss m3 [expr {$ring_x1 + 1.0}] $tie_y0 [expr {$ring_x1 + 4.0}] $tie_y1

    write_cell
}

proc draw_sasbiq_caps {{coverage 20}} {
    start_cell sasbiq_caps

    # A unit of side u is u + 1.86 by u + 0.4 um over its met3, with the cap at
    # 0.2..u + 0.2 on both axes. The kit draws the bottom plate's own via3
    # column on the east side, at x u + 1.36..u + 1.84, and the top plate's via3
    # and met4 as a strip of the given coverage, centred and running the full
    # height, 0.395..u + 0.005.
    set unit 35.4
    set unit_x [expr {$unit + 1.86}]
    set unit_y [expr {$unit + 0.4}]
    set pitch_x $unit_x
    set pitch_y [expr {$unit + 3.0}]
    set plate0 0.395
    set plate1 [expr {$unit + 0.005}]
    set middle [expr {$unit_y / 2.0}]
    set plate_half [expr {($unit - 0.4) * $coverage / 200.0 + 0.005}]
    set stub_half [expr {min(4.0, $plate_half - 0.3)}]

    # Ring of dummies round a 4 x 4 active array, C1 and C2 each in common centroid
    set plan {
        {D D   D   D   D   D}
        {D C2A C1A C1B C2B D}
        {D C1C C2C C2D C1D D}
        {D C1E C2E C2F C1F D}
        {D C2G C1G C1H C2H D}
        {D D   D   D   D   D}
    }
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]

    # Spines beyond the bottom plates: lp to the west, bp to the east
    set spine 4.0
    set array_x0 [expr {$spine + 0.5}]
    set array_y0 3.0
    set array_x1 [expr {$array_x0 + ($columns - 1) * $pitch_x + $unit_x}]
    set array_y1 [expr {$array_y0 + ($rows - 1) * $pitch_y + $unit_y}]

    # Units
    set dummy 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x0 + $column * $pitch_x}]
            set y [expr {$array_y0 + $row * $pitch_y}]
            set name [lindex $plan $row $column]
            if {$name eq "D"} {
                set name XCDUMMY[incr dummy]
                # Dummy top plate shorted to its own bottom-plate column
                rect m4 [expr {$x + $middle + $plate_half - 0.1}] [expr {$y + $middle - 3.6}] [expr {$x + $unit + 1.5}] [expr {$y + $middle + 3.6}]
            } else {
                set name X$name
            }
            device $name sky130_fd_pr__cap_mim_m3_1 $x $y 0 \
                w $unit l $unit wmax $unit lmax $unit ccov $coverage
        }
    }

    # Channels in the row gaps, each 2 um wide and clear of the via3 columns
    # by 0.36 um. The gaps alternate, so every unit has its own net on one side.
    # Rows of bottom plates (each row's met3 abuts) are joined on met3 only
    # where the gap has no channel, to keep met3 from under bp and lp.
    set gaps {lp bp lp bp lp}
    set lp_x0 [expr {$array_x0 - 0.5 - $spine}]
    set bp_x1 [expr {$array_x1 + 0.5 + $spine}]
    set bp_x0 [expr {$array_x0 + $pitch_x + $middle - $stub_half}]
    set lp_x1 [expr {$array_x0 + 4 * $pitch_x + $middle + $stub_half}]
    for {set gap 0} {$gap < $rows - 1} {incr gap} {
        set net [lindex $gaps $gap]
        set y [expr {$array_y0 + $gap * $pitch_y + $unit + 1.7}]
        set channel($gap) $y
        if {$net eq "lp"} {
            rect m4 $lp_x0 [expr {$y - 1.0}] $lp_x1 [expr {$y + 1.0}]
            rect m3 [expr {$lp_x1 + 1.0}] [expr {$y - 1.5}] $array_x1 [expr {$y + 1.5}]
        } else {
            rect m4 $bp_x0 [expr {$y - 1.0}] $bp_x1 [expr {$y + 1.0}]
            rect m3 $array_x0 [expr {$y - 1.5}] [expr {$bp_x0 - 1.0}] [expr {$y + 1.5}]
        }
    }

    # Stubs from each active top plate to the gap of its own net, below or above
    for {set row 1} {$row < $rows - 1} {incr row} {
        for {set column 1} {$column < $columns - 1} {incr column} {
            set net [expr {[string match C1* [lindex $plan $row $column]] ? "bp" : "lp"}]
            set x [expr {$array_x0 + $column * $pitch_x + $middle}]
            set y [expr {$array_y0 + $row * $pitch_y}]
            if {[lindex $gaps [expr {$row - 1}]] eq $net} {
                rect m4 [expr {$x - $stub_half}] [expr {$channel([expr {$row - 1}]) - 0.5}] \
                    [expr {$x + $stub_half}] [expr {$y + $plate0 + 0.5}]
            }
            if {[lindex $gaps $row] eq $net} {
                rect m4 [expr {$x - $stub_half}] [expr {$y + $plate1 - 0.5}] \
                    [expr {$x + $stub_half}] [expr {$channel($row) + 0.5}]
            }
        }
    }

    # Spines and ports
    set lp_y0 [expr {$channel(0) - 1.0}]
    set lp_y1 [expr {$channel(4) + 1.0}]
    rect m4 $lp_x0 $lp_y0 [expr {$lp_x0 + $spine}] $lp_y1
    set bp_y0 [expr {$channel(1) - 1.0}]
    set bp_y1 [expr {$channel(3) + 1.0}]
    rect m4 [expr {$bp_x1 - $spine}] $bp_y0 $bp_x1 $bp_y1
    set middle_y [expr {($array_y0 + $array_y1) / 2.0}]
    pin lp m4 $lp_x0 [expr {$middle_y - 2.0}] [expr {$lp_x0 + $spine}] [expr {$middle_y + 2.0}]
    pin bp m4 [expr {$bp_x1 - $spine}] [expr {$middle_y - 2.0}] $bp_x1 [expr {$middle_y + 2.0}]
    set middle_x [expr {($array_x0 + $array_x1) / 2.0}]
    pin vss m3 [expr {$middle_x - 3.0}] 0 [expr {$middle_x + 3.0}] $array_y0

    write_cell
}
