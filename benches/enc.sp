MINTRA channel equivalent noise charge from .noise at the shaper output

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param q600=600 tq=18n echarge=1.602177e-19

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF and 1 pA; a resistor whose thermal noise equals the leakage shot
* noise (2qI = 4kT/R at 27 C) sits behind a blocking capacitor, because ngspice
* current sources are silent
cdet in 0 150f
ileak in 0 1p
rleak_noise in leak_block 51.74g temp=27
cleak_block leak_block 0 1u
iq in 0 dc 0 ac 1 pwl(0 0 5u 0 5.002u {q600*echarge/tq} 5.018u {q600*echarge/tq} 5.02u 0)
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0)
rrst rst_source rst 100

* Normal mode: test pins low, sequencer reset at start, clock held
vrstn rstn_source 0 pwl(0 0 0.5u 0 0.505u {vdd})
rrstn rstn_source rst_n 100
rclk clk 0 100
rten test_en 0 100
rstart start 0 100
rinj0 inj0 0 100
rinj1 inj1 0 100
rinj2 inj2 0 100
rinj3 inj3 0 100
rburst0 burst0 0 100
rburst1 burst1 0 100
rburst2 burst2 0 100
rburst3 burst3 0 100
rlow lowrange_in 0 100
rsel sel_in 0 100
iical ical 0 0

* Loads: ADC on PEAK, tester on TOUT, logic on the flags
cpeak peak 0 1p
ctout tout 0 20p
cdisc disc 0 20f
cheld held 0 20f

xdut vdd 0 vddpa in vbl vth ical rst clk rst_n test_en start inj0 inj1 inj2 inj3 burst0 burst1 burst2 burst3
+ lowrange_in sel_in disc held peak tout busy hits0 hits1 hits2 hits3 hits4 hits5 hits6 hits7 mintra_channel

.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xdut.shaper) iq dec 20 1 100meg 1
setplot noise1
wrdata enc_total.dat onoise_spectrum
wrdata enc_feedback.dat onoise.m.xdut.xcsa.xmf.msky130_fd_pr__nfet_01v8
wrdata enc_rd.dat onoise_r.xdut.xshaper.xrd.rbody onoise_r.xdut.xshaper.xrd.rhead
wrdata enc_reference.dat onoise.m.xdut.xshaper.xmr1.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xshaper.xmr2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xshaper.xmr3.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xshaper.xmr4.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xshaper.xmr5.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xshaper.xmr6.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xshaper.xmrt.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xshaper.xmpr.msky130_fd_pr__pfet_01v8

* Every device of the injector, for the ramp node's share
wrdata enc_ramp.dat onoise.m.xdut.xinject.xma1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xinject.xma2.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xinject.xma3.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xinject.xma4.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xinject.xmat.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmb0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmb1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmb2.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xinject.xmdf.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmdi.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmfol.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmfr.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgd0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgd1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgf0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgf1.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xinject.xmgr0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgr1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgs0.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmgs1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmhold1.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xinject.xmhold2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xinject.xmhr.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xinject.xmhs1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmhs2.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmin.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmoa.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmob.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmps.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xinject.xmrc1.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmrc2.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmrl.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xinject.xmrn.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmrp.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xinject.xmsa.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsb.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsbd.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsd.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xinject.xmsi.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xinject.xmsnd.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsnk.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsnkr.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmsr.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xinject.xmvd.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xinject.xmvh.msky130_fd_pr__pfet_01v8

* Measure the gain per electron on the same circuit
setplot const
save v(xdut.shaper)
tran 10n 20u 0 100n
wrdata enc_pulse.dat v(xdut.shaper)
.endc
.end
