v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IB dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ARM dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=RST dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=PEAK dir=out}
B 5 137.5 17.5 142.5 22.5 {name=HELD dir=out}
T {VDD} -115 -87 0 0 0.2 0.2 {}
T {VSS} -115 -67 0 0 0.2 0.2 {}
T {IB} -115 -27 0 0 0.2 0.2 {}
T {IN} -115 -7 0 0 0.2 0.2 {}
T {ARM} -115 13 0 0 0.2 0.2 {}
T {RST} -115 33 0 0 0.2 0.2 {}
T {PEAK} 115 -27 0 1 0.2 0.2 {}
T {HELD} 115 13 0 1 0.2 0.2 {}
T {@symname} 0 60 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -115 0 0 0.2 0.2 {}
