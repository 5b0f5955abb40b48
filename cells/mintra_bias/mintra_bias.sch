v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=TEN}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=IB_CSA}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=IB_SH}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=IB_DISC}
C {devices/opin.sym} -200 120 0 0 {name=p6 lab=IB_STR}
C {devices/opin.sym} -200 140 0 0 {name=p7 lab=IB_INJ}
C {devices/opin.sym} -200 160 0 0 {name=p8 lab=IB_TB}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {reference diode, moderate inversion at 1 uA} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 480 100 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 520 130 0 1 {name=l7 lab=VR}
C {devices/lab_pin.sym} 520 100 0 1 {name=l8 lab=VSS}
T {four times MN1 sets the reference voltage across RREF} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RREF W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l9 lab=VR}
C {devices/lab_pin.sym} 900 130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l11 lab=VSS}
T {sets 1 uA at typical} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l15 lab=VDD}
T {reference mirror, long L for output resistance} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 290 0 1 {name=l16 lab=VBP}
C {devices/lab_pin.sym} 80 260 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 120 230 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 120 260 0 1 {name=l19 lab=VDD}
T {reference mirror diode} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MS1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 230 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 480 260 0 0 {name=l21 lab=ST}
C {devices/lab_pin.sym} 520 290 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 520 260 0 1 {name=l23 lab=VSS}
T {start-up pull on the PMOS gate} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MS2 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l24 lab=ST}
C {devices/lab_pin.sym} 880 260 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 920 290 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l27 lab=VSS}
T {turns the start-up off once MN1 conducts: strong against the pull-up} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=MS3 W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l28 lab=SM}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l31 lab=VDD}
T {weak start-up pull-up, two long devices in series} 1360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MS4 W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 450 0 1 {name=l32 lab=ST}
C {devices/lab_pin.sym} 80 420 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 120 390 0 1 {name=l34 lab=SM}
C {devices/lab_pin.sym} 120 420 0 1 {name=l35 lab=VDD}
T {weak start-up pull-up} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MO1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 450 0 1 {name=l36 lab=IB_CSA}
C {devices/lab_pin.sym} 480 420 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 520 390 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 520 420 0 1 {name=l39 lab=VDD}
T {1 uA output} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MO2 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l40 lab=IB_SH}
C {devices/lab_pin.sym} 880 420 0 0 {name=l41 lab=VBP}
C {devices/lab_pin.sym} 920 390 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 920 420 0 1 {name=l43 lab=VDD}
T {1 uA output} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MO3 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l44 lab=IB_DISC}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l47 lab=VDD}
T {1 uA output} 1360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MO4 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 610 0 1 {name=l48 lab=IB_STR}
C {devices/lab_pin.sym} 80 580 0 0 {name=l49 lab=VBP}
C {devices/lab_pin.sym} 120 550 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 120 580 0 1 {name=l51 lab=VDD}
T {1 uA output} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 580 0 0 {name=MO5 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 610 0 1 {name=l52 lab=IB_INJ}
C {devices/lab_pin.sym} 480 580 0 0 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 520 550 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 520 580 0 1 {name=l55 lab=VDD}
T {1 uA output, always on: the injector's ramp rests at its diode level} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=MO6 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 610 0 1 {name=l56 lab=DTB}
C {devices/lab_pin.sym} 880 580 0 0 {name=l57 lab=VBP}
C {devices/lab_pin.sym} 920 550 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 920 580 0 1 {name=l59 lab=VDD}
T {1 uA output, test mode only} 960 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 580 0 0 {name=MG6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l60 lab=IB_TB}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l61 lab=TENB}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l62 lab=DTB}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l63 lab=VDD}
T {test-mode switch} 1360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=MK6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 770 0 1 {name=l64 lab=DTB}
C {devices/lab_pin.sym} 80 740 0 0 {name=l65 lab=TEN}
C {devices/lab_pin.sym} 120 710 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 120 740 0 1 {name=l67 lab=VDD}
T {holds the idle mirror's drain at VDD, so no node floats in normal mode} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 770 0 1 {name=l68 lab=TENB}
C {devices/lab_pin.sym} 480 740 0 0 {name=l69 lab=TEN}
C {devices/lab_pin.sym} 520 710 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 520 740 0 1 {name=l71 lab=VDD}
T {inverter, logic size} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 710 0 1 {name=l72 lab=TENB}
C {devices/lab_pin.sym} 880 740 0 0 {name=l73 lab=TEN}
C {devices/lab_pin.sym} 920 770 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 920 740 0 1 {name=l75 lab=VSS}
T {inverter, logic size} 960 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 740 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 710 0 1 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l77 lab=VSS}
T {estimated wire load} 1360 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 900 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 870 0 1 {name=l78 lab=VBN}
C {devices/lab_pin.sym} 100 930 0 1 {name=l79 lab=VSS}
T {estimated wire load} 160 940 0 0 0.2 0.2 {}
T {Beta-multiplier current reference with start-up and mirrored outputs} -200 -100 0 0 0.3 0.3 {}
