# shared by the tile scripts, which place built cells beside the neighbours
# they meet in the array

set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# enter the layout folder, which must hold every cell the tile places, and
# drop the tile's old output
proc begin_tile {tile cells} {
    global out
    foreach cell $cells {
        if {![file readable [file join $out $cell.mag]]} {
            error "$tile: [file join $out $cell.mag] is missing, build $cell first"
        }
    }
    cd $out
    file delete -force $tile.mag $tile.gds
    drc off
    units internal
    snap internal
}

# the pitch (the cell's fixed box, which paint shared with a mirrored
# neighbour may pass) and the label boxes of a built cell, by name, in
# internal units, read from its .mag
proc label_boxes {tile cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - left bottom right top]} {
        error "$tile: $cell has no fixed box"
    }
    if {$left != 0 || $bottom != 0} {
        error "$tile: $cell must have its origin at its lower left corner"
    }
    set boxes [dict create]
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
        {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict lappend boxes $name [list $layer $x0 $y0 $x1 $y1]
    }
    return [list $right $top $boxes]
}

# the size and the port boxes of a cell, loaded into magic, in internal units
proc port_boxes {tile cell} {
    load $cell -silent
    select top cell
    lassign [box values] left bottom right top
    if {$left != 0 || $bottom != 0} {
        error "$tile: $cell must have its origin at its lower left corner"
    }
    select clear
    box values $left $bottom $right $top
    select area label
    set boxes [dict create]
    foreach name [setlabel text] area [setlabel box] {
        dict set boxes $name $area
    }
    select clear
    return [list $right $top $boxes]
}
