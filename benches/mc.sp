MINTRA channel mismatch sample: quiet window, a charge staircase for the threshold, 600, 13,500 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_cosim.spice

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

* Detector: 150 fF, 1 pA. A staircase from 100 to 600 e- every 6 us finds the firing
* charge in the same transient, because the co-simulated sequencer can't be reset
* between runs
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 10u 0 10.002u {100*echarge/tq} 10.018u {100*echarge/tq} 10.02u 0
+ 16u 0 16.002u {150*echarge/tq} 16.018u {150*echarge/tq} 16.02u 0
+ 22u 0 22.002u {200*echarge/tq} 22.018u {200*echarge/tq} 22.02u 0
+ 28u 0 28.002u {250*echarge/tq} 28.018u {250*echarge/tq} 28.02u 0
+ 34u 0 34.002u {300*echarge/tq} 34.018u {300*echarge/tq} 34.02u 0
+ 40u 0 40.002u {350*echarge/tq} 40.018u {350*echarge/tq} 40.02u 0
+ 46u 0 46.002u {400*echarge/tq} 46.018u {400*echarge/tq} 46.02u 0
+ 52u 0 52.002u {450*echarge/tq} 52.018u {450*echarge/tq} 52.02u 0
+ 58u 0 58.002u {500*echarge/tq} 58.018u {500*echarge/tq} 58.02u 0
+ 64u 0 64.002u {550*echarge/tq} 64.018u {550*echarge/tq} 64.02u 0
+ 70u 0 70.002u {600*echarge/tq} 70.018u {600*echarge/tq} 70.02u 0
+ 82u 0 82.002u {600*echarge/tq} 82.018u {600*echarge/tq} 82.02u 0
+ 96u 0 96.002u {13500*echarge/tq} 96.018u {13500*echarge/tq} 96.02u 0
+ 121u 0 121.002u {27000*echarge/tq} 121.018u {27000*echarge/tq} 121.02u 0)

* Read-out resets: at power-up, before and after the 600 e- pulse, after the half-scale hold
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 78u 0 78.005u {vdd} 79u {vdd} 79.005u 0 92u 0 92.005u {vdd} 93u {vdd} 93.005u 0
+ 106u 0 106.005u {vdd} 107u {vdd} 107.005u 0)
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
tran 10n 131u 0 100n
wrdata mc.dat v(xdut.shaper) v(peak) v(disc) v(held) v(xdut.xshaper.v1)
.endc
.end
