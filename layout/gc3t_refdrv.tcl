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
    return [gates::row_cell $rows $nets {WROW0 WROW1 WROW2 WROW3 WROW4 WROW5 WROW6 WROW7 WBL_REF WBL_TIM EN_N VDD VSS}]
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
    write_cell gc3t_refdrv {draw $sizes}
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
