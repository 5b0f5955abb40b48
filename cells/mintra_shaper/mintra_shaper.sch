v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper: active CR-RC stage, inverter, Sallen-Key low-pass and baseline holder} -400 -640 0 0 0.5 0.5 {}
T {CR stage and A1: Cd into the virtual ground FB0, pole-zero MOS across Cd, Rd || Cf1 around A1} 0 -540 0 0 0.3 0.3 {}
T {Inverter A3: V1 = 2 REFI - V0 (gain 1.41), the holder's current into FBI sets the rest} 1480 -540 0 0 0.3 0.3 {}
T {Sallen-Key, gain 2, two poles} 2420 -540 0 0 0.3 0.3 {}
T {Baseline holder: slow OTA on OUT, integrator, degenerated current into FBI} 3500 -540 0 0 0.3 0.3 {}
T {Bias: unit diode, filtered PMOS gate line} 0 680 0 0 0.3 0.3 {}
T {REF: replica level through a MOS-resistor filter (REFI), buffered for the Sallen-Key gain leg (REF)} 700 680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=CSA}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=VGF}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=REP}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=VBL}
C {devices/opin.sym} -400 -90 0 0 {name=p7 lab=OUT}
C {devices/lab_pin.sym} 40 120 0 0 {name=l1 lab=CSA}
N 40 120 150 120 {lab=CSA}
C {sky130_fd_pr/res_high_po.sym} 180 120 1 0 {name=RCD W=0.35 L=174.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=VSS}
T {162k: Rcd Cd = 0.42 us, the low-pass pole} 110 150 0 0 0.2 0.2 {}
N 210 120 330 120 {lab=CSAR}
C {devices/lab_wire.sym} 270 120 0 0 {name=w1 lab=CSAR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 120 1 0 {name=CD model=cap_mim_m3_1 W=35.73 L=35.73 MF=1 spiceprefix=X}
T {2.6 pF = 75 Cf: the preamplifier settles in 0.1 us (10 pF left it a 1 us tail)} 300 180 0 0 0.2 0.2 {}
T {goes as 1/sqrt(300 G1)} 300 200 0 0 0.2 0.2 {}
N 390 120 780 120 {lab=FB0}
C {devices/lab_wire.sym} 720 120 0 0 {name=w2 lab=FB0}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 3 0 {name=MPZ W=0.6 L=5 nf=1 mult=75 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pole-zero: 75 copies of the discharge MOS at half its length,} 150 -90 0 0 0.2 0.2 {}
T {same gate; FB0 sits on IN, so VDS matches. At 10 um the copies'} 150 -70 0 0 0.2 0.2 {}
T {gate area made full scale 0.9 to 2.3% more than twice half scale} 150 -50 0 0 0.2 0.2 {}
N 230 0 80 0 {lab=CSA}
N 80 0 80 120 {lab=CSA}
N 290 0 430 0 {lab=FB0}
N 430 0 430 120 {lab=FB0}
C {devices/lab_pin.sym} 260 40 0 1 {name=l3 lab=VGF}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 190 0 0 {name=CX model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {1 pF: A1 sees a noise gain near 9} 520 250 0 0 0.2 0.2 {}
T {above the band, so it stays stable} 520 270 0 0 0.2 0.2 {}
N 600 120 600 160 {lab=FB0}
C {devices/lab_pin.sym} 600 220 0 0 {name=l5 lab=VSS}
C {devices/capa.sym} 680 190 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load} 700 210 0 0 0.2 0.2 {}
N 680 120 680 160 {lab=FB0}
C {devices/lab_pin.sym} 680 220 0 0 {name=l6 lab=VSS}
N 500 120 500 -300 {lab=FB0}
C {sky130_fd_pr/res_high_po.sym} 970 -150 3 0 {name=RD W=0.35 L=1517.2 model=res_high_po spiceprefix=X mult=1}
T {Rd 1.4M: Rd Cf1 = 0.42 us, the CR} 860 -110 0 0 0.2 0.2 {}
N 500 -150 940 -150 {lab=FB0}
N 1000 -150 1440 -150 {lab=V0}
C {devices/lab_pin.sym} 970 -130 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 -300 3 0 {name=CF1 model=cap_mim_m3_1 W=12.16 L=12.16 MF=1 spiceprefix=X}
T {Cf1 0.3 pF = Cd / 8.5: CR gain 8.5} 860 -350 0 0 0.2 0.2 {}
N 500 -300 940 -300 {lab=FB0}
N 1000 -300 1440 -300 {lab=V0}
N 1440 -300 1440 120 {lab=V0}
C {devices/lab_wire.sym} 1440 -60 0 0 {name=w3 lab=V0}
C {sky130_fd_pr/pfet_01v8.sym} 930 0 0 0 {name=MT1 W=16 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 8 uA: 8 unit fingers, pair noise} 870 45 0 0 0.2 0.2 {}
N 950 0 950 -30 {lab=VDD}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 910 0 0 0 {name=l9 lab=VBP}
N 950 30 950 60 {lab=T1}
N 820 60 1100 60 {lab=T1}
N 820 60 820 90 {lab=T1}
N 1100 60 1100 90 {lab=T1}
C {devices/lab_wire.sym} 1020 60 0 0 {name=w4 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=M1A W=300 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 820 90 820 120 {lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 120 0 1 {name=M1B W=300 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair 300 x 4 um, 2 uA a side, wells on the tail:} 780 -70 0 0 0.2 0.2 {}
T {low 1/f, and its long L keeps FB0 on REFI} 780 -50 0 0 0.2 0.2 {}
N 1100 90 1100 120 {lab=T1}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l10 lab=REFI}
N 820 150 820 230 {lab=D1A}
N 1100 150 1100 230 {lab=D1B}
C {devices/lab_wire.sym} 820 215 0 0 {name=w5 lab=D1A}
C {devices/lab_wire.sym} 1100 215 0 0 {name=w6 lab=D1B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 260 0 1 {name=M1C W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 260 0 0 {name=M1D W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt mirror: fits a 0.58 V input at ss 1.62 V} 870 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 260 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l12 lab=VSS}
N 860 260 1060 260 {lab=D1A}
N 900 260 900 190 {lab=D1A}
N 900 190 820 190 {lab=D1A}
N 820 290 820 330 {lab=S1C}
N 1100 290 1100 330 {lab=S1D}
C {devices/lab_wire.sym} 820 310 0 0 {name=w7 lab=S1C}
C {devices/lab_wire.sym} 1100 310 0 0 {name=w8 lab=S1D}
C {sky130_fd_pr/res_high_po.sym} 820 360 0 0 {name=RL1 W=0.35 L=64.84 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 360 0 0 {name=RL2 W=0.35 L=64.84 model=res_high_po spiceprefix=X mult=1}
T {60k, 0.12 V: the mirror's noise} 870 400 0 0 0.2 0.2 {}
T {falls to 4kT/R} 870 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 360 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 820 390 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=M1E W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage} 1270 330 0 0 0.2 0.2 {}
N 1340 260 1340 290 {lab=VSS}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l17 lab=VSS}
N 1100 190 1300 190 {lab=D1B}
N 1300 190 1300 260 {lab=D1B}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=M1F W=6 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 uA: drives Rd, Cf1 and Ri} 1260 45 0 0 0.2 0.2 {}
N 1340 0 1340 -30 {lab=VDD}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l19 lab=VBP}
N 1340 30 1340 230 {lab=V0}
N 1340 120 1440 120 {lab=V0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 120 2 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {Miller 1 pF} 1160 155 0 0 0.2 0.2 {}
N 1260 150 1260 190 {lab=D1B}
N 1260 90 1340 90 {lab=V0}
N 1440 120 1500 120 {lab=V0}
C {sky130_fd_pr/res_high_po.sym} 1530 120 1 0 {name=RI W=0.35 L=202.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1530 100 0 1 {name=l20 lab=VSS}
T {Ri 186k: shaper gain 24 uV/e at tt, 0.65 V for 27,000 e-} 1500 150 0 0 0.2 0.2 {}
N 1560 120 1680 120 {lab=FBI}
N 1620 120 1620 -150 {lab=FBI}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l21 lab=FBI}
C {sky130_fd_pr/res_high_po.sym} 1950 -150 3 0 {name=RFI W=0.35 L=287.02 model=res_high_po spiceprefix=X mult=1}
T {Rfi 262k = 1.41 Ri} 1870 -110 0 0 0.2 0.2 {}
N 1620 -150 1920 -150 {lab=FBI}
N 1980 -150 2340 -150 {lab=V1}
C {devices/lab_pin.sym} 1950 -130 0 1 {name=l22 lab=VSS}
N 1620 120 1620 160 {lab=FBI}
C {devices/capa.sym} 1620 190 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1830 0 0 0 {name=MT3 W=6 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 3 uA} 1770 45 0 0 0.2 0.2 {}
N 1850 0 1850 -30 {lab=VDD}
C {devices/lab_pin.sym} 1850 -30 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1810 0 0 0 {name=l25 lab=VBP}
N 1850 30 1850 60 {lab=T3}
N 1720 60 2000 60 {lab=T3}
N 1720 60 1720 90 {lab=T3}
N 2000 60 2000 90 {lab=T3}
C {devices/lab_wire.sym} 1920 60 0 0 {name=w9 lab=T3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=M3A W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1720 90 1720 120 {lab=T3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 120 0 1 {name=M3B W=80 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair 80 x 2 um: its noise counts} 1680 -70 0 0 0.2 0.2 {}
T {only after the CR gain of 8.5} 1680 -50 0 0 0.2 0.2 {}
N 2000 90 2000 120 {lab=T3}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l26 lab=REFI}
N 1720 150 1720 230 {lab=D3A}
N 2000 150 2000 230 {lab=D3B}
C {devices/lab_wire.sym} 1720 215 0 0 {name=w10 lab=D3A}
C {devices/lab_wire.sym} 2000 215 0 0 {name=w11 lab=D3B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 260 0 1 {name=M3C W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 260 0 0 {name=M3D W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt mirror} 1830 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2000 260 0 1 {name=l28 lab=VSS}
N 1760 260 1960 260 {lab=D3A}
N 1800 260 1800 190 {lab=D3A}
N 1800 190 1720 190 {lab=D3A}
N 1720 290 1720 330 {lab=S3C}
N 2000 290 2000 330 {lab=S3D}
C {devices/lab_wire.sym} 1720 310 0 0 {name=w12 lab=S3C}
C {devices/lab_wire.sym} 2000 310 0 0 {name=w13 lab=S3D}
C {sky130_fd_pr/res_high_po.sym} 1720 360 0 0 {name=RL5 W=0.35 L=108.72 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 360 0 0 {name=RL6 W=0.35 L=108.72 model=res_high_po spiceprefix=X mult=1}
T {100k, 0.1 V: quiet mirror} 1770 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 360 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2000 390 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 260 0 0 {name=M3E W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage} 2170 330 0 0 0.2 0.2 {}
N 2240 260 2240 290 {lab=VSS}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l33 lab=VSS}
N 2000 190 2200 190 {lab=D3B}
N 2200 190 2200 260 {lab=D3B}
C {sky130_fd_pr/pfet_01v8.sym} 2220 0 0 0 {name=M3F W=10 L=2 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA: V1 rises 0.6 V into Rfi} 2160 45 0 0 0.2 0.2 {}
T {and Rs1 without leaving class A} 2160 65 0 0 0.2 0.2 {}
N 2240 0 2240 -30 {lab=VDD}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l35 lab=VBP}
N 2240 30 2240 230 {lab=V1}
N 2240 120 2340 120 {lab=V1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 120 2 0 {name=CC3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {Miller 0.8 pF: 60 deg at tt} 2060 155 0 0 0.2 0.2 {}
N 2160 150 2160 190 {lab=D3B}
N 2160 90 2240 90 {lab=V1}
N 2340 120 2340 -300 {lab=V1}
C {devices/lab_wire.sym} 2340 -60 0 0 {name=w14 lab=V1}
N 2340 -300 2420 -300 {lab=V1}
C {sky130_fd_pr/res_high_po.sym} 2450 -300 1 0 {name=RS1 W=0.35 L=218.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2450 -320 0 1 {name=l36 lab=VSS}
T {200k} 2430 -270 0 0 0.2 0.2 {}
N 2480 -300 2620 -300 {lab=SKA}
C {devices/lab_wire.sym} 2590 -300 0 0 {name=w15 lab=SKA}
C {sky130_fd_pr/res_high_po.sym} 2650 -300 1 0 {name=RS2 W=0.35 L=218.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2650 -320 0 1 {name=l37 lab=VSS}
T {200k: low noise at the filter input} 2630 -270 0 0 0.2 0.2 {}
N 2680 -300 3040 -300 {lab=SKP}
N 3040 -300 3040 120 {lab=SKP}
C {devices/lab_wire.sym} 2950 -300 0 0 {name=w16 lab=SKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -240 0 0 {name=CS2 model=cap_mim_m3_1 W=40.1 L=40.1 MF=1 spiceprefix=X}
T {3.3 pF} 2820 -220 0 0 0.2 0.2 {}
N 2800 -300 2800 -270 {lab=SKP}
C {devices/lab_pin.sym} 2800 -210 0 0 {name=l38 lab=VSS}
N 2550 -300 2550 -420 {lab=SKA}
N 2550 -420 2770 -420 {lab=SKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -420 3 0 {name=CS1 model=cap_mim_m3_1 W=25.94 L=25.94 MF=1 spiceprefix=X}
T {1.4 pF = 0.42 C2: Q below 0.5, tau 0.42 us} 2680 -470 0 0 0.2 0.2 {}
N 2830 -420 3340 -420 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2830 0 0 0 {name=MT2 W=6 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 3 uA} 2770 45 0 0 0.2 0.2 {}
N 2850 0 2850 -30 {lab=VDD}
C {devices/lab_pin.sym} 2850 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2810 0 0 0 {name=l40 lab=VBP}
N 2850 30 2850 60 {lab=T2}
N 2720 60 3000 60 {lab=T2}
N 2720 60 2720 90 {lab=T2}
N 3000 60 3000 90 {lab=T2}
C {devices/lab_wire.sym} 2920 60 0 0 {name=w17 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 120 0 0 {name=M2A W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2720 90 2720 120 {lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 120 0 1 {name=M2B W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt pair: inputs down to 0.41 V} 2680 -70 0 0 0.2 0.2 {}
N 3000 90 3000 120 {lab=T2}
N 2720 150 2720 230 {lab=D2A}
N 3000 150 3000 230 {lab=D2B}
C {devices/lab_wire.sym} 2720 215 0 0 {name=w18 lab=D2A}
C {devices/lab_wire.sym} 3000 215 0 0 {name=w19 lab=D2B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 260 0 1 {name=M2C W=10 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 260 0 0 {name=M2D W=10 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt mirror, small VGS at ff} 2820 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 260 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 3000 260 0 1 {name=l42 lab=VSS}
N 2760 260 2960 260 {lab=D2A}
N 2800 260 2800 190 {lab=D2A}
N 2800 190 2720 190 {lab=D2A}
N 2720 290 2720 330 {lab=S2C}
N 3000 290 3000 330 {lab=S2D}
C {devices/lab_wire.sym} 2720 310 0 0 {name=w20 lab=S2C}
C {devices/lab_wire.sym} 3000 310 0 0 {name=w21 lab=S2D}
C {sky130_fd_pr/res_high_po.sym} 2720 360 0 0 {name=RL3 W=0.35 L=86.78 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3000 360 0 0 {name=RL4 W=0.35 L=86.78 model=res_high_po spiceprefix=X mult=1}
T {80k, 0.12 V} 2770 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 360 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 3000 390 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3220 260 0 0 {name=M2E W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage} 3170 330 0 0 0.2 0.2 {}
N 3240 260 3240 290 {lab=VSS}
C {devices/lab_pin.sym} 3240 290 0 1 {name=l47 lab=VSS}
N 3000 190 3200 190 {lab=D2B}
N 3200 190 3200 260 {lab=D2B}
C {sky130_fd_pr/pfet_01v8.sym} 3220 0 0 0 {name=M2F W=10 L=2 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA: full scale into C1,} 3160 45 0 0 0.2 0.2 {}
T {Rf2 and 1 pF without cut-off} 3160 65 0 0 0.2 0.2 {}
N 3240 0 3240 -30 {lab=VDD}
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l49 lab=VBP}
N 3240 30 3240 230 {lab=OUT}
N 3240 120 3340 120 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 120 2 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {Miller 1.5 pF} 3060 155 0 0 0.2 0.2 {}
N 3160 150 3160 190 {lab=D2B}
N 3160 90 3240 90 {lab=OUT}
N 3340 -420 3340 560 {lab=OUT}
C {devices/lab_pin.sym} 3340 -420 0 1 {name=l50 lab=OUT}
N 2680 120 2640 120 {lab=FB2}
N 2640 120 2640 590 {lab=FB2}
C {devices/lab_wire.sym} 2640 450 0 0 {name=w22 lab=FB2}
C {sky130_fd_pr/res_high_po.sym} 2990 560 1 0 {name=RF2 W=0.35 L=273.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2990 540 0 1 {name=l51 lab=VSS}
T {Rf2 = Rg2 = 250k: gain 2, low noise} 2880 590 0 0 0.2 0.2 {}
N 2640 560 2960 560 {lab=FB2}
N 3020 560 3340 560 {lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 2640 620 0 0 {name=RG2 W=0.35 L=273.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 620 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 2640 650 0 0 {name=l53 lab=REF}
N 3340 160 3400 160 {lab=OUT}
C {devices/capa.sym} 3400 190 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3400 220 0 0 {name=l54 lab=VSS}
N 3400 160 3470 160 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3470 190 0 0 {name=CO model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3470 220 0 0 {name=l113 lab=VSS}
T {Co 1.5 pF: bounds the output} 3420 240 0 0 0.2 0.2 {}
T {stage's wideband noise} 3420 260 0 0 0.2 0.2 {}
N 3340 -420 3520 -420 {lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 3550 -420 1 0 {name=RHF W=0.35 L=1096.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3550 -440 0 1 {name=l55 lab=VSS}
T {1 MOhm: keeps the holder pair's 7 pF off OUT} 3480 -390 0 0 0.2 0.2 {}
N 3580 -420 4120 -420 {lab=OUTF}
C {devices/lab_wire.sym} 3900 -420 0 0 {name=w23 lab=OUTF}
N 4120 -420 4120 -80 {lab=OUTF}
N 4120 -80 4060 -80 {lab=OUTF}
C {sky130_fd_pr/pfet_01v8.sym} 3530 -200 0 0 {name=MHB1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA} 3480 -160 0 0 0.2 0.2 {}
N 3550 -200 3550 -230 {lab=VDD}
C {devices/lab_pin.sym} 3550 -230 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 3510 -200 0 0 {name=l57 lab=VBP}
N 3550 -170 3550 -90 {lab=HB1}
C {devices/lab_wire.sym} 3550 -140 0 0 {name=w24 lab=HB1}
C {sky130_fd_pr/nfet_01v8.sym} 3570 -60 0 1 {name=MHB2 W=40 L=2 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3630 -60 0 0 {name=MHB3 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak-inversion divider: 1/100, 20 nA} 3480 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3550 -60 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 3550 -30 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 3650 -60 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 3650 -30 0 1 {name=l61 lab=VSS}
N 3590 -60 3610 -60 {lab=HB1}
N 3600 -60 3600 -120 {lab=HB1}
N 3600 -120 3550 -120 {lab=HB1}
C {sky130_fd_pr/pfet_01v8.sym} 3630 -200 0 0 {name=MHB4 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3650 -200 3650 -230 {lab=VDD}
C {devices/lab_pin.sym} 3650 -230 0 1 {name=l62 lab=VDD}
N 3650 -170 3650 -90 {lab=HB3}
N 3610 -200 3610 -140 {lab=HB3}
N 3610 -140 3650 -140 {lab=HB3}
N 3650 -120 3750 -120 {lab=HB3}
N 3750 -120 3750 -200 {lab=HB3}
N 3750 -200 3910 -200 {lab=HB3}
C {devices/lab_wire.sym} 3750 -160 0 0 {name=w25 lab=HB3}
C {sky130_fd_pr/pfet_01v8.sym} 3930 -200 0 0 {name=MHB5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/160: 1.3 nA tail, slew limits the step per pulse} 3960 -260 0 0 0.2 0.2 {}
N 3950 -200 3950 -230 {lab=VDD}
C {devices/lab_pin.sym} 3950 -230 0 1 {name=l63 lab=VDD}
N 3950 -170 3950 -140 {lab=HT}
N 3820 -140 4020 -140 {lab=HT}
N 3820 -140 3820 -110 {lab=HT}
N 4020 -140 4020 -110 {lab=HT}
C {devices/lab_wire.sym} 3880 -140 0 0 {name=w26 lab=HT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -80 0 0 {name=MH1 W=40 L=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 -80 0 1 {name=MH2 W=40 L=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair 800 um2: its offset sets the baseline} 3760 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3780 -80 0 0 {name=l64 lab=VBL}
C {devices/lab_pin.sym} 3820 -80 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 4020 -80 0 0 {name=l66 lab=VDD}
N 3820 -50 3820 10 {lab=HD1}
N 4020 -50 4020 10 {lab=VINT}
C {devices/lab_wire.sym} 3820 -5 0 0 {name=w27 lab=HD1}
C {sky130_fd_pr/nfet_01v8.sym} 3840 40 0 1 {name=MH3 W=40 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4000 40 0 0 {name=MH4 W=40 L=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror 800 um2: offset one to one} 3780 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3820 40 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 4020 40 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 3820 70 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l70 lab=VSS}
N 3860 40 3980 40 {lab=HD1}
N 3900 40 3900 -20 {lab=HD1}
N 3900 -20 3820 -20 {lab=HD1}
N 4020 -20 4200 -20 {lab=VINT}
C {devices/lab_wire.sym} 4120 -20 0 0 {name=w28 lab=VINT}
C {sky130_fd_pr/pfet_01v8.sym} 4220 -20 0 0 {name=MCH1 W=20 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 4220 100 0 0 {name=MCH2 W=20 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {integrator 6 pF to VDD:} 4260 -80 0 0 0.2 0.2 {}
T {VINT follows VDD ripple, so the} 4260 -60 0 0 0.2 0.2 {}
T {level-shift current does not} 4260 -40 0 0 0.2 0.2 {}
N 4240 -50 4240 -20 {lab=VDD}
N 4240 -20 4240 10 {lab=VDD}
C {devices/lab_pin.sym} 4240 -50 0 1 {name=l71 lab=VDD}
N 4240 70 4240 100 {lab=VDD}
N 4240 100 4240 130 {lab=VDD}
C {devices/lab_pin.sym} 4240 130 0 1 {name=l72 lab=VDD}
N 4200 -20 4200 100 {lab=VINT}
N 4200 100 4200 250 {lab=VINT}
N 4200 250 4300 250 {lab=VINT}
C {sky130_fd_pr/pfet_01v8.sym} 4320 250 0 0 {name=MHS W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {level shift into FBI, 0.6 to 2.5 uA} 4360 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4340 250 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 4340 160 0 0 {name=RS W=0.35 L=383.03 model=res_high_po spiceprefix=X mult=1}
T {350k: quiet, and VINT stays 0.25 to 0.4 V} 4360 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4320 160 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 4340 130 0 1 {name=l75 lab=VDD}
N 4340 190 4340 220 {lab=HS}
C {devices/lab_wire.sym} 4340 205 0 0 {name=w29 lab=HS}
N 4340 280 4340 320 {lab=FBI}
C {devices/lab_pin.sym} 4340 320 0 1 {name=l76 lab=FBI}
C {devices/lab_pin.sym} 60 800 0 0 {name=l77 lab=IB}
N 60 800 60 870 {lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 80 900 0 1 {name=MB0 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit diode, 1 uA} 0 970 0 0 0.2 0.2 {}
N 60 900 60 930 {lab=VSS}
C {devices/lab_pin.sym} 60 930 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 900 0 0 {name=MNB1 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA into the PMOS diode} 140 970 0 0 0.2 0.2 {}
N 180 900 180 930 {lab=VSS}
C {devices/lab_pin.sym} 180 930 0 1 {name=l79 lab=VSS}
N 100 900 140 900 {lab=IB}
N 120 900 120 850 {lab=IB}
N 120 850 60 850 {lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 160 760 0 0 {name=MPB0 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PMOS unit diode: 2 x 2 um, 1 uA} 190 700 0 0 0.2 0.2 {}
N 180 760 180 730 {lab=VDD}
C {devices/lab_pin.sym} 180 730 0 1 {name=l80 lab=VDD}
N 180 790 180 870 {lab=VBD}
N 140 760 140 820 {lab=VBD}
N 140 820 180 820 {lab=VBD}
C {devices/lab_wire.sym} 180 845 0 0 {name=w30 lab=VBD}
N 180 820 260 820 {lab=VBD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 290 800 1 0 {name=MRB1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 390 800 1 0 {name=MRB2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MOS resistors, 11 MOhm with 4.8 pF: 3 kHz} 250 870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 290 780 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 390 780 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 290 820 0 1 {name=l83 lab=VBD}
C {devices/lab_pin.sym} 390 820 0 1 {name=l84 lab=VBD}
N 320 820 360 820 {lab=BF1}
C {devices/lab_wire.sym} 340 820 0 0 {name=w31 lab=BF1}
N 420 820 520 820 {lab=VBP}
C {devices/lab_pin.sym} 470 820 0 0 {name=l85 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 540 820 0 0 {name=MBF W=40 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate capacitor to VDD} 560 870 0 0 0.2 0.2 {}
N 560 790 560 820 {lab=VDD}
N 560 820 560 850 {lab=VDD}
C {devices/lab_pin.sym} 560 790 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 700 820 0 0 {name=l87 lab=REP}
N 700 820 760 820 {lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 790 800 1 0 {name=MRR1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 890 800 1 0 {name=MRR2 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 990 800 1 0 {name=MRR3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1090 800 1 0 {name=MRR4 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four MOS resistors, 8 MOhm with 13 pF: 1.5 kHz;} 760 870 0 0 0.2 0.2 {}
T {REFI carries only gate current, so any drop stays below 1 mV} 760 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 790 780 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 890 780 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 990 780 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1090 780 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 790 820 0 1 {name=l92 lab=REP}
C {devices/lab_pin.sym} 890 820 0 1 {name=l93 lab=REP}
C {devices/lab_pin.sym} 990 820 0 1 {name=l94 lab=REP}
C {devices/lab_pin.sym} 1090 820 0 1 {name=l95 lab=REP}
N 820 820 860 820 {lab=RF1}
N 920 820 960 820 {lab=RF2}
N 1020 820 1060 820 {lab=RF3}
C {devices/lab_wire.sym} 840 820 0 0 {name=w32 lab=RF1}
C {devices/lab_wire.sym} 940 820 0 0 {name=w33 lab=RF2}
C {devices/lab_wire.sym} 1040 820 0 0 {name=w34 lab=RF3}
N 1120 820 1220 820 {lab=REFI}
C {devices/lab_pin.sym} 1170 820 0 0 {name=l96 lab=REFI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 820 0 0 {name=MRC W=40 L=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt gate capacitor: inverted at 0.58 V} 1200 940 0 0 0.2 0.2 {}
N 1260 790 1260 820 {lab=VSS}
N 1260 820 1260 850 {lab=VSS}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1630 760 0 0 {name=MRT W=4 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail 2 uA} 1570 805 0 0 0.2 0.2 {}
N 1650 760 1650 730 {lab=VDD}
C {devices/lab_pin.sym} 1650 730 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1610 760 0 0 {name=l99 lab=VBP}
N 1650 790 1650 820 {lab=RT}
N 1520 820 1800 820 {lab=RT}
N 1520 820 1520 850 {lab=RT}
N 1800 820 1800 850 {lab=RT}
C {devices/lab_wire.sym} 1720 820 0 0 {name=w35 lab=RT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 880 0 0 {name=MR1 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1520 850 1520 880 {lab=RT}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l100 lab=REF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 880 0 1 {name=MR2 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair 40 x 2 um, 1 uA a side: REF's noise} 1460 700 0 0 0.2 0.2 {}
T {reaches OUT once, through the Sallen-Key gain leg} 1460 720 0 0 0.2 0.2 {}
N 1800 850 1800 880 {lab=RT}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l101 lab=REFI}
N 1520 910 1520 990 {lab=RD1}
N 1800 910 1800 990 {lab=RD2}
C {devices/lab_wire.sym} 1520 975 0 0 {name=w36 lab=RD1}
C {devices/lab_wire.sym} 1800 975 0 0 {name=w37 lab=RD2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1020 0 1 {name=MR3 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1020 0 0 {name=MR4 W=8 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt mirror} 1630 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1020 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1800 1020 0 1 {name=l103 lab=VSS}
N 1560 1020 1760 1020 {lab=RD1}
N 1600 1020 1600 950 {lab=RD1}
N 1600 950 1520 950 {lab=RD1}
N 1520 1050 1520 1090 {lab=SR3}
N 1800 1050 1800 1090 {lab=SR4}
C {devices/lab_wire.sym} 1520 1070 0 0 {name=w38 lab=SR3}
C {devices/lab_wire.sym} 1800 1070 0 0 {name=w39 lab=SR4}
C {sky130_fd_pr/res_high_po.sym} 1520 1120 0 0 {name=RL7 W=0.35 L=86.78 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 1120 0 0 {name=RL8 W=0.35 L=86.78 model=res_high_po spiceprefix=X mult=1}
T {80k: quiet mirror} 1570 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 1120 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1020 0 0 {name=MR5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sinks Rg2's signal current} 1990 1090 0 0 0.2 0.2 {}
N 2040 1020 2040 1050 {lab=VSS}
C {devices/lab_pin.sym} 2040 1050 0 1 {name=l108 lab=VSS}
N 1800 950 2000 950 {lab=RD2}
N 2000 950 2000 1020 {lab=RD2}
C {sky130_fd_pr/pfet_01v8.sym} 2020 760 0 0 {name=MR6 W=6 L=2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 uA: Rg2's rest current and a 64 deg margin} 2060 730 0 0 0.2 0.2 {}
N 2040 760 2040 730 {lab=VDD}
C {devices/lab_pin.sym} 2040 730 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l110 lab=VBP}
N 2040 790 2040 990 {lab=REF}
N 2040 880 2140 880 {lab=REF}
C {devices/lab_pin.sym} 2140 880 0 1 {name=l111 lab=REF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 880 2 0 {name=CR1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {Miller 5 pF} 1870 915 0 0 0.2 0.2 {}
N 1960 910 1960 950 {lab=RD2}
N 1960 850 2040 850 {lab=REF}
N 2140 880 2140 910 {lab=REF}
C {devices/capa.sym} 2140 940 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l112 lab=VSS}
