MINTRA stretcher core alone: hold droop near full scale and near baseline

.param vbl=0.25 tau={2u/3} edge=5n
.func pulse(a, t0) {a*pwr(max(time-t0, 0)/tau/3, 3)*exp(3 - max(time-t0, 0)/tau)}

* Supply and bias as the bias block gives it
vvdd vdd 0 {vdd}
iib vdd ib 1u

* Shaper-like pulses through 1 kOhm: near full scale at 5 us, near baseline at 40 us
bshaper shaper 0 V = vbl + pulse(0.65, 5u) + pulse(0.02, 40u)
rshaper shaper in 1k

* Discriminator edges while each pulse is above threshold, and read-out resets
varm arm_source 0 pwl(0 0 5.6u 0 5.605u {vdd} 14u {vdd} 14.005u 0 41.2u 0 41.205u {vdd} 43.5u {vdd} 43.505u 0)
rarm arm_source arm 100
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 32u 0 32.005u {vdd} 33u {vdd} 33.005u 0)
rrst rst_source rst 100

* Loads: ADC and mux on PEAK, logic on HELD
cpeak peak 0 1.02p
cheld held 0 20f

xdut vdd 0 ib in arm rst peak held mintra_stretcher

.option gmin=1e-15

.control
set num_threads=1
save v(peak) v(held)
tran 20n 66u 0 100n
meas tran high_start find v(peak) at=8u
meas tran high_end find v(peak) at=28u
meas tran high_held find v(held) at=18u
meas tran low_start find v(peak) at=43u
meas tran low_end find v(peak) at=63u
meas tran low_held find v(held) at=53u
let droop_high_mv = abs(high_end - high_start)*1e3
let droop_low_mv = abs(low_end - low_start)*1e3
let droop_mv = 0.5*(droop_high_mv + droop_low_mv + abs(droop_high_mv - droop_low_mv))

print droop_high_mv droop_low_mv droop_mv high_held low_held
.endc
.end
