# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_tile.tcl
# a 3x3 tile of gc3t_cell, mirrored about both axes as in the array, so that
# every edge and corner of the cell meets its mirror image

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] tile.tcl]

set size 3

# a cell box placed in row and column, odd ones mirrored
proc placed {area row column width height} {
    lassign $area x0 y0 x1 y1
    set x [expr {$column * $width}]
    set y [expr {$row * $height}]
    if {$column % 2} {
        lassign [list [expr {$x + $width - $x1}] [expr {$x + $width - $x0}]] x0 x1
    } else {
        lassign [list [expr {$x + $x0}] [expr {$x + $x1}]] x0 x1
    }
    if {$row % 2} {
        lassign [list [expr {$y + $height - $y1}] [expr {$y + $height - $y0}]] y0 y1
    } else {
        lassign [list [expr {$y + $y0}] [expr {$y + $y1}]] y0 y1
    }
    return [list $x0 $y0 $x1 $y1]
}

if {[catch {
    begin_tile gc3t_tile {gc3t_cell}

    lassign [port_boxes gc3t_tile gc3t_cell] width height port_boxes

    # odd rows are flipped upside down and odd columns sideways, each in place
    load gc3t_tile -silent
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            select clear
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            box values $x $y $x $y
            getcell gc3t_cell
            identify X$row$column
            if {$column % 2} { sideways }
            if {$row % 2} { upsidedown }
        }
    }
    select clear

    # word lines of each row, bitlines of each column, VSS of the first row
    set index 1
    foreach {kind across} {WWL row RWL row WBL column RBL column} {
        set layer [expr {$across eq "row" ? "metal1" : "metal2"}]
        for {set line 0} {$line < $size} {incr line} {
            set area [expr {$across eq "row" ? [placed [dict get $port_boxes $kind] $line 0 $width $height] \
                : [placed [dict get $port_boxes $kind] 0 $line $width $height]}]
            box values {*}$area
            label $kind$line c $layer
            port make $index
            incr index
        }
    }
    box values {*}[placed [dict get $port_boxes VSS] 0 0 $width $height]
    label VSS c metal1
    port make $index

    save gc3t_tile
    gds write gc3t_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_tile: [format %.3f [expr {$size * $width * 0.005}]] x [format %.3f [expr {$size * $height * 0.005}]] um"
quit -noprompt
