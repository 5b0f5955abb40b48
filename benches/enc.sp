MINTRA channel equivalent noise charge from .noise at the shaper output

.include $ROOT/netlist/mintra_channel.spice
.include $ROOT/netlist/mintra_sequencer_idle.spice

* Each charge is a trapezoid 2 ns up, 16 ns flat and 2 ns down: its area is 18 ns times its height
.param q600=600 tq=18n echarge=1.602177e-19

* Supply and references through their source impedance
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vvbl vbl_source 0 0.25
rvbl vbl_source vbl 1k
vvth vth_source 0 0.2572
rvth vth_source vth 1k

* Detector: 150 fF and 1 pA; a resistor whose thermal noise equals the leakage shot
* noise (2qI = 4kT/R at 27 C) sits behind a blocking capacitor, because ngspice
* current sources are silent
cdet in 0 150f
ileak in 0 1p
rleak_noise in leak_block 51.74g temp=27
cleak_block leak_block 0 1u

* Feedback MOS: the kit's BSIM4 gives the weak-inversion discharge less noise than 4kT gds
* at its own operating point. The control section reads gds and the model's own density
* there, and sets this resistor to the missing part, behind a blocking capacitor as for the
* leakage. Its first value, 1 GOhm, serves as the thermal reference that gives 4kT.
rfb_correction in feedback_block 1g
cfb_block feedback_block 0 1u
iq in 0 dc 0 ac 1 pwl(0 0 4u 0 4.002u {q600*echarge/tq} 4.018u {q600*echarge/tq} 4.02u 0)
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0)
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

* Find the feedback MOS's missing noise at one frequency in the shaping band
noise v(xdut.shaper) iq lin 2 200k 400k 1
setplot noise1
let transfer = onoise_spectrum / inoise_spectrum
let model_density = onoise.m.xdut.xcsa.xmf.msky130_fd_pr__nfet_01v8 / transfer
let feedback_gds = 0 * transfer + @m.xdut.xcsa.xmf.msky130_fd_pr__nfet_01v8[gds]
let four_kt = (onoise_rfb_correction / transfer)^2 * 1g
let missing = mean(feedback_gds - model_density^2 / four_kt)
let correction = 0 * transfer + 1e30
if missing > 0
  let correction = 0 * transfer + 1 / missing
end
wrdata enc_feedback.dat feedback_gds model_density four_kt correction
let correction_value = correction[0]
set correction_ohm = $&correction_value
alter rfb_correction = $correction_ohm

* Spectrum with every device's share
noise v(xdut.shaper) iq dec 20 1 100meg 1
setplot noise3
write enc_noise.raw

* Measure the gain per electron on the same circuit
setplot const
save v(xdut.shaper)
tran 10n 11u 0 100n
wrdata enc_pulse.dat v(xdut.shaper)
.endc
.end
