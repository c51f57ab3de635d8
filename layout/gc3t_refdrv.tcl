# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_refdrv.tcl
# writes build/layout/gc3t_refdrv.mag and .gds (LAYOUT_DIR overrides the folder)
# from the drivers section of specs/gc3t_sizes.yaml (GC3T_SIZES names another)

source [file join [file dirname [info script]] gates.tcl]

set sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set sizes_file $::env(GC3T_SIZES)
}
set reference_devices {nor_n nor_p delay_n delay_p line_p line_n sense_p sense_n}

# the devices of each row, {name source gate drain size}, in the order drawn
proc devices {stages} {
    set nmos {}
    set pmos {}
    for {set row 0} {$row < 8} {incr row} {
        lappend nmos [list MNOR_N$row VSS WROW$row X nor_n]
        set top [expr {$row == 0 ? "VDD" : "S$row"}]
        set bottom [expr {$row == 7 ? "X" : "S[expr {$row + 1}]"}]
        lappend pmos [list MNOR_P$row $top WROW$row $bottom nor_p]
    }
    for {set stage 0} {$stage < $stages} {incr stage} {
        set input [expr {$stage == 0 ? "X" : "D$stage"}]
        set output [expr {$stage == $stages - 1 ? "XD" : "D[expr {$stage + 1}]"}]
        lappend nmos [list MD${stage}_N VSS $input $output delay_n]
        lappend pmos [list MD${stage}_P VDD $input $output delay_p]
    }
    foreach {prefix line middle} {MREF WBL_REF REF_M MTIM WBL_TIM TIM_M} {
        lappend nmos [list ${prefix}_NA $middle X $line line_n] [list ${prefix}_NB VSS XD $middle line_n]
        lappend pmos [list ${prefix}_PA VDD X $line line_p] [list ${prefix}_PB VDD XD $line line_p]
    }
    lappend nmos [list MSEN_NA SEN_M WBL_REF EN_N sense_n] [list MSEN_NB VSS WBL_TIM SEN_M sense_n]
    lappend pmos [list MSEN_PA VDD WBL_REF EN_N sense_p] [list MSEN_PB VDD WBL_TIM EN_N sense_p]
    return [list $nmos $pmos]
}

# The NMOS row on the left above a p-tap strip, the PMOS row on the right
# below an n-tap strip in its n-well, and between them a channel of one
# metal 2 track a net, which every terminal reaches on its own metal 1 stub.
proc draw {sizes} {
    set stages [dict get $sizes delay_stages]
    if {![regexp {^[1-9][0-9]*$} $stages] || $stages % 2} {
        error "gc3t_refdrv: delay_stages = $stages must be an even whole number"
    }
    lassign [devices $stages] nmos pmos
    set rows [dict create]
    foreach kind {n p} items [list $nmos $pmos] {
        set list {}
        foreach item $items {
            lassign $item name source gate drain key
            lassign [dict get $sizes $key] w l
            lappend list [list $name $source $gate $drain $w $l]
        }
        dict set rows $kind $list
    }
    set cut [rule licon_size]
    set tap_width [expr {$cut + 2 * [rule licon_diff_end]}]
    set pitch [gates::pitch]

    # p-tap strip, NMOS row above it, its stub to VSS on the left
    set x_tap_stub [expr {[rule diff_spacing] + $pitch}]
    set x_n [expr {$x_tap_stub + $pitch}]
    set y_n [expr {$tap_width + [rule diff_spacing]}]
    set n_row [gates::row n $x_n $y_n [dict get $rows n]]

    # the channel's nets: inputs, the NOR chain, the delay chain, the lines
    set nets {VSS}
    for {set row 0} {$row < 8} {incr row} {
        lappend nets WROW$row
    }
    lappend nets X
    for {set row 1} {$row < 8} {incr row} {
        lappend nets S$row
    }
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend nets D$stage
    }
    lappend nets XD REF_M TIM_M SEN_M WBL_REF WBL_TIM EN_N VDD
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
    rect nwell [expr {$x_well - [rule nwell_enclosure]}] $y_well $width $height

    set channel [gates::channel $nets $y_channel {VDD VSS} 0 $width]
    set labels {}
    set half [expr {[rule via1_drawn] / 2.0}]
    foreach net {WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WBL_REF WBL_TIM EN_N VDD VSS} {
        lassign [dict get $channel spans $net] x0 x1
        set y [dict get $channel centres $net]
        lappend labels [list $net metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
    }
    return [list $width $height $labels]
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_refdrv.mag] [file join $out gc3t_refdrv.gds]
    if {[catch {package require yaml}]} {
        error "gc3t_refdrv: the tcllib yaml package cannot be found"
    }
    set sizes [gates::driver_sizes gc3t_refdrv $sizes_file reference $reference_devices]
    if {![dict exists $sizes delay_stages]} {
        error "gc3t_refdrv: sizes file $sizes_file has no drivers.reference.delay_stages"
    }

    cd $out
    drc off
    units internal
    snap internal
    load gc3t_refdrv -silent
    lassign [draw $sizes] width height labels
    set index 1
    foreach label $labels {
        lassign $label name layer x0 y0 x1 y1
        port_label $name $index $layer $x0 $y0 $x1 $y1
        incr index
    }
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    save gc3t_refdrv
    gds write gc3t_refdrv.gds
} message]} {
    puts stderr $message
    exit 1
}
puts "gc3t_refdrv: [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
