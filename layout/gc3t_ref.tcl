# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_ref.tcl
# writes build/layout/gc3t_ref.mag and .gds (LAYOUT_DIR overrides the folder)
# from build/layout/gc3t_cell.mag, specs/gc3t_sizes.yaml and specs/gc3t.yaml
# (GC3T_SIZES and GC3T_SPEC name other files)

source [file join [file dirname [info script]] rules.tcl]

namespace eval gc3t_ref {}

set gc3t_ref::root [file normalize [file join [file dirname [info script]] ..]]
set gc3t_ref::sizes_file [file join $gc3t_ref::root specs gc3t_sizes.yaml]
set gc3t_ref::spec_file [file join $gc3t_ref::root specs gc3t.yaml]
if {[info exists ::env(GC3T_SIZES)]} {
    set gc3t_ref::sizes_file $::env(GC3T_SIZES)
}
if {[info exists ::env(GC3T_SPEC)]} {
    set gc3t_ref::spec_file $::env(GC3T_SPEC)
}

set gc3t_ref::ports {WWL RWL WBL_REF RBL_REF WBL_TIM RBL_TIM VSS}

proc gc3t_ref::is_mapping {value} {
    return [expr {![catch {dict size $value}]}]
}

proc gc3t_ref::is_number {value} {
    return [regexp {^((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]
}

proc gc3t_ref::off_grid {value} {
    set steps [expr {$value / [rule grid]}]
    return [expr {abs($steps - round($steps)) > 1e-6}]
}

proc gc3t_ref::snap_up {value} {
    return [expr {ceil($value / [rule grid] - 1e-6) * [rule grid]}]
}

proc gc3t_ref::read_yaml {path what} {
    if {![file readable $path]} {
        error "gc3t_ref: $what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} document] || ![gc3t_ref::is_mapping $document]} {
        error "gc3t_ref: $what $path is not valid YAML"
    }
    return $document
}

proc gc3t_ref::value {document path keys} {
    set value $document
    foreach key $keys {
        if {![gc3t_ref::is_mapping $value] || ![dict exists $value $key]} {
            error "gc3t_ref: [join $keys .] is missing from $path"
        }
        set value [dict get $value $key]
    }
    return $value
}

proc gc3t_ref::count {document path keys least} {
    set value [gc3t_ref::value $document $path $keys]
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $least} {
        error "gc3t_ref: [join $keys .] in $path must be a whole number of $least or more, not \"$value\""
    }
    return $value
}

proc gc3t_ref::size {document path keys least} {
    set value [gc3t_ref::value $document $path $keys]
    if {![gc3t_ref::is_number $value]} {
        error "gc3t_ref: [join $keys .] in $path is not a number: $value"
    }
    if {[gc3t_ref::off_grid $value]} {
        error "gc3t_ref: [join $keys .] = $value in $path is off the [rule grid] um grid"
    }
    if {$value < $least} {
        error "gc3t_ref: [join $keys .] = $value um in $path is below $least um"
    }
    return $value
}

# unit counts, the row count and the reference line's capacitor, which is
# drawn here only when the sizes file gives one for each row
proc gc3t_ref::read_counts {sizes_path spec_path} {
    set sizes [gc3t_ref::read_yaml $sizes_path "sizes file"]
    set spec [gc3t_ref::read_yaml $spec_path "sizing file"]
    set counts [dict create \
        units [gc3t_ref::count $sizes $sizes_path {reference units} 1] \
        timing_units [gc3t_ref::count $sizes $sizes_path {timing units} 1] \
        rows [gc3t_ref::count $spec $spec_path {assumptions rows} 1] \
        load_count [gc3t_ref::count $sizes $sizes_path {reference load count} 0]]
    dict set counts load [expr {[dict get $counts load_count] == [dict get $counts rows]}]
    if {[dict get $counts load]} {
        set device [gc3t_ref::value $sizes $sizes_path {reference load device}]
        if {$device ne "nfet_01v8"} {
            error "gc3t_ref: reference.load.device in $sizes_path is \"$device\", but the generator draws nfet_01v8 only"
        }
        dict set counts load_w [gc3t_ref::size $sizes $sizes_path {reference load w} [rule gate_width_min]]
        dict set counts load_l [gc3t_ref::size $sizes $sizes_path {reference load l} [rule gate_length_min]]
    }
    return $counts
}

# whether a cell's own metal 2 covers a point, read from its .mag
proc gc3t_ref::metal2_at {path x y} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set x [expr {$x / [rule grid]}]
    set y [expr {$y / [rule grid]}]
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in {metal2 via1 via2} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
                return 1
            }
        }
    }
    return 0
}

# port boxes of a loaded cell, in um
proc gc3t_ref::port_boxes {} {
    select top cell
    lassign [box values] left bottom right top
    select clear
    box values $left $bottom $right $top
    select area label
    set boxes [dict create]
    foreach name [setlabel text] area [setlabel box] {
        set scaled {}
        foreach value $area {
            lappend scaled [expr {$value * [rule grid]}]
        }
        dict set boxes $name $scaled
    }
    select clear
    return [list [list $left $bottom $right $top] $boxes]
}

proc gc3t_ref::centre_x {area} {
    lassign $area x0 _ x1
    return [expr {($x0 + $x1) / 2.0}]
}

# The line capacitor of RBL_REF, one finger with its width along the row and
# a p-tap at its left, all of it half a spacing inside the row's edges but the
# gate's metal 1 pad and metal 2 drop, which meet the mirrored rows'. Returns
# the x where the first unit cell may start and the x of the drop.
proc gc3t_ref::draw_load {counts height tracks} {
    set cut [rule licon_size]
    set w [dict get $counts load_w]
    set l [dict get $counts load_l]
    set li_end [rule li_enclosure_end]
    lassign [dict get $tracks VSS] _ _ _ vss_top
    lassign [dict get $tracks WWL] _ _ _ wwl_top

    # stack from the bottom edge
    set y_diff [expr {[rule diff_spacing] / 2.0}]
    set y_low_cut [expr {$y_diff + [rule licon_diff_end]}]
    set y_gate [expr {$y_low_cut + $cut + [rule licon_gate_spacing]}]
    set y_gate_end [expr {$y_gate + $l}]
    set y_high_cut [expr {$y_gate_end + [rule licon_gate_spacing]}]
    set y_diff_end [expr {$y_high_cut + $cut + [rule licon_diff_end]}]
    set y_pad_mcon [expr {$height - [rule mcon_spacing] / 2.0 - $cut}]
    set y_pad [expr {$y_pad_mcon - [rule m1_mcon_enclosure]}]
    if {$y_diff_end + [rule diff_spacing] / 2.0 > $height + 1e-9} {
        error "gc3t_ref: the RBL_REF capacitor (L $l um) does not fit in the row height of [format %.3f $height] um"
    }
    if {$y_low_cut + $cut + [rule m1_mcon_enclosure] > $vss_top + 1e-9} {
        error "gc3t_ref: the capacitor's lower contacts do not reach the VSS rail of gc3t_cell"
    }
    if {$y_pad < $wwl_top + [rule m1_spacing] - 1e-9} {
        error "gc3t_ref: no room for the capacitor's gate pad above the WWL track of gc3t_cell"
    }

    # p-tap
    set x_tap [expr {[rule diff_spacing] / 2.0}]
    set x_tap_cut [expr {$x_tap + [rule tap_cut_enclosure]}]
    set x_tap_end [expr {$x_tap_cut + $cut + [rule tap_cut_enclosure]}]
    rect psd $x_tap $y_diff $x_tap_end [expr {$y_low_cut + $cut + [rule licon_diff_end]}]
    square psc $x_tap_cut $y_low_cut $cut
    rect locali $x_tap_cut [expr {$y_low_cut - $li_end}] [expr {$x_tap_cut + $cut}] [expr {$y_low_cut + $cut + $li_end}]
    square mcon $x_tap_cut $y_low_cut $cut

    # device; source and drain strips both on VSS
    set x_diff [expr {$x_tap_end + [rule diff_spacing]}]
    set x_diff_end [expr {$x_diff + $w}]
    rect ndiff $x_diff $y_diff $x_diff_end $y_diff_end
    set pitch [expr {$cut + [rule licon_spacing]}]
    set count [expr {int(($w - 2 * [rule licon_diff_end] + [rule licon_spacing]) / $pitch + 1e-9)}]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set x_cut [expr {$x_diff + floor(($w - $span) / 2.0 / [rule grid] + 1e-6) * [rule grid]}]
    set x_cut_end [expr {$x_cut + $span}]
    foreach y [list $y_low_cut $y_high_cut] {
        for {set index 0} {$index < $count} {incr index} {
            square ndc [expr {$x_cut + $index * $pitch}] $y $cut
        }
        rect locali $x_cut [expr {$y - $li_end}] $x_cut_end [expr {$y + $cut + $li_end}]
    }
    foreach x [list $x_cut [expr {$x_cut_end - $cut}]] {
        rect locali $x $y_low_cut [expr {$x + $cut}] [expr {$y_high_cut + $cut}]
    }
    set mcon_pitch [expr {$cut + [rule mcon_spacing]}]
    set mcon_count [expr {int(($span + [rule mcon_spacing]) / $mcon_pitch + 1e-9)}]
    for {set index 0} {$index < $mcon_count} {incr index} {
        square mcon [expr {$x_cut + $index * $mcon_pitch}] $y_low_cut $cut
    }

    # gate, contacted right of the diffusion and lifted on local
    # interconnect to a metal 1 pad above the WWL track
    set x_pc [expr {$x_diff_end + [rule polycont_diff_spacing]}]
    set x_poly_end [expr {$x_pc + $cut + [rule polycont_enclosure_end]}]
    set y_pc [expr {$y_gate + floor(($l - $cut) / 2.0 / [rule grid] + 1e-6) * [rule grid]}]
    rect poly [expr {$x_diff - [rule gate_extension]}] $y_gate $x_poly_end $y_gate_end
    rect poly [expr {$x_diff_end + [rule poly_diff_spacing]}] [expr {min($y_gate, $y_pc - [rule polycont_enclosure])}] $x_poly_end \
        [expr {max($y_gate_end, $y_pc + $cut + [rule polycont_enclosure])}]
    square pc $x_pc $y_pc $cut
    rect locali $x_pc [expr {$y_pc - $li_end}] [expr {$x_pc + $cut}] [expr {$y_pad_mcon + $cut}]
    square mcon $x_pc $y_pad_mcon $cut

    set via [rule via1_drawn]
    set x_via [expr {$x_pc + ($cut - $via) / 2.0}]
    set x_pad [expr {$x_via - [rule m1_via_enclosure_end]}]
    set x_pad_end [expr {$x_via + $via + [rule m1_via_enclosure_end]}]
    rect metal1 $x_pad $y_pad $x_pad_end $height
    square via1 $x_via [expr {$height - [rule via1_drawn_spacing] / 2.0 - $via}] $via

    # metal 2 from the pad down to the read track, where via2 joins the strap
    set x_drop [expr {$x_via + $via / 2.0}]
    set x_drop_end [expr {$x_drop + [rule via2_drawn] / 2.0}]
    rect metal2 $x_via 0 [expr {$x_via + $via}] $height

    set start 0.0
    foreach {end space} [list $x_diff_end [rule diff_spacing] $x_poly_end [rule poly_spacing] \
            [expr {$x_pc + $cut}] [rule licon_spacing] [expr {$x_pc + $cut}] [rule li_spacing] \
            $x_pad_end [rule m1_spacing] \
            [expr {max($x_via + $via, $x_drop_end)}] [rule m2_spacing]] {
        set start [expr {max($start, $end + $space)}]
    }
    return [list [gc3t_ref::snap_up $start] $x_drop]
}

# via2 centred on a metal 2 line at a track; the line is narrower than the
# contact, so a pad gives the contact its enclosure above and below, and at
# an edge track the pad meets the mirrored row's
proc gc3t_ref::via2_at {x track} {
    set size [rule via2_drawn]
    set x0 [expr {$x - $size / 2.0}]
    lassign $track _ _ y pad pad_end
    rect metal2 $x0 $pad [expr {$x0 + $size}] $pad_end
    square via2 $x0 $y $size
}

# metal 3 over the via2 of one group, at least the metal 3 area
proc gc3t_ref::strap {xs track} {
    lassign $track y0 y1
    set enclose [expr {[rule via2_drawn] / 2.0 + [rule m3_via2_enclosure]}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $enclose}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $enclose}]
    set least [gc3t_ref::snap_up [expr {[rule m3_area] / ($y1 - $y0)}]]
    if {$x1 - $x0 < $least} {
        set grow [gc3t_ref::snap_up [expr {($least - $x1 + $x0) / 2.0}]]
        set x0 [expr {$x0 - $grow}]
        set x1 [expr {$x1 + $grow}]
    }
    rect metal3 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

proc gc3t_ref::draw {counts} {
    # gc3t_cell, its pitch and its tracks
    load gc3t_cell -silent
    lassign [gc3t_ref::port_boxes] bounds cell_ports
    lassign $bounds left bottom right top
    if {$left != 0 || $bottom != 0} {
        error "gc3t_ref: gc3t_cell must have its origin at its lower left corner"
    }
    foreach name {WWL RWL WBL RBL VSS} {
        if {![dict exists $cell_ports $name]} {
            error "gc3t_ref: gc3t_cell has no port $name"
        }
    }
    set width [expr {$right * [rule grid]}]
    set height [expr {$top * [rule grid]}]

    # Metal 3 tracks: the read straps on the bottom edge and the write straps
    # on the top edge, each shared with the mirrored row, and a VSS shield
    # between them. The two straps of a group run side by side along the whole
    # group, and without the shield every write of any row would kick the read
    # line of every row.
    set via [rule via2_drawn]
    set end [expr {max([rule m2_via2_enclosure_end], [rule via2_drawn_spacing] / 2.0)}]
    set enclose [rule m3_via2_enclosure]
    set strap_height [expr {max([rule m3_width], $end + $via + $enclose)}]
    set shield_height [expr {max([rule m3_width], $via + 2 * $enclose)}]
    set y_write [expr {$height - $strap_height}]
    set y_shield [expr {$y_write - [rule m3_spacing] - $shield_height}]
    set pad [expr {$via + [rule m2_via2_enclosure_end]}]
    set y_shield_via [expr {$y_shield + $enclose}]
    set tracks [dict merge $cell_ports [dict create \
        read [list 0.0 $strap_height $end 0.0 [expr {$end + $pad}]] \
        write [list $y_write $height [expr {$height - $end - $via}] [expr {$height - $end - $pad}] $height] \
        shield [list $y_shield [expr {$y_shield + $shield_height}] $y_shield_via \
            [expr {$y_shield_via - [rule m2_via2_enclosure_end]}] [expr {$y_shield_via + $pad}]]]]
    if {$y_shield < $strap_height + [rule m3_spacing] - 1e-9} {
        error "gc3t_ref: two metal 3 straps and their shield do not fit in the row height of [format %.3f $height] um"
    }

    # gc3t_cell draws its VSS shield on metal 2 midway between its bitlines;
    # the metal 3 shield lands on it, so it must be there
    set x_write [gc3t_ref::centre_x [dict get $cell_ports WBL]]
    set x_read [gc3t_ref::centre_x [dict get $cell_ports RBL]]
    set x_shield [expr {($x_write + $x_read) / 2.0}]
    foreach {x track} [list $x_write write $x_read read $x_shield shield] {
        lassign [dict get $tracks $track] y0 y1
        if {![gc3t_ref::metal2_at gc3t_cell.mag $x [expr {($y0 + $y1) / 2.0}]]} {
            error "gc3t_ref: gc3t_cell has no metal 2 at ([format %.3f $x], [format %.3f [expr {($y0 + $y1) / 2.0}]]) for the $track track's via2"
        }
    }

    load gc3t_ref -silent
    set x_cells 0.0
    set load_xs {}
    if {[dict get $counts load]} {
        lassign [gc3t_ref::draw_load $counts $height $tracks] x_cells x_drop
        set load_xs [list $x_drop]
    }

    # unit cells, odd columns mirrored sideways as in the array
    set columns [expr {[dict get $counts units] + [dict get $counts timing_units]}]
    set lines [dict create REF {} TIM {}]
    set shields {}
    for {set column 0} {$column < $columns} {incr column} {
        select clear
        set x [expr {$x_cells + $column * $width}]
        box values [internal $x] 0 [internal $x] 0
        getcell gc3t_cell
        identify X$column
        if {$column % 2} {
            sideways
            set bitlines [list [expr {$x + $width - $x_write}] [expr {$x + $width - $x_read}]]
            lappend shields [expr {$x + $width - $x_shield}]
        } else {
            set bitlines [list [expr {$x + $x_write}] [expr {$x + $x_read}]]
            lappend shields [expr {$x + $x_shield}]
        }
        set group [expr {$column < [dict get $counts units] ? "REF" : "TIM"}]
        dict lappend lines $group $bitlines
    }
    select clear

    # word line tracks and the VSS rail across the capacitor
    if {$x_cells > 0} {
        foreach name {WWL RWL VSS} {
            lassign [dict get $cell_ports $name] _ y0 _ y1
            rect metal1 0 $y0 $x_cells $y1
        }
    }

    # join each group's bitlines on metal 3
    set total [expr {$x_cells + $columns * $width}]
    set straps [dict create]
    foreach group {REF TIM} {
        set write_xs {}
        set read_xs {}
        foreach pair [dict get $lines $group] {
            lappend write_xs [lindex $pair 0]
            lappend read_xs [lindex $pair 1]
        }
        if {$group eq "REF"} {
            set read_xs [concat $load_xs $read_xs]
        }
        foreach x $write_xs {
            gc3t_ref::via2_at $x [dict get $tracks write]
        }
        foreach x $read_xs {
            gc3t_ref::via2_at $x [dict get $tracks read]
        }
        dict set straps WBL_$group [gc3t_ref::strap $write_xs [dict get $tracks write]]
        dict set straps RBL_$group [gc3t_ref::strap $read_xs [dict get $tracks read]]
    }

    # the shield runs the length of every strap and meets the VSS shield of
    # each unit cell
    set x0 [tcl::mathfunc::min {*}[lmap box [dict values $straps] {lindex $box 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap box [dict values $straps] {lindex $box 2}]]
    lassign [dict get $tracks shield] y0 y1
    rect metal3 $x0 $y0 $x1 $y1
    foreach x $shields {
        gc3t_ref::via2_at $x [dict get $tracks shield]
    }

    # ports
    set index 1
    foreach name $gc3t_ref::ports {
        if {[dict exists $straps $name]} {
            port_label $name $index metal3 {*}[dict get $straps $name]
        } else {
            lassign [dict get $cell_ports $name] _ y0 _ y1
            port_label $name $index metal1 0 $y0 $total $y1
        }
        incr index
    }
    return [list $total $height $columns]
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    if {![file readable [file join $out gc3t_cell.mag]]} {
        error "gc3t_ref: [file join $out gc3t_cell.mag] is missing, build gc3t_cell first"
    }
    file delete -force [file join $out gc3t_ref.mag] [file join $out gc3t_ref.gds]
    if {[catch {package require yaml}]} {
        error "gc3t_ref: the tcllib yaml package cannot be found"
    }
    set counts [gc3t_ref::read_counts $gc3t_ref::sizes_file $gc3t_ref::spec_file]

    cd $out
    drc off
    units internal
    snap internal
    lassign [gc3t_ref::draw $counts] width height columns
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    save gc3t_ref
    gds write gc3t_ref.gds
} message]} {
    puts stderr $message
    exit 1
}
set load [expr {[dict get $counts load] ? "one RBL_REF capacitor" : "no RBL_REF capacitor"}]
puts "gc3t_ref: [format %.3f $width] x [format %.3f $height] um, $columns unit cells, $load"
quit -noprompt
