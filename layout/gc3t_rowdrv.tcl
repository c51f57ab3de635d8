# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_rowdrv.tcl
# writes build/layout/gc3t_rowdrv.mag and .gds (LAYOUT_DIR overrides the folder)
# from the drivers section of specs/gc3t_sizes.yaml (GC3T_SIZES names another)
# and the drawn gc3t_cell, whose height and word line tracks it meets

source [file join [file dirname [info script]] gates.tcl]

set sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set sizes_file $::env(GC3T_SIZES)
}
set row_devices {wwl_input_p wwl_input_n wwl_p wwl_n rwl_input_p rwl_input_n rwl_p rwl_n}

proc width_of {sizes name} {
    return [lindex [dict get $sizes $name] 0]
}

proc length_of {sizes name} {
    return [lindex [dict get $sizes $name] 1]
}

proc check {sizes} {
    # the two drivers share one slice and its diffusion widths
    foreach kind {p n} {
        if {[width_of $sizes wwl_$kind] != [width_of $sizes rwl_$kind]} {
            error "gc3t_rowdrv: wwl_$kind and rwl_$kind must be equal, because the two drivers share one slice"
        }
    }
    foreach {p n} {wwl_input_p wwl_input_n rwl_input_p rwl_input_n wwl_p wwl_n} {
        if {[length_of $sizes $p] != [length_of $sizes $n]} {
            error "gc3t_rowdrv: $p and $n must be of one length, because they share a gate"
        }
    }
}

# Three slices from the left: the first WWL stage (WROW to WWL_N, its NMOS on
# EN_N), the first RWL stage mirrored (RROW to RWL_N) and the two drivers
# (RWL_N to RWL below, WWL_N to WWL above). The first two share an n-tap,
# the last two a p-tap. Supplies and EN_N run down the column on metal 2;
# inputs, the stages' links and the outputs run on metal 1, and the outputs
# leave on the word line tracks of gc3t_cell.
proc draw {sizes ports} {
    set height [dict get $ports height]
    lassign [dict get $ports WWL] - - wwl_bottom - wwl_top
    lassign [dict get $ports RWL] - - rwl_bottom - rwl_top
    set via [rule via1_drawn]
    set half [expr {$via / 2.0}]
    set cut [rule licon_size]
    set edge [expr {[rule m1_spacing] / 2.0}]

    set inverter_w [list WI WROW WWL_N [width_of $sizes wwl_input_n] [width_of $sizes wwl_input_p] \
        [length_of $sizes wwl_input_n] EN_N VDD]
    set inverter_r [list RI RROW RWL_N [width_of $sizes rwl_input_n] [width_of $sizes rwl_input_p] \
        [length_of $sizes rwl_input_n] VSS VDD]
    set driver_r [list R RWL_N RWL [width_of $sizes rwl_n] [width_of $sizes rwl_p] [length_of $sizes rwl_n] VSS VDD]
    set driver_w [list W WWL_N WWL [width_of $sizes wwl_n] [width_of $sizes wwl_p] [length_of $sizes wwl_n] VSS VDD]

    # slice places: A from x 0, B mirrored onto A's n-tap, C on B's p-tap
    set columns_a [gates::slice_columns 0 [lindex $inverter_w 3] [lindex $inverter_w 4]]
    set columns_b [gates::slice_columns 0 [lindex $inverter_r 3] [lindex $inverter_r 4]]
    set ox_a 0.0
    set ox_b [expr {[lindex $columns_a 7] + [lindex $columns_b 8]}]
    set ox_c [expr {$ox_b - ($cut + 2 * [rule licon_diff_end])}]

    set frames [dict create A [list ox $ox_a] B [list ox $ox_b flip 1] C [list ox $ox_c]]
    set places [dict create]
    foreach {name items place} [list A [list $inverter_w] upper B [list $inverter_r] lower C \
        [list $driver_r $driver_w] both] {
        gates::in_frame [dict get $frames $name] {
            set found [gates::slice 0 $height $items $place]
            # every point the routing needs, in cell coordinates
            set points [dict create]
            dict for {key value} $found {
                if {[gates::is_mapping $value] && [dict exists $value input]} {
                    lassign [dict get $value input] x y
                    dict set points $key.input [gates::to_cell $x $y]
                    lassign [dict get $value output] n p y
                    lassign $n - - n_first n_last
                    lassign $p - - p_first p_last
                    dict set points $key.n_near_tap [gates::to_cell $n_first $y]
                    dict set points $key.p_near_tap [gates::to_cell $p_last $y]
                }
            }
            foreach column {x_ptap x_ntap} {
                set x [dict get $found $column]
                dict set points $column [lindex [gates::to_cell [expr {$x + ($cut + 2 * [rule licon_diff_end]) / 2.0}] 0] 0]
            }
            lassign [dict get $found source_n] - a b y
            dict set points source_n [gates::to_cell [expr {($a + $b) / 2.0}] [expr {$y + $cut / 2.0}]]
            dict set points right [lindex [gates::to_cell [dict get $found x_end] 0] 0]
            dict set places $name $points
        }
    }
    set y_middle [gates::snap [expr {$height / 2.0}]]
    set width [gates::snap_up [expr {[dict get $places C right] + [rule nwell_enclosure] + [rule nwell_ptap_spacing]}]]

    # supply rails on each tap, joined to it at mid height, except the last
    # n-tap, whose via sits below the RWL track
    set rails [list VSS [dict get $places A x_ptap] $y_middle VDD [dict get $places A x_ntap] $y_middle \
        VSS [dict get $places C x_ptap] $y_middle]
    set y_low [expr {$rwl_bottom - [rule m1_spacing] - $half - [rule m1_via_enclosure_end]}]
    lappend rails VDD [dict get $places C x_ntap] [expr {min($y_middle, $y_low)}]
    set labels {}
    foreach {net x y} $rails {
        gates::mcon_pad $x $y
        gates::via $x $y
        rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
        lappend labels [list $net metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height]
    }

    # EN_N: the first WWL stage's NMOS source, to its rail
    lassign [dict get $places A source_n] x y
    lassign [gates::mcon_pad $x $y] x y
    gates::via $x $y
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height
    lappend labels [list EN_N metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $height]

    # WROW: from the left at the top, down to the first stage's gate
    lassign [dict get $places A WI.input] x y
    lassign [gates::mcon_pad $x $y] x y
    set y_wrow [expr {$height - $edge - $half}]
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y_wrow + $half}]
    rect metal1 0 [expr {$y_wrow - $half}] [expr {$x + $half}] [expr {$y_wrow + $half}]
    lappend labels [list WROW metal1 0 [expr {$y_wrow - $half}] [expr {$x + $half}] [expr {$y_wrow + $half}]]

    # RROW: from the left at the bottom, up to the mirrored stage's gate
    lassign [dict get $places B RI.input] x y
    lassign [gates::mcon_pad $x $y] x y
    set y_rrow [expr {$edge + $half}]
    rect metal1 [expr {$x - $half}] [expr {$y_rrow - $half}] [expr {$x + $half}] $y
    rect metal1 0 [expr {$y_rrow - $half}] [expr {$x + $half}] [expr {$y_rrow + $half}]
    lappend labels [list RROW metal1 0 [expr {$y_rrow - $half}] [expr {$x + $half}] [expr {$y_rrow + $half}]]

    # the first stages' outputs to the drivers' gates, each along its own
    # output strip's height and then to the gate
    foreach {from pin to} {A WI.p_near_tap W.input B RI.n_near_tap R.input} {
        lassign [dict get $places $from $pin] x0 y0
        lassign [gates::mcon_pad $x0 $y0] x0 y0
        lassign [dict get $places C $to] x1 y1
        lassign [gates::mcon_pad $x1 $y1] x1 y1
        rect metal1 [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
        rect metal1 [expr {$x1 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x1 + $half}] [expr {max($y0, $y1) + $half}]
    }

    # outputs onto the tracks of gc3t_cell, out to the right edge
    foreach {pin bottom top net} [list W.p_near_tap $wwl_bottom $wwl_top WWL R.p_near_tap $rwl_bottom $rwl_top RWL] {
        lassign [dict get $places C $pin] x y
        lassign [gates::mcon_pad $x $y] x y
        rect metal1 [expr {$x - $half}] [expr {min($y - $half, $bottom)}] [expr {$x + $half}] [expr {max($y + $half, $top)}]
        rect metal1 [expr {$x - $half}] $bottom $width $top
        lappend labels [list $net metal1 [expr {$x + $half}] $bottom $width $top]
    }
    return [list $width $height $labels]
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_rowdrv.mag] [file join $out gc3t_rowdrv.gds]
    if {[catch {package require yaml}]} {
        error "gc3t_rowdrv: the tcllib yaml package cannot be found"
    }
    set sizes [gates::driver_sizes gc3t_rowdrv $sizes_file row $row_devices]
    check $sizes
    set ports [gates::cell_ports gc3t_rowdrv $out]

    cd $out
    write_cell gc3t_rowdrv {draw $sizes $ports}
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
