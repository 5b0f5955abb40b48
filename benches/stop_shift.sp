MINTRA channel, stop comparator moved by three sigma: one 600 e- pulse

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* The charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param q600=600 tq=18n echarge=1.602177e-19

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA leakage, one 600 e- charge at 10 us
cdet in 0 150f
ileak in 0 1p
iq in 0 pwl(0 0 10u 0 10.002u {q600*echarge/tq} 10.018u {q600*echarge/tq} 10.02u 0)

* Power-up reset, asserted from time zero so that the operating point finds the latches cleared
vrst rst_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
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

* reltol 1e-4 as in the sim bench, which keeps the control latches from flipping in retried steps
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* shifts
save v(xdut.shaper) v(peak) v(disc) v(held)
tran 10n 18u 0 20n
wrdata stop_shift.dat v(xdut.shaper) v(peak) v(disc) v(held)
.endc
.end
