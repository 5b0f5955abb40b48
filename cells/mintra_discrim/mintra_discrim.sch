v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mintra_discrim: hysteretic discriminator} -100 -300 0 0 0.6 0.6 {}
T {Fires at INN. While firing, MH sinks about 55 nA from X, which moves the release level 2 mV lower.} -100 -220 0 0 0.3 0.3 {}
T {Input load below 1 pF at the 0.25 V baseline, most of it gate area kept for offset.} -100 -180 0 0 0.3 0.3 {}
T {Bias} -100 -80 0 0 0.4 0.4 {}
T {Stage 1} 620 -80 0 0 0.4 0.4 {}
T {Hysteresis} 1620 -80 0 0 0.4 0.4 {}
T {Stage 1 load} 2200 -80 0 0 0.4 0.4 {}
T {Stage 2} 2800 -80 0 0 0.4 0.4 {}
T {Output inverters} 3900 -80 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 660 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} 1300 180 0 1 {name=p4 lab=INP}
C {devices/ipin.sym} 700 180 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 4960 180 0 0 {name=p6 lab=OUT}
N -100 0 180 0 {lab=VDD}
N 180 0 1000 0 {lab=VDD}
N 1000 0 3100 0 {lab=VDD}
N 3100 0 3380 0 {lab=VDD}
N 3380 0 3960 0 {lab=VDD}
N 3960 0 4400 0 {lab=VDD}
N 4400 0 4840 0 {lab=VDD}
N -100 800 40 800 {lab=VSS}
N 40 800 180 800 {lab=VSS}
N 180 800 800 800 {lab=VSS}
N 800 800 1080 800 {lab=VSS}
N 1080 800 1200 800 {lab=VSS}
N 1200 800 1700 800 {lab=VSS}
N 1700 800 2420 800 {lab=VSS}
N 2420 800 2680 800 {lab=VSS}
N 2680 800 2840 800 {lab=VSS}
N 2840 800 3240 800 {lab=VSS}
N 3240 800 3780 800 {lab=VSS}
N 3780 800 3960 800 {lab=VSS}
N 3960 800 4400 800 {lab=VSS}
N 4400 800 4840 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 720 0 1 {name=MB0 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 720 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {bias diode, 1 uA} -200 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 720 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 720 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {half of IB for PMOS bias} 310 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 1 {name=MB2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 60 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {PMOS bias diode, 0.5 uA, low Vsg for tail headroom} 260 130 0 0 0.2 0.2 {}
N -100 660 40 660 {lab=IB}
N 40 660 40 690 {lab=IB}
N 40 660 100 660 {lab=IB}
N 100 660 100 720 {lab=IB}
N 80 720 100 720 {lab=IB}
N 100 720 140 720 {lab=IB}
N 40 750 40 800 {lab=VSS}
N 180 750 180 800 {lab=VSS}
N 180 30 180 0 {lab=VDD}
N 180 90 180 120 {lab=PB}
N 180 120 180 690 {lab=PB}
N 180 120 240 120 {lab=PB}
N 240 120 240 60 {lab=PB}
N 220 60 240 60 {lab=PB}
N 240 60 960 60 {lab=PB}
C {devices/lab_wire.sym} 600 60 0 0 {name=l4 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 980 60 0 0 {name=MT W=40 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {tail 5 uA: pair gm sets delay and offset} 1130 30 0 0 0.2 0.2 {}
N 1000 30 1000 0 {lab=VDD}
N 1000 90 1000 120 {lab=TAIL}
N 800 150 800 120 {lab=TAIL}
N 800 120 1000 120 {lab=TAIL}
N 1000 120 1200 120 {lab=TAIL}
N 1200 120 1200 150 {lab=TAIL}
C {devices/lab_wire.sym} 900 120 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/capa.sym} 1000 150 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {estimated wire load} 940 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=M2 W=40 L=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to M1} 620 140 0 0 0.2 0.2 {}
N 700 180 760 180 {lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 1220 180 0 1 {name=M1 W=40 L=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {240 um2 for 0.4 mV offset, narrow W: small Miller load,
well on VDD (on TAIL it added 0.5 pF)} 1370 160 0 0 0.2 0.2 {}
N 1240 180 1300 180 {lab=INP}
N 800 210 800 240 {lab=DB}
N 800 240 800 270 {lab=DB}
N 760 240 800 240 {lab=DB}
C {devices/lab_pin.sym} 760 240 0 0 {name=l10 sig_type=std_logic lab=DB}
N 800 240 1000 240 {lab=DB}
N 1000 240 1000 300 {lab=DB}
N 1200 210 1200 240 {lab=X}
N 1200 240 1200 270 {lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 1 {name=M3A W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 1 {name=M3B W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=M4A W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 1330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 400 0 0 {name=M4B W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 1330 390 0 0 0.2 0.2 {}
N 840 300 1000 300 {lab=DB}
N 1000 300 1160 300 {lab=DB}
N 840 400 1000 400 {lab=DB}
N 1000 400 1080 400 {lab=DB}
N 1080 400 1160 400 {lab=DB}
N 1000 300 1000 400 {lab=DB}
N 800 330 800 370 {lab=DBS}
C {devices/lab_wire.sym} 800 370 0 1 {name=l15 sig_type=std_logic lab=DBS}
N 1200 330 1200 370 {lab=XS}
C {devices/lab_wire.sym} 1200 370 0 0 {name=l16 sig_type=std_logic lab=XS}
N 800 430 800 800 {lab=VSS}
N 1200 430 1200 800 {lab=VSS}
C {devices/capa.sym} 1080 430 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
T {estimated wire load} 960 480 0 0 0.2 0.2 {}
N 1080 460 1080 800 {lab=VSS}
N 1200 240 1700 240 {lab=X}
N 1700 240 2440 240 {lab=X}
N 2440 240 2840 240 {lab=X}
N 2840 240 3060 240 {lab=X}
C {devices/lab_wire.sym} 1500 240 0 0 {name=l17 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MHS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l19 sig_type=std_logic lab=FIRE}
T {switch: on only while firing} 1830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MH W=0.42 L=7.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l21 sig_type=std_logic lab=IB}
T {about 55 nA: 2 mV times pair gm} 1830 390 0 0 0.2 0.2 {}
N 1700 240 1700 270 {lab=X}
N 1700 330 1700 370 {lab=HN}
C {devices/lab_wire.sym} 1700 370 0 0 {name=l22 sig_type=std_logic lab=HN}
N 1700 430 1700 800 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 320 0 0 {name=RX1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {10 x 100 kOhm from X to DB: stage 1 gain
about 15, so X moves fast and the Miller
load on INP stays small} 2170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 400 0 0 {name=RX2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2320 394 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 480 0 0 {name=RX3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2320 474 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 560 0 0 {name=RX4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2320 554 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 640 0 0 {name=RX5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2320 634 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 640 2 0 {name=RX6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2695 634 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 560 2 0 {name=RX7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2695 554 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 480 2 0 {name=RX8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2695 474 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 400 2 0 {name=RX9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2695 394 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2660 320 2 0 {name=RX10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {segment of RX1} 2695 314 0 0 0.2 0.2 {}
N 2440 240 2440 290 {lab=X}
N 2440 350 2440 370 {lab=XR1}
C {devices/lab_wire.sym} 2440 370 0 1 {name=l23 sig_type=std_logic lab=XR1}
N 2440 430 2440 450 {lab=XR2}
C {devices/lab_wire.sym} 2440 450 0 1 {name=l24 sig_type=std_logic lab=XR2}
N 2440 510 2440 530 {lab=XR3}
C {devices/lab_wire.sym} 2440 530 0 1 {name=l25 sig_type=std_logic lab=XR3}
N 2440 590 2440 610 {lab=XR4}
C {devices/lab_wire.sym} 2440 610 0 1 {name=l26 sig_type=std_logic lab=XR4}
N 2440 670 2440 700 {lab=XR5}
N 2440 700 2660 700 {lab=XR5}
N 2660 700 2660 670 {lab=XR5}
C {devices/lab_wire.sym} 2580 700 0 0 {name=l27 sig_type=std_logic lab=XR5}
N 2660 610 2660 590 {lab=XR6}
C {devices/lab_wire.sym} 2660 610 0 0 {name=l28 sig_type=std_logic lab=XR6}
N 2660 530 2660 510 {lab=XR7}
C {devices/lab_wire.sym} 2660 530 0 0 {name=l29 sig_type=std_logic lab=XR7}
N 2660 450 2660 430 {lab=XR8}
C {devices/lab_wire.sym} 2660 450 0 0 {name=l30 sig_type=std_logic lab=XR8}
N 2660 370 2660 350 {lab=XR9}
C {devices/lab_wire.sym} 2660 370 0 0 {name=l31 sig_type=std_logic lab=XR9}
N 2660 290 2660 270 {lab=DB}
C {devices/lab_pin.sym} 2660 270 0 1 {name=l32 sig_type=std_logic lab=DB}
N 2420 320 2420 400 {lab=VSS}
N 2420 400 2420 480 {lab=VSS}
N 2420 480 2420 560 {lab=VSS}
N 2420 560 2420 640 {lab=VSS}
N 2420 640 2420 800 {lab=VSS}
N 2680 320 2680 400 {lab=VSS}
N 2680 400 2680 480 {lab=VSS}
N 2680 480 2680 560 {lab=VSS}
N 2680 560 2680 640 {lab=VSS}
N 2680 640 2680 800 {lab=VSS}
C {devices/capa.sym} 2840 270 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire load"}
T {estimated wire load} 2855 320 0 0 0.2 0.2 {}
N 2840 300 2840 800 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 100 0 1 {name=M8 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3100 100 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {mirror load, long L for matching} 2790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 100 0 0 {name=M9 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 100 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {mirror load, long L for matching} 3470 90 0 0 0.2 0.2 {}
N 3100 70 3100 0 {lab=VDD}
N 3380 70 3380 0 {lab=VDD}
N 3140 100 3240 100 {lab=PL}
N 3240 100 3340 100 {lab=PL}
N 3100 160 3240 160 {lab=PL}
N 3240 160 3240 100 {lab=PL}
N 3100 130 3100 160 {lab=PL}
N 3100 160 3100 210 {lab=PL}
C {devices/lab_wire.sym} 3180 160 0 0 {name=l35 sig_type=std_logic lab=PL}
C {sky130_fd_pr/nfet_01v8.sym} 3080 240 0 0 {name=M6 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3100 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {long L: less systematic trip from Y and PL drain
levels, offset divided by stage 1 gain} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 240 0 1 {name=M7 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 240 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {long L: less systematic trip from Y and PL drain
levels, offset divided by stage 1 gain} 3440 270 0 0 0.2 0.2 {}
N 3420 240 3460 240 {lab=DB}
C {devices/lab_pin.sym} 3460 240 0 1 {name=l38 sig_type=std_logic lab=DB}
N 3380 130 3380 180 {lab=Y}
N 3380 180 3380 210 {lab=Y}
N 3100 270 3100 300 {lab=TAIL2}
N 3100 300 3240 300 {lab=TAIL2}
N 3240 300 3380 300 {lab=TAIL2}
N 3380 300 3380 270 {lab=TAIL2}
C {devices/lab_wire.sym} 3180 300 0 0 {name=l39 sig_type=std_logic lab=TAIL2}
C {sky130_fd_pr/nfet_01v8.sym} 3220 360 0 0 {name=MT2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3240 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3200 360 0 0 {name=l41 sig_type=std_logic lab=IB}
T {stage 2 tail 1 uA: Y slews in time
for pulses 0.5 mV over INN} 3370 350 0 0 0.2 0.2 {}
N 3240 300 3240 330 {lab=TAIL2}
N 3240 390 3240 800 {lab=VSS}
N 3380 180 3780 180 {lab=Y}
N 3780 180 3900 180 {lab=Y}
C {devices/lab_wire.sym} 3560 180 0 0 {name=l42 sig_type=std_logic lab=Y}
C {devices/capa.sym} 3780 210 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
T {estimated wire load} 3730 150 0 0 0.2 0.2 {}
N 3780 240 3780 800 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3940 120 0 0 {name=MI1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3960 120 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {long L: less crowbar on slow Y edge} 3990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 240 0 0 {name=MI1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3960 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {long L: less crowbar on slow Y edge} 3990 280 0 0 0.2 0.2 {}
N 3920 120 3900 120 {lab=Y}
N 3900 120 3900 180 {lab=Y}
N 3900 180 3900 240 {lab=Y}
N 3900 240 3920 240 {lab=Y}
N 3960 90 3960 0 {lab=VDD}
N 3960 270 3960 800 {lab=VSS}
N 3960 150 3960 180 {lab=FIRE}
N 3960 180 3960 210 {lab=FIRE}
N 3960 180 4180 180 {lab=FIRE}
N 4180 180 4340 180 {lab=FIRE}
C {devices/lab_wire.sym} 4080 180 0 0 {name=l45 sig_type=std_logic lab=FIRE}
C {devices/capa.sym} 4180 210 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4180 240 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {estimated wire load} 4200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 120 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4400 120 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {minimum size} 4430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 240 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4400 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum size} 4430 280 0 0 0.2 0.2 {}
N 4360 120 4340 120 {lab=FIRE}
N 4340 120 4340 180 {lab=FIRE}
N 4340 180 4340 240 {lab=FIRE}
N 4340 240 4360 240 {lab=FIRE}
N 4400 90 4400 0 {lab=VDD}
N 4400 270 4400 800 {lab=VSS}
N 4400 150 4400 180 {lab=FIREB}
N 4400 180 4400 210 {lab=FIREB}
N 4400 180 4780 180 {lab=FIREB}
C {devices/lab_wire.sym} 4560 180 0 0 {name=l49 sig_type=std_logic lab=FIREB}
C {sky130_fd_pr/pfet_01v8.sym} 4820 120 0 0 {name=MI3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4840 120 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {drives flop, gate and wire} 4870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4820 240 0 0 {name=MI3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4840 240 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {drives flop, gate and wire} 4870 280 0 0 0.2 0.2 {}
N 4800 120 4780 120 {lab=FIREB}
N 4780 120 4780 180 {lab=FIREB}
N 4780 180 4780 240 {lab=FIREB}
N 4780 240 4800 240 {lab=FIREB}
N 4840 90 4840 0 {lab=VDD}
N 4840 270 4840 800 {lab=VSS}
N 4840 150 4840 180 {lab=OUT}
N 4840 180 4840 210 {lab=OUT}
N 4840 180 4960 180 {lab=OUT}
