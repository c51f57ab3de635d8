# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_ref_tile.tcl
# three rows of gc3t_ref, the middle one upside down as in the array, each
# with the first data column's gc3t_cell on its right, so that rows meet at
# their tops and at their bottoms and the reference column meets the data
# columns as they do in the array

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] tile.tcl]

set rows 3

# a box of a cell placed at x in row, odd rows upside down and the cell
# mirrored sideways when asked
proc placed {area x row width height sideways} {
    lassign $area x0 y0 x1 y1
    if {$sideways} {
        lassign [list [expr {$x + $width - $x1}] [expr {$x + $width - $x0}]] x0 x1
    } else {
        lassign [list [expr {$x + $x0}] [expr {$x + $x1}]] x0 x1
    }
    set y [expr {$row * $height}]
    if {$row % 2} {
        lassign [list [expr {$y + $height - $y1}] [expr {$y + $height - $y0}]] y0 y1
    } else {
        lassign [list [expr {$y + $y0}] [expr {$y + $y1}]] y0 y1
    }
    return [list $x0 $y0 $x1 $y1]
}

proc place {cell name x row height sideways} {
    select clear
    box values $x [expr {$row * $height}] $x [expr {$row * $height}]
    getcell $cell
    identify $name
    if {$sideways} { sideways }
    if {$row % 2} { upsidedown }
}

if {[catch {
    begin_tile gc3t_ref_tile {gc3t_cell gc3t_ref}

    lassign [port_boxes gc3t_ref_tile gc3t_cell] cell_width cell_height cell_ports
    lassign [port_boxes gc3t_ref_tile gc3t_ref] ref_width ref_height ref_ports
    if {$ref_height != $cell_height} {
        error "gc3t_ref_tile: gc3t_ref is $ref_height units high and gc3t_cell $cell_height"
    }

    # the data column takes the mirror of the next column after the units
    set handle [open gc3t_ref.mag]
    set units [regexp -all -line {^use gc3t_cell } [read $handle]]
    close $handle
    set data_sideways [expr {$units % 2}]

    load gc3t_ref_tile -silent
    for {set row 0} {$row < $rows} {incr row} {
        place gc3t_ref XREF$row 0 $row $cell_height 0
        place gc3t_cell XDATA$row $ref_width $row $cell_height $data_sideways
    }
    select clear

    # word lines of each row; the column lines and VSS from the first row
    set index 1
    foreach kind {WWL RWL} {
        for {set row 0} {$row < $rows} {incr row} {
            box values {*}[placed [dict get $ref_ports $kind] 0 $row $ref_width $cell_height 0]
            label $kind$row c metal1
            port make $index
            incr index
        }
    }
    foreach name {WBL_REF RBL_REF WBL_TIM RBL_TIM} {
        box values {*}[placed [dict get $ref_ports $name] 0 0 $ref_width $cell_height 0]
        label $name c metal3
        port make $index
        incr index
    }
    foreach kind {WBL RBL} {
        box values {*}[placed [dict get $cell_ports $kind] $ref_width 0 $cell_width $cell_height $data_sideways]
        label ${kind}0 c metal2
        port make $index
        incr index
    }
    box values {*}[placed [dict get $ref_ports VSS] 0 0 $ref_width $cell_height 0]
    label VSS c metal1
    port make $index

    save gc3t_ref_tile
    gds write gc3t_ref_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
set width [expr {($ref_width + $cell_width) * [rule grid]}]
puts "gc3t_ref_tile: [format %.3f $width] x [format %.3f [expr {$rows * $cell_height * [rule grid]}]] um"
quit -noprompt
