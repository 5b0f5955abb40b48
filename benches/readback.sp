MINTRA test charge read back against detector-model charges of 600, 6,000 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_cosim.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param tq=18n echarge=1.602177e-19
* Tester's current for a charge Q: ICAL = Q (Cramp + Cinj) / (Cinj T), T = 200 ns
.param ramp_ratio=44.5 tinj=200n
.param ical600={600*echarge*ramp_ratio/tinj} ical6k={6000*echarge*ramp_ratio/tinj} ical27k={27000*echarge*ramp_ratio/tinj}

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA; 600, 6,000 and 27,000 e- in normal mode
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 10u 0 10.002u {600*echarge/tq} 10.018u {600*echarge/tq} 10.02u 0
+ 30u 0 30.002u {6000*echarge/tq} 30.018u {6000*echarge/tq} 30.02u 0
+ 50u 0 50.002u {27000*echarge/tq} 50.018u {27000*echarge/tq} 50.02u 0)

* Read-out resets: at power-up, then after the detector charges
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0 40u 0 40.005u {vdd} 41u {vdd} 41.005u 0
+ 60u 0 60.005u {vdd} 61u {vdd} 61.005u 0)
rrst rst_source rst 100

* Test mode from 70 us: one-injection bursts of 27,000, then 600, then 6,000 e-, each
* started once the previous burst's 15 us wait is over
* The clock runs from 79 us only, because each of its cycles costs the transient
* about 20 time steps
vclk clk_source 0 pulse(0 {vdd} 79u 2n 2n 48n 100n)
rclk clk_source clk 100
vrstn rstn_source 0 pwl(0 0 0.5u 0 0.505u {vdd})
rrstn rstn_source rst_n 100
vten ten_source 0 pwl(0 0 70u 0 70.005u {vdd})
rten ten_source test_en 100
vstart start_source 0 pwl(0 0 80u 0 80.005u {vdd} 81u {vdd} 81.005u 0 106u 0 106.005u {vdd} 107u {vdd} 107.005u 0
+ 132u 0 132.005u {vdd} 133u {vdd} 133.005u 0)
rstart start_source start 100
rinj0 inj0 0 100
vinj1 inj1_source 0 {vdd}
rinj1 inj1_source inj1 100
rinj2 inj2 0 100
rinj3 inj3 0 100
vburst0 burst0_source 0 {vdd}
rburst0 burst0_source burst0 100
rburst1 burst1 0 100
rburst2 burst2 0 100
rburst3 burst3 0 100
rlow lowrange_in 0 100
vsel sel_source 0 {vdd}
rsel sel_source sel_in 100
* The tester forces ICAL from its own supply; it changes only between injections
vtester tester 0 {vdd}
iical tester ical pwl(0 0 75u 0 75.1u {ical27k} 100u {ical27k} 100.1u {ical600} 126u {ical600} 126.1u {ical6k})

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
save v(xdut.shaper) v(peak) v(xdut.steer) v(held)
tran 10n 141u 0 100n
wrdata readback.dat v(xdut.shaper) v(peak) v(xdut.steer) v(held)
.endc
.end
