v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MINTRA peak stretcher} 0 -120 0 0 0.6 0.6 {}
T {Track: OUT sinks from diode MXD, MCH mirrors it into MID, PEAK and VH, 0.5 uA MTS pull-down (class A).
Armed (ARM rising after ARM was low outside reset for about 0.4 us): MTS off, so MCH only charges VH up to the peak of IN.
Hold (charge stopped for about 0.15 us after it was seen): VH isolated, INP on PEAK, OUT drives PEAK. VH stays on the inverting input, so the offset cancels.
Reset: MRS discharges PEAK, MID, VH and INP to VSS with IN disconnected, charge path parked, latches cleared.
INP reconnects to IN after the end of reset, so track always starts with VH below IN.} 400 -40 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=ARM}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=RST}
C {devices/opin.sym} 40 220 0 0 {name=p7 lab=PEAK}
C {devices/opin.sym} 40 250 0 0 {name=p8 lab=HELD}
T {Bias from IB} 0 430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 520 0 0 {name=MB0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 490 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 100 520 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 140 550 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 140 520 0 1 {name=l4 lab=VSS}
T {diode for IB, long L: keeps IB node low and
mirrors matched} 150 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 490 0 1 {name=l5 lab=TAILN}
C {devices/lab_pin.sym} 520 520 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 560 550 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 560 520 0 1 {name=l8 lab=VSS}
T {1 uA tail of the n pair, same size as MB0} 570 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=MB2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 490 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 940 520 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 980 550 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 980 520 0 1 {name=l12 lab=VSS}
T {0.5 uA into the p bias diode} 990 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 520 0 0 {name=MB3 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l16 lab=VDD}
T {p bias diode, lvt for headroom at 1.62 V} 1410 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 520 0 0 {name=MB4 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l17 lab=TAILP}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l20 lab=VDD}
T {1 uA tail of the p pair, twice MB3} 1830 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 520 0 0 {name=MB5 W=0.42 L=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 490 0 1 {name=l21 lab=DET}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 2240 550 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2240 520 0 1 {name=l24 lab=VSS}
T {about 50 nA reference of the stop detector} 2250 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 520 0 0 {name=MRS W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 490 0 1 {name=l25 lab=PEAK}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l26 lab=RST}
C {devices/lab_pin.sym} 2660 550 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2660 520 0 1 {name=l28 lab=VSS}
T {reset discharge to VSS, long L: 3 pF from
1.05 V to under 0.1 V in 0.3 us at ss, under
0.1 mA peak} 2670 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 520 0 0 {name=MB8 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 550 0 1 {name=l29 lab=VCN}
C {devices/lab_pin.sym} 3040 520 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 3080 490 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 3080 520 0 1 {name=l32 lab=VDD}
T {0.25 uA into the n cascode bias} 3090 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 520 0 0 {name=MB9 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3500 490 0 1 {name=l33 lab=VCN}
C {devices/lab_pin.sym} 3460 520 0 0 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 3500 550 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 3500 520 0 1 {name=l36 lab=VSS}
T {n cascode bias, narrow: strong inversion
sets the headroom of MNO} 3510 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 520 0 0 {name=MB10 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 490 0 1 {name=l37 lab=VCP}
C {devices/lab_pin.sym} 3880 520 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 3920 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 3920 520 0 1 {name=l40 lab=VSS}
T {0.25 uA out of the p cascode bias} 3930 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 520 0 0 {name=MB11 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4340 550 0 1 {name=l41 lab=VCP}
C {devices/lab_pin.sym} 4300 520 0 0 {name=l42 lab=VCP}
C {devices/lab_pin.sym} 4340 490 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 4340 520 0 1 {name=l44 lab=VDD}
T {p cascode bias, narrow: strong inversion
sets the headroom of MPO} 4350 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4740 520 0 0 {name=MB7 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4760 490 0 1 {name=l45 lab=TSINK}
C {devices/lab_pin.sym} 4720 520 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 4760 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 4760 520 0 1 {name=l48 lab=VSS}
T {0.5 uA track pull-down, class A with MCH:
follows a falling tail at 0.17 V/us} 4770 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5160 520 0 0 {name=MTS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5180 490 0 1 {name=l49 lab=PEAK}
C {devices/lab_pin.sym} 5140 520 0 0 {name=l50 lab=ARMED_B}
C {devices/lab_pin.sym} 5180 550 0 1 {name=l51 lab=TSINK}
C {devices/lab_pin.sym} 5180 520 0 1 {name=l52 lab=VSS}
T {track pull-down switch, open once armed} 5190 565 0 0 0.2 0.2 {}
T {Complementary input pairs} 0 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 850 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 820 0 1 {name=l53 lab=DN1}
C {devices/lab_pin.sym} 100 850 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 140 880 0 1 {name=l55 lab=TAILN}
C {devices/lab_pin.sym} 140 850 0 1 {name=l56 lab=VSS}
T {lvt, weak inversion: works down to 0.5 V
common mode; small gate because the offset
cancels and INP kicks IN on reconnection} 150 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 850 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 820 0 1 {name=l57 lab=DN2}
C {devices/lab_pin.sym} 520 850 0 0 {name=l58 lab=VH}
C {devices/lab_pin.sym} 560 880 0 1 {name=l59 lab=TAILN}
C {devices/lab_pin.sym} 560 850 0 1 {name=l60 lab=VSS}
T {matched to MN1, hold node side} 570 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 850 0 0 {name=MP1 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 880 0 1 {name=l61 lab=DP1}
C {devices/lab_pin.sym} 940 850 0 0 {name=l62 lab=INP}
C {devices/lab_pin.sym} 980 820 0 1 {name=l63 lab=TAILP}
C {devices/lab_pin.sym} 980 850 0 1 {name=l64 lab=VDD}
T {lvt, weak inversion, bulk on VDD: body
effect lifts TAILP for drain headroom at 0.2
V} 990 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 850 0 0 {name=MP2 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 880 0 1 {name=l65 lab=DP2}
C {devices/lab_pin.sym} 1360 850 0 0 {name=l66 lab=VH}
C {devices/lab_pin.sym} 1400 820 0 1 {name=l67 lab=TAILP}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l68 lab=VDD}
T {matched to MP1, hold node side} 1410 895 0 0 0.2 0.2 {}
T {Current summing and output} 0 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1180 0 0 {name=MPD1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1210 0 1 {name=l69 lab=DN1}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l70 lab=DN1}
C {devices/lab_pin.sym} 140 1150 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 140 1180 0 1 {name=l72 lab=VDD}
T {diode for MN1 current, lvt for n pair
headroom} 150 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1180 0 0 {name=MPC1 W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1210 0 1 {name=l73 lab=DP2}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l74 lab=DN1}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l76 lab=VDD}
T {copies MN1 current into the sink side} 570 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1180 0 0 {name=MPD2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1210 0 1 {name=l77 lab=DN2}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l78 lab=DN2}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 980 1180 0 1 {name=l80 lab=VDD}
T {diode for MN2 plus MP1 currents} 990 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1180 0 0 {name=MPO W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 1210 0 1 {name=l81 lab=OPC}
C {devices/lab_pin.sym} 1360 1180 0 0 {name=l82 lab=DN2}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1400 1180 0 1 {name=l84 lab=VDD}
T {output source, 2:1 with MPD2, long L for
gain} 1410 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1180 0 0 {name=MND1 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l85 lab=DP1}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l86 lab=DP1}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l88 lab=VSS}
T {diode for MP1 current, lvt for p pair
headroom} 1830 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 1180 0 0 {name=MNC1 W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1150 0 1 {name=l89 lab=DN2}
C {devices/lab_pin.sym} 2200 1180 0 0 {name=l90 lab=DP1}
C {devices/lab_pin.sym} 2240 1210 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2240 1180 0 1 {name=l92 lab=VSS}
T {copies MP1 current into the source side} 2250 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1180 0 0 {name=MND2 W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 1150 0 1 {name=l93 lab=DP2}
C {devices/lab_pin.sym} 2620 1180 0 0 {name=l94 lab=DP2}
C {devices/lab_pin.sym} 2660 1210 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2660 1180 0 1 {name=l96 lab=VSS}
T {diode for MP2 plus MN1 currents} 2670 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 1180 0 0 {name=MNO W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 1150 0 1 {name=l97 lab=ONC}
C {devices/lab_pin.sym} 3040 1180 0 0 {name=l98 lab=DP2}
C {devices/lab_pin.sym} 3080 1210 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 3080 1180 0 1 {name=l100 lab=VSS}
T {output sink, 2:1 with MND2, long L for gain} 3090 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 1180 0 0 {name=MPOC W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3500 1210 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 3460 1180 0 0 {name=l102 lab=VCP}
C {devices/lab_pin.sym} 3500 1150 0 1 {name=l103 lab=OPC}
C {devices/lab_pin.sym} 3500 1180 0 1 {name=l104 lab=VDD}
T {output cascode, wide: weak inversion keeps
OUT swing} 3510 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 1180 0 0 {name=MNOC W=4 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 1150 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 3880 1180 0 0 {name=l106 lab=VCN}
C {devices/lab_pin.sym} 3920 1210 0 1 {name=l107 lab=ONC}
C {devices/lab_pin.sym} 3920 1180 0 1 {name=l108 lab=VSS}
T {output cascode, wide: weak inversion keeps
OUT swing} 3930 1225 0 0 0.2 0.2 {}
T {One-way charge path and stop detector} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1510 0 0 {name=MXD W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1540 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l110 lab=X}
C {devices/lab_pin.sym} 140 1480 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 140 1510 0 1 {name=l112 lab=VDD}
T {diode: passes only sink current of the
output, small for a fast X} 150 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1510 0 0 {name=MCH W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1540 0 1 {name=l113 lab=MID}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l114 lab=X}
C {devices/lab_pin.sym} 560 1480 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 560 1510 0 1 {name=l116 lab=VDD}
T {charge source, 1:1 with MXD: at most 4 uA} 570 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1510 0 0 {name=MXU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l117 lab=X}
C {devices/lab_pin.sym} 940 1510 0 0 {name=l118 lab=CHARGE}
C {devices/lab_pin.sym} 980 1480 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l120 lab=VDD}
T {parks X at VDD in hold and reset, L 0.5: off
leakage would be mirrored into VH} 990 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1510 0 0 {name=MSAP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 1540 0 1 {name=l121 lab=X}
C {devices/lab_pin.sym} 1360 1510 0 0 {name=l122 lab=CHARGE_B}
C {devices/lab_pin.sym} 1400 1480 0 1 {name=l123 lab=OUT}
C {devices/lab_pin.sym} 1400 1510 0 1 {name=l124 lab=VDD}
T {charge path switch, L 0.5 for low leakage
into OUT in hold} 1410 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1510 0 0 {name=MSAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1480 0 1 {name=l125 lab=X}
C {devices/lab_pin.sym} 1780 1510 0 0 {name=l126 lab=CHARGE}
C {devices/lab_pin.sym} 1820 1540 0 1 {name=l127 lab=OUT}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l128 lab=VSS}
T {charge path switch, n half for low X at full
current} 1830 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1510 0 0 {name=MDT W=2.1 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1540 0 1 {name=l129 lab=DET}
C {devices/lab_pin.sym} 2200 1510 0 0 {name=l130 lab=X}
C {devices/lab_pin.sym} 2240 1480 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2240 1510 0 1 {name=l132 lab=VDD}
T {5x replica of MXD: stop flag below 10 nA of
charge current} 2250 1555 0 0 0.2 0.2 {}
T {Hold capacitor and switches} 0 1750 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1840 0 0 {name=CH1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1810 0 0 {name=l133 lab=VH}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l134 lab=VSS}
T {hold capacitor unit 1 of 4, 0.5 pF} 150 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1840 0 0 {name=CH2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1810 0 0 {name=l135 lab=VH}
C {devices/lab_pin.sym} 540 1870 0 0 {name=l136 lab=VSS}
T {hold capacitor unit 2 of 4} 570 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1840 0 0 {name=CH3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1810 0 0 {name=l137 lab=VH}
C {devices/lab_pin.sym} 960 1870 0 0 {name=l138 lab=VSS}
T {hold capacitor unit 3 of 4} 990 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1840 0 0 {name=CH4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1810 0 0 {name=l139 lab=VH}
C {devices/lab_pin.sym} 1380 1870 0 0 {name=l140 lab=VSS}
T {hold capacitor unit 4 of 4} 1410 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1840 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1810 0 1 {name=l141 lab=MID}
C {devices/lab_pin.sym} 1780 1840 0 0 {name=l142 lab=HOLD_B}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l143 lab=VH}
C {devices/lab_pin.sym} 1820 1840 0 1 {name=l144 lab=VSS}
T {hold switch, lvt to pass 4 uA at 1.62 V,
minimum size for charge injection} 1830 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 1840 0 0 {name=MS1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 1870 0 1 {name=l145 lab=MID}
C {devices/lab_pin.sym} 2200 1840 0 0 {name=l146 lab=HOLD}
C {devices/lab_pin.sym} 2240 1810 0 1 {name=l147 lab=VH}
C {devices/lab_pin.sym} 2240 1840 0 1 {name=l148 lab=VDD}
T {hold switch, p half} 2250 1885 0 0 0.2 0.2 {}
T {Input and output routing} 0 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 2170 0 0 {name=MS3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2140 0 1 {name=l149 lab=PEAK}
C {devices/lab_pin.sym} 100 2170 0 0 {name=l150 lab=SEPARATE_B}
C {devices/lab_pin.sym} 140 2200 0 1 {name=l151 lab=MID}
C {devices/lab_pin.sym} 140 2170 0 1 {name=l152 lab=VSS}
T {T-switch middle to PEAK, open while charging} 150 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 2170 0 0 {name=MS3P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2200 0 1 {name=l153 lab=PEAK}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l154 lab=SEPARATE}
C {devices/lab_pin.sym} 560 2140 0 1 {name=l155 lab=MID}
C {devices/lab_pin.sym} 560 2170 0 1 {name=l156 lab=VDD}
T {T-switch middle to PEAK, p half} 570 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2170 0 0 {name=MS2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2140 0 1 {name=l157 lab=PEAK}
C {devices/lab_pin.sym} 940 2170 0 0 {name=l158 lab=HOLD_D}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l159 lab=OUT}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l160 lab=VSS}
T {output switch, closed in hold, lvt and wide:
its pole sits in the hold loop} 990 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2170 0 0 {name=MS2P W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 2200 0 1 {name=l161 lab=PEAK}
C {devices/lab_pin.sym} 1360 2170 0 0 {name=l162 lab=HOLD_DB}
C {devices/lab_pin.sym} 1400 2140 0 1 {name=l163 lab=OUT}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l164 lab=VDD}
T {output switch, p half, long L: OUT sits at
VDD in track and a short lvt leaks 0.2 uA at
ff 85 C} 1410 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2170 0 0 {name=MSIN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2140 0 1 {name=l165 lab=INP}
C {devices/lab_pin.sym} 1780 2170 0 0 {name=l166 lab=INPUT_ON}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l167 lab=IN}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l168 lab=VSS}
T {input switch, open whenever HOLD or HOLD_D
is high; long L limits the kick into IN when
INP reconnects} 1830 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 2170 0 0 {name=MSIP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 2200 0 1 {name=l169 lab=INP}
C {devices/lab_pin.sym} 2200 2170 0 0 {name=l170 lab=INPUT_ON_B}
C {devices/lab_pin.sym} 2240 2140 0 1 {name=l171 lab=IN}
C {devices/lab_pin.sym} 2240 2170 0 1 {name=l172 lab=VDD}
T {input switch, p half} 2250 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 2170 0 0 {name=MSFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 2140 0 1 {name=l173 lab=INP}
C {devices/lab_pin.sym} 2620 2170 0 0 {name=l174 lab=FEEDBACK_ON}
C {devices/lab_pin.sym} 2660 2200 0 1 {name=l175 lab=PEAK}
C {devices/lab_pin.sym} 2660 2170 0 1 {name=l176 lab=VSS}
T {feedback switch, closed only when HOLD and
HOLD_D are high} 2670 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 2170 0 0 {name=MSFP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 2200 0 1 {name=l177 lab=INP}
C {devices/lab_pin.sym} 3040 2170 0 0 {name=l178 lab=FEEDBACK_ON_B}
C {devices/lab_pin.sym} 3080 2140 0 1 {name=l179 lab=PEAK}
C {devices/lab_pin.sym} 3080 2170 0 1 {name=l180 lab=VDD}
T {feedback switch, p half} 3090 2215 0 0 0.2 0.2 {}
T {ARM low timer} 0 2410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2500 0 0 {name=MQP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2530 0 1 {name=l181 lab=IDLE_SOURCE}
C {devices/lab_pin.sym} 100 2500 0 0 {name=l182 lab=PB}
C {devices/lab_pin.sym} 140 2470 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 140 2500 0 1 {name=l184 lab=VDD}
T {about 0.1 uA from the p bias: ARM_IDLE rises
at about 1.5 V/us, so one time step never
carries it across the threshold} 150 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2500 0 0 {name=MQS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2530 0 1 {name=l185 lab=ARM_IDLE}
C {devices/lab_pin.sym} 520 2500 0 0 {name=l186 lab=ARM}
C {devices/lab_pin.sym} 560 2470 0 1 {name=l187 lab=IDLE_SOURCE}
C {devices/lab_pin.sym} 560 2500 0 1 {name=l188 lab=VDD}
T {timer runs while ARM is low} 570 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2500 0 0 {name=MQN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2470 0 1 {name=l189 lab=ARM_IDLE}
C {devices/lab_pin.sym} 940 2500 0 0 {name=l190 lab=ARM}
C {devices/lab_pin.sym} 980 2530 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 980 2500 0 1 {name=l192 lab=VSS}
T {clears the timer within a few ns of ARM
rising} 990 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 2500 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2470 0 0 {name=l193 lab=ARM_IDLE}
C {devices/lab_pin.sym} 1380 2530 0 0 {name=l194 lab=VSS}
T {timer capacitor, 50 fF} 1410 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2500 0 0 {name=MQ1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l195 lab=IDLE_B}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l196 lab=ARM_IDLE}
C {devices/lab_pin.sym} 1820 2530 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1820 2500 0 1 {name=l198 lab=VSS}
T {timer threshold, long L: little crowbar
current on the slow ramp} 1830 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2500 0 0 {name=MQ2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 2530 0 1 {name=l199 lab=IDLE_B}
C {devices/lab_pin.sym} 2200 2500 0 0 {name=l200 lab=ARM_IDLE}
C {devices/lab_pin.sym} 2240 2470 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 2240 2500 0 1 {name=l202 lab=VDD}
T {timer threshold, p half} 2250 2545 0 0 0.2 0.2 {}
T {STOP timer} 0 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 2830 0 0 {name=MUP W=0.42 L=3.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 2860 0 1 {name=l203 lab=STOP_SOURCE}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l204 lab=PB}
C {devices/lab_pin.sym} 140 2800 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 140 2830 0 1 {name=l206 lab=VDD}
T {about 0.25 uA from the p bias: STOP_TIME
crosses the threshold in about 0.15 us,
longer than one 100 ns time step, and PEAK
still settles 1 us after the peak} 150 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2830 0 0 {name=MUS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 2860 0 1 {name=l207 lab=STOP_TIME}
C {devices/lab_pin.sym} 520 2830 0 0 {name=l208 lab=STOP_SLOW_B}
C {devices/lab_pin.sym} 560 2800 0 1 {name=l209 lab=STOP_SOURCE}
C {devices/lab_pin.sym} 560 2830 0 1 {name=l210 lab=VDD}
T {timer runs while STOP is high} 570 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2830 0 0 {name=MUN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l211 lab=STOP_TIME}
C {devices/lab_pin.sym} 940 2830 0 0 {name=l212 lab=STOP_SLOW_B}
C {devices/lab_pin.sym} 980 2860 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l214 lab=VSS}
T {clears the timer as soon as charging resumes} 990 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 2830 0 0 {name=CU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l215 lab=STOP_TIME}
C {devices/lab_pin.sym} 1380 2860 0 0 {name=l216 lab=VSS}
T {timer capacitor, 50 fF} 1410 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2830 0 0 {name=MU1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l217 lab=STOP_LONG_B}
C {devices/lab_pin.sym} 1780 2830 0 0 {name=l218 lab=STOP_TIME}
C {devices/lab_pin.sym} 1820 2860 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l220 lab=VSS}
T {timer threshold, long L: little crowbar
current on the slow ramp} 1830 2875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2830 0 0 {name=MU2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 2860 0 1 {name=l221 lab=STOP_LONG_B}
C {devices/lab_pin.sym} 2200 2830 0 0 {name=l222 lab=STOP_TIME}
C {devices/lab_pin.sym} 2240 2800 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 2240 2830 0 1 {name=l224 lab=VDD}
T {timer threshold, p half} 2250 2875 0 0 0.2 0.2 {}
T {Phase logic} 0 3070 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 120 3160 0 0 {name=XRD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 3140 0 0 {name=l225 lab=IDLE_B}
C {devices/lab_pin.sym} 60 3180 0 0 {name=l226 lab=RST}
C {devices/lab_pin.sym} 180 3160 0 1 {name=l227 lab=READY_SET}
T {ARM low for about 0.4 us outside reset} 150 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 540 3160 0 0 {name=XRD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 3140 0 0 {name=l228 lab=RST}
C {devices/lab_pin.sym} 480 3180 0 0 {name=l229 lab=READY_B}
C {devices/lab_pin.sym} 600 3160 0 1 {name=l230 lab=READY}
T {ready latch} 570 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 960 3160 0 0 {name=XRD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 900 3140 0 0 {name=l231 lab=READY_SET}
C {devices/lab_pin.sym} 900 3180 0 0 {name=l232 lab=READY}
C {devices/lab_pin.sym} 1020 3160 0 1 {name=l233 lab=READY_B}
T {ready latch} 990 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1380 3160 0 0 {name=XAM VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1320 3140 0 0 {name=l234 lab=READY}
C {devices/lab_pin.sym} 1320 3180 0 0 {name=l235 lab=ARM}
C {devices/lab_pin.sym} 1440 3160 0 1 {name=l236 lab=ARMED_SET}
T {ARM high after being seen low: a rising edge} 1410 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1800 3160 0 0 {name=XAM1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1740 3140 0 0 {name=l237 lab=RST}
C {devices/lab_pin.sym} 1740 3180 0 0 {name=l238 lab=ARMED_N}
C {devices/lab_pin.sym} 1860 3160 0 1 {name=l239 lab=ARMED}
T {arming latch} 1830 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2220 3160 0 0 {name=XAM2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2160 3140 0 0 {name=l240 lab=ARMED_SET}
C {devices/lab_pin.sym} 2160 3180 0 0 {name=l241 lab=ARMED}
C {devices/lab_pin.sym} 2280 3160 0 1 {name=l242 lab=ARMED_N}
T {arming latch} 2250 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2640 3160 0 0 {name=XSI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2600 3160 0 0 {name=l243 lab=DET}
C {devices/lab_pin.sym} 2680 3160 0 1 {name=l244 lab=STOP_SLOW}
T {stop flag, slow edge from DET} 2670 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3060 3160 0 0 {name=XSI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3020 3160 0 0 {name=l245 lab=STOP_SLOW}
C {devices/lab_pin.sym} 3100 3160 0 1 {name=l246 lab=STOP_SLOW_B}
T {edge sharpening} 3090 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3480 3160 0 0 {name=XSI3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3440 3160 0 0 {name=l247 lab=STOP_SLOW_B}
C {devices/lab_pin.sym} 3520 3160 0 1 {name=l248 lab=STOP}
T {stop flag, sharp edge} 3510 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 3900 3160 0 0 {name=XSN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3840 3140 0 0 {name=l249 lab=STOP}
C {devices/lab_pin.sym} 3840 3180 0 0 {name=l250 lab=ARMED}
C {devices/lab_pin.sym} 3960 3160 0 1 {name=l251 lab=SEEN_SET}
T {charging seen while armed} 3930 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 4320 3160 0 0 {name=XSN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4260 3140 0 0 {name=l252 lab=RST}
C {devices/lab_pin.sym} 4260 3180 0 0 {name=l253 lab=SEEN_B}
C {devices/lab_pin.sym} 4380 3160 0 1 {name=l254 lab=SEEN}
T {charging-seen latch} 4350 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 4740 3160 0 0 {name=XSN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4680 3140 0 0 {name=l255 lab=SEEN_SET}
C {devices/lab_pin.sym} 4680 3180 0 0 {name=l256 lab=SEEN}
C {devices/lab_pin.sym} 4800 3160 0 1 {name=l257 lab=SEEN_B}
T {charging-seen latch} 4770 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 5160 3160 0 0 {name=XHL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5100 3140 0 0 {name=l258 lab=STOP_LONG_B}
C {devices/lab_pin.sym} 5100 3180 0 0 {name=l259 lab=SEEN}
C {devices/lab_pin.sym} 5220 3160 0 1 {name=l260 lab=HOLD_SET}
T {charging stopped for about 0.15 us after it
was seen: the peak} 5190 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 5580 3160 0 0 {name=XHL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5520 3140 0 0 {name=l261 lab=RST}
C {devices/lab_pin.sym} 5520 3180 0 0 {name=l262 lab=HOLD_N}
C {devices/lab_pin.sym} 5640 3160 0 1 {name=l263 lab=HOLD}
T {hold latch} 5610 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 6000 3160 0 0 {name=XHL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 5940 3140 0 0 {name=l264 lab=HOLD_SET}
C {devices/lab_pin.sym} 5940 3180 0 0 {name=l265 lab=HOLD}
C {devices/lab_pin.sym} 6060 3160 0 1 {name=l266 lab=HOLD_N}
T {hold latch} 6030 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 6420 3160 0 0 {name=XAI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 6380 3160 0 0 {name=l267 lab=ARMED}
C {devices/lab_pin.sym} 6460 3160 0 1 {name=l268 lab=ARMED_B}
T {track pull-down enable} 6450 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 6840 3160 0 0 {name=XDH VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 6800 3160 0 0 {name=l269 lab=HOLD}
C {devices/lab_pin.sym} 6880 3160 0 1 {name=l270 lab=HOLD_D}
T {output switch closes after the hold switch
opens} 6870 3205 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 7260 3160 0 0 {name=XDR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 7220 3160 0 0 {name=l271 lab=RST}
C {devices/lab_pin.sym} 7300 3160 0 1 {name=l272 lab=RST_D}
T {input switch closes after the feedback
switch opens at the end of reset} 7290 3205 0 0 0.2 0.2 {}
T {Switch drivers} 0 3400 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 120 3490 0 0 {name=XCG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 3470 0 0 {name=l273 lab=RST}
C {devices/lab_pin.sym} 60 3510 0 0 {name=l274 lab=HOLD}
C {devices/lab_pin.sym} 180 3490 0 1 {name=l275 lab=CHARGE}
T {charge path on in track and armed} 150 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 540 3490 0 0 {name=XCI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 500 3490 0 0 {name=l276 lab=CHARGE}
C {devices/lab_pin.sym} 580 3490 0 1 {name=l277 lab=CHARGE_B}
T {charge phase, inverted} 570 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 960 3490 0 0 {name=XSP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 900 3470 0 0 {name=l278 lab=HOLD_D}
C {devices/lab_pin.sym} 900 3510 0 0 {name=l279 lab=ARMED}
C {devices/lab_pin.sym} 1020 3490 0 1 {name=l280 lab=SEPARATE}
T {PEAK off the charge path while armed} 990 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1380 3490 0 0 {name=XSPI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 3490 0 0 {name=l281 lab=SEPARATE}
C {devices/lab_pin.sym} 1420 3490 0 1 {name=l282 lab=SEPARATE_B}
T {separate, inverted} 1410 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 3490 0 0 {name=XHI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 3490 0 0 {name=l283 lab=HOLD}
C {devices/lab_pin.sym} 1840 3490 0 1 {name=l284 lab=HOLD_B}
T {hold, inverted} 1830 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2220 3490 0 0 {name=XHDI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2180 3490 0 0 {name=l285 lab=HOLD_D}
C {devices/lab_pin.sym} 2260 3490 0 1 {name=l286 lab=HOLD_DB}
T {delayed hold, inverted} 2250 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 2640 3490 0 0 {name=XIO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2580 3430 0 0 {name=l287 lab=HOLD}
C {devices/lab_pin.sym} 2580 3470 0 0 {name=l288 lab=HOLD_D}
C {devices/lab_pin.sym} 2580 3510 0 0 {name=l289 lab=RST}
C {devices/lab_pin.sym} 2580 3550 0 0 {name=l290 lab=RST_D}
C {devices/lab_pin.sym} 2700 3490 0 1 {name=l291 lab=INPUT_ON}
T {input switch drive, open in reset so that
INP is discharged with PEAK} 2670 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3060 3490 0 0 {name=XIOI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3020 3490 0 0 {name=l292 lab=INPUT_ON}
C {devices/lab_pin.sym} 3100 3490 0 1 {name=l293 lab=INPUT_ON_B}
T {input switch drive, inverted} 3090 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 3480 3490 0 0 {name=XFO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3400 3430 0 0 {name=l294 lab=HOLD}
C {devices/lab_pin.sym} 3400 3470 0 0 {name=l295 lab=HOLD_D}
C {devices/lab_pin.sym} 3400 3510 0 0 {name=l296 lab=RST}
C {devices/lab_pin.sym} 3400 3550 0 0 {name=l297 lab=RST_D}
C {devices/lab_pin.sym} 3560 3490 0 1 {name=l298 lab=FEEDBACK_ON}
T {feedback switch drive, also closed in reset} 3510 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3900 3490 0 0 {name=XFOI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3860 3490 0 0 {name=l299 lab=FEEDBACK_ON}
C {devices/lab_pin.sym} 3940 3490 0 1 {name=l300 lab=FEEDBACK_ON_B}
T {feedback switch drive, inverted} 3930 3535 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 4320 3490 0 0 {name=XHB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4280 3490 0 0 {name=l301 lab=HOLD}
C {devices/lab_pin.sym} 4360 3490 0 1 {name=l302 lab=HELD}
T {output buffer} 4350 3535 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 3730 0 0 0.4 0.4 {}
C {devices/capa.sym} 120 3820 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 120 3790 0 0 {name=l303 lab=VH}
C {devices/lab_pin.sym} 120 3850 0 0 {name=l304 lab=VSS}
T {estimated wire load} 150 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 3820 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 540 3790 0 0 {name=l305 lab=X}
C {devices/lab_pin.sym} 540 3850 0 0 {name=l306 lab=VSS}
T {estimated wire load} 570 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 3820 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 960 3790 0 0 {name=l307 lab=OUT}
C {devices/lab_pin.sym} 960 3850 0 0 {name=l308 lab=VSS}
T {estimated wire load} 990 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 1380 3820 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 1380 3790 0 0 {name=l309 lab=INP}
C {devices/lab_pin.sym} 1380 3850 0 0 {name=l310 lab=VSS}
T {estimated wire load} 1410 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3820 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 1800 3790 0 0 {name=l311 lab=DN2}
C {devices/lab_pin.sym} 1800 3850 0 0 {name=l312 lab=VSS}
T {estimated wire load} 1830 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 2220 3820 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 2220 3790 0 0 {name=l313 lab=DP2}
C {devices/lab_pin.sym} 2220 3850 0 0 {name=l314 lab=VSS}
T {estimated wire load} 2250 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 3820 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 2640 3790 0 0 {name=l315 lab=PEAK}
C {devices/lab_pin.sym} 2640 3850 0 0 {name=l316 lab=VSS}
T {estimated wire load} 2670 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 3060 3820 0 0 {name=CW8 m=1 value=2f}
C {devices/lab_pin.sym} 3060 3790 0 0 {name=l317 lab=MID}
C {devices/lab_pin.sym} 3060 3850 0 0 {name=l318 lab=VSS}
T {estimated wire load} 3090 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 3820 0 0 {name=CW9 m=1 value=2f}
C {devices/lab_pin.sym} 3480 3790 0 0 {name=l319 lab=ARM_IDLE}
C {devices/lab_pin.sym} 3480 3850 0 0 {name=l320 lab=VSS}
T {estimated wire load} 3510 3865 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 3820 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 3900 3790 0 0 {name=l321 lab=STOP_TIME}
C {devices/lab_pin.sym} 3900 3850 0 0 {name=l322 lab=VSS}
T {estimated wire load} 3930 3865 0 0 0.2 0.2 {}
