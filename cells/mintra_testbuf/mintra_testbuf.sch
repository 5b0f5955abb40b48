v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mintra_testbuf: test mux and class-AB buffer} -600 -900 0 0 0.5 0.5 {}
T {Transmission gates pick A (shaper) or B (PEAK) into IN; a rail-to-rail folded cascode with a class-AB
output, Miller compensated, drives TOUT (20 pF). Biased only in test mode. IN stays parked at VSS until
DLY has run about 3 us after TEN, so the buffer has settled before it touches A or B.} -600 -860 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -720 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -690 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=SEL}
C {devices/ipin.sym} -600 -150 0 0 {name=p7 lab=TEN}
N -600 -250 -480 -250 {lab=SEL}
N -600 -150 -480 -150 {lab=TEN}
T {logic in kit cells} -500 -420 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -440 -250 0 0 {name=xinv_sel VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -400 -250 0 1 {name=l1 sig_type=std_logic lab=SELB}
C {sky130_stdcells/inv_1.sym} -440 -150 0 0 {name=xinv_ten VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -400 -150 0 1 {name=l2 sig_type=std_logic lab=TENB}
C {sky130_stdcells/nor2_1.sym} -200 -340 0 0 {name=xnor_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -360 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} -260 -320 0 0 {name=l4 sig_type=std_logic lab=TENDB}
N -140 -340 -100 -340 {lab=SA}
C {devices/lab_pin.sym} -140 -340 0 0 {name=l5 sig_type=std_logic lab=SA}
C {sky130_stdcells/inv_1.sym} -60 -340 0 0 {name=xinv_sa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -20 -340 0 1 {name=l6 sig_type=std_logic lab=SAB}
C {sky130_stdcells/nor2_1.sym} -200 -220 0 0 {name=xnor_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -240 0 0 {name=l7 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} -260 -200 0 0 {name=l8 sig_type=std_logic lab=TENDB}
N -140 -220 -100 -220 {lab=SB}
C {devices/lab_pin.sym} -140 -220 0 0 {name=l9 sig_type=std_logic lab=SB}
C {sky130_stdcells/inv_1.sym} -60 -220 0 0 {name=xinv_sb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -20 -220 0 1 {name=l10 sig_type=std_logic lab=SBB}
T {SA = A selected, SB = B selected, both low until TENDB falls} -300 -130 0 0 0.2 0.2 {}
T {settling delay} -440 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -10 0 0 {name=MDLP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -10 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -280 -10 -280 -40 {lab=VDD}
C {devices/lab_wire.sym} -280 20 0 1 {name=l13 sig_type=std_logic lab=DLM}
N -280 20 -280 50 {lab=DLM}
C {sky130_fd_pr/pfet_01v8.sym} -300 80 0 0 {name=MDLP2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 80 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -280 80 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {two 0.42/8 in series: about 40 nA from PB} -520 40 0 0 0.2 0.2 {}
N -280 110 -280 150 {lab=DLY}
N -360 150 -280 150 {lab=DLY}
N -280 150 -280 160 {lab=DLY}
N -280 150 -220 150 {lab=DLY}
N -220 150 -220 170 {lab=DLY}
N -220 170 -180 170 {lab=DLY}
C {devices/lab_wire.sym} -280 150 0 1 {name=l16 sig_type=std_logic lab=DLY}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 180 0 0 {name=CDLY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 210 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {0.2 pF: DLY trips about 3 us after TEN,
twice the slew of TOUT from VDD} -560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 190 0 0 {name=MDLN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 190 0 0 {name=l18 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} -280 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -280 190 -280 220 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 120 0 0 {name=MDI1P W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 90 0 1 {name=l20 sig_type=std_logic lab=VDD}
N -140 120 -140 90 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 220 0 0 {name=MDI1N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 250 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -140 220 -140 250 {lab=VSS}
N -180 120 -180 170 {lab=DLY}
N -180 170 -180 220 {lab=DLY}
N -140 150 -140 170 {lab=TENDB}
N -140 170 -140 190 {lab=TENDB}
C {devices/lab_pin.sym} -140 170 0 1 {name=l22 sig_type=std_logic lab=TENDB}
T {long L inverter: slow input ramp} -120 220 0 0 0.2 0.2 {}
T {mux} 100 -620 0 0 0.25 0.25 {}
C {devices/ipin.sym} 100 -500 0 0 {name=p4 lab=A}
C {devices/ipin.sym} 100 -360 0 0 {name=p5 lab=B}
N 100 -500 200 -500 {lab=A}
N 200 -500 230 -500 {lab=A}
N 200 -500 200 -480 {lab=A}
N 200 -480 230 -480 {lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -520 1 0 {name=MTAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -540 1 0 {name=l23 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 260 -500 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -460 3 0 {name=MTAP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -440 3 0 {name=l25 sig_type=std_logic lab=SAB}
C {devices/lab_pin.sym} 260 -480 1 0 {name=l26 sig_type=std_logic lab=VDD}
N 290 -500 320 -500 {lab=IN}
N 290 -480 320 -480 {lab=IN}
N 320 -500 320 -480 {lab=IN}
T {lvt, minimum size: passes 0.2 to 1.05 V at 1.62 V, tiny load on A and B} 120 -580 0 0 0.2 0.2 {}
N 100 -360 200 -360 {lab=B}
N 200 -360 230 -360 {lab=B}
N 200 -360 200 -340 {lab=B}
N 200 -340 230 -340 {lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -380 1 0 {name=MTBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -400 1 0 {name=l27 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 260 -360 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -320 3 0 {name=MTBP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -300 3 0 {name=l29 sig_type=std_logic lab=SBB}
C {devices/lab_pin.sym} 260 -340 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 290 -360 320 -360 {lab=IN}
N 290 -340 320 -340 {lab=IN}
N 320 -360 320 -340 {lab=IN}
N 320 -480 320 -420 {lab=IN}
N 320 -420 320 -360 {lab=IN}
N 320 -420 420 -420 {lab=IN}
N 420 -420 420 -400 {lab=IN}
N 420 -420 520 -420 {lab=IN}
N 520 -420 600 -420 {lab=IN}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l31 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -370 0 0 {name=MIND W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l32 sig_type=std_logic lab=TENDB}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 420 -370 420 -340 {lab=VSS}
T {parks IN at VSS in normal mode and while the buffer settles} 360 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 -390 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {folded cascode: NMOS pair into FP1/FP2, PMOS pair into FN1/FN2} 900 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -500 0 0 {name=MP3 W=12 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1000 -500 1000 -530 {lab=VDD}
T {3 uA, long L: low gm/I for offset} 800 -560 0 0 0.2 0.2 {}
N 1000 -470 1000 -450 {lab=FP1}
N 1000 -450 1000 -430 {lab=FP1}
N 1000 -450 1280 -450 {lab=FP1}
C {devices/lab_wire.sym} 1000 -450 0 0 {name=l37 sig_type=std_logic lab=FP1}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=MP5 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {cascode} 880 -420 0 0 0.2 0.2 {}
N 1000 -370 1000 -350 {lab=L1}
N 1000 -350 1000 -330 {lab=L1}
N 1000 -350 1100 -350 {lab=L1}
N 1100 -350 1100 -330 {lab=L1}
N 900 -350 1000 -350 {lab=L1}
C {devices/lab_wire.sym} 1100 -350 0 1 {name=l40 sig_type=std_logic lab=L1}
C {devices/capa.sym} 900 -320 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -290 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=MFP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l42 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=MFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l44 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {floating source: copy of MAP and MAN} 1120 -320 0 0 0.2 0.2 {}
N 1000 -270 1000 -250 {lab=L2}
N 1100 -270 1100 -250 {lab=L2}
N 1000 -250 1100 -250 {lab=L2}
N 900 -250 1000 -250 {lab=L2}
N 1000 -250 1000 -200 {lab=L2}
N 1000 -200 1000 -130 {lab=L2}
N 920 -200 1000 -200 {lab=L2}
C {devices/lab_wire.sym} 1000 -200 0 1 {name=l46 sig_type=std_logic lab=L2}
C {devices/capa.sym} 900 -220 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=MN5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l48 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {cascode} 880 -120 0 0 0.2 0.2 {}
N 1000 -70 1000 0 {lab=FN1}
N 1000 0 1000 30 {lab=FN1}
N 1000 0 1280 0 {lab=FN1}
C {devices/lab_wire.sym} 1000 0 0 0 {name=l50 sig_type=std_logic lab=FN1}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=MN3 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1000 60 1000 90 {lab=VSS}
T {mirror input at L2, long L for offset} 800 130 0 0 0.2 0.2 {}
N 920 -200 920 60 {lab=L2}
N 920 60 960 60 {lab=L2}
N 920 60 920 120 {lab=L2}
N 920 120 1640 120 {lab=L2}
N 1640 120 1640 60 {lab=L2}
N 1640 60 1660 60 {lab=L2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -420 0 0 {name=MIN1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l52 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -420 0 1 {name=MIN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -420 0 1 {name=l54 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {lvt 4/1 pair: covers the top of the range; small, so little charge moves into A or B} 1160 -500 0 0 0.2 0.2 {}
N 1420 -450 1700 -450 {lab=FP2}
N 1280 -390 1280 -360 {lab=TN}
N 1420 -390 1420 -360 {lab=TN}
N 1280 -360 1350 -360 {lab=TN}
N 1350 -360 1420 -360 {lab=TN}
N 1350 -360 1350 -340 {lab=TN}
C {devices/lab_wire.sym} 1350 -360 0 0 {name=l56 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -310 0 0 {name=MTN W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1310 -310 0 0 {name=l57 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1350 -310 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1350 -280 0 1 {name=l59 sig_type=std_logic lab=TNE}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -250 0 0 {name=MTNE W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1310 -250 0 0 {name=l60 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1350 -220 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 1350 -250 1350 -220 {lab=VSS}
T {2 uA tail, off in normal mode} 1380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -140 0 0 {name=MTP W=8 L=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1310 -140 0 0 {name=l62 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1350 -140 1350 -170 {lab=VDD}
T {PMOS tail from PB} 1380 -160 0 0 0.2 0.2 {}
N 1350 -110 1350 -90 {lab=TP}
N 1280 -90 1350 -90 {lab=TP}
N 1350 -90 1420 -90 {lab=TP}
N 1280 -90 1280 -60 {lab=TP}
N 1420 -90 1420 -60 {lab=TP}
C {devices/lab_wire.sym} 1350 -90 0 1 {name=l64 sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -30 0 0 {name=MIP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l65 sig_type=std_logic lab=TOUT}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -30 0 1 {name=MIP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l67 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {lvt 8/1 pair: covers the bottom of the range} 1160 40 0 0 0.2 0.2 {}
N 1420 0 1700 0 {lab=FN2}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -500 0 0 {name=MP4 W=12 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=l69 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 1700 -500 1700 -530 {lab=VDD}
N 1700 -470 1700 -450 {lab=FP2}
N 1700 -450 1700 -430 {lab=FP2}
N 1700 -450 1760 -450 {lab=FP2}
C {devices/lab_wire.sym} 1700 -450 0 1 {name=l71 sig_type=std_logic lab=FP2}
C {devices/capa.sym} 1760 -420 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 -390 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=MP6 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l73 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1700 -370 1700 -350 {lab=GP}
N 1700 -350 1700 -330 {lab=GP}
N 1700 -350 1800 -350 {lab=GP}
N 1800 -350 1800 -330 {lab=GP}
N 1800 -350 1840 -350 {lab=GP}
N 1840 -350 1880 -350 {lab=GP}
N 1880 -350 1950 -350 {lab=GP}
C {devices/lab_wire.sym} 1800 -350 0 0 {name=l75 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -300 0 0 {name=MAP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l76 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MAN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l78 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {class-AB control} 1820 -320 0 0 0.2 0.2 {}
N 1700 -270 1700 -250 {lab=GNA}
N 1800 -270 1800 -250 {lab=GNA}
N 1700 -250 1800 -250 {lab=GNA}
N 1700 -250 1700 -230 {lab=GNA}
C {devices/lab_wire.sym} 1800 -250 0 1 {name=l80 sig_type=std_logic lab=GNA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MABS W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l81 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {opens the lvt path from GP to GN in normal mode} 1720 -220 0 0 0.2 0.2 {}
N 1700 -170 1700 -150 {lab=GN}
N 1700 -150 1700 -130 {lab=GN}
N 1700 -150 1840 -150 {lab=GN}
N 1840 -150 1880 -150 {lab=GN}
N 1880 -150 1950 -150 {lab=GN}
C {devices/lab_wire.sym} 1700 -150 0 0 {name=l83 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 0 {name=MN6 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l84 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 1700 -70 1700 0 {lab=FN2}
N 1700 0 1700 30 {lab=FN2}
N 1700 0 1760 0 {lab=FN2}
C {devices/lab_wire.sym} 1700 0 0 1 {name=l86 sig_type=std_logic lab=FN2}
C {devices/capa.sym} 1760 30 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=MN4 W=6 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 1700 60 1700 90 {lab=VSS}
T {mirror output} 1560 150 0 0 0.2 0.2 {}
T {output} 1900 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -420 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -420 0 0 {name=l89 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 1880 -450 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1880 -420 1880 -450 {lab=VDD}
N 1880 -390 1880 -350 {lab=GP}
T {output off in normal mode} 1900 -470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 -320 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1840 -290 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -300 0 0 {name=CCP model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 1880 -350 1880 -330 {lab=GP}
N 1880 -270 1880 -250 {lab=TOUT}
N 1880 -250 1990 -250 {lab=TOUT}
N 1880 -250 1880 -230 {lab=TOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -200 2 0 {name=CCN model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 1880 -170 1880 -150 {lab=GN}
T {1.5 pF Miller caps: 56 deg or more on 20 pF} 1920 -290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 -180 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1840 -210 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -80 0 0 {name=MNOFF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -80 0 0 {name=l93 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 1880 -50 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 1880 -80 1880 -50 {lab=VSS}
N 1880 -110 1880 -150 {lab=GN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1970 -350 0 0 {name=MPO W=10 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1990 -380 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 1990 -350 1990 -380 {lab=VDD}
T {lvt for gate drive at 1.62 V, about 16 uA idle} 2020 -380 0 0 0.2 0.2 {}
N 1990 -320 1990 -250 {lab=TOUT}
N 1990 -250 1990 -180 {lab=TOUT}
N 1990 -250 2300 -250 {lab=TOUT}
C {devices/opin.sym} 2300 -250 0 0 {name=p8 lab=TOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1970 -150 0 0 {name=MNO W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1990 -120 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 1990 -150 1990 -120 {lab=VSS}
T {about 16 uA idle} 2020 -130 0 0 0.2 0.2 {}
T {bias, test mode only: PB, cascode levels VCP and VCN, class-AB levels VABP and VABN} -600 320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 400 0 0 {name=p3 lab=IB}
N -600 400 -380 400 {lab=IB}
N -380 400 -380 415 {lab=IB}
N -380 415 -380 430 {lab=IB}
N -420 460 -420 415 {lab=IB}
N -420 415 -380 415 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} -400 460 0 0 {name=MB0 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 490 0 1 {name=l97 sig_type=std_logic lab=VSS}
N -380 460 -380 490 {lab=VSS}
T {1 uA diode, always fed} -560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 460 0 0 {name=MB2 W=4 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -200 430 0 1 {name=l98 sig_type=std_logic lab=VDD}
N -200 460 -200 430 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 460 0 0 {name=MBPU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 460 0 0 {name=l99 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} -100 430 0 1 {name=l100 sig_type=std_logic lab=VDD}
N -100 460 -100 430 {lab=VDD}
N -200 490 -200 510 {lab=PB}
N -200 510 -200 530 {lab=PB}
N -240 460 -240 510 {lab=PB}
N -240 510 -200 510 {lab=PB}
N -100 490 -100 510 {lab=PB}
N -100 510 -200 510 {lab=PB}
C {devices/lab_wire.sym} -100 510 0 1 {name=l101 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} -220 560 0 0 {name=MB1E W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -240 560 0 0 {name=l102 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} -200 560 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -200 590 0 1 {name=l104 sig_type=std_logic lab=PBE}
N -200 590 -200 620 {lab=PBE}
C {sky130_fd_pr/nfet_01v8.sym} -220 650 0 0 {name=MB1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -240 650 0 0 {name=l105 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -200 680 0 1 {name=l106 sig_type=std_logic lab=VSS}
N -200 650 -200 680 {lab=VSS}
T {1 uA into PB; PB pulled up in normal mode} -380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 400 2 0 {name=RCP1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
N 120 430 120 460 {lab=CPR1}
C {devices/lab_wire.sym} 120 430 0 0 {name=l109 sig_type=std_logic lab=CPR1}
C {sky130_fd_pr/res_high_po.sym} 120 490 2 0 {name=RCP2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 490 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 120 520 120 540 {lab=CPR}
C {devices/lab_wire.sym} 120 520 0 0 {name=l111 sig_type=std_logic lab=CPR}
T {200 kOhm: VCP 0.2 V below the diode, PMOS cascodes saturated at 0.2 V input} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 570 0 0 {name=MBCP W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 570 0 1 {name=l112 sig_type=std_logic lab=VDD}
N 120 600 120 620 {lab=VCP}
N 120 620 120 640 {lab=VCP}
N 80 570 80 620 {lab=VCP}
N 80 620 120 620 {lab=VCP}
C {devices/lab_wire.sym} 120 620 0 1 {name=l113 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 100 670 0 0 {name=MB3E W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 670 0 0 {name=l114 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 120 670 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 120 700 0 1 {name=l116 sig_type=std_logic lab=CPE}
N 120 700 120 730 {lab=CPE}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MB3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 760 0 0 {name=l117 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 790 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 120 760 120 790 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 330 460 0 0 {name=MB4 W=4 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 310 460 0 0 {name=l119 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 350 430 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 350 460 350 430 {lab=VDD}
N 350 490 350 520 {lab=VCN}
N 350 520 350 550 {lab=VCN}
N 310 580 310 520 {lab=VCN}
N 310 520 350 520 {lab=VCN}
C {devices/lab_wire.sym} 350 520 0 1 {name=l121 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 330 580 0 0 {name=MBCN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 350 580 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 350 610 0 1 {name=l123 sig_type=std_logic lab=CNR}
N 350 610 350 640 {lab=CNR}
C {sky130_fd_pr/res_high_po.sym} 350 670 2 0 {name=RCN1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 370 670 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 350 700 350 730 {lab=CNR1}
C {devices/lab_wire.sym} 350 700 0 1 {name=l125 sig_type=std_logic lab=CNR1}
C {sky130_fd_pr/res_high_po.sym} 350 760 2 0 {name=RCN2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 370 760 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 790 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {VCN 0.2 V above the diode} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 460 0 0 {name=MB5 W=4 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 460 0 0 {name=l128 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 600 430 0 1 {name=l129 sig_type=std_logic lab=VDD}
N 600 460 600 430 {lab=VDD}
N 600 490 600 520 {lab=VABN}
N 600 520 600 550 {lab=VABN}
N 560 580 560 520 {lab=VABN}
N 560 520 600 520 {lab=VABN}
N 600 520 680 520 {lab=VABN}
N 680 520 680 550 {lab=VABN}
C {devices/lab_wire.sym} 600 520 0 0 {name=l130 sig_type=std_logic lab=VABN}
C {sky130_fd_pr/nfet_01v8.sym} 580 580 0 0 {name=MRN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 580 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 600 610 600 625 {lab=RN}
N 600 625 600 640 {lab=RN}
N 560 670 560 625 {lab=RN}
N 560 625 600 625 {lab=RN}
C {devices/lab_wire.sym} 600 625 0 1 {name=l132 sig_type=std_logic lab=RN}
C {sky130_fd_pr/nfet_01v8.sym} 580 670 0 0 {name=MRN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 700 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 600 670 600 700 {lab=VSS}
T {two NMOS diodes: VABN for MAN and MFN} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 1 {name=MABND W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 580 0 1 {name=l134 sig_type=std_logic lab=TENB}
C {devices/lab_pin.sym} 680 610 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 680 580 680 610 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 460 0 0 {name=MRP1 W=0.63 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 430 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 900 460 900 430 {lab=VDD}
N 900 490 900 505 {lab=RP}
N 900 505 900 520 {lab=RP}
N 860 460 860 505 {lab=RP}
N 860 505 900 505 {lab=RP}
C {devices/lab_wire.sym} 900 505 0 1 {name=l137 sig_type=std_logic lab=RP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 550 0 0 {name=MRP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 550 0 1 {name=l138 sig_type=std_logic lab=VDD}
N 900 580 900 600 {lab=VABP}
N 900 600 900 620 {lab=VABP}
N 860 550 860 600 {lab=VABP}
N 860 600 900 600 {lab=VABP}
N 900 600 980 600 {lab=VABP}
C {devices/lab_wire.sym} 900 600 0 0 {name=l139 sig_type=std_logic lab=VABP}
T {two lvt PMOS diodes: VABP for MAP and MFP} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 570 0 1 {name=MABPU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l140 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 980 540 0 0 {name=l141 sig_type=std_logic lab=VDD}
N 980 570 980 540 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 650 0 0 {name=MB6E W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 650 0 0 {name=l142 sig_type=std_logic lab=TEN}
C {devices/lab_pin.sym} 900 650 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 680 0 1 {name=l144 sig_type=std_logic lab=ABE}
N 900 680 900 710 {lab=ABE}
C {sky130_fd_pr/nfet_01v8.sym} 880 740 0 0 {name=MB6 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 740 0 0 {name=l145 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 900 770 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 900 740 900 770 {lab=VSS}
