v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=OUT}
T {mintra_discrim: hysteretic discriminator} -200 280 0 0 0.3 0.3 {}
T {Fires at INN. While firing, MH sinks about 55 nA from X, which moves the release level 2 mV lower.} -200 320 0 0 0.3 0.3 {}
T {Input load below 1 pF at the 0.25 V baseline, most of it gate area kept for offset.} -200 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB0 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 1 uA} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MB1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half of IB for PMOS bias} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MB2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS bias diode, 0.5 uA, low Vsg for tail headroom} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MT W=40 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {tail 5 uA: pair gm sets delay and offset} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M1 W=40 L=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {240 um2 for 0.4 mV offset, narrow W: small Miller load, well on VDD (on TAIL it added 0.5 pF)} 270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=M2 W=40 L=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 320 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 350 0 1 {name=l23 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 740 320 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matched to M1} 790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=M3A W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l25 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l27 sig_type=std_logic lab=DBS}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 320 0 0 {name=M3B W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l29 sig_type=std_logic lab=DBS}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 1830 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M4A W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=M4B W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 510 0 1 {name=l37 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 700 540 0 0 {name=l38 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 740 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {stacked long L: low gm/I cuts mirror offset} 790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 540 0 0 {name=RX1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 510 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l42 sig_type=std_logic lab=XR1}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {10 x 100 kOhm from X to DB: stage 1 gain about 15, so X moves fast and the Miller load on INP stays small} 1310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 540 0 0 {name=RX2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 510 0 1 {name=l44 sig_type=std_logic lab=XR1}
C {devices/lab_pin.sym} 1760 570 0 1 {name=l45 sig_type=std_logic lab=XR2}
C {devices/lab_pin.sym} 1740 540 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {segment of RX1} 1830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 760 0 0 {name=RX3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 730 0 1 {name=l47 sig_type=std_logic lab=XR2}
C {devices/lab_pin.sym} 200 790 0 1 {name=l48 sig_type=std_logic lab=XR3}
C {devices/lab_pin.sym} 180 760 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {segment of RX1} 270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 760 0 0 {name=RX4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 730 0 1 {name=l50 sig_type=std_logic lab=XR3}
C {devices/lab_pin.sym} 720 790 0 1 {name=l51 sig_type=std_logic lab=XR4}
C {devices/lab_pin.sym} 700 760 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {segment of RX1} 790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 760 0 0 {name=RX5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l53 sig_type=std_logic lab=XR4}
C {devices/lab_pin.sym} 1240 790 0 1 {name=l54 sig_type=std_logic lab=XR5}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {segment of RX1} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 760 0 0 {name=RX6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 730 0 1 {name=l56 sig_type=std_logic lab=XR5}
C {devices/lab_pin.sym} 1760 790 0 1 {name=l57 sig_type=std_logic lab=XR6}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {segment of RX1} 1830 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=RX7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 950 0 1 {name=l59 sig_type=std_logic lab=XR6}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l60 sig_type=std_logic lab=XR7}
C {devices/lab_pin.sym} 180 980 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {segment of RX1} 270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 980 0 0 {name=RX8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 950 0 1 {name=l62 sig_type=std_logic lab=XR7}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l63 sig_type=std_logic lab=XR8}
C {devices/lab_pin.sym} 700 980 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {segment of RX1} 790 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 980 0 0 {name=RX9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 950 0 1 {name=l65 sig_type=std_logic lab=XR8}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l66 sig_type=std_logic lab=XR9}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {segment of RX1} 1310 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 980 0 0 {name=RX10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 950 0 1 {name=l68 sig_type=std_logic lab=XR9}
C {devices/lab_pin.sym} 1760 1010 0 1 {name=l69 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {segment of RX1} 1830 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MT2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l71 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l72 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {stage 2 tail 1 uA: Y slews in time for pulses 0.5 mV over INN} 270 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M6 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l75 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l76 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l77 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {long L: less systematic trip from Y and PL drain levels, offset divided by stage 1 gain} 790 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=M7 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l79 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l80 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l81 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {long L: less systematic trip from Y and PL drain levels, offset divided by stage 1 gain} 1310 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=M8 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l84 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l85 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {mirror load, long L for matching} 1830 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=M9 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l88 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l89 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {mirror load, long L for matching} 270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1420 0 0 {name=MH W=0.42 L=7.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l91 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l92 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 1450 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1420 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {about 55 nA: 2 mV times pair gm} 790 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1420 0 0 {name=MHS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1390 0 1 {name=l95 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l96 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l97 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 1260 1420 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {switch: on only while firing} 1310 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1420 0 0 {name=MI1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1390 0 1 {name=l99 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1740 1420 0 0 {name=l100 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1780 1450 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1420 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {long L: less crowbar on slow Y edge} 1830 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=MI1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l104 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l105 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {long L: less crowbar on slow Y edge} 270 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1640 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1610 0 1 {name=l107 sig_type=std_logic lab=FIREB}
C {devices/lab_pin.sym} 700 1640 0 0 {name=l108 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1640 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {minimum size} 790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1640 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1610 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1640 0 0 {name=l112 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1260 1670 0 1 {name=l113 sig_type=std_logic lab=FIREB}
C {devices/lab_pin.sym} 1260 1640 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {minimum size} 1310 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1640 0 0 {name=MI3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1610 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1740 1640 0 0 {name=l116 sig_type=std_logic lab=FIREB}
C {devices/lab_pin.sym} 1780 1670 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1640 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {drives flop, gate and wire} 1830 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=MI3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l120 sig_type=std_logic lab=FIREB}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {drives flop, gate and wire} 270 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1860 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l123 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {estimated wire load} 790 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1860 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 1830 0 1 {name=l125 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1240 1890 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {estimated wire load} 1310 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1860 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 1830 0 1 {name=l127 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1760 1890 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {estimated wire load} 1830 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2080 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 2050 0 1 {name=l129 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 200 2110 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {estimated wire load} 270 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2080 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l131 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {estimated wire load} 790 2020 0 0 0.2 0.2 {}
