v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mintra_inject: calibration charge injector} -400 -1130 0 0 0.5 0.5 {}
T {ICAL is mirrored 1:1 (or 1:8 with LOWRANGE) and steered onto RAMP for the STEER window.
Between windows the current goes to DUMP, a follower at the ramp's level. During RET a follower
with a limited supply and a matched sink returns RAMP to X, the level of its replica. The supply
grows with the return units that the sequencer sets, one for each cycle of the window.} -400 -1085 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -980 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -950 0 0 {name=p2 lab=VSS}
T {logic in kit cells: STEER and RET act only in test mode} -400 -930 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=STEER}
C {devices/ipin.sym} -400 -780 0 0 {name=p7 lab=RET}
C {devices/ipin.sym} -400 -680 0 0 {name=p6 lab=LOWRANGE}
C {devices/ipin.sym} -400 -580 0 0 {name=p8 lab=TEN}
N -400 -880 -260 -880 {lab=STEER}
N -400 -780 -260 -780 {lab=RET}
N -400 -680 -260 -680 {lab=LOWRANGE}
N -400 -580 -300 -580 {lab=TEN}
T {return units from the sequencer, straight to their switches} -400 -540 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p10 lab=RU1}
C {devices/ipin.sym} -400 -470 0 0 {name=p11 lab=RU2}
C {devices/ipin.sym} -400 -440 0 0 {name=p12 lab=RU4}
C {devices/ipin.sym} -400 -410 0 0 {name=p13 lab=RU8}
C {devices/ipin.sym} -400 -380 0 0 {name=p14 lab=RU16}
C {sky130_stdcells/nand2_1.sym} -200 -860 0 0 {name=xnand_steer VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -840 0 0 {name=l1 sig_type=std_logic lab=TEN}
C {sky130_stdcells/inv_1.sym} -40 -860 0 0 {name=xinv_steer VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N -140 -860 -80 -860 {lab=SRB}
C {devices/lab_pin.sym} -140 -860 0 1 {name=l2 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 0 -860 0 1 {name=l3 sig_type=std_logic lab=SR}
C {sky130_stdcells/nand2_1.sym} -200 -760 0 0 {name=xnand_ret VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -740 0 0 {name=l4 sig_type=std_logic lab=TEN}
C {sky130_stdcells/inv_1.sym} -40 -760 0 0 {name=xinv_ret VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N -140 -760 -80 -760 {lab=RTB}
C {devices/lab_pin.sym} -140 -760 0 1 {name=l5 sig_type=std_logic lab=RTB}
C {devices/lab_pin.sym} 0 -760 0 1 {name=l6 sig_type=std_logic lab=RT}
C {sky130_stdcells/nor2_1.sym} -200 -660 0 0 {name=xnor_range VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -640 0 0 {name=l7 sig_type=std_logic lab=TENB}
C {sky130_stdcells/inv_1.sym} -40 -660 0 0 {name=xinv_range VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
N -140 -660 -80 -660 {lab=HIEN}
C {devices/lab_pin.sym} -140 -660 0 1 {name=l8 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 0 -660 0 1 {name=l9 sig_type=std_logic lab=LOWB}
C {sky130_stdcells/inv_1.sym} -260 -580 0 0 {name=xinv_ten VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -220 -580 0 1 {name=l10 sig_type=std_logic lab=TENB}
T {HIEN: all eight output units on CN; LOWB: seven to DUMP, 1:8} 60 -680 0 0 0.2 0.2 {}
T {bias: IB is VREF, the ramp's reference level} -400 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=IB}
N -400 -120 -180 -120 {lab=IB}
N -180 -120 -80 -120 {lab=IB}
N -180 -120 -180 -100 {lab=IB}
N -180 -100 -180 -90 {lab=IB}
N -220 -60 -220 -100 {lab=IB}
N -220 -100 -180 -100 {lab=IB}
N -80 -120 -80 -60 {lab=IB}
N -80 -60 -60 -60 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=MB0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -180 -60 -180 -30 {lab=VSS}
T {4/2: 1 uA diode near 0.6 V, reference of every NMOS mirror here} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -60 0 0 {name=MB1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -30 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -20 -60 -20 -30 {lab=VSS}
T {1/2: 0.25 uA into PB} -80 20 0 0 0.2 0.2 {}
N -20 -90 -20 -130 {lab=PB}
N -20 -130 -60 -130 {lab=PB}
N -60 -130 -60 -150 {lab=PB}
N -20 -180 -20 -130 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} -40 -180 0 1 {name=MB2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -60 -210 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -60 -180 -60 -210 {lab=VDD}
T {2/2: PMOS rail} -160 -250 0 0 0.2 0.2 {}
N -20 -180 40 -180 {lab=PB}
N 40 -180 100 -180 {lab=PB}
C {devices/lab_wire.sym} 40 -180 0 0 {name=l17 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 120 -180 0 0 {name=MVH W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -210 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 140 -180 140 -210 {lab=VDD}
N 140 -150 140 -110 {lab=VH}
N 140 -110 140 -90 {lab=VH}
N 100 -60 100 -110 {lab=VH}
N 100 -110 140 -110 {lab=VH}
C {devices/lab_wire.sym} 140 -110 0 1 {name=l20 sig_type=std_logic lab=VH}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MVD W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 140 -60 140 -30 {lab=VSS}
T {1/8 at 0.25 uA: VH near 0.65 V, the gate level of the steering pair} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -180 0 0 {name=MPS W=0.5 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l23 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 300 -180 300 -210 {lab=VDD}
N 300 -150 300 -110 {lab=VSN}
N 300 -110 300 -90 {lab=VSN}
N 260 -60 260 -110 {lab=VSN}
N 260 -110 300 -110 {lab=VSN}
C {devices/lab_wire.sym} 300 -110 0 1 {name=l26 sig_type=std_logic lab=VSN}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MSND W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 300 -60 300 -30 {lab=VSS}
T {0.5/15 and 0.42/1: 21 nA, the sink current of the return and its replica} 240 40 0 0 0.2 0.2 {}
T {ICAL mirror: cascoded input, 1:1 or 1:8 by range} 500 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} 500 -100 0 0 {name=p4 lab=ICAL}
N 500 -100 580 -100 {lab=ICAL}
N 580 -100 660 -100 {lab=ICAL}
N 660 -100 660 -50 {lab=ICAL}
N 620 100 580 100 {lab=ICAL}
N 580 100 580 -100 {lab=ICAL}
N 580 100 580 200 {lab=ICAL}
N 580 200 780 200 {lab=ICAL}
N 780 200 780 100 {lab=ICAL}
N 780 200 980 200 {lab=ICAL}
N 980 200 980 100 {lab=ICAL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -20 0 0 {name=MSI W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l29 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {copy of MSR and MSD: ID sits at CN's level, so input and output units see the same drain voltage} 700 -250 0 0 0.2 0.2 {}
N 660 10 660 40 {lab=ID}
N 660 40 660 70 {lab=ID}
C {devices/lab_wire.sym} 660 40 0 1 {name=l31 sig_type=std_logic lab=ID}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MIN W=16 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 660 100 660 130 {lab=VSS}
T {eight 2/4 units: 2.5 to 125 nA each, weak to moderate inversion} 520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MOA W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 130 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 820 100 820 130 {lab=VSS}
T {one unit, always on CN} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MOB W=14 L=4 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1020 100 1020 130 {lab=VSS}
T {seven units: on CN, or on DUMP for the low range} 960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {always on: matches MSB's drop} 840 -60 0 0 0.2 0.2 {}
N 820 10 820 40 {lab=OA}
N 820 40 820 70 {lab=OA}
C {devices/lab_wire.sym} 820 40 0 1 {name=l40 sig_type=std_logic lab=OA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l41 sig_type=std_logic lab=HIEN}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1020 10 1020 40 {lab=OB}
N 1020 40 1020 70 {lab=OB}
N 1020 40 1140 40 {lab=OB}
N 1140 40 1140 10 {lab=OB}
C {devices/lab_wire.sym} 1020 40 0 1 {name=l43 sig_type=std_logic lab=OB}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -20 0 1 {name=MSBD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l44 sig_type=std_logic lab=LOWB}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l46 sig_type=std_logic lab=DUMP}
T {1/0.15 switches: a few mV at 1 uA} 1060 -80 0 0 0.2 0.2 {}
N 820 -50 820 -130 {lab=CN}
N 820 -130 1020 -130 {lab=CN}
N 1020 -130 1020 -50 {lab=CN}
N 1020 -130 1300 -130 {lab=CN}
N 1300 -130 1520 -130 {lab=CN}
N 1520 -130 1640 -130 {lab=CN}
C {devices/lab_wire.sym} 1300 -130 0 0 {name=l47 sig_type=std_logic lab=CN}
C {devices/capa.sym} 1300 -100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {steering pair and dump follower} 1380 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=MSD W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -200 0 1 {name=MSR W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {lvt 4/0.5 pair: saturated from CN near 0.15 V to RAMP's lowest 0.38 V; one side always conducts} 1420 -100 0 0 0.2 0.2 {}
N 1520 -170 1520 -130 {lab=CN}
N 1640 -170 1640 -130 {lab=CN}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -360 0 0 {name=MGD1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 -390 0 1 {name=l51 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l52 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 1400 -360 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -260 0 0 {name=MGD0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -260 0 0 {name=l54 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1400 -260 1400 -230 {lab=VSS}
N 1400 -330 1400 -310 {lab=GD}
N 1400 -310 1400 -290 {lab=GD}
N 1400 -310 1460 -310 {lab=GD}
N 1460 -310 1460 -200 {lab=GD}
N 1460 -200 1480 -200 {lab=GD}
C {devices/lab_wire.sym} 1460 -310 0 1 {name=l57 sig_type=std_logic lab=GD}
T {gates swing VSS to VH only: little charge on the pair} 1180 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -360 0 1 {name=MGR1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -390 0 0 {name=l58 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 1800 -360 0 1 {name=l59 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1760 -360 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -260 0 1 {name=MGR0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1800 -260 0 1 {name=l61 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 1760 -230 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 1760 -260 1760 -230 {lab=VSS}
N 1760 -330 1760 -310 {lab=GR}
N 1760 -310 1760 -290 {lab=GR}
N 1760 -310 1700 -310 {lab=GR}
N 1700 -310 1700 -200 {lab=GR}
N 1700 -200 1680 -200 {lab=GR}
C {devices/lab_wire.sym} 1700 -310 0 0 {name=l64 sig_type=std_logic lab=GR}
N 1520 -230 1520 -450 {lab=DUMP}
N 1520 -490 1520 -450 {lab=DUMP}
N 1440 -450 1520 -450 {lab=DUMP}
N 1520 -450 1580 -450 {lab=DUMP}
C {devices/lab_wire.sym} 1520 -450 0 1 {name=l65 sig_type=std_logic lab=DUMP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -520 0 0 {name=MDF W=12 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l67 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {12/4 follower of VF: DUMP within 60 mV of RAMP's rest from 0 to 1.1 uA of dump current} 1340 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -420 0 0 {name=MDI W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l69 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 1440 -420 1440 -390 {lab=VSS}
T {0.25 uA standing current} 1240 -470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1580 -420 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 1640 -230 1640 -540 {lab=RAMP}
N 1640 -540 2500 -540 {lab=RAMP}
T {reference buffer: the OTA holds X, the source of a follower replica, at VREF} 900 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1020 0 1 {name=MA3 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -1050 0 0 {name=l73 sig_type=std_logic lab=VDD}
N 980 -1020 980 -1050 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -1020 0 0 {name=MA4 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -1050 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1160 -1020 1160 -1050 {lab=VDD}
T {lvt 2/2 mirror: room for VF up to 1.4 V at 1.62 V} 1200 -1080 0 0 0.2 0.2 {}
N 1020 -1020 1120 -1020 {lab=AA}
N 1020 -1020 1020 -970 {lab=AA}
N 1020 -970 980 -970 {lab=AA}
N 980 -990 980 -970 {lab=AA}
N 980 -970 980 -910 {lab=AA}
C {devices/lab_wire.sym} 980 -970 0 0 {name=l77 sig_type=std_logic lab=AA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -880 0 0 {name=MA1 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -880 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 980 -880 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -880 0 1 {name=MA2 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -880 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {lvt 4/2 pair: works at 0.55 to 0.65 V inputs} 780 -940 0 0 0.2 0.2 {}
N 1160 -990 1160 -950 {lab=VF}
N 1160 -950 1160 -910 {lab=VF}
N 1160 -950 1300 -950 {lab=VF}
N 1300 -950 1300 -880 {lab=VF}
N 1300 -950 1400 -950 {lab=VF}
C {devices/lab_wire.sym} 1300 -950 0 1 {name=l81 sig_type=std_logic lab=VF}
N 980 -850 980 -800 {lab=AT}
N 980 -800 1070 -800 {lab=AT}
N 1070 -800 1160 -800 {lab=AT}
N 1160 -800 1160 -850 {lab=AT}
N 1070 -800 1070 -780 {lab=AT}
C {devices/lab_wire.sym} 1070 -800 0 0 {name=l82 sig_type=std_logic lab=AT}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -750 0 0 {name=MAT W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1030 -750 0 0 {name=l83 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1070 -720 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 1070 -750 1070 -720 {lab=VSS}
T {1/2: 0.25 uA tail} 900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -880 0 0 {name=MFR W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 -910 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -880 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {replica of MFOL} 1380 -890 0 0 0.2 0.2 {}
N 1340 -850 1340 -830 {lab=X}
N 1340 -830 1340 -790 {lab=X}
N 1200 -880 1240 -880 {lab=X}
N 1240 -880 1240 -830 {lab=X}
N 1240 -830 1340 -830 {lab=X}
N 1340 -830 1400 -830 {lab=X}
C {devices/lab_wire.sym} 1240 -830 0 0 {name=l88 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -760 0 0 {name=MSNKR W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 -760 0 0 {name=l89 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 1340 -730 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 1340 -760 1340 -730 {lab=VSS}
T {replica of MSNK} 1380 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -800 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -920 0 0 {name=CVF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -890 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {0.5 pF: dominant pole, 88 deg margin} 1430 -960 0 0 0.2 0.2 {}
T {return: a follower from a limited supply against a matched sink, during RET only} 1900 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -860 0 1 {name=MRP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -890 0 0 {name=l146 sig_type=std_logic lab=VDD}
N 2360 -860 2360 -890 {lab=VDD}
N 2360 -830 2360 -800 {lab=PR}
N 2400 -860 2400 -800 {lab=PR}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -750 0 0 {name=MRN W=0.47 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2460 -750 0 0 {name=l147 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 2500 -720 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 2500 -750 2500 -720 {lab=VSS}
N 2500 -780 2500 -800 {lab=PR}
T {0.47 against 0.42: the sink's current and 2 to 3 nA more} 2420 -690 0 0 0.2 0.2 {}
N 1580 -800 1750 -800 {lab=PR}
N 1750 -800 1920 -800 {lab=PR}
N 1920 -800 2090 -800 {lab=PR}
N 2090 -800 2260 -800 {lab=PR}
N 2260 -800 2360 -800 {lab=PR}
N 2360 -800 2400 -800 {lab=PR}
N 2400 -800 2500 -800 {lab=PR}
C {devices/lab_wire.sym} 2360 -800 0 0 {name=l149 sig_type=std_logic lab=PR}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -770 0 0 {name=MRS16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -770 0 0 {name=l150 sig_type=std_logic lab=RU16}
C {devices/lab_pin.sym} 1580 -770 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -710 0 0 {name=MRU16 W=2 L=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -710 0 0 {name=l152 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1580 -680 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 1580 -710 1580 -680 {lab=VSS}
C {devices/lab_wire.sym} 1580 -740 0 0 {name=l154 sig_type=std_logic lab=RS16}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -770 0 0 {name=MRS8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1710 -770 0 0 {name=l155 sig_type=std_logic lab=RU8}
C {devices/lab_pin.sym} 1750 -770 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -710 0 0 {name=MRU8 W=1 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1710 -710 0 0 {name=l157 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1750 -680 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 1750 -710 1750 -680 {lab=VSS}
C {devices/lab_wire.sym} 1750 -740 0 0 {name=l159 sig_type=std_logic lab=RS8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -770 0 0 {name=MRS4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -770 0 0 {name=l160 sig_type=std_logic lab=RU4}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -710 0 0 {name=MRU4 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -710 0 0 {name=l162 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l163 sig_type=std_logic lab=VSS}
N 1920 -710 1920 -680 {lab=VSS}
C {devices/lab_wire.sym} 1920 -740 0 0 {name=l164 sig_type=std_logic lab=RS4}
C {sky130_fd_pr/nfet_01v8.sym} 2070 -770 0 0 {name=MRS2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2050 -770 0 0 {name=l165 sig_type=std_logic lab=RU2}
C {devices/lab_pin.sym} 2090 -770 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2070 -710 0 0 {name=MRU2A W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2050 -710 0 0 {name=l167 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 2090 -710 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2090 -740 0 0 {name=l169 sig_type=std_logic lab=RS2}
C {sky130_fd_pr/nfet_01v8.sym} 2070 -650 0 0 {name=MRU2B W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2050 -650 0 0 {name=l170 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 2090 -620 0 1 {name=l171 sig_type=std_logic lab=VSS}
N 2090 -650 2090 -620 {lab=VSS}
C {devices/lab_wire.sym} 2090 -680 0 0 {name=l172 sig_type=std_logic lab=RM2}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -770 0 0 {name=MRS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -770 0 0 {name=l173 sig_type=std_logic lab=RU1}
C {devices/lab_pin.sym} 2260 -770 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -710 0 0 {name=MRU1A W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -710 0 0 {name=l175 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 2260 -710 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2260 -740 0 0 {name=l177 sig_type=std_logic lab=RS1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -650 0 0 {name=MRU1B W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -650 0 0 {name=l178 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 2260 -620 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 2260 -650 2260 -620 {lab=VSS}
C {devices/lab_wire.sym} 2260 -680 0 0 {name=l180 sig_type=std_logic lab=RM1}
T {return units: one for each cycle of the window, so that the return current follows ICAL T.} 1540 -930 0 0 0.2 0.2 {}
T {Each sinks about ICAL/240 from PR, and a full-scale charge returns within RET at every window.} 1540 -910 0 0 0.2 0.2 {}
T {0.42/0.5 switches: RU1 to RU16 hold through a burst and are low in normal mode} 1540 -870 0 0 0.2 0.2 {}
T {16 units:} 1520 -645 0 0 0.2 0.2 {}
T {four 0.5/10 fingers} 1520 -628 0 0 0.2 0.2 {}
T {8 units:} 1690 -645 0 0 0.2 0.2 {}
T {two 0.5/10 fingers} 1690 -628 0 0 0.2 0.2 {}
T {4 units:} 1860 -645 0 0 0.2 0.2 {}
T {one 0.5/10} 1860 -628 0 0 0.2 0.2 {}
T {2 units:} 2030 -585 0 0 0.2 0.2 {}
T {two 0.5/10 in series} 2030 -568 0 0 0.2 0.2 {}
T {1 unit:} 2200 -585 0 0 0.2 0.2 {}
T {two 0.5/20 in series} 2200 -568 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -450 0 0 {name=MRL W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -450 0 0 {name=l106 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 2400 -480 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 2400 -450 2400 -480 {lab=VDD}
T {limiter: the follower can push at most its copy of PR} 2150 -500 0 0 0.2 0.2 {}
N 2400 -420 2400 -390 {lab=RD}
N 2400 -390 2400 -360 {lab=RD}
N 2400 -390 2450 -390 {lab=RD}
C {devices/lab_wire.sym} 2400 -390 0 0 {name=l109 sig_type=std_logic lab=RD}
C {devices/capa.sym} 2450 -360 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2450 -330 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -330 0 0 {name=MFOL W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {minimum size: weak inversion at 21 nA, 0.2 mV kick at the end of RET} 2150 -550 0 0 0.2 0.2 {}
N 2400 -300 2500 -300 {lab=RAMP}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -390 0 0 {name=MGF1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -420 0 1 {name=l112 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 2240 -390 0 0 {name=l113 sig_type=std_logic lab=RTB}
C {devices/lab_pin.sym} 2280 -390 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -270 0 0 {name=MGF0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 -270 0 0 {name=l115 sig_type=std_logic lab=RTB}
C {devices/lab_pin.sym} 2280 -240 0 1 {name=l116 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2280 -270 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 2280 -360 2280 -330 {lab=GF}
N 2280 -330 2280 -300 {lab=GF}
N 2280 -330 2360 -330 {lab=GF}
C {devices/lab_wire.sym} 2280 -330 0 0 {name=l118 sig_type=std_logic lab=GF}
T {GF: VF in RET, else VREF (off, 0.65 V swing)} 2000 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -160 0 0 {name=MGS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -190 0 1 {name=l119 sig_type=std_logic lab=VSN}
C {devices/lab_pin.sym} 2240 -160 0 0 {name=l120 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -100 0 0 {name=MGS0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l122 sig_type=std_logic lab=RTB}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l123 sig_type=std_logic lab=VSS}
N 2280 -100 2280 -70 {lab=VSS}
N 2280 -130 2320 -130 {lab=GS}
N 2320 -130 2360 -130 {lab=GS}
C {devices/lab_wire.sym} 2320 -130 0 0 {name=l125 sig_type=std_logic lab=GS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -130 0 0 {name=MSNK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 2400 -130 2400 -100 {lab=VSS}
T {sink: copy of VSN, 21 nA, so RAMP settles where X is} 2000 -40 0 0 0.2 0.2 {}
N 2400 -160 2500 -160 {lab=RAMP}
T {hold: a weak PMOS keeps RAMP at X outside RET} 1900 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 60 0 1 {name=MHR W=26 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l128 sig_type=std_logic lab=IB}
N 2140 60 2140 30 {lab=IB}
T {26/1 against two 0.42/8 in series: 1/1000, about 12 pA, 1 e- of noise} 1880 30 0 0 0.2 0.2 {}
N 2140 90 2140 110 {lab=VGH}
N 2140 110 2140 130 {lab=VGH}
N 2180 60 2180 110 {lab=VGH}
N 2180 110 2140 110 {lab=VGH}
N 2180 60 2330 60 {lab=VGH}
N 2330 60 2360 60 {lab=VGH}
N 2330 60 2330 150 {lab=VGH}
N 2330 150 2360 150 {lab=VGH}
C {devices/lab_wire.sym} 2330 60 0 0 {name=l130 sig_type=std_logic lab=VGH}
C {sky130_fd_pr/nfet_01v8.sym} 2120 160 0 0 {name=MHS1 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l131 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2140 160 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2140 190 0 0 {name=l133 sig_type=std_logic lab=HS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 220 0 0 {name=MHS2 W=0.5 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l134 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2140 250 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 2140 220 2140 250 {lab=VSS}
T {12 nA} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 60 0 0 {name=MHOLD2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l137 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l138 sig_type=std_logic lab=IB}
N 2400 90 2400 105 {lab=HM}
N 2400 105 2400 120 {lab=HM}
C {devices/lab_wire.sym} 2400 105 0 0 {name=l139 sig_type=std_logic lab=HM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 150 0 0 {name=MHOLD1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l140 sig_type=std_logic lab=IB}
N 2400 180 2500 180 {lab=RAMP}
N 2500 -540 2500 -300 {lab=RAMP}
N 2500 -300 2500 -160 {lab=RAMP}
N 2500 -160 2500 0 {lab=RAMP}
N 2500 0 2500 180 {lab=RAMP}
N 2500 180 2500 260 {lab=RAMP}
N 2500 0 2700 0 {lab=RAMP}
C {devices/lab_wire.sym} 2500 0 0 1 {name=l141 sig_type=std_logic lab=RAMP}
C {devices/capa.sym} 2500 290 0 0 {name=CW0 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {ramp node: Cinj and forty units of its own size} 2700 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -100 0 0 {name=CINJ model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {4/4 unit, as Cf: 1 mV on RAMP puts about 200 e- into OUT; top plate on OUT} 2740 -120 0 0 0.2 0.2 {}
N 2700 0 2700 -70 {lab=RAMP}
N 2700 -130 2700 -200 {lab=OUT}
N 2700 -200 2800 -200 {lab=OUT}
C {devices/iopin.sym} 2800 -200 0 0 {name=p9 lab=OUT}
T {Q = ICAL T / 41 rests on the count of units, so the MIM corner does not move it} 2780 300 0 0 0.2 0.2 {}
N 2700 0 2700 50 {lab=RAMP}
N 2700 50 2700 190 {lab=RAMP}
N 2700 50 2780 50 {lab=RAMP}
N 2780 50 2820 50 {lab=RAMP}
N 2820 50 2860 50 {lab=RAMP}
N 2860 50 2900 50 {lab=RAMP}
N 2900 50 2940 50 {lab=RAMP}
N 2940 50 2980 50 {lab=RAMP}
N 2980 50 3020 50 {lab=RAMP}
N 3020 50 3060 50 {lab=RAMP}
N 3060 50 3100 50 {lab=RAMP}
N 3100 50 3140 50 {lab=RAMP}
N 3140 50 3180 50 {lab=RAMP}
N 3180 50 3220 50 {lab=RAMP}
N 3220 50 3260 50 {lab=RAMP}
N 3260 50 3300 50 {lab=RAMP}
N 3300 50 3340 50 {lab=RAMP}
N 3340 50 3380 50 {lab=RAMP}
N 3380 50 3420 50 {lab=RAMP}
N 3420 50 3460 50 {lab=RAMP}
N 3460 50 3500 50 {lab=RAMP}
N 3500 50 3540 50 {lab=RAMP}
N 2780 110 2820 110 {lab=VSS}
N 2820 110 2860 110 {lab=VSS}
N 2860 110 2900 110 {lab=VSS}
N 2900 110 2940 110 {lab=VSS}
N 2940 110 2980 110 {lab=VSS}
N 2980 110 3020 110 {lab=VSS}
N 3020 110 3060 110 {lab=VSS}
N 3060 110 3100 110 {lab=VSS}
N 3100 110 3140 110 {lab=VSS}
N 3140 110 3180 110 {lab=VSS}
N 3180 110 3220 110 {lab=VSS}
N 3220 110 3260 110 {lab=VSS}
N 3260 110 3300 110 {lab=VSS}
N 3300 110 3340 110 {lab=VSS}
N 3340 110 3380 110 {lab=VSS}
N 3380 110 3420 110 {lab=VSS}
N 3420 110 3460 110 {lab=VSS}
N 3460 110 3500 110 {lab=VSS}
N 3500 110 3540 110 {lab=VSS}
C {devices/lab_pin.sym} 3540 110 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 80 0 0 {name=CR1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 80 0 0 {name=CR2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 80 0 0 {name=CR3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 80 0 0 {name=CR4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 80 0 0 {name=CR5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 80 0 0 {name=CR6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 80 0 0 {name=CR7 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 80 0 0 {name=CR8 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 80 0 0 {name=CR9 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3140 80 0 0 {name=CR10 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 80 0 0 {name=CR11 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 80 0 0 {name=CR12 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 80 0 0 {name=CR13 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 80 0 0 {name=CR14 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 80 0 0 {name=CR15 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 80 0 0 {name=CR16 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 80 0 0 {name=CR17 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 80 0 0 {name=CR18 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 80 0 0 {name=CR19 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 80 0 0 {name=CR20 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 2700 190 2780 190 {lab=RAMP}
N 2780 190 2820 190 {lab=RAMP}
N 2820 190 2860 190 {lab=RAMP}
N 2860 190 2900 190 {lab=RAMP}
N 2900 190 2940 190 {lab=RAMP}
N 2940 190 2980 190 {lab=RAMP}
N 2980 190 3020 190 {lab=RAMP}
N 3020 190 3060 190 {lab=RAMP}
N 3060 190 3100 190 {lab=RAMP}
N 3100 190 3140 190 {lab=RAMP}
N 3140 190 3180 190 {lab=RAMP}
N 3180 190 3220 190 {lab=RAMP}
N 3220 190 3260 190 {lab=RAMP}
N 3260 190 3300 190 {lab=RAMP}
N 3300 190 3340 190 {lab=RAMP}
N 3340 190 3380 190 {lab=RAMP}
N 3380 190 3420 190 {lab=RAMP}
N 3420 190 3460 190 {lab=RAMP}
N 3460 190 3500 190 {lab=RAMP}
N 3500 190 3540 190 {lab=RAMP}
N 2780 250 2820 250 {lab=VSS}
N 2820 250 2860 250 {lab=VSS}
N 2860 250 2900 250 {lab=VSS}
N 2900 250 2940 250 {lab=VSS}
N 2940 250 2980 250 {lab=VSS}
N 2980 250 3020 250 {lab=VSS}
N 3020 250 3060 250 {lab=VSS}
N 3060 250 3100 250 {lab=VSS}
N 3100 250 3140 250 {lab=VSS}
N 3140 250 3180 250 {lab=VSS}
N 3180 250 3220 250 {lab=VSS}
N 3220 250 3260 250 {lab=VSS}
N 3260 250 3300 250 {lab=VSS}
N 3300 250 3340 250 {lab=VSS}
N 3340 250 3380 250 {lab=VSS}
N 3380 250 3420 250 {lab=VSS}
N 3420 250 3460 250 {lab=VSS}
N 3460 250 3500 250 {lab=VSS}
N 3500 250 3540 250 {lab=VSS}
C {devices/lab_pin.sym} 3540 250 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 220 0 0 {name=CR21 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 220 0 0 {name=CR22 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 220 0 0 {name=CR23 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 220 0 0 {name=CR24 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 220 0 0 {name=CR25 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 220 0 0 {name=CR26 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 220 0 0 {name=CR27 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 220 0 0 {name=CR28 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 220 0 0 {name=CR29 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3140 220 0 0 {name=CR30 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 220 0 0 {name=CR31 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 220 0 0 {name=CR32 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 220 0 0 {name=CR33 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 220 0 0 {name=CR34 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 220 0 0 {name=CR35 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 220 0 0 {name=CR36 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 220 0 0 {name=CR37 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 220 0 0 {name=CR38 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 220 0 0 {name=CR39 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 220 0 0 {name=CR40 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
