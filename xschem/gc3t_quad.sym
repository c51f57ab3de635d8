v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 4 70 -100 70 100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 60 -70 60 {}
L 4 70 -60 90 -60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 60 90 60 {}
L 4 0 100 0 120 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=WWL0 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=WWL1 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=RWL0 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=RWL1 dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=WBL0 dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=WBL1 dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=RBL0 dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=RBL1 dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -86 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -116 0 1 0.2 0.2 {}
T {WWL0} -65 -66 0 0 0.2 0.2 {}
T {WWL1} -65 -26 0 0 0.2 0.2 {}
T {RWL0} -65 14 0 0 0.2 0.2 {}
T {RWL1} -65 54 0 0 0.2 0.2 {}
T {WBL0} 65 -66 0 1 0.2 0.2 {}
T {WBL1} 65 -26 0 1 0.2 0.2 {}
T {RBL0} 65 14 0 1 0.2 0.2 {}
T {RBL1} 65 54 0 1 0.2 0.2 {}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
