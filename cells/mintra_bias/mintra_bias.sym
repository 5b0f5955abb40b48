v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout}
L 4 100 10 140 10 {}
T {VDD} 95 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout}
L 4 100 30 140 30 {}
T {VSS} 95 24 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=TEN dir=in}
L 4 -140 10 -100 10 {}
T {TEN} -95 4 0 0 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=IB_CSA dir=out}
L 4 100 50 140 50 {}
T {IB_CSA} 95 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=IB_SH dir=out}
L 4 100 70 140 70 {}
T {IB_SH} 95 64 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=IB_DISC dir=out}
L 4 100 90 140 90 {}
T {IB_DISC} 95 84 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=IB_STR dir=out}
L 4 100 110 140 110 {}
T {IB_STR} 95 104 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=IB_INJ dir=out}
L 4 100 130 140 130 {}
T {IB_INJ} 95 124 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=IB_TB dir=out}
L 4 100 150 140 150 {}
T {IB_TB} 95 144 0 1 0.2 0.2 {}
