v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RBL_TIM dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PRE_N dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SAE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ISO_FAR dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=ISO dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ISO_N dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 56 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -116 0 1 0.2 0.2 {}
T {RBL_TIM} -75 -86 0 0 0.2 0.2 {}
T {PRE_N} -75 -46 0 0 0.2 0.2 {}
T {SAE} -75 -6 0 0 0.2 0.2 {}
T {ISO_FAR} -75 34 0 0 0.2 0.2 {}
T {ISO} 75 -86 0 1 0.2 0.2 {}
T {ISO_N} 75 -46 0 1 0.2 0.2 {}
T {CLK} 75 -6 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
