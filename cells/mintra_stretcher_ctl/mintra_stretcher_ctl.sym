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
L 4 -140 -70 -120 -70 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VDD dir=inout}
T {VDD} -115 -77 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=VSS dir=inout}
T {VSS} -115 -57 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=DISC dir=in}
T {DISC} -115 -37 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=RST dir=in}
T {RST} -115 -17 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=STOP dir=in}
T {STOP} -115 3 0 0 0.2 0.2 {}
L 4 120 -70 140 -70 {}
B 5 137.5 -72.5 142.5 -67.5 {name=CHARGE dir=out}
T {CHARGE} 115 -77 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=ISOLATE dir=out}
T {ISOLATE} 115 -57 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=SAMPLE dir=out}
T {SAMPLE} 115 -37 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=FOLLOW dir=out}
T {FOLLOW} 115 -17 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=SEPARATE dir=out}
T {SEPARATE} 115 3 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=BALANCE dir=out}
T {BALANCE} 115 23 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=DISCHARGE dir=out}
T {DISCHARGE} 115 43 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=HELD dir=out}
T {HELD} 115 63 0 1 0.2 0.2 {}
T {@symname} 0 70 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -115 0 0 0.2 0.2 {}
