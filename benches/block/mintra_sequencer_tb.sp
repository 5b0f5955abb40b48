MINTRA sequencer co-simulation, two-injection burst

* The sequencer runs in Icarus through d_cosim. Its .vvp path is relative,
* so the control section first changes to the project root ($ROOT).
.model mintra_sequencer_cosim d_cosim simulation="ivlng"
+ sim_args=["build/rtl/mintra_sequencer.vvp"] delay=100p

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/mintra_sequencer_io.spice

.option gmin=1e-15
.temp 27
.param vdd=1.8

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock, 10 MHz
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 100

* Reset, test enable and start
vrst rst_src 0 pwl(0 0 313n 0 315n {vdd})
rrst rst_src rst_n 100
vten ten_src 0 pwl(0 0 407n 0 409n {vdd})
rten ten_src test_en 100
vstart start_src 0 pwl(0 0 1013n 0 1015n {vdd} 1413n {vdd} 1415n 0)
rstart start_src start 100

* Discriminator: a long pulse that outlasts the return, then a short one
vdisc disc_src 0 pwl(0 0 3517n 0 3519n {vdd} 11517n {vdd} 11519n 0
+ 27717n 0 27719n {vdd} 30717n {vdd} 30719n 0)
rdisc disc_src disc 100

* Settings: INJ_CYCLES 2, BURST 2, full range, shaper on the test mux
vlow low_src 0 0
vhigh high_src 0 {vdd}
rinj0 low_src inj0 100
rinj1 high_src inj1 100
rinj2 low_src inj2 100
rinj3 low_src inj3 100
rburst0 low_src burst0 100
rburst1 high_src burst1 100
rburst2 low_src burst2 100
rburst3 low_src burst3 100
rlowrange low_src lowrange_in 100
rsel low_src sel_in 100

xseq vdd vss clk rst_n test_en start disc inj0 inj1 inj2 inj3
+ burst0 burst1 burst2 burst3 lowrange_in sel_in
+ steer ret srst lowrange sel busy
+ hits0 hits1 hits2 hits3 hits4 hits5 hits6 hits7
+ units0 units1 units2 units3 units4 mintra_sequencer_io vdd={vdd}

* Switch gates and routing of the analog blocks
csteer steer 0 20f
cret ret 0 20f
csrst srst 0 20f
clowrange lowrange 0 20f
csel sel 0 20f
cbusy busy 0 50f

.save v(steer) v(ret) v(srst) v(busy) v(hits0) v(hits1) v(hits2) v(hits3)
+ v(hits4) v(hits5) v(hits6) v(hits7)

.control
set num_threads=1
cd $ROOT
tran 10n 52u

* Steer width and edges
meas tran steer_up when v(steer)=0.9 rise=1
meas tran steer_down when v(steer)=0.9 fall=1
meas tran steer_rise_start when v(steer)=0.18 rise=1
meas tran steer_rise_end when v(steer)=1.62 rise=1
let steer_width_ns = (steer_down - steer_up) * 1e9
let steer_rise_ns = (steer_rise_end - steer_rise_start) * 1e9

* SRST pulses and the hold after the first return
let srst_high = v(srst) gt 0.9
let points = length(srst_high)
let srst_step = srst_high[1,points-1] - srst_high[0,points-2]
let srst_pulses = mean(srst_step gt 0.5) * (points - 1)
meas tran ret_down when v(ret)=0.9 fall=1
meas tran srst_down when v(srst)=0.9 fall=1
let srst_hold_ns = (srst_down - ret_down) * 1e9
meas tran busy_down when v(busy)=0.9 fall=1
let busy_us = busy_down * 1e6

* Hit count at the end of the run
meas tran h0 find v(hits0) at=51u
meas tran h1 find v(hits1) at=51u
meas tran h2 find v(hits2) at=51u
meas tran h3 find v(hits3) at=51u
meas tran h4 find v(hits4) at=51u
meas tran h5 find v(hits5) at=51u
meas tran h6 find v(hits6) at=51u
meas tran h7 find v(hits7) at=51u
let hits = (h0 gt 0.9) + 2 * (h1 gt 0.9) + 4 * (h2 gt 0.9) + 8 * (h3 gt 0.9)
let hits = hits + 16 * (h4 gt 0.9) + 32 * (h5 gt 0.9) + 64 * (h6 gt 0.9) + 128 * (h7 gt 0.9)

echo "steer_width_ns = $&steer_width_ns"
echo "steer_rise_ns = $&steer_rise_ns"
echo "srst_pulses = $&srst_pulses"
echo "srst_hold_ns = $&srst_hold_ns"
echo "busy_us = $&busy_us"
echo "hits = $&hits"
.endc

.end
