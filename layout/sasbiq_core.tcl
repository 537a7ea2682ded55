# sasbiq filter core, drawn from its blocks (make layout, from the project root)

# Placed blocks: use -> {cell x y}
array set placed {}

proc place {use cell x y} {
    box position $x $y
    getcell $cell
    identify $use
    set ::placed($use) [list $cell $x $y]
}

# The port rectangles of a placed block, in the core's coordinates
proc block_port {use port} {
    lassign $::placed($use) cell x y
    if {![info exists ::ports($cell,$port)]} {
        error "$cell has no port $port"
    }
    set found {}
    foreach shape $::ports($cell,$port) {
        lassign $shape layer x0 y0 x1 y1
        lappend found [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return $found
}

# Centre of a block's port, with a via3 and a met4 pad on it where the port is met3
proc reach {use port} {
    lassign [lindex [block_port $use $port] 0] layer x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$layer in {m3 metal3}} {
        rect via3 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
        rect m4 [expr {$xc - 0.7}] [expr {$yc - 0.7}] [expr {$xc + 0.7}] [expr {$yc + 0.7}]
    }
    return [list $xc $yc]
}

# A met4 path through Manhattan points, width w
proc path4 {w args} {
    set half [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        rect m4 [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

# met4 up to met5
proc via4 {x y} {
    rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# A met5 trunk at y from x0 to x1
proc trunk {y x0 x1 {w 2.0}} {
    set half [expr {$w / 2.0}]
    rect m5 [expr {$x0 - 1.2}] [expr {$y - $half}] [expr {$x1 + 1.2}] [expr {$y + $half}]
}

# A port's drop to its trunk: from the port, along y to a column at x, then to the trunk
proc drop {use port trunk_y {column ""} {w 1.2}} {
    lassign [reach $use $port] xc yc
    if {$column eq ""} {set column $xc}
    path4 $w $xc $yc $column $yc $column $trunk_y
    via4 $column $trunk_y
    return $column
}

# 3 um via stacks from a block's rail at the given x offsets, up or down to a met5 trunk at y
proc rail_drops {use port offsets y} {
    lassign [lindex [block_port $use $port] 0] layer x0 y0 x1 y1
    foreach offset $offsets {
        set x [expr {$x0 + $offset}]
        rect via3 [expr {$x - 1.0}] [expr {$y0 + 0.5}] [expr {$x + 1.0}] [expr {$y1 - 0.5}]
        path4 3.0 $x [expr {($y0 + $y1) / 2.0}] $x $y
        via4 $x $y
    }
}

# A labelled core port on met5 at the west end of a trunk
proc edge_pin {name y x {w 2.0}} {
    set half [expr {$w / 2.0}]
    pin $name m5 [expr {$x - 1.2}] [expr {$y - $half}] [expr {$x + 1.2}] [expr {$y + $half}]
}

proc draw_sasbiq_core {} {
    start_cell sasbiq_core

    # Blocks: the CCCIIs in the bottom row, the DDCC above a routing channel,
    # R1 and R2 beside the DDCC's x port, and the MIM array to the east
    place XCCCII1 sasbiq_cccii 0 0
    place XCCCII2 sasbiq_cccii 80 0
    place XDDCC sasbiq_ddcc 0 165
    lassign [lindex [block_port XDDCC x] 0] layer x0 y0
    lassign [lindex $::ports(sasbiq_res,x) 0] layer res_x0 res_y0
    place XRES sasbiq_res 120 [expr {$y0 - $res_y0}]
    place XCAPS sasbiq_caps 170 0

    # Channel trunks on met5, from the CCCII row up to the DDCC
    # Their pitch keeps the 1.6 um met5 spacing, and lp crosses the MIM
    # array's lp spine.
    set vdd_y 115.5
    set bias_c1_y 120
    set bias_c2_y 124
    set vcm_y 128.5
    set qn_y 133
    set bp_y 137
    set lp_y 141
    set vin_y 145
    set bias_ddcc_y 149
    set vss_y 155
    set west -15

    # vcm, wider for the returns of both Z- outputs
    drop XDDCC zn $vcm_y
    drop XCCCII1 x $vcm_y 72
    drop XCCCII1 zn $vcm_y -6
    drop XCCCII2 x $vcm_y 152
    drop XRES vcm $vcm_y
    trunk $vcm_y $west 152 3.0
    edge_pin vcm $vcm_y $west 3.0

    # qn
    drop XDDCC y3 $qn_y
    drop XCCCII2 zn $qn_y 75
    set qn_x [drop XRES qn $qn_y]
    trunk $qn_y 41 $qn_x

    # bp, over the MIM array to its east port
    drop XDDCC zp $bp_y
    drop XCCCII1 y $bp_y 69
    drop XCCCII2 y $bp_y 149
    lassign [reach XCAPS bp] bp_x bp_pin_y
    via4 $bp_x $bp_pin_y
    rect m5 [expr {$bp_x - 1.0}] [expr {min($bp_y, $bp_pin_y) - 1.0}] [expr {$bp_x + 1.0}] [expr {max($bp_y, $bp_pin_y) + 1.0}]
    trunk $bp_y $west $bp_x
    edge_pin bp $bp_y $west

    # lp, ending on the MIM array's west port
    drop XDDCC y2 $lp_y
    drop XCCCII1 zp $lp_y 66
    lassign [reach XCAPS lp] lp_x
    via4 $lp_x $lp_y
    trunk $lp_y $west $lp_x
    edge_pin lp $lp_y $west

    # inputs and bias pins, out to the west edge
    drop XDDCC y1 $vin_y
    trunk $vin_y $west 35
    edge_pin vin $vin_y $west
    drop XDDCC bias $bias_ddcc_y
    trunk $bias_ddcc_y $west 5
    edge_pin bias_ddcc $bias_ddcc_y $west
    drop XCCCII1 bias $bias_c1_y -3
    trunk $bias_c1_y $west -3
    edge_pin bias_c1 $bias_c1_y $west
    drop XCCCII2 bias $bias_c2_y 78
    trunk $bias_c2_y $west 78
    edge_pin bias_c2 $bias_c2_y $west

    # x, xs and hp stay at the DDCC's east side; x is a short met4 bridge to R1
    lassign [reach XDDCC x] ddcc_x_x ddcc_x_y
    lassign [reach XRES x] res_x_x res_x_y
    path4 1.2 $ddcc_x_x $ddcc_x_y $res_x_x $res_x_y
    lassign [reach XDDCC xs] xs_x xs_y
    lassign [reach XRES hp] hp_x hp_y
    foreach {name x y} [list x [expr {($ddcc_x_x + $res_x_x) / 2.0}] $ddcc_x_y xs $xs_x $xs_y hp $hp_x $hp_y] {
        pin $name m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }

    # vdd: CCCII rails up to the channel trunk, the DDCC rail to a strap above it,
    # and the two joined at the west edge
    rail_drops XCCCII1 vdd {10 30 50} $vdd_y
    rail_drops XCCCII2 vdd {10 30 50} $vdd_y
    drop XCCCII2 zp $vdd_y 146
    trunk $vdd_y -14 146 3.0
    lassign [lindex [block_port XDDCC vdd] 0] layer x0 y0 x1 y1
    set strap_y [expr {$y1 + 5.0}]
    rail_drops XDDCC vdd {10 30 50 70 100} $strap_y
    trunk $strap_y -14 100 4.0
    path4 3.0 -14 $vdd_y -14 $strap_y
    via4 -14 $vdd_y
    via4 -14 $strap_y
    pin vdd m5 -15.2 [expr {$strap_y - 2.0}] 101.2 [expr {$strap_y + 2.0}]

    # vss: CCCII rails and the MIM array down to a strap below, the DDCC rail
    # and R1's ring to the channel trunk, and the two joined at the west edge
    set floor_y -5
    rail_drops XCCCII1 vss {10 30 50} $floor_y
    rail_drops XCCCII2 vss {10 30 50} $floor_y
    drop XCAPS vss $floor_y
    lassign [reach XCAPS vss] caps_vss_x
    trunk $floor_y -9 $caps_vss_x 4.0
    rail_drops XDDCC vss {15 25 55 80 100} $vss_y
    set res_vss_x [drop XRES vss $vss_y "" 3.0]
    trunk $vss_y -9 $res_vss_x 3.0
    path4 3.0 -9 $floor_y -9 $vss_y
    via4 -9 $floor_y
    via4 -9 $vss_y
    pin vss m5 -10.2 [expr {$floor_y - 2.0}] $caps_vss_x [expr {$floor_y + 2.0}]

    write_cell
}

if {[catch {
    set target $::env(LAYOUT_CELL)
    file delete -force build/layout/$target.gds
    source layout/common.tcl
    source layout/sasbiq_passives.tcl
    source layout/sasbiq_ddcc.tcl
    source layout/sasbiq_cccii.tcl
    file mkdir build/layout
    draw_sasbiq_res
    draw_sasbiq_caps
    draw_sasbiq_ddcc
    draw_sasbiq_cccii
    draw_sasbiq_core
    if {![file exists build/layout/$target.gds]} {
        error "no cell $target was drawn"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
