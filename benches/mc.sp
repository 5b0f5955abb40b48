MINTRA channel mismatch sample: quiet window, a threshold search, 600, 13,500 and 27,000 e-

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param tq=18n echarge=1.602177e-19
* Draw the transistors from their mismatch models
.param mc_mm_switch=1

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF, 1 pA
cdet in 0 150f
ileak in 0 1p

* Threshold search: six pulses 8 us apart, each from the charge held on QSET (in thousands of
* electrons). After each window QSET steps down by the step if DISC fired, else up, so the
* search closes on the firing charge within 6.25 e- in the same transient.
cq qset 0 1p
rqset qset 0 1e12
vpreset preset 0 pwl(0 1 5u 1 5.01u 0)
bpreset 0 qset I = 1e-6 * v(preset) * (0.35 - v(qset))
vgate gate 0 pwl(0 0 10u 0 10.002u 1 10.018u 1 10.02u 0
+ 18u 0 18.002u 1 18.018u 1 18.02u 0
+ 26u 0 26.002u 1 26.018u 1 26.02u 0
+ 34u 0 34.002u 1 34.018u 1 34.02u 0
+ 42u 0 42.002u 1 42.018u 1 42.02u 0
+ 50u 0 50.002u 1 50.018u 1 50.02u 0)
bsearch in 0 I = v(gate) * v(qset) * 1e3 * echarge / tq
vwindow window 0 pwl(0 0 10u 0 10.002u 1 17u 1 17.002u 0
+ 18u 0 18.002u 1 25u 1 25.002u 0
+ 26u 0 26.002u 1 33u 1 33.002u 0
+ 34u 0 34.002u 1 41u 1 41.002u 0
+ 42u 0 42.002u 1 49u 1 49.002u 0
+ 50u 0 50.002u 1 57u 1 57.002u 0)
cfired fired 0 1p
rfired fired 0 1e12
bfire 0 fired I = 1e-5 * v(window) * u(v(disc) - {vdd/2}) * u(1 - v(fired))
vclear clear 0 pwl(0 0 17.4u 0 17.402u 1 17.8u 1 17.802u 0
+ 25.4u 0 25.402u 1 25.8u 1 25.802u 0
+ 33.4u 0 33.402u 1 33.8u 1 33.802u 0
+ 41.4u 0 41.402u 1 41.8u 1 41.802u 0
+ 49.4u 0 49.402u 1 49.8u 1 49.802u 0
+ 57.4u 0 57.402u 1 57.8u 1 57.802u 0)
bclear fired 0 I = 2e-5 * v(clear) * v(fired)
vstep step 0 pwl(0 0 17.1u 0 17.11u 0.2 17.19u 0.2 17.2u 0
+ 25.1u 0 25.11u 0.1 25.19u 0.1 25.2u 0
+ 33.1u 0 33.11u 0.05 33.19u 0.05 33.2u 0
+ 41.1u 0 41.11u 0.025 41.19u 0.025 41.2u 0
+ 49.1u 0 49.11u 0.0125 49.19u 0.0125 49.2u 0
+ 57.1u 0 57.11u 0.00625 57.19u 0.00625 57.2u 0)
bupdate 0 qset I = 1e-12 * v(step) / 90n * (1 - 2 * u(v(fired) - 0.5))

* Then 600, 13,500 and 27,000 e-
iq in 0 pwl(0 0 60u 0 60.002u {600*echarge/tq} 60.018u {600*echarge/tq} 60.02u 0
+ 70u 0 70.002u {13500*echarge/tq} 70.018u {13500*echarge/tq} 70.02u 0
+ 86u 0 86.002u {27000*echarge/tq} 86.018u {27000*echarge/tq} 86.02u 0)

* Read-out resets: at power-up, after the search, after the 600 e- pulse, after the half-scale hold
vrst rst_source 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 57.5u 0 57.505u {vdd} 59.5u {vdd} 59.505u 0
+ 65.5u 0 65.505u {vdd} 67.5u {vdd} 67.505u 0 80u 0 80.005u {vdd} 82u {vdd} 82.005u 0)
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
save v(xdut.shaper) v(peak) v(disc) v(held) v(xdut.xshaper.v1) v(qset)
* 20 ns steps: at 50 ns a retried step at a DISC edge flipped the stretcher control latches
tran 10n 96u 0 20n
wrdata mc.dat v(xdut.shaper) v(peak) v(disc) v(held) v(xdut.xshaper.v1) v(qset)
.endc
.end
