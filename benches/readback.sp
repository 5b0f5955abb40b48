MINTRA test charge read back against detector-model charges of 600, 6,000 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_cosim.spice

* Tester's current for a charge Q: ICAL = Q (N + 1) / T, with N = 40 ramp units and T = 200 ns
.param tq=20n echarge=1.602177e-19 ramp_units=40 tinj=200n
.param ical600={600*echarge*(ramp_units+1)/tinj} ical6k={6000*echarge*(ramp_units+1)/tinj}
.param ical27k={27000*echarge*(ramp_units+1)/tinj}

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA; 27,000, 600 and 6,000 e- in normal mode, in the order of the
* burst, each a 20 ns pulse of Q/tq between 2 ns edges, so that its area is Q
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 8u 0 8.002u {27000*echarge/tq} 8.02u {27000*echarge/tq} 8.022u 0
+ 24u 0 24.002u {600*echarge/tq} 24.02u {600*echarge/tq} 24.022u 0
+ 38u 0 38.002u {6000*echarge/tq} 38.02u {6000*echarge/tq} 38.022u 0)

* Read-out resets: at power-up, then after each detector charge
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 19u 0 19.005u {vdd} 20u {vdd} 20.005u 0
+ 33u 0 33.005u {vdd} 34u {vdd} 34.005u 0 47u 0 47.005u {vdd} 48u {vdd} 48.005u 0)
rrst rst_source rst 100

* Test mode from 54 us: TEST_EN, then START four cycles later for a burst of three
* injections (27,000, 600 and 6,000 e-) that the sequencer spaces
vrstn rstn_source 0 pwl(0 0 0.5u 0 0.505u {vdd})
rrstn rstn_source rst_n 100
vten ten_source 0 pwl(0 0 54u 0 54.005u {vdd})
rten ten_source test_en 100
vstart start_source 0 pwl(0 0 54.43u 0 54.435u {vdd} 54.93u {vdd} 54.935u 0)
rstart start_source start 100

* Clock from 53 us with 1.8 ns edges, rising at 53.025 us + k 100 ns. A marker source puts
* a breakpoint 0.2 ns after every rising crossing, so that the bridge into the sequencer
* sees each edge at the same delay while the time step grows freely in between.
bclk clk_source 0 v = time < 53u ? 0 : {vdd/2}*(1+tanh(20*sin(2*pi*10meg*(time-53u)-pi/2)))
rclk clk_source clk 100
vmark mark 0 pwl(0 0 53.0252u 0 53.1252u 1 53.2252u 0) r=53.0252u
rmark mark 0 1k

* Settings: INJ_CYCLES 2, BURST 3, high range, PEAK on TOUT
rinj0 inj0 0 100
vinj1 inj1_source 0 {vdd}
rinj1 inj1_source inj1 100
rinj2 inj2 0 100
rinj3 inj3 0 100
vburst0 burst0_source 0 {vdd}
rburst0 burst0_source burst0 100
vburst1 burst1_source 0 {vdd}
rburst1 burst1_source burst1 100
rburst2 burst2 0 100
rburst3 burst3 0 100
rlow lowrange_in 0 100
vsel sel_source 0 {vdd}
rsel sel_source sel_in 100

* The tester forces ICAL from its own supply, and changes it after each return
vtester tester 0 {vdd}
iical tester ical pwl(0 0 55u 0 55.1u {ical27k} 102u {ical27k} 102.1u {ical600} 148u {ical600} 148.1u {ical6k})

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
save v(xdut.shaper) v(peak) v(xdut.steer) v(xdut.ret) v(xdut.xinject.ramp) v(held)
tran 10n 169.5u 0 45n
wrdata readback.dat v(xdut.shaper) v(peak) v(xdut.steer) v(xdut.ret) v(xdut.xinject.ramp) v(held)
.endc
.end
