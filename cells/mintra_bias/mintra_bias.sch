v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier current reference with start-up and mirrored outputs} -200 -200 0 0 0.4 0.4 {}
T {reference core} 0 -120 0 0 0.25 0.25 {}
T {start-up} 460 -120 0 0 0.25 0.25 {}
T {1 uA outputs; the injector's through a filtered gate; the test buffer's switched by TEN} 800 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 30 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=TEN}
C {devices/opin.sym} -200 90 0 0 {name=p3 lab=IB_CSA}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=IB_SH}
C {devices/opin.sym} -200 150 0 0 {name=p5 lab=IB_DISC}
C {devices/opin.sym} -200 180 0 0 {name=p6 lab=IB_STR}
C {devices/opin.sym} -200 210 0 0 {name=p7 lab=IB_INJ}
C {devices/opin.sym} -200 240 0 0 {name=p8 lab=IB_TB}
C {sky130_fd_pr/pfet_01v8.sym} 120 60 0 1 {name=MP1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror, long L for output resistance} -10 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror diode} 300 -10 0 0 0.2 0.2 {}
N 100 30 100 60 {lab=VDD}
N 280 30 280 60 {lab=VDD}
C {devices/lab_pin.sym} 100 30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 30 0 1 {name=l2 lab=VDD}
N 140 60 240 60 {lab=VBP}
N 200 60 200 120 {lab=VBP}
N 200 120 280 120 {lab=VBP}
N 280 90 280 190 {lab=VBP}
C {devices/lab_pin.sym} 280 160 0 1 {name=l3 lab=VBP}
N 100 90 100 190 {lab=VBN}
C {devices/lab_wire.sym} 100 110 0 0 {name=w1 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 120 220 0 1 {name=MN1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode, moderate inversion at 1 uA} -70 280 0 0 0.2 0.2 {}
N 100 220 100 250 {lab=VSS}
C {devices/lab_pin.sym} 100 250 0 0 {name=l4 lab=VSS}
N 140 220 240 220 {lab=VBN}
N 180 220 180 150 {lab=VBN}
N 180 150 100 150 {lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MN2 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four times MN1: sets the voltage across Rref} 300 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 220 0 1 {name=l5 lab=VSS}
N 280 250 280 300 {lab=VR}
C {devices/lab_wire.sym} 280 270 0 0 {name=w2 lab=VR}
C {sky130_fd_pr/res_high_po.sym} 280 330 0 0 {name=RREF W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
T {Rref: 1 uA at typical} 300 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 330 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 280 360 0 0 {name=l7 lab=VSS}
N 100 120 40 120 {lab=VBN}
C {devices/capa.sym} 40 150 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 40 180 0 0 {name=l8 lab=VSS}
T {wire load} -30 190 0 0 0.2 0.2 {}
N 280 140 360 140 {lab=VBP}
C {devices/capa.sym} 360 170 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 200 0 0 {name=l9 lab=VSS}
T {wire load} 380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=MS3 W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MS4 W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, two long devices in series} 540 110 0 0 0.2 0.2 {}
N 520 30 520 60 {lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 480 60 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 480 160 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 520 160 0 1 {name=l13 lab=VDD}
N 520 90 520 130 {lab=SM}
C {devices/lab_wire.sym} 520 110 0 0 {name=w3 lab=SM}
N 520 190 520 230 {lab=ST}
C {devices/lab_wire.sym} 520 210 0 0 {name=w4 lab=ST}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MS2 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {turns the start-up off once MN1 conducts:} 440 320 0 0 0.2 0.2 {}
T {strong against the pull-up} 440 340 0 0 0.2 0.2 {}
N 520 260 520 290 {lab=VSS}
C {devices/lab_pin.sym} 520 290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 480 260 0 0 {name=l15 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MS1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up pull on the PMOS gate} 600 200 0 0 0.2 0.2 {}
N 660 260 660 290 {lab=VSS}
C {devices/lab_pin.sym} 660 290 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 660 230 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 620 260 0 0 {name=l18 lab=ST}
C {sky130_fd_pr/pfet_01v8.sym} 820 60 0 0 {name=MO1 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 920 60 0 0 {name=MO2 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1020 60 0 0 {name=MO3 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1120 60 0 0 {name=MO4 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA outputs: preamplifier, shaper, discriminator, stretcher} 800 140 0 0 0.2 0.2 {}
N 840 30 840 60 {lab=VDD}
N 940 30 940 60 {lab=VDD}
N 1040 30 1040 60 {lab=VDD}
N 1140 30 1140 60 {lab=VDD}
N 840 30 1140 30 {lab=VDD}
C {devices/lab_pin.sym} 840 30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 800 60 0 0 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 900 60 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l23 lab=VBP}
N 840 90 840 110 {lab=IB_CSA}
N 940 90 940 110 {lab=IB_SH}
N 1040 90 1040 110 {lab=IB_DISC}
N 1140 90 1140 110 {lab=IB_STR}
C {devices/lab_pin.sym} 840 110 0 0 {name=l24 lab=IB_CSA}
C {devices/lab_pin.sym} 940 110 0 0 {name=l25 lab=IB_SH}
C {devices/lab_pin.sym} 1040 110 0 0 {name=l26 lab=IB_DISC}
C {devices/lab_pin.sym} 1140 110 0 0 {name=l27 lab=IB_STR}
N 720 260 820 260 {lab=VBPL}
N 720 260 720 450 {lab=VBPL}
C {devices/lab_wire.sym} 720 350 0 0 {name=w10 lab=VBPL}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 780 340 780 370 {lab=VDD}
C {devices/lab_pin.sym} 780 340 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 780 400 0 1 {name=l52 lab=VDD}
N 740 400 740 450 {lab=VBPL}
N 720 450 740 450 {lab=VBPL}
N 740 450 780 450 {lab=VBPL}
N 780 430 780 450 {lab=VBPL}
N 780 450 780 470 {lab=VBPL}
C {sky130_fd_pr/nfet_01v8.sym} 760 500 0 0 {name=MN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 500 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 780 500 0 1 {name=l54 lab=VSS}
N 780 530 780 560 {lab=VSS}
C {devices/lab_pin.sym} 780 560 0 1 {name=l55 lab=VSS}
T {own 1 uA diode, a copy of the reference's:} 820 460 0 0 0.2 0.2 {}
T {charging the filter never loads VBP} 820 480 0 0 0.2 0.2 {}
T {copy of MN1} 850 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 240 1 0 {name=MRI1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 240 1 0 {name=MRI2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 240 1 0 {name=MRI3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 240 1 0 {name=MRI4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS resistors with 4.8 pF: the reference's noise would reach IN} 800 300 0 0 0.2 0.2 {}
T {through the ramp node and Cinj} 800 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 850 220 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 950 220 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1050 220 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1150 220 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 850 260 0 1 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 950 260 0 1 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 1050 260 0 1 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 1150 260 0 1 {name=l36 lab=VBP}
N 880 260 920 260 {lab=BPF1}
N 980 260 1020 260 {lab=BPF2}
N 1080 260 1120 260 {lab=BPF3}
C {devices/lab_wire.sym} 900 260 0 0 {name=w5 lab=BPF1}
C {devices/lab_wire.sym} 1000 260 0 0 {name=w6 lab=BPF2}
C {devices/lab_wire.sym} 1100 260 0 0 {name=w7 lab=BPF3}
N 1180 260 1260 260 {lab=VBPF}
N 1220 60 1200 60 {lab=VBPF}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 0 0 {name=MO5 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA output, always on: the injector's ramp rests} 1180 -60 0 0 0.2 0.2 {}
T {at its diode level} 1180 -40 0 0 0.2 0.2 {}
N 1240 30 1240 60 {lab=VDD}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l37 lab=VDD}
N 1240 90 1240 110 {lab=IB_INJ}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l38 lab=IB_INJ}
N 1200 60 1200 200 {lab=VBPF}
N 1200 200 1260 200 {lab=VBPF}
N 1260 200 1260 260 {lab=VBPF}
C {devices/lab_wire.sym} 1200 150 0 0 {name=w8 lab=VBPF}
N 1260 260 1300 260 {lab=VBPF}
C {sky130_fd_pr/pfet_01v8.sym} 1320 260 0 0 {name=MIF W=40 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4.8 pF to VDD} 1350 300 0 0 0.2 0.2 {}
N 1340 230 1340 260 {lab=VDD}
N 1340 260 1340 290 {lab=VDD}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 60 0 0 {name=MO6 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA, test mode only} 1460 20 0 0 0.2 0.2 {}
N 1440 30 1440 60 {lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l41 lab=VBP}
N 1440 90 1440 150 {lab=DTB}
N 1440 150 1540 150 {lab=DTB}
C {devices/lab_wire.sym} 1490 150 0 0 {name=w9 lab=DTB}
C {sky130_fd_pr/pfet_01v8.sym} 1420 180 0 0 {name=MG6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {test-mode switch} 1460 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l43 lab=TENB}
N 1440 210 1440 240 {lab=IB_TB}
C {devices/lab_pin.sym} 1440 240 0 0 {name=l44 lab=IB_TB}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 1 {name=MK6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds the idle mirror's drain at VDD,} 1600 60 0 0 0.2 0.2 {}
T {so no node floats in normal mode} 1600 80 0 0 0.2 0.2 {}
N 1540 90 1540 120 {lab=VDD}
C {devices/lab_pin.sym} 1540 90 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l46 lab=TEN}
C {sky130_fd_pr/pfet_01v8.sym} 1720 200 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {inverter, logic size} 1760 250 0 0 0.2 0.2 {}
N 1740 170 1740 200 {lab=VDD}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l47 lab=VDD}
N 1740 300 1740 330 {lab=VSS}
C {devices/lab_pin.sym} 1740 330 0 1 {name=l48 lab=VSS}
N 1700 200 1700 300 {lab=TEN}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l49 lab=TEN}
N 1740 230 1740 270 {lab=TENB}
N 1740 250 1800 250 {lab=TENB}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l50 lab=TENB}
