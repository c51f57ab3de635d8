# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_rowdrv_tile.tcl
# three rows of gc3t_rowdrv, the middle one upside down as in the array, each
# with its gc3t_cell on the right, so that the driver meets the cell and both
# of the driver's edges meet their mirror images

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] tile.tcl]

set rows 3

# a label box of a cell in a row, odd rows upside down
proc flipped {area height row} {
    lassign $area layer x0 y0 x1 y1
    if {$row % 2} {
        return [list $layer $x0 [expr {($row + 1) * $height - $y1}] $x1 [expr {($row + 1) * $height - $y0}]]
    }
    return [list $layer $x0 [expr {$y0 + $row * $height}] $x1 [expr {$y1 + $row * $height}]]
}

proc moved {area dx} {
    lassign $area layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

if {[catch {
    begin_tile gc3t_rowdrv_tile {gc3t_cell gc3t_rowdrv}

    lassign [label_boxes gc3t_rowdrv_tile gc3t_cell] cell_width cell_height cell_labels
    lassign [label_boxes gc3t_rowdrv_tile gc3t_rowdrv] driver_width driver_height driver_labels
    if {$cell_height != $driver_height} {
        error "gc3t_rowdrv_tile: gc3t_rowdrv is [expr {$driver_height * 0.005}] um high, gc3t_cell\
            [expr {$cell_height * 0.005}] um"
    }

    load gc3t_rowdrv_tile -silent
    for {set row 0} {$row < $rows} {incr row} {
        foreach {cell x} [list gc3t_rowdrv 0 gc3t_cell $driver_width] {
            select clear
            set y [expr {$row * $cell_height}]
            box values $x $y $x $y
            getcell $cell
            identify [expr {$cell eq "gc3t_cell" ? "XC$row" : "XD$row"}]
            if {$row % 2} { upsidedown }
        }
    }
    select clear

    # ports: each row's inputs, EN_N and the cell's bitlines along the
    # column, and every supply piece of the first row
    set index 1
    set inputs {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend inputs WROW $row RROW $row
    }
    foreach {name row} $inputs {
        foreach area [dict get $driver_labels $name] {
            lassign [flipped $area $cell_height $row] layer x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            label $name$row c $layer
            port make $index
        }
        incr index
    }
    foreach {name labels dx} [list EN_N $driver_labels 0 WBL $cell_labels $driver_width RBL $cell_labels $driver_width] {
        lassign [moved [lindex [dict get $labels $name] 0] $dx] layer x0 y0 x1 y1
        box values $x0 $y0 $x1 [expr {$rows * $cell_height}]
        label $name c $layer
        port make $index
        incr index
    }
    foreach name {VDD VSS} {
        set areas [dict get $driver_labels $name]
        if {$name eq "VSS"} {
            lappend areas {*}[lmap area [dict get $cell_labels VSS] {moved $area $driver_width}]
        }
        foreach area $areas {
            lassign $area layer x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            label $name c $layer
            port make $index
        }
        incr index
    }

    save gc3t_rowdrv_tile
    gds write gc3t_rowdrv_tile.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_rowdrv_tile: [format %.3f [expr {($driver_width + $cell_width) * 0.005}]] x [format %.3f [expr {$rows * $cell_height * 0.005}]] um"
quit -noprompt
