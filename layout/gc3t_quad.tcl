# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_quad.tcl
# a 2x2 tile of gc3t_cell, mirrored about both axes as in the array

source [file join [file dirname [info script]] rules.tcl]

# mirror of a cell box into row and column
proc placed {area row column width height} {
    lassign $area x0 y0 x1 y1
    if {$column} { lassign [list [expr {2 * $width - $x1}] [expr {2 * $width - $x0}]] x0 x1 }
    if {$row} { lassign [list [expr {2 * $height - $y1}] [expr {2 * $height - $y0}]] y0 y1 }
    return [list $x0 $y0 $x1 $y1]
}

set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    if {![file readable [file join $out gc3t_cell.mag]]} {
        error "gc3t_quad: [file join $out gc3t_cell.mag] is missing, build gc3t_cell first"
    }
    cd $out
    file delete -force gc3t_quad.mag gc3t_quad.gds
    drc off
    units internal
    snap internal

    # port boxes of the cell, in internal units
    load gc3t_cell -silent
    select top cell
    lassign [box values] left bottom right top
    if {$left != 0 || $bottom != 0} {
        error "gc3t_quad: gc3t_cell must have its origin at its lower left corner"
    }
    set width $right
    set height $top
    select clear
    box values $left $bottom $right $top
    select area label
    set port_boxes [dict create]
    foreach name [setlabel text] area [setlabel box] {
        dict set port_boxes $name $area
    }
    select clear

    # row 1 is flipped upside down and column 1 sideways, each in place
    load gc3t_quad -silent
    foreach row {0 1} {
        foreach column {0 1} {
            select clear
            set x [expr {$column * $width}]
            set y [expr {$row * $height}]
            box values $x $y $x $y
            getcell gc3t_cell
            identify X$row$column
            if {$column} { sideways }
            if {$row} { upsidedown }
        }
    }
    select clear

    foreach {name index row column layer} {
        WWL0 1 0 0 metal1  WWL1 2 1 0 metal1  RWL0 3 0 0 metal1  RWL1 4 1 0 metal1
        WBL0 5 0 0 metal2  WBL1 6 0 1 metal2  RBL0 7 0 0 metal2  RBL1 8 0 1 metal2
        VSS 9 0 0 metal1
    } {
        set area [placed [dict get $port_boxes [string trimright $name 01]] $row $column $width $height]
        box values {*}$area
        label $name c $layer
        port make $index
    }

    save gc3t_quad
    gds write gc3t_quad.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_quad: [format %.3f [expr {2 * $width * 0.005}]] x [format %.3f [expr {2 * $height * 0.005}]] um"
quit -noprompt
