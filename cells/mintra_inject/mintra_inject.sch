v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=ICAL}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=STEER}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=LOWRANGE}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=RET}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=TEN}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=OUT}
T {mintra_inject: calibration charge injector} -200 400 0 0 0.3 0.3 {}
T {RAMP rests at the IB diode voltage, so normal mode needs no supply current. DUMP follows RAMP.} -200 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=XTENN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=XTENP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 740 130 0 1 {name=l7 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 740 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=XRETN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l9 sig_type=std_logic lab=RETB}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l10 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=XRETP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l14 sig_type=std_logic lab=RET}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l15 sig_type=std_logic lab=RETB}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=XHOLDNA W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 sig_type=std_logic lab=XHOLDM}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=XHOLDNB W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=XHOLDM}
C {devices/lab_pin.sym} 700 320 0 0 {name=l22 sig_type=std_logic lab=RETB}
C {devices/lab_pin.sym} 740 350 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=XHOLDPA W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l26 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l27 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 1310 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 0 0 {name=XHOLDPB W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l30 sig_type=std_logic lab=RETB}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l31 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 1830 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=XSTRNA W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l33 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 180 540 0 0 {name=l34 sig_type=std_logic lab=STEER}
C {devices/lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=XSTRM}
C {devices/lab_pin.sym} 220 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=XSTRNB W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 510 0 1 {name=l37 sig_type=std_logic lab=XSTRM}
C {devices/lab_pin.sym} 700 540 0 0 {name=l38 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 740 570 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 540 0 0 {name=XSTRPA W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l42 sig_type=std_logic lab=STEER}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l43 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 1310 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 540 0 0 {name=XSTRPB W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 540 0 0 {name=l46 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l47 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 1780 540 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 1830 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=XSRN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l49 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 180 760 0 0 {name=l50 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 220 790 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 760 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=XSRP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 730 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 760 0 0 {name=l54 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 740 790 0 1 {name=l55 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 740 760 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 760 0 0 {name=XRNGNA W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l57 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l58 sig_type=std_logic lab=LOWRANGE}
C {devices/lab_pin.sym} 1260 790 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 0 {name=XRNGNB W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 730 0 1 {name=l61 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l62 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 1780 790 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 760 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 1830 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=XRNGPA W=1.68 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 950 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 980 0 0 {name=l66 sig_type=std_logic lab=LOWRANGE}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l67 sig_type=std_logic lab=XRNGM}
C {devices/lab_pin.sym} 220 980 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 270 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 980 0 0 {name=XRNGPB W=1.68 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 950 0 1 {name=l69 sig_type=std_logic lab=XRNGM}
C {devices/lab_pin.sym} 700 980 0 0 {name=l70 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l71 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 740 980 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 790 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=MB0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 950 0 1 {name=l73 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l74 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 980 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {bias diode, also the RAMP rest level} 1310 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 980 0 0 {name=MB1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 950 0 1 {name=l77 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {copy of IB} 1830 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MBE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l81 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l82 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l83 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {bias enable} 270 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l86 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l87 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {PMOS bias diode, 1 uA} 790 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l90 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l91 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {pulls PB to VDD: tail off} 1310 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=MT W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l94 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l95 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {tail 4 uA: sources up to 1 uA into DUMP} 1830 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1420 0 0 {name=MF1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l97 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l98 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l99 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l100 sig_type=std_logic lab=TAIL}
T {small: little capacitance on RAMP, offset is harmless with saturated steering} 270 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1420 0 0 {name=MF2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l101 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l102 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 740 1450 0 1 {name=l103 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 740 1420 0 1 {name=l104 sig_type=std_logic lab=TAIL}
T {matches MF1} 790 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1420 0 0 {name=MF3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1390 0 1 {name=l105 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l106 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1420 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {mirror load} 1310 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1420 0 0 {name=MF4 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1390 0 1 {name=l109 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1740 1420 0 0 {name=l110 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1780 1450 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1420 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {mirror load} 1830 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=MSI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l113 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l115 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {always on: copies the drop of the output switches} 270 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1640 0 0 {name=MI1 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1610 0 1 {name=l117 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 700 1640 0 0 {name=l118 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1640 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 790 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1640 0 0 {name=MI2 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1610 0 1 {name=l121 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 1220 1640 0 0 {name=l122 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1260 1670 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1640 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 1310 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1640 0 0 {name=MI3 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1610 0 1 {name=l125 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 1740 1640 0 0 {name=l126 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1780 1670 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1640 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 1830 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=MI4 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l129 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l130 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 270 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1860 0 0 {name=MI5 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l133 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 700 1860 0 0 {name=l134 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1860 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 790 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1860 0 0 {name=MI6 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l137 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 1220 1860 0 0 {name=l138 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1260 1890 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1860 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 1310 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1860 0 0 {name=MI7 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l141 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 1740 1860 0 0 {name=l142 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1780 1890 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1860 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 1830 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MI8 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l145 sig_type=std_logic lab=ID}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l146 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {unit: about 2 percent match, 3 us settling at 20 nA} 270 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2080 0 0 {name=MOA W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l149 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l150 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {unit, always on CN} 790 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2080 0 0 {name=MOB1 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 2050 0 1 {name=l153 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l154 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1260 2110 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 2080 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 1310 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2080 0 0 {name=MOB2 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 2050 0 1 {name=l157 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1740 2080 0 0 {name=l158 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1780 2110 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2080 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 1830 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MOB3 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l161 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l162 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 270 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=MOB4 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2270 0 1 {name=l165 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l166 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 740 2330 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2300 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 790 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2300 0 0 {name=MOB5 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 2270 0 1 {name=l169 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l170 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1260 2330 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 2300 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 1310 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2300 0 0 {name=MOB6 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 2270 0 1 {name=l173 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1740 2300 0 0 {name=l174 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1780 2330 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2300 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 1830 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2520 0 0 {name=MOB7 W=2 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l177 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 180 2520 0 0 {name=l178 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 220 2550 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2520 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {unit, into DUMP on the low range} 270 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2520 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2490 0 1 {name=l181 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 700 2520 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 2550 0 1 {name=l183 sig_type=std_logic lab=OA}
C {devices/lab_pin.sym} 740 2520 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {always on: matches MSB} 790 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2520 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 2490 0 1 {name=l185 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1220 2520 0 0 {name=l186 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 1260 2550 0 1 {name=l187 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1260 2520 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {range switch: OB never floats, no kick on the gates} 1310 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2520 0 0 {name=MSBD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 2490 0 1 {name=l189 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1740 2520 0 0 {name=l190 sig_type=std_logic lab=LOWB}
C {devices/lab_pin.sym} 1780 2550 0 1 {name=l191 sig_type=std_logic lab=OB}
C {devices/lab_pin.sym} 1780 2520 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {range switch: OB never floats, no kick on the gates} 1830 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2740 0 0 {name=XLOWBN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2710 0 1 {name=l193 sig_type=std_logic lab=LOWB}
C {devices/lab_pin.sym} 180 2740 0 0 {name=l194 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2740 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {long L logic: low leakage in normal mode} 270 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2740 0 0 {name=XLOWBP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2710 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 2740 0 0 {name=l198 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 740 2770 0 1 {name=l199 sig_type=std_logic lab=LOWB}
C {devices/lab_pin.sym} 740 2740 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {long L logic: low leakage in normal mode} 790 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2740 0 0 {name=MVH W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 2710 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2740 0 0 {name=l202 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1260 2770 0 1 {name=l203 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1260 2740 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {1 uA into the VH diode} 1310 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2740 0 0 {name=MVD W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 2710 0 1 {name=l205 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1740 2740 0 0 {name=l206 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1780 2770 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2740 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {VH near the rest level: CN sits one lvt Vgs lower} 1830 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2960 0 0 {name=MGR1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l209 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 180 2960 0 0 {name=l210 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 220 2990 0 1 {name=l211 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 220 2960 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {passes VH to the MSR gate} 270 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2960 0 0 {name=MGR0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2930 0 1 {name=l213 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 700 2960 0 0 {name=l214 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 740 2990 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 2960 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {grounds the MSR gate} 790 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2960 0 0 {name=MGD1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 2930 0 1 {name=l217 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1220 2960 0 0 {name=l218 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 1260 2990 0 1 {name=l219 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1260 2960 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {passes VH to the MSD gate} 1310 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2960 0 0 {name=MGD0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 2930 0 1 {name=l221 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1740 2960 0 0 {name=l222 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1780 2990 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 2960 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {grounds the MSD gate} 1830 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3180 0 0 {name=MSR W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 3150 0 1 {name=l225 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 3180 0 0 {name=l226 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 220 3210 0 1 {name=l227 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 220 3180 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {saturated: only overlap charge reaches RAMP} 270 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3180 0 0 {name=MSD W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 3150 0 1 {name=l229 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 700 3180 0 0 {name=l230 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 740 3210 0 1 {name=l231 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 740 3180 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {matches MSR} 790 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3180 0 0 {name=MRS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 3150 0 1 {name=l233 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1220 3180 0 0 {name=l234 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1260 3210 0 1 {name=l235 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1260 3180 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {minimum size: little charge on RAMP} 1310 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 3180 0 0 {name=CRAMP model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 3150 0 1 {name=l237 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1760 3210 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {Cramp = 40 Cinj} 1830 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3400 0 0 {name=CINJ model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3370 0 1 {name=l239 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 3430 0 1 {name=l240 sig_type=std_logic lab=RAMP}
T {same unit as the preamplifier Cf; top plate on OUT} 270 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 3400 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 3370 0 1 {name=l241 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 720 3430 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {estimated wire load} 790 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 3400 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 3370 0 1 {name=l243 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 1240 3430 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {estimated wire load} 1310 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 3400 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 3370 0 1 {name=l245 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 1760 3430 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {estimated wire load} 1830 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 3620 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 3590 0 1 {name=l247 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 200 3650 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {estimated wire load} 270 3560 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 3620 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 720 3590 0 1 {name=l249 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 720 3650 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {estimated wire load} 790 3560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 3620 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1240 3590 0 1 {name=l251 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1240 3650 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {estimated wire load} 1310 3560 0 0 0.2 0.2 {}
