v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode charge preamplifier with weak-inversion MOS discharge} -300 -620 0 0 0.5 0.5 {}
T {Input device on its own supply VDDPA at left, fold sinks and cascodes in the middle, output at right; Cf and the discharge above} -300 -560 0 0 0.25 0.25 {}
T {Bias below: every gate line of the fold, the load and the cascodes is a MOS-resistor RC filter} -300 420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p2 lab=VDDPA}
C {devices/ipin.sym} -300 -210 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -300 -150 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -300 -120 0 0 {name=p6 lab=REP}
C {devices/opin.sym} -300 -90 0 0 {name=p7 lab=VGF}
C {devices/lab_pin.sym} 60 80 0 0 {name=l1 lab=IN}
N 60 80 180 80 {lab=IN}
N 100 80 100 -400 {lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M1 W=60 L=0.35 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input: 60 x 0.35 um, 40 uA in moderate inversion;} 240 -40 0 0 0.2 0.2 {}
T {99 fF gate, 2/3 of the detector, for 1/f and white} 240 -20 0 0 0.2 0.2 {}
T {source and well on VDDPA} 240 0 0 0 0.2 0.2 {}
N 220 80 220 50 {lab=VDDPA}
N 220 50 220 20 {lab=VDDPA}
C {devices/lab_pin.sym} 220 20 0 1 {name=l2 lab=VDDPA}
N 220 110 220 150 {lab=FOLD}
N 220 150 620 150 {lab=FOLD}
C {devices/lab_wire.sym} 300 150 0 0 {name=w1 lab=FOLD}
N 140 80 140 120 {lab=IN}
C {devices/capa.sym} 140 150 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire load} 150 185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 180 0 0 {name=l3 lab=VSS}
N 450 150 450 160 {lab=FOLD}
C {devices/capa.sym} 450 190 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 460 225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 450 220 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MP1 W=16 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load 8 uA, 8 units: less noise than 12,} 660 -220 0 0 0.2 0.2 {}
T {still 2x the peak current into Cd} 660 -200 0 0 0.2 0.2 {}
N 620 -160 620 -190 {lab=VDD}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l6 lab=PGATE}
N 620 -130 620 -70 {lab=PC}
C {devices/lab_wire.sym} 620 -100 0 0 {name=w2 lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MP2 W=60 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode, wide: small VSG keeps MP1} 660 -80 0 0 0.2 0.2 {}
T {in saturation at ss 1.62 V} 660 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l8 lab=VBPCF}
N 620 -10 620 50 {lab=OUT}
N 620 20 1000 20 {lab=OUT}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l9 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MC W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold cascode, L = 1 for output resistance} 660 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 80 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 80 0 0 {name=l11 lab=VCN}
N 620 110 620 210 {lab=FOLD}
N 620 180 760 180 {lab=FOLD}
N 760 180 760 210 {lab=FOLD}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 1 {name=MN1 W=40 L=16 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 0 {name=MN5 W=8 L=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold sinks, 40 + 8 units of 1 x 16 um: Vov near 0.35 V,} 560 300 0 0 0.2 0.2 {}
T {as low a gm as the fold node's headroom allows} 560 320 0 0 0.2 0.2 {}
N 620 240 620 270 {lab=VSS}
N 760 240 760 270 {lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 760 270 0 1 {name=l13 lab=VSS}
N 660 240 720 240 {lab=NGATE}
C {devices/lab_pin.sym} 690 240 0 0 {name=l14 lab=NGATE}
N 900 20 900 -400 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 3 0 {name=CF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {Cf: one 4 um MIM unit, 34 fF} 420 -350 0 0 0.2 0.2 {}
N 100 -300 470 -300 {lab=IN}
N 530 -300 900 -300 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 1 0 {name=MF W=0.6 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {discharge: weak inversion, source on the virtual ground,} 400 -500 0 0 0.2 0.2 {}
T {Isat near 5 pA set by the replica below} 400 -480 0 0 0.2 0.2 {}
N 100 -400 470 -400 {lab=IN}
N 530 -400 900 -400 {lab=OUT}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l15 lab=VGF}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l16 lab=VSS}
N 960 20 960 40 {lab=OUT}
C {devices/capa.sym} 960 70 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 975 95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 100 0 0 {name=l17 lab=VSS}
N 1000 20 1080 20 {lab=OUT}
N 1080 20 1080 40 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 70 0 0 {name=CO model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l100 lab=VSS}
T {Co 1 pF: 78 deg at ss_cold} 1140 60 0 0 0.2 0.2 {}
T {without the detector} 1140 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 460 0 0 {name=l18 lab=IB}
N 60 460 60 490 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 80 520 0 1 {name=MB0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit bias diode, 1 uA} -60 580 0 0 0.2 0.2 {}
N 60 520 60 550 {lab=VSS}
C {devices/lab_pin.sym} 60 550 0 0 {name=l19 lab=VSS}
N 100 520 130 520 {lab=IB}
N 130 520 130 475 {lab=IB}
N 130 475 60 475 {lab=IB}
N 130 500 170 500 {lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 1 0 {name=MRN1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 480 1 0 {name=MRN2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 1 0 {name=MRN3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 1 0 {name=MRN4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 1 0 {name=MRN5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {five MOS resistors, about 10 MOhm: with 12 pF a 1.3 kHz corner,} 180 530 0 0 0.2 0.2 {}
T {so the reference's noise, 48 times mirrored into the fold, stays out of the band} 180 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 460 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 300 460 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 400 460 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 500 460 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 600 460 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 200 500 0 1 {name=l25 lab=IB}
C {devices/lab_pin.sym} 300 500 0 1 {name=l26 lab=IB}
C {devices/lab_pin.sym} 400 500 0 1 {name=l27 lab=IB}
C {devices/lab_pin.sym} 500 500 0 1 {name=l28 lab=IB}
C {devices/lab_pin.sym} 600 500 0 1 {name=l29 lab=IB}
N 230 500 270 500 {lab=MRNF1}
N 330 500 370 500 {lab=MRNF2}
N 430 500 470 500 {lab=MRNF3}
N 530 500 570 500 {lab=MRNF4}
C {devices/lab_wire.sym} 250 500 0 0 {name=w3 lab=MRNF1}
C {devices/lab_wire.sym} 350 500 0 0 {name=w4 lab=MRNF2}
C {devices/lab_wire.sym} 450 500 0 0 {name=w5 lab=MRNF3}
C {devices/lab_wire.sym} 550 500 0 0 {name=w6 lab=MRNF4}
N 630 500 720 500 {lab=NGATE}
C {devices/lab_pin.sym} 680 500 0 0 {name=l30 lab=NGATE}
C {sky130_fd_pr/nfet_01v8.sym} 740 500 0 0 {name=MNF W=80 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {12 pF gate capacitor} 780 540 0 0 0.2 0.2 {}
N 760 470 760 500 {lab=VSS}
N 760 500 760 530 {lab=VSS}
C {devices/lab_pin.sym} 760 530 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 640 0 0 {name=MP0 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load bias diode, one unit} -100 620 0 0 0.2 0.2 {}
N 80 640 80 610 {lab=VDD}
C {devices/lab_pin.sym} 80 610 0 1 {name=l32 lab=VDD}
N 80 670 80 730 {lab=VBP}
N 40 640 40 700 {lab=VBP}
N 40 700 80 700 {lab=VBP}
C {devices/lab_wire.sym} 80 715 0 0 {name=w7 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 60 760 0 0 {name=MN2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA} -20 780 0 0 0.2 0.2 {}
N 80 760 80 790 {lab=VSS}
C {devices/lab_pin.sym} 80 790 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 40 760 0 0 {name=l34 lab=NGATE}
N 80 700 170 700 {lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 680 1 0 {name=MRP1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 680 1 0 {name=MRP2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 680 1 0 {name=MRP3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 680 1 0 {name=MRP4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 680 1 0 {name=MRP5 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the same filter for the load's gate, to VDD} 180 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 660 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 300 660 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 400 660 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 500 660 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 600 660 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 200 700 0 1 {name=l40 lab=VBP}
C {devices/lab_pin.sym} 300 700 0 1 {name=l41 lab=VBP}
C {devices/lab_pin.sym} 400 700 0 1 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 500 700 0 1 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 600 700 0 1 {name=l44 lab=VBP}
N 230 700 270 700 {lab=MRPF1}
N 330 700 370 700 {lab=MRPF2}
N 430 700 470 700 {lab=MRPF3}
N 530 700 570 700 {lab=MRPF4}
C {devices/lab_wire.sym} 250 700 0 0 {name=w8 lab=MRPF1}
C {devices/lab_wire.sym} 350 700 0 0 {name=w9 lab=MRPF2}
C {devices/lab_wire.sym} 450 700 0 0 {name=w10 lab=MRPF3}
C {devices/lab_wire.sym} 550 700 0 0 {name=w11 lab=MRPF4}
N 630 700 720 700 {lab=PGATE}
C {devices/lab_pin.sym} 680 700 0 0 {name=l45 lab=PGATE}
C {sky130_fd_pr/pfet_01v8.sym} 740 700 0 0 {name=MPF W=80 L=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate capacitor to VDD} 780 740 0 0 0.2 0.2 {}
N 760 670 760 700 {lab=VDD}
N 760 700 760 730 {lab=VDD}
C {devices/lab_pin.sym} 760 670 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 840 0 0 {name=MPC0 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {narrow and long: VBPC low enough} -150 810 0 0 0.2 0.2 {}
T {for 0.2 V across MP1} -150 830 0 0 0.2 0.2 {}
N 80 840 80 810 {lab=VDD}
C {devices/lab_pin.sym} 80 810 0 1 {name=l47 lab=VDD}
N 80 870 80 930 {lab=VBPC}
N 40 840 40 900 {lab=VBPC}
N 40 900 80 900 {lab=VBPC}
C {devices/lab_wire.sym} 80 915 0 0 {name=w12 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 60 960 0 0 {name=MN3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA} -20 980 0 0 0.2 0.2 {}
N 80 960 80 990 {lab=VSS}
C {devices/lab_pin.sym} 80 990 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 40 960 0 0 {name=l49 lab=NGATE}
N 80 900 170 900 {lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 880 1 0 {name=MRQ1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 880 1 0 {name=MRQ2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 880 1 0 {name=MRQ3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS resistors, wells on VDD: the cascode gate's noise} 180 930 0 0 0.2 0.2 {}
T {moved MP1's current through its drain resistance} 180 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 860 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 300 860 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 400 860 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 200 900 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 300 900 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 400 900 0 1 {name=l55 lab=VDD}
N 230 900 270 900 {lab=MRQF1}
N 330 900 370 900 {lab=MRQF2}
C {devices/lab_wire.sym} 250 900 0 0 {name=w13 lab=MRQF1}
C {devices/lab_wire.sym} 350 900 0 0 {name=w14 lab=MRQF2}
N 430 900 520 900 {lab=VBPCF}
C {devices/lab_pin.sym} 480 900 0 0 {name=l56 lab=VBPCF}
C {sky130_fd_pr/pfet_01v8.sym} 540 900 0 0 {name=MQF W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 pF to VDD} 580 940 0 0 0.2 0.2 {}
N 560 870 560 900 {lab=VDD}
N 560 900 560 930 {lab=VDD}
C {devices/lab_pin.sym} 560 870 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 1040 0 0 {name=MP3 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA into the cascode bias} -170 1020 0 0 0.2 0.2 {}
N 80 1040 80 1010 {lab=VDD}
C {devices/lab_pin.sym} 80 1010 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 40 1040 0 0 {name=l59 lab=VBP}
N 80 1070 80 1130 {lab=VCND}
C {devices/lab_wire.sym} 80 1085 0 0 {name=w15 lab=VCND}
C {sky130_fd_pr/nfet_01v8.sym} 60 1160 0 0 {name=MCN0 W=0.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode near 1.1 V puts FOLD near 0.4 V} -150 1210 0 0 0.2 0.2 {}
N 80 1160 80 1190 {lab=VSS}
C {devices/lab_pin.sym} 80 1190 0 1 {name=l60 lab=VSS}
N 40 1160 40 1100 {lab=VCND}
N 40 1100 80 1100 {lab=VCND}
N 80 1100 170 1100 {lab=VCND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1080 1 0 {name=MRC1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 1 0 {name=MRC2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1080 1 0 {name=MRC3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS resistors: the fold cascode's gate noise reaches FOLD} 180 1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1060 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 400 1060 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 200 1100 0 1 {name=l64 lab=VCND}
C {devices/lab_pin.sym} 300 1100 0 1 {name=l65 lab=VCND}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l66 lab=VCND}
N 230 1100 270 1100 {lab=MRCF1}
N 330 1100 370 1100 {lab=MRCF2}
C {devices/lab_wire.sym} 250 1100 0 0 {name=w16 lab=MRCF1}
C {devices/lab_wire.sym} 350 1100 0 0 {name=w17 lab=MRCF2}
N 430 1100 520 1100 {lab=VCN}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l67 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 540 1100 0 0 {name=MCC W=40 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6 pF gate capacitor} 580 1140 0 0 0.2 0.2 {}
N 560 1070 560 1100 {lab=VSS}
N 560 1100 560 1130 {lab=VSS}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MREP W=2.7 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of M1 on VDDPA: 2.7 um at 2 uA puts REP} 1000 440 0 0 0.2 0.2 {}
T {about 3 mV above IN, where the shaper's FB0 lands} 1000 460 0 0 0.2 0.2 {}
N 980 480 980 450 {lab=VDDPA}
C {devices/lab_pin.sym} 980 450 0 1 {name=l69 lab=VDDPA}
N 980 510 980 570 {lab=REP}
N 940 480 940 540 {lab=REP}
N 940 540 980 540 {lab=REP}
N 980 540 1060 540 {lab=REP}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l70 lab=REP}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN4 W=2 L=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 uA replica current} 880 650 0 0 0.2 0.2 {}
N 980 600 980 630 {lab=VSS}
C {devices/lab_pin.sym} 980 630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 940 600 0 0 {name=l72 lab=NGATE}
N 1060 540 1060 660 {lab=REP}
N 1060 660 1180 660 {lab=REP}
N 1180 660 1180 630 {lab=REP}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=MRF W=0.6 L=10 nf=1 mult=200 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {discharge replica: 200 copies of MF at 0.9 nA} 1200 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MPG3 W=3 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.9 nA into the replica: Isat near 5 pA} 1200 420 0 0 0.2 0.2 {}
N 1180 480 1180 450 {lab=VDD}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l75 lab=VGC}
N 1180 510 1180 570 {lab=VGF}
N 1140 600 1140 540 {lab=VGF}
N 1140 540 1180 540 {lab=VGF}
N 1180 540 1260 540 {lab=VGF}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l76 lab=VGF}
T {Discharge gate: 1 uA divided by 100 and by 10 in weak inversion, then 0.9 nA into the replica} 880 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 840 0 1 {name=MPG0 W=40 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {divider diode, weak inversion} 840 790 0 0 0.2 0.2 {}
N 980 810 980 780 {lab=VDD}
C {devices/lab_pin.sym} 980 780 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 980 840 0 0 {name=l78 lab=VDD}
N 980 870 980 930 {lab=VGA}
N 1020 840 1040 840 {lab=VGA}
N 1030 840 1030 900 {lab=VGA}
N 1030 900 980 900 {lab=VGA}
C {devices/lab_wire.sym} 980 915 0 0 {name=w18 lab=VGA}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MN6 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA} 900 1010 0 0 0.2 0.2 {}
N 980 960 980 990 {lab=VSS}
C {devices/lab_pin.sym} 980 990 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 940 960 0 0 {name=l80 lab=NGATE}
C {sky130_fd_pr/pfet_01v8.sym} 1060 840 0 0 {name=MPG1 W=4 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/100 of MPG0: 10 nA} 1010 790 0 0 0.2 0.2 {}
N 1080 810 1080 780 {lab=VDD}
C {devices/lab_pin.sym} 1080 780 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1080 840 0 1 {name=l82 lab=VDD}
N 1080 870 1080 930 {lab=VGB}
C {devices/lab_wire.sym} 1080 915 0 0 {name=w19 lab=VGB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 1 {name=MNG0 W=40 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {divider diode} 1030 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MNG1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/10: 1 nA} 1170 1010 0 0 0.2 0.2 {}
N 1180 960 1180 990 {lab=VSS}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l85 lab=VSS}
N 1120 960 1140 960 {lab=VGB}
N 1130 960 1130 900 {lab=VGB}
N 1130 900 1080 900 {lab=VGB}
N 1180 870 1180 930 {lab=VGC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 1 {name=MPG2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 nA diode} 1240 870 0 0 0.2 0.2 {}
N 1180 810 1180 780 {lab=VDD}
C {devices/lab_pin.sym} 1180 780 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l87 lab=VDD}
N 1220 840 1240 840 {lab=VGC}
N 1240 840 1240 900 {lab=VGC}
N 1240 900 1180 900 {lab=VGC}
C {devices/lab_pin.sym} 1240 840 0 1 {name=l88 lab=VGC}
