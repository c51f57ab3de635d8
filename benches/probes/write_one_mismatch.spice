written 1 level over 64 mismatch samples of the cell at tt, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 25
.option gmin=1e-15 seed=11
.param vdd=1.80

.subckt cell wbl wwl rbl rwl
Xwrite wbl wwl sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstore mid sn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread rbl rwl mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* two write-sized devices for the threshold difference
.subckt pair
Xa 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xb 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt octet wbl wwl rbl rwl
Xc1 wbl wwl rbl rwl cell
Xc2 wbl wwl rbl rwl cell
Xc3 wbl wwl rbl rwl cell
Xc4 wbl wwl rbl rwl cell
Xc5 wbl wwl rbl rwl cell
Xc6 wbl wwl rbl rwl cell
Xc7 wbl wwl rbl rwl cell
Xc8 wbl wwl rbl rwl cell
Xp1 pair
Xp2 pair
Xp3 pair
Xp4 pair
Xp5 pair
Xp6 pair
Xp7 pair
Xp8 pair
.ends

Xo1 wbl wwl rbl rwl octet
Xo2 wbl wwl rbl rwl octet
Xo3 wbl wwl rbl rwl octet
Xo4 wbl wwl rbl rwl octet
Xo5 wbl wwl rbl rwl octet
Xo6 wbl wwl rbl rwl octet
Xo7 wbl wwl rbl rwl octet
Xo8 wbl wwl rbl rwl octet

Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

* write 0, then a 3 ns write of 1
Vwbl wbl 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)

.control
set num_threads=1
tran 5p 7n
foreach o 1 2 3 4 5 6 7 8
  foreach c 1 2 3 4 5 6 7 8
    meas tran level find v(xo{$o}.xc{$c}.sn) at=7n
    let write_shift = @m.xo{$o}.xc{$c}.xwrite.msky130_fd_pr__nfet_01v8[delvto]
    let store_shift = @m.xo{$o}.xc{$c}.xstore.msky130_fd_pr__nfet_01v8[delvto]
    let pair_difference = @m.xo{$o}.xp{$c}.xa.msky130_fd_pr__nfet_01v8[delvto] - @m.xo{$o}.xp{$c}.xb.msky130_fd_pr__nfet_01v8[delvto]
    echo "sn_held_sample = $&level"
    echo "delvto_write_sample = $&write_shift"
    echo "delvto_store_sample = $&store_shift"
    echo "pair_difference_sample = $&pair_difference"
  end
end
.endc

.end
