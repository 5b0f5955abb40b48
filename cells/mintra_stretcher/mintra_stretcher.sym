v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
T {VDD} -115 -107 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VSS dir=inout}
T {VSS} -115 -87 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IB dir=in}
T {IB} -115 -67 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IN dir=in}
T {IN} -115 -47 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CHARGE dir=in}
T {CHARGE} -115 -27 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ISOLATE dir=in}
T {ISOLATE} -115 -7 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=SAMPLE dir=in}
T {SAMPLE} -115 13 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=FOLLOW dir=in}
T {FOLLOW} -115 33 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=SEPARATE dir=in}
T {SEPARATE} -115 53 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=BALANCE dir=in}
T {BALANCE} -115 73 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=DISCHARGE dir=in}
T {DISCHARGE} -115 93 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=PEAK dir=out}
T {PEAK} 115 -107 0 1 0.2 0.2 {}
L 4 120 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=STOP dir=out}
T {STOP} 115 -87 0 1 0.2 0.2 {}
T {@symname} 0 100 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -145 0 0 0.2 0.2 {}
