v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched RC: 1 k into 1 nF from a square wave of the period} 0 -200 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 0 0 0 {name=Vsquare value="pwl(0 1 \{0.5*period\} 1 \{0.5*period+1e-10\} 0 \{period-1e-10\} 0 \{period\} 1) r=0"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=GND}
C {devices/res.sym} 200 0 0 0 {name=R1 value=1k m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=OUT}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=1n m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} 0 200 0 0 {name=STATE only_toplevel=true value="
.ic v(out)=0x
"}
