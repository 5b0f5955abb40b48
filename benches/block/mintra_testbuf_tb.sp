mintra_testbuf testbench

* Run it from a folder whose .spiceinit holds the kit's settings (set ngbehavior=hsa and
* set ng_nomodcheck), as sign-off runs.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/mintra_testbuf.spice
.option gmin=1e-15 reltol=1e-4

* supply and bias
Vdd vdd 0 {supply}
Iib vdd ib 1u

* inputs: A steps 0.25 to 1.05 V and back, B holds 0.6 V, both through 1 kOhm
.param tr=10n
Vasrc asrc 0 dc 0.6 pwl(0 0.25 5u 0.25 {5u+tr} 1.05 15u 1.05 {15u+tr} 0.25) ac 1
Vbsrc bsrc 0 dc 0.6
Ra asrc a 1k
Rb bsrc b 1k
Vsel selsrc 0 dc 0
Vten tensrc 0 dc {supply}
Rsel selsrc sel 100
Rten tensrc ten 100

* device under test into the pad load
Xdut vdd 0 ib a b sel ten tout mintra_testbuf
Cload tout 0 20p

.control
set num_threads=1
save v(a) v(b) v(tout) i(vdd) v(vdd) i(vasrc)

echo "quiescent current, TEN high and TEN low"
op
let iq_test = -i(vdd) * 1e6
let vs = v(vdd)
set vsupply = "$&vs"
print iq_test
alter vten dc = 0
op
let iq_normal = (-i(vdd) - 1u) * 1e9
print iq_normal

echo "input capacitance on A with TEN low"
ac lin 1 1meg 1meg
let cin_a = abs(imag(i(vasrc))) / (2 * pi * 1meg) * 1e15
print cin_a
alter vten dc = $vsupply
ac lin 1 1meg 1meg
let cin_a_test = abs(imag(i(vasrc))) / (2 * pi * 1meg) * 1e15
print cin_a_test

echo "offset and gain error over the input range, A selected"
dc vasrc 0.2 1.05 0.01
let ofs = v(tout) - v(a)
meas dc ofs_020 find ofs at=0.2
meas dc ofs_060 find ofs at=0.6
meas dc ofs_105 find ofs at=1.05
meas dc t_lo find v(tout) at=0.25
meas dc t_hi find v(tout) at=1.0
let gain_error_pct = 100 * ((t_hi - t_lo) / 0.75 - 1)
let ofs_max_mv = 1e3 * vecmax(abs(ofs))
print ofs_020 ofs_060 ofs_105 ofs_max_mv gain_error_pct

echo "B selected"
alter vsel dc = $vsupply
op
let ofs_b_mv = (v(tout) - v(b)) * 1e3
print ofs_b_mv
alter vsel dc = 0

echo "settling into 20 pF"
tran 5n 25u 0 10n
meas tran final_hi find v(tout) at=14.9u
meas tran final_lo find v(tout) at=24.9u
let hi_band = final_hi - 1m
let lo_band = final_lo + 1m
meas tran t_up when v(tout)=$&hi_band rise=last from=5u to=14.9u
meas tran t_down when v(tout)=$&lo_band fall=last from=15u to=24.9u
let settle_up = t_up - 5u
let settle_down = t_down - 15u
meas tran peak_up max v(tout) from=5u to=14.9u
meas tran peak_down min v(tout) from=15u to=24.9u
let overshoot_up_mv = (peak_up - final_hi) * 1e3
let overshoot_down_mv = (final_lo - peak_down) * 1e3
print final_hi final_lo settle_up settle_down overshoot_up_mv overshoot_down_mv
.endc
.end
