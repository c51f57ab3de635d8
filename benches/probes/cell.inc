.option gmin=1e-15

* written cell
Xwrite wbl wwl sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstore mid sn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread rbl rwl mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

* write 0, then a 3 ns write of 1
Vwbl wbl 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)

* read stack with a forced storage node
Xstore_forced mid_forced sn_forced 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread_forced rbl_forced rwl_forced mid_forced 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vsn_forced sn_forced 0 0
Vrbl_forced rbl_forced 0 {vdd}
Vrwl_forced rwl_forced 0 {vdd}

* write device off, channel only
Xoff_fixed drain_fixed 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xoff_held drain_held 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Vdrain_fixed drain_fixed 0 1.1
Vdrain_held drain_held 0 0

.control
set num_threads=1
tran 5p 7n
meas tran sn_pulse find v(sn) at=5n
meas tran sn_held find v(sn) at=7n
let sn_fall = sn_pulse - sn_held
print sn_fall
let level = sn_held
set level = "$&level"

alter vsn_forced dc = $level
alter vdrain_held dc = $level
op
let iread_one = -i(vrbl_forced)
let ioff_fixed = -i(vdrain_fixed)
let ioff_held = -i(vdrain_held)
let delvto_nominal = @m.xoff_fixed.msky130_fd_pr__nfet_01v8[delvto]
print iread_one
print ioff_fixed
print ioff_held
print delvto_nominal
.endc
