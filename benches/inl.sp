MINTRA channel held-peak linearity over eight charges from 600 to 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param tq=18n echarge=1.602177e-19

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA, one charge every 25 us; the sum stays inside the preamplifier range
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 10u 0 10.002u {600*echarge/tq} 10.018u {600*echarge/tq} 10.02u 0
+ 35u 0 35.002u {1500*echarge/tq} 35.018u {1500*echarge/tq} 35.02u 0
+ 60u 0 60.002u {3000*echarge/tq} 60.018u {3000*echarge/tq} 60.02u 0
+ 85u 0 85.002u {6000*echarge/tq} 85.018u {6000*echarge/tq} 85.02u 0
+ 110u 0 110.002u {10000*echarge/tq} 110.018u {10000*echarge/tq} 110.02u 0
+ 135u 0 135.002u {15000*echarge/tq} 135.018u {15000*echarge/tq} 135.02u 0
+ 160u 0 160.002u {21000*echarge/tq} 160.018u {21000*echarge/tq} 160.02u 0
+ 185u 0 185.002u {27000*echarge/tq} 185.018u {27000*echarge/tq} 185.02u 0)

* Read-out resets: from power-up to 5 us, then 2 us from 10 us after each charge
vrst rst_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 20u 0 20.005u {vdd} 22u {vdd} 22.005u 0
+ 45u 0 45.005u {vdd} 47u {vdd} 47.005u 0
+ 70u 0 70.005u {vdd} 72u {vdd} 72.005u 0
+ 95u 0 95.005u {vdd} 97u {vdd} 97.005u 0
+ 120u 0 120.005u {vdd} 122u {vdd} 122.005u 0
+ 145u 0 145.005u {vdd} 147u {vdd} 147.005u 0
+ 170u 0 170.005u {vdd} 172u {vdd} 172.005u 0
+ 195u 0 195.005u {vdd} 197u {vdd} 197.005u 0)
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
save v(xdut.shaper) v(peak) v(held)
* 20 ns steps: longer steps at DISC edges can flip the stretcher control latches
tran 10n 195u 0 20n
wrdata inl.dat v(xdut.shaper) v(peak) v(held)
.endc
.end
