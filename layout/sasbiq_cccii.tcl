# CCCII layout, drawn in rows of kit devices and wired on li, met1, met2 and met3

# Geometry of each placed unit, by use name
set cccii_units [dict create]

# Kit MOS geometry: strip pitch and the gate contact row beyond the diffusion
proc cccii_pitch {l} {
    expr {max($l, 0.185) + 0.29}
}

proc cccii_gap {kind} {
    expr {$kind eq "n" ? 0.275 : 0.32}
}

proc cccii_snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# Place a device with its bounding box starting at x and centred on cy
proc cccii_place {name kind x cy w l nf d s g {guard 0}} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
    device $name $type $x $cy 0 w $w l $l nf $nf guard $guard
    lassign [use_box $name] x0 y0 x1 y1
    set dx [cccii_snap [expr {$x - $x0}]]
    set dy [cccii_snap [expr {$cy - ($y0 + $y1) / 2.0}]]
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    lassign [use_box $name] x0 y0 x1 y1
    dict set ::cccii_units $name [dict create kind $kind w $w l $l nf $nf d $d s $s g $g \
        x0 $x0 y0 $y0 x1 $x1 y1 $y1 cx [expr {($x0 + $x1) / 2.0}] cy [expr {($y0 + $y1) / 2.0}]]
    return $x1
}

proc cccii_get {name key} {
    dict get [dict get $::cccii_units $name] $key
}

# Place a row from a list of {name w l nf d s g}, left to right, and return the units
proc cccii_row {kind x cy gap specs} {
    set names {}
    foreach spec $specs {
        lassign $spec name w l nf d s g
        set x [expr {[cccii_place $name $kind $x $cy $w $l $nf $d $s $g] + $gap}]
        lappend names $name
    }
    return $names
}

# Source and drain strips as {x net}, drain first as the kit draws them
proc cccii_strips {name} {
    set u [dict get $::cccii_units $name]
    set pitch [cccii_pitch [dict get $u l]]
    set nf [dict get $u nf]
    set left [expr {[dict get $u cx] - $nf * $pitch / 2.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [list [expr {$left + $i * $pitch}] [dict get $u [expr {$i % 2 ? "s" : "d"}]]]
    }
    return $strips
}

proc cccii_strip {name i} {
    lindex [cccii_strips $name] $i 0
}

proc cccii_gate_y {name side} {
    set u [dict get $::cccii_units $name]
    set reach [expr {[dict get $u w] / 2.0 + [cccii_gap [dict get $u kind]]}]
    expr {[dict get $u cy] + ($side eq "top" ? $reach : -$reach)}
}

# The unit of a list whose box holds x
proc cccii_at {units x} {
    foreach name $units {
        if {$x >= [cccii_get $name x0] && $x <= [cccii_get $name x1]} {
            return $name
        }
    }
    error "no unit at $x"
}

# A bus slot: 0.45 um of met2 on a 0.85 um pitch about the row centre
proc cccii_slot {k} {
    list [expr {0.85 * $k - 0.225}] [expr {0.85 * $k + 0.225}]
}

# Via1 on a 0.23 um strip, widened on met1 so that the cut is enclosed on two sides
proc cccii_via1 {x bottom top} {
    rect metal1 [expr {$x - 0.16}] [expr {$bottom - 0.03}] [expr {$x + 0.16}] [expr {$top + 0.03}]
    rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
}

# A met2 bus from lo to hi about the row centre, with a via on every strip of its net
proc cccii_bus {units cy net lo hi args} {
    set y0 [expr {$cy + $lo}]
    set y1 [expr {$cy + $hi}]
    set xs $args
    foreach name $units {
        set half [expr {[cccii_get $name w] / 2.0 - 0.05}]
        set top [expr {min($y1, [cccii_get $name cy] + $half)}]
        set bottom [expr {max($y0, [cccii_get $name cy] - $half)}]
        foreach strip [cccii_strips $name] {
            lassign $strip x n
            if {$n ne $net} continue
            if {$top - $bottom < 0.26} {
                error "bus $net misses a strip of $name"
            }
            cccii_via1 $x $bottom $top
            lappend xs [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
    }
    if {[llength $xs] == 0} {
        error "bus $net has nothing to join"
    }
    rect metal2 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
}

# Gate rows of consecutive units on one net, joined across the gaps
proc cccii_gate {units {sides {top bottom}}} {
    foreach side $sides {
        set previous ""
        foreach name $units {
            set y [cccii_gate_y $name $side]
            set strips [cccii_strips $name]
            set left [lindex $strips 0 0]
            set right [lindex $strips end 0]
            if {$previous ne ""} {
                lassign $previous right_before y_before
                set middle [expr {($right_before + $left) / 2.0}]
                rect metal1 $right_before [expr {$y_before - 0.13}] $middle [expr {$y_before + 0.13}]
                rect metal1 $middle [expr {$y - 0.13}] $left [expr {$y + 0.13}]
                rect metal1 [expr {$middle - 0.1}] [expr {min($y, $y_before) - 0.13}] \
                    [expr {$middle + 0.1}] [expr {max($y, $y_before) + 0.13}]
            }
            rect metal1 [expr {$left - 0.115}] [expr {$y - 0.13}] [expr {$right + 0.115}] [expr {$y + 0.13}]
            set previous [list $right $y]
        }
    }
}

# Strip i joined to the gate rows, for diodes and dummies
proc cccii_bridge {name i {sides {top bottom}}} {
    set x [cccii_strip $name $i]
    set half [expr {[cccii_get $name w] / 2.0}]
    foreach side $sides {
        set y [cccii_gate_y $name $side]
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.115}] [expr {[cccii_get $name cy] + $half - 0.05}] [expr {$x + 0.115}] $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[cccii_get $name cy] - $half + 0.05}]
        }
    }
}

# A dummy has every terminal on the supply: all strips on the bus, gate bridged to them
proc cccii_dummy_gate {name} {
    cccii_gate [list $name]
    cccii_bridge $name 0
}

# Via from a gate row up to a met2 pad. The via sits 0.03 um off the row,
# away from the diffusion, so that met1 encloses its cut by 0.085 um without
# coming nearer than 0.14 um to the source and drain strips.
proc cccii_gvia {name side x} {
    set y [cccii_gate_y $name $side]
    set v [expr {$side eq "top" ? $y + 0.03 : $y - 0.03}]
    rect metal1 [expr {$x - 0.13}] [expr {$v - 0.16}] [expr {$x + 0.13}] [expr {$v + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$v - 0.13}] [expr {$x + 0.13}] [expr {$v + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$v - 0.2}] [expr {$x + 0.2}] [expr {$v + 0.2}]
    return $v
}

proc cccii_via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# A met3 column with a via2 at each height given
proc cccii_column {x args} {
    foreach y $args {
        cccii_via2 $x $y
    }
    set ys [lsort -real $args]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Horizontal substrate or well tap on li and met1
proc cccii_tap {kind x0 x1 y} {
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.24}] [expr {$y - 0.115}] [expr {$x1 - 0.24}] [expr {$y + 0.115}]
}

# Contact from a vertical li line (a guard or deep n-well ring) to met2 at (x, y)
proc cccii_ring_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.26}] [expr {$x + 0.16}] [expr {$y + 0.26}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}

# Via from a supply spine on met1 to a bus on met2
proc cccii_spine_via {x y} {
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.22}] [expr {$x + 0.4}] [expr {$y + 0.22}]
}

# Left and right sides of a guard ring, whose li runs 0.265 inside the bounding box
proc cccii_ring_x {name side} {
    expr {$side eq "left" ? [cccii_get $name x0] + 0.265 : [cccii_get $name x1] - 0.265}
}

# Deep n-well around a device, with the kit's n-well ring, clear of its own p-well
proc cccii_deep_well {name} {
    set margin 1.13
    box values [expr {[cccii_get $name x0] - $margin}] [expr {[cccii_get $name y0] - $margin}] \
        [expr {[cccii_get $name x1] + $margin}] [expr {[cccii_get $name y1] + $margin}]
    # The kit's proc reads the box in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    return [list [expr {[cccii_get $name x0] - $margin}] [expr {[cccii_get $name y0] - $margin}] \
        [expr {[cccii_get $name x1] + $margin}] [expr {[cccii_get $name y1] + $margin}]]
}

# A run of via2 cuts along a met2 bus from xa to xb at height y, under a met3 plate
proc cccii_via2_run {xa xb y} {
    rect metal2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
}

proc draw_sasbiq_cccii {} {
    start_cell sasbiq_cccii
    set ::cccii_units [dict create]

    # Columns on met3. Every net that joins rows runs in one channel between
    # the deep n-wells of XM10 and XM12, so that met3 over the rest of the loop
    # row is free for the x plate. rn and rp land on the centres of XM28_2 and
    # XM30, and bot on that of XM20_1, away from the steps between gate rows
    # of unequal units (met1 notches).
    set col_zn 5.9
    set col_sink 6.65
    set col_casn 7.4
    set col_yn 8.15
    set col_casp 9.15
    set col_rn 9.905
    set col_rp 11.005
    set col_yp 11.76
    set col_top 12.6
    set col_bot 13.85
    set col_zp 14.6

    # Links between a mirror row and its cascode row, east of the channel
    set link_n {zn_ns 16.4 rn_s 17.2 bot_s 18.0 botz_s 18.8 botr_s 19.6}
    set link_p {zn_ps 16.4 rp_s 17.2 top_s 18.0 topz_s 18.8 topr_s 19.6}
    set slot_link {zn_ns -1 rn_s 1 bot_s 3 botz_s -3 botr_s 4 zn_ps -1 rp_s 1 top_s 3 topz_s -3 topr_s 4}

    set width 64.265
    set height 113.5
    set spine_vdd 0.8
    set spine_vss [expr {$width - 0.8}]

    # Loop row: XM10 | XM12 | XM13 | XM11, the order whose centroids balance
    # (XM12 + XM13 = XM10 + XM11), with the PMOS folded about the row centre.
    # XM11 has an odd finger count, so its smaller half is centred on the larger.
    set loop 54.0
    set x12 16.53
    cccii_place XM12 n $x12 $loop 9.2 0.5 3 top x yp 1
    set well12 [cccii_deep_well XM12]
    set x13 [expr {[lindex $well12 2] + 4.5}]
    cccii_place XM13a p $x13 [expr {$loop + 6.095}] 10 0.5 15 bot x yn 1
    cccii_place XM13b p $x13 [expr {$loop - 6.095}] 10 0.5 15 bot x yn 1
    set x11 [expr {[cccii_get XM13a x1] + 3.27}]
    cccii_place XM11a p $x11 [expr {$loop + 6.095}] 10 0.5 12 vss yp y 1
    set half_pitch [cccii_snap [expr {[cccii_pitch 0.5] / 2.0}]]
    cccii_place XM11b p [expr {$x11 + $half_pitch}] [expr {$loop - 6.095}] 10 0.5 11 vss yp y 1
    set centre11 [expr {(12 * [cccii_get XM11a cx] + 11 * [cccii_get XM11b cx]) / 23.0}]
    set centre10 [expr {[cccii_get XM12 cx] + [cccii_get XM13a cx] - $centre11}]
    cccii_place XM10 n [expr {$centre10 - 1.315}] $loop 4 0.18 2 vdd yn y 1
    set well10 [cccii_deep_well XM10]
    set balance [expr {[cccii_get XM12 cx] + [cccii_get XM13a cx] - [cccii_get XM10 cx] - $centre11}]
    if {[lindex $well10 0] < 0.3 || [lindex $well10 2] > $col_zn - 0.5 || [lindex $well12 0] < $col_zp + 0.5} {
        error "loop row does not leave the channel its columns: $well10 $well12"
    }

    # Loop wiring, with the gates of each folded PMOS joined between its halves
    foreach pair {{XM13a XM13b} {XM11a XM11b}} {
        lassign $pair upper lower
        rect metal1 [expr {[cccii_strip $upper 0] - 0.115}] [expr {$loop - 0.89}] \
            [expr {[lindex [cccii_strips $upper] end 0] + 0.115}] [expr {$loop + 0.89}]
    }
    cccii_gate {XM10}
    cccii_gate {XM12}
    cccii_bus {XM10} $loop vdd 1.25 1.75 [expr {[lindex $well10 0] - 0.23}] [lindex $well12 0]
    cccii_spine_via $spine_vdd [expr {$loop + 1.5}]
    foreach x [list [expr {[lindex $well10 0] - 0.03}] [expr {[lindex $well10 2] + 0.03}] [expr {[lindex $well12 0] - 0.03}]] {
        cccii_ring_via $x [expr {$loop + 1.5}]
    }
    cccii_bus {XM10} $loop yn -0.8 -0.35 [cccii_ring_x XM10 left] [cccii_strip XM13a end]
    cccii_ring_via [cccii_ring_x XM10 left] [expr {$loop - 0.575}]
    foreach x [list [cccii_strip XM13a 1] [cccii_get XM13a cx] [lindex [cccii_strips XM13a] end-1 0]] {
        rect via1 [expr {$x - 0.13}] [expr {$loop - 0.75}] [expr {$x + 0.13}] [expr {$loop - 0.4}]
    }
    cccii_bus {} $loop y 0.35 0.8 [cccii_get XM10 cx] [expr {$width - 1.0}]
    foreach x [list [cccii_strip XM11a 1] [cccii_get XM11a cx] [lindex [cccii_strips XM11b] end-1 0]] {
        rect via1 [expr {$x - 0.13}] [expr {$loop + 0.4}] [expr {$x + 0.13}] [expr {$loop + 0.75}]
    }
    cccii_gvia XM10 top [cccii_get XM10 cx]
    cccii_gvia XM10 bottom [cccii_get XM10 cx]
    cccii_column [cccii_get XM10 cx] [cccii_gate_y XM10 bottom] [expr {$loop + 0.575}] [cccii_gate_y XM10 top]

    # x: sources of XM12 and XM13 and the taps of both wells, on met2 buses
    # that a met3 plate joins through runs of via2. The plate runs on to the
    # x pin over the lower half of XM11.
    set x_buses {1.75 -1.75 7.25 -7.25 9.75 -9.75}
    foreach y $x_buses {
        set units [expr {$y > 0 ? "XM13a" : "XM13b"}]
        if {abs($y) < 2.0} {
            lappend units XM12
        }
        set east [expr {$y == -1.75 ? $width - 1.0 : [cccii_ring_x [lindex $units 0] right]}]
        cccii_bus $units $loop x [expr {$y - 0.25}] [expr {$y + 0.25}] [cccii_ring_x XM12 left] $east
        cccii_via2_run [cccii_ring_x XM12 left] $east [expr {$loop + $y}]
    }
    foreach name {XM12 XM13a XM13b} {
        foreach y [expr {$name eq "XM13b" ? {-1.75 -7.25} : ($name eq "XM13a" ? {1.75 7.25} : {1.75 -1.75})}] {
            cccii_ring_via [cccii_ring_x $name left] [expr {$loop + $y}]
            cccii_ring_via [cccii_ring_x $name right] [expr {$loop + $y}]
        }
    }
    set plate_x0 [expr {[cccii_ring_x XM12 left] - 0.2}]
    set plate_x1 [expr {[cccii_ring_x XM13a right] + 0.2}]
    rect metal3 $plate_x0 [expr {$loop - 10.0}] $plate_x1 [expr {$loop + 10.0}]
    rect metal3 $plate_x1 [expr {$loop - 10.0}] $width [expr {$loop - 1.45}]

    # top, bot, yp and vss
    cccii_bus {XM12} $loop top 3.0 3.5 $col_top
    cccii_bus {XM13a} $loop bot 3.9 4.4 $col_bot
    cccii_bus {XM13b} $loop bot -4.4 -3.9 $col_bot
    cccii_bus {XM11a} $loop vss 3.0 3.5 $spine_vss
    cccii_bus {XM11b} $loop vss -3.5 -3.0 $spine_vss
    foreach y {3.25 -3.25} {
        cccii_spine_via $spine_vss [expr {$loop + $y}]
    }
    foreach name {XM11a XM11b} side {top bottom} {
        set y [expr {[cccii_gate_y XM12 $side] + ($side eq "top" ? 0.03 : -0.03) - $loop}]
        cccii_bus [list $name] $loop yp [expr {$y - 0.25}] [expr {$y + 0.25}] $col_yp [cccii_strip XM12 0]
        foreach x [list [cccii_strip XM12 0] [cccii_get XM12 cx] [cccii_strip XM12 end]] {
            cccii_gvia XM12 $side $x
        }
        cccii_ring_via [cccii_ring_x $name left] [expr {$loop + $y}]
        cccii_ring_via [cccii_ring_x $name right] [expr {$loop + $y}]
        set yp_$side [expr {$loop + $y}]
    }

    # Pins on the right edge for y and x
    set pin_x0 [expr {$width - 2.5}]
    cccii_via2 [expr {$width - 1.25}] [expr {$loop + 0.575}]
    rect metal3 [expr {$width - 1.45}] [expr {$loop + 0.375}] [expr {$width - 1.05}] [expr {$loop + 3.0}]
    pin y metal3 $pin_x0 [expr {$loop + 2.5}] $width [expr {$loop + 5.0}]
    pin x metal3 $pin_x0 [expr {$loop - 6.25}] $width [expr {$loop - 1.25}]

    # Rows, bottom to top: NMOS bias, NMOS mirrors, NMOS cascodes, loop,
    # PMOS cascodes, PMOS mirrors, PMOS bias. Each matched group is a row of
    # equal units in common centroid with a dummy at each end. A PMOS box
    # carries 0.18 um of n-well, so its 0.24 um gap is the NMOS 0.6 um.
    set x0 2.5
    set n1 10.0
    set n2 23.0
    set n3 35.0
    set p3 74.0
    set p2 86.0
    set p1 100.5

    # NMOS bias: XM5 twice among ten XM6 units, XM7 beside them, and the casn
    # stack (XM8 over XM35) at the west end
    set specs [list {XM8 3.2 0.5 1 casn cnr casn} {XM35 0.6 0.25 1 cnr vss casn} {XM7 6 0.5 1 casp vss sink}]
    set group {}
    foreach tag {6 6 6 5 6 6 6 6 5 6 6 6} {
        set index [incr count($tag)]
        set net [expr {$tag == 5 ? "sink" : "yn"}]
        lappend specs [list XM${tag}_$index [expr {$tag == 5 ? 12 : 12.3}] 0.5 1 $net vss sink]
        lappend group XM${tag}_$index
    }
    lappend specs {DN1 12 0.5 1 vss vss vss}
    set row_n1 [cccii_row n $x0 $n1 0.6 $specs]
    cccii_bus [lrange $row_n1 1 end] $n1 vss -0.15 0.15 $spine_vss
    cccii_bus [lrange $row_n1 2 end] $n1 vss {*}[cccii_slot -3] $spine_vss
    cccii_bus [concat $group DN1] $n1 vss {*}[cccii_slot -5] $spine_vss
    cccii_bus $row_n1 $n1 sink {*}[cccii_slot 2] $col_sink
    cccii_bus $row_n1 $n1 yn {*}[cccii_slot 3] $col_yn
    cccii_bus $row_n1 $n1 casp {*}[cccii_slot 1] $col_casp
    cccii_bus {XM8} $n1 casn {*}[cccii_slot -1] $col_casn
    cccii_gate {XM35}
    cccii_gvia XM35 bottom [cccii_get XM35 cx]
    cccii_gate [concat XM7 $group]
    foreach name $group {
        if {[string match XM5_* $name]} {
            cccii_bridge $name 0 top
        }
    }
    cccii_gate {XM8}
    cccii_bridge XM8 0 top
    rect metal1 [cccii_strip XM8 1] [expr {$n1 - 0.13}] [cccii_strip XM35 0] [expr {$n1 + 0.13}]
    cccii_dummy_gate DN1

    # NMOS mirrors: XM28 | XM26 | XM28 and XM20 XM22 XM24 XM22 XM20
    set specs [list {DN2_1 10 0.25 1 vss vss vss} \
        {XM28_1 9.75 0.25 3 zn_ns vss rn} {XM26 10 0.25 3 rn_s vss rn} {XM28_2 9.75 0.25 3 zn_ns vss rn} \
        {DN2_2 10 0.25 1 vss vss vss} \
        {XM20_1 10 0.25 3 bot_s vss bot} {XM22_1 10 0.25 3 botz_s vss bot} {XM24 10 0.25 3 botr_s vss bot} \
        {XM22_2 10 0.25 3 botz_s vss bot} {XM20_2 10 0.25 3 bot_s vss bot} \
        {DN2_3 10 0.25 1 vss vss vss}]
    set row_n2 [cccii_row n $x0 $n2 0.6 $specs]
    cccii_bus $row_n2 $n2 vss {*}[cccii_slot 0] $spine_vss
    foreach {net x} $link_n {
        cccii_bus $row_n2 $n2 $net {*}[cccii_slot [dict get $slot_link $net]] $x
    }
    cccii_gate {XM28_1 XM26 XM28_2}
    cccii_gate {XM20_1 XM22_1 XM24 XM22_2 XM20_2}
    foreach name {DN2_1 DN2_2 DN2_3} {
        cccii_dummy_gate $name
    }
    if {abs($col_rn - [cccii_get XM28_2 cx]) > 0.01 || abs($col_bot - [cccii_get XM20_1 cx]) > 0.01} {
        error "rn or bot column is off its unit centre: [cccii_get XM28_2 cx] [cccii_get XM20_1 cx]"
    }
    set rn_n2 [list [cccii_gvia XM28_2 bottom $col_rn] [cccii_gvia XM28_2 top $col_rn]]
    set bot_n2 [list [cccii_gvia XM20_1 bottom $col_bot] [cccii_gvia XM20_1 top $col_bot]]

    # NMOS cascodes, in the same order
    set specs [list {DN3_1 10 0.5 1 vss vss vss} \
        {XM29_1 10 0.5 3 zn zn_ns casn} {XM27 10 0.5 3 rn rn_s casn} {XM29_2 10 0.5 3 zn zn_ns casn} \
        {DN3_2 10 0.5 1 vss vss vss} \
        {XM21_1 10 0.5 3 bot bot_s casn} {XM23_1 10 0.5 3 zp botz_s casn} {XM25 10 0.5 3 rp botr_s casn} \
        {XM23_2 10 0.5 3 zp botz_s casn} {XM21_2 10 0.5 3 bot bot_s casn} \
        {DN3_3 10 0.5 1 vss vss vss}]
    set row_n3 [cccii_row n $x0 $n3 0.6 $specs]
    cccii_bus {DN3_1 DN3_2 DN3_3} $n3 vss {*}[cccii_slot -5] $spine_vss
    foreach {net x} $link_n {
        cccii_bus $row_n3 $n3 $net {*}[cccii_slot [dict get $slot_link $net]] $x
    }
    cccii_bus $row_n3 $n3 bot {*}[cccii_slot 0] $col_bot
    cccii_bus $row_n3 $n3 zp {*}[cccii_slot 2] $col_zp
    cccii_bus $row_n3 $n3 rp {*}[cccii_slot -2] $col_rp
    cccii_bus $row_n3 $n3 rn {*}[cccii_slot -4] $col_rn
    cccii_bus $row_n3 $n3 zn {*}[cccii_slot 5] 0.0 $col_zn
    cccii_gate {XM29_1 XM27 XM29_2}
    cccii_gate {XM21_1 XM23_1 XM25 XM23_2 XM21_2}
    foreach name {DN3_1 DN3_2 DN3_3} {
        cccii_dummy_gate $name
    }
    set casn_n3 [cccii_gate_y XM27 top]
    foreach name {XM29_1 XM27 XM29_2 XM21_1 XM23_1 XM25 XM23_2 XM21_2} {
        cccii_gvia $name top [cccii_get $name cx]
    }
    rect metal2 [expr {$col_casn - 0.2}] [expr {$casn_n3 - 0.2}] [cccii_get XM21_2 cx] [expr {$casn_n3 + 0.2}]

    # PMOS cascodes: XM33 | XM31 | XM33 and XM15 XM17 XM19 XM17 XM15
    set specs [list {DP3_1 10 0.5 1 vdd vdd vdd} \
        {XM33_1 10 0.5 5 zn zn_ps casp} {XM31 10 0.5 5 rp rp_s casp} {XM33_2 10 0.5 5 zn zn_ps casp} \
        {DP3_2 10 0.5 1 vdd vdd vdd} \
        {XM15_1 10 0.5 5 top top_s casp} {XM17_1 10 0.5 5 zp topz_s casp} {XM19 10 0.5 5 rn topr_s casp} \
        {XM17_2 10 0.5 5 zp topz_s casp} {XM15_2 10 0.5 5 top top_s casp} \
        {DP3_3 10 0.5 1 vdd vdd vdd}]
    set row_p3 [cccii_row p $x0 $p3 0.24 $specs]
    cccii_bus {DP3_1 DP3_2 DP3_3} $p3 vdd {*}[cccii_slot 0] $spine_vdd
    foreach {net x} $link_p {
        cccii_bus $row_p3 $p3 $net {*}[cccii_slot [dict get $slot_link $net]] $x
    }
    cccii_bus $row_p3 $p3 rp {*}[cccii_slot 2] $col_rp
    cccii_bus $row_p3 $p3 zn {*}[cccii_slot -2] $col_zn
    cccii_bus $row_p3 $p3 top {*}[cccii_slot -4] $col_top
    cccii_bus $row_p3 $p3 zp {*}[cccii_slot 5] $col_zp [expr {$width - 1.0}]
    cccii_bus $row_p3 $p3 rn {*}[cccii_slot -5] $col_rn
    cccii_gate {XM33_1 XM31 XM33_2}
    cccii_gate {XM15_1 XM17_1 XM19 XM17_2 XM15_2}
    foreach name {DP3_1 DP3_2 DP3_3} {
        cccii_dummy_gate $name
    }
    set casp_p3 [cccii_gate_y XM15_1 top]
    foreach name {XM33_1 XM31 XM33_2 XM15_1 XM17_1 XM19 XM17_2 XM15_2} {
        cccii_gvia $name top [cccii_get $name cx]
    }
    rect metal2 [expr {$col_casp - 0.2}] [expr {$casp_p3 - 0.2}] [cccii_get XM15_2 cx] [expr {$casp_p3 + 0.2}]

    # PMOS mirrors: XM32 | XM30 | XM32 and XM14 XM16 XM18 XM16 XM14
    set specs [list {DP2_1 7.45 0.35 1 vdd vdd vdd} \
        {XM32_1 7.45 0.35 6 zn_ps vdd rp} {XM30 8 0.35 6 rp_s vdd rp} {XM32_2 7.45 0.35 6 zn_ps vdd rp} \
        {DP2_2 8 0.35 1 vdd vdd vdd} \
        {XM14_1 8 0.35 6 top_s vdd top} {XM16_1 7.7 0.35 6 topz_s vdd top} {XM18 7.6 0.35 6 topr_s vdd top} \
        {XM16_2 7.7 0.35 6 topz_s vdd top} {XM14_2 8 0.35 6 top_s vdd top} \
        {DP2_3 8 0.35 1 vdd vdd vdd}]
    set row_p2 [cccii_row p $x0 $p2 0.24 $specs]
    cccii_bus $row_p2 $p2 vdd {*}[cccii_slot 0] $spine_vdd
    foreach {net x} $link_p {
        cccii_bus $row_p2 $p2 $net {*}[cccii_slot [dict get $slot_link $net]] $x
    }
    cccii_gate {XM32_1 XM30 XM32_2}
    cccii_gate {XM14_1 XM16_1 XM18 XM16_2 XM14_2}
    foreach name {DP2_1 DP2_2 DP2_3} {
        cccii_dummy_gate $name
    }
    if {abs($col_rp - [cccii_get XM30 cx]) > 0.01} {
        error "rp column is off the centre of XM30: [cccii_get XM30 cx]"
    }
    set rp_p2 [cccii_gvia XM30 bottom $col_rp]
    set top_p2 [cccii_gvia XM14_1 bottom [cccii_get XM14_1 cx]]
    rect metal2 [expr {$col_top - 0.2}] [expr {$top_p2 - 0.2}] [cccii_get XM14_1 cx] [expr {$top_p2 + 0.2}]

    # PMOS bias: XM1 XM2 XM3 in common centroid, XM4 beside them, and the
    # casp stack (XM9 over XM34) at the west end
    set specs [list {XM9 5.3 0.5 1 casp cpr casp} {XM34 0.9 0.35 1 cpr vdd casp} {DP1_1 15 1 1 vdd vdd vdd}]
    set group {}
    foreach tag {1 2 1 3 1 2 1} {
        set index [incr count($tag)]
        set net [dict get {1 bias 2 yp 3 sink} $tag]
        lappend specs [list XM${tag}_$index 15 1 4 $net vdd bias]
        lappend group XM${tag}_$index
    }
    lappend specs {XM4 15 1 1 casn vdd bias} {DP1_2 15 1 1 vdd vdd vdd}
    set row_p1 [cccii_row p $x0 $p1 0.24 $specs]
    cccii_bus [lrange $row_p1 1 end] $p1 vdd -0.15 0.15 $spine_vdd
    cccii_bus [lrange $row_p1 2 end] $p1 vdd {*}[cccii_slot -3] $spine_vdd
    cccii_bus [concat $group XM4 DP1_2] $p1 vdd {*}[cccii_slot 6] $spine_vdd
    cccii_bus $row_p1 $p1 bias {*}[cccii_slot 2] 0.0
    cccii_bus $row_p1 $p1 yp {*}[cccii_slot 3] $col_yp
    cccii_bus $row_p1 $p1 sink {*}[cccii_slot 4] $col_sink
    cccii_bus $row_p1 $p1 casn {*}[cccii_slot 5] $col_casn
    cccii_bus {XM9} $p1 casp {*}[cccii_slot -1] $col_casp
    cccii_gate [concat $group XM4]
    foreach name $group {
        if {[string match XM1_* $name]} {
            cccii_bridge $name 0 top
        }
    }
    cccii_gate {XM9}
    cccii_bridge XM9 0 top
    cccii_gate {XM34}
    cccii_gvia XM34 bottom [cccii_get XM34 cx]
    rect metal1 [cccii_strip XM9 1] [expr {$p1 - 0.13}] [cccii_strip XM34 0] [expr {$p1 + 0.13}]
    foreach name {DP1_1 DP1_2} {
        cccii_dummy_gate $name
    }

    # Links between the mirrors and their cascodes
    foreach {net x} $link_n {
        set k [dict get $slot_link $net]
        cccii_column $x [expr {$n2 + 0.85 * $k}] [expr {$n3 + 0.85 * $k}]
    }
    foreach {net x} $link_p {
        set k [dict get $slot_link $net]
        cccii_column $x [expr {$p3 + 0.85 * $k}] [expr {$p2 + 0.85 * $k}]
    }

    # Columns between rows
    cccii_column $col_zn [expr {$n3 + 0.85 * 5}] [expr {$p3 - 0.85 * 2}]
    cccii_column $col_rn {*}$rn_n2 [expr {$n3 - 0.85 * 4}] [expr {$p3 - 0.85 * 5}]
    cccii_column $col_rp [expr {$n3 - 0.85 * 2}] [expr {$p3 + 0.85 * 2}] $rp_p2
    cccii_column $col_sink [expr {$n1 + 0.85 * 2}] [expr {$p1 + 0.85 * 4}]
    cccii_column $col_casn [expr {$n1 - 0.85}] $casn_n3 [expr {$p1 + 0.85 * 5}]
    cccii_column $col_yn [expr {$n1 + 0.85 * 3}] [expr {$loop - 0.575}]
    cccii_column $col_yp $yp_bottom $yp_top [expr {$p1 + 0.85 * 3}]
    cccii_column $col_casp [expr {$n1 + 0.85}] $casp_p3 [expr {$p1 - 0.85}]
    cccii_column $col_bot {*}$bot_n2 $n3 [expr {$loop - 4.15}] [expr {$loop + 4.15}]
    cccii_column $col_top [expr {$loop + 3.25}] [expr {$p3 - 0.85 * 4}] $top_p2
    cccii_column $col_zp [expr {$n3 + 0.85 * 2}] [expr {$p3 + 0.85 * 5}]

    # Substrate and well taps between rows
    set right_n [expr {$width - 0.3}]
    foreach y {3.0 17.0 29.0 41.0} {
        cccii_tap n 2.0 $right_n $y
    }
    set right_p [expr {max([cccii_get DP3_3 x1], [cccii_get DP2_3 x1], [cccii_get DP1_2 x1]) + 0.3}]
    foreach y {68.0 80.0 92.0 109.0} {
        cccii_tap p 0.3 $right_p $y
    }
    rect nwell 0.0 67.6 [expr {$right_p + 0.3}] 109.5

    # Supply spines on met1, rails and pins on met3
    rect metal1 [expr {$spine_vdd - 0.5}] 50.0 [expr {$spine_vdd + 0.5}] 112.5
    foreach y [list $p3 $p2 $p1 [expr {$p1 - 0.85 * 3}]] {
        cccii_spine_via $spine_vdd $y
    }
    rect metal1 [expr {$spine_vss - 0.5}] 1.0 [expr {$spine_vss + 0.5}] [expr {$loop + 4.0}]
    foreach y [list $n1 [expr {$n1 - 0.85 * 3}] $n2 [expr {$n3 - 0.85 * 5}]] {
        cccii_spine_via $spine_vss $y
    }
    foreach x [list $spine_vdd $spine_vss] y {111.5 2.0} {
        rect via1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.6}] [expr {$x + 0.4}] [expr {$y + 0.6}]
        rect via2 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
    }
    pin vss metal3 0.0 0.0 $width 3.0
    pin vdd metal3 0.0 [expr {$height - 3.0}] $width $height

    # The bias rows also reach the rails through met3 stubs east of the
    # channel, so that the sources of their mirrors see no gradient along the
    # row (an RC extraction showed one in Rx).
    for {set x 17.0} {$x < [cccii_get DN1 x1] - 1.0} {set x [expr {$x + 6.0}]} {
        cccii_via2 $x [expr {$n1 - 0.85 * 5}]
        rect metal3 [expr {$x - 0.2}] 2.5 [expr {$x + 0.2}] [expr {$n1 - 0.85 * 5 + 0.2}]
    }
    for {set x 17.0} {$x < [cccii_get DP1_2 x1] - 1.0} {set x [expr {$x + 6.0}]} {
        cccii_via2 $x [expr {$p1 + 0.85 * 6}]
        rect metal3 [expr {$x - 0.2}] [expr {$p1 + 0.85 * 6 - 0.2}] [expr {$x + 0.2}] [expr {$height - 2.5}]
    }

    # Pins on the edges
    cccii_via2 1.25 [expr {$p1 + 0.85 * 2}]
    pin bias metal3 0.0 [expr {$p1 + 0.85 * 2 - 1.25}] 2.5 [expr {$p1 + 0.85 * 2 + 1.25}]
    cccii_via2 1.25 [expr {$n3 + 0.85 * 5}]
    pin zn metal3 0.0 [expr {$n3 + 0.85 * 5 - 1.25}] 2.5 [expr {$n3 + 0.85 * 5 + 1.25}]
    cccii_via2 [expr {$width - 1.25}] [expr {$p3 + 0.85 * 5}]
    pin zp metal3 [expr {$width - 2.5}] [expr {$p3 + 0.85 * 5 - 1.25}] $width [expr {$p3 + 0.85 * 5 + 1.25}]

    puts "sasbiq_cccii: $width x $height um, loop centroid balance [format %.3f $balance] um"
    puts "places: XM10 [cccii_get XM10 cx] XM12 [cccii_get XM12 cx] XM13 [cccii_get XM13a cx] XM11 $centre11 wells $well10 $well12"
    puts "N2 XM28_2 [cccii_get XM28_2 cx] XM20_1 [cccii_get XM20_1 cx] P2 XM30 [cccii_get XM30 cx] XM14_1 [cccii_get XM14_1 cx] ends N1 [cccii_get DN1 x1] P1 [cccii_get DP1_2 x1] P2 [cccii_get DP2_3 x1] P3 [cccii_get DP3_3 x1] N3 [cccii_get DN3_3 x1]"
    write_cell
}
