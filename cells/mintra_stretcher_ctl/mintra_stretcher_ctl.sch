v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MINTRA peak stretcher control} 0 -400 0 0 0.8 0.8 {}
T {READY is set while DISC is low outside reset, and ARMED takes the next rising edge of DISC, so a reset that ends on a pulse's tail
cannot re-arm. SEEN records that the core charged while armed, and HOLD is set when STOP then rises. Each latch net carries a 34 fF MIM
unit so that a time step cannot flip it: ngspice otherwise took steps across DISC's and STOP's edges in which the few-fF latch nodes of
the cells settled on the wrong side. FOLLOW, SAMPLE and CHARGE break before they make through the delay cell on HOLD.} 0 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=DISC}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=STOP}
C {devices/opin.sym} -300 40 0 0 {name=p6 lab=CHARGE}
C {devices/opin.sym} -300 80 0 0 {name=p7 lab=ISOLATE}
C {devices/opin.sym} -300 120 0 0 {name=p8 lab=SAMPLE}
C {devices/opin.sym} -300 160 0 0 {name=p9 lab=FOLLOW}
C {devices/opin.sym} -300 200 0 0 {name=p10 lab=SEPARATE}
C {devices/opin.sym} -300 240 0 0 {name=p11 lab=BALANCE}
C {devices/opin.sym} -300 280 0 0 {name=p12 lab=DISCHARGE}
C {devices/opin.sym} -300 320 0 0 {name=p13 lab=HELD}
T {Ready latch} 200 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 220 140 0 0 {name=XRS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 280 140 340 140 {lab=READY_SET}
C {devices/lab_pin.sym} 160 120 0 0 {name=la200 lab=DISC}
C {devices/lab_pin.sym} 160 160 0 0 {name=lb200 lab=RST}
C {devices/lab_pin.sym} 310 140 0 0 {name=ls200 lab=READY_SET}
C {sky130_stdcells/nor3_1.sym} 400 0 0 0 {name=XRL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 400 160 0 0 {name=XRL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 460 0 500 0 {lab=READY}
N 500 0 500 100 {lab=READY}
N 500 100 300 100 {lab=READY}
N 300 100 300 180 {lab=READY}
N 300 180 340 180 {lab=READY}
N 460 160 520 160 {lab=READY_N}
N 520 160 520 60 {lab=READY_N}
N 520 60 320 60 {lab=READY_N}
N 320 60 320 40 {lab=READY_N}
N 320 40 340 40 {lab=READY_N}
C {devices/lab_pin.sym} 500 0 0 1 {name=lq200 lab=READY}
C {devices/lab_pin.sym} 520 160 0 1 {name=lqn200 lab=READY_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=CXRLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 260 0 0 {name=CXRLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=lcq200 lab=READY}
C {devices/lab_pin.sym} 600 290 0 0 {name=lcqs200 lab=VSS}
C {devices/lab_pin.sym} 680 230 0 0 {name=lcn200 lab=READY_N}
C {devices/lab_pin.sym} 680 290 0 0 {name=lcns200 lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 580 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -40 0 0 {name=lra lab=ARMED}
C {devices/lab_pin.sym} 340 0 0 0 {name=lrb lab=RST}
T {Arming latch} 900 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_1.sym} 920 140 0 0 {name=XAS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 980 140 1040 140 {lab=ARM_SET}
C {devices/lab_pin.sym} 860 120 0 0 {name=la900 lab=DISC}
C {devices/lab_pin.sym} 860 160 0 0 {name=lb900 lab=READY}
C {devices/lab_pin.sym} 1010 140 0 0 {name=ls900 lab=ARM_SET}
C {sky130_stdcells/nor2_1.sym} 1100 0 0 0 {name=XAL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 1100 160 0 0 {name=XAL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1160 0 1200 0 {lab=ARMED}
N 1200 0 1200 100 {lab=ARMED}
N 1200 100 1000 100 {lab=ARMED}
N 1000 100 1000 180 {lab=ARMED}
N 1000 180 1040 180 {lab=ARMED}
N 1160 160 1220 160 {lab=ARMED_N}
N 1220 160 1220 60 {lab=ARMED_N}
N 1220 60 1020 60 {lab=ARMED_N}
N 1020 60 1020 20 {lab=ARMED_N}
N 1020 20 1040 20 {lab=ARMED_N}
C {devices/lab_pin.sym} 1200 0 0 1 {name=lq900 lab=ARMED}
C {devices/lab_pin.sym} 1220 160 0 1 {name=lqn900 lab=ARMED_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=CXALQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 260 0 0 {name=CXALN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=lcq900 lab=ARMED}
C {devices/lab_pin.sym} 1300 290 0 0 {name=lcqs900 lab=VSS}
C {devices/lab_pin.sym} 1380 230 0 0 {name=lcn900 lab=ARMED_N}
C {devices/lab_pin.sym} 1380 290 0 0 {name=lcns900 lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 1280 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=lar lab=RST}
T {Charging-seen latch} 1600 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/and2b_1.sym} 1620 140 0 0 {name=XSS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1680 140 1740 140 {lab=SEEN_SET}
C {devices/lab_pin.sym} 1560 120 0 0 {name=la1600 lab=STOP}
C {devices/lab_pin.sym} 1560 160 0 0 {name=lb1600 lab=ARMED}
C {devices/lab_pin.sym} 1710 140 0 0 {name=ls1600 lab=SEEN_SET}
C {sky130_stdcells/nor2_1.sym} 1800 0 0 0 {name=XSL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 1800 160 0 0 {name=XSL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1860 0 1900 0 {lab=SEEN}
N 1900 0 1900 100 {lab=SEEN}
N 1900 100 1700 100 {lab=SEEN}
N 1700 100 1700 180 {lab=SEEN}
N 1700 180 1740 180 {lab=SEEN}
N 1860 160 1920 160 {lab=SEEN_N}
N 1920 160 1920 60 {lab=SEEN_N}
N 1920 60 1720 60 {lab=SEEN_N}
N 1720 60 1720 20 {lab=SEEN_N}
N 1720 20 1740 20 {lab=SEEN_N}
C {devices/lab_pin.sym} 1900 0 0 1 {name=lq1600 lab=SEEN}
C {devices/lab_pin.sym} 1920 160 0 1 {name=lqn1600 lab=SEEN_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=CXSLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 260 0 0 {name=CXSLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 230 0 0 {name=lcq1600 lab=SEEN}
C {devices/lab_pin.sym} 2000 290 0 0 {name=lcqs1600 lab=VSS}
C {devices/lab_pin.sym} 2080 230 0 0 {name=lcn1600 lab=SEEN_N}
C {devices/lab_pin.sym} 2080 290 0 0 {name=lcns1600 lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 1980 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=lsr lab=RST}
T {Hold latch} 2300 -120 0 0 0.4 0.4 {}
C {sky130_stdcells/and2_1.sym} 2320 140 0 0 {name=XHS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 2380 140 2440 140 {lab=HOLD_SET}
C {devices/lab_pin.sym} 2260 120 0 0 {name=la2300 lab=SEEN}
C {devices/lab_pin.sym} 2260 160 0 0 {name=lb2300 lab=STOP}
C {devices/lab_pin.sym} 2410 140 0 0 {name=ls2300 lab=HOLD_SET}
C {sky130_stdcells/nor2_1.sym} 2500 0 0 0 {name=XHL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 2500 160 0 0 {name=XHL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 2560 0 2600 0 {lab=HOLD}
N 2600 0 2600 100 {lab=HOLD}
N 2600 100 2400 100 {lab=HOLD}
N 2400 100 2400 180 {lab=HOLD}
N 2400 180 2440 180 {lab=HOLD}
N 2560 160 2620 160 {lab=HOLD_N}
N 2620 160 2620 60 {lab=HOLD_N}
N 2620 60 2420 60 {lab=HOLD_N}
N 2420 60 2420 20 {lab=HOLD_N}
N 2420 20 2440 20 {lab=HOLD_N}
C {devices/lab_pin.sym} 2600 0 0 1 {name=lq2300 lab=HOLD}
C {devices/lab_pin.sym} 2620 160 0 1 {name=lqn2300 lab=HOLD_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 260 0 0 {name=CXHLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 260 0 0 {name=CXHLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 230 0 0 {name=lcq2300 lab=HOLD}
C {devices/lab_pin.sym} 2700 290 0 0 {name=lcqs2300 lab=VSS}
C {devices/lab_pin.sym} 2780 230 0 0 {name=lcn2300 lab=HOLD_N}
C {devices/lab_pin.sym} 2780 290 0 0 {name=lcns2300 lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 2680 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2440 -20 0 0 {name=lhr lab=RST}
T {Switch controls} 0 440 0 0 0.4 0.4 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 200 560 0 0 {name=XDLY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 560 0 0 {name=ld1 lab=HOLD}
C {devices/lab_pin.sym} 240 560 0 1 {name=ld2 lab=HOLD_D}
T {HOLD delayed: break before make} 140 600 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 500 560 0 0 {name=XCHG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 540 0 0 {name=ld3 lab=RST}
C {devices/lab_pin.sym} 440 580 0 0 {name=ld4 lab=HOLD_D}
C {devices/lab_pin.sym} 560 560 0 1 {name=ld5 lab=CHARGE}
T {OR drives X in track and armed} 440 600 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 560 0 0 {name=XISO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 560 0 0 {name=ld6 lab=ARMED}
C {devices/lab_pin.sym} 840 560 0 1 {name=ld7 lab=ISOLATE}
T {S1 open from arming on} 740 600 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1100 560 0 0 {name=XSMP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 540 0 0 {name=ld8 lab=HOLD}
C {devices/lab_pin.sym} 1040 580 0 0 {name=ld9 lab=HOLD_D}
C {devices/lab_pin.sym} 1160 560 0 1 {name=ld10 lab=SAMPLE}
T {INP on IN, diode gate on MID} 1040 600 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1400 560 0 0 {name=XFOL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 540 0 0 {name=ld11 lab=HOLD}
C {devices/lab_pin.sym} 1340 580 0 0 {name=ld12 lab=HOLD_D}
C {devices/lab_pin.sym} 1460 560 0 1 {name=ld13 lab=FOLLOW}
T {INP on PEAK, mirror turned over} 1340 600 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1700 560 0 0 {name=XSEP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 540 0 0 {name=ld14 lab=HOLD_D}
C {devices/lab_pin.sym} 1640 580 0 0 {name=ld15 lab=ARMED}
C {devices/lab_pin.sym} 1760 560 0 1 {name=ld16 lab=SEPARATE}
T {PEAK off MID while armed} 1640 600 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 560 0 0 {name=XBAL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 560 0 0 {name=ld17 lab=RST}
C {devices/lab_pin.sym} 2040 560 0 1 {name=ld18 lab=BALANCE}
T {class-A balance outside reset} 1940 600 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2300 560 0 0 {name=XDIS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2260 560 0 0 {name=ld19 lab=RST}
C {devices/lab_pin.sym} 2340 560 0 1 {name=ld20 lab=DISCHARGE}
T {reset current} 2240 600 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2600 560 0 0 {name=XHB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 560 0 0 {name=ld21 lab=HOLD}
C {devices/lab_pin.sym} 2640 560 0 1 {name=ld22 lab=HELD}
T {output buffer} 2540 600 0 0 0.2 0.2 {}
