MINTRA channel mismatch sample: quiet window, 600 e- with its firing level, 13,500 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

.param tq=20n echarge=1.602177e-19
* Draw the transistors from their mismatch models
.param mc_mm_switch=1

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA; 600 e- for the hit and the threshold, then 13,500 and 27,000 e-
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 10u 0 10.002u {600*echarge/tq} 10.018u {600*echarge/tq} 10.02u 0
+ 26u 0 26.002u {13500*echarge/tq} 26.018u {13500*echarge/tq} 26.02u 0
+ 51u 0 51.002u {27000*echarge/tq} 51.018u {27000*echarge/tq} 51.02u 0)

* Read-out resets: at power-up, after the 600 e- hold, after the half-scale hold
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 21u 0 21.005u {vdd} 22u {vdd} 22.005u 0
+ 37u 0 37.005u {vdd} 38u {vdd} 38.005u 0)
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
save v(xdut.shaper) v(peak) v(disc) v(held) v(xdut.xshaper.v1)
tran 10n 61u 0 100n
wrdata mc.dat v(xdut.shaper) v(peak) v(disc) v(held) v(xdut.xshaper.v1)
.endc
.end
