MINTRA channel with the detector model: 0, 600 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param q600=600 qfs=27000 tq=18n echarge=1.602177e-19

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
* The preamplifier's own supply, filtered on the board from the same rail
.param vddpa_offset=0
vvddpa vddpa 0 {vdd + vddpa_offset}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA leakage, each charge as a 20 ns current pulse of electrons
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 20u 0 20.002u {q600*echarge/tq} 20.018u {q600*echarge/tq} 20.02u 0
+ 40u 0 40.002u {qfs*echarge/tq} 40.018u {qfs*echarge/tq} 40.02u 0)

* Read-out resets: at power-up, after the 600 e- hold, and during the 27,000 e- tail while DISC is still high.
* The power-up reset is asserted from time zero, so that the operating point finds the stretcher's
* latches cleared, and lasts 5 us, because the 2 uA reset current needs 4 us to clear 4 pF from 1.98 V.
vrst rst_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 32u 0 32.005u {vdd} 34u {vdd} 34.005u 0 45u 0 45.005u {vdd} 47u {vdd} 47.005u 0)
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

* reltol 1e-4: the default 1e-3 of a 1 V level is twice the 0.5 mV held-error limit, and it also
* keeps the control latches from flipping in retried steps at DISC edges
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.shaper) v(peak) v(disc) v(held) v(vbl)
* Preamplifier output against the level where its load cascode leaves saturation
save v(xdut.csa) v(xdut.xcsa.pc) @m.xdut.xcsa.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
tran 10n 60u 0 100n
wrdata sim.dat v(xdut.shaper) v(peak) v(disc) v(held) v(vbl)
wrdata sim_csa.dat v(xdut.csa) v(xdut.xcsa.pc) @m.xdut.xcsa.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
