v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=CSA}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=VGF}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=REP}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=VBL}
C {devices/opin.sym} -200 140 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {unit bias diode, 1 uA} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNB1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 1 {name=l5 lab=VBD}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 520 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 lab=VSS}
T {1 uA into the PMOS bias diode} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPB0 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l9 lab=VBD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 lab=VBD}
C {devices/lab_pin.sym} 920 70 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 920 100 0 1 {name=l12 lab=VDD}
T {PMOS unit diode, 1 uA} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=MRB1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l13 lab=VBD}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l15 lab=BF1}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 lab=VBD}
T {MOS resistor, about 2 MOhm: filters bias noise before the current sources} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 260 0 0 {name=MRB2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 290 0 1 {name=l17 lab=BF1}
C {devices/lab_pin.sym} 80 260 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 120 230 0 1 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 120 260 0 1 {name=l20 lab=VBD}
T {MOS resistor, second half} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MBF W=40 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 290 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 260 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 520 230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 520 260 0 1 {name=l24 lab=VDD}
T {gate capacitor to VDD: filter corner near 3 kHz} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPR W=1 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 290 0 1 {name=l25 lab=REFI}
C {devices/lab_pin.sym} 880 260 0 0 {name=l26 lab=REP}
C {devices/lab_pin.sym} 920 230 0 1 {name=l27 lab=REP}
C {devices/lab_pin.sym} 920 260 0 1 {name=l28 lab=REP}
T {off-state pseudo-resistor: filter far below 100 Hz, no DC load} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MCR1 W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l30 lab=REFI}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l32 lab=VSS}
T {MOS filter capacitor, about 3.4 pF} 1360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MRT W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 450 0 1 {name=l33 lab=RTL}
C {devices/lab_pin.sym} 80 420 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 120 390 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 120 420 0 1 {name=l36 lab=VDD}
T {buffer tail 3 uA} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 420 0 0 {name=MR1 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 450 0 1 {name=l37 lab=RD1}
C {devices/lab_pin.sym} 480 420 0 0 {name=l38 lab=REF}
C {devices/lab_pin.sym} 520 390 0 1 {name=l39 lab=RTL}
C {devices/lab_pin.sym} 520 420 0 1 {name=l40 lab=VDD}
T {buffer pair, lvt for input levels down to 0.55 V} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 420 0 0 {name=MR2 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l41 lab=RD2}
C {devices/lab_pin.sym} 880 420 0 0 {name=l42 lab=REFI}
C {devices/lab_pin.sym} 920 390 0 1 {name=l43 lab=RTL}
C {devices/lab_pin.sym} 920 420 0 1 {name=l44 lab=VDD}
T {buffer pair} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=MR3 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l45 lab=RD1}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l46 lab=RD1}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l48 lab=VSS}
T {mirror load: long for low noise, REF reaches the output} 1360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MR4 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 550 0 1 {name=l49 lab=RD2}
C {devices/lab_pin.sym} 80 580 0 0 {name=l50 lab=RD1}
C {devices/lab_pin.sym} 120 610 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 580 0 1 {name=l52 lab=VSS}
T {mirror load} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=MR5 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 550 0 1 {name=l53 lab=REF}
C {devices/lab_pin.sym} 480 580 0 0 {name=l54 lab=RD2}
C {devices/lab_pin.sym} 520 610 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 580 0 1 {name=l56 lab=VSS}
T {output sink, carries the Rd and Rg signal currents} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=MR6 W=12 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 610 0 1 {name=l57 lab=REF}
C {devices/lab_pin.sym} 880 580 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 920 550 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 920 580 0 1 {name=l60 lab=VDD}
T {output source 6 uA} 960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 580 0 0 {name=CRC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l61 lab=RD2}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l62 lab=REF}
T {Miller compensation, 0.3 pF} 1360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 740 0 0 {name=RCD W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 710 0 1 {name=l63 lab=CSA}
C {devices/lab_pin.sym} 100 770 0 1 {name=l64 lab=CSAR}
C {devices/lab_pin.sym} 80 740 0 0 {name=l65 lab=VSS}
T {10 kOhm: slows the edge into Cd to 70 ns so REF sees a smaller current spike} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 740 0 0 {name=CD model=cap_mim_m3_1 W=58.5 L=58.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 710 0 1 {name=l66 lab=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l67 lab=CSAR}
T {Cd = 200 Cf for Rd noise of 12 e-} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MPZ W=0.6 L=10 nf=1 mult=200 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 710 0 1 {name=l68 lab=CSA}
C {devices/lab_pin.sym} 880 740 0 0 {name=l69 lab=VGF}
C {devices/lab_pin.sym} 920 770 0 1 {name=l70 lab=X}
C {devices/lab_pin.sym} 920 740 0 1 {name=l71 lab=VSS}
T {pole-zero copy: 200 copies of the discharge device} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 740 0 0 {name=RD W=0.35 L=71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l72 lab=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l73 lab=REF}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l74 lab=VSS}
T {Rd: Cd Rd = 0.52 us} 1360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MT1 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 930 0 1 {name=l75 lab=T1}
C {devices/lab_pin.sym} 80 900 0 0 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 120 870 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 120 900 0 1 {name=l78 lab=VDD}
T {tail 4 uA for noise and slew} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=M1A W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 930 0 1 {name=l79 lab=D1A}
C {devices/lab_pin.sym} 480 900 0 0 {name=l80 lab=FB}
C {devices/lab_pin.sym} 520 870 0 1 {name=l81 lab=T1}
C {devices/lab_pin.sym} 520 900 0 1 {name=l82 lab=VDD}
T {input pair: its 1/f noise sees the full gain of 26} 560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=M1B W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 930 0 1 {name=l83 lab=D1B}
C {devices/lab_pin.sym} 880 900 0 0 {name=l84 lab=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l85 lab=T1}
C {devices/lab_pin.sym} 920 900 0 1 {name=l86 lab=VDD}
T {input pair} 960 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M1C W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l87 lab=D1A}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l88 lab=D1A}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l90 lab=VSS}
T {mirror load: low gm and large area for low input-referred noise} 1360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=M1D W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l91 lab=D1B}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l92 lab=D1A}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l94 lab=VSS}
T {mirror load} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=M1E W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l95 lab=V1}
C {devices/lab_pin.sym} 480 1060 0 0 {name=l96 lab=D1B}
C {devices/lab_pin.sym} 520 1090 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l98 lab=VSS}
T {second stage} 560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1060 0 0 {name=M1F W=16 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l99 lab=V1}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l102 lab=VDD}
T {second-stage source 8 uA: slew into Cf1, Rf1 and the Sallen-Key} 960 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1060 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l103 lab=D1B}
C {devices/lab_pin.sym} 1300 1090 0 1 {name=l104 lab=V1}
T {Miller compensation, 0.3 pF} 1360 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1220 0 0 {name=RF1 W=0.35 L=995 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1190 0 1 {name=l105 lab=V1}
C {devices/lab_pin.sym} 100 1250 0 1 {name=l106 lab=FB}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l107 lab=VSS}
T {Rf1 1 MOhm: keeps the gain-leg current into REF near 1 uA} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1220 0 0 {name=CF1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1190 0 1 {name=l108 lab=FB}
C {devices/lab_pin.sym} 500 1250 0 1 {name=l109 lab=V1}
T {Cf1 0.52 pF: Rf1 Cf1 = 0.52 us} 560 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1220 0 0 {name=RG1 W=0.35 L=71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1190 0 1 {name=l110 lab=FB}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l111 lab=REF}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l112 lab=VSS}
T {Rg1 71 kOhm: gain 15 keeps 500 mV at high MIM with the channel loads} 960 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1220 0 0 {name=MHB1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l113 lab=HB1}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l114 lab=VBP}
C {devices/lab_pin.sym} 1320 1190 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1320 1220 0 1 {name=l116 lab=VDD}
T {1 uA into the holder divider} 1360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1380 0 0 {name=MHB2 W=40 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l117 lab=HB1}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l118 lab=HB1}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l120 lab=VSS}
T {weak-inversion divider diode} 160 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1380 0 0 {name=MHB3 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l121 lab=HB3}
C {devices/lab_pin.sym} 480 1380 0 0 {name=l122 lab=HB1}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l124 lab=VSS}
T {1/100: 100 nA} 560 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1380 0 0 {name=MHB4 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l125 lab=HB3}
C {devices/lab_pin.sym} 880 1380 0 0 {name=l126 lab=HB3}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 920 1380 0 1 {name=l128 lab=VDD}
T {weak-inversion divider diode} 960 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1380 0 0 {name=MHB5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l129 lab=HT}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l130 lab=HB3}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1320 1380 0 1 {name=l132 lab=VDD}
T {0.4 nA tail limits the baseline step per pulse} 1360 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1540 0 0 {name=RHF W=0.35 L=995 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1510 0 1 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l134 lab=OUTF}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l135 lab=VSS}
T {1 MOhm: keeps the holder pair's 7 pF gate off the shaper output} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1540 0 0 {name=MH1 W=40 L=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l136 lab=HD1}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l137 lab=VBL}
C {devices/lab_pin.sym} 520 1510 0 1 {name=l138 lab=HT}
C {devices/lab_pin.sym} 520 1540 0 1 {name=l139 lab=VDD}
T {holder pair: its offset sets the baseline, 800 um2 for about 0.3 mV} 560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1540 0 0 {name=MH2 W=40 L=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l140 lab=VINT}
C {devices/lab_pin.sym} 880 1540 0 0 {name=l141 lab=OUTF}
C {devices/lab_pin.sym} 920 1510 0 1 {name=l142 lab=HT}
C {devices/lab_pin.sym} 920 1540 0 1 {name=l143 lab=VDD}
T {holder pair} 960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1540 0 0 {name=MH3 W=40 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1510 0 1 {name=l144 lab=HD1}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l145 lab=HD1}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1320 1540 0 1 {name=l147 lab=VSS}
T {holder mirror: its offset refers to the input one to one in weak inversion} 1360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=MH4 W=40 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l148 lab=VINT}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l149 lab=HD1}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l151 lab=VSS}
T {holder mirror} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1700 0 0 {name=MCH1 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l153 lab=VINT}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l155 lab=VSS}
T {integrating capacitor, MOS} 560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MCH2 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l157 lab=VINT}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l159 lab=VSS}
T {integrating capacitor, MOS} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1700 0 0 {name=RS W=0.35 L=1493 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l161 lab=HS}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l162 lab=VSS}
T {degeneration 1.5 MOhm: low noise and low loop gain} 1360 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MHS W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l163 lab=FB}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l164 lab=VINT}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l165 lab=HS}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l166 lab=VDD}
T {level-shift current into FB; high Vt keeps VINT inside the holder range} 160 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1860 0 0 {name=RS1 W=0.35 L=667 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l167 lab=V1}
C {devices/lab_pin.sym} 500 1890 0 1 {name=l168 lab=SKA}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l169 lab=VSS}
T {670 kOhm} 560 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1860 0 0 {name=RS2 W=0.35 L=667 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l170 lab=SKA}
C {devices/lab_pin.sym} 900 1890 0 1 {name=l171 lab=SKP}
C {devices/lab_pin.sym} 880 1860 0 0 {name=l172 lab=VSS}
T {670 kOhm} 960 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1860 0 0 {name=CS1 model=cap_mim_m3_1 W=16.2 L=16.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l173 lab=SKA}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l174 lab=OUT}
T {0.536 pF: Q = 0.5 at gain 2} 1360 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2020 0 0 {name=CS2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1990 0 1 {name=l175 lab=SKP}
C {devices/lab_pin.sym} 100 2050 0 1 {name=l176 lab=VSS}
T {1 pF} 160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2020 0 0 {name=MT2 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2050 0 1 {name=l177 lab=T2}
C {devices/lab_pin.sym} 480 2020 0 0 {name=l178 lab=VBP}
C {devices/lab_pin.sym} 520 1990 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 520 2020 0 1 {name=l180 lab=VDD}
T {tail 3 uA} 560 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2020 0 0 {name=M2A W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l181 lab=D2A}
C {devices/lab_pin.sym} 880 2020 0 0 {name=l182 lab=FB2}
C {devices/lab_pin.sym} 920 1990 0 1 {name=l183 lab=T2}
C {devices/lab_pin.sym} 920 2020 0 1 {name=l184 lab=VDD}
T {input pair} 960 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2020 0 0 {name=M2B W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2050 0 1 {name=l185 lab=D2B}
C {devices/lab_pin.sym} 1280 2020 0 0 {name=l186 lab=SKP}
C {devices/lab_pin.sym} 1320 1990 0 1 {name=l187 lab=T2}
C {devices/lab_pin.sym} 1320 2020 0 1 {name=l188 lab=VDD}
T {input pair} 1360 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=M2C W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l189 lab=D2A}
C {devices/lab_pin.sym} 80 2180 0 0 {name=l190 lab=D2A}
C {devices/lab_pin.sym} 120 2210 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 120 2180 0 1 {name=l192 lab=VSS}
T {mirror load} 160 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2180 0 0 {name=M2D W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2150 0 1 {name=l193 lab=D2B}
C {devices/lab_pin.sym} 480 2180 0 0 {name=l194 lab=D2A}
C {devices/lab_pin.sym} 520 2210 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 520 2180 0 1 {name=l196 lab=VSS}
T {mirror load} 560 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2180 0 0 {name=M2E W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l197 lab=OUT}
C {devices/lab_pin.sym} 880 2180 0 0 {name=l198 lab=D2B}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 920 2180 0 1 {name=l200 lab=VSS}
T {second stage} 960 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2180 0 0 {name=M2F W=12 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2210 0 1 {name=l201 lab=OUT}
C {devices/lab_pin.sym} 1280 2180 0 0 {name=l202 lab=VBP}
C {devices/lab_pin.sym} 1320 2150 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1320 2180 0 1 {name=l204 lab=VDD}
T {output source 6 uA: drives the discriminator, stretcher and mux} 1360 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2340 0 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 2310 0 1 {name=l205 lab=D2B}
C {devices/lab_pin.sym} 100 2370 0 1 {name=l206 lab=OUT}
T {Miller compensation 1.5 pF: closed-loop bandwidth 2 MHz limits the gain resistors' noise} 160 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2340 0 0 {name=RF2 W=0.35 L=995 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 2310 0 1 {name=l207 lab=OUT}
C {devices/lab_pin.sym} 500 2370 0 1 {name=l208 lab=FB2}
C {devices/lab_pin.sym} 480 2340 0 0 {name=l209 lab=VSS}
T {gain 2} 560 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2340 0 0 {name=RG2 W=0.35 L=995 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l210 lab=FB2}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l211 lab=REF}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l212 lab=VSS}
T {returns to REF, so V1 rests halfway between REF and VBL} 960 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 2340 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l213 lab=X}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l214 lab=VSS}
T {estimated wire load} 1360 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2500 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 2470 0 1 {name=l215 lab=FB}
C {devices/lab_pin.sym} 100 2530 0 1 {name=l216 lab=VSS}
T {estimated wire load} 160 2540 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2500 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 2470 0 1 {name=l217 lab=OUT}
C {devices/lab_pin.sym} 500 2530 0 1 {name=l218 lab=VSS}
T {estimated wire load} 560 2540 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2500 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l219 lab=REF}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l220 lab=VSS}
T {estimated wire load} 960 2540 0 0 0.2 0.2 {}
T {CR-RC shaper with pole-zero MOS, Sallen-Key low-pass and baseline holder} -200 -100 0 0 0.3 0.3 {}
T {reference: replica level, filtered and buffered} -200 -130 0 0 0.3 0.3 {}
T {CR stage} -200 -160 0 0 0.3 0.3 {}
T {first amplifier, gain 11 with the first low-pass pole} -200 -190 0 0 0.3 0.3 {}
T {baseline holder: slow OTA, integrating capacitor, degenerated current into FB} -200 -220 0 0 0.3 0.3 {}
T {Sallen-Key low-pass, gain 2, two equal poles} -200 -250 0 0 0.3 0.3 {}
