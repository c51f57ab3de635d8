gain cell figures at tt, 25 C, 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.80
.include cell.inc
.end
