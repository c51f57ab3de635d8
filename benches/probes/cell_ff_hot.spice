gain cell figures at ff, 85 C, 1.98 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.98
.include cell.inc
.end
