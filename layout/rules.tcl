# sky130 rules the cell generators rely on, in um

set sky130_rules [dict create \
    grid                   0.005 \
    gate_length_min        0.15 \
    gate_width_min         0.42 \
    poly_spacing           0.21 \
    gate_extension         0.13 \
    licon_size             0.17 \
    licon_spacing          0.17 \
    licon_gate_spacing     0.055 \
    licon_diff_end         0.06 \
    tap_cut_enclosure      0.12 \
    polycont_diff_spacing  0.19 \
    polycont_enclosure     0.05 \
    polycont_enclosure_end 0.08 \
    li_enclosure_end       0.08 \
    mcon_spacing           0.19 \
    m1_mcon_enclosure      0.03 \
    m1_spacing             0.14 \
    via1_drawn             0.26 \
    via1_cut               0.15 \
    via1_cut_spacing       0.17 \
    m2_width               0.14 \
    via1_drawn_spacing     0.06 \
    m1_via_enclosure_end   0.03 \
    m2_via_enclosure_end   0.03 \
    lvtn_gate_enclosure    0.18 \
    diff_spacing           0.27 \
    poly_diff_spacing      0.075 \
    polycont_pdiff_spacing 0.235 \
    li_spacing             0.17 \
    m1_mcon_enclosure_end  0.06 \
    m2_spacing             0.14 \
    nwell_enclosure        0.18 \
    nwell_ndiff_spacing    0.34 \
    nwell_ptap_spacing     0.13 \
    nwell_spacing          1.27 \
    implant_enclosure      0.125 \
    via2_drawn             0.28 \
    via2_drawn_spacing     0.12 \
    m2_via2_enclosure_end  0.045 \
    m3_via2_enclosure      0.025 \
    m3_width               0.3 \
    m3_spacing             0.3 \
    m3_area                0.24 \
    m1_area                0.083 \
]

proc rule {name} {
    global sky130_rules
    if {![dict exists $sky130_rules $name]} {
        error "no rule named $name"
    }
    return [dict get $sky130_rules $name]
}

# magic's internal unit is 5 nm under `snap internal`
proc internal {um} {
    return [expr {int(round($um / 0.005))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc square {layer x y size} {
    rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
}

proc port_label {name index layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    label $name c $layer
    port make $index
}
