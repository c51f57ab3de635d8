# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_cell.tcl
# writes build/layout/gc3t_cell.mag and .gds (LAYOUT_DIR overrides the folder)
# from specs/gc3t_sizes.yaml (GC3T_SIZES names another sizes file)

source [file join [file dirname [info script]] rules.tcl]

namespace eval gc3t {}

set gc3t::sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set gc3t::sizes_file $::env(GC3T_SIZES)
}

# names only; every size in um comes from the sizes file
set gc3t::transistors {mw ms mr}
set gc3t::size_keys {mw_w mw_l ms_w ms_l mr_w mr_l}

# MW is nfet_01v8; MS and MR share one strip and one device, each with the
# magic gate type that draws it
set gc3t::read_devices {nfet_01v8 nfet nfet_01v8_lvt nfetlvt}

proc gc3t::check_sizes {sizes} {
    foreach key $gc3t::size_keys {
        if {![dict exists $sizes $key] || [dict get $sizes $key] eq ""} {
            error "gc3t_cell: size $key is missing"
        }
        set value [dict get $sizes $key]
        if {![gc3t::is_number $value]} {
            error "gc3t_cell: size $key is not a number: $value"
        }
        if {[gc3t::off_grid $value]} {
            error "gc3t_cell: size $key = $value is off the 0.005 um grid"
        }
    }
    foreach key {mw_l ms_l mr_l} {
        if {[dict get $sizes $key] < [rule gate_length_min]} {
            error "gc3t_cell: $key = [dict get $sizes $key] um is below the nfet_01v8 length [rule gate_length_min] um"
        }
    }
    foreach key {mw_w ms_w mr_w} {
        if {[dict get $sizes $key] < [rule gate_width_min]} {
            error "gc3t_cell: $key = [dict get $sizes $key] um is below the drawn width [rule gate_width_min] um"
        }
    }
    # MS and MR are one diffusion strip
    if {[dict get $sizes ms_w] != [dict get $sizes mr_w]} {
        error "gc3t_cell: ms_w and mr_w must be equal, because MS and MR share one diffusion strip"
    }
}

# Plain decimals only. Tcl 8.6 would also take 0x10 and NaN as numbers, and
# read 010 as octal.
proc gc3t::is_number {value} {
    return [regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value]
}

proc gc3t::is_mapping {value} {
    return [expr {![catch {dict size $value}]}]
}

proc gc3t::off_grid {value} {
    set steps [expr {$value / [rule grid]}]
    return [expr {abs($steps - round($steps)) > 1e-6}]
}

# Every coordinate below is built from the rules and the sizes. The cell is
# mirrored about both axes in the array, so a shape that is not shared with the
# neighbour stays half a spacing rule inside the edge, and a shared net (VSS,
# WWL, RWL, WBL, RBL) is drawn up to the edge where it meets its mirror image.
proc gc3t::draw_cell {sizes} {
    gc3t::check_sizes $sizes
    dict with sizes {}
    if {![info exists read_device]} {
        set read_device nfet_01v8
    }

    set cut [rule licon_size]
    set half_cut_space [expr {[rule licon_spacing] / 2.0}]
    set half_mcon_space [expr {[rule mcon_spacing] / 2.0}]

    # columns
    set x_write [expr {$half_cut_space + $cut + [rule polycont_diff_spacing]}]
    set x_write_end [expr {$x_write + $mw_w}]
    set x_read [expr {$x_write_end + 2 * [rule gate_extension] + [rule poly_spacing]}]
    set x_read_end [expr {$x_read + $mr_w}]
    set width [expr {$x_read_end + [rule polycont_diff_spacing] + $cut + $half_cut_space}]

    # the height is the largest of three stacks: the read strip, the write
    # strip over the storage gate contact, and the four metal 1 tracks
    set contact_end [expr {$half_cut_space + $cut + [rule licon_gate_spacing]}]
    set read_stack [expr {2 * $contact_end + $ms_l + [rule poly_spacing] + $mr_l}]
    set write_stack [expr {2 * $contact_end + $mw_l + [rule licon_gate_spacing] + $cut + [rule licon_diff_end] \
        + [rule polycont_diff_spacing] + $cut}]
    set m1_track [expr {$cut + 2 * [rule m1_mcon_enclosure]}]
    set m1_edge [expr {[rule mcon_spacing] / 2.0 + $cut + [rule m1_mcon_enclosure]}]
    set m1_stack [expr {2 * $m1_edge + 2 * $m1_track + 3 * [rule m1_spacing]}]
    set height [expr {max($read_stack, $write_stack, $m1_stack)}]

    # read strip, storage device from the bottom and read device from the top
    set y_vss_cut $half_cut_space
    set y_ms [expr {$y_vss_cut + $cut + [rule licon_gate_spacing]}]
    set y_ms_end [expr {$y_ms + $ms_l}]
    set y_bitline_cut [expr {$height - $half_cut_space - $cut}]
    set y_mr_end [expr {$y_bitline_cut - [rule licon_gate_spacing]}]
    set y_mr [expr {$y_mr_end - $mr_l}]

    # write strip, top to bottom
    set y_mw_end [expr {$y_bitline_cut - [rule licon_gate_spacing]}]
    set y_mw [expr {$y_mw_end - $mw_l}]
    set y_sn_cut_end [expr {$y_mw - [rule licon_gate_spacing]}]
    set y_sn_cut [expr {$y_sn_cut_end - $cut}]
    set y_write [expr {$y_sn_cut - [rule licon_diff_end]}]

    # diffusion
    rect ndiff $x_write $y_write $x_write_end $height
    rect ndiff $x_read 0 $x_read_end $height
    set read_gate [dict get $gc3t::read_devices $read_device]
    set x_write_cut [expr {$x_write + ($mw_w - $cut) / 2.0}]
    set x_read_cut [expr {$x_read + ($mr_w - $cut) / 2.0}]
    square ndc $x_write_cut $y_bitline_cut $cut
    square ndc $x_write_cut $y_sn_cut $cut
    square ndc $x_read_cut $y_bitline_cut $cut
    square ndc $x_read_cut $y_vss_cut $cut

    # p-tap, shared with the mirror on the left and below
    set x_tap_cut [rule tap_cut_enclosure]
    set y_tap_cut $half_cut_space
    rect psd 0 0 [expr {$x_tap_cut + $cut + [rule tap_cut_enclosure]}] [expr {$y_tap_cut + $cut + [rule licon_diff_end]}]
    square psc $x_tap_cut $y_tap_cut $cut

    # write word line, contacted at the left edge
    set enclose [rule polycont_enclosure]
    set enclose_end [rule polycont_enclosure_end]
    set y_wwl_cut [expr {$y_mw + $enclose}]
    rect poly 0 $y_mw [expr {$x_write_end + [rule gate_extension]}] $y_mw_end
    rect poly 0 $y_mw [expr {$half_cut_space + $cut + $enclose_end}] [expr {$y_wwl_cut + $cut + $enclose_end}]
    square pc $half_cut_space $y_wwl_cut $cut

    # read word line, contacted at the right edge
    set y_rwl_cut [expr {$y_mr + $enclose}]
    set x_rwl_cut [expr {$width - $half_cut_space - $cut}]
    rect poly [expr {$x_read - [rule gate_extension]}] $y_mr $width $y_mr_end
    rect poly [expr {$x_rwl_cut - $enclose_end}] $y_mr $width [expr {$y_rwl_cut + $cut + $enclose_end}]
    square pc $x_rwl_cut $y_rwl_cut $cut

    # storage gate, contacted below the write strip
    set x_sn_cut [expr {$x_read - [rule polycont_diff_spacing] - $cut}]
    set y_sn_gate_cut $y_ms
    rect poly [expr {$x_read - [rule gate_extension]}] $y_ms [expr {$x_read_end + [rule gate_extension]}] $y_ms_end
    rect poly [expr {$x_sn_cut - $enclose}] [expr {$y_sn_gate_cut - $enclose_end}] [expr {$x_read - [rule gate_extension]}] [expr {$y_sn_gate_cut + $cut + $enclose_end}]
    square pc $x_sn_cut $y_sn_gate_cut $cut

    # the read strip's gates in their own device; magic grows the lvt implant
    # from them
    rect $read_gate $x_read $y_ms $x_read_end $y_ms_end
    rect $read_gate $x_read $y_mr $x_read_end $y_mr_end

    # The lvt implant runs to the top, bottom and right edges, where it meets
    # its mirror images; grown from the gates alone it would stop 0.13 um from
    # the edge and leave a gap under the 0.38 um implant spacing.
    if {$read_gate eq "nfetlvt"} {
        set x_implant [expr {$x_read - [rule lvtn_gate_enclosure]}]
        # the box goes as four arguments; magic 8.3 saves one quoted string as empty
        property MASKHINTS_LVTN [internal $x_implant] 0 [internal $width] [internal $height]
    }

    # local interconnect; the bitline mcon sits lower than the contact, to
    # keep the mcon spacing to its mirror above
    set li_end [rule li_enclosure_end]
    set y_pad_mcon [expr {$height - $half_mcon_space - $cut}]
    set y_bitline_li [expr {min($y_bitline_cut, $y_pad_mcon)}]
    rect locali [expr {$x_write_cut - $li_end}] $y_bitline_li [expr {$x_write_cut + $cut + $li_end}] $height
    rect locali [expr {$x_read_cut - $li_end}] $y_bitline_li [expr {$x_read_cut + $cut + $li_end}] $height
    rect locali $x_read_cut 0 [expr {$x_read_cut + $cut}] [expr {$y_vss_cut + $cut + $li_end}]
    rect locali $x_tap_cut 0 [expr {$x_tap_cut + $cut}] [expr {$y_tap_cut + $cut + $li_end}]
    rect locali $x_write_cut $y_sn_gate_cut [expr {$x_write_cut + $cut}] [expr {$y_sn_cut_end + $li_end}]
    rect locali $x_write_cut $y_sn_gate_cut [expr {$x_sn_cut + $cut + $li_end}] [expr {$y_sn_gate_cut + $cut}]

    # metal 1 tracks, top to bottom: bitline pads, WWL, RWL, VSS
    set m1_enclose [rule m1_mcon_enclosure]
    set y_pad [expr {$y_pad_mcon - $m1_enclose}]
    set y_wwl_top [expr {$y_pad - [rule m1_spacing]}]
    set y_wwl_mcon [expr {$y_wwl_top - $m1_enclose - $cut}]
    set y_wwl [expr {$y_wwl_mcon - $m1_enclose}]
    set y_rwl_top [expr {$y_wwl - [rule m1_spacing]}]
    set y_rwl_mcon [expr {$y_rwl_top - $m1_enclose - $cut}]
    set y_rwl [expr {$y_rwl_mcon - $m1_enclose}]
    set y_vss_top [expr {$y_rwl - [rule m1_spacing]}]
    set y_vss_mcon $half_mcon_space

    rect metal1 0 0 $width $y_vss_top
    square mcon $x_tap_cut $y_vss_mcon $cut
    square mcon $x_read_cut $y_vss_mcon $cut

    set x_rwl_mcon [expr {$width - $half_mcon_space - $cut}]
    rect metal1 0 $y_rwl $width $y_rwl_top
    square mcon $x_rwl_mcon $y_rwl_mcon $cut
    rect locali $x_rwl_mcon [expr {min($y_rwl_mcon, $y_rwl_cut - $li_end)}] [expr {$x_rwl_cut + $cut}] \
        [expr {max($y_rwl_mcon + $cut, $y_rwl_cut + $cut + $li_end)}]

    rect metal1 0 $y_wwl $width $y_wwl_top
    square mcon $half_mcon_space $y_wwl_mcon $cut
    rect locali $half_cut_space [expr {min($y_wwl_mcon, $y_wwl_cut - $li_end)}] [expr {$half_mcon_space + $cut}] \
        [expr {max($y_wwl_mcon + $cut, $y_wwl_cut + $cut + $li_end)}]

    # bitlines on metal 2
    set via [rule via1_drawn]
    set y_via [expr {$height - [rule via1_drawn_spacing] / 2.0 - $via}]
    foreach x_cut [list $x_write_cut $x_read_cut] {
        set x_via [expr {$x_cut + ($cut - $via) / 2.0}]
        square mcon $x_cut $y_pad_mcon $cut
        rect metal1 [expr {$x_via - [rule m1_via_enclosure_end]}] $y_pad [expr {$x_via + $via + [rule m1_via_enclosure_end]}] $height
        square via1 $x_via $y_via $via
        rect metal2 $x_via 0 [expr {$x_via + $via}] $height
    }

    # VSS on metal 2 between the bitlines, which shields RBL from the
    # write data on WBL and joins the VSS rails of every row
    set x_shield [expr {($x_write_cut + $x_read_cut + $cut - $via) / 2.0}]
    set y_shield_via [expr {[rule via1_drawn_spacing] / 2.0}]
    rect metal2 $x_shield 0 [expr {$x_shield + $via}] $height
    square via1 $x_shield $y_shield_via $via

    # a second shield on the right edge, shared with the mirrored column,
    # keeps the two read bitlines that face each other apart
    set m2_min [rule m2_width]
    set x_edge_via [expr {$width - [rule via1_cut_spacing] / 2.0 - ($via + [rule via1_cut]) / 2.0}]
    rect metal2 [expr {$width - $m2_min}] 0 $width $height
    set pad [rule m2_via_enclosure_end]
    rect metal2 [expr {$x_edge_via - $pad}] 0 $width [expr {$y_shield_via + $via + $pad}]
    square via1 $x_edge_via $y_shield_via $via

    # ports
    set x_write_bitline [expr {$x_write_cut + $cut / 2.0}]
    set x_read_bitline [expr {$x_read_cut + $cut / 2.0}]
    port_label WWL 1 metal1 0 $y_wwl $width $y_wwl_top
    port_label RWL 2 metal1 0 $y_rwl $width $y_rwl_top
    set half_line [expr {[rule m2_width] / 2.0}]
    port_label WBL 3 metal2 [expr {$x_write_bitline - $half_line}] 0 [expr {$x_write_bitline + $half_line}] $height
    port_label RBL 4 metal2 [expr {$x_read_bitline - $half_line}] 0 [expr {$x_read_bitline + $half_line}] $height
    port_label VSS 5 metal1 0 0 $width $y_vss_top

    return [list $width $height]
}

proc gc3t::read_sizes {path} {
    if {![file readable $path]} {
        error "gc3t_cell: sizes file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} document]} {
        error "gc3t_cell: sizes file $path is not valid YAML: $document"
    }
    if {$document eq ""} {
        error "gc3t_cell: sizes file $path holds no sizes"
    }
    if {![gc3t::is_mapping $document] || ![dict exists $document cell]} {
        error "gc3t_cell: sizes file $path has no cell section"
    }

    # cell section
    set cell [dict get $document cell]
    if {![gc3t::is_mapping $cell]} {
        error "gc3t_cell: the cell section of $path is not a mapping"
    }
    foreach key [dict keys $cell] {
        if {$key ni {device read_device} && $key ni $gc3t::transistors} {
            error "gc3t_cell: sizes file $path names an unknown transistor $key (the cell has mw, ms and mr)"
        }
    }
    set device [expr {[dict exists $cell device] ? [dict get $cell device] : ""}]
    if {$device ne "nfet_01v8"} {
        error "gc3t_cell: sizes file $path gives the cell device \"$device\", but the generator draws nfet_01v8 only"
    }
    set read_device [expr {[dict exists $cell read_device] ? [dict get $cell read_device] : $device}]
    if {![dict exists $gc3t::read_devices $read_device]} {
        error "gc3t_cell: sizes file $path gives MS and MR the device \"$read_device\", but the generator draws\
            [join [dict keys $gc3t::read_devices] { or }]"
    }

    # flatten to mw_w, mw_l and so on
    set sizes [dict create]
    foreach transistor $gc3t::transistors {
        if {![dict exists $cell $transistor]} {
            error "gc3t_cell: sizes file $path has no transistor $transistor"
        }
        set dimensions [dict get $cell $transistor]
        if {![gc3t::is_mapping $dimensions]} {
            error "gc3t_cell: transistor $transistor in $path is not a mapping of w and l"
        }
        dict for {dimension value} $dimensions {
            set key ${transistor}_$dimension
            if {$key ni $gc3t::size_keys} {
                error "gc3t_cell: sizes file $path names an unknown size $key"
            }
            dict set sizes $key $value
        }
    }
    dict set sizes read_device $read_device
    return $sizes
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_cell.mag] [file join $out gc3t_cell.gds]

    if {[catch {package require yaml}]} {
        error "gc3t_cell: the tcllib yaml package cannot be found"
    }
    set sizes [gc3t::read_sizes $gc3t::sizes_file]
    gc3t::check_sizes $sizes

    cd $out
    drc off
    units internal
    snap internal
    load gc3t_cell -silent
    lassign [gc3t::draw_cell $sizes] width height
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    save gc3t_cell
    gds write gc3t_cell.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_cell: [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
