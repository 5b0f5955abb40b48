v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MINTRA peak stretcher core} -1200 -900 0 0 0.8 0.8 {}
T {Track: CHARGE and BALANCE high, S1 and S3 closed. OR sinks from the X diode, MCH sources into MID, MQ and MPD hold the class-A balance,
so VH and PEAK follow IN. Armed (ISOLATE, SEPARATE): S1 and S3 open, MID charges VH only through the diode MDI, which is one-way.
Hold (FOLLOW): INP moves to PEAK, the mirror diode moves to the right, OL drives X, and the amplifier buffers VH onto PEAK through MCH.
VH sees only S1 and MDI, both with PEAK on the far side. Reset (DISCHARGE): MRS pulls 2 uA out of MID, VH and PEAK, X is parked high.} -1200 -840 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1160 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1160 -640 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1160 -600 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -1160 -560 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -1160 -520 0 0 {name=p5 lab=CHARGE}
C {devices/ipin.sym} -1160 -480 0 0 {name=p6 lab=ISOLATE}
C {devices/ipin.sym} -1160 -440 0 0 {name=p7 lab=SAMPLE}
C {devices/ipin.sym} -1160 -400 0 0 {name=p8 lab=FOLLOW}
C {devices/ipin.sym} -1160 -360 0 0 {name=p9 lab=SEPARATE}
C {devices/ipin.sym} -1160 -320 0 0 {name=p10 lab=BALANCE}
C {devices/ipin.sym} -1160 -280 0 0 {name=p11 lab=DISCHARGE}
C {devices/opin.sym} -1160 -240 0 0 {name=p12 lab=PEAK}
C {devices/opin.sym} -1160 -200 0 0 {name=p13 lab=STOP}
T {Control complements} -960 -720 0 0 0.4 0.4 {}
T {minimum inverters, 0.42/0.84 um by 0.15 um:
they only drive switch gates} -960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -600 0 0 {name=MIIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -900 -480 0 0 {name=MIIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -880 -570 -880 -540 {lab=ISOLATE_B}
N -880 -540 -880 -510 {lab=ISOLATE_B}
N -920 -600 -920 -540 {lab=ISOLATE}
N -920 -540 -920 -480 {lab=ISOLATE}
C {devices/lab_pin.sym} -920 -540 0 0 {name=l1 lab=ISOLATE}
C {devices/lab_pin.sym} -880 -540 0 1 {name=l2 lab=ISOLATE_B}
C {devices/lab_pin.sym} -880 -630 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -880 -600 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -880 -480 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -880 -450 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -600 0 0 {name=MISP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -700 -480 0 0 {name=MISN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -680 -570 -680 -540 {lab=SAMPLE_B}
N -680 -540 -680 -510 {lab=SAMPLE_B}
N -720 -600 -720 -540 {lab=SAMPLE}
N -720 -540 -720 -480 {lab=SAMPLE}
C {devices/lab_pin.sym} -720 -540 0 0 {name=l7 lab=SAMPLE}
C {devices/lab_pin.sym} -680 -540 0 1 {name=l8 lab=SAMPLE_B}
C {devices/lab_pin.sym} -680 -630 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -680 -600 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -680 -480 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -680 -450 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -600 0 0 {name=MIFP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -500 -480 0 0 {name=MIFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -480 -570 -480 -540 {lab=FOLLOW_B}
N -480 -540 -480 -510 {lab=FOLLOW_B}
N -520 -600 -520 -540 {lab=FOLLOW}
N -520 -540 -520 -480 {lab=FOLLOW}
C {devices/lab_pin.sym} -520 -540 0 0 {name=l13 lab=FOLLOW}
C {devices/lab_pin.sym} -480 -540 0 1 {name=l14 lab=FOLLOW_B}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -480 -480 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MIPP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 -480 0 0 {name=MIPN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -280 -570 -280 -540 {lab=SEPARATE_B}
N -280 -540 -280 -510 {lab=SEPARATE_B}
N -320 -600 -320 -540 {lab=SEPARATE}
N -320 -540 -320 -480 {lab=SEPARATE}
C {devices/lab_pin.sym} -320 -540 0 0 {name=l19 lab=SEPARATE}
C {devices/lab_pin.sym} -280 -540 0 1 {name=l20 lab=SEPARATE_B}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l24 lab=VSS}
T {Input switches} -240 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -200 0 0 {name=MSIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -200 0 0 {name=MSIP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -160 -230 -40 -230 {lab=IN}
N -160 -170 -40 -170 {lab=INP}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l25 lab=IN}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l26 lab=SAMPLE}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l27 lab=SAMPLE_B}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -60 0 0 {name=MSFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -60 0 0 {name=MSFP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -160 -90 -40 -90 {lab=INP}
N -160 -30 -40 -30 {lab=PEAK}
N -40 -170 -40 -130 {lab=INP}
N -40 -130 -40 -90 {lab=INP}
N -40 -130 40 -130 {lab=INP}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l30 lab=INP}
C {devices/lab_pin.sym} -40 -30 0 1 {name=l31 lab=PEAK}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l32 lab=FOLLOW}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l33 lab=FOLLOW_B}
C {devices/lab_pin.sym} -160 -60 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -40 -60 0 1 {name=l35 lab=VDD}
T {lvt transmission gates, minimum size:
the pair's gates are the only load, and
a small INP kicks IN little on reconnection} -240 20 0 0 0.2 0.2 {}
T {Complementary folded-cascode amplifier} 560 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -600 0 0 {name=MPS1 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -480 0 0 {name=MPC1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -300 0 0 {name=MNC1 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 580 -180 0 0 {name=MNM1 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 -570 600 -540 {lab=FTL}
N 600 -540 600 -510 {lab=FTL}
N 600 -450 600 -390 {lab=OL}
N 600 -390 600 -330 {lab=OL}
N 600 -270 600 -240 {lab=FBL}
N 600 -240 600 -210 {lab=FBL}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 600 -600 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l40 lab=VCP}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l42 lab=VCN}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -600 0 0 {name=MPS2 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -480 0 0 {name=MPC2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -300 0 0 {name=MNC2 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 0 {name=MNM2 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 -570 1400 -540 {lab=FTR}
N 1400 -540 1400 -510 {lab=FTR}
N 1400 -450 1400 -390 {lab=OR}
N 1400 -390 1400 -330 {lab=OR}
N 1400 -270 1400 -240 {lab=FBR}
N 1400 -240 1400 -210 {lab=FBR}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l47 lab=PB}
C {devices/lab_pin.sym} 1400 -480 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l49 lab=VCP}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l51 lab=VCN}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l53 lab=VSS}
T {folded sources, 8/2 um lvt: 1 uA each, V_SD near
0.5 V from the stacked PB/VCP bias keeps them saturated} 1420 -640 0 0 0.2 0.2 {}
T {cascodes, 4/2 um: weak inversion, long L for
output resistance (offset moves with output level)} 1420 -520 0 0 0.2 0.2 {}
T {mirror 8/4 um, nf=2: low V_DS at saturation,
long L so its Early error stays under 0.1 mV} 1420 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -640 0 0 {name=MPT W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1000 -610 1000 -440 {lab=TAILP}
N 900 -440 1000 -440 {lab=TAILP}
N 1000 -440 1100 -440 {lab=TAILP}
N 900 -440 900 -410 {lab=TAILP}
N 1100 -440 1100 -410 {lab=TAILP}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l56 lab=PB}
T {2 uA tail: sets the most that X can carry} 1020 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -380 0 0 {name=MPH W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -380 0 1 {name=MPI W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -350 900 -240 {lab=FBL}
N 600 -240 900 -240 {lab=FBL}
N 1100 -350 1100 -240 {lab=FBR}
N 1100 -240 1400 -240 {lab=FBR}
C {devices/lab_pin.sym} 900 -380 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1100 -380 0 0 {name=l58 lab=VDD}
T {lvt pair, 2/1 um, bulk on VDD: works from the
0.25 V baseline; moderate inversion keeps the armed
loop below the X mirror pole at 25 nA} 700 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -60 0 0 {name=MNH W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -60 0 1 {name=MNI W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 -30 900 0 {lab=TAILN}
N 900 0 1000 0 {lab=TAILN}
N 1000 0 1100 0 {lab=TAILN}
N 1100 0 1100 -30 {lab=TAILN}
N 1000 0 1000 30 {lab=TAILN}
N 900 -90 760 -90 {lab=FTL}
N 760 -90 760 -540 {lab=FTL}
N 600 -540 760 -540 {lab=FTL}
N 1100 -90 1240 -90 {lab=FTR}
N 1240 -90 1240 -540 {lab=FTR}
N 1240 -540 1400 -540 {lab=FTR}
N 860 -380 860 -60 {lab=VH}
N 1140 -380 1140 -60 {lab=INP}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l59 lab=VH}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l60 lab=INP}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=MNT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 60 0 0 {name=l63 lab=IB}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l65 lab=VSS}
T {lvt pair 2/1 um, 0.5 uA tail: takes over
above 0.6 V, where the PMOS pair runs out at 1.62 V} 760 100 0 0 0.2 0.2 {}
N 560 -180 560 -120 {lab=GM}
N 560 -120 700 -120 {lab=GM}
N 700 -120 1300 -120 {lab=GM}
N 1300 -120 1360 -120 {lab=GM}
N 1360 -120 1360 -180 {lab=GM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -360 0 0 {name=MSML W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 600 -390 700 -390 {lab=OL}
N 700 -330 700 -120 {lab=GM}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l66 lab=FOLLOW_B}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -360 0 1 {name=MSMR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1300 -390 1400 -390 {lab=OR}
N 1300 -330 1300 -120 {lab=GM}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l68 lab=FOLLOW}
C {devices/lab_pin.sym} 1300 -360 0 0 {name=l69 lab=VSS}
T {mirror diode side: OL in track and armed,
OR in hold, which turns the output over while
VH keeps its own devices} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -420 0 1 {name=MSAL W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 -450 600 -450 {lab=OL}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l70 lab=X}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l71 lab=FOLLOW}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -420 0 0 {name=MSAR W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1400 -450 1500 -450 {lab=OR}
C {devices/lab_pin.sym} 1500 -390 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 1460 -420 0 0 {name=l74 lab=CHARGE}
C {devices/lab_pin.sym} 1500 -420 0 1 {name=l75 lab=VSS}
T {NMOS output switches: X sits 0.9 V below VDD
and must reach 0.45 V at 1.62 V, 3 uA} 1520 -460 0 0 0.2 0.2 {}
T {One-way charge path, T-switch and hold capacitor} 1620 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -560 0 0 {name=MXU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1640 -590 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1640 -560 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1600 -560 0 0 {name=l78 lab=BALANCE}
C {devices/lab_pin.sym} 1640 -530 0 0 {name=l79 lab=X}
T {parks X high in reset} 1560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -560 0 1 {name=MXD W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -560 0 0 {name=MCH W=2 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1780 -560 1810 -560 {lab=X}
N 1810 -560 1840 -560 {lab=X}
N 1740 -530 1740 -500 {lab=X}
N 1740 -500 1810 -500 {lab=X}
N 1810 -500 1810 -560 {lab=X}
N 1740 -500 1740 -450 {lab=X}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1880 -590 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1880 -560 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1740 -500 0 0 {name=l84 lab=X}
T {X diode and charge source, 1:2, regular pfet:
off at VDD - 0.5 V, 1 um length for matching; X takes
at most the PMOS pair's tail, so MCH sources 2.7 uA at
ss 1.62 V, above the 2 uA of a full-scale rise} 1900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -420 0 0 {name=MQS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -300 0 0 {name=MQ W=0.84 L=17 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 -390 1740 -330 {lab=QX}
C {devices/lab_pin.sym} 1700 -420 0 0 {name=l85 lab=BALANCE}
C {devices/lab_pin.sym} 1740 -420 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1700 -300 0 0 {name=l87 lab=IB}
C {devices/lab_pin.sym} 1740 -300 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -420 0 0 {name=MPDS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -300 0 0 {name=MPD W=1.68 L=17 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1880 -530 1880 -480 {lab=MID}
N 1880 -480 1880 -450 {lab=MID}
N 1880 -390 1880 -330 {lab=QM}
C {devices/lab_pin.sym} 1840 -420 0 0 {name=l90 lab=BALANCE}
C {devices/lab_pin.sym} 1880 -420 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l92 lab=IB}
C {devices/lab_pin.sym} 1880 -300 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1880 -270 0 1 {name=l94 lab=VSS}
T {class-A balance: 110 nA out of X and twice that
out of MID, both 17 um long; the amplifier then
carries no current at balance, and X stays fast} 1640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -420 0 0 {name=MRSS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -300 0 0 {name=MRS W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1880 -480 2000 -480 {lab=MID}
N 2000 -480 2000 -450 {lab=MID}
N 2000 -390 2000 -330 {lab=RS}
N 2000 -480 2120 -480 {lab=MID}
C {devices/lab_pin.sym} 1960 -420 0 0 {name=l95 lab=DISCHARGE}
C {devices/lab_pin.sym} 2000 -420 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l97 lab=IB}
C {devices/lab_pin.sym} 2000 -300 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l99 lab=VSS}
T {reset current 2 uA, twice the IB diode} 1960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -420 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -420 0 0 {name=MS1P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 -420 0 0 {name=MDI W=8 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2120 -480 2120 -450 {lab=MID}
N 2120 -450 2240 -450 {lab=MID}
N 2240 -450 2360 -450 {lab=MID}
N 2120 -390 2240 -390 {lab=VH}
N 2240 -390 2360 -390 {lab=VH}
N 2360 -390 2360 -330 {lab=VH}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l100 lab=ISOLATE_B}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2200 -420 0 0 {name=l102 lab=ISOLATE}
C {devices/lab_pin.sym} 2240 -420 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2360 -420 0 1 {name=l104 lab=VSS}
T {S1, lvt minimum: shorts the diode in track} 2080 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -560 0 0 {name=MDGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -560 0 0 {name=MDGP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -500 0 0 {name=MDGO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2320 -590 2440 -590 {lab=MID}
N 2320 -530 2440 -530 {lab=DG}
N 2440 -530 2540 -530 {lab=DG}
N 2320 -530 2320 -420 {lab=DG}
C {devices/lab_pin.sym} 2320 -590 0 0 {name=l105 lab=MID}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l106 lab=SAMPLE}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2400 -560 0 0 {name=l108 lab=SAMPLE_B}
C {devices/lab_pin.sym} 2440 -560 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2500 -500 0 0 {name=l110 lab=SAMPLE_B}
C {devices/lab_pin.sym} 2540 -500 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2540 -470 0 1 {name=l112 lab=VSS}
T {one-way diode MDI, lvt 8/0.5 um in two fingers: near weak
inversion at 2 uA, so the full-scale top (1.03 V at ff, 1.62 V)
fits under MCH; 1/2 um starved VH by 80 mV mid-rise, and 16 um
kicks VH down by 1 mV when its gate is tied low in hold} 2380 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -300 0 0 {name=CH1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -300 0 0 {name=CH2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -300 0 0 {name=CH3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -300 0 0 {name=CH4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
N 2160 -330 2260 -330 {lab=VH}
N 2260 -330 2360 -330 {lab=VH}
N 2360 -330 2460 -330 {lab=VH}
C {devices/lab_pin.sym} 2160 -330 0 0 {name=l113 lab=VH}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2360 -270 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2460 -270 0 0 {name=l117 lab=VSS}
T {hold capacitor, 2 pF: four equal 15.6 um MIM units
for a common-centroid layout; 3 and 4 pF bought armed-loop
margin on the drawn core but cost the read-out reset and
the full-scale slew (design notes)} 2160 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -420 0 0 {name=MS3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -420 0 0 {name=MS3P W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 -450 2740 -450 {lab=MID}
N 2620 -390 2740 -390 {lab=PEAK}
C {devices/lab_pin.sym} 2620 -450 0 0 {name=l118 lab=MID}
C {devices/lab_pin.sym} 2740 -390 0 1 {name=l119 lab=PEAK}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l120 lab=SEPARATE_B}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 2700 -420 0 0 {name=l122 lab=SEPARATE}
C {devices/lab_pin.sym} 2740 -420 0 1 {name=l123 lab=VDD}
T {S3: PEAK off MID while armed, on MID in
track and hold, so MID follows PEAK in hold} 2580 -360 0 0 0.2 0.2 {}
T {Stop comparator} 2920 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -640 0 0 {name=MDT W=1.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3060 -640 0 0 {name=l301 lab=X}
C {devices/lab_pin.sym} 3100 -670 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 3100 -640 0 1 {name=l303 lab=VDD}
N 3100 -610 3100 -600 {lab=DET}
N 3100 -600 3100 -520 {lab=DET}
T {MDT copies the X diode: its size and match
matter little, because the sink below
is sampled from its own current} 3140 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -440 0 0 {name=MDS1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3100 -440 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 3100 -410 0 1 {name=l305 lab=VSS}
N 3060 -440 3060 -380 {lab=SG}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -440 0 0 {name=MDS2 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3200 -440 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 3200 -410 0 1 {name=l307 lab=VSS}
N 3160 -440 3160 -380 {lab=SG}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -440 0 0 {name=MDS3 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 -440 0 1 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 3300 -410 0 1 {name=l309 lab=VSS}
N 3260 -440 3260 -380 {lab=SG}
N 3100 -470 3100 -520 {lab=DET}
N 3200 -470 3200 -520 {lab=DET}
N 2960 -520 3100 -520 {lab=DET}
N 3100 -520 3200 -520 {lab=DET}
N 3200 -520 3240 -520 {lab=DET}
N 2960 -380 3060 -380 {lab=SG}
N 3060 -380 3160 -380 {lab=SG}
N 3160 -380 3260 -380 {lab=SG}
C {devices/lab_wire.sym} 3140 -520 0 1 {name=l310 sig_type=std_logic lab=DET}
C {devices/lab_wire.sym} 3120 -380 0 1 {name=l311 sig_type=std_logic lab=SG}
T {sink units, nfet 0.42/16 um near 35 nA each, in moderate
inversion so that SG settles slowly. In track all
three sink what MDT gives; armed only two do, so
STOP rises once X carries less than two thirds
of its own current at rest} 3060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -540 0 0 {name=MDSE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3260 -540 0 0 {name=l312 lab=ISOLATE_B}
C {devices/lab_pin.sym} 3300 -540 0 1 {name=l313 lab=VSS}
N 3240 -520 3240 -570 {lab=DET}
N 3240 -570 3300 -570 {lab=DET}
N 3300 -510 3300 -490 {lab=DS3}
N 3300 -490 3300 -470 {lab=DS3}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -520 0 0 {name=MDSD W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l314 lab=ISOLATE_B}
C {devices/lab_pin.sym} 3420 -550 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 3420 -520 0 1 {name=l316 lab=VDD}
N 3420 -490 3300 -490 {lab=DS3}
C {devices/lab_wire.sym} 3360 -490 0 1 {name=l317 sig_type=std_logic lab=DS3}
T {armed, MDS3 keeps its current from VDD,
so its gate sees no channel-charge step} 3360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -480 0 0 {name=MDSB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -410 0 0 {name=MDSW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -480 0 0 {name=l318 lab=BALANCE}
C {devices/lab_pin.sym} 2960 -480 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2920 -410 0 0 {name=l320 lab=ISOLATE_B}
C {devices/lab_pin.sym} 2960 -410 0 1 {name=l321 lab=VSS}
N 2960 -510 2960 -520 {lab=DET}
N 2960 -450 2960 -440 {lab=DSW}
C {devices/lab_wire.sym} 2960 -445 0 1 {name=l322 sig_type=std_logic lab=DSW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -300 0 0 {name=MCSG W=10 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2960 -380 2960 -300 {lab=SG}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 3000 -300 0 1 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l325 lab=VDD}
T {MDSB and MDSW close the units' loop in track
and hold SG when armed and in reset. MCSG, lvt
10/10 um in inversion, adds 0.85 pF: SG settles in
about 0.5 us, so a pulse's rise moves it little} 2760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -520 0 0 {name=MRN W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -640 0 0 {name=MRP W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -640 0 0 {name=MSOP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -520 0 0 {name=MSON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -640 0 0 {name=MSBP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -520 0 0 {name=MSBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3100 -600 3660 -600 {lab=DET}
N 3660 -600 3660 -520 {lab=DET}
N 3660 -520 3680 -520 {lab=DET}
C {devices/lab_pin.sym} 3680 -640 0 0 {name=l326 lab=PB}
C {devices/lab_pin.sym} 3720 -670 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 3720 -640 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 3720 -520 0 1 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 3720 -490 0 1 {name=l330 lab=VSS}
N 3720 -610 3720 -580 {lab=SA}
N 3720 -580 3720 -550 {lab=SA}
N 3720 -580 3800 -580 {lab=SA}
N 3800 -640 3800 -580 {lab=SA}
N 3800 -580 3800 -520 {lab=SA}
N 3800 -640 3820 -640 {lab=SA}
N 3800 -520 3820 -520 {lab=SA}
C {devices/lab_wire.sym} 3760 -580 0 1 {name=l331 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 3860 -670 0 1 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 3860 -640 0 1 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 3860 -520 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 3860 -490 0 1 {name=l335 lab=VSS}
N 3860 -610 3860 -580 {lab=SB}
N 3860 -580 3860 -550 {lab=SB}
N 3860 -580 3940 -580 {lab=SB}
N 3940 -640 3940 -580 {lab=SB}
N 3940 -580 3940 -520 {lab=SB}
N 3940 -640 3960 -640 {lab=SB}
N 3940 -520 3960 -520 {lab=SB}
C {devices/lab_wire.sym} 3900 -580 0 1 {name=l336 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 4000 -670 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 4000 -640 0 1 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 4000 -520 0 1 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 4000 -490 0 1 {name=l340 lab=VSS}
N 4000 -610 4000 -580 {lab=STOP}
N 4000 -580 4000 -550 {lab=STOP}
N 4000 -580 4060 -580 {lab=STOP}
C {devices/lab_pin.sym} 4060 -580 0 1 {name=l341 lab=STOP}
T {MRN, lvt 0.84/0.5 um against MRP's 0.12 uA, reads DET
high down to about 0.3 V: DET sits at SG in track,
so STOP rests low there and at arming. Two minimum
inverters give STOP clean edges} 3660 -440 0 0 0.2 0.2 {}
T {Bias from IB} -240 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 520 0 0 {name=MB0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -160 490 -160 460 {lab=IB}
N -200 520 -200 460 {lab=IB}
N -200 460 -160 460 {lab=IB}
C {devices/lab_pin.sym} -160 460 0 1 {name=l135 lab=IB}
C {devices/lab_pin.sym} -160 520 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} -160 550 0 1 {name=l137 lab=VSS}
T {IB diode, 2/4 um: 1 uA in, every NMOS
source is a ratio of it} -240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 280 0 0 {name=MPB W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 400 0 0 {name=MCPB W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 20 520 0 0 {name=MBP W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 40 310 40 340 {lab=PB}
N 0 280 0 340 {lab=PB}
N 0 340 40 340 {lab=PB}
N 40 340 40 370 {lab=PB}
N 40 430 40 460 {lab=VCP}
N 0 400 0 460 {lab=VCP}
N 0 460 40 460 {lab=VCP}
N 40 460 40 490 {lab=VCP}
C {devices/lab_pin.sym} 40 250 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 40 280 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 40 400 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 40 340 0 1 {name=l141 lab=PB}
C {devices/lab_pin.sym} 40 460 0 1 {name=l142 lab=VCP}
C {devices/lab_pin.sym} 0 520 0 0 {name=l143 lab=IB}
C {devices/lab_pin.sym} 40 520 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 40 550 0 1 {name=l145 lab=VSS}
T {stacked PMOS diodes at 0.5 uA: PB for the tail and
folded sources, VCP one lvt V_SG lower, which leaves
the folded sources about 0.5 V} 80 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 280 0 0 {name=MB8 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=MCNB W=0.42 L=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 310 340 460 {lab=VCN}
N 340 460 340 490 {lab=VCN}
N 300 520 300 460 {lab=VCN}
N 300 460 340 460 {lab=VCN}
C {devices/lab_pin.sym} 340 250 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 340 280 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 300 280 0 0 {name=l148 lab=PB}
C {devices/lab_pin.sym} 340 460 0 1 {name=l149 lab=VCN}
C {devices/lab_pin.sym} 340 520 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 340 550 0 1 {name=l151 lab=VSS}
T {VCN: narrow 12 um lvt diode at 0.12 uA,
fold nodes near 0.15 V} 380 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l166 lab=FTL}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l167 lab=OL}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l168 lab=FBL}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l169 lab=GM}
C {devices/lab_pin.sym} 1400 -540 0 1 {name=l170 lab=FTR}
C {devices/lab_pin.sym} 1400 -390 0 1 {name=l171 lab=OR}
C {devices/lab_pin.sym} 1400 -240 0 1 {name=l172 lab=FBR}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l173 lab=TAILP}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l174 lab=TAILN}
C {devices/lab_pin.sym} 1740 -390 0 1 {name=l175 lab=QX}
C {devices/lab_pin.sym} 1880 -390 0 1 {name=l176 lab=QM}
C {devices/lab_pin.sym} 2000 -390 0 1 {name=l177 lab=RS}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l178 lab=MID}
C {devices/lab_pin.sym} 2440 -530 0 1 {name=l179 lab=DG}
