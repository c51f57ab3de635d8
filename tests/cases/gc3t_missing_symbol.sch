v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -300 220 -300 {lab=WWL0}
N 200 -260 220 -260 {lab=RWL0}
N 380 -300 400 -300 {lab=WBL0}
N 380 -260 400 -260 {lab=RBL0}
N 300 -220 300 -200 {lab=VSS}
N 540 -300 560 -300 {lab=WWL0}
N 540 -260 560 -260 {lab=RWL0}
N 720 -300 740 -300 {lab=WBL1}
N 720 -260 740 -260 {lab=RBL1}
N 640 -220 640 -200 {lab=VSS}
N 200 -100 220 -100 {lab=WWL1}
N 200 -60 220 -60 {lab=RWL1}
N 380 -100 400 -100 {lab=WBL0}
N 380 -60 400 -60 {lab=RBL0}
N 300 -20 300 0 {lab=VSS}
N 540 -100 560 -100 {lab=WWL1}
N 540 -60 560 -60 {lab=RWL1}
N 720 -100 740 -100 {lab=WBL1}
N 720 -60 740 -60 {lab=RBL1}
N 640 -20 640 0 {lab=VSS}
C {devices/ipin.sym} 60 -620 0 0 {name=p1 lab=WWL0}
C {devices/ipin.sym} 60 -590 0 0 {name=p2 lab=WWL1}
C {devices/ipin.sym} 60 -560 0 0 {name=p3 lab=RWL0}
C {devices/ipin.sym} 60 -530 0 0 {name=p4 lab=RWL1}
C {devices/iopin.sym} 40 -500 0 0 {name=p5 lab=WBL0}
C {devices/iopin.sym} 40 -470 0 0 {name=p6 lab=WBL1}
C {devices/iopin.sym} 40 -440 0 0 {name=p7 lab=RBL0}
C {devices/iopin.sym} 40 -410 0 0 {name=p8 lab=RBL1}
C {devices/iopin.sym} 40 -380 0 0 {name=p9 lab=VSS}
C {gc3t_cel.sym} 300 -280 0 0 {name=X00}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l2 lab=RWL0}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l3 lab=WBL0}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l4 lab=RBL0}
C {devices/lab_pin.sym} 300 -200 3 0 {name=l5 lab=VSS}
C {gc3t_cel.sym} 640 -280 0 0 {name=X01}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l6 lab=WWL0}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l7 lab=RWL0}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l8 lab=WBL1}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l9 lab=RBL1}
C {devices/lab_pin.sym} 640 -200 3 0 {name=l10 lab=VSS}
C {gc3t_cel.sym} 300 -80 0 0 {name=X10}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l11 lab=WWL1}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l12 lab=RWL1}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l13 lab=WBL0}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l14 lab=RBL0}
C {devices/lab_pin.sym} 300 0 3 0 {name=l15 lab=VSS}
C {gc3t_cel.sym} 640 -80 0 0 {name=X11}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l16 lab=WWL1}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l17 lab=RWL1}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l18 lab=WBL1}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l19 lab=RBL1}
C {devices/lab_pin.sym} 640 0 3 0 {name=l20 lab=VSS}
