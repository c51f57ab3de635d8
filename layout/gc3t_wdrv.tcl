# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_wdrv.tcl
# writes build/layout/gc3t_wdrv.mag and .gds (LAYOUT_DIR overrides the folder)
# from the drivers section of specs/gc3t_sizes.yaml (GC3T_SIZES names another)
# and the drawn gc3t_cell, whose column width and WBL track it meets

source [file join [file dirname [info script]] gates.tcl]

set sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set sizes_file $::env(GC3T_SIZES)
}
set write_devices {input_p input_n output_p output_n}

proc size_of {sizes name index} {
    return [lindex [dict get $sizes $name] $index]
}

proc check {sizes} {
    # stage 1 and the driver share one slice and its diffusion widths
    foreach kind {p n} {
        if {[size_of $sizes input_$kind 0] != [size_of $sizes output_$kind 0]} {
            error "gc3t_wdrv: input_$kind and output_$kind must be equal, because the two stages share one slice"
        }
    }
    foreach stage {input output} {
        if {[size_of $sizes ${stage}_p 1] != [size_of $sizes ${stage}_n 1]} {
            error "gc3t_wdrv: ${stage}_p and ${stage}_n must be of one length, because they share a gate"
        }
    }
}

# One slice turned so that its fingers run across the column: the driver
# (DIN_N to WBL) on the WBL side, stage 1 (DIN to DIN_N) beside it. The p-tap
# faces the array, where its metal 1 rail meets the cells' VSS rail, and WBL
# leaves on metal 2 down the cell's WBL track.
proc draw {sizes ports} {
    set width [dict get $ports width]
    lassign [dict get $ports WBL] - wbl_left - wbl_right
    set x_bitline [expr {($wbl_left + $wbl_right) / 2.0}]
    set cut [rule licon_size]
    set via [rule via1_drawn]
    set half [expr {$via / 2.0}]
    set tap_width [expr {$cut + 2 * [rule licon_diff_end]}]
    # the array's cells put diffusion on this edge
    set y0 [gates::snap_up [rule diff_spacing]]

    set driver [list O DIN_N WBL [size_of $sizes output_n 0] [size_of $sizes output_p 0] [size_of $sizes output_n 1] \
        VSS VDD]
    set stage [list I DIN DIN_N [size_of $sizes input_n 0] [size_of $sizes input_p 0] [size_of $sizes input_n 1] \
        VSS VDD]
    set points [dict create]
    gates::in_frame [list oy $y0 swap 1] {
        set found [gates::slice 0 $width [list $driver $stage] both]
        foreach name {O I} {
            lassign [dict get $found $name input] x y
            dict set points $name.input [gates::to_cell $x $y]
            lassign [dict get $found $name output] n p y
            lassign $n - - n_first
            dict set points $name.n_first [gates::to_cell $n_first $y]
            dict set points $name.middle [gates::to_cell [expr {([dict get $found x_n1] + [dict get $found x_p]) / 2.0}] $y]
        }
        set x_pc1 [dict get $found x_pc1]
        dict set points slot [lindex [gates::to_cell [expr {$x_pc1 + $cut / 2.0}] 0] 1]
        dict set points ptap [lindex [gates::to_cell [expr {$tap_width / 2.0}] 0] 1]
        dict set points ntap [lindex [gates::to_cell [expr {[dict get $found x_ntap] + $tap_width / 2.0}] 0] 1]
        set x_end [dict get $found x_end]
    }
    set height [gates::snap_up [expr {$y0 + $x_end + [rule nwell_enclosure]}]]
    set labels {}

    # tap rails on metal 1 across the column; VSS runs down to the edge
    foreach {net centre} [list VSS [dict get $points ptap] VDD [dict get $points ntap]] {
        set y_mcon [expr {$centre - $cut / 2.0}]
        set count [expr {int(($width - [rule mcon_spacing]) / ($cut + [rule mcon_spacing]))}]
        set span [expr {$count * $cut + ($count - 1) * [rule mcon_spacing]}]
        set x [gates::snap [expr {($width - $span) / 2.0}]]
        for {set index 0} {$index < $count} {incr index} {
            set xc [expr {$x + $index * ($cut + [rule mcon_spacing])}]
            rect mcon $xc $y_mcon [expr {$xc + $cut}] [expr {$y_mcon + $cut}]
        }
        set low [expr {$net eq "VSS" ? 0 : $centre - $tap_width / 2.0}]
        set high [expr {$centre + $tap_width / 2.0}]
        rect metal1 0 $low $width $high
        lappend labels [list $net metal1 0 $low $width $high]
    }

    # WBL: from the driver's output strip onto a via and down the track
    lassign [dict get $points O.n_first] x y
    lassign [gates::mcon_pad $x $y] x y
    rect metal1 [expr {min($x - $half, $x_bitline - $half)}] [expr {$y - $half}] [expr {max($x + $half, $x_bitline + $half)}] \
        [expr {$y + $half}]
    gates::via $x_bitline $y
    rect metal2 [expr {$x_bitline - $half}] 0 [expr {$x_bitline + $half}] [expr {$y + $half}]
    lappend labels [list WBL metal2 [expr {$x_bitline - $half}] 0 [expr {$x_bitline + $half}] [expr {$y + $half}]]

    # DIN_N: stage 1's output strip to the driver's gate, along the first
    # contact slot
    set y_slot [dict get $points slot]
    lassign [dict get $points I.middle] x0
    lassign [dict get $points O.input] x1 y1
    gates::mcon_pad $x0 $y_slot
    gates::mcon_pad $x1 $y1
    rect metal1 [expr {min($x0, $x1) - $half}] [expr {$y1 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y1 + $half}]

    # DIN on its gate's pad, long enough for the metal 1 area rule
    lassign [dict get $points I.input] x y
    lassign [gates::mcon_pad $x $y] x y
    set long [gates::snap_up [expr {max($cut / 2.0 + [rule m1_mcon_enclosure_end], [rule m1_area] / $via / 2.0)}]]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    lappend labels [list DIN metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]]
    return [list $width $height $labels]
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_wdrv.mag] [file join $out gc3t_wdrv.gds]
    if {[catch {package require yaml}]} {
        error "gc3t_wdrv: the tcllib yaml package cannot be found"
    }
    set sizes [gates::driver_sizes gc3t_wdrv $sizes_file write $write_devices]
    check $sizes
    set ports [gates::cell_ports gc3t_wdrv $out]

    cd $out
    write_cell gc3t_wdrv {draw $sizes $ports}
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
