MINTRA peak stretcher block bench

* Corner runs change the corner name, supply and temperature on these three lines
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/mintra_stretcher.spice
.include ../../build/netlist/mintra_stretcher_ctl.spice
.option gmin=1e-15 reltol=1e-4 method=gear chgtol=1e-16 trtol=1

* Pulse shape and discriminator timing
.param vbl=0.25 tau={2u/3} arm_delay=0.3u
.func pulse(a, t0) {a*pwr(max(time-t0, 0)/tau/3, 3)*exp(3 - max(time-t0, 0)/tau)}
* Solve the threshold crossings by fixed-point iteration, because the pulse shape has no closed-form inverse
.func xstep(c, x) {c*exp((x-3)/3)}
.func xrise(r) {xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3),
+ xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3),
+ xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), xstep(3*pwr(r,1/3), 0))))))))))))}
.func xfstep(r, x) {3 - ln(r) + 3*ln(x/3)}
.func xfall(r) {xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r,
+ xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, xfstep(r, 3.1 - ln(r))))))))))))))))}
.func arm_on(a, t0) {t0 + tau*xrise(7m/a) + arm_delay}
.func arm_off(a, t0) {t0 + tau*xfall(5m/a)}

* Events, amplitude above baseline and start time (repeated in the .control schedule)
.param a1=14.4m t1=5u
.param a2=50m    t2=37u
.param a3=150m   t3=53u
.param a4=300m   t4=69u
.param a5=450m   t5=85u
.param a6=650m   t6=101u
.param a7=770m   t7=135u
.param a8=770m   t8=151u
.param a9=100m   t9=167u
.param a10=770m  t10=183u

* Reset times, late for droop (events 1 and 6) and early with ARM still high (events 8 and 10)
.param r1={t1+26u} r2={t2+7u} r3={t3+7u} r4={t4+7u} r5={t5+7u}
.param r6={t6+26u} r7={t7+7u} r8={t8+3.5u} r9={t9+7u} r10={t10+3u}

* Event 10 tail, cut from the end of its reset so that IN is 2.5 mV above baseline and falling
* at 12 mV/us when ARM falls 1.05 us later, as in the channel with its baseline holder
.param cut10={t10+4.04u} decay10=0.257u off10={t10+5.05u} armedge=1n
.param rw=1u edge=5n

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
IIB vdd ib 1u

* Shaper output through 1 kOhm
BSH shaper 0 V = vbl + pulse(a1,t1) + pulse(a2,t2) + pulse(a3,t3) + pulse(a4,t4) + pulse(a5,t5)
+ + pulse(a6,t6) + pulse(a7,t7) + pulse(a8,t8) + pulse(a9,t9)
+ + pulse(a10,t10)*exp(-max(time-cut10, 0)/decay10)
RSH shaper in 1k

* Discriminator output, 2 ns edges
VARM arm 0 PWL(0 0
+ {arm_on(a1,t1)} 0 {arm_on(a1,t1)+2n} {vdd} {arm_off(a1,t1)} {vdd} {arm_off(a1,t1)+2n} 0
+ {arm_on(a2,t2)} 0 {arm_on(a2,t2)+2n} {vdd} {arm_off(a2,t2)} {vdd} {arm_off(a2,t2)+2n} 0
+ {arm_on(a3,t3)} 0 {arm_on(a3,t3)+2n} {vdd} {arm_off(a3,t3)} {vdd} {arm_off(a3,t3)+2n} 0
+ {arm_on(a4,t4)} 0 {arm_on(a4,t4)+2n} {vdd} {arm_off(a4,t4)} {vdd} {arm_off(a4,t4)+2n} 0
+ {arm_on(a5,t5)} 0 {arm_on(a5,t5)+2n} {vdd} {arm_off(a5,t5)} {vdd} {arm_off(a5,t5)+2n} 0
+ {arm_on(a6,t6)} 0 {arm_on(a6,t6)+2n} {vdd} {arm_off(a6,t6)} {vdd} {arm_off(a6,t6)+2n} 0
+ {arm_on(a7,t7)} 0 {arm_on(a7,t7)+2n} {vdd} {arm_off(a7,t7)} {vdd} {arm_off(a7,t7)+2n} 0
+ {arm_on(a8,t8)} 0 {arm_on(a8,t8)+2n} {vdd} {arm_off(a8,t8)} {vdd} {arm_off(a8,t8)+2n} 0
+ {arm_on(a9,t9)} 0 {arm_on(a9,t9)+2n} {vdd} {arm_off(a9,t9)} {vdd} {arm_off(a9,t9)+2n} 0)

* Event 10 ARM from a smooth source, which sets no breakpoint, so the time step crosses the falling
* edge as it does with the discriminator in the channel
BARM10 arm_all arm V = vdd/2*(tanh((time-arm_on(a10,t10))/armedge) - tanh((time-off10)/armedge))
RARM arm_all armin 100
CARM armin 0 5f

* Reset pulses, 5 ns edges
VRST rst 0 PWL(0 {vdd} 4u {vdd} {4u+edge} 0
+ {r1} 0 {r1+edge} {vdd} {r1+rw} {vdd} {r1+rw+edge} 0
+ {r2} 0 {r2+edge} {vdd} {r2+rw} {vdd} {r2+rw+edge} 0
+ {r3} 0 {r3+edge} {vdd} {r3+rw} {vdd} {r3+rw+edge} 0
+ {r4} 0 {r4+edge} {vdd} {r4+rw} {vdd} {r4+rw+edge} 0
+ {r5} 0 {r5+edge} {vdd} {r5+rw} {vdd} {r5+rw+edge} 0
+ {r6} 0 {r6+edge} {vdd} {r6+rw} {vdd} {r6+rw+edge} 0
+ {r7} 0 {r7+edge} {vdd} {r7+rw} {vdd} {r7+rw+edge} 0
+ {r8} 0 {r8+edge} {vdd} {r8+rw} {vdd} {r8+rw+edge} 0
+ {r9} 0 {r9+edge} {vdd} {r9+rw} {vdd} {r9+rw+edge} 0
+ {r10} 0 {r10+edge} {vdd} {r10+rw} {vdd} {r10+rw+edge} 0)

* Device under test, ADC and mux load on PEAK, logic load on HELD
XCTL vdd vss armin rst stop charge isolate sample follow separate balance discharge held mintra_stretcher_ctl
XDUT vdd vss ib in charge isolate sample follow separate balance discharge peak stop mintra_stretcher
CPEAK peak 0 1.02p
CHELD held 0 5f

.control
set num_threads=1
save v(vdd) v(shaper) v(in) v(peak) v(held) v(armin) v(rst) v(xdut.vh) v(xctl.armed) i(vdd)
echo "stretcher bench: transient of ten events"
tran 5n 200u 0 20n
echo "stretcher bench: measuring"

* Schedule, equal to the .param events above
compose starts values 5u 37u 53u 69u 85u 101u 135u 151u 167u 183u
let vdd_now = v(vdd)[0]
let bad = 0

* Supply current in track, before the first pulse
meas tran supply_track avg i(vdd) from=3u to=4.5u
let supply_current_ua = -supply_track*1e6
echo "supply_current_ua = $&supply_current_ua"

* Held peak and flag for every event but the reset test (event 8)
let heights = vector(9)
let errors = vector(9)
let latest_held_us = -10
let k = 0
while k < 9
  if k = 7
    let k = k + 1
  end
  let t0 = starts[k]
  let tend = t0 + 4.5u
  let thold = t0 + 4u
  let tpk = t0 + 2u
  let n = k + 1
  let peak_in = 0
  let peak_out = 0
  let held_at = 0
  let held_rise = 0
  meas tran peak_in max v(shaper) from=$&t0 to=$&tend
  meas tran peak_out find v(peak) at=$&thold
  meas tran held_at find v(held) at=$&thold
  meas tran held_rise when v(held)=0.5*vdd_now rise=1 from=$&t0 to=$&tend
  if (peak_in eq 0) or (peak_out eq 0)
    echo "stretcher bench: measurement failed in event $&n"
    let bad = bad + 1
  end
  let heights[k] = peak_in - 0.25
  let errors[k] = peak_out - peak_in
  let height_mv = 1000*heights[k]
  let error_mv = 1000*errors[k]
  let held_flag = held_at gt 0.5*vdd_now
  let held_delay_us = (held_rise - tpk)*1e6
  echo "event$&n height_mv = $&height_mv"
  echo "event$&n error_mv = $&error_mv"
  echo "event$&n held = $&held_flag"
  echo "event$&n held_delay_us = $&held_delay_us"
  if held_delay_us gt latest_held_us
    let latest_held_us = held_delay_us
  end
  let k = k + 1
end

echo "held_delay_max_us = $&latest_held_us"

* Straight-line fit of the error over the seven accuracy events (1 to 7)
let x = heights[0,6]
let y = errors[0,6]
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let offset_mv = 1000*(ym - slope*xm)
let residual_mv = 1000*vecmax(abs(y - ym - slope*(x - xm)))
let gain_error_pct = 100*slope
echo "error_offset_mv = $&offset_mv"
echo "error_gain_pct = $&gain_error_pct"
echo "error_residual_mv = $&residual_mv"

* Droop over 20 us, near baseline (event 1) and near full scale (event 6)
let ta = starts[0] + 4u
let tb = ta + 20u
meas tran droop_low_a find v(peak) at=$&ta
meas tran droop_low_b find v(peak) at=$&tb
let droop_low_mv = 1000*(droop_low_a - droop_low_b)
let ta = starts[5] + 4u
let tb = ta + 20u
meas tran droop_high_a find v(peak) at=$&ta
meas tran droop_high_b find v(peak) at=$&tb
let droop_high_mv = 1000*(droop_high_a - droop_high_b)
let level_high = droop_high_a
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_high_level_v = $&level_high"

* Supply current in hold, event 1
let ta = starts[0] + 6u
let tb = starts[0] + 24u
meas tran supply_hold avg i(vdd) from=$&ta to=$&tb
let supply_hold_ua = -supply_hold*1e6
echo "supply_hold_ua = $&supply_hold_ua"

* Reset with ARM high (event 8): no flag and no arming until the next edge
let ta = starts[7] + 4.6u
let tb = starts[8]
meas tran rearm_armed max v(xctl.armed) from=$&ta to=$&tb
meas tran rearm_held max v(held) from=$&ta to=$&tb
meas tran rearm_arm_high find v(armin) at=$&ta
let rearm = (rearm_armed gt 0.5*vdd_now) + (rearm_held gt 0.5*vdd_now) gt 0
let arm_high_at_reset_end = rearm_arm_high gt 0.5*vdd_now
echo "rearm_arm_high_at_reset_end = $&arm_high_at_reset_end"
echo "rearm = $&rearm"

* Track error after that reset
let ta = starts[7] + 10u
meas tran track_in find v(in) at=$&ta
meas tran track_peak find v(peak) at=$&ta
let track_error_mv = 1000*(track_peak - track_in)
echo "track_error_mv = $&track_error_mv"

* Reset with ARM high that falls 1 us later on a fast tail (event 10): no arming until the run ends
let ta = starts[9] + 4.1u
let tb = starts[9] + 17u
let tc = starts[9] + 5.1u
meas tran late_fall_armed max v(xctl.armed) from=$&ta to=$&tb
meas tran late_fall_held max v(held) from=$&ta to=$&tb
meas tran late_fall_arm_high find v(armin) at=$&ta
meas tran late_fall_arm_low find v(armin) at=$&tc
let late_fall_rearm = (late_fall_armed gt 0.5*vdd_now) + (late_fall_held gt 0.5*vdd_now) gt 0
let late_fall_arm_ok = (late_fall_arm_high gt 0.5*vdd_now) * (late_fall_arm_low lt 0.5*vdd_now)
echo "late_fall_arm_high_then_low = $&late_fall_arm_ok"
echo "late_fall_rearm = $&late_fall_rearm"

* Switch kickback seen at IN through the 1 kOhm source
let kick = v(in) - v(shaper)
let input_kick_mv = 1000*vecmax(abs(kick))
let input_kick_up_mv = 1000*vecmax(kick)
let input_kick_down_mv = -1000*vecmin(kick)
echo "input_kick_mv = $&input_kick_mv"
echo "input_kick_up_mv = $&input_kick_up_mv"
echo "input_kick_down_mv = $&input_kick_down_mv"

echo "measurement_failures = $&bad"
.endc

.end
