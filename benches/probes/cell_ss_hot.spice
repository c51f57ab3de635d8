gain cell figures at ss, 85 C, 1.62 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.param vdd=1.62
.include cell.inc
.end
