mintra_inject testbench

* Run it from a folder whose .spiceinit holds the kit's settings (set ngbehavior=hsa and
* set ng_nomodcheck, as sign-off runs); without them the charges read about 1.6% low.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/mintra_inject.spice
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 chgtol=1e-17 method=gear

* supply, bias and calibration current from the tester
Vdd vdd 0 {supply}
Iib vdd ib 1u
Vtester tester 0 {supply}
Ical tester ical dc 20n

* control: STEER and RET toggle at 0.3 us in normal mode, TEN rises at 1 us,
* STEER for 200 ns at 10 us, RET for 23 us from 18.2 us, TEN falls at 50 us.
* RU2 follows TEN, as the sequencer sets the two return units of this window.
.param tr=2n lowr=0
Vten tensrc 0 pwl(0 0 1u 0 {1u+tr} {supply} 50u {supply} {50u+tr} 0)
Vret retsrc 0 pwl(0 0 0.3u 0 {0.3u+tr} {supply} 0.5u {supply} {0.5u+tr} 0
+ 18.2u 0 {18.2u+tr} {supply} 41.2u {supply} {41.2u+tr} 0)
Vsteer steersrc 0 pwl(0 0 0.3u 0 {0.3u+tr} {supply} 0.5u {supply} {0.5u+tr} 0
+ 10u 0 {10u+tr} {supply} 10.2u {supply} {10.2u+tr} 0)
Vlow lowsrc 0 {lowr * supply}
Rten tensrc ten 100
Rret retsrc ret 100
Rsteer steersrc steer 100
Rlow lowsrc lowrange 100
Rru tensrc ru2 100

* device under test, OUT into the preamplifier's virtual ground
Xdut vdd 0 ib ical steer lowrange ret ten out 0 ru2 0 0 0 mintra_inject
Rvg out vg 10
Vvg vg 0 0.9

.control
set num_threads=1

echo "charge runs: both ranges, ICAL 0, 20 nA, 200 nA and 900 nA"
foreach range 0 1
  foreach cur 0 20n 200n 900n
    alterparam lowr = $range
    reset
    alter ical dc = $cur
    tran 2n 56u 0 20n
    let qe = 1.602177e-19

    * injected charge until the end of the peak window, electrons counted positive
    meas tran qout integ i(vvg) from=9.9u to=18.1u
    let electrons = -qout / qe
    let scale = 1
    if $range eq 1
      let scale = 0.125
    end
    let formula = $cur * scale * 200n / 41 / qe
    let err = 0
    if formula gt 0
      let err = 100 * (electrons - formula) / formula
    end

    * charge from STEER and RET toggling in normal mode, from entry and from exit
    meas tran qnormal integ i(vvg) from=0.2u to=0.95u
    meas tran qentry integ i(vvg) from=0.95u to=9.9u
    meas tran qexit integ i(vvg) from=49.9u to=56u
    let normal_e = -qnormal / qe
    let entry_e = -qentry / qe
    let exit_e = -qexit / qe

    * ramp step, drift over the peak window, and level 2 us after the return against X
    meas tran vrest find v(xdut.ramp) at=9.9u
    meas tran vstep find v(xdut.ramp) at=10.5u
    meas tran vwindow find v(xdut.ramp) at=18.1u
    meas tran vend find v(xdut.ramp) at=43.2u
    meas tran vx find v(xdut.x) at=43.2u
    let step_mv = (vstep - vrest) * 1e3
    let drift_uv = (vwindow - vstep) * 1e6
    let resid_mv = (vend - vx) * 1e3

    * supply current in normal mode without the 1 uA of IB, and in test mode
    meas tran inormal avg i(vdd) from=0.6u to=0.95u
    meas tran itest avg i(vdd) from=5u to=9.5u
    let inormal_ua = -inormal * 1e6 - 1
    let itest_ua = -itest * 1e6

    echo "result: ical=$cur lowrange=$range"
    print electrons formula err normal_e entry_e exit_e step_mv drift_uv resid_mv inormal_ua itest_ua
  end
end
.endc
.end
