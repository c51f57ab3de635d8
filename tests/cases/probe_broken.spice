probe deck that ngspice refuses, the storage device names no subcircuit
Vsn sn 0 1
Xstore mid sn 0 0 nosuchdevice w=0.42 l=0.5
.end
