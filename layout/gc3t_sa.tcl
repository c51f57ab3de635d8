source [file join [file dirname [info script]] rules.tcl]

namespace eval gc3t_sa {
    variable shapes {}
    variable skyline {}
    variable vias {}
    variable labels {}
}

set gc3t_sa::sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set gc3t_sa::sizes_file $::env(GC3T_SIZES)
}

# devices of the sense_amplifier section
set gc3t_sa::devices {
    input nfet_01v8 input_dummy nfet_01v8 tail nfet_01v8 latch_n nfet_01v8 latch_p pfet_01v8
    reset pfet_01v8 isolation pfet_01v8 isolation_dummy pfet_01v8 precharge pfet_01v8
    buffer_n nfet_01v8 buffer_p pfet_01v8 sr_n nfet_01v8 sr_p pfet_01v8
}

# two columns of gc3t_cell
set gc3t_sa::width_max 5.84

# devices alone in their stack are folded
set gc3t_sa::finger_width_max 1.0
set gc3t_sa::folded {tail latch_n latch_p isolation isolation_dummy precharge buffer_n buffer_p}

# metal 2 track pitch
set gc3t_sa::pitch 0.4

set gc3t_sa::ports {PRE_N ISO ISO_N CLK RBL RBL_REF DOUT VDD VSS}

# left half and right half nets
set gc3t_sa::mirror_nets {
    IN IN_REF RBL RBL_REF XN XP OUTN OUTP OUTP OUTN ZERO ONE ONE ZERO DOUT DOUT_N DOUT_N DOUT
}

proc gc3t_sa::is_number {value} {
    return [regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]
}

proc gc3t_sa::is_mapping {value} {
    return [expr {![catch {dict size $value}]}]
}

proc gc3t_sa::off_grid {value} {
    set steps [expr {$value / [rule grid]}]
    return [expr {abs($steps - round($steps)) > 1e-6}]
}

proc gc3t_sa::snap {value} {
    return [expr {round($value / [rule grid]) * [rule grid]}]
}

proc gc3t_sa::snap_up {value} {
    return [expr {ceil($value / [rule grid] - 1e-6) * [rule grid]}]
}

proc gc3t_sa::snap_down {value} {
    return [expr {floor($value / [rule grid] + 1e-6) * [rule grid]}]
}

proc gc3t_sa::track {index} {
    return [expr {$index * $gc3t_sa::pitch}]
}

# A width that no count within the limit divides on the grid is drawn with
# fewer, wider fingers rather than refused.
proc gc3t_sa::folds {width} {
    set least [expr {max(1, int(ceil($width / $gc3t_sa::finger_width_max - 1e-9)))}]
    for {set count $least} {$width / $count >= [rule gate_width_min] - 1e-9} {incr count} {
        if {![gc3t_sa::off_grid [expr {$width / $count}]]} {
            return $count
        }
    }
    for {set count [expr {$least - 1}]} {$count > 1} {incr count -1} {
        if {![gc3t_sa::off_grid [expr {$width / $count}]]} {
            return $count
        }
    }
    return 1
}

proc gc3t_sa::fingers {first second gate length side count} {
    set items [list [list strip $first]]
    for {set index 0} {$index < $count} {incr index} {
        lappend items [list gate $gate $length $side] [list strip [expr {$index % 2 ? $first : $second}]]
    }
    return $items
}

proc gc3t_sa::read_sizes {path} {
    if {![file readable $path]} {
        error "gc3t_sa: sizes file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} document]} {
        error "gc3t_sa: sizes file $path is not valid YAML: $document"
    }
    if {$document eq ""} {
        error "gc3t_sa: sizes file $path holds no sizes"
    }
    if {![gc3t_sa::is_mapping $document] || ![dict exists $document sense_amplifier]} {
        error "gc3t_sa: sizes file $path has no sense_amplifier section"
    }
    set section [dict get $document sense_amplifier]
    if {![gc3t_sa::is_mapping $section]} {
        error "gc3t_sa: the sense_amplifier section of $path is not a mapping"
    }
    foreach key [dict keys $section] {
        if {$key ne "input_fingers" && ![dict exists $gc3t_sa::devices $key]} {
            error "gc3t_sa: sizes file $path names an unknown device $key"
        }
    }

    # flatten to input_w, input_l and so on
    set sizes [dict create]
    dict for {name model} $gc3t_sa::devices {
        if {![dict exists $section $name]} {
            error "gc3t_sa: sizes file $path has no device $name"
        }
        set device [dict get $section $name]
        if {![gc3t_sa::is_mapping $device]} {
            error "gc3t_sa: device $name in $path is not a mapping of device, w and l"
        }
        set given [expr {[dict exists $device device] ? [dict get $device device] : ""}]
        if {$given ne $model} {
            error "gc3t_sa: sizes file $path gives $name the device \"$given\", but the generator draws $model"
        }
        dict for {dimension value} $device {
            if {$dimension eq "device"} {
                continue
            }
            if {$dimension ni {w l}} {
                error "gc3t_sa: sizes file $path names an unknown size ${name}_$dimension"
            }
            dict set sizes ${name}_$dimension $value
        }
    }
    if {[dict exists $section input_fingers]} {
        dict set sizes input_fingers [dict get $section input_fingers]
    }
    return $sizes
}

proc gc3t_sa::check_sizes {sizes} {
    foreach name [dict keys $gc3t_sa::devices] {
        foreach dimension {w l} {
            set key ${name}_$dimension
            if {![dict exists $sizes $key] || [dict get $sizes $key] eq ""} {
                error "gc3t_sa: size $key is missing"
            }
            set value [dict get $sizes $key]
            if {![gc3t_sa::is_number $value]} {
                error "gc3t_sa: size $key is not a number: $value"
            }
            if {[gc3t_sa::off_grid $value]} {
                error "gc3t_sa: size $key = $value is off the 0.005 um grid"
            }
        }
        if {[dict get $sizes ${name}_l] < [rule gate_length_min]} {
            error "gc3t_sa: ${name}_l = [dict get $sizes ${name}_l] um is below the length [rule gate_length_min] um"
        }
    }

    if {![dict exists $sizes input_fingers] || [dict get $sizes input_fingers] eq ""} {
        error "gc3t_sa: size input_fingers is missing"
    }
    set fingers [dict get $sizes input_fingers]
    if {![regexp {^[1-9][0-9]*$} $fingers] || $fingers % 4 != 0} {
        error "gc3t_sa: input_fingers = $fingers must be a positive multiple of 4, which the common-centroid order needs"
    }

    # drawn fingers
    foreach name [dict keys $gc3t_sa::devices] {
        set width [dict get $sizes ${name}_w]
        switch -- $name {
            input {set count $fingers}
            default {
                set count [expr {$name in $gc3t_sa::folded ? [gc3t_sa::folds $width] : 1}]
            }
        }
        set finger [expr {$width / $count}]
        if {[gc3t_sa::off_grid $finger]} {
            error "gc3t_sa: ${name}_w = $width um does not divide into $count fingers on the 0.005 um grid"
        }
        if {$finger < [rule gate_width_min] - 1e-9} {
            if {$count > 1} {
                error "gc3t_sa: ${name}_w = $width um gives $count fingers of [format %g $finger] um, below the drawn width [rule gate_width_min] um"
            }
            error "gc3t_sa: ${name}_w = $width um is below the drawn width [rule gate_width_min] um"
        }
    }

    set finger [expr {[dict get $sizes input_w] / $fingers}]
    if {abs([dict get $sizes input_dummy_w] - $finger) > 1e-9} {
        error "gc3t_sa: input_dummy_w = [dict get $sizes input_dummy_w] um must equal input_w / input_fingers\
            = [format %g $finger] um, because the dummies share the pair's diffusion"
    }
}

proc gc3t_sa::classes {layer} {
    switch -- $layer {
        ndiff {return ndiff}
        ndc {return {ndiff li}}
        pdiff {return pdiff}
        pdc {return {pdiff li}}
        psd {return ptap}
        psc {return {ptap li}}
        nsd {return ntap}
        nsc {return {ntap li}}
        poly {return poly}
        pc {return {poly li pc}}
        locali {return li}
        mcon {return {li m1}}
        metal1 {return m1}
        via1 {return {m1 m2}}
        metal2 {return m2}
        nwell {return nwell}
    }
    return $layer
}

proc gc3t_sa::spacing {below above} {
    set diffusions {ndiff pdiff ptap ntap}
    if {$below in $diffusions && $above in $diffusions} {
        return [rule diff_spacing]
    }
    set pair [lsort [list $below $above]]
    switch -- $pair {
        {poly poly} {return [rule poly_spacing]}
        {li li} {return [rule li_spacing]}
        {m1 m1} {return [rule m1_spacing]}
        {m2 m2} {return [rule m2_spacing]}
        {ndiff nwell} {return [rule nwell_ndiff_spacing]}
        {nwell ptap} {return [rule nwell_ptap_spacing]}
        {nwell nwell} {return [rule nwell_spacing]}
    }
    if {"poly" in $pair && [lsearch -inline -not $pair poly] in $diffusions} {
        return [rule poly_diff_spacing]
    }
    if {"pc" in $pair && [lsearch -inline -not $pair pc] in $diffusions} {
        return [rule [expr {"pdiff" in $pair || "ptap" in $pair ? "polycont_pdiff_spacing" : "polycont_diff_spacing"}]]
    }
    return ""
}

# keepouts (class y0 y1) hold room for metal drawn after placement
proc gc3t_sa::block {shapes {keepouts {}}} {
    return [dict create shapes $shapes keepouts $keepouts]
}

proc gc3t_sa::extents {block} {
    set result [dict create]
    set spans {}
    foreach shape [dict get $block shapes] {
        lassign $shape layer x0 y0 x1 y1
        foreach class [gc3t_sa::classes $layer] {
            lappend spans [list $class $y0 $y1]
        }
    }
    foreach span [concat $spans [dict get $block keepouts]] {
        lassign $span class y0 y1
        if {[dict exists $result $class]} {
            lassign [dict get $result $class] low high
            set y0 [expr {min($y0, $low)}]
            set y1 [expr {max($y1, $high)}]
        }
        dict set result $class [list $y0 $y1]
    }
    return $result
}

proc gc3t_sa::x_extents {block} {
    set result [dict create]
    foreach shape [dict get $block shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {![string is double -strict $x0] || ![string is double -strict $x1]} {
            continue
        }
        foreach class [gc3t_sa::classes $layer] {
            set span [list $x0 $x1]
            if {[dict exists $result $class]} {
                lassign [dict get $result $class] low high
                set span [list [expr {min($x0, $low)}] [expr {max($x1, $high)}]]
            }
            dict set result $class $span
        }
    }
    return $result
}

# Each block goes as low as the spacing rules allow against everything
# placed before it at any x. That costs some height but keeps a size change
# from colliding shapes.
proc gc3t_sa::place {block {floor 0.0}} {
    variable skyline
    variable shapes
    set extents [gc3t_sa::extents $block]
    set y $floor
    dict for {class span} $extents {
        dict for {below top} $skyline {
            set space [gc3t_sa::spacing $below $class]
            if {$space ne ""} {
                set y [expr {max($y, $top + $space - [lindex $span 0])}]
            }
        }
    }
    set y [gc3t_sa::snap_up $y]
    foreach shape [dict get $block shapes] {
        lassign $shape layer x0 y0 x1 y1
        lappend shapes [list $layer $x0 [expr {$y0 + $y}] $x1 [expr {$y1 + $y}]]
    }
    dict for {class span} $extents {
        set top [expr {$y + [lindex $span 1]}]
        if {![dict exists $skyline $class] || [dict get $skyline $class] < $top} {
            dict set skyline $class $top
        }
    }
    return $y
}

proc gc3t_sa::shape {layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

proc gc3t_sa::mirror_net {net} {
    if {[dict exists $gc3t_sa::mirror_nets $net]} {
        return [dict get $gc3t_sa::mirror_nets $net]
    }
    return $net
}

proc gc3t_sa::mirror_items {items} {
    set result {}
    foreach item $items {
        lassign $item type net length side
        set net [gc3t_sa::mirror_net $net]
        if {$type eq "strip"} {
            lappend result [list strip $net]
        } else {
            lappend result [list gate $net $length [string map {left right right left} $side]]
        }
    }
    return $result
}

proc gc3t_sa::sides {side} {
    switch -- $side {
        both {return {left right}}
        none {return {}}
    }
    return [list $side]
}

# Items, bottom to top, are {strip NET} and {gate NET L SIDE}. A strip with
# no net is an uncontacted series node. Gates contacted on one side are
# spaced for their pads, and for their li unless one bar joins them.
proc gc3t_sa::stack {kind x width items} {
    set cut [rule licon_size]
    set cut_space [rule licon_spacing]
    set gate_space [rule licon_gate_spacing]
    set end [rule licon_diff_end]
    set li_end [rule li_enclosure_end]
    set pc_space [rule [expr {$kind eq "n" ? "polycont_diff_spacing" : "polycont_pdiff_spacing"}]]
    set pad_half [expr {$cut / 2.0 + [rule polycont_enclosure]}]
    set pc_li_height [expr {$cut + 2 * $li_end}]

    set heights {}
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $items $index] type net length side
        if {$type eq "gate"} {
            lappend heights $length
            continue
        }
        if {$index == 0 || $index == $count - 1} {
            lappend heights [expr {$end + $cut + $gate_space}]
            continue
        }
        lassign [lindex $items $index-1] - below_net below_length below_side
        lassign [lindex $items $index+1] - above_net above_length above_side
        set height [expr {$net eq "" ? [rule poly_spacing] : 2 * $gate_space + $cut}]
        set overhang 0.0
        foreach {gate_length gate_side} [list $below_length $below_side $above_length $above_side] {
            if {$gate_side ne "none"} {
                set overhang [expr {$overhang + max(0.0, $pad_half - $gate_length / 2.0)}]
            }
        }
        set height [expr {max($height, [rule poly_spacing] + $overhang)}]
        set shared 0
        foreach below_pc [gc3t_sa::sides $below_side] {
            if {$below_pc in [gc3t_sa::sides $above_side]} {
                set shared 1
            }
        }
        if {$shared && $below_net ne $above_net} {
            set height [expr {max($height, [rule li_spacing] + $pc_li_height - ($below_length + $above_length) / 2.0)}]
        }
        lappend heights [gc3t_sa::snap_up $height]
    }

    set columns [expr {max(1, int(($width - 2 * $end + $cut_space) / ($cut + $cut_space) + 1e-9))}]
    set span [expr {$columns * $cut + ($columns - 1) * $cut_space}]
    set x_cut [expr {$x + [gc3t_sa::snap_down [expr {($width - $span) / 2.0}]]}]
    set li_x0 [expr {$x_cut - $li_end}]
    set li_x1 [expr {$x_cut + $span + $li_end}]
    set pc_x(left) [expr {$x - $pc_space - $cut}]
    set pc_x(right) [expr {$x + $width + $pc_space}]
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]

    set shapes {}
    set keepouts {}
    set strips {}
    set gates {}
    set y 0.0
    foreach item $items height $heights index [lsearch -all $items *] {
        lassign $item type net length side
        set y_end [expr {$y + $height}]
        if {$type eq "gate"} {
            set x0 [expr {$x - [rule gate_extension]}]
            set x1 [expr {$x + $width + [rule gate_extension]}]
            set y_pc [gc3t_sa::snap_down [expr {$y + ($length - $cut) / 2.0}]]
            set pcs {}
            foreach pc_side [gc3t_sa::sides $side] {
                set pc $pc_x($pc_side)
                set pad0 [expr {$pc - [rule polycont_enclosure_end]}]
                set pad1 [expr {$pc + $cut + [rule polycont_enclosure_end]}]
                lappend shapes [list poly $pad0 [expr {$y_pc - [rule polycont_enclosure]}] $pad1 \
                    [expr {$y_pc + $cut + [rule polycont_enclosure]}]]
                lappend shapes [list pc $pc $y_pc [expr {$pc + $cut}] [expr {$y_pc + $cut}]]
                lappend shapes [list locali $pc [expr {$y_pc - $li_end}] [expr {$pc + $cut}] [expr {$y_pc + $cut + $li_end}]]
                set x0 [expr {min($x0, $pad0)}]
                set x1 [expr {max($x1, $pad1)}]
                lappend pcs [list $pc $y_pc]
            }
            lappend shapes [list poly $x0 $y $x1 $y_end]
            lappend gates [dict create net $net side $side pcs $pcs]
        } elseif {$net ne ""} {
            if {$index == 0} {
                set y_cut [expr {$y + $end}]
            } elseif {$index == $count - 1} {
                set y_cut [expr {$y_end - $end - $cut}]
            } else {
                set y_cut [gc3t_sa::snap_down [expr {$y + ($height - $cut) / 2.0}]]
            }
            for {set column 0} {$column < $columns} {incr column} {
                set x_column [expr {$x_cut + $column * ($cut + $cut_space)}]
                lappend shapes [list $contact $x_column $y_cut [expr {$x_column + $cut}] [expr {$y_cut + $cut}]]
            }
            lappend shapes [list locali $li_x0 $y_cut $li_x1 [expr {$y_cut + $cut}]]
            set y_middle [expr {$y_cut + $cut / 2.0}]
            lappend keepouts [list m1 [expr {$y_middle - [rule via1_drawn] / 2.0}] [expr {$y_middle + [rule via1_drawn] / 2.0}]]
            lappend strips [dict create net $net y $y_middle li_x0 $li_x0 li_x1 $li_x1]
        }
        set y $y_end
    }
    lappend shapes [list $diffusion $x 0.0 [expr {$x + $width}] $y]

    set result [gc3t_sa::block $shapes $keepouts]
    dict set result strips $strips
    dict set result gates $gates
    dict set result height $y
    return $result
}

proc gc3t_sa::stack_pair {kind half_gap width items} {
    set left [gc3t_sa::stack $kind [expr {-$half_gap - $width}] $width $items]
    set right [gc3t_sa::stack $kind $half_gap $width [gc3t_sa::mirror_items $items]]
    set result [gc3t_sa::block [concat [dict get $left shapes] [dict get $right shapes]] \
        [concat [dict get $left keepouts] [dict get $right keepouts]]]
    dict set result halves [list $left $right]
    return $result
}

proc gc3t_sa::centre_gap {kind} {
    set pc_space [rule [expr {$kind eq "n" ? "polycont_diff_spacing" : "polycont_pdiff_spacing"}]]
    return [expr {$pc_space + [rule licon_size] / 2.0}]
}

proc gc3t_sa::via {net x y} {
    variable vias
    set size [rule via1_drawn]
    set x0 [expr {$x - $size / 2.0}]
    set y0 [expr {$y - $size / 2.0}]
    gc3t_sa::shape via1 $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
    dict lappend vias [list $net $x] $y
}

proc gc3t_sa::metal1_run {y x_mcon tracks} {
    set cut [rule licon_size]
    set half [expr {[rule via1_drawn] / 2.0}]
    set x0 [expr {$x_mcon - [rule m1_mcon_enclosure_end]}]
    set x1 [expr {$x_mcon + $cut + [rule m1_mcon_enclosure_end]}]
    foreach x $tracks {
        set x0 [expr {min($x0, $x - $half - [rule m1_via_enclosure_end])}]
        set x1 [expr {max($x1, $x + $half + [rule m1_via_enclosure_end])}]
    }
    gc3t_sa::shape mcon $x_mcon [expr {$y - $cut / 2.0}] [expr {$x_mcon + $cut}] [expr {$y + $cut / 2.0}]
    gc3t_sa::shape metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc gc3t_sa::drop {strip y_stack net tracks} {
    set cut [rule licon_size]
    set y [expr {[dict get $strip y] + $y_stack}]
    set x_mcon [expr {min(max([lindex $tracks 0] - $cut / 2.0, [dict get $strip li_x0]), [dict get $strip li_x1] - $cut)}]
    gc3t_sa::metal1_run $y [gc3t_sa::snap $x_mcon] $tracks
    foreach track $tracks {
        gc3t_sa::via $net $track $y
    }
}

proc gc3t_sa::drop_strips {half y_stack targets} {
    foreach strip [dict get $half strips] {
        set net [dict get $strip net]
        if {![dict exists $targets $net]} {
            error "gc3t_sa: no track for net $net"
        }
        gc3t_sa::drop $strip $y_stack $net [dict get $targets $net]
    }
}

proc gc3t_sa::mirror_targets {targets} {
    set result [dict create]
    dict for {net tracks} $targets {
        dict set result [gc3t_sa::mirror_net $net] [lmap x $tracks {expr {-$x}}]
    }
    return $result
}

proc gc3t_sa::drop_pair {pair y targets} {
    lassign [dict get $pair halves] left right
    gc3t_sa::drop_strips $left $y $targets
    gc3t_sa::drop_strips $right $y [gc3t_sa::mirror_targets $targets]
}

proc gc3t_sa::lane {{full_width 0}} {
    set half [expr {[rule via1_drawn] / 2.0}]
    set cut [rule licon_size]
    set shapes {}
    if {$full_width} {
        lappend shapes [list metal1 west [expr {-$half}] east $half]
    }
    return [gc3t_sa::block $shapes [list [list m1 [expr {-$half}] $half] [list li [expr {-$cut / 2.0}] [expr {$cut / 2.0}]]]]
}

proc gc3t_sa::bar {x pc_ys y_lane net tracks} {
    set cut [rule licon_size]
    set li_end [rule li_enclosure_end]
    set y0 [expr {$y_lane - $cut / 2.0}]
    set y1 [expr {$y_lane + $cut / 2.0}]
    foreach y_pc $pc_ys {
        set y0 [expr {min($y0, $y_pc - $li_end)}]
        set y1 [expr {max($y1, $y_pc + $cut + $li_end)}]
    }
    gc3t_sa::shape locali $x $y0 [expr {$x + $cut}] $y1
    gc3t_sa::metal1_run $y_lane $x $tracks
    foreach track $tracks {
        gc3t_sa::via $net $track $y_lane
    }
}

proc gc3t_sa::gate_contacts {half y_stack net side} {
    set x ""
    set ys {}
    foreach gate [dict get $half gates] {
        if {[dict get $gate net] ne $net} {
            continue
        }
        foreach pc [dict get $gate pcs] side_name [gc3t_sa::sides [dict get $gate side]] {
            if {$side_name eq $side} {
                lassign $pc x y
                lappend ys [expr {$y + $y_stack}]
            }
        }
    }
    if {$x eq ""} {
        error "gc3t_sa: no $side contact for $net"
    }
    return [list $x $ys]
}

proc gc3t_sa::contacts_along {length size space enclosure} {
    return [expr {max(0, int(($length - 2 * $enclosure + $space) / ($size + $space) + 1e-9))}]
}

proc gc3t_sa::tap_side {kind x0 x1} {
    set cut [rule licon_size]
    set width [expr {$cut + 2 * [rule licon_diff_end]}]
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set shapes [list [list $tap $x0 0.0 $x1 $width] [list locali $x0 0.0 $x1 $width]]
    set count [gc3t_sa::contacts_along [expr {$x1 - $x0}] $cut [rule licon_spacing] [rule tap_cut_enclosure]]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set x_cut [expr {$x0 + [gc3t_sa::snap_down [expr {($x1 - $x0 - $span) / 2.0}]]}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x_cut + $index * ($cut + [rule licon_spacing])}]
        lappend shapes [list $contact $x [rule licon_diff_end] [expr {$x + $cut}] [expr {[rule licon_diff_end] + $cut}]]
    }

    # rail across the cell
    lappend shapes [list metal1 west 0.0 east $width]
    set count [gc3t_sa::contacts_along [expr {$x1 - $x0}] $cut [rule mcon_spacing] 0]
    set span [expr {$count * $cut + ($count - 1) * [rule mcon_spacing]}]
    set x_cut [expr {$x0 + [gc3t_sa::snap_down [expr {($x1 - $x0 - $span) / 2.0}]]}]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x_cut + $index * ($cut + [rule mcon_spacing])}]
        lappend shapes [list mcon $x [rule licon_diff_end] [expr {$x + $cut}] [expr {[rule licon_diff_end] + $cut}]]
    }
    set keepouts {}
    if {$kind eq "n"} {
        set keepouts [list [list nwell [expr {-[rule nwell_enclosure]}] [expr {$width + [rule nwell_enclosure]}]]]
    }
    return [gc3t_sa::block $shapes $keepouts]
}

proc gc3t_sa::tap_columns {kind x0 x1 y_bottom y_top} {
    set cut [rule licon_size]
    set width [expr {$cut + 2 * [rule licon_diff_end]}]
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set low [expr {$y_bottom + [rule licon_diff_end] + $cut + [rule licon_spacing]}]
    set high [expr {$y_top + [rule licon_diff_end] - [rule licon_spacing]}]
    set count [gc3t_sa::contacts_along [expr {$high - $low}] $cut [rule licon_spacing] 0]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set y_cut [expr {$low + [gc3t_sa::snap_down [expr {($high - $low - $span) / 2.0}]]}]
    foreach x [list $x0 [expr {$x1 - $width}]] {
        gc3t_sa::shape $tap $x $y_bottom [expr {$x + $width}] [expr {$y_top + $width}]
        gc3t_sa::shape locali $x $y_bottom [expr {$x + $width}] [expr {$y_top + $width}]
        for {set index 0} {$index < $count} {incr index} {
            set y [expr {$y_cut + $index * ($cut + [rule licon_spacing])}]
            gc3t_sa::shape $contact [expr {$x + [rule licon_diff_end]}] $y [expr {$x + [rule licon_diff_end] + $cut}] [expr {$y + $cut}]
        }
    }
}

proc gc3t_sa::ring_inside {blocks} {
    set inside 0.0
    foreach block $blocks {
        set extents [gc3t_sa::x_extents $block]
        foreach {class space} [list pdiff [rule diff_spacing] li [rule li_spacing] poly [rule poly_diff_spacing] \
                pc [rule polycont_diff_spacing]] {
            if {[dict exists $extents $class]} {
                lassign [dict get $extents $class] x0 x1
                set inside [expr {max($inside, -$x0 + $space, $x1 + $space)}]
            }
        }
    }
    return [gc3t_sa::snap_up $inside]
}

proc gc3t_sa::rail_vias {net y width tracks} {
    foreach track $tracks {
        gc3t_sa::via $net $track [expr {$y + $width / 2.0}]
    }
}

proc gc3t_sa::net_label {name layer x0 y0 x1 y1} {
    variable labels
    lappend labels [list $name "" $layer $x0 $y0 $x1 $y1]
}

proc gc3t_sa::port {name layer x0 y0 x1 y1} {
    variable labels
    lappend labels [list $name [expr {[lsearch -exact $gc3t_sa::ports $name] + 1}] $layer $x0 $y0 $x1 $y1]
}

proc gc3t_sa::pair_block {sizes} {
    dict with sizes {}
    set cut [rule licon_size]
    set finger [expr {$input_w / $input_fingers}]
    set dummy [list gate VSS $input_dummy_l both]
    set items [list {strip TAIL} $dummy {strip TAIL}]
    for {set unit 0} {$unit < $input_fingers} {incr unit} {
        if {[string index ABBA [expr {$unit % 4}]] eq "A"} {
            set gate [list gate IN $input_l left]
            set drain XN
        } else {
            set gate [list gate IN_REF $input_l right]
            set drain XP
        }
        lappend items $gate [list strip $drain] $gate {strip TAIL}
    }
    lappend items $dummy {strip TAIL}

    set x_pair [expr {-[gc3t_sa::snap_down [expr {$finger / 2.0}]]}]
    set pair [gc3t_sa::stack n $x_pair $finger $items]
    set ring_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set y_pair [expr {$ring_width + [rule diff_spacing]}]
    set height [dict get $pair height]

    set strips [dict get $pair strips]
    set input_strip [lindex $strips end-3]
    set x_pc [lindex [dict get [lindex [dict get $pair gates] 1] pcs] 0 0]
    set x_pc_ref [lindex [dict get [lindex [dict get $pair gates] 3] pcs] 0 0]
    set via_half [expr {[rule via1_drawn] / 2.0}]
    set input_track [gc3t_sa::track -2]
    set input_m1 [expr {min($x_pc - [rule m1_mcon_enclosure_end], $input_track - $via_half - [rule m1_via_enclosure_end])}]
    set input_m1_ref [expr {max($x_pc_ref + $cut + [rule m1_mcon_enclosure_end], -$input_track + $via_half + [rule m1_via_enclosure_end])}]

    # Magic counts the p-tap as p+ diffusion, so the poly contacts keep the
    # p+ spacing from the ring.
    set inside [gc3t_sa::snap_up [expr {max(-$x_pc, $x_pc_ref + $cut) + [rule polycont_pdiff_spacing]}]]
    set inside [gc3t_sa::snap_up [expr {max($inside, max(-$input_m1, $input_m1_ref) + [rule m1_spacing])}]]
    set outside [expr {$inside + $ring_width}]
    set y_top [expr {$y_pair + $height + [rule diff_spacing]}]
    set y_outside [expr {$y_top + $ring_width}]

    set shapes {}
    foreach shape [dict get $pair shapes] {
        lassign $shape layer x0 y0 x1 y1
        lappend shapes [list $layer $x0 [expr {$y0 + $y_pair}] $x1 [expr {$y1 + $y_pair}]]
    }

    # guard ring
    foreach {x0 y0 x1 y1} [list -$outside 0.0 $outside $ring_width -$outside $y_top $outside $y_outside \
            -$outside 0.0 -$inside $y_outside $inside 0.0 $outside $y_outside] {
        lappend shapes [list psd $x0 $y0 $x1 $y1] [list locali $x0 $y0 $x1 $y1] [list metal1 $x0 $y0 $x1 $y1]
    }
    set end [rule licon_diff_end]
    foreach {contact size space} [list psc $cut [rule licon_spacing] mcon $cut [rule mcon_spacing]] {
        set count [gc3t_sa::contacts_along [expr {2 * $outside}] $size $space [rule tap_cut_enclosure]]
        set span [expr {$count * $size + ($count - 1) * $space}]
        set x_first [expr {-$outside + [gc3t_sa::snap_down [expr {(2 * $outside - $span) / 2.0}]]}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x_first + $index * ($size + $space)}]
            foreach y [list $end [expr {$y_top + $end}]] {
                lappend shapes [list $contact $x $y [expr {$x + $size}] [expr {$y + $size}]]
            }
        }
        set low [expr {$ring_width + $space}]
        set high [expr {$y_top - $space}]
        set count [gc3t_sa::contacts_along [expr {$high - $low}] $size $space 0]
        set span [expr {$count * $size + ($count - 1) * $space}]
        set y_first [expr {$low + [gc3t_sa::snap_down [expr {($high - $low - $span) / 2.0}]]}]
        for {set index 0} {$index < $count} {incr index} {
            set y [expr {$y_first + $index * ($size + $space)}]
            foreach x [list [expr {-$outside + $end}] [expr {$inside + $end}]] {
                lappend shapes [list $contact $x $y [expr {$x + $size}] [expr {$y + $size}]]
            }
        }
    }

    # dummy gates to the ring
    foreach gate [list [lindex [dict get $pair gates] 0] [lindex [dict get $pair gates] end]] {
        foreach pc [dict get $gate pcs] {
            lassign $pc x y
            set y [expr {$y + $y_pair}]
            if {$x < 0} {
                lappend shapes [list locali -$inside $y [expr {$x + $cut}] [expr {$y + $cut}]]
            } else {
                lappend shapes [list locali $x $y $inside [expr {$y + $cut}]]
            }
        }
    }

    # IN and IN_REF bars, equal in length
    set unit_gates [lrange [dict get $pair gates] 1 end-1]
    set y_low [expr {[lindex [dict get [lindex $unit_gates 0] pcs] 0 1] + $y_pair - [rule li_enclosure_end]}]
    set y_high [expr {[lindex [dict get [lindex $unit_gates end] pcs] 0 1] + $y_pair + $cut + [rule li_enclosure_end]}]
    foreach x [list $x_pc $x_pc_ref] {
        lappend shapes [list locali $x $y_low [expr {$x + $cut}] $y_high]
    }

    set result [gc3t_sa::block $shapes]
    dict set result pair $pair
    dict set result y_pair $y_pair
    dict set result input_strip $input_strip
    dict set result x_pc $x_pc
    dict set result x_pc_ref $x_pc_ref
    dict set result outside $outside
    dict set result height $y_outside
    return $result
}

proc gc3t_sa::draw {sizes} {
    variable shapes
    variable vias
    gc3t_sa::check_sizes $sizes
    dict with sizes {}
    set cut [rule licon_size]
    set via_half [expr {[rule via1_drawn] / 2.0}]
    set narrow_gap [expr {max([rule diff_spacing], [rule poly_spacing] + 2 * [rule gate_extension]) / 2.0}]

    # straps
    set vss [gc3t_sa::track -6]
    set vdd [gc3t_sa::track -5]
    set straps_vss [list $vss [expr {-$vss}]]
    set straps_vdd [list $vdd [expr {-$vdd}]]

    # inverters and nor latch
    set count [gc3t_sa::folds $buffer_n_w]
    set buffer_n [gc3t_sa::stack_pair n $narrow_gap [expr {$buffer_n_w / $count}] \
        [gc3t_sa::fingers VSS ZERO OUTN $buffer_n_l left $count]]
    set count [gc3t_sa::folds $buffer_p_w]
    set buffer_p [gc3t_sa::stack_pair p $narrow_gap [expr {$buffer_p_w / $count}] \
        [gc3t_sa::fingers ZERO VDD OUTN $buffer_p_l left $count]]
    set sr_n [gc3t_sa::stack_pair n $narrow_gap $sr_n_w [list {strip VSS} [list gate DOUT_N $sr_n_l left] \
        {strip DOUT} [list gate ZERO $sr_n_l left] {strip VSS}]]
    set sr_p [gc3t_sa::stack_pair p $narrow_gap $sr_p_w [list {strip VDD} [list gate ZERO $sr_p_l left] \
        {strip ""} [list gate DOUT_N $sr_p_l left] {strip DOUT}]]

    # latch and resets
    set count [gc3t_sa::folds $latch_p_w]
    set latch_p [gc3t_sa::stack_pair p $narrow_gap [expr {$latch_p_w / $count}] \
        [gc3t_sa::fingers VDD OUTN OUTP $latch_p_l left $count]]
    set resets [gc3t_sa::stack_pair p [gc3t_sa::centre_gap p] $reset_w [list {strip OUTN} [list gate CLK $reset_l right] \
        {strip VDD} [list gate CLK $reset_l right] {strip XN}]]
    set count [gc3t_sa::folds $tail_w]
    set finger [expr {$tail_w / $count}]
    set tail [gc3t_sa::stack n [expr {-[gc3t_sa::snap_down [expr {$finger / 2.0}]]}] $finger \
        [gc3t_sa::fingers VSS TAIL CLK $tail_l left $count]]
    set count [gc3t_sa::folds $latch_n_w]
    set latch_n [gc3t_sa::stack_pair n $narrow_gap [expr {$latch_n_w / $count}] \
        [gc3t_sa::fingers OUTN XN OUTP $latch_n_l left $count]]

    set input [gc3t_sa::pair_block $sizes]

    # isolation and precharge
    set count [gc3t_sa::folds $isolation_w]
    set isolation [gc3t_sa::stack_pair p [gc3t_sa::centre_gap p] [expr {$isolation_w / $count}] \
        [gc3t_sa::fingers RBL IN ISO $isolation_l right $count]]
    set count [gc3t_sa::folds $isolation_dummy_w]
    set dummies [gc3t_sa::stack_pair p [gc3t_sa::centre_gap p] [expr {$isolation_dummy_w / $count}] \
        [gc3t_sa::fingers IN IN ISO_N $isolation_dummy_l right $count]]
    set count [gc3t_sa::folds $precharge_w]
    set finger [expr {$precharge_w / $count}]
    set precharge [gc3t_sa::stack p [expr {-[gc3t_sa::centre_gap p] - $finger}] $finger \
        [gc3t_sa::fingers RBL VDD PRE_N $precharge_l right $count]]

    set ring_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set inside_lower [gc3t_sa::ring_inside [list $buffer_p $sr_p $latch_p $resets]]
    set outside_lower [expr {$inside_lower + $ring_width}]
    set outside_upper [expr {[gc3t_sa::ring_inside [list $dummies $isolation $precharge]] + $ring_width}]

    # rows, bottom to top
    set y_vss_rail [gc3t_sa::place [gc3t_sa::tap_side p -$inside_lower $inside_lower] [rule implant_enclosure]]
    gc3t_sa::rail_vias VSS $y_vss_rail $ring_width $straps_vss
    set y_lane_sr_n_low [gc3t_sa::place [gc3t_sa::lane]]
    set y_sr_n [gc3t_sa::place $sr_n]
    set y_lane_sr_n [gc3t_sa::place [gc3t_sa::lane]]
    set y_buffer_n [gc3t_sa::place $buffer_n]
    set y_lane_buffer_n [gc3t_sa::place [gc3t_sa::lane]]

    set y_lower_bottom [gc3t_sa::place [gc3t_sa::tap_side n -$outside_lower $outside_lower]]
    gc3t_sa::rail_vias VDD $y_lower_bottom $ring_width $straps_vdd
    set y_lane_buffer_p [gc3t_sa::place [gc3t_sa::lane]]
    set y_buffer_p [gc3t_sa::place $buffer_p]
    set y_lane_sr_p_low [gc3t_sa::place [gc3t_sa::lane]]
    set y_sr_p [gc3t_sa::place $sr_p]
    set y_lane_dout_n [gc3t_sa::place [gc3t_sa::lane]]
    set y_lane_dout [gc3t_sa::place [gc3t_sa::lane]]
    set y_latch_p [gc3t_sa::place $latch_p]
    set y_lane_latch_p [gc3t_sa::place [gc3t_sa::lane]]
    set y_lane_latch_p_ref [gc3t_sa::place [gc3t_sa::lane]]
    set y_resets [gc3t_sa::place $resets]
    set y_lane_resets [gc3t_sa::place [gc3t_sa::lane]]
    set y_lower_top [gc3t_sa::place [gc3t_sa::tap_side n -$outside_lower $outside_lower]]
    gc3t_sa::rail_vias VDD $y_lower_top $ring_width $straps_vdd
    gc3t_sa::tap_columns n -$outside_lower $outside_lower $y_lower_bottom $y_lower_top
    gc3t_sa::shape nwell west [expr {$y_lower_bottom - [rule nwell_enclosure]}] east \
        [expr {$y_lower_top + $ring_width + [rule nwell_enclosure]}]

    set y_tap [gc3t_sa::place [gc3t_sa::tap_side p -$inside_lower $inside_lower]]
    gc3t_sa::rail_vias VSS $y_tap $ring_width $straps_vss
    set y_lane_clk [gc3t_sa::place [gc3t_sa::lane 1]]
    set y_tail [gc3t_sa::place $tail]

    # Both cross-coupled gates of MLN and MLN_REF end below the row, so that
    # each bar passes its own drain and XN and XP see the same wiring. OUTP
    # takes the lane next to the tail, because OUTN takes the one next to the
    # resets in the latch above, and either outer lane adds to its output.
    set y_lane_latch_n [gc3t_sa::place [gc3t_sa::lane]]
    set y_lane_latch_n_ref [gc3t_sa::place [gc3t_sa::lane]]
    set y_latch_n [gc3t_sa::place $latch_n]
    set y_input [gc3t_sa::place $input]

    set y_upper_bottom [gc3t_sa::place [gc3t_sa::tap_side n -$outside_upper $outside_upper]]
    gc3t_sa::rail_vias VDD $y_upper_bottom $ring_width $straps_vdd
    set y_lane_iso_n [gc3t_sa::place [gc3t_sa::lane 1]]
    set y_dummies [gc3t_sa::place $dummies]
    set y_isolation [gc3t_sa::place $isolation]
    set y_lane_iso [gc3t_sa::place [gc3t_sa::lane 1]]
    set y_precharge [gc3t_sa::place $precharge]
    set y_lane_pre [gc3t_sa::place [gc3t_sa::lane 1]]
    set y_upper_top [gc3t_sa::place [gc3t_sa::tap_side n -$outside_upper $outside_upper]]
    gc3t_sa::rail_vias VDD $y_upper_top $ring_width $straps_vdd
    gc3t_sa::tap_columns n -$outside_upper $outside_upper $y_upper_bottom $y_upper_top
    set height [expr {$y_upper_top + $ring_width + [rule nwell_enclosure]}]
    gc3t_sa::shape nwell west [expr {$y_upper_bottom - [rule nwell_enclosure]}] east $height

    # strips to tracks
    set t1 [gc3t_sa::track -1]
    set t2 [gc3t_sa::track -2]
    set t3 [gc3t_sa::track -3]
    set t4 [gc3t_sa::track -4]
    gc3t_sa::drop_pair $sr_n $y_sr_n [dict create VSS $vss DOUT $t1]
    gc3t_sa::drop_pair $buffer_n $y_buffer_n [dict create VSS $vss ZERO $t3]
    gc3t_sa::drop_pair $buffer_p $y_buffer_p [dict create VDD $vdd ZERO $t3]
    gc3t_sa::drop_pair $sr_p $y_sr_p [dict create VDD $vdd DOUT $t1]
    gc3t_sa::drop_pair $latch_p $y_latch_p [dict create VDD $vdd OUTN $t2]
    gc3t_sa::drop_pair $resets $y_resets [dict create VDD $vdd OUTN $t2 XN $t1]
    # the tail's sources reach both straps, so that XN and XP cross the same metal
    gc3t_sa::drop_strips $tail $y_tail [dict create VSS $straps_vss TAIL 0.0]
    gc3t_sa::drop_pair $latch_n $y_latch_n [dict create OUTN $t2 XN $t1]
    gc3t_sa::drop_pair $dummies $y_dummies [dict create IN $t2]
    gc3t_sa::drop_pair $isolation $y_isolation [dict create RBL $t3 IN $t2]
    gc3t_sa::drop_strips $precharge $y_precharge [dict create RBL $t3 VDD $vdd]

    # input pair
    set pair [dict get $input pair]
    set y_pair [expr {$y_input + [dict get $input y_pair]}]
    foreach strip [dict get $pair strips] {
        set net [dict get $strip net]
        gc3t_sa::drop $strip $y_pair $net [dict get [dict create XN $t1 XP [expr {-$t1}] TAIL 0.0] $net]
    }
    set input_strip [dict get $input input_strip]
    set y_inputs [expr {[dict get $input_strip y] + $y_pair}]
    foreach net {IN IN_REF} x [list [dict get $input x_pc] [dict get $input x_pc_ref]] track [list $t2 [expr {-$t2}]] {
        gc3t_sa::metal1_run $y_inputs $x [list $track]
        gc3t_sa::via $net $track $y_inputs
    }

    # XP's metal 2 runs as far up as XN's, so that both drains carry the same wire
    set y_xn [lindex [lsort -real [dict get $vias [list XN $t1]]] end]
    dict lappend vias [list XP [expr {-$t1}]] $y_xn
    # and DOUT_N's as far up as DOUT's, whose lane is the higher
    dict lappend vias [list DOUT_N [expr {-$t1}]] $y_lane_dout
    dict lappend vias [list DOUT_N $t4] $y_lane_dout

    # guard ring to straps
    set outside [dict get $input outside]
    set y_stub [gc3t_sa::snap [expr {$y_input + [dict get $input height] / 2.0}]]
    foreach side {-1 1} {
        set strap [expr {$side * -$vss}]
        set x0 [expr {$side * $outside}]
        set x1 [expr {$strap + $side * ($via_half + [rule m1_via_enclosure_end])}]
        gc3t_sa::shape metal1 [expr {min($x0, $x1)}] [expr {$y_stub - $via_half}] [expr {max($x0, $x1)}] [expr {$y_stub + $via_half}]
        gc3t_sa::via VSS $strap $y_stub
    }

    # gate bars
    foreach {stack y_stack net lane tracks} [list \
            $sr_n $y_sr_n DOUT_N $y_lane_sr_n_low [list $t4] \
            $sr_n $y_sr_n ZERO $y_lane_sr_n [list $t3] \
            $buffer_n $y_buffer_n OUTN $y_lane_buffer_n [list $t2] \
            $buffer_p $y_buffer_p OUTN $y_lane_buffer_p [list $t2] \
            $sr_p $y_sr_p ZERO $y_lane_sr_p_low [list $t3]] {
        lassign [dict get $stack halves] left right
        lassign [gc3t_sa::gate_contacts $left $y_stack $net left] x ys
        gc3t_sa::bar $x $ys $lane $net $tracks
        set net [gc3t_sa::mirror_net $net]
        lassign [gc3t_sa::gate_contacts $right $y_stack $net right] x ys
        gc3t_sa::bar $x $ys $lane $net [lmap track $tracks {expr {-$track}}]
    }

    # the nor gates cross over to each other's output on lanes of their own
    lassign [dict get $sr_p halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_sr_p DOUT_N left] x ys
    gc3t_sa::bar $x $ys $y_lane_dout_n DOUT_N [list $t4 [expr {-$t1}]]
    lassign [gc3t_sa::gate_contacts $right $y_sr_p DOUT right] x ys
    gc3t_sa::bar $x $ys $y_lane_dout DOUT [list [expr {-$t4}] $t1]
    lassign [dict get $latch_p halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_latch_p OUTP left] x ys
    gc3t_sa::bar $x $ys $y_lane_latch_p OUTP [list [expr {-$t2}]]
    lassign [gc3t_sa::gate_contacts $right $y_latch_p OUTN right] x ys
    gc3t_sa::bar $x $ys $y_lane_latch_p_ref OUTN [list $t2]
    lassign [dict get $resets halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_resets CLK right] x ys
    gc3t_sa::bar $x $ys $y_lane_resets CLK [list 0.0]
    lassign [gc3t_sa::gate_contacts $tail $y_tail CLK left] x ys
    gc3t_sa::bar $x $ys $y_lane_clk CLK [list 0.0]
    lassign [dict get $latch_n halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_latch_n OUTP left] x ys
    gc3t_sa::bar $x $ys $y_lane_latch_n OUTP [list [expr {-$t2}]]
    lassign [gc3t_sa::gate_contacts $right $y_latch_n OUTN right] x ys
    gc3t_sa::bar $x $ys $y_lane_latch_n_ref OUTN [list $t2]
    lassign [dict get $dummies halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_dummies ISO_N right] x ys
    gc3t_sa::bar $x $ys $y_lane_iso_n ISO_N {}
    lassign [dict get $isolation halves] left right
    lassign [gc3t_sa::gate_contacts $left $y_isolation ISO right] x ys
    gc3t_sa::bar $x $ys $y_lane_iso ISO {}
    lassign [gc3t_sa::gate_contacts $precharge $y_precharge PRE_N right] x ys
    gc3t_sa::bar $x $ys $y_lane_pre PRE_N {}

    # metal 2 tracks
    set m2_half [expr {$via_half + [rule m1_via_enclosure_end]}]
    set spans [dict create]
    dict for {key ys} $vias {
        lassign $key net x
        set ys [lsort -real $ys]
        set y0 [expr {[lindex $ys 0] - $m2_half}]
        set y1 [expr {[lindex $ys end] + $m2_half}]
        if {$net in {RBL RBL_REF}} {
            set y1 $height
        }
        gc3t_sa::shape metal2 [expr {$x - $via_half}] $y0 [expr {$x + $via_half}] $y1
        dict set spans $key [list $y0 $y1]
    }
    dict for {key span} $spans {
        dict for {other other_span} $spans {
            if {$key eq $other || [lindex $key 1] != [lindex $other 1]} {
                continue
            }
            if {[lindex $span 0] < [lindex $other_span 1] + [rule m2_spacing] - 1e-9 &&
                    [lindex $other_span 0] < [lindex $span 1] + [rule m2_spacing] - 1e-9} {
                error "gc3t_sa: tracks of [lindex $key 0] and [lindex $other 0] meet at x = [lindex $key 1]"
            }
        }
    }

    # ports and internal nets
    foreach {name y} [list PRE_N $y_lane_pre ISO $y_lane_iso ISO_N $y_lane_iso_n CLK $y_lane_clk] {
        gc3t_sa::port $name metal1 west [expr {$y - $via_half}] east [expr {$y + $via_half}]
    }
    gc3t_sa::port VDD metal1 west $y_upper_top east [expr {$y_upper_top + $ring_width}]
    gc3t_sa::port VSS metal1 west $y_vss_rail east [expr {$y_vss_rail + $ring_width}]
    foreach {name key} [list RBL [list RBL $t3] RBL_REF [list RBL_REF [expr {-$t3}]] DOUT [list DOUT $t1] \
            DOUT_N [list DOUT_N [expr {-$t1}]] ZERO [list ZERO $t3] ONE [list ONE [expr {-$t3}]] \
            IN [list IN $t2] IN_REF [list IN_REF [expr {-$t2}]] XN [list XN $t1] XP [list XP [expr {-$t1}]] \
            TAIL [list TAIL 0.0] OUTN [list OUTN $t2] OUTP [list OUTP [expr {-$t2}]]] {
        lassign [dict get $spans $key] y0 y1
        set x [lindex $key 1]
        set line [list metal2 [expr {$x - $via_half}] $y0 [expr {$x + $via_half}] $y1]
        if {$name in $gc3t_sa::ports} {
            gc3t_sa::port $name {*}$line
        } else {
            gc3t_sa::net_label $name {*}$line
        }
    }

    # width, with the n-wells running edge to edge
    set half 0.0
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "nwell" || ![string is double -strict $x0]} {
            continue
        }
        set margin [expr {$layer eq "nsd" ? [rule nwell_enclosure] : [rule m2_spacing] / 2.0}]
        set half [expr {max($half, -$x0 + $margin, $x1 + $margin)}]
    }
    set half [gc3t_sa::snap_up $half]
    set width [expr {2 * $half}]
    if {$width > $gc3t_sa::width_max + 1e-9} {
        error "gc3t_sa: the amplifier would be [format %.3f $width] um wide, over the $gc3t_sa::width_max um of two cell columns"
    }

    gc3t_sa::paint $half
    return [list $width $height]
}

proc gc3t_sa::paint {half} {
    variable shapes
    variable labels
    set order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc locali mcon metal1 via1 metal2}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape name x0 y0 x1 y1
            if {$name ne $layer} {
                continue
            }
            set x0 [expr {$x0 eq "west" ? 0.0 : $x0 + $half}]
            set x1 [expr {$x1 eq "east" ? 2 * $half : $x1 + $half}]
            rect $layer $x0 $y0 $x1 $y1
        }
    }
    foreach label $labels {
        lassign $label name index layer x0 y0 x1 y1
        set x0 [expr {$x0 eq "west" ? 0.0 : $x0 + $half}]
        set x1 [expr {$x1 eq "east" ? 2 * $half : $x1 + $half}]
        if {$index eq ""} {
            box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
            label $name c $layer
        } else {
            port_label $name $index $layer $x0 $y0 $x1 $y1
        }
    }
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_sa.mag] [file join $out gc3t_sa.gds]

    if {[catch {package require yaml}]} {
        error "gc3t_sa: the tcllib yaml package cannot be found"
    }
    set sizes [gc3t_sa::read_sizes $gc3t_sa::sizes_file]
    gc3t_sa::check_sizes $sizes

    cd $out
    drc off
    units internal
    snap internal
    load gc3t_sa -silent
    lassign [gc3t_sa::draw $sizes] width height
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    save gc3t_sa
    gds write gc3t_sa.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_sa: [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
