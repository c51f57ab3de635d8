storage node capacitance of the cell at a stored 1 from the charge of a 5 mV step at tt, 25 C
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

* written cell, write 0 then a 3 ns write of 1
Xunit wbl wwl sn_unit rbl rwl cell width=0.42
Vwbl wbl 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)

* held cell, storage node driven by a level and a step from 2.5 mV below to 2.5 mV above it
Xunit_held 0 0 sn_unit_held rbl rwl cell width=0.42
Vlevel level 0 dc 0
Vstep sn_unit_held level pwl(0 -2.5m 1n -2.5m 1.5n 2.5m)

.control
set num_threads=1
tran 5p 7n
meas tran sn_held_unit find v(sn_unit) at=7n
let level_unit = sn_held_unit
set level_unit = "$&level_unit"

* stored 1, step around the written level
alter vlevel dc = $level_unit
tran 1p 4n
meas tran current_before find i(vstep) at=0.9n
meas tran charge_step integ i(vstep) from=0.9n to=4n
* charge into SN less the steady leakage
let charge_unit = -(charge_step - current_before * 3.1e-9)
let csn_step_unit = charge_unit / 5e-3
print charge_unit
print csn_step_unit
.endc

.end
