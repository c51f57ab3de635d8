# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gc3t_timing.tcl
# writes build/layout/gc3t_timing.mag and .gds (LAYOUT_DIR overrides the folder)
# from the timing_detector section of specs/gc3t_sizes.yaml (GC3T_SIZES names another)

source [file join [file dirname [info script]] gates.tcl]

set sizes_file [file normalize [file join [file dirname [info script]] .. specs gc3t_sizes.yaml]]
if {[info exists ::env(GC3T_SIZES)]} {
    set sizes_file $::env(GC3T_SIZES)
}
set ports {RBL_TIM PRE_N SAE ISO_FAR ISO ISO_N CLK VDD VSS}

# kit model, row and gate type of every model the cell may use
set models {
    nfet_01v8 {n ""}
    nfet_01v8_lvt {n nfetlvt}
    pfet_01v8 {p ""}
    pfet_01v8_lvt {p pfetlvt}
}

# the sizes of the timing_detector section, each {w l model}, and its counts
proc read_sizes {path} {
    global models
    if {![file readable $path]} {
        error "gc3t_timing: sizes file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {yaml::yaml2dict $text} document]} {
        error "gc3t_timing: sizes file $path is not valid YAML: $document"
    }
    if {$document eq "" || ![gates::is_mapping $document] || ![dict exists $document timing_detector]} {
        error "gc3t_timing: sizes file $path has no timing_detector section"
    }
    set section [dict get $document timing_detector]
    if {![gates::is_mapping $section]} {
        error "gc3t_timing: timing_detector of $path is not a mapping"
    }
    set sizes [dict create]
    foreach key {isolation_fingers dummy_fingers clock_fingers delay_stages} {
        if {![dict exists $section $key]} {
            error "gc3t_timing: sizes file $path has no timing_detector.$key"
        }
        dict set sizes $key [dict get $section $key]
    }
    if {![dict exists $section timer_capacitor count]} {
        error "gc3t_timing: sizes file $path has no timing_detector.timer_capacitor.count"
    }
    dict set sizes capacitors [dict get $section timer_capacitor count]
    foreach key {isolation_fingers dummy_fingers clock_fingers} {
        if {![regexp {^[1-9][0-9]*$} [dict get $sizes $key]]} {
            error "gc3t_timing: timing_detector.$key = [dict get $sizes $key] must be a whole number of at least 1"
        }
    }
    foreach key {delay_stages capacitors} {
        if {![regexp {^(0|[1-9][0-9]*)$} [dict get $sizes $key]]} {
            error "gc3t_timing: timing_detector count $key = [dict get $sizes $key] must be a whole number"
        }
    }
    if {[dict get $sizes delay_stages] % 2} {
        error "gc3t_timing: timing_detector.delay_stages = [dict get $sizes delay_stages] must be even"
    }
    dict for {key item} $section {
        if {![gates::is_mapping $item] || ![dict exists $item device]} {
            continue
        }
        set model [dict get $item device]
        if {![dict exists $models $model]} {
            error "gc3t_timing: timing_detector.$key of $path is a $model, not one of [join [dict keys $models] {, }]"
        }
        foreach name {w l} {
            if {![dict exists $item $name] || ![gates::is_number [dict get $item $name]]} {
                error "gc3t_timing: size timing_detector.$key.$name of $path is not a number"
            }
            if {[gates::off_grid [dict get $item $name]]} {
                error "gc3t_timing: size timing_detector.$key.$name = [dict get $item $name] is off the 0.005 um grid"
            }
        }
        set w [dict get $item w]
        set l [dict get $item l]
        if {$l < [rule gate_length_min] || $w < [rule gate_width_min]} {
            error "gc3t_timing: timing_detector.$key W $w L $l um is below the least size\
                W [rule gate_width_min] L [rule gate_length_min] um"
        }
        dict set sizes $key [list $w $l $model]
    }
    return $sizes
}

# the devices as the schematic has them, each {name size source gate drain}
proc inverter {name key output input} {
    return [list [list ${name}_P ${key}_p VDD $input $output] [list ${name}_N ${key}_n VSS $input $output]]
}

proc nand {name key output first second} {
    set middle ${output}_N
    return [list [list ${name}_P0 ${key}_p VDD $first $output] [list ${name}_P1 ${key}_p VDD $second $output] \
        [list ${name}_N0 ${key}_n $middle $first $output] [list ${name}_N1 ${key}_n VSS $second $middle]]
}

proc devices {sizes} {
    set placed [list [list MDET_P detector_p VDD RBL_TIM DET] [list MDET_N detector_n VSS RBL_TIM DET]]
    lappend placed {*}[inverter MDETB buffer DET_B DET]
    lappend placed {*}[nand MFIRE fire FIRE DET_B TIMEOUT_B]
    lappend placed {*}[nand MSEL select ISO_B FIRE PRE_N]
    for {set finger 0} {$finger < [dict get $sizes isolation_fingers]} {incr finger} {
        lappend placed {*}[inverter MISO$finger isolation ISO ISO_B]
    }
    lappend placed [list MREP_P replica_p VDD ISO_FAR SEEN_B] [list MREP_N replica_n VSS ISO_FAR SEEN_B]
    lappend placed {*}[inverter MSEEN logic SEEN SEEN_B]
    for {set finger 0} {$finger < [dict get $sizes dummy_fingers]} {incr finger} {
        lappend placed {*}[inverter MISON$finger dummy ISO_N SEEN]
    }
    set stages [dict get $sizes delay_stages]
    set previous SEEN
    for {set stage 0} {$stage < $stages} {incr stage} {
        set node [expr {$stage == $stages - 1 ? "OFF" : "DELAY$stage"}]
        lappend placed {*}[inverter MDELAY$stage logic $node $previous]
        set previous $node
    }
    lappend placed {*}[nand MENABLE enable CLK_B $previous SAE]
    for {set finger 0} {$finger < [dict get $sizes clock_fingers]} {incr finger} {
        lappend placed {*}[inverter MCLK$finger clock CLK CLK_B]
    }
    lappend placed {*}[inverter MSAEB logic SAE_B SAE]
    lappend placed [list MTIM_PRE timer_precharge VDD SAE TIMER] [list MTIM_W timer_write TIMER_SN SAE VDD] \
        [list MTIM_RST timer_reset VSS SAE_B TIMER_SN] [list MTIM_R timer_read TIMER_MID SAE TIMER] \
        [list MTIM_S timer_storage VSS TIMER_SN TIMER_MID]
    for {set index 0} {$index < [dict get $sizes capacitors]} {incr index} {
        lappend placed [list MTIM_C$index timer_capacitor VSS TIMER VSS]
    }
    lappend placed {*}[inverter MSENSE sense SENSE TIMER]
    lappend placed {*}[inverter MSENSE2 logic TIMEOUT_B SENSE]
    return $placed
}

# The NMOS row on the left above a p-tap strip, the PMOS row on the right
# below an n-tap strip in its n-well, and between them a channel of one
# metal 2 track a net, which every terminal reaches on its own metal 1 stub.
# The NMOS row is drawn in the reverse order of the PMOS row, so that the
# two halves of each gate face each other across the rows' meeting point,
# nearest for the detector, whose input carries RBL_TIM.
proc draw {sizes} {
    global models ports
    set rows [dict create n {} p {}]
    foreach item [devices $sizes] {
        lassign $item name key source gate drain
        if {![dict exists $sizes $key]} {
            error "gc3t_timing: the sizes file has no device timing_detector.$key"
        }
        lassign [dict get $sizes $key] w l model
        lassign [dict get $models $model] kind type
        dict lappend rows $kind [list $name $source $gate $drain $w $l $type]
    }
    dict set rows n [lreverse [dict get $rows n]]
    # the channel's nets: VSS at the NMOS row, VDD at the PMOS row, the
    # ports and inner nets in the order of the signal between them
    set nets {VSS RBL_TIM DET DET_B TIMEOUT_B FIRE FIRE_N PRE_N ISO_B ISO_B_N ISO ISO_FAR SEEN_B SEEN ISO_N}
    for {set stage 0} {$stage < [dict get $sizes delay_stages] - 1} {incr stage} {
        lappend nets DELAY$stage
    }
    if {[dict get $sizes delay_stages] > 0} {
        lappend nets OFF
    }
    lappend nets SAE CLK_B CLK_B_N CLK SAE_B TIMER_SN TIMER_MID TIMER SENSE VDD
    return [gates::row_cell $rows $nets $ports]
}

# build; a Tcl error inside magic's script does not end magic with an error
# code, so every failure is caught and turned into exit 1
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
if {[catch {
    file mkdir $out
    file delete -force [file join $out gc3t_timing.mag] [file join $out gc3t_timing.gds]
    if {[catch {package require yaml}]} {
        error "gc3t_timing: the tcllib yaml package cannot be found"
    }
    set sizes [read_sizes $sizes_file]

    cd $out
    write_cell gc3t_timing {draw $sizes}
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
