v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -200 240 -200 {lab=WWL}
N 280 -260 280 -230 {lab=WBL}
N 280 -200 320 -200 {lab=VSS}
N 280 -170 280 -100 {lab=SN}
N 280 -100 400 -100 {lab=SN}
N 400 -100 500 -100 {lab=SN}
N 460 -200 500 -200 {lab=RWL}
N 540 -260 540 -230 {lab=RBL}
N 540 -200 580 -200 {lab=VSS}
N 540 -170 540 -150 {lab=MID}
N 540 -150 540 -130 {lab=MID}
N 540 -100 580 -100 {lab=VSS}
N 540 -70 540 -40 {lab=VSS}
C {devices/ipin.sym} 60 -420 0 0 {name=p1 lab=WWL}
C {devices/ipin.sym} 60 -390 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 40 -350 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} 40 -320 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} 40 -290 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=MW
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 0 {name=MS
W=0.42
L=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=MR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l1 lab=WWL}
C {devices/lab_pin.sym} 280 -260 1 0 {name=l2 lab=WBL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l4 lab=SN}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l5 lab=RWL}
C {devices/lab_pin.sym} 540 -260 1 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l8 lab=MID}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 540 -40 3 0 {name=l10 lab=VSS}
