v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VDDPA}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=REP}
C {devices/opin.sym} -200 120 0 0 {name=p6 lab=VGF}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 W=60 L=0.35 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 lab=FOLD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 lab=VDDPA}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDPA}
T {input: gate cap near Cdet/2, moderate inversion at 40 uA} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l5 lab=IN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l6 lab=OUT}
T {Cf: one 4 um MIM unit, about 34 fF, top plate on IN} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MF W=0.6 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 880 100 0 0 {name=l8 lab=VGF}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9 lab=IN}
C {devices/lab_pin.sym} 920 100 0 1 {name=l10 lab=VSS}
T {discharge: source on the virtual ground keeps Isat constant near 5 pA} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MB0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l11 lab=IB}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l12 lab=IB}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l14 lab=VSS}
T {unit bias diode: Vov near 0.3 V keeps the sinks quiet} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=MRN1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 290 0 1 {name=l15 lab=IB}
C {devices/lab_pin.sym} 80 260 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 120 230 0 1 {name=l17 lab=NF1}
C {devices/lab_pin.sym} 120 260 0 1 {name=l18 lab=IB}
T {MOS resistor, about 2 MOhm: filters bias noise before the 52-fold fold sink} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 260 0 0 {name=MRN2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 290 0 1 {name=l19 lab=NF1}
C {devices/lab_pin.sym} 480 260 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 520 230 0 1 {name=l21 lab=NGATE}
C {devices/lab_pin.sym} 520 260 0 1 {name=l22 lab=IB}
T {MOS resistor, second half} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNF W=40 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l24 lab=NGATE}
C {devices/lab_pin.sym} 920 290 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 lab=VSS}
T {6.7 pF gate capacitor: filter corner near 3 kHz} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MN1 W=40 L=16 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l27 lab=FOLD}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l28 lab=NGATE}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l30 lab=VSS}
T {fold sink, 40 units} 1360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MC W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 390 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 80 420 0 0 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 120 450 0 1 {name=l33 lab=FOLD}
C {devices/lab_pin.sym} 120 420 0 1 {name=l34 lab=VSS}
T {fold cascode at 12 uA, L=1 for output resistance} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MN5 W=12 L=16 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 390 0 1 {name=l35 lab=FOLD}
C {devices/lab_pin.sym} 480 420 0 0 {name=l36 lab=NGATE}
C {devices/lab_pin.sym} 520 450 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 520 420 0 1 {name=l38 lab=VSS}
T {fold sink, 12 more units for the output branch} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MP1 W=24 L=2 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l39 lab=PC}
C {devices/lab_pin.sym} 880 420 0 0 {name=l40 lab=PGATE}
C {devices/lab_pin.sym} 920 390 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 920 420 0 1 {name=l42 lab=VDD}
T {load 12 uA, 12 units; the shaper's series resistor keeps Cd from slewing it} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MP2 W=30 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l44 lab=VBPC}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l45 lab=PC}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l46 lab=VDD}
T {load cascode, L=1 for output resistance} 1360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MN2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 550 0 1 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 80 580 0 0 {name=l48 lab=NGATE}
C {devices/lab_pin.sym} 120 610 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 120 580 0 1 {name=l50 lab=VSS}
T {1 uA for the load bias} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 580 0 0 {name=MP0 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 610 0 1 {name=l51 lab=VBP}
C {devices/lab_pin.sym} 480 580 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 520 550 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 580 0 1 {name=l54 lab=VDD}
T {load bias diode, one unit} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 580 0 0 {name=MRP1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 610 0 1 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 880 580 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 920 550 0 1 {name=l57 lab=PF1}
C {devices/lab_pin.sym} 920 580 0 1 {name=l58 lab=VBP}
T {MOS resistor, about 2 MOhm: filters bias noise before the 12-fold load} 960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 580 0 0 {name=MRP2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l59 lab=PF1}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l61 lab=PGATE}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l62 lab=VBP}
T {MOS resistor, second half} 1360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=MPF W=40 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 770 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 80 740 0 0 {name=l64 lab=PGATE}
C {devices/lab_pin.sym} 120 710 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 120 740 0 1 {name=l66 lab=VDD}
T {gate capacitor to VDD: filter corner near 3 kHz} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 740 0 0 {name=MN3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 710 0 1 {name=l67 lab=VBPC}
C {devices/lab_pin.sym} 480 740 0 0 {name=l68 lab=NGATE}
C {devices/lab_pin.sym} 520 770 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 520 740 0 1 {name=l70 lab=VSS}
T {1 uA for the cascode bias} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=MPC0 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 1 {name=l71 lab=VBPC}
C {devices/lab_pin.sym} 880 740 0 0 {name=l72 lab=VBPC}
C {devices/lab_pin.sym} 920 710 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 920 740 0 1 {name=l74 lab=VDD}
T {low W/L sets the cascode headroom} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=MP3 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l75 lab=VCND}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1320 740 0 1 {name=l78 lab=VDD}
T {1 uA into the fold cascode bias} 1360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MCN0 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 870 0 1 {name=l79 lab=VCND}
C {devices/lab_pin.sym} 80 900 0 0 {name=l80 lab=VCND}
C {devices/lab_pin.sym} 120 930 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 120 900 0 1 {name=l82 lab=VSS}
T {diode near 1.1 V puts FOLD near 0.4 V} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MRC W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 930 0 1 {name=l83 lab=VCND}
C {devices/lab_pin.sym} 480 900 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 520 870 0 1 {name=l85 lab=VCN}
C {devices/lab_pin.sym} 520 900 0 1 {name=l86 lab=VCND}
T {MOS resistor: filters the cascode gate, whose noise reaches FOLD} 560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MCC W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 870 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 880 900 0 0 {name=l88 lab=VCN}
C {devices/lab_pin.sym} 920 930 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 920 900 0 1 {name=l90 lab=VSS}
T {3.4 pF cascode gate capacitor} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MN4 W=2 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l91 lab=REP}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l92 lab=NGATE}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l94 lab=VSS}
T {2 uA replica current} 1360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MREP W=2.4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l95 lab=REP}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l96 lab=REP}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l97 lab=VDDPA}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l98 lab=VDDPA}
T {replica of M1 at its current density} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=MN6 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l99 lab=VGA}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l100 lab=NGATE}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l102 lab=VSS}
T {1 uA into the nA divider} 560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1060 0 0 {name=MPG0 W=40 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l103 lab=VGA}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l104 lab=VGA}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l106 lab=VDD}
T {divider diode, weak inversion} 960 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=MPG1 W=4 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1090 0 1 {name=l107 lab=VGB}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l108 lab=VGA}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l110 lab=VDD}
T {1/100 of MPG0: 10 nA} 1360 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=MNG0 W=40 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l111 lab=VGB}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l112 lab=VGB}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l114 lab=VSS}
T {divider diode, weak inversion} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1220 0 0 {name=MNG1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l115 lab=VGC}
C {devices/lab_pin.sym} 480 1220 0 0 {name=l116 lab=VGB}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l118 lab=VSS}
T {1/10 of MNG0: 1 nA} 560 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1220 0 0 {name=MPG2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l119 lab=VGC}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l120 lab=VGC}
C {devices/lab_pin.sym} 920 1190 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l122 lab=VDD}
T {1 nA diode} 960 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1220 0 0 {name=MPG3 W=3 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l123 lab=VGF}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l124 lab=VGC}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l126 lab=VDD}
T {0.75 nA into the replica: Isat 5 pA with REP 13 mV above IN} 1360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1380 0 0 {name=MRF W=0.6 L=10 nf=1 mult=200 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l127 lab=VGF}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l128 lab=VGF}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l129 lab=REP}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l130 lab=VSS}
T {discharge replica at 1 nA: 200 copies of MF} 160 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1380 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1350 0 1 {name=l131 lab=FOLD}
C {devices/lab_pin.sym} 500 1410 0 1 {name=l132 lab=VSS}
T {estimated wire load} 560 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1380 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1350 0 1 {name=l133 lab=IN}
C {devices/lab_pin.sym} 900 1410 0 1 {name=l134 lab=VSS}
T {estimated wire load} 960 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1380 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 1300 1410 0 1 {name=l136 lab=VSS}
T {estimated wire load} 1360 1420 0 0 0.2 0.2 {}
T {Folded-cascode charge preamplifier with weak-inversion MOS discharge} -200 -100 0 0 0.3 0.3 {}
