write device off current over 64 mismatch samples at sf, 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf_mm
.temp 85
.option gmin=1e-15 seed=7

.subckt off_probe
Vdrain drain 0 1.1
Xdevice drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt off_octet
Xp1 off_probe
Xp2 off_probe
Xp3 off_probe
Xp4 off_probe
Xp5 off_probe
Xp6 off_probe
Xp7 off_probe
Xp8 off_probe
.ends

Xo1 off_octet
Xo2 off_octet
Xo3 off_octet
Xo4 off_octet
Xo5 off_octet
Xo6 off_octet
Xo7 off_octet
Xo8 off_octet

.control
set num_threads=1
op
foreach o 1 2 3 4 5 6 7 8
  foreach p 1 2 3 4 5 6 7 8
    let current = -i(v.xo{$o}.xp{$p}.vdrain)
    let shift = @m.xo{$o}.xp{$p}.xdevice.msky130_fd_pr__nfet_01v8[delvto]
    echo "ioff_sample = $&current"
    echo "delvto_sample = $&shift"
  end
end
.endc

.end
