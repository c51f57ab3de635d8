source [file join [file dirname [info script]] rules.tcl]

namespace eval gates {
    variable stubs {}
    # local to cell coordinates: mirrored in x (flip), then x and y exchanged
    # (swap), then moved by ox and oy
    variable frame {ox 0 oy 0 flip 0 swap 0}
}

proc gates::to_cell {x y} {
    variable frame
    dict with frame {}
    if {$flip} {
        set x [expr {-$x}]
    }
    if {$swap} {
        lassign [list $y $x] x y
    }
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

proc gates::rect {layer x0 y0 x1 y1} {
    lassign [gates::to_cell $x0 $y0] a b
    lassign [gates::to_cell $x1 $y1] c d
    ::rect $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

# run script with the frame set, and restore the frame
proc gates::in_frame {settings script} {
    variable frame
    set saved $frame
    set frame [dict merge {ox 0 oy 0 flip 0 swap 0} $settings]
    set code [catch {uplevel 1 $script} result options]
    set frame $saved
    return -options $options $result
}

proc gates::snap {value} {
    return [expr {round($value / [rule grid]) * [rule grid]}]
}

proc gates::snap_up {value} {
    return [expr {ceil($value / [rule grid] - 1e-6) * [rule grid]}]
}

# the least gap between two stubs or two tracks, centre to centre
proc gates::pitch {} {
    return [expr {[rule via1_drawn] + [rule m1_spacing]}]
}

proc gates::contacts_along {length} {
    set cut [rule licon_size]
    return [expr {max(1, int(($length - 2 * [rule licon_diff_end] + [rule licon_spacing]) / ($cut + [rule licon_spacing]) + 1e-9))}]
}

# a column of diffusion contacts centred on x between y0 and y1, with its li
proc gates::contact_column {layer x y0 y1} {
    set cut [rule licon_size]
    set count [gates::contacts_along [expr {$y1 - $y0}]]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set y [gates::snap [expr {$y0 + ($y1 - $y0 - $span) / 2.0}]]
    set x0 [gates::snap [expr {$x - $cut / 2.0}]]
    for {set index 0} {$index < $count} {incr index} {
        set yc [expr {$y + $index * ($cut + [rule licon_spacing])}]
        gates::rect $layer $x0 $yc [expr {$x0 + $cut}] [expr {$yc + $cut}]
    }
    set li_end [rule li_enclosure_end]
    gates::rect locali $x0 [expr {$y - $li_end}] [expr {$x0 + $cut}] [expr {$y + $span + $li_end}]
    return [list $x0 $y [expr {$y + $span}]]
}

# rows: single-finger devices with vertical gates in an NMOS row and a PMOS
# row, each terminal on its own metal 1 stub to a metal 2 track of its net in
# a channel between the rows

# Extent along x of one device from its gate centre: the diffusion's left
# edge, and the right edge of its gate contact's stub, poly pad included.
proc gates::device_extent {l} {
    set cut [rule licon_size]
    set strip [expr {[rule licon_gate_spacing] + $cut + [rule licon_diff_end]}]
    set left [expr {-$l / 2.0 - $strip}]
    set drain [expr {$l / 2.0 + [rule licon_gate_spacing] + $cut / 2.0}]
    set gate [expr {$drain + [gates::pitch]}]
    set right [expr {$gate + $cut / 2.0 + [rule polycont_enclosure_end]}]
    return [list $left $right [expr {-$drain}] $drain $gate]
}

# The x of the next gate centre after a device whose gate centre is at x:
# its gate pad keeps the poly contact spacing to the next diffusion and its
# stubs keep a stub pitch from the next source stub.
proc gates::next_gate {x l next_l} {
    lassign [gates::device_extent $l] - - - - gate
    lassign [gates::device_extent $next_l] left - source
    set cut [rule licon_size]
    set by_contact [expr {$gate + $cut / 2.0 + [rule polycont_pdiff_spacing] - $left}]
    set by_stub [expr {$gate + [gates::pitch] - $source}]
    lassign [gates::device_extent $l] - - - drain
    set diffusion_right [expr {$drain + $cut / 2.0 + [rule licon_diff_end]}]
    set by_diffusion [expr {$diffusion_right + [rule diff_spacing] - $left}]
    return [gates::snap_up [expr {$x + max($by_contact, $by_stub, $by_diffusion)}]]
}

# One single-finger device with its gate centred on x, its diffusion from y0
# (kind n) or down from y0 (kind p) over w, and its gate contact on the
# channel side. Stubs of source, gate and drain are recorded for
# gates::channel, which runs each to the track of its net. A device type
# (nfetlvt or pfetlvt) is painted over the gate, and magic grows the lvt
# implant from it.
proc gates::device {kind x y0 w l source gate drain {type ""}} {
    variable stubs
    set cut [rule licon_size]
    set sign [expr {$kind eq "n" ? 1 : -1}]
    lassign [gates::device_extent $l] left - x_source x_drain x_gate
    set strip [expr {[rule licon_gate_spacing] + $cut + [rule licon_diff_end]}]
    set y1 [expr {$y0 + $sign * $w}]
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    gates::rect $diffusion [expr {$x + $left}] $low [expr {$x - $left}] $high

    # source and drain
    set ends {}
    foreach offset [list $x_source $x_drain] net [list $source $drain] {
        lassign [gates::contact_column $contact [expr {$x + $offset}] $low $high] x_cut y_first y_last
        set y_mcon [expr {$kind eq "n" ? $y_last - $cut : $y_first}]
        gates::rect mcon $x_cut $y_mcon [expr {$x_cut + $cut}] [expr {$y_mcon + $cut}]
        lappend stubs [list $net [expr {$x + $offset}] [expr {$kind eq "n" ? $y_mcon : $y_mcon + $cut}] $sign]
    }

    # gate: over the diffusion, out past its far end, and to the channel
    # side, where it turns to its contact beyond the drain stub
    set poly_far [expr {$kind eq "n" ? $low - [rule gate_extension] : $high + [rule gate_extension]}]
    set y_pc [expr {$kind eq "n" ? $high + [rule polycont_diff_spacing] : $low - [rule polycont_pdiff_spacing] - $cut}]
    set pad [rule polycont_enclosure]
    set pad_end [rule polycont_enclosure_end]
    set x_pc [gates::snap [expr {$x + $x_gate - $cut / 2.0}]]
    set gate_near [expr {$kind eq "n" ? $y_pc + $cut + $pad : $y_pc - $pad}]
    gates::rect poly [expr {$x - $l / 2.0}] [expr {min($poly_far, $gate_near)}] [expr {$x + $l / 2.0}] [expr {max($poly_far, $gate_near)}]
    gates::rect poly [expr {$x - $l / 2.0}] [expr {$y_pc - $pad}] [expr {$x_pc + $cut + $pad_end}] [expr {$y_pc + $cut + $pad}]
    gates::rect pc $x_pc $y_pc [expr {$x_pc + $cut}] [expr {$y_pc + $cut}]
    set li_end [rule li_enclosure_end]
    gates::rect locali $x_pc [expr {$y_pc - $li_end}] [expr {$x_pc + $cut}] [expr {$y_pc + $cut + $li_end}]
    gates::rect mcon $x_pc $y_pc [expr {$x_pc + $cut}] [expr {$y_pc + $cut}]
    lappend stubs [list $gate [expr {$x_pc + $cut / 2.0}] [expr {$kind eq "n" ? $y_pc : $y_pc + $cut}] $sign]
    if {$type ne ""} {
        gates::rect $type [expr {$x - $l / 2.0}] $low [expr {$x + $l / 2.0}] $high
    }

    # how far the device reaches toward the channel
    return [expr {$kind eq "n" ? $y_pc + $cut + $pad : $y_pc - $pad}]
}

# A tap strip along x from x0 to x1 with its bottom at y (psd on VSS for
# kind p, nsd on VDD for kind n), with its li, and a stub to the channel at
# x_stub. Returns its top.
proc gates::tap_row {kind x0 x1 y net x_stub direction} {
    variable stubs
    set cut [rule licon_size]
    set height [expr {$cut + 2 * [rule licon_diff_end]}]
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    gates::rect $tap $x0 $y $x1 [expr {$y + $height}]
    gates::rect locali $x0 $y $x1 [expr {$y + $height}]
    set count [expr {max(1, int(($x1 - $x0 - 2 * [rule tap_cut_enclosure] + [rule licon_spacing]) / ($cut + [rule licon_spacing]) + 1e-9))}]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set xc [gates::snap [expr {$x0 + ($x1 - $x0 - $span) / 2.0}]]
    set yc [expr {$y + [rule licon_diff_end]}]
    for {set index 0} {$index < $count} {incr index} {
        set xi [expr {$xc + $index * ($cut + [rule licon_spacing])}]
        gates::rect $contact $xi $yc [expr {$xi + $cut}] [expr {$yc + $cut}]
    }
    set x_mcon [gates::snap [expr {$x_stub - $cut / 2.0}]]
    gates::rect mcon $x_mcon $yc [expr {$x_mcon + $cut}] [expr {$yc + $cut}]
    lappend stubs [list $net $x_stub [expr {$direction > 0 ? $yc : $yc + $cut}] $direction]
    return [expr {$y + $height}]
}

# The channel: tracks (a list of nets, bottom to top) on metal 2 from y0 at
# the stub pitch, each from its first stub to its last (or x_low to x_high
# for the nets in full, which run the cell's width), and every recorded stub
# on metal 1 from its mcon to its net's track, with a via. Stubs on one x
# must not overlap. Returns the dict of track centres.
proc gates::channel {nets y0 {full {}} {x_low 0} {x_high 0}} {
    variable stubs
    set via [rule via1_drawn]
    set half [expr {$via / 2.0}]
    set enclosure [rule m1_via_enclosure_end]
    set centres [dict create]
    set index 0
    foreach net $nets {
        dict set centres $net [expr {$y0 + $half + $index * [gates::pitch]}]
        incr index
    }
    set spans [dict create]
    set columns [dict create]
    foreach stub $stubs {
        lassign $stub net x y direction
        if {![dict exists $centres $net]} {
            error "gates: no track for net $net"
        }
        set y_track [dict get $centres $net]
        set x0 [gates::snap [expr {$x - $half}]]
        set mcon_end [expr {$direction > 0 ? $y - [rule m1_mcon_enclosure_end] : $y + [rule m1_mcon_enclosure_end]}]
        set via_end [expr {$direction > 0 ? $y_track + $half + $enclosure : $y_track - $half - $enclosure}]
        set low [expr {min($mcon_end, $via_end)}]
        set high [expr {max($mcon_end, $via_end)}]
        set key [format %.3f $x0]
        if {[dict exists $columns $key]} {
            foreach {other_low other_high other_net} [dict get $columns $key] {
                if {$other_net ne $net && $low < $other_high + [rule m1_spacing] && $other_low < $high + [rule m1_spacing]} {
                    error "gates: the stubs of $net and $other_net overlap at x [format %.3f $x]"
                }
            }
        }
        dict lappend columns $key $low $high $net
        gates::rect metal1 $x0 $low [expr {$x0 + $via}] $high
        gates::rect via1 $x0 [expr {$y_track - $half}] [expr {$x0 + $via}] [expr {$y_track + $half}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x0)}] [expr {max($b, $x0 + $via)}]]
        } else {
            dict set spans $net [list $x0 [expr {$x0 + $via}]]
        }
    }
    dict for {net span} $spans {
        lassign $span a b
        if {$net in $full} {
            set a $x_low
            set b $x_high
        } else {
            set a [expr {$a - [rule m2_via_enclosure_end]}]
            set b [expr {$b + [rule m2_via_enclosure_end]}]
        }
        set y_track [dict get $centres $net]
        gates::rect metal2 $a [expr {$y_track - $half}] $b [expr {$y_track + $half}]
        dict set spans $net [list $a $b]
    }
    set stubs {}
    return [dict create centres $centres spans $spans top [expr {$y0 + [llength $nets] * [gates::pitch] - [rule m1_spacing]}]]
}

# a row of devices along x from x0, each {name source gate drain w l} or
# {name source gate drain w l type}, with its diffusion from y0; returns the
# gate centres and how far toward the channel the row reaches
proc gates::row {kind x0 y0 devices} {
    set x ""
    set reach $y0
    set places {}
    foreach item $devices {
        lassign $item name source gate drain w l type
        if {$x eq ""} {
            lassign [gates::device_extent $l] left
            set x [gates::snap_up [expr {$x0 - $left}]]
        } else {
            set x [gates::next_gate $last_x $last_l $l]
        }
        set edge [gates::device $kind $x $y0 $w $l $source $gate $drain $type]
        set reach [expr {$kind eq "n" ? max($reach, $edge) : min($reach, $edge)}]
        lappend places $name $x
        set last $item
        set last_x $x
        set last_l $l
    }
    lassign $last - - - - - l
    lassign [gates::device_extent $l] - right
    return [dict create places $places reach $reach right [expr {$last_x + $right}]]
}

# A cell of one NMOS row over a p-tap strip and one PMOS row to its right
# under an n-tap strip in its n-well, with a channel between them of one
# metal 2 track for each of nets, bottom to top. rows holds the devices of
# each kind as gates::row takes them. Returns the width, the height and a
# metal 2 label on the track of each of ports.
proc gates::row_cell {rows nets ports} {
    set cut [rule licon_size]
    set tap_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set pitch [gates::pitch]

    # p-tap strip, NMOS row above it, its stub to VSS on the left
    set x_tap_stub [expr {[rule diff_spacing] + $pitch}]
    set x_n [expr {$x_tap_stub + $pitch}]
    set y_n [expr {$tap_width + [rule diff_spacing]}]
    set n_row [gates::row n $x_n $y_n [dict get $rows n]]

    set y_channel [gates::snap_up [expr {[dict get $n_row reach] + [rule m1_spacing]}]]
    set channel_height [expr {[llength $nets] * $pitch}]

    # PMOS row to the right, its pads facing the channel
    set wp 0.0
    foreach item [dict get $rows p] {
        set wp [expr {max($wp, [lindex $item 4])}]
    }
    set x_p [gates::snap_up [expr {[dict get $n_row right] + [rule nwell_ndiff_spacing] + 2 * [rule nwell_enclosure]}]]
    set y_p [gates::snap_up [expr {$y_channel + $channel_height + [rule m1_spacing] + $wp + [rule polycont_pdiff_spacing] \
        + $cut + [rule polycont_enclosure]}]]
    set p_row [gates::row p $x_p $y_p [dict get $rows p]]
    set x_right [dict get $p_row right]
    set x_ntap_stub [gates::snap_up [expr {$x_right + $pitch}]]
    set width [gates::snap_up [expr {$x_ntap_stub + $pitch + [rule nwell_enclosure]}]]

    # taps: the p-tap along the whole cell, the n-tap above the PMOS
    gates::tap_row p 0 $width 0 VSS $x_tap_stub 1
    set y_ntap [expr {$y_p + [rule diff_spacing]}]
    set x_well [expr {$x_p - [rule nwell_enclosure] - $pitch}]
    gates::tap_row n $x_well [expr {$width - [rule nwell_enclosure]}] $y_ntap VDD $x_ntap_stub -1
    set height [gates::snap_up [expr {$y_ntap + $tap_width + [rule nwell_enclosure]}]]
    set y_well [expr {$y_p - $wp - [rule nwell_enclosure]}]
    ::rect nwell [expr {$x_well - [rule nwell_enclosure]}] $y_well $width $height

    set channel [gates::channel $nets $y_channel {VDD VSS} 0 $width]
    set labels {}
    set half [expr {[rule via1_drawn] / 2.0}]
    foreach net $ports {
        lassign [dict get $channel spans $net] x0 x1
        set y [dict get $channel centres $net]
        lappend labels [list $net metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
    }
    return [list $width $height $labels]
}

# Draws a cell by the script, run in the caller after the cell NAME is
# loaded, which returns its width, height and labels, and saves it as
# NAME.mag and NAME.gds in the current folder with its ports numbered in the
# order of the labels, the pieces of one net under one number. A global proc, where snap and rect are magic's and the
# rules', not gates' own.
proc write_cell {name script} {
    drc off
    units internal
    snap internal
    load $name -silent
    lassign [uplevel 1 $script] width height labels
    set index 1
    set numbers [dict create]
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1
        if {![dict exists $numbers $net]} {
            dict set numbers $net $index
            incr index
        }
        port_label $net [dict get $numbers $net] $layer $x0 $y0 $x1 $y1
    }
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    save $name
    gds write $name.gds
    puts "$name: [format %.3f $width] x [format %.3f $height] um"
}

# slices: fingers stacked along y with horizontal gates, NMOS and PMOS side
# by side, for a cell whose height the array fixes

# x of a slice's columns from x0: p-tap, NMOS, NMOS end, the two gate
# contact slots, PMOS, PMOS end, n-tap, end, and the n-well's left edge
proc gates::slice_columns {x0 wn wp} {
    set cut [rule licon_size]
    set tap_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set x_ptap $x0
    set x_n [expr {$x_ptap + $tap_width + [rule diff_spacing]}]
    set x_n1 [expr {$x_n + $wn}]
    # a gate contact's li keeps the li spacing from the strips' li, which
    # reaches past the diffusion by its end enclosure less the contact's
    set li_reach [expr {[rule li_enclosure_end] - [rule licon_diff_end]}]
    set li_clear [expr {[rule li_spacing] + $li_reach + [rule li_enclosure_end]}]
    set x_pc1 [gates::snap_up [expr {$x_n1 + max([rule polycont_diff_spacing], $li_clear)}]]
    set x_pc2 [gates::snap_up [expr {$x_pc1 + $cut + 2 * [rule polycont_enclosure_end] + [rule poly_spacing]}]]
    set x_p [gates::snap_up [expr {max($x_pc2 + $cut + max([rule polycont_pdiff_spacing], $li_clear), \
        $x_n1 + [rule nwell_ndiff_spacing] + [rule nwell_enclosure])}]]
    set x_p1 [expr {$x_p + $wp}]
    set x_ntap [expr {$x_p1 + [rule diff_spacing]}]
    set x_end [expr {$x_ntap + $tap_width}]
    set x_well [expr {$x_n1 + [rule nwell_ndiff_spacing]}]
    return [list $x_ptap $x_n $x_n1 $x_pc1 $x_pc2 $x_p $x_p1 $x_ntap $x_end $x_well]
}

# A slice holds one or two inverters with horizontal gates, stacked along y
# between y 0 and height, with its p-tap column on the left, then the NMOS,
# the gate contacts, the PMOS in an n-well and the n-tap column on the
# right, from x0. Each inverter is {name input output wn wp l source_n
# source_p}, the lower one first: strips from the bottom are the lower
# inverter's output, its gate, the sources, the upper gate and the upper
# output. A slice of one inverter has it in the lower or upper place
# (place lower or upper). A source on its tap's net is joined to the tap on
# li; any other is left on its strip's li for the caller, which finds it in
# source_n or source_p of the result. Each inverter's input is left on its
# gate contact's li and its output on its drain strips' li, joined across
# the slice; the result gives both under the inverter's name.
proc gates::slice {x0 height inverters {place both}} {
    set cut [rule licon_size]
    set li_end [rule li_enclosure_end]
    set tap_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set gate_space [rule licon_gate_spacing]
    set y_middle [gates::snap [expr {$height / 2.0}]]

    # widths: the largest of each kind sets its column
    set wn 0.0
    set wp 0.0
    foreach inverter $inverters {
        lassign $inverter - - - n p
        set wn [expr {max($wn, $n)}]
        set wp [expr {max($wp, $p)}]
    }

    lassign [gates::slice_columns $x0 $wn $wp] x_ptap x_n x_n1 x_pc1 x_pc2 x_p x_p1 x_ntap x_end x_well

    # taps, full height so that mirrored rows share them
    gates::rect psd $x_ptap 0 [expr {$x_ptap + $tap_width}] $height
    gates::rect locali $x_ptap 0 [expr {$x_ptap + $tap_width}] $height
    gates::rect nsd $x_ntap 0 $x_end $height
    gates::rect locali $x_ntap 0 $x_end $height
    # the well encloses the taps past the cell's edges, where it meets the
    # well of the mirrored row
    gates::rect nwell $x_well [expr {-[rule nwell_enclosure]}] [expr {$x_end + [rule nwell_enclosure]}] \
        [expr {$height + [rule nwell_enclosure]}]
    foreach {layer x} [list psc $x_ptap nsc $x_ntap] {
        set count [expr {int(($height - 2 * [rule tap_cut_enclosure] + [rule licon_spacing]) / ($cut + [rule licon_spacing]) + 1e-9)}]
        set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
        set yc [gates::snap [expr {($height - $span) / 2.0}]]
        for {set index 0} {$index < $count} {incr index} {
            set yi [expr {$yc + $index * ($cut + [rule licon_spacing])}]
            gates::rect $layer [expr {$x + [rule licon_diff_end]}] $yi [expr {$x + [rule licon_diff_end] + $cut}] [expr {$yi + $cut}]
        }
    }

    # the shared source strip about the middle, a gate each side, then the
    # output strips, each output contact held off the gate contact's li by
    # the li spacing
    set result [dict create x_end $x_end x_n $x_n x_n1 $x_n1 x_p $x_p x_p1 $x_p1 x_ptap $x_ptap x_ntap $x_ntap \
        x_pc1 $x_pc1 x_pc2 $x_pc2 \
        y_middle $y_middle]
    set source_low [expr {$y_middle - $gate_space - $cut / 2.0}]
    set source_high [expr {$y_middle + $gate_space + $cut / 2.0}]
    set places [expr {$place eq "both" ? {lower upper} : [list $place]}]
    if {[llength $places] != [llength $inverters]} {
        error "gates: a slice of [llength $places] place(s) was given [llength $inverters] inverter(s)"
    }
    set sources_n {}
    set sources_p {}
    foreach inverter $inverters where $places {
        lassign $inverter name input output n p l source_n source_p
        set sign [expr {$where eq "lower" ? -1 : 1}]
        set g_near [expr {$where eq "lower" ? $source_low : $source_high}]
        set g_far [expr {$g_near + $sign * $l}]
        set y_gate [expr {($g_near + $g_far) / 2.0}]
        set y_out [gates::snap [expr {$y_gate + $sign * ($cut + [rule li_spacing])}]]
        set y_out [expr {$sign > 0 ? max($y_out, $g_far + $gate_space + $cut / 2.0) : min($y_out, $g_far - $gate_space - $cut / 2.0)}]
        set strip_end [expr {$y_out + $sign * ($cut / 2.0 + [rule licon_diff_end])}]
        set edge [expr {[rule diff_spacing] / 2.0}]
        if {$strip_end < $edge - 1e-9 || $strip_end > $height - $edge + 1e-9} {
            error "gates: the $where inverter $name does not fit a slice [format %g $height] um high"
        }
        set low [expr {min($strip_end, $y_middle)}]
        set high [expr {max($strip_end, $y_middle)}]
        if {[llength $places] == 1} {
            # the source strip ends a contact beyond the middle
            set low [expr {min($low, $y_middle - $cut / 2.0 - [rule licon_diff_end])}]
            set high [expr {max($high, $y_middle + $cut / 2.0 + [rule licon_diff_end])}]
        }
        gates::rect ndiff $x_n $low [expr {$x_n + $n}] $high
        gates::rect pdiff $x_p $low [expr {$x_p + $p}] $high

        # gate across both, contacted in its own slot
        set x_pc [expr {$where eq "lower" ? $x_pc1 : $x_pc2}]
        set y_lo [expr {min($g_near, $g_far)}]
        set y_hi [expr {max($g_near, $g_far)}]
        gates::rect poly [expr {$x_n - [rule gate_extension]}] $y_lo [expr {$x_p + $p + [rule gate_extension]}] $y_hi
        set y_pc [gates::snap [expr {$y_gate - $cut / 2.0}]]
        set pad [rule polycont_enclosure]
        gates::rect poly [expr {$x_pc - [rule polycont_enclosure_end]}] [expr {min($y_lo, $y_pc - $pad)}] \
            [expr {$x_pc + $cut + [rule polycont_enclosure_end]}] [expr {max($y_hi, $y_pc + $cut + $pad)}]
        gates::rect pc $x_pc $y_pc [expr {$x_pc + $cut}] [expr {$y_pc + $cut}]
        gates::rect locali [expr {$x_pc - $li_end}] $y_pc [expr {$x_pc + $cut + $li_end}] [expr {$y_pc + $cut}]
        dict set result $name input [list [expr {$x_pc + $cut / 2.0}] [expr {$y_pc + $cut / 2.0}]]

        # output strips joined on li across the slice
        set out_low [expr {$y_out - $cut / 2.0}]
        set x_ncut [gates::contact_row ndc $x_n [expr {$x_n + $n}] $out_low]
        set x_pcut [gates::contact_row pdc $x_p [expr {$x_p + $p}] $out_low]
        gates::rect locali [lindex $x_ncut 0] $out_low [lindex $x_pcut 1] [expr {$out_low + $cut}]
        dict set result $name output [list $x_ncut $x_pcut $y_out]
        lappend sources_n $source_n
        lappend sources_p $source_p
    }

    # the shared sources, each on its tap or left for the caller
    set source_y [expr {$y_middle - $cut / 2.0}]
    foreach kind {n p} nets [list $sources_n $sources_p] {
        if {[llength [lsort -unique $nets]] != 1} {
            error "gates: the inverters of one slice share their $kind source, not [join $nets { and }]"
        }
        set net [lindex $nets 0]
        set xa [expr {$kind eq "n" ? $x_n : $x_p}]
        set xb [expr {$kind eq "n" ? $x_n + $wn : $x_p + $wp}]
        set span [gates::contact_row [expr {$kind eq "n" ? "ndc" : "pdc"}] $xa $xb $source_y]
        lassign $span a b
        set on_tap [expr {($kind eq "n" && $net eq "VSS") || ($kind eq "p" && $net eq "VDD")}]
        if {$on_tap} {
            if {$kind eq "n"} {
                gates::rect locali [expr {$x_ptap + $tap_width}] $source_y $b [expr {$source_y + $cut}]
            } else {
                gates::rect locali $a $source_y $x_ntap [expr {$source_y + $cut}]
            }
        } else {
            gates::rect locali $a $source_y $b [expr {$source_y + $cut}]
        }
        dict set result source_$kind [list $net $a $b $source_y]
    }
    return $result
}

# a row of diffusion contacts along x between x0 and x1 with its bottom at
# y, and its li; returns the li's span
proc gates::contact_row {layer x0 x1 y} {
    set cut [rule licon_size]
    set count [gates::contacts_along [expr {$x1 - $x0}]]
    set span [expr {$count * $cut + ($count - 1) * [rule licon_spacing]}]
    set x [gates::snap [expr {$x0 + ($x1 - $x0 - $span) / 2.0}]]
    for {set index 0} {$index < $count} {incr index} {
        set xc [expr {$x + $index * ($cut + [rule licon_spacing])}]
        gates::rect $layer $xc $y [expr {$xc + $cut}] [expr {$y + $cut}]
    }
    set li_end [rule li_enclosure_end]
    gates::rect locali [expr {$x - $li_end}] $y [expr {$x + $span + $li_end}] [expr {$y + $cut}]
    return [list [expr {$x - $li_end}] [expr {$x + $span + $li_end}] [expr {$x + $cut / 2.0}] \
        [expr {$x + $span - $cut / 2.0}]]
}

# an mcon on li at (x, y) with its metal 1 pad of the via's size, centred
proc gates::mcon_pad {x y} {
    set cut [rule licon_size]
    set via [rule via1_drawn]
    set x0 [gates::snap [expr {$x - $cut / 2.0}]]
    set y0 [gates::snap [expr {$y - $cut / 2.0}]]
    gates::rect mcon $x0 $y0 [expr {$x0 + $cut}] [expr {$y0 + $cut}]
    set half [expr {$via / 2.0}]
    set long [expr {$cut / 2.0 + [rule m1_mcon_enclosure_end]}]
    set xm [expr {$x0 + $cut / 2.0}]
    set ym [expr {$y0 + $cut / 2.0}]
    gates::rect metal1 [expr {$xm - $half}] [expr {$ym - $long}] [expr {$xm + $half}] [expr {$ym + $long}]
    return [list $xm $ym]
}

# a via from metal 1 to metal 2 centred at (x, y), metal 1 padded for its
# end enclosure along y
proc gates::via {x y} {
    set via [rule via1_drawn]
    set half [expr {$via / 2.0}]
    set enclosure [rule m1_via_enclosure_end]
    gates::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    gates::rect metal1 [expr {$x - $half}] [expr {$y - $half - $enclosure}] [expr {$x + $half}] [expr {$y + $half + $enclosure}]
    gates::rect metal2 [expr {$x - $half}] [expr {$y - $half - $enclosure}] [expr {$x + $half}] [expr {$y + $half + $enclosure}]
}

# sizes

proc gates::is_number {value} {
    return [regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]
}

proc gates::is_mapping {value} {
    return [expr {![catch {dict size $value}]}]
}

proc gates::off_grid {value} {
    set steps [expr {$value / [rule grid]}]
    return [expr {abs($steps - round($steps)) > 1e-6}]
}

# The devices of one group of the drivers section of a sizes file, each
# {w l}, checked for its kit model (nfet_01v8 for names ending _n,
# pfet_01v8 for _p), plain numbers on the grid and the least size; other
# keys of the group (such as counts) are returned as they are.
proc gates::driver_sizes {cell path group names} {
    if {![file readable $path]} {
        error "$cell: sizes file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} document]} {
        error "$cell: sizes file $path is not valid YAML: $document"
    }
    if {$document eq "" || ![gates::is_mapping $document] || ![dict exists $document drivers $group]} {
        error "$cell: sizes file $path has no drivers.$group section"
    }
    set section [dict get $document drivers $group]
    if {![gates::is_mapping $section]} {
        error "$cell: drivers.$group of $path is not a mapping"
    }
    set sizes [dict create]
    foreach name $names {
        if {![dict exists $section $name]} {
            error "$cell: sizes file $path has no device drivers.$group.$name"
        }
        set item [dict get $section $name]
        set model [expr {[string match *_n $name] ? "nfet_01v8" : "pfet_01v8"}]
        if {![gates::is_mapping $item] || ![dict exists $item device] || [dict get $item device] ne $model} {
            error "$cell: drivers.$group.$name of $path must be a $model with w and l"
        }
        foreach key {w l} {
            if {![dict exists $item $key] || ![gates::is_number [dict get $item $key]]} {
                error "$cell: size drivers.$group.$name.$key of $path is not a number"
            }
            set value [dict get $item $key]
            if {[gates::off_grid $value]} {
                error "$cell: size drivers.$group.$name.$key = $value is off the 0.005 um grid"
            }
        }
        if {[dict get $item l] < [rule gate_length_min] || [dict get $item w] < [rule gate_width_min]} {
            error "$cell: drivers.$group.$name W [dict get $item w] L [dict get $item l] um is below the least\
                size W [rule gate_width_min] L [rule gate_length_min] um"
        }
        dict set sizes $name [list [dict get $item w] [dict get $item l]]
    }
    dict for {key value} $section {
        if {$key ni $names} {
            dict set sizes $key $value
        }
    }
    return $sizes
}

# Height and port boxes (um) of the drawn gc3t_cell in folder, from its .mag
proc gates::cell_ports {cell folder} {
    set path [file join $folder gc3t_cell.mag]
    if {![file readable $path]} {
        error "$cell: $path is missing, build gc3t_cell first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x0 y0 x1 y1] || $x0 != 0 || $y0 != 0} {
        error "$cell: $path gives no box from its origin"
    }
    set ports [dict create width [expr {$x1 * [rule grid]}] height [expr {$y1 * [rule grid]}]]
    foreach {- layer a b c d name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $name [list $layer [expr {$a * [rule grid]}] [expr {$b * [rule grid]}] \
            [expr {$c * [rule grid]}] [expr {$d * [rule grid]}]]
    }
    foreach name {WWL RWL WBL} {
        if {![dict exists $ports $name]} {
            error "$cell: $path has no port $name"
        }
    }
    return $ports
}
