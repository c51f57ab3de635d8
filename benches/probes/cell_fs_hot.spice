gain cell figures at fs, 85 C, 1.80 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85
.param vdd=1.80
.include cell.inc
.end
