v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout}
L 4 100 10 140 10 {}
T {VDD} 95 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout}
B 5 -142.5 67.5 -137.5 72.5 {name=VDDPA dir=inout}
L 4 -140 70 -100 70 {}
T {VDDPA} -95 64 0 0 0.2 0.2 {}
L 4 100 30 140 30 {}
T {VSS} 95 24 0 1 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=IB dir=in}
L 4 -140 10 -100 10 {}
T {IB} -95 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=IN dir=in}
L 4 -140 30 -100 30 {}
T {IN} -95 24 0 0 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=OUT dir=out}
L 4 100 50 140 50 {}
T {OUT} 95 44 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=REP dir=out}
L 4 100 70 140 70 {}
T {REP} 95 64 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=VGF dir=out}
L 4 100 90 140 90 {}
T {VGF} 95 84 0 1 0.2 0.2 {}
