mintra_inject testbench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include ../../build/netlist/mintra_inject.spice
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 chgtol=1e-17

* supply, bias and calibration current from the tester
Vdd vdd 0 {supply}
Iib vdd ib 1u
Vtester tester 0 {supply}
Ical tester ical dc 20n

* control: TEN rises at 1 us, RET at 2 us and 33 us, STEER for 200 ns at 30 us
* STEER and RET also toggle at 0.3 us in normal mode
.param tr=2n lowr=0
Vten tensrc 0 pwl(0 0 1u 0 {1u+tr} {supply})
Vret retsrc 0 pwl(0 0 0.3u 0 {0.3u+tr} {supply} 0.5u {supply} {0.5u+tr} 0
+ 2u 0 {2u+tr} {supply} 3u {supply} {3u+tr} 0
+ 33u 0 {33u+tr} {supply} 34u {supply} {34u+tr} 0)
Vsteer steersrc 0 pwl(0 0 0.3u 0 {0.3u+tr} {supply} 0.5u {supply} {0.5u+tr} 0
+ 30u 0 {30u+tr} {supply} 30.2u {supply} {30.2u+tr} 0)
Vlow lowsrc 0 {lowr * supply}
Rten tensrc ten 100
Rret retsrc ret 100
Rsteer steersrc steer 100
Rlow lowsrc lowrange 100

* device under test, OUT into the preamplifier virtual ground
Xdut vdd 0 ib ical steer lowrange ret ten out mintra_inject
Rvg out vg 10
Vvg vg 0 0.9

* reference capacitors, same sizes as CINJ and CRAMP in the cell
Vcinj rinj 0 dc 0 ac 1
Xcinj rinj 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
Vcramp rramp 0 dc 0 ac 1
Xcramp rramp 0 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1

.control
set num_threads=1
save v(xdut.ramp) v(xdut.dump) v(xdut.cn) v(ical) i(vvg) i(vdd) v(vdd) i(vcinj) i(vcramp)

* MIM values at this corner from the two reference capacitors
ac lin 1 1meg 1meg
let cinj = imag(i(vcinj)) / (-2 * pi * 1meg)
let cramp = imag(i(vcramp)) / (-2 * pi * 1meg)
let ratio = cinj / (cramp + cinj)
print cinj cramp ratio
set ratio = "$&ratio"

echo "charge runs: both ranges, ICAL 0, 20 nA, 200 nA and 900 nA"
foreach range 0 1
  foreach cur 0 20n 200n 900n
    alterparam lowr = $range
    reset
    alter ical dc = $cur
    tran 2n 40u 0 5n
    let qe = 1.602177e-19

    * injected charge, electrons are counted positive
    meas tran qout integ i(vvg) from=29.9u to=32.9u
    let electrons = -qout / qe
    let scale = 1
    if $range eq 1
      let scale = 0.125
    end
    let formula = $cur * scale * 200n * $ratio / qe
    let err = 0
    if formula gt 0
      let err = 100 * (electrons - formula) / formula
    end

    * charge seen at OUT from STEER and RET toggling in normal mode
    meas tran qnormal integ i(vvg) from=0.2u to=0.9u
    let normal_e = -qnormal / qe

    * return time after RET rises at 33 us, within 0.5 mV of the rest level
    meas tran vrest0 find v(xdut.ramp) at=29.9u
    meas tran vstep find v(xdut.ramp) at=32.9u
    meas tran vend find v(xdut.ramp) at=39.9u
    let step_mv = (vstep - vrest0) * 1e3
    let end_mv = (vend - vrest0) * 1e3
    let return_time = 0
    if step_mv lt -0.5
      let target = vrest0 - 0.5m
      meas tran t_return when v(xdut.ramp)=$&target rise=1 from=33u to=40u
      let return_time = t_return - 33u
    end

    * rest level drift while idle in test mode and normal-mode rest level
    meas tran vidle0 find v(xdut.ramp) at=5u
    meas tran vidle1 find v(xdut.ramp) at=29.9u
    meas tran vnormal find v(xdut.ramp) at=0.9u
    let drift_uv = (vidle1 - vidle0) * 1e6

    * supply current in normal mode without the 1 uA of IB, and in test mode
    meas tran inormal avg i(vdd) from=0.6u to=0.95u
    meas tran itest avg i(vdd) from=6u to=29u
    let inormal_na = -inormal * 1e9 - 1000
    let itest_ua = -itest * 1e6

    echo "result: ical=$cur lowrange=$range"
    print electrons formula err normal_e step_mv return_time end_mv drift_uv vnormal vrest0 inormal_na itest_ua
  end
end
.endc
.end
