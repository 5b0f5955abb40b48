MINTRA channel supply power at idle, normal mode

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector with no charge, read-out reset low
cdet in 0 150f
ileak in 0 1p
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

.option gmin=1e-15

.control
set num_threads=1
save i(vvdd) v(vdd) i(vvddpa) v(vddpa)
tran 20n 30u 0 100n
let supply_power = -i(vvdd)*v(vdd) - i(vvddpa)*v(vddpa)
meas tran mean_power avg supply_power from=20u to=30u
let power_uw = mean_power*1e6
print power_uw
.endc
.end
