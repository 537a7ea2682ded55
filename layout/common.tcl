# Shared drawing procs for the sasbiq layout scripts, in microns

# Start a new cell and make it the edit cell
proc start_cell {name} {
    cellname create $name
    load $name
    select top cell
    edit
    units microns
    set ::layout_cell $name
}

# Place one kit device, origin at (x, y), and name its use
# The generator expects internal units, so they are switched round it.
proc device {name type x y {orient 0} args} {
    units internal
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $::layout_cell
    select top cell
    edit
    units microns
    box position $x $y
    getcell $cell $orient
    identify $name
    return $name
}

# Bounding box of a placed use, as {llx lly urx ury}
proc use_box {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# A labelled port on metal, so that extraction finds it in the top cell
# Each port is also kept in ::ports, so a parent can wire to it.
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    lappend ::ports($::layout_cell,$name) [list $layer $x0 $y0 $x1 $y1]
}

# Write the edit cell to build/layout as GDS, if it is the cell that this
# session was started for (LAYOUT_CELL). Magic drops the rpm layer from the
# resistor cells that it writes a second time in one session, so each GDS
# comes from a session of its own.
proc write_cell {} {
    select top cell
    if {$::layout_cell eq $::env(LAYOUT_CELL)} {
        gds write build/layout/$::layout_cell.gds
    }
}
