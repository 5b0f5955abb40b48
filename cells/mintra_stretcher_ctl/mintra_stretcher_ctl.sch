v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MINTRA peak stretcher control} -200 -440 0 0 0.8 0.8 {}
T {READY is set while DISC is low outside reset, and ARMED takes the next rising edge of DISC, so a reset that ends on a pulse's tail
cannot re-arm. SEEN records that the core charged while armed, and HOLD is set when STOP then rises. Each latch net carries a 0.3 pF MIM
unit so that a time step cannot flip it: ngspice otherwise took steps across DISC's and STOP's edges in which the latch nodes of
the cells settled on the wrong side (34 fF was not enough). FOLLOW, SAMPLE and CHARGE break before they make through the delay cell on HOLD.} -200 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 40 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 330 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p3 lab=DISC}
C {devices/ipin.sym} -200 200 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -200 260 0 0 {name=p5 lab=STOP}
C {devices/opin.sym} 1280 560 0 0 {name=p6 lab=CHARGE}
C {devices/opin.sym} 2340 560 0 0 {name=p7 lab=ISOLATE}
C {devices/opin.sym} 560 560 0 0 {name=p8 lab=SAMPLE}
C {devices/opin.sym} 920 560 0 0 {name=p9 lab=FOLLOW}
C {devices/opin.sym} 1640 560 0 0 {name=p10 lab=SEPARATE}
C {devices/opin.sym} 2700 560 0 0 {name=p11 lab=BALANCE}
C {devices/opin.sym} 3060 560 0 0 {name=p12 lab=DISCHARGE}
C {devices/opin.sym} 1980 560 0 0 {name=p13 lab=HELD}
T {Ready latch} -80 -160 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} -20 180 0 0 {name=XRS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N -200 160 -80 160 {lab=DISC}
N -200 200 -80 200 {lab=RST}
N 40 180 140 180 {lab=READY_SET}
C {devices/lab_wire.sym} 130 180 0 0 {name=l1 sig_type=std_logic lab=READY_SET}
C {sky130_stdcells/nor3_1.sym} 200 0 0 0 {name=XRL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 -40 0 0 {name=l2 sig_type=std_logic lab=ARMED}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=RST}
C {sky130_stdcells/nor2_1.sym} 200 160 2 1 {name=XRL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 260 0 280 0 {lab=READY}
N 280 0 280 100 {lab=READY}
N 280 100 110 100 {lab=READY}
N 110 100 110 140 {lab=READY}
N 110 140 140 140 {lab=READY}
N 280 0 480 0 {lab=READY}
N 480 0 480 270 {lab=READY}
C {devices/lab_wire.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=READY}
N 260 160 300 160 {lab=READY_N}
N 300 160 300 70 {lab=READY_N}
N 300 70 120 70 {lab=READY_N}
N 120 70 120 40 {lab=READY_N}
N 120 40 140 40 {lab=READY_N}
N 300 160 300 270 {lab=READY_N}
C {devices/lab_wire.sym} 300 240 0 0 {name=l5 sig_type=std_logic lab=READY_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=CXRLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CXRLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N -200 330 300 330 {lab=VSS}
N 300 330 480 330 {lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 240 350 0 0 0.2 0.2 {}
T {Arming latch} 680 -160 0 0 0.4 0.4 {}
N 480 0 600 0 {lab=READY}
N 600 0 600 200 {lab=READY}
N 600 200 680 200 {lab=READY}
C {sky130_stdcells/and2_1.sym} 740 180 0 0 {name=XAS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 160 0 0 {name=l6 sig_type=std_logic lab=DISC}
N 800 180 900 180 {lab=ARM_SET}
C {devices/lab_wire.sym} 890 180 0 0 {name=l7 sig_type=std_logic lab=ARM_SET}
C {sky130_stdcells/nor2_1.sym} 960 0 0 0 {name=XAL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 900 -20 0 0 {name=l8 sig_type=std_logic lab=RST}
C {sky130_stdcells/nor2_1.sym} 960 160 2 1 {name=XAL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1020 0 1040 0 {lab=ARMED}
N 1040 0 1040 100 {lab=ARMED}
N 1040 100 870 100 {lab=ARMED}
N 870 100 870 140 {lab=ARMED}
N 870 140 900 140 {lab=ARMED}
N 1040 0 1240 0 {lab=ARMED}
N 1240 0 1240 270 {lab=ARMED}
C {devices/lab_wire.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=ARMED}
N 1020 160 1060 160 {lab=ARMED_N}
N 1060 160 1060 70 {lab=ARMED_N}
N 1060 70 880 70 {lab=ARMED_N}
N 880 70 880 20 {lab=ARMED_N}
N 880 20 900 20 {lab=ARMED_N}
N 1060 160 1060 270 {lab=ARMED_N}
C {devices/lab_wire.sym} 1060 240 0 0 {name=l10 sig_type=std_logic lab=ARMED_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 300 0 0 {name=CXALQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 300 0 0 {name=CXALN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1060 330 1240 330 {lab=VSS}
N 980 330 1060 330 {lab=VSS}
C {devices/lab_pin.sym} 980 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 1000 350 0 0 0.2 0.2 {}
T {Charging-seen latch} 1440 -160 0 0 0.4 0.4 {}
N 1240 0 1360 0 {lab=ARMED}
N 1360 0 1360 200 {lab=ARMED}
N 1360 200 1440 200 {lab=ARMED}
C {sky130_stdcells/and2b_1.sym} 1500 180 0 0 {name=XSS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 160 0 0 {name=l12 sig_type=std_logic lab=STOP}
N 1560 180 1660 180 {lab=SEEN_SET}
C {devices/lab_wire.sym} 1650 180 0 0 {name=l13 sig_type=std_logic lab=SEEN_SET}
C {sky130_stdcells/nor2_1.sym} 1720 0 0 0 {name=XSL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l14 sig_type=std_logic lab=RST}
C {sky130_stdcells/nor2_1.sym} 1720 160 2 1 {name=XSL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1780 0 1800 0 {lab=SEEN}
N 1800 0 1800 100 {lab=SEEN}
N 1800 100 1630 100 {lab=SEEN}
N 1630 100 1630 140 {lab=SEEN}
N 1630 140 1660 140 {lab=SEEN}
N 1800 0 2000 0 {lab=SEEN}
N 2000 0 2000 270 {lab=SEEN}
C {devices/lab_wire.sym} 1920 0 0 0 {name=l15 sig_type=std_logic lab=SEEN}
N 1780 160 1820 160 {lab=SEEN_N}
N 1820 160 1820 70 {lab=SEEN_N}
N 1820 70 1640 70 {lab=SEEN_N}
N 1640 70 1640 20 {lab=SEEN_N}
N 1640 20 1660 20 {lab=SEEN_N}
N 1820 160 1820 270 {lab=SEEN_N}
C {devices/lab_wire.sym} 1820 240 0 0 {name=l16 sig_type=std_logic lab=SEEN_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CXSLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 300 0 0 {name=CXSLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1820 330 2000 330 {lab=VSS}
N 1740 330 1820 330 {lab=VSS}
C {devices/lab_pin.sym} 1740 330 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 1760 350 0 0 0.2 0.2 {}
T {Hold latch} 2200 -160 0 0 0.4 0.4 {}
N 2000 0 2120 0 {lab=SEEN}
N 2120 0 2120 160 {lab=SEEN}
N 2120 160 2200 160 {lab=SEEN}
C {sky130_stdcells/and2_1.sym} 2260 180 0 0 {name=XHS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2200 200 0 0 {name=l18 sig_type=std_logic lab=STOP}
N 2320 180 2420 180 {lab=HOLD_SET}
C {devices/lab_wire.sym} 2410 180 0 0 {name=l19 sig_type=std_logic lab=HOLD_SET}
C {sky130_stdcells/nor2_1.sym} 2480 0 0 0 {name=XHL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2420 -20 0 0 {name=l20 sig_type=std_logic lab=RST}
C {sky130_stdcells/nor2_1.sym} 2480 160 2 1 {name=XHL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 2540 0 2560 0 {lab=HOLD}
N 2560 0 2560 100 {lab=HOLD}
N 2560 100 2390 100 {lab=HOLD}
N 2390 100 2390 140 {lab=HOLD}
N 2390 140 2420 140 {lab=HOLD}
N 2560 0 2760 0 {lab=HOLD}
N 2760 0 2760 270 {lab=HOLD}
C {devices/lab_wire.sym} 2680 0 0 0 {name=l21 sig_type=std_logic lab=HOLD}
N 2540 160 2580 160 {lab=HOLD_N}
N 2580 160 2580 70 {lab=HOLD_N}
N 2580 70 2400 70 {lab=HOLD_N}
N 2400 70 2400 20 {lab=HOLD_N}
N 2400 20 2420 20 {lab=HOLD_N}
N 2580 160 2580 270 {lab=HOLD_N}
C {devices/lab_wire.sym} 2580 240 0 0 {name=l22 sig_type=std_logic lab=HOLD_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 300 0 0 {name=CXHLQ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 300 0 0 {name=CXHLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 2580 330 2760 330 {lab=VSS}
N 2500 330 2580 330 {lab=VSS}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {0.3 pF MIM on each latch net: an edge elsewhere cannot flip it} 2520 350 0 0 0.2 0.2 {}
T {Switch controls} -200 420 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 20 480 0 0 {name=l24 sig_type=std_logic lab=HOLD}
N 20 480 40 480 {lab=HOLD}
N 40 480 370 480 {lab=HOLD}
N 370 480 730 480 {lab=HOLD}
N 730 480 1840 480 {lab=HOLD}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 560 0 0 {name=XDLY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 40 480 40 560 {lab=HOLD}
N 40 560 60 560 {lab=HOLD}
N 140 560 160 560 {lab=HOLD_D}
N 160 560 160 660 {lab=HOLD_D}
N 160 660 390 660 {lab=HOLD_D}
N 390 660 750 660 {lab=HOLD_D}
N 750 660 1110 660 {lab=HOLD_D}
N 1110 660 1400 660 {lab=HOLD_D}
C {devices/lab_wire.sym} 300 660 0 0 {name=l25 sig_type=std_logic lab=HOLD_D}
T {HOLD delayed: break before make} -130 610 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 460 560 0 0 {name=XSMP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 370 480 370 540 {lab=HOLD}
N 370 540 400 540 {lab=HOLD}
N 390 660 390 580 {lab=HOLD_D}
N 390 580 400 580 {lab=HOLD_D}
N 520 560 560 560 {lab=SAMPLE}
T {INP on IN, diode gate on MID} 400 610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 820 560 0 0 {name=XFOL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 730 480 730 540 {lab=HOLD}
N 730 540 760 540 {lab=HOLD}
N 750 660 750 580 {lab=HOLD_D}
N 750 580 760 580 {lab=HOLD_D}
N 880 560 920 560 {lab=FOLLOW}
T {INP on PEAK, mirror turned over} 760 610 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1180 560 0 0 {name=XCHG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1120 540 0 0 {name=l26 sig_type=std_logic lab=RST}
N 1110 660 1110 580 {lab=HOLD_D}
N 1110 580 1120 580 {lab=HOLD_D}
N 1240 560 1280 560 {lab=CHARGE}
T {OR drives X in track and armed} 1120 610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1540 560 0 0 {name=XSEP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1400 660 1400 540 {lab=HOLD_D}
N 1400 540 1480 540 {lab=HOLD_D}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l27 sig_type=std_logic lab=ARMED}
N 1600 560 1640 560 {lab=SEPARATE}
T {PEAK off MID while armed} 1480 610 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1900 560 0 0 {name=XHB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N 1840 480 1840 560 {lab=HOLD}
N 1840 560 1860 560 {lab=HOLD}
N 1940 560 1980 560 {lab=HELD}
T {output buffer} 1860 610 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2260 560 0 0 {name=XISO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2220 560 0 0 {name=l28 sig_type=std_logic lab=ARMED}
N 2300 560 2340 560 {lab=ISOLATE}
T {S1 open from arming on} 2220 610 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2620 560 0 0 {name=XBAL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2580 560 0 0 {name=l29 sig_type=std_logic lab=RST}
N 2660 560 2700 560 {lab=BALANCE}
T {class-A balance outside reset} 2580 610 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2980 560 0 0 {name=XDIS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2940 560 0 0 {name=l30 sig_type=std_logic lab=RST}
N 3020 560 3060 560 {lab=DISCHARGE}
T {reset current} 2940 610 0 0 0.2 0.2 {}
