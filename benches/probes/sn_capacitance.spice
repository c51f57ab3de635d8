storage node capacitance of the cell and of a cell with a three times wider storage device at tt, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15
.param vdd=1.80

.subckt cell wbl wwl sn rbl rwl width=0.42
Xwrite wbl wwl sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstore mid sn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.5 ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}
Xread rbl rwl mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

* written cells, write 0 then a 3 ns write of 1
Xunit wbl wwl sn_unit rbl rwl cell width=0.42
Xwide wbl wwl sn_wide rbl rwl cell width=1.26
Vwbl wbl 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)

* held cells with a driven storage node, write port idle
Xunit_held 0 0 sn_unit_held rbl rwl cell width=0.42
Xwide_held 0 0 sn_wide_held rbl rwl cell width=1.26
Vsn_unit sn_unit_held 0 dc 0 ac 1
Vsn_wide sn_wide_held 0 dc 0 ac 1

.control
set num_threads=1
tran 5p 7n
meas tran sn_pulse_unit find v(sn_unit) at=5n
meas tran sn_held_unit find v(sn_unit) at=7n
meas tran sn_pulse_wide find v(sn_wide) at=5n
meas tran sn_held_wide find v(sn_wide) at=7n
let sn_fall_unit = sn_pulse_unit - sn_held_unit
let sn_fall_wide = sn_pulse_wide - sn_held_wide
print sn_fall_unit
print sn_fall_wide
let level_unit = sn_held_unit
let level_wide = sn_held_wide
set level_unit = "$&level_unit"
set level_wide = "$&level_wide"

* stored 1, each node at its own written level
alter vsn_unit dc = $level_unit
alter vsn_wide dc = $level_wide
ac lin 1 1meg 1meg
let csn_one_unit = -imag(i(vsn_unit)) / (2 * pi * 1e6)
let csn_one_wide = -imag(i(vsn_wide)) / (2 * pi * 1e6)
print csn_one_unit
print csn_one_wide

* stored 0
alter vsn_unit dc = 0
alter vsn_wide dc = 0
ac lin 1 1meg 1meg
let csn_zero_unit = -imag(i(vsn_unit)) / (2 * pi * 1e6)
let csn_zero_wide = -imag(i(vsn_wide)) / (2 * pi * 1e6)
print csn_zero_unit
print csn_zero_wide
.endc

.end
