MINTRA bias start-up from zero, fast and slow supply ramps

.param ramp=1u

* Supply ramps from 0 V, every node starting discharged
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vten ten 0 0

* Each output into a diode load like the blocks' own
xbias vdd 0 ten ib_csa ib_sh ib_disc ib_str ib_inj ib_tb mintra_bias
vsense ib_csa ib_csa_load 0
xload1 ib_csa_load ib_csa_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 ib_str ib_str 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 ib_inj ib_inj 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 ib_tb ib_tb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsense)
tran 10n 60u 0 20n uic
wrdata startup_fast.dat v(vdd) i(vsense)
alterparam ramp=100u
reset
tran 50n 200u 0 100n uic
wrdata startup_slow.dat v(vdd) i(vsense)
.endc
.end
