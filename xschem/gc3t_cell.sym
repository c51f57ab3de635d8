v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=WBL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=RBL dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 -56 0 1 0.2 0.2 {}
T {WWL} -55 -26 0 0 0.2 0.2 {}
T {RWL} -55 14 0 0 0.2 0.2 {}
T {WBL} 55 -26 0 1 0.2 0.2 {}
T {RBL} 55 14 0 1 0.2 0.2 {}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
