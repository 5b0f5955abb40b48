MINTRA stretcher core alone: hold droop near full scale and near baseline

.param vbl=0.25 tau={2u/3} edge=5n
.func pulse(a, t0) {a*pwr(max(time-t0, 0)/tau/3, 3)*exp(3 - max(time-t0, 0)/tau)}

* Supply and bias as the bias block gives it
vvdd vdd 0 {vdd}
iib vdd ib 1u

* Shaper-like pulses through 1 kOhm: near full scale at 5 us, near baseline at 40 us
bshaper shaper 0 V = vbl + pulse(0.65, 5u) + pulse(0.02, 40u)
rshaper shaper in 1k

* Phase controls as the control cell sequences them, each through 100 Ohm with 5 ns edges.
* Reset 1 to 5 us and 32 to 36 us, armed at 5.6 us and 41.2 us, hold 3 us after each peak.
* CHARGE drops and FOLLOW rises 5 ns after HOLD, as the delay cell does.
.param rs1=1u re1=5u ta1=5.6u th1=10u rs2=32u re2=36u ta2=41.2u th2=45u
vdis dis_s 0 pwl(0 0 {rs1} 0 {rs1+edge} {vdd} {re1} {vdd} {re1+edge} 0 {rs2} 0 {rs2+edge} {vdd} {re2} {vdd} {re2+edge} 0)
vbal bal_s 0 pwl(0 {vdd} {rs1} {vdd} {rs1+edge} 0 {re1} 0 {re1+edge} {vdd} {rs2} {vdd} {rs2+edge} 0 {re2} 0 {re2+edge} {vdd})
vchg chg_s 0 pwl(0 {vdd} {rs1} {vdd} {rs1+edge} 0 {re1} 0 {re1+edge} {vdd} {th1+edge} {vdd} {th1+2*edge} 0
+ {rs2} 0 {re2+edge} 0 {re2+2*edge} {vdd} {th2+edge} {vdd} {th2+2*edge} 0)
viso iso_s 0 pwl(0 0 {ta1} 0 {ta1+edge} {vdd} {rs2} {vdd} {rs2+edge} 0 {ta2} 0 {ta2+edge} {vdd})
vsep sep_s 0 pwl(0 0 {ta1} 0 {ta1+edge} {vdd} {th1+edge} {vdd} {th1+2*edge} 0 {ta2} 0 {ta2+edge} {vdd} {th2+edge} {vdd} {th2+2*edge} 0)
vsmp smp_s 0 pwl(0 {vdd} {th1} {vdd} {th1+edge} 0 {rs2+edge} 0 {rs2+2*edge} {vdd} {th2} {vdd} {th2+edge} 0)
vfol fol_s 0 pwl(0 0 {th1+edge} 0 {th1+2*edge} {vdd} {rs2} {vdd} {rs2+edge} 0 {th2+edge} 0 {th2+2*edge} {vdd})
rdis dis_s discharge 100
rbal bal_s balance 100
rchg chg_s charge 100
riso iso_s isolate 100
rsep sep_s separate 100
rsmp smp_s sample 100
rfol fol_s follow 100

* Loads: ADC and mux on PEAK with the channel's 1 pF MIM beside the core, logic on STOP
cpeak peak 0 1.02p
xcpeak peak 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
cstop stop 0 5f

xdut vdd 0 ib in charge isolate sample follow separate balance discharge peak stop mintra_stretcher

.option gmin=1e-15

.control
set num_threads=1
save v(peak)
tran 20n 66u 0 100n
meas tran high_start find v(peak) at=12u
meas tran high_end find v(peak) at=32u
meas tran low_start find v(peak) at=46u
meas tran low_end find v(peak) at=66u
let droop_high_mv = abs(high_end - high_start)*1e3
let droop_low_mv = abs(low_end - low_start)*1e3
let droop_mv = 0.5*(droop_high_mv + droop_low_mv + abs(droop_high_mv - droop_low_mv))
let level_high = high_start
print droop_high_mv droop_low_mv droop_mv level_high
.endc
.end
