v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WWL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RWL dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=WBL_REF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=RBL_REF dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=WBL_TIM dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=RBL_TIM dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -76 0 1 0.2 0.2 {}
T {WWL} -75 -26 0 0 0.2 0.2 {}
T {RWL} -75 14 0 0 0.2 0.2 {}
T {WBL_REF} 75 -46 0 1 0.2 0.2 {}
T {RBL_REF} 75 -26 0 1 0.2 0.2 {}
T {WBL_TIM} 75 14 0 1 0.2 0.2 {}
T {RBL_TIM} 75 34 0 1 0.2 0.2 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
