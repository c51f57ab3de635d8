# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_quad.tcl
# a 2x2 tile of gc3t_cell, mirrored about both axes as in the array

source [file join [file dirname [info script]] rules.tcl]

set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
cd $out
drc off
snap internal

# port boxes of the cell, in internal units
load gc3t_cell -silent
select top cell
set cell_box [box values]
lassign $cell_box left bottom width height
select clear
box {*}$cell_box
select area label
set port_boxes [dict create]
foreach name [setlabel text] area [setlabel box] {
    dict set port_boxes $name $area
}
select clear

file delete -force gc3t_quad.mag
load gc3t_quad -silent

# row 1 is flipped upside down and column 1 sideways, each in place
foreach row {0 1} {
    foreach column {0 1} {
        select clear
        set x [expr {$column * $width}]
        set y [expr {$row * $height}]
        box $x $y $x $y
        getcell gc3t_cell
        identify X$row$column
        if {$column} { sideways }
        if {$row} { upsidedown }
    }
}
select clear

# mirror of a cell box into row and column
proc placed {area row column width height} {
    lassign $area x0 y0 x1 y1
    if {$column} { lassign [list [expr {2 * $width - $x1}] [expr {2 * $width - $x0}]] x0 x1 }
    if {$row} { lassign [list [expr {2 * $height - $y1}] [expr {2 * $height - $y0}]] y0 y1 }
    return [list $x0 $y0 $x1 $y1]
}

foreach {name index row column layer} {
    WWL0 1 0 0 metal1  WWL1 2 1 0 metal1  RWL0 3 0 0 metal1  RWL1 4 1 0 metal1
    WBL0 5 0 0 metal2  WBL1 6 0 1 metal2  RBL0 7 0 0 metal2  RBL1 8 0 1 metal2
    VSS 9 0 0 metal1  VSS 9 1 0 metal1
} {
    set area [placed [dict get $port_boxes [string trimright $name 01]] $row $column $width $height]
    box {*}$area
    label $name c $layer
    port make $index
}

save gc3t_quad
gds write gc3t_quad.gds
puts "gc3t_quad: [format %.3f [expr {2 * $width * 0.005}]] x [format %.3f [expr {2 * $height * 0.005}]] um"
quit -noprompt
