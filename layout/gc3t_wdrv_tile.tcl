# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_wdrv_tile.tcl
# three columns of gc3t_wdrv, the middle one sideways as in the array, each
# above a gc3t_cell turned upside down as the top row is, so that the driver
# meets the cell and both of its side edges meet their mirror images

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] tile.tcl]

# a label box of a cell placed at (x, y), mirrored sideways over its width
# and upside down over its height where asked
proc placed {area x y width height sideways upsidedown} {
    lassign $area layer x0 y0 x1 y1
    if {$sideways} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    if {$upsidedown} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    return [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

if {[catch {
    begin_tile gc3t_wdrv_tile {gc3t_cell gc3t_wdrv}

    lassign [label_boxes gc3t_wdrv_tile gc3t_cell] cell_width cell_height cell_labels
    lassign [label_boxes gc3t_wdrv_tile gc3t_wdrv] driver_width driver_height driver_labels
    if {$cell_width != $driver_width} {
        error "gc3t_wdrv_tile: gc3t_wdrv is [expr {$driver_width * 0.005}] um wide, gc3t_cell\
            [expr {$cell_width * 0.005}] um"
    }

    # (cell, name, x, y, sideways, upside down), odd columns sideways
    set columns 3
    set places {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $cell_width}]
        lappend places gc3t_cell XC$column $x 0 [expr {$column % 2}] 1 gc3t_wdrv XW$column $x $cell_height \
            [expr {$column % 2}] 0
    }
    load gc3t_wdrv_tile -silent
    foreach {cell name x y sideways upsidedown} $places {
        select clear
        box values $x $y $x $y
        getcell $cell
        identify $name
        if {$sideways} { sideways }
        if {$upsidedown} { upsidedown }
    }
    select clear

    # ports: each column's DIN and RBL, the row's word lines across both
    # columns, and every supply piece
    set index 1
    for {set column 0} {$column < $columns} {incr column} {
        set name DIN
        lassign [placed [lindex [dict get $driver_labels $name] 0] [expr {$column * $cell_width}] $cell_height \
            $driver_width $driver_height [expr {$column % 2}] 0] layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        label $name$column c $layer
        port make $index
        incr index
    }
    foreach name {WWL RWL} {
        lassign [placed [lindex [dict get $cell_labels $name] 0] 0 0 $cell_width $cell_height 0 1] layer x0 y0 x1 y1
        box values $x0 $y0 [expr {$columns * $cell_width}] $y1
        label $name c $layer
        port make $index
        incr index
    }
    for {set column 0} {$column < $columns} {incr column} {
        lassign [placed [lindex [dict get $cell_labels RBL] 0] [expr {$column * $cell_width}] 0 $cell_width \
            $cell_height [expr {$column % 2}] 1] layer x0 y0 x1 y1
        box values $x0 $y0 $x1 $y1
        label RBL$column c $layer
        port make $index
        incr index
    }
    foreach name {VDD VSS} {
        set areas [lmap area [dict get $driver_labels $name] {placed $area 0 $cell_height $driver_width $driver_height 0 0}]
        if {$name eq "VSS"} {
            lappend areas {*}[lmap area [dict get $cell_labels VSS] {placed $area 0 0 $cell_width $cell_height 0 1}]
        }
        foreach area $areas {
            lassign $area layer x0 y0 x1 y1
            box values $x0 $y0 [expr {$x0 + $columns * $cell_width}] $y1
            label $name c $layer
            port make $index
        }
        incr index
    }

    save gc3t_wdrv_tile
    gds write gc3t_wdrv_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_wdrv_tile: [format %.3f [expr {$columns * $cell_width * 0.005}]] x [format %.3f [expr {($cell_height + $driver_height) * 0.005}]] um"
quit -noprompt
